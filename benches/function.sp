pausehold function: pixel column staircase

.include ../circuits/ph_amp.sp
.include ../circuits/pausehold.sp
.include lib/clocks.sp
.include lib/load.sp
.include lib/source.sp
.include lib/pixel.sp

* supplies and reference
Vdd vdd 0 {vdd}
Vpix vpix 0 1.8
Vrst vrst 0 1.55
Iref vdd iref 10u

* clocks, comparator strobe off
Xclk vdd 0 p1e p1 p2 cmp_clk ph_clocks

* pixel column
* Row A is read for the even samples and row B for the odd ones. The light of
* sample k must fall on its row through periods k-2 and k-1. The photocurrent
* starts at zero because the photodiode has no DC path at the operating point.
.param iph_full=15n
Ipha pda 0 PWL(0 0 1n {iph_full} 999n {iph_full} 1000n {2*iph_full/3} 1999n {2*iph_full/3}
+ 2000n {iph_full/3} 2999n {iph_full/3} 3000n 0)
Iphb pdb 0 0
Xcol vpix vrst 0 vinp vinn pda pdb ph_column

* device under test, calibration off, trim code 16
Xdut vdd 0 vinp vinn outp outn iref p1e p1 p2 0 cmp_clk cmp_q 0 0 0 0 vdd 0 pausehold

* column ADC and trim logic loads
Xloadp outp 0 ph_load
Xloadn outn 0 ph_load
Xq cmp_q 0 0 vdd vdd cmp_qb sky130_fd_sc_hd__inv_1

.control
set numdgt=10
save v(vdd) v(p1e) v(vinp) v(vinn) v(outp) v(outn)
tran 1n 4u
linearize v(vdd) v(p1e) v(vinp) v(vinn) v(outp) v(outn)

* judge samples 2 to 7: full, dark, 2/3, dark, 1/3, dark
let dt = time[1] - time[0]
let half = v(vdd)[0]/2
let vind = v(vinp) - v(vinn)
let voutd = v(outp) - v(outn)
let voutcm = (v(outp) + v(outn))/2
let worst = 0
let worst_cm = 0
let vind_max = -1
let vind_min = 1
let missed = 0
let k = 2
repeat 6

* find the falling edge of p1e near 230 ns
  let first = floor((k*500n + 215n)/dt + 0.5)
  let edge = v(p1e)[first,first + 35]
  let above = mean(edge gt half)*length(edge)
  if above lt 1
    let missed = missed + 1
    let above = 1
  end
  if above gt 34
    let missed = missed + 1
    let above = 34
  end

* interpolate the input at the edge
  let j = first + above - 1
  let frac = (v(p1e)[j] - half)/(v(p1e)[j] - v(p1e)[j + 1] + 1e-12)
  let vin_sampled = vind[j] + frac*(vind[j + 1] - vind[j])

* compare with the held output at 490 ns
  let stop = floor((k*500n + 490n)/dt + 0.5)
  let err = abs(voutd[stop] - vin_sampled)
  let cm_err = abs(voutcm[stop] - half)
  if err gt worst
    let worst = err
  end
  if cm_err gt worst_cm
    let worst_cm = cm_err
  end
  if vin_sampled gt vind_max
    let vind_max = vin_sampled
  end
  if vin_sampled lt vind_min
    let vind_min = vin_sampled
  end
  let k = k + 1
end

* report, or fail loudly
if missed gt 0
  echo "Error: no falling edge of p1e found in $&missed of the 6 judged periods"
else
  let err_mv = 1000*worst
  let ocm_fn_err_mv = 1000*worst_cm
  let vind_max_mv = 1000*vind_max
  let vind_min_mv = 1000*vind_min
  echo "err_mv = $&err_mv"
  echo "ocm_fn_err_mv = $&ocm_fn_err_mv"
  echo "samples_judged = 6"
  echo "vind_max_mv = $&vind_max_mv"
  echo "vind_min_mv = $&vind_min_mv"
end
.endc
