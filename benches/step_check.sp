* pausehold step check: small step at the start of a long hold
.include lib/slice.sp
.include lib/buffers.sp
.include lib/code16.sp

* Each sample holds for about 2.25 us, so that the end of the hold serves as the settled value.
.param period=2.5u strobe=0 vstep=10m

* column: +vstep, -vstep, +vstep differential on 0.6 V, changed early in p1
Vstimp stimp 0 PWL(0 {0.6+vstep/2} 2.52u {0.6+vstep/2} 2.525u {0.6-vstep/2} 5.02u {0.6-vstep/2} 5.025u {0.6+vstep/2})
Vstimn stimn 0 PWL(0 {0.6-vstep/2} 2.52u {0.6-vstep/2} 2.525u {0.6+vstep/2} 5.02u {0.6+vstep/2} 5.025u {0.6-vstep/2})

.control
tran 0.2n 7.5u 0 0.5n
linearize v(outp) v(outn) v(p2) v(vdd)
set step_plot = $curplot

* The common-mode step leaks into the differential output by a few uV, as much as the
* overshoot itself, so a run with no input difference is subtracted from the step.
alterparam vstep=0
reset
tran 0.2n 7.5u 0 0.5n
linearize v(outp) v(outn)
let base_dm = v(outp) - v(outn)
set base_plot = $curplot
setplot $step_plot
let raw_dm = v(outp) - v(outn)
let out_dm = raw_dm - {$base_plot}.base_dm
let out_cm = (v(outp) + v(outn))/2
let vmid = v(vdd)[0]/2

* time the third hold, a rising differential step
meas tran t_start when v(p2)=$&vmid rise=3
meas tran t_end when v(p2)=$&vmid fall=3
let t_final = t_end - 50n
let in_hold = (time ge t_start)*(time le t_final)

* judge the differential (dm) and the common-mode (cm) step alike
foreach loop dm cm
  * scale the step to a rise from 0 to 1
  meas tran v_start find out_$loop at=$&t_start
  meas tran v_final find out_$loop at=$&t_final
  let step_mv = 1000*(v_final - v_start)
  let y = (out_$loop - v_start)/(v_final - v_start)
  let band = abs(y - 1)
  echo "{$loop}_step_mv = $&step_mv"

  * Read the peak from the vectors, because meas keeps only seven digits of it.
  let y_peak = vecmax(y*in_hold)
  let t_peak = vecmax(time*((y*in_hold) ge y_peak))

  * read the 1 % settling time
  meas tran t_settle when band=0.01 cross=last from=$&t_start to=$&t_final
  let overshoot_pct = 100*(y_peak - 1)
  let peak_ns = 1e9*(t_peak - t_start)
  let settle_ns = 1e9*(t_settle - t_start)
  echo "{$loop}_overshoot_pct = $&overshoot_pct"
  echo "{$loop}_settle_ns = $&settle_ns"

  * Take an overshoot under 0.01 % of the step as none, because the common-mode output
  * still moves by about 0.004 % of its step late in the hold.
  if overshoot_pct gt 0.01
    * estimate the phase margin of a two-pole loop with this overshoot Mp
    * zeta = -ln(Mp)/sqrt(pi^2 + ln(Mp)^2)
    * PM = atan(2 zeta/sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2))
    let ln_mp = ln(overshoot_pct/100)
    let zeta = -ln_mp/sqrt(pi^2 + ln_mp^2)
    let pm = 180/pi*atan(2*zeta/sqrt(sqrt(1 + 4*zeta^4) - 2*zeta^2))
    echo "{$loop}_peak_ns = $&peak_ns"
    echo "{$loop}_zeta = $&zeta"
    echo "{$loop}_pm_est_deg = $&pm"
  else
    echo "$loop step: no overshoot, so zeta is at least 1 and a two-pole loop has at least 76 deg of margin"
  end

  * fit ln(error) over the tail from 10 % to 1 % of the step
  meas tran t_tail when band=0.1 cross=last from=$&t_start to=$&t_final
  let window = (time ge t_tail)*(time le t_settle)
  let weight = mean(window)
  let x = time*window
  let z = ln(abs(1 - y) + 1e-12)*window
  let x_mean = mean(x)/weight
  let z_mean = mean(z)/weight
  let slope = mean((x - x_mean)*(z - z_mean)*window)/mean((x - x_mean)^2*window)
  let tau_ns = -1e9/slope
  let tau_mhz = 1e3/(2*pi*tau_ns)
  echo "{$loop}_tau_ns = $&tau_ns"
  echo "{$loop}_tau_bw_mhz = $&tau_mhz"
end

* read the overshoot of the step with the leak left in
meas tran raw_start find raw_dm at=$&t_start
meas tran raw_final find raw_dm at=$&t_final
let raw_peak = vecmax(raw_dm*in_hold)
let raw_pct = 100*(raw_peak - raw_final)/(raw_final - raw_start)
echo "dm_raw_overshoot_pct = $&raw_pct"

* write both outputs for a look at the steps
set wr_singlescale
set wr_vecnames
wrdata step_wave.txt out_dm raw_dm out_cm
.endc
.end
