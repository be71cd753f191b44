Comparator decision time and offset

* Kit inverters for the strobe
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param step=0.05m
.param start=-2.5m

* Supplies
Vdd vdd 0 {vdd}
Vsense vdd vdd_cmp 0

* Strobe high from 445 ns to 490 ns of every period, buffered by two inverters
Vstrobe strobe_in 0 PWL(0 0 445n 0 445.2n {vdd} 490n {vdd} 490.2n 0 500n 0) r=0
Xbuf1 strobe_in 0 0 vdd vdd strobe_b sky130_fd_sc_hd__inv_2
Xbuf2 strobe_b 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2

* Differential input
* Four periods of -10 mV, +0.25 mV, +10 mV and -0.25 mV about vcentre, then a
* staircase of one step a period from 2010 ns.
Vcentre centre 0 0
Vpre pre 0 PWL(0 -10m 510n -10m 510.1n 0.25m 1010n 0.25m 1010.1n 10m 1510n 10m
+ 1510.1n -0.25m 2010n -0.25m 2010.1n 0)
Bstair stair 0 V = time > 2010n ? {start} + {step} * floor((time - 2010n) / 500n) : 0
Bip ip 0 V = {vdd} / 2 + 0.5 * (v(centre) + v(pre) + v(stair))
Bin in 0 V = {vdd} / 2 - 0.5 * (v(centre) + v(pre) + v(stair))

* Opamp output impedance and the 1 pF column load
* The source resistors are wide, because the strobe kicks both inputs down by
* up to 65 mV and the mismatch of a 0.35 um resistor would turn that into an
* input offset of a few tenths of a millivolt that belongs to no block.
XRp ip inp 0 sky130_fd_pr__res_high_po_5p73 l=50
XRn in inn 0 sky130_fd_pr__res_high_po_5p73 l=50
XCp inp 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCn inn 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

Xdut vdd_cmp 0 inp inn clk q ph_cmp

* Start the SR latch high so that the first strobe must pull it low. Left
* free, the operating point can park it at its metastable point, where it
* draws current.
.ic v(q)={vdd}

* Tighten the tolerances because the latch resolves microvolt differences. At
* the defaults and a 1 ns step the integration error moved the offset found
* by up to 2 mV.
.option reltol=1e-5 trtol=1

.control
save vdd clk q stair inp vsense#branch

* Run the staircase
tran 10n 52.5u
let vhalf = 0.5 * v(vdd)[0]
set vhalf = "$&vhalf"

* Check the first strobe
meas tran q_first find v(q) at=500n
if q_first > vhalf
  echo "error: the first strobe did not set q low"
end

* Measure idle supply current before the first strobe
meas tran i_idle avg vsense#branch from=100n to=400n
let i_idle_na = abs(i_idle) * 1e9
echo "i_idle_na = $&i_idle_na"

* Measure the common-mode kick of a strobe on the inputs
meas tran v_rest find v(inp) at=2440n
meas tran v_low min v(inp) from=2445n to=2490n
let kick_mv = (v_rest - v_low) * 1e3
echo "kick_mv = $&kick_mv"

* Find the first step that sets q, less half a step
meas tran q_stair_start find v(q) at=2495n
meas tran t_flip when v(q)=$vhalf rise=1 from=2100n
meas tran v_flip find v(stair) at=$&t_flip
let t_before = t_flip - 500n
meas tran v_before find v(stair) at=$&t_before
let offset = 0.5 * (v_flip + v_before)
let os_cmp_mv = offset * 1e3
if q_stair_start < vhalf
  echo "os_cmp_mv = $&os_cmp_mv"
else
  echo "error: offset below the staircase"
end
set offset = "$&offset"

* Rerun the first four periods about the offset
alter vcentre = $offset
tran 10n 2.2u

* Measure decision times at 0.25 mV either side
meas tran t_clk2 when v(clk)=$vhalf rise=2
meas tran t_q_rise when v(q)=$vhalf rise=1 from=900n
meas tran t_clk4 when v(clk)=$vhalf rise=4
meas tran t_q_fall when v(q)=$vhalf fall=1 from=1900n
let t_rise_ns = (t_q_rise - t_clk2) * 1e9
let t_fall_ns = (t_q_fall - t_clk4) * 1e9
let t_dec_ns = max(t_rise_ns, t_fall_ns)
echo "t_dec_rise_ns = $&t_rise_ns"
echo "t_dec_fall_ns = $&t_fall_ns"
if t_dec_ns < 45
  echo "t_dec_ns = $&t_dec_ns"
else
  echo "error: no decision within the strobe"
end
rusage time
.endc

.end
