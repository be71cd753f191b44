* pausehold transfer: held output against a DC staircase of sampled inputs
.include lib/slice.sp
.include lib/buffers.sp
.include lib/code16.sp

* The cubic term is about 1 uV at the THD record's swing, so the curve is taken with the
* tolerances of the thd bench.
.options reltol=1e-5 vntol=1e-8 method=gear

* column: 0 V twice, then 0 to +-0.3 V differential in 37.5 mV steps of alternating sign,
* then +-0.45 V and +-0.6 V, all on 0.6 V
Vstimp stimp 0 PWL(0 0.60000 1520n 0.60000 1525n 0.61875 2020n 0.61875 2025n 0.58125 2520n 0.58125 2525n 0.63750 3020n
+ 0.63750 3025n 0.56250 3520n 0.56250 3525n 0.65625 4020n 0.65625 4025n 0.54375 4520n 0.54375 4525n
+ 0.67500 5020n 0.67500 5025n 0.52500 5520n 0.52500 5525n 0.69375 6020n 0.69375 6025n 0.50625 6520n
+ 0.50625 6525n 0.71250 7020n 0.71250 7025n 0.48750 7520n 0.48750 7525n 0.73125 8020n 0.73125 8025n
+ 0.46875 8520n 0.46875 8525n 0.75000 9020n 0.75000 9025n 0.45000 9520n 0.45000 9525n 0.82500 10020n
+ 0.82500 10025n 0.37500 10520n 0.37500 10525n 0.90000 11020n 0.90000 11025n 0.30000)
Vstimn stimn 0 PWL(0 0.60000 1520n 0.60000 1525n 0.58125 2020n 0.58125 2025n 0.61875 2520n 0.61875 2525n 0.56250 3020n
+ 0.56250 3025n 0.63750 3520n 0.63750 3525n 0.54375 4020n 0.54375 4025n 0.65625 4520n 0.65625 4525n
+ 0.52500 5020n 0.52500 5025n 0.67500 5520n 0.67500 5525n 0.50625 6020n 0.50625 6025n 0.69375 6520n
+ 0.69375 6525n 0.48750 7020n 0.48750 7025n 0.71250 7520n 0.71250 7525n 0.46875 8020n 0.46875 8025n
+ 0.73125 8520n 0.73125 8525n 0.45000 9020n 0.45000 9025n 0.75000 9520n 0.75000 9525n 0.37500 10020n
+ 0.37500 10025n 0.82500 10520n 0.82500 10525n 0.30000 11020n 0.30000 11025n 0.90000)

.control
save v(outp) v(outn) v(vinp) v(vinn)
tran 5n 11.5u 0 2n
linearize v(outp) v(outn) v(vinp) v(vinn)
set waves = $curplot

* read the input as p1e opens and the held output at the end of p2, samples 2 to 22
let dt = time[1] - time[0]
let voutd = v(outp) - v(outn)
let vind = v(vinp) - v(vinn)
let held = vector(21)
let sampled = vector(21)
let n = 0
repeat 21
  let k = n + 2
  let held[n] = voutd[floor((k*500n + 490n)/dt + 0.5)]
  let sampled[n] = vind[floor((k*500n + 228n)/dt + 0.5)]
  let n = n + 1
end

* write the curve for the model fit
setplot new
let sample = vector(21)
let vin = {$waves}.sampled
let vout = {$waves}.held
set wr_singlescale
set wr_vecnames
wrdata transfer_points.txt vin vout
.endc
.end
