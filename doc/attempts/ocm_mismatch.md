# Held common mode under mismatch: three attempts

The project row `ocm_mismatch` holds the output common mode within the specification's 30 mV
over 20 fixed-seed mismatch samples at tt and ss_hot, input common mode 0.45 and 0.75 V. The
common mode in reset is set by the half SC-CMFB against two replicas, so every mismatch
between a replica device and its counterpart in the folding branch moves the summing nodes'
common mode, and the hold carries that shift to the output about 1.3 to 1 (printed as
`acm_p1` and `ocm_err_mv` by the cm bench).

The kit's threshold mismatch is 10.9 mV um for pfet_01v8_lvt, 5.5 mV um for nfet_01v8_lvt
and 3.4 mV um for nfet_01v8, over the square root of each instance's total area. The
replica is a quarter-scale copy of one folding branch built from single fingers, so its
tail (3.3 um2), load (2.85 um2), CMFB device (1.25 um2) and cascode-bias copies carry 5 to
11 mV of threshold sigma each. A DC sensitivity run (each device's width 2 % up, reset
operating point, tt, schematic) gave 1.2 to 1.4 mV of summing-node common mode per percent of
current in the tails, loads and sinks, and about 1.3 mV per mV of CMFB-device threshold.

## Attempt 1: the design as drawn

`signoff run signoff/pausehold.toml`, extracted core: the summing-node common mode in reset
has a sigma of 27 mV at tt and 26 mV at ss_hot. The held common mode misses in 30 of 80
samples, worst 72.1 mV (tt, vicm 0.75, sample 16). The same run on the schematic at tt, vicm
0.45 gives a sigma of 20 mV and 41.9 mV worst.

## Attempt 2: bias copies at four times the area

The vbnc generator and its copy in the replica (XMNB and XMRB from 1/4 to 2/8 um, XMP2 and
XMRB1 from 2.84/1 to 5.68/2 um, XMPC2 and XMRB4 from 2/0.5 to 4/1 um, each with the same W/L).
Schematic, tt, vicm 0.45, 20 samples: sigma 19.3 mV, worst 37.2 mV, 2 of 20 outside.

## Attempt 3: half-scale replica

On top of attempt 2, every replica device of the folding branch is two fingers instead of
one (a half of one side), for about 7 uA more. Schematic, tt, vicm 0.45, 20 samples: sigma
15.3 mV, worst 34.9 mV, 1 of 20 outside. The nominal common mode stayed at 4.9 mV.

## Why the row stays open

Attempts 2 and 3 split the variance: about 276 mV2 from the quarter-scale replica and 96 mV2
(9.8 mV sigma) from the real branch (tail, loads, CMFB pair and bias). Even a full-scale
replica leaves about 13 mV of sigma, and 40 samples reach about 2.4 sigma, so the row needs
the real branch's tail, loads and CMFB pair at about twice their area as well as a
full-scale replica of larger units: about 25 uA more and a redraw of ph_amp. Neither attempt
2 nor 3 was adopted, because both still miss and both change the drawn ph_cmfb. The row
stays in `signoff/pending` with the figures above.
