# Held common mode under mismatch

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

## Why the first cut could not meet it

Attempts 2 and 3 split the variance: about 276 mV2 from the quarter-scale replica and 96 mV2
(9.8 mV sigma) from the real branch (tail, loads, CMFB pair and bias). Even a full-scale
replica of the same single fingers would have left about 13 mV of sigma. Neither attempt was
adopted, because both still missed and both changed the drawn ph_cmfb.

## Cause, device by device

`tools/cm_sensitivity.py` (`make cm-sensitivity`) moves the threshold of every MOS of ph_ota,
ph_cmfb, ph_trimdac and ph_bias by 1 mV, one at a time, in the reset operating point of the
amp bench's hold rig on the schematic, and weights each slope with the device's Pelgrom sigma.
On the first cut at tt it predicted 17.7 mV of summing-node sigma. The replica tail carried
25.0 % of the variance, the vbnc generator in ph_bias 16.8 %, ph_cmfb's private bias copy
16.6 %, the replica load 14.7 % and the replica CMFB device 9.4 %. The folding branch itself
carried less than a tenth.

## The second cut

Every replica device is now four instances in series, each made of a quarter of the fingers of
the device it copies, so its area is four times the original's and its sigma half. ph_cmfb
takes vbnc and vbpc from ph_bias through ports and keeps no bias of its own, and the vbp
generator is two fingers of the tail. A stack of four carries 8 to 16 % less than a quarter of
its original, because of the body effect in its upper segments, so four DAC-size units on the
replica's folding node centre the nominal at tt.

The same sensitivity run on the second cut at tt predicts 3.81 mV. The input pair's tail
carries 24.9 % of the variance, the first replica tail segment 7.4 %, each CMFB device 4.9 %,
each load 4.4 % and each pair half 4.2 %. The script once refused ss_cold as a point that was
not unique, but the cause was its own: it set every moved threshold back to zero rather than
to the corner's value. With that mended (`make cm-sensitivity`, schematic) it predicts 3.80 mV
at tt and 3.94 mV at ss_cold, and the closing point repeats within 0.0004 mV.

A whole `signoff run` of `signoff/pausehold.toml` on the schematic netlists of the second cut
gave:

| figure | tt, vicm 0.45 V | tt, vicm 0.75 V | ss_hot, vicm 0.45 V | ss_hot, vicm 0.75 V |
|---|---|---|---|---|
| `ocm_sigma`, 20 samples (mV) | 5.66 | 7.11 | 5.65 | 6.68 |
| worst held error, `ocm_mismatch` (mV) | 15.1 | 18.6 | 17.6 | 21.3 |

No sample of 80 lies outside 30 mV. The held sigma is larger than 1.3 times the 3.81 mV
predicted at the summing nodes, and it grows with the input common mode, so part of it comes
from the sampling branch, whose devices the sensitivity run does not move.

The nominal held common mode, in the same run at vicm 0.6 V, is -2.4 mV at tt, +2.2 mV at
ss_hot, -3.5 mV at ff_hot and +13.0 mV at ss_cold. It misses the 3 mV centring budget at
ss_cold and, by 0.5 mV, at ff_hot. The ratio of each replica's current to its original moves by
1 to 4 % between tt and ss_cold (hold rig, schematic), most for the stacked CMFB device, and the
DAC units that centre tt do not follow it.

## The second cut, drawn

A whole `signoff run` of `signoff/pausehold.toml` with the drawn ph_amp (the mirrored layout
kept in `layout/ph_amp.tcl`) gave an `ocm_sigma` of at most 6.97 mV, within its 8 mV budget,
but the nominal held common mode rose to about +25 mV at tt and +23 mV at ss_hot, and
`ocm_mismatch` missed: 42.2 mV worst (tt, vicm 0.75 V), 24 of 80 samples outside 30 mV. The
summing-node common mode in reset rose by 15 mV at tt against the schematic, so the shift
comes before the hold. The cause has not been found. The extraction shows the CMFB's switched
capacitor plates coupled to clocks (xcmfb_sa 3.4 fF to `p1`, xcmfb_sb 1.1 fF to the reference
clock, against a Cs of 7 × 7 µm), and a second drawing that put the single-net trunks of `p1`,
vtail, vbp and vcmfb on both sides of the axis raised the offset to +41 mV at tt. Both point at
charge that the layout adds to the CMFB's switched nodes. The row stays in `signoff/pending`.

## The CMFB switch timing, met

The charge was the `p1` edge reaching Cs while one of its plates sat on a reference (the
record is in "Held common mode across the read window", doc/attempts/ocm_steady.md). With every
CMFB switch open across the clock edges, Cs at 12 × 12 µm, `p1` drawn away from it and Vr
re-centred, 20 fixed-seed samples at each end of the input range (`signoff sim
signoff/pausehold.toml cm --samples 20`, extracted, 2 ns step ceiling) gave 14.2 mV worst and a
sigma of 4.65 mV at ss_hot, and 11.6 mV worst and 5.01 mV at tt. The row is met and runs at
ss_hot alone.
