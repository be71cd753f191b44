pausehold function: pixel column staircase

.include lib/slice.sp
.include lib/code16.sp
.include lib/pixel.sp

* light the pixel column
* Row A is read for the even samples and row B for the odd ones. The light of
* sample k must fall on its row through periods k-2 and k-1. The photocurrent
* starts at zero because the photodiode has no DC path at the operating point.
* The full-scale light scales as (1.2/vdd)^2, in place of the sensor's exposure control,
* because the column's conversion gain is 25 % lower at the slow corners. Every corner
* then delivers 0.61 to 0.64 V differential, with the signal level 0.12 to 0.22 V.
Vpix vpix 0 1.8
Vrst vrst 0 1.75
.param iph_full={18.2n*(1.2/vdd)**2}
Ipha pda 0 PWL(0 0 1n {iph_full} 999n {iph_full} 1000n {2*iph_full/3} 1999n {2*iph_full/3}
+ 2000n {iph_full/3} 2999n {iph_full/3} 3000n 0)
Iphb pdb 0 0
Xcol vpix vrst 0 vinp vinn pda pdb ph_column

.control
set numdgt=10
save v(vdd) v(p1e) v(vinp) v(vinn) v(outp) v(outn)
tran 1n 4u
linearize v(vdd) v(p1e) v(vinp) v(vinn) v(outp) v(outn)

* judge samples 2 to 7: full, dark, 2/3, dark, 1/3, dark
let dt = time[1] - time[0]
let half = v(vdd)[0]/2
let vind = v(vinp) - v(vinn)
let vicm = (v(vinp) + v(vinn))/2
let voutd = v(outp) - v(outn)
let voutcm = (v(outp) + v(outn))/2
let worst = 0
let worst_cm = 0
let vind_max = -1
let vind_min = 1
let vicm_max = -1
let vicm_min = 2
let missed = 0
let k = 2
repeat 6

* find the falling edge of p1e between 215 and 250 ns
  let first = floor((k*500n + 215n)/dt + 0.5)
  let edge = v(p1e)[first,first + 35]
  if edge[0] le half
    let missed = missed + 1
  end
  if edge[35] ge half
    let missed = missed + 1
  end
  let above = mean(edge gt half)*length(edge)
  if above gt 34
    let above = 34
  end

* interpolate the input at the edge
  let j = first + above - 1
  let frac = (v(p1e)[j] - half)/(v(p1e)[j] - v(p1e)[j + 1])
  let vin_sampled = vind[j] + frac*(vind[j + 1] - vind[j])
  let cm_sampled = vicm[j] + frac*(vicm[j + 1] - vicm[j])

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
  if cm_sampled gt vicm_max
    let vicm_max = cm_sampled
  end
  if cm_sampled lt vicm_min
    let vicm_min = cm_sampled
  end
  let k = k + 1
end

* report, or fail loudly when a check fails or the staircase misses full scale
let short_mv = 1000*vind_max
if missed gt 0
  echo "Error: the falling edge of p1e is missing in $&missed checks over the 6 judged periods"
end
if vind_max lt 0.6
  echo "Error: the column reached only $&short_mv mV differential, short of the 600 mV full scale"
end
if missed = 0 and vind_max ge 0.6
  let err_mv = 1000*worst
  let ocm_fn_err_mv = 1000*worst_cm
  let vind_max_mv = 1000*vind_max
  let vind_min_mv = 1000*vind_min
  let vicm_max_mv = 1000*vicm_max
  let vicm_min_mv = 1000*vicm_min
  echo "err_mv = $&err_mv"
  echo "ocm_fn_err_mv = $&ocm_fn_err_mv"
  echo "samples_judged = 6"
  echo "vind_max_mv = $&vind_max_mv"
  echo "vind_min_mv = $&vind_min_mv"
  echo "vicm_max_mv = $&vicm_max_mv"
  echo "vicm_min_mv = $&vicm_min_mv"
end
rusage time
.endc
