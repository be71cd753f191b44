pausehold THD: coherent tone through the column buffer source

.include lib/slice.sp
.include lib/buffers.sp
.include lib/code16.sp

* The rows judge -60 and -66 dBc, but the harmonics at tt are near 1 uV. These tolerances
* keep the tt figure within 1 dB of the converged one ("THD against simulator tolerance")
* at half the cost of the tighter ones that the model bench keeps for its own record.
.options reltol=5e-5 vntol=5e-8 klu

* 0.6 Vpp differential at 7 fs/64 on a 0.6 V common mode
Vstimp stimp 0 SIN(0.6 0.15 218.75k)
Vstimn stimn 0 SIN(0.6 -0.15 218.75k)

.control
set numdgt=10
save v(outp) v(outn) v(vinp) v(vinn)
tran 5n 33u
linearize v(outp) v(outn) v(vinp) v(vinn)
set waves = $curplot

* read samples 2 to 65 at the end of p2 and 200 ns into it
let dt = time[1] - time[0]
let voutd = v(outp) - v(outn)
let held = vector(64)
let settling = vector(64)
let sampledp = vector(64)
let sampledn = vector(64)
let vinp_all = v(vinp)
let vinn_all = v(vinn)
let n = 0
repeat 64
  let k = n + 2
  let held[n] = voutd[floor((k*500n + 490n)/dt + 0.5)]
  let settling[n] = voutd[floor((k*500n + 440n)/dt + 0.5)]
  let sampledp[n] = vinp_all[floor((k*500n + 228n)/dt + 0.5)]
  let sampledn[n] = vinn_all[floor((k*500n + 228n)/dt + 0.5)]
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

* write the sampled inputs for the model's run of the same record
let vinp = {$waves}.sampledp
let vinn = {$waves}.sampledn
wrdata thd_inputs.txt vinp vinn
rusage time
.endc
