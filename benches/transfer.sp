* pausehold transfer: held output against sampled inputs, held and moving through hold
.include lib/slice.sp
.include lib/buffers.sp
.include lib/code16.sp

* The curve must resolve 0.1 uV, well under the 1 uV harmonics at tt, so it is taken at ten
* times the precision that the model bench gives its thd record, with the same time step.
.options reltol=1e-6 vntol=1e-9 method=gear klu

* column: the 8 Chebyshev nodes of a 0.3 V differential peak on 0.6 V, in rising order, each
* for three samples. The input is set early in p1 and held through sampling. From 236 ns it
* ramps at -0.4, +0.4 and 0 V/us differential, about the tone's steepest, until the next
* sample. The first level also fills the two samples before the record.
Vstimp stimp 0 PWL(0n 0.452882 1020n 0.452882 1025n 0.452882 1236n 0.452882 1515n 0.397082 1520n 0.397082
+ 1525n 0.452882 1736n 0.452882 2015n 0.508682 2020n 0.508682 2025n 0.452882 2236n 0.452882
+ 2515n 0.452882 2520n 0.452882 2525n 0.475280 2736n 0.475280 3015n 0.419480 3020n 0.419480
+ 3025n 0.475280 3236n 0.475280 3515n 0.531080 3520n 0.531080 3525n 0.475280 3736n 0.475280
+ 4015n 0.475280 4020n 0.475280 4025n 0.516664 4236n 0.516664 4515n 0.460864 4520n 0.460864
+ 4525n 0.516664 4736n 0.516664 5015n 0.572464 5020n 0.572464 5025n 0.516664 5236n 0.516664
+ 5515n 0.516664 5520n 0.516664 5525n 0.570736 5736n 0.570736 6015n 0.514936 6020n 0.514936
+ 6025n 0.570736 6236n 0.570736 6515n 0.626536 6520n 0.626536 6525n 0.570736 6736n 0.570736
+ 7015n 0.570736 7020n 0.570736 7025n 0.629264 7236n 0.629264 7515n 0.573464 7520n 0.573464
+ 7525n 0.629264 7736n 0.629264 8015n 0.685064 8020n 0.685064 8025n 0.629264 8236n 0.629264
+ 8515n 0.629264 8520n 0.629264 8525n 0.683336 8736n 0.683336 9015n 0.627536 9020n 0.627536
+ 9025n 0.683336 9236n 0.683336 9515n 0.739136 9520n 0.739136 9525n 0.683336 9736n 0.683336
+ 10015n 0.683336 10020n 0.683336 10025n 0.724720 10236n 0.724720 10515n 0.668920 10520n
+ 0.668920 10525n 0.724720 10736n 0.724720 11015n 0.780520 11020n 0.780520 11025n 0.724720
+ 11236n 0.724720 11515n 0.724720 11520n 0.724720 11525n 0.747118 11736n 0.747118 12015n
+ 0.691318 12020n 0.691318 12025n 0.747118 12236n 0.747118 12515n 0.802918 12520n 0.802918
+ 12525n 0.747118 12736n 0.747118 13015n 0.747118)
Vstimn stimn 0 PWL(0n 0.747118 1020n 0.747118 1025n 0.747118 1236n 0.747118 1515n 0.802918 1520n 0.802918
+ 1525n 0.747118 1736n 0.747118 2015n 0.691318 2020n 0.691318 2025n 0.747118 2236n 0.747118
+ 2515n 0.747118 2520n 0.747118 2525n 0.724720 2736n 0.724720 3015n 0.780520 3020n 0.780520
+ 3025n 0.724720 3236n 0.724720 3515n 0.668920 3520n 0.668920 3525n 0.724720 3736n 0.724720
+ 4015n 0.724720 4020n 0.724720 4025n 0.683336 4236n 0.683336 4515n 0.739136 4520n 0.739136
+ 4525n 0.683336 4736n 0.683336 5015n 0.627536 5020n 0.627536 5025n 0.683336 5236n 0.683336
+ 5515n 0.683336 5520n 0.683336 5525n 0.629264 5736n 0.629264 6015n 0.685064 6020n 0.685064
+ 6025n 0.629264 6236n 0.629264 6515n 0.573464 6520n 0.573464 6525n 0.629264 6736n 0.629264
+ 7015n 0.629264 7020n 0.629264 7025n 0.570736 7236n 0.570736 7515n 0.626536 7520n 0.626536
+ 7525n 0.570736 7736n 0.570736 8015n 0.514936 8020n 0.514936 8025n 0.570736 8236n 0.570736
+ 8515n 0.570736 8520n 0.570736 8525n 0.516664 8736n 0.516664 9015n 0.572464 9020n 0.572464
+ 9025n 0.516664 9236n 0.516664 9515n 0.460864 9520n 0.460864 9525n 0.516664 9736n 0.516664
+ 10015n 0.516664 10020n 0.516664 10025n 0.475280 10236n 0.475280 10515n 0.531080 10520n
+ 0.531080 10525n 0.475280 10736n 0.475280 11015n 0.419480 11020n 0.419480 11025n 0.475280
+ 11236n 0.475280 11515n 0.475280 11520n 0.475280 11525n 0.452882 11736n 0.452882 12015n
+ 0.508682 12020n 0.508682 12025n 0.452882 12236n 0.452882 12515n 0.397082 12520n 0.397082
+ 12525n 0.452882 12736n 0.452882 13015n 0.452882)

.control
save v(outp) v(outn) v(vinp) v(vinn)
tran 5n 13u
linearize v(outp) v(outn) v(vinp) v(vinn)
set waves = $curplot

* read the input as p1e opens, the live input and its rate 480 to 490 ns in, and the held
* output at the end of p2, samples 2 to 25
let dt = time[1] - time[0]
let voutd = v(outp) - v(outn)
let vind = v(vinp) - v(vinn)
let held = vector(24)
let sampled = vector(24)
let live = vector(24)
let slope = vector(24)
let n = 0
repeat 24
  let k = n + 2
  let late = floor((k*500n + 480n)/dt + 0.5)
  let last = floor((k*500n + 490n)/dt + 0.5)
  let held[n] = voutd[last]
  let sampled[n] = vind[floor((k*500n + 228n)/dt + 0.5)]
  let live[n] = vind[last]
  let slope[n] = (vind[last] - vind[late])/(time[last] - time[late])
  let n = n + 1
end

* write the curve for the model fit
setplot new
let sample = vector(24)
let vin = {$waves}.sampled
let vlive = {$waves}.live
let rate = {$waves}.slope
let vout = {$waves}.held
set wr_singlescale
set wr_vecnames
wrdata transfer_points.txt vin vlive rate vout
rusage time
.endc
.end
