* pausehold cm: held output common mode against vdd/2
.include lib/slice.sp
.include lib/buffers.sp
.include lib/code16.sp

* KLU factors the extracted core about a third faster, and the clock edges rather than
* the 10 ns ceiling set the time step
.options klu
.param vicm=0.6 ramp_check=1 steady=0 vid=0.3

* flag for the second run, read back by the control section
Vcheck check 0 {ramp_check}

* column: vid differential on vicm. With steady=0 it alternates in sign every period, changed
* early in p1; with steady=1 it keeps one level, as a dark or uniform column does.
.param flip={1 - 2*steady}
* the column's kind, as a node of its own beside the check flag
Vsteady steady 0 {steady}
Vstimp stimp 0 PULSE({vicm+vid/2} {vicm-flip*vid/2} 1.02u 5n 5n 495n 1u)
Vstimn stimn 0 PULSE({vicm-vid/2} {vicm+flip*vid/2} 1.02u 5n 5n 495n 1u)

.control
* The CMFB takes about half of an error out every two periods, geometrically, so the first
* run lasts 4 us from the operating point that the start-up aid sets, and cm_post.py
* extrapolates each side's held samples to their steady state. With ramp_check=1 it lasts
* 12 us like the second run, which repeats the input from the supply ramp with no aid and
* needs that long, and the two are compared at the same time as they stand.
if @vcheck[dc] gt 0.5
  let stop = 12u
else
  let stop = 4u
end
tran 1n $&stop 0 10n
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

* held common mode at the end of every p2, and across the read window from 200 ns after p2
* rises (at 239 ns) to its fall (at 494 ns), every 10 ns, for cm_post.py
let count = floor(stop/500n + 0.5)
let held = vector(count)
let w440 = vector(count)
let w450 = vector(count)
let w460 = vector(count)
let w470 = vector(count)
let w480 = vector(count)
let index = 0
while index lt count
  let when = index*500n + 490n
  meas tran level find ocm at=$&when
  let held[index] = level
  let when = index*500n + 440n
  meas tran level find ocm at=$&when
  let w440[index] = level
  let when = index*500n + 450n
  meas tran level find ocm at=$&when
  let w450[index] = level
  let when = index*500n + 460n
  meas tran level find ocm at=$&when
  let w460[index] = level
  let when = index*500n + 470n
  meas tran level find ocm at=$&when
  let w470[index] = level
  let when = index*500n + 480n
  meas tran level find ocm at=$&when
  let w480[index] = level
  let index = index + 1
end
set count_value = "$&count"
set target_value = "$&target"
setplot new
let sample = vector($count_value)
let held = {$waves}.held
let target = sample*0 + $target_value
set wr_singlescale
set wr_vecnames
wrdata cm_held.txt held target
let w440 = {$waves}.w440
let w450 = {$waves}.w450
let w460 = {$waves}.w460
let w470 = {$waves}.w470
let w480 = {$waves}.w480
wrdata cm_window.txt w440 w450 w460 w470 w480 held target
setplot $waves

* repeat from the supply ramp
if check_flag gt 0.5
  alterparam ramp=1
  * ngspice's accounting restarts at each reset, so it is printed before each one
  rusage time
  reset
  tran 1n 12u 0 10n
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
