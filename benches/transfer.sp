* pausehold transfer: held output against sampled inputs, previous samples and live motion
.include lib/slice.sp
.include lib/buffers.sp
.include lib/code16.sp

* The curve must resolve 0.1 uV, well under the 1 uV harmonics at tt, so it is taken at ten
* times the precision that the model bench gives its thd record, with the same time step.
.options reltol=1e-6 vntol=1e-9 method=gear klu

* column: a walk through the 8 Chebyshev nodes of a 0.3 V differential peak on 0.6 V, each
* node reached 228 ns into a period and left along a straight line to the next, as a tone moves.
* Steps between samples run up to 0.225 V, a little over the thd tone's largest, and each node is
* sampled at least three times from different neighbours. The input must never jump, because
* at the slow corners a jump in the reset phase rings the amplifier far harder than a tone does.
Vstimp stimp 0 PWL(0n 0.570736 728n 0.570736 1228n 0.516664 1728n 0.516664 2228n 0.516664
+ 2728n 0.516664 3228n 0.570736 3728n 0.516664 4228n 0.452882 4728n 0.475280 5228n 0.570736
+ 5728n 0.475280 6228n 0.570736 6728n 0.475280 7228n 0.452882 7728n 0.452882 8228n 0.516664
+ 8728n 0.629264 9228n 0.683336 9728n 0.629264 10228n 0.683336 10728n 0.683336 11228n 0.724720
+ 11728n 0.629264 12228n 0.724720 12728n 0.747118 13228n 0.747118 13728n 0.747118 14228n 0.747118
+ 14728n 0.724720 15228n 0.724720 15728n 0.629264 16228n 0.516664)
Vstimn stimn 0 PWL(0n 0.629264 728n 0.629264 1228n 0.683336 1728n 0.683336 2228n 0.683336
+ 2728n 0.683336 3228n 0.629264 3728n 0.683336 4228n 0.747118 4728n 0.724720 5228n 0.629264
+ 5728n 0.724720 6228n 0.629264 6728n 0.724720 7228n 0.747118 7728n 0.747118 8228n 0.683336
+ 8728n 0.570736 9228n 0.516664 9728n 0.570736 10228n 0.516664 10728n 0.516664 11228n 0.475280
+ 11728n 0.570736 12228n 0.475280 12728n 0.452882 13228n 0.452882 13728n 0.452882 14228n 0.452882
+ 14728n 0.475280 15228n 0.475280 15728n 0.570736 16228n 0.683336)

.control
save v(outp) v(outn) v(vinp) v(vinn)
tran 5n 16250n
linearize v(outp) v(outn) v(vinp) v(vinn)
set waves = $curplot

* read the input as p1e opens and one and two periods earlier, the live input and its rate 480
* to 490 ns in, and the held output at the end of p2, samples 2 to 31
let dt = time[1] - time[0]
let voutd = v(outp) - v(outn)
let vind = v(vinp) - v(vinn)
let held = vector(30)
let sampled = vector(30)
let before = vector(30)
let first = vector(30)
let live = vector(30)
let slope = vector(30)
let n = 0
repeat 30
  let k = n + 2
  let late = floor((k*500n + 480n)/dt + 0.5)
  let last = floor((k*500n + 490n)/dt + 0.5)
  let held[n] = voutd[last]
  let sampled[n] = vind[floor((k*500n + 228n)/dt + 0.5)]
  let before[n] = vind[floor((k*500n - 272n)/dt + 0.5)]
  let first[n] = vind[floor((k*500n - 772n)/dt + 0.5)]
  let live[n] = vind[last]
  let slope[n] = (vind[last] - vind[late])/(time[last] - time[late])
  let n = n + 1
end

* write the points for the model fit
setplot new
let sample = vector(30)
let vin = {$waves}.sampled
let vprev = {$waves}.before
let vearlier = {$waves}.first
let vlive = {$waves}.live
let rate = {$waves}.slope
let vout = {$waves}.held
set wr_singlescale
set wr_vecnames
wrdata transfer_points.txt vin vprev vearlier vlive rate vout
rusage time
.endc
.end
