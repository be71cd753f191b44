* pausehold cm: held output common mode against vdd/2
.include lib/slice.sp
.include lib/buffers.sp
.include lib/code16.sp

* KLU factors the extracted core about a third faster. The CMFB's capacitor floats between its
* phases and its window ends on a slow RC, so a 10 ns step ceiling leaves the held common mode
* about 3 mV high at ff_hot (against a run at reltol 1e-4 and chgtol 1e-17), and wandering by
* up to 1 mV from one period to the next; 2 ns leaves 0.2 mV.
.options klu
.param vicm=0.6 ramp_check=1 steady=0 vid=0.3 short_us=4

* flag for the second run, and the length of a run without it, read back by the control section
Vcheck check 0 {ramp_check}
Vshort short 0 {short_us}

* column: vid differential on vicm. With steady=0 it alternates in sign every period, changed
* early in p1; with steady=1 it keeps one level, as a dark or uniform column does.
.param flip={1 - 2*steady}
* the column's kind, as a node of its own beside the check flag
Vsteady steady 0 {steady}
Vstimp stimp 0 PULSE({vicm+vid/2} {vicm-flip*vid/2} 1.02u 5n 5n 495n 1u)
Vstimn stimn 0 PULSE({vicm-vid/2} {vicm+flip*vid/2} 1.02u 5n 5n 495n 1u)

.control
* The CMFB takes about half of an error out every two periods, geometrically, so the first
* run lasts short_us (4 us) from the operating point that the start-up aid sets, and
* cm_post.py extrapolates each side's held samples to their steady state. With ramp_check=1 it
* lasts 12 us like the second run, which repeats the input from the supply ramp with no aid and
* needs that long, and the two are compared at the same time as they stand.
if @vcheck[dc] gt 0.5
  let stop = 12u
else
  let stop = 1u*@vshort[dc]
end
tran 1n $&stop 0 2n
let ocm = (v(outp) + v(outn))/2
let acm = (v(xdut.ap) + v(xdut.an))/2
let vhalf = v(vdd)/2
set waves = $curplot

* read the last two samples, each way, and the last one's change over one input period
let at_end = stop - 10n
let at_end_a = stop - 510n
let at_200_a = stop - 560n
let at_200_b = stop - 60n
let at_prev_b = stop - 1010n
let at_p1 = stop - 280n
meas tran target find vhalf at=$&at_end
meas tran cm_end_a find ocm at=$&at_end_a
meas tran cm_end_b find ocm at=$&at_end
meas tran cm_200_a find ocm at=$&at_200_a
meas tran cm_200_b find ocm at=$&at_200_b
meas tran cm_prev_b find ocm at=$&at_prev_b
meas tran cm_early_b find ocm at=1.99u
meas tran acm_p1 find acm at=$&at_p1
meas tran acm_p2 find acm at=$&at_end
meas tran check_flag find v(check) at=$&at_end
let err_200_mv = 1000*max(abs(cm_200_a - target), abs(cm_200_b - target))
let start_mv = 1000*(cm_early_b - cm_end_b)
let drift_mv = 1000*(cm_end_b - cm_prev_b)
let last_mv = 1000*((cm_end_a + cm_end_b)/2 - target)
echo "ocm_200ns_err_mv = $&err_200_mv"
echo "ocm_start_offset_mv = $&start_mv"
echo "ocm_drift_mv = $&drift_mv"
echo "ocm_last_signed_mv = $&last_mv"
set aid_a = "$&cm_end_a"
set aid_b = "$&cm_end_b"

* held common mode across the read window of every p2, from 200 ns after p2 rises (at 239 ns)
* to its end sample 4 ns before it falls (at 494 ns), every 10 ns, for cm_post.py
compose instants values 440n 450n 460n 470n 480n 490n
let count = floor(stop/500n + 0.5)
let points = length(instants)
let held = vector(count*points)
let instant = vector(count*points)
let index = 0
let period = 0
while period lt count
  let point = 0
  while point lt points
    let when = period*500n + instants[point]
    meas tran level find ocm at=$&when
    let held[index] = level
    let instant[index] = instants[point]
    let index = index + 1
    let point = point + 1
  end
  let period = period + 1
end
set rows_value = "$&index"
set target_value = "$&target"
setplot new
let sample = vector($rows_value)
let instant = {$waves}.instant
let held = {$waves}.held
let target = sample*0 + $target_value
set wr_singlescale
set wr_vecnames
wrdata cm_held.txt instant held target
setplot $waves

* repeat from the supply ramp
if check_flag gt 0.5
  alterparam ramp=1
  * ngspice's accounting restarts at each reset, so it is printed before each one
  rusage time
  reset
  tran 1n 12u 0 2n
  let ocm = (v(outp) + v(outn))/2
  let vhalf = v(vdd)/2
  meas tran target find vhalf at=11.99u
  meas tran cm_end_a find ocm at=11.49u
  meas tran cm_end_b find ocm at=11.99u
  let ramp_err_mv = 1000*max(abs(cm_end_a - target), abs(cm_end_b - target))
  let diff_mv = 1000*max(abs(cm_end_a - $aid_a), abs(cm_end_b - $aid_b))
  echo "ocm_ramp_err_mv = $&ramp_err_mv"
  echo "ramp_diff_mv = $&diff_mv"
end
rusage time
.endc
.end
