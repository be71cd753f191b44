# Model records

These records are too long for CI and run on the real-number model (`model/`), with the
parameters that the model bench fits to the transistors at each corner (extracted ph_amp and
ph_sampler, the rest schematic), at tt and at ss_cold, the worst corner of the thd row.
`make model-records` reruns them and rewrites the part below the marker, failures included.
The part below the marker was written before the model gained its feed and memory terms and
its transfer curve moved to reltol 1e-6, and has not been rerun since.

The model bench takes the held transfer curve from its own transistor run (`benches/transfer.sp`),
a walk of 30 samples through the 8 Chebyshev nodes of a 0.3 V differential peak, the thd record's
swing. The input reaches a node 228 ns into each period and moves on a straight line to the next
node, as a tone does, in steps of up to 0.225 V. Every node is sampled at least three times, from
different neighbours, and some are held for several samples. One least-squares fit over all 30
held outputs gives every term of the model's held value:

| term | equation | read from |
|---|---|---|
| held curve | `OFFSET_V` + `GAIN` v + `CUBIC_PER_V2` v³ (a quadratic is fitted too, and left out) | sampled input v as `p1e` falls |
| feed | (`FEED_NS` + `FEED_NS_PER_V2` v_live²) dv/dt | live input and its rate 480 to 490 ns into the period |
| memory | (`MEMORY` + `MEMORY_PER_V2` d²) d + `MEMORY_EARLIER` e + `MEMORY_CUBE_PER_V2` u³ | the previous sample u, the step d = v - u from it, and e, the step before that |

The model adds the memory to the value it settles to and applies the feed while the input moves
in hold. The model bench drives it with the thd record's sampled inputs and its live inputs at
those two instants. The run is led by the record's last two samples, which in a coherent tone
are the two before its first, so that every sample's steps are the tone's own.

The memory is there because the reset phase has not settled when `p1e` falls, most of all at the
slow corners. At ss_cold the reset loop rings after the held output is released. In a staircase
of 40 random levels, each set 25 ns into the reset phase and run on the ss_cold netlist from
before the CMFB's Cc grew, the transistors still rang by up to 63 mV 100 ns into reset and by up to
2.4 mV as `p1e` fell. Their held outputs followed the output and summing-node voltages at that
instant within 4.2 µV rms. A tone never jumps, so it rings the loop only through the step of the
held output, and what is left at `p1e` follows the steps between samples. The linear part of the
memory also carries the lag of the sampling network behind a moving input.

At ss_cold the transistors' third harmonic on the thd record is about 20 µV, and the fit's
residual over the walk is 10.9 µV rms without the cube of the previous sample. The residual kept
its pattern in copies of the transfer run with a largest time step of 1 and 0.5 ns (10.6 µV), so
it is not the simulator's. Of the single terms tried, the cube of the previous sample lowers it
most, to 9.1 µV; without it the model's THD at ss_cold lay 4.0 dB from the transistors' (model
bench, extracted).

