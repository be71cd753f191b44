* pausehold settle: full-scale steps judged 200 ns into hold
.include lib/slice.sp
.include lib/buffers.sp
.include lib/code16.sp

* Each sample holds for about 2.25 us, so that the value 2 us into the hold phase
* serves as the settled reference for the value read 200 ns in.
.param period=2.5u strobe=0

* column: +vid, -vid, +vid differential on vicm, changed early in p1. The default is the
* full-scale +-0.6 V step on 0.6 V (each input 0.3 to 0.9 V); at the ends of the input
* common-mode range vid = 0.3 keeps each input inside the 0.15 to 0.9 V the ports allow.
* Either way the error is a share of 0.6 V.
.param vicm=0.6 vid=0.6
.param vhi={vicm+vid/2} vlo={vicm-vid/2}
Vstimp stimp 0 PWL(0 {vhi} 2.52u {vhi} 2.525u {vlo} 5.02u {vlo} 5.025u {vhi})
Vstimn stimn 0 PWL(0 {vlo} 2.52u {vlo} 2.525u {vhi} 5.02u {vhi} 5.025u {vlo})

.control
tran 1n 7.5u 0 2n
let vd = v(outp) - v(outn)
let vin = v(vinp) - v(vinn)

* judge the second and third samples, one step each way
meas tran fall_early find vd at=2.94u
meas tran fall_late find vd at=4.74u
meas tran rise_early find vd at=5.44u
meas tran rise_late find vd at=7.24u

* held value against the sampled input, both polarities
meas tran fall_in find vin at=2.729u
meas tran rise_in find vin at=5.229u
let fs_fall_mv = 1000*abs(fall_early - fall_in)
let fs_rise_mv = 1000*abs(rise_early - rise_in)
let fullscale_err_mv = max(fs_fall_mv, fs_rise_mv)
echo "fullscale_fall_mv = $&fs_fall_mv"
echo "fullscale_rise_mv = $&fs_rise_mv"
echo "fullscale_err_mv = $&fullscale_err_mv"

let fall_pct = 100*abs(fall_early - fall_late)/0.6
let rise_pct = 100*abs(rise_early - rise_late)/0.6
let err_pct = max(fall_pct, rise_pct)
echo "err_fall_pct = $&fall_pct"
echo "err_rise_pct = $&rise_pct"
echo "err_pct = $&err_pct"

* output slope at the start of the hold phase
let slope = abs(deriv(vd))/1e6
meas tran slope_v_us max slope from=5.25u to=5.44u

* write the rising step for the model fit
set wr_singlescale
set wr_vecnames
wrdata settle_wave.txt vd
rusage time
.endc
.end
