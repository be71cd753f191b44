# THD against simulator tolerance

At tt the held record's harmonics are about 1 µV, which is below the error that ngspice's
default tolerances leave on a held value. The table shows the tt THD of the thd bench's own deck
(extracted ph_amp and ph_sampler, the rest schematic) as reltol and vntol are tightened together.
vntol alone moved the figure by less than 0.1 dB at reltol 1e-5 and 1e-6, so reltol sets it.
The bench keeps reltol = 1e-6 and vntol = 1e-9, the first setting from which a further decade
moved the figure by less than 1 dB. The model bench takes the transfer curve with the same
settings.

`make thd-convergence` reruns the table below (about 15 minutes on 5 cores).
