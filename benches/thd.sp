pausehold THD: coherent tone through the column buffer source

.include ../circuits/ph_amp.sp
.include ../circuits/pausehold.sp
.include lib/clocks.sp
.include lib/load.sp
.include lib/source.sp

* supplies and reference
Vdd vdd 0 {vdd}
Iref vdd iref 10u

* clocks, comparator strobe off
Xclk vdd 0 p1e p1 p2 cmp_clk ph_clocks

* 0.6 Vpp differential at 7 fs/64 on a 0.6 V common mode
Vtonep tonep 0 SIN(0.6 0.15 218.75k)
Vtonen tonen 0 SIN(0.6 -0.15 218.75k)
Xsourcep tonep vinp 0 ph_source
Xsourcen tonen vinn 0 ph_source

* device under test, calibration off, trim code 16
Xdut vdd 0 vinp vinn outp outn iref p1e p1 p2 0 cmp_clk cmp_q 0 0 0 0 vdd 0 pausehold

* column ADC and trim logic loads
Xloadp outp 0 ph_load
Xloadn outn 0 ph_load
Xq cmp_q 0 0 vdd vdd cmp_qb sky130_fd_sc_hd__inv_1

.control
set numdgt=10
save v(outp) v(outn)
tran 5n 33u
linearize v(outp) v(outn)
set waves = $curplot

* read samples 2 to 65 at the end of p2 and 200 ns into it
let dt = time[1] - time[0]
let voutd = v(outp) - v(outn)
let held = vector(64)
let settling = vector(64)
let n = 0
repeat 64
  let k = n + 2
  let held[n] = voutd[floor((k*500n + 490n)/dt + 0.5)]
  let settling[n] = voutd[floor((k*500n + 440n)/dt + 0.5)]
  let n = n + 1
end

* write the record for thd_post.py
setplot new
let sample = vector(64)
let vout_end = {$waves}.held
let vout_200ns = {$waves}.settling
set wr_singlescale
set wr_vecnames
wrdata thd_samples.txt vout_end vout_200ns
.endc