The input must never jump in the transfer run. The curve used to be taken from levels set early
in `p1`, held through sampling and ramped through hold, with each ramp's end stepped back to the
next level in the following reset phase. At ss_cold that step rang the loop, so the still levels
carried the end of the ramp before them and the ramped ones the level step. The feed fitted with
a residual of 198 µV, the third harmonic of the model lay 66° from the transistors' on the thd
record, and its THD was 6.7 dB from theirs (model bench run at ss_cold before the CMFB's Cc grew).

At tt the memory is a few µV, which is the size of the harmonics themselves. The walk is taken
with Gear integration at reltol = 1e-6 and vntol = 1e-9. At the thd record's own 1e-5, single held levels scatter by
about 1 µV, and two runs that differed only in their largest time step moved them by up to 2.6 µV.

The model bench in the clean-clone CI run of the change that widened the C2 switches and brought
in the cube of the previous sample gives the figures below (extracted ph_amp and ph_sampler, the
rest schematic), for the transistors and for the model fitted in the same run:

| corner | transistors THD (dBc) | model THD (dBc) | apart (dB) | MEMORY | MEMORY_PER_V2 (/V²) | MEMORY_EARLIER | MEMORY_CUBE_PER_V2 (/V²) | fit residual (µV rms) |
|---|---|---|---|---|---|---|---|---|
| tt | -106.25 | -106.75 | 0.50 | -0.0176 | 9.51e-5 | 5.94e-5 | -1.81e-5 | 0.20 |
| ss_cold | -83.29 | -84.31 | 1.02 | -0.0229 | 2.02e-3 | 1.87e-4 | -1.75e-3 | 9.06 |

Single `signoff sim` runs of the model bench on an earlier state of the same CMFB (Cc and Cs of
12 x 30 µm, Vr at vdd/4) put the model's third harmonic within 8° of the transistors' at both
corners (ss_cold 26.8 µV at 345° against 30.3 µV at 353°, tt 1.01 µV at 233° against 1.00 µV at
240°, phases from three times the fundamental's). There, refitted without the step of two periods
earlier, the tt points left 5.5 µV rms and put the model's THD 14 dB from the transistors'.
Without the cubic in d it landed 3.0 dB away. Each model bench run takes the walk in 33 periods
of simulation, against 26 for the ramped staircase it replaced, which adds about 8 % to the
bench's CPU time.

The held-tone record doubles the model bench's CPU time, so the bench runs it only with
`MODEL_HELD_TONE=1` in its environment, which these records need. Note that its deck
(`benches/thd_held.sp`) sets each level 20 to 25 ns into the reset phase. At the slow corners that
jump rings the reset loop, which the model's memory, fitted to an input that never jumps, does not
describe.

The spectrum is a coherent 4096-point record of a 0.3 V peak differential tone in bin 447 on a
0.6 V common mode, read at the end of the hold phase, with harmonics 2 to 9 in the THD. The trim
sweeps run the synthesisable search (`rtl/ph_trim.sv`, 64-sample wait) against the model and the
comparator model, from reset, for slice offsets from -17 to +16 LSB in 0.1 LSB steps. A residue
is the held output at the final code with `th` low, plus the comparator offset, which is what the
search nulls. The table counts the offsets inside the reach (-16 to +15 LSB). The decision noise
stands for the slice's sampled noise, estimated at 0.77 mV rms input-referred at tt from
`.noise`. The comparator's own decision noise was not characterised and is not in it.

With no decision noise every search ends within 0.52 LSB of the null. The half-unit cell is about
5 % smaller than half a step, so some offsets round to just over half an LSB. With 0.8 mV rms of
decision noise about 2 % of the offsets end more than 2 mV from the null (6 % at 1.2 mV), which the
trimmed-offset row (noiseless transistor runs) cannot show.

<!-- generated by tools/model_records.py; edit above this line only -->

### tt

Fitted at tt by the model bench: gain 0.99966, cubic -2.191e-04 /V², trim step 1.0259 mV, half step 0.4856 mV, time constant 26.5 ns, slew 18.5 V/µs. On the 64-point record of the thd bench the transistors gave -108.05 dBc and the model -106.12 dBc, 1.93 dB apart. With the same tone held through each period, as the column holds it in use, the transistors gave -105.43 dBc and the model -106.14 dBc, 0.72 dB apart.

The 4096-point spectrum (bin 447, 0.3 V differential peak) gives THD -106.14 dBc, HD3 -106.14 dBc and SFDR 106.14 dB.

Over every code the held offset runs from -16.227 mV (code 31) to +15.576 mV (code 0), in steps of 1.0259 to 1.0259 mV; th adds 0.4856 mV.

| comparator offset (mV) | decision noise (mV rms) | offsets | worst residue (mV) | within half an LSB | over 2 mV | searches not done |
|---|---|---|---|---|---|---|
| +0.0 | 0.0 | 311 | 0.513 | 311 | 0 | 0 |
| +0.3 | 0.0 | 311 | 0.505 | 311 | 0 | 0 |
| -0.3 | 0.0 | 311 | 0.521 | 280 | 0 | 0 |
| +0.3 | 0.8 | 311 | 2.573 | 161 | 5 | 0 |
| -0.3 | 0.8 | 311 | 2.147 | 145 | 3 | 0 |
| +0.0 | 1.2 | 311 | 3.078 | 132 | 18 | 0 |

### ss_cold

Fitted at ss_cold by the model bench: gain 1.00059, cubic -9.735e-04 /V², trim step 0.9528 mV, half step 0.4541 mV, time constant 74.3 ns, slew 14.4 V/µs. On the 64-point record of the thd bench the transistors gave -83.62 dBc and the model -92.63 dBc, 9.02 dB apart. With the same tone held through each period, as the column holds it in use, the transistors gave -91.61 dBc and the model -92.28 dBc, 0.67 dB apart.

The 4096-point spectrum (bin 447, 0.3 V differential peak) gives THD -93.19 dBc, HD3 -93.19 dBc and SFDR 93.19 dB.

Over every code the held offset runs from -15.084 mV (code 31) to +14.453 mV (code 0), in steps of 0.9528 to 0.9528 mV; th adds 0.4541 mV.

| comparator offset (mV) | decision noise (mV rms) | offsets | worst residue (mV) | within half an LSB | over 2 mV | searches not done |
|---|---|---|---|---|---|---|
| +0.0 | 0.0 | 311 | 0.476 | 311 | 0 | 0 |
| +0.3 | 0.0 | 311 | 0.491 | 280 | 0 | 0 |
| -0.3 | 0.0 | 311 | 0.462 | 311 | 0 | 0 |
| +0.3 | 0.8 | 311 | 2.368 | 157 | 6 | 0 |
| -0.3 | 0.8 | 311 | 2.015 | 147 | 2 | 0 |
| +0.0 | 1.2 | 311 | 2.954 | 128 | 15 | 0 |
