pausehold THD with a held input: the thd bench's tone as a staircase

.include lib/slice.sp
.include lib/buffers.sp
.include lib/code16.sp

* The rows judge -60 and -66 dBc, but the harmonics at tt are near 1 uV. These tolerances
* keep the tt figure within 1 dB of the converged one ("THD against simulator tolerance")
* at half the cost of the tighter ones that the model bench keeps for its own record.
.options reltol=5e-5 vntol=5e-8 klu

* the thd bench's tone, held from 20 ns into each p1 at its value at the sampling instant
* (written by tools/held_tone.py from benches/thd.sp)
Vstimp stimp 0 PWL(0 0.646632569 520n 0.646632569 525n 0.726491131 1020n 0.726491131 1025n 0.748925364 1520n
+ 0.748925364 1525n 0.703750595 2020n 0.703750595 2025n 0.611475225 2520n 0.611475225 2525n
+ 0.513990343 3020n 0.513990343 3025n 0.455552047 3520n 0.455552047 3525n 0.462690102 4020n
+ 0.462690102 4025n 0.532163979 4520n 0.532163979 4525n 0.632433992 5020n 0.632433992 5025n
+ 0.717979651 5520n 0.717979651 5525n 0.749965014 6020n 0.749965014 6025n 0.713869397 6520n
+ 0.713869397 6525n 0.626079454 7020n 0.626079454 7025n 0.526449984 7520n 0.526449984 7525n
+ 0.460210684 8020n 0.460210684 8025n 0.457432811 8520n 0.457432811 8525n 0.519377461 9020n
+ 0.519377461 9025n 0.617923058 9520n 0.617923058 9525n 0.708331962 10020n 0.708331962 10025n
+ 0.749560420 10520n 0.749560420 10525n 0.722891574 11020n 0.722891574 11025n 0.640432523 11520n
+ 0.640432523 11525n 0.539617951 12020n 0.539617951 12025n 0.466215568 12520n 0.466215568 12525n
+ 0.453548519 13020n 0.453548519 13025n 0.507367381 13520n 0.507367381 13525n 0.603239516 14020n
+ 0.603239516 14025n 0.697640977 14520n 0.697640977 14525n 0.747715477 15020n 0.747715477 15025n
+ 0.730730238 15520n 0.730730238 15525n 0.654396204 16020n 0.654396204 16025n 0.553367431 16520n
+ 0.553367431 16525n 0.473508869 17020n 0.473508869 17025n 0.451074636 17520n 0.451074636 17525n
+ 0.496249405 18020n 0.496249405 18025n 0.588524775 18520n 0.588524775 18525n 0.686009657 19020n
+ 0.686009657 19025n 0.744447953 19520n 0.744447953 19525n 0.737309898 20020n 0.737309898 20025n
+ 0.667836021 20520n 0.667836021 20525n 0.567566008 21020n 0.567566008 21025n 0.482020349 21520n
+ 0.482020349 21525n 0.450034986 22020n 0.450034986 22025n 0.486130603 22520n 0.486130603 22525n
+ 0.573920546 23020n 0.573920546 23025n 0.673550016 23520n 0.673550016 23525n 0.739789316 24020n
+ 0.739789316 24025n 0.742567189 24520n 0.742567189 24525n 0.680622539 25020n 0.680622539 25025n
+ 0.582076942 25520n 0.582076942 25525n 0.491668038 26020n 0.491668038 26025n 0.450439580 26520n
+ 0.450439580 26525n 0.477108426 27020n 0.477108426 27025n 0.559567477 27520n 0.559567477 27525n
+ 0.660382049 28020n 0.660382049 28025n 0.733784432 28520n 0.733784432 28525n 0.746451481 29020n
+ 0.746451481 29025n 0.692632619 29520n 0.692632619 29525n 0.596760484 30020n 0.596760484 30025n
+ 0.502359023 30520n 0.502359023 30525n 0.452284523 31020n 0.452284523 31025n 0.469269762 31520n
+ 0.469269762 31525n 0.545603796 32020n 0.545603796 32025n 0.646632569 32520n 0.646632569 32525n
+ 0.726491131 33020n 0.726491131 33025n 0.748925364)
Vstimn stimn 0 PWL(0 0.553367431 520n 0.553367431 525n 0.473508869 1020n 0.473508869 1025n 0.451074636 1520n
+ 0.451074636 1525n 0.496249405 2020n 0.496249405 2025n 0.588524775 2520n 0.588524775 2525n
+ 0.686009657 3020n 0.686009657 3025n 0.744447953 3520n 0.744447953 3525n 0.737309898 4020n
+ 0.737309898 4025n 0.667836021 4520n 0.667836021 4525n 0.567566008 5020n 0.567566008 5025n
+ 0.482020349 5520n 0.482020349 5525n 0.450034986 6020n 0.450034986 6025n 0.486130603 6520n
+ 0.486130603 6525n 0.573920546 7020n 0.573920546 7025n 0.673550016 7520n 0.673550016 7525n
+ 0.739789316 8020n 0.739789316 8025n 0.742567189 8520n 0.742567189 8525n 0.680622539 9020n
+ 0.680622539 9025n 0.582076942 9520n 0.582076942 9525n 0.491668038 10020n 0.491668038 10025n
+ 0.450439580 10520n 0.450439580 10525n 0.477108426 11020n 0.477108426 11025n 0.559567477 11520n
+ 0.559567477 11525n 0.660382049 12020n 0.660382049 12025n 0.733784432 12520n 0.733784432 12525n
+ 0.746451481 13020n 0.746451481 13025n 0.692632619 13520n 0.692632619 13525n 0.596760484 14020n
+ 0.596760484 14025n 0.502359023 14520n 0.502359023 14525n 0.452284523 15020n 0.452284523 15025n
+ 0.469269762 15520n 0.469269762 15525n 0.545603796 16020n 0.545603796 16025n 0.646632569 16520n
+ 0.646632569 16525n 0.726491131 17020n 0.726491131 17025n 0.748925364 17520n 0.748925364 17525n
+ 0.703750595 18020n 0.703750595 18025n 0.611475225 18520n 0.611475225 18525n 0.513990343 19020n
+ 0.513990343 19025n 0.455552047 19520n 0.455552047 19525n 0.462690102 20020n 0.462690102 20025n
+ 0.532163979 20520n 0.532163979 20525n 0.632433992 21020n 0.632433992 21025n 0.717979651 21520n
+ 0.717979651 21525n 0.749965014 22020n 0.749965014 22025n 0.713869397 22520n 0.713869397 22525n
+ 0.626079454 23020n 0.626079454 23025n 0.526449984 23520n 0.526449984 23525n 0.460210684 24020n
+ 0.460210684 24025n 0.457432811 24520n 0.457432811 24525n 0.519377461 25020n 0.519377461 25025n
+ 0.617923058 25520n 0.617923058 25525n 0.708331962 26020n 0.708331962 26025n 0.749560420 26520n
+ 0.749560420 26525n 0.722891574 27020n 0.722891574 27025n 0.640432523 27520n 0.640432523 27525n
+ 0.539617951 28020n 0.539617951 28025n 0.466215568 28520n 0.466215568 28525n 0.453548519 29020n
+ 0.453548519 29025n 0.507367381 29520n 0.507367381 29525n 0.603239516 30020n 0.603239516 30025n
+ 0.697640977 30520n 0.697640977 30525n 0.747715477 31020n 0.747715477 31025n 0.730730238 31520n
+ 0.730730238 31525n 0.654396204 32020n 0.654396204 32025n 0.553367431 32520n 0.553367431 32525n
+ 0.473508869 33020n 0.473508869 33025n 0.451074636)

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
