# pausehold datasheet

pausehold is one column slice of a fully-differential sample-and-hold for the column readout of
an image sensor, on SKY130 (`sky130A`) at 1.2 V. It takes the reset and signal levels of a pixel
column as one differential pair, samples them at 2 MS/s, holds the difference for the second
half of each period and drives the 1 pF input of a column ADC. A power-up search trims the
offset of the amplifier and the comparator together to within 2 mV.

The slice contains five blocks. `ph_sampler` is a cross-coupled passive sampling branch of
resistive dividers, lvt switches that only conduct next to ground, and MIM capacitors. `ph_amp`
is a two-stage reset opamp whose common mode is held by a half switched-capacitor CMFB that
senses the input pair's tail, with a 5-bit current trim DAC on its folding nodes. `ph_bias`
makes the bias lines from a 10 µA reference. `ph_cmp` is a StrongARM comparator on the held
output. `ph_trim` is the synthesisable search logic.

```
 pixel column       ph_sampler                             ph_amp                     load
 vinp --R1--X+--R2--S1(p2)--+   C1: X+ to A+, C2: X- to A+   +- ph_ota ------------+  outp -- 1 pF
 vinn --R1--X---R2--S1(p2)--+   C1: X- to A-, C2: X+ to A-   | PMOS pair, folded   |  outn -- 1 pF
      cal grounds X and the     Ccc, Cls, Cf, reset switches  | NMOS CMFB pair      |    |
      R1 midpoint               A+, A- ------------------------> stage 2, Miller    |    v
 iref -> ph_bias -> bias lines           ph_cmfb (tail sense) <- tail              |  ph_cmp -> cmp_q
                                         ph_trimdac ----------> folding nodes      |    ^ cmp_clk and cal
 p1e p1 p2 (clocks)                                           +--------------------+
 rst_n, clk -> ph_trim (SystemVerilog) -> cal, th, trim[4:0]  <- cmp_q
```

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.1 to 1.3 V |
| vinp, vinn | input | column reset and signal levels, 0.15 to 0.9 V, from a buffer of about 3 kΩ |
| outp, outn | output | held differential output into 1 pF each, common mode vdd/2 in hold and Vr (0.2465 vdd, about vdd/4) in reset |
| iref | input | 10 µA reference current, sunk by the slice |
| p1e, p1, p2 | input | non-overlapping clocks, rail to rail |
| cal | input | grounds X and the R1 midpoints for the trim search |
| cmp_clk, cmp_q | input, output | comparator strobe (gated by cal) and decision |
| t0 to t4, th | input | trim code, and the half-unit cell used during the search |
| clk, rst_n | input | the search logic's clock (rising at the start of `p1`) and its asynchronous reset |

## Timing

The period is 500 ns.

| clock | high | what it does |
|---|---|---|
| p1e | 0 to 230 ns | unity-gain reset of each output onto its summing node. Its falling edge is the sampling instant |
| p1 | 0 to 233 ns | C2 and Ccc plates to ground, Cls plates to vdd, reset Miller capacitors in |
| p2 | 240 to 495 ns | divider feet to ground, C2 and Ccc plates to the X nodes, Cls plates to ground |
| cmp_clk | 445 to 490 ns | comparator strobe, only while cal is high |

The held output is settled 200 ns after `p2` rises, and you should read it between then and the
fall of `p2`. The column storage must change only early in `p1`. The trim code changes only at
the start of `p1`, because a change during hold reaches the output about four times larger.

## Operation

In `p1` no current flows in the dividers, so the X nodes equal the inputs and C1 samples them
against the summing nodes, which the reset holds at Vr, about vdd/4. In `p2` the divider feet are pulled
to ground, and C1 moves its charge onto Cf. C2, whose plate was grounded in `p1`, connects the
opposite X node to each summing node, so the direct feedthrough of the continuous input is
common mode only and the held difference is (C1/Cf)·(vinp - vinn) with C1 = Cf. The output
common mode moves against any change of the input common mode during hold, by nearly as much,
because C1 keeps the value sampled in `p1` while the other branches see the live input.

The CMFB replica senses the tail of the input pair, which sits at a shifted copy of the
virtual-ground common mode. Its switched capacitor Cs (281 µm²) takes the two replicas'
difference while `p2` is high and shares its charge with Cc (360 µm²) in a window that opens two
gate delays after `p1` rises and closes 150 to 180 ns later, when the reset has settled. An RC of
kit devices and three inverters end it. Every CMFB switch is therefore open across every edge of
`p1` and `p2`. Every hold moves the output common mode from Vr to vdd/2, about 0.28 V, and only
the common-mode loop moves it. Cc is large against the CMFB pair's gates and the wiring on
`vcmfb`, so the loop crosses at 2.5 MHz at ss_cold, and the held common mode still rises by about
8 mV through the read window. The reference Vr of the replica's input device sits at 0.2465 vdd, which
centres the held common mode over the corners and crossings (cm bench, extracted).
A start-up aid is
needed only in the testbenches' operating point, because the capacitor holds charge alone. From
the supply ramp the slice starts with no aid (row `startup`).

### Trim

After `rst_n` rises, `ph_trim` holds `cal` and `th` high at code 16 and waits 64 samples so that
the amplifier and CMFB settle. It then decides one bit a sample, MSB first, keeping a trial bit
while the held output is still positive, because a higher code lowers the output. The half-unit
cell on `th` shifts the search by half an LSB so that it rounds to the nearest code. When the
last bit is decided, `cal` and `th` fall together and `done` rises. The LSB is about 1 mV, and
the search takes 69 samples (34.5 µs) from the release of `rst_n`.

## Performance

Each row below is a limit of the specification or a row that the project adds to it, judged by
`signoff run` at four corners unless the row names fewer:

| corner | process | vdd | temperature | resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.2 V | 27 C | typical |
| ss_cold | ss | 1.1 V | 0 C | high |
| ss_hot | ss | 1.1 V | 70 C | high |
| ff_hot | ff | 1.3 V | 70 C | low |

The table comes from the same run as the results table of the README, copied by `make results`.
The netlists column says where each figure comes from: rows of the slice are simulated with the
extracted layout of `ph_amp` and `ph_sampler` (C-only extraction by Magic) and the schematic of
the bias, the comparator and the top-level wiring, with junction areas and estimated wire loads.
The model row compares the real-number model with those same transistors. The logic and flow
rows come from the RTL. The bench column names the testbench (the deck `benches/BENCH.sp`, or
the command bench of that name in `signoff/pausehold.toml`), and the where column the corner of
the worst figure. Rows marked missed stand in `signoff/pending` with their reason.

<!-- results: generated by tools/results.py from the last signoff run, do not edit -->
| row | bench | limit | worst | unit | where | margin | status | netlists |
|---|---|---|---|---|---|---|---|---|
| function_tt | function | at most 10 | 0.94527 | mV | tt | +9.055 mV | met on the schematic | extracted ph_amp, ph_sampler, the rest schematic |
| function | function | at most 10 | 2.5809 | mV | ss_cold | +7.419 mV | met on the schematic | extracted ph_amp, ph_sampler, the rest schematic |
| thd | thd | at most -60 | -81.937 | dBc | ss_cold | +21.94 dBc | met on the schematic | extracted ph_amp, ph_sampler, the rest schematic |
| thd_stretch | thd | at most -66 | -102.65 | dBc | tt | +36.65 dBc | met on the schematic (stretch) | extracted ph_amp, ph_sampler, the rest schematic |
| settle | settle | at most 0.1 | 0.014483 | % | ss_hot | +0.08552 % | met on the schematic | extracted ph_amp, ph_sampler, the rest schematic |
| ocm | cm | at most 30 | 11.406 | mV | ss_cold vicm=0.45 | +18.59 mV | met on the schematic | extracted ph_amp, ph_sampler, the rest schematic |
| pm_dm | stability | at least 55 | 74.58 | deg | ff_hot | +19.58 deg | met on the schematic | extracted ph_amp, ph_sampler, the rest schematic |
| pm_cm | stability | at least 45 | 85.303 | deg | ff_hot | +40.3 deg | met on the schematic | extracted ph_amp, ph_sampler, the rest schematic |
| pm_reset | stability | at least 45 | 51.979 | deg | ss_cold | +6.979 deg | met on the schematic | extracted ph_amp, ph_sampler, the rest schematic |
| power | power | at most 240 | 202.58 | uW | tt | +37.42 uW | met on the schematic | extracted ph_amp, ph_sampler, the rest schematic |
| offset_trimmed | trim | at most 2 | 1.8525 | mV | ss_cold sample 1 | +0.1475 mV | met on the schematic | extracted ph_amp, ph_sampler, the rest schematic |
| offset_raw | trim | no limit | 5.95453 | mV | tt sample 6, largest of 80 |  | measured on the schematic (stretch) | extracted ph_amp, ph_sampler, the rest schematic |
| trim_span | span | at least 12 | 14.471 | mV | ss_cold | +2.471 mV | met on the schematic | extracted ph_amp, ph_sampler, the rest schematic |
| noise | noise | at most 250 | 817.53 | uV | tt | -567.5 uV | missed on the schematic (stretch) | extracted ph_amp, ph_sampler, the rest schematic |
| startup | startup | at most 20 | 4.94 | us | ss_hot | +15.06 us | met on the schematic | extracted ph_amp, ph_sampler, the rest schematic |
| model_thd | model | at most 3 | 0.501 | dB | tt | +2.499 dB | met on the schematic | model fitted to extracted ph_amp, ph_sampler, the rest schematic |
| logic_bench | logic | at most 0 | 0 |  | tt | +0 | met | RTL with the real-number model, Icarus |
| logic_reset | logic | at most 0 | 0 |  | tt | +0 | met | RTL with the real-number model, Icarus |
| flow_violations | flow | at most 0 | 0 |  | tt | +0 | met | RTL routed by OpenROAD, sky130_fd_sc_hd |
| flow_setup | flow | at least 0 | 33.446 | ns | tt | +33.45 ns | met | RTL routed by OpenROAD, sky130_fd_sc_hd |
| flow_hold | flow | at least 0 | 0.2923 | ns | tt | +0.2923 ns | met | RTL routed by OpenROAD, sky130_fd_sc_hd |
| startup_search | startup | at most 10 | 0.7335 | mV | ss_cold | +9.267 mV | met on the schematic | extracted ph_amp, ph_sampler, the rest schematic |
| settle_slope | settle | at least 12.5 | 16.233 | V/us | ss_hot | +3.733 V/us | met on the schematic (stretch) | extracted ph_amp, ph_sampler, the rest schematic |
| cmp_decision | cmp | at most 35 | 29.738 | ns | ss_cold | +5.262 ns | met on the schematic | schematic |
| cmp_offset | cmp | at most 0.47 | 0.41438 | mV | tt, sigma of 20 samples | +0.05562 mV | met on the schematic | schematic |
| fullscale | settle | at most 10 | 4.4538 | mV | ss_cold | +5.546 mV | met on the schematic | extracted ph_amp, ph_sampler, the rest schematic |
| cm_ramp | cm | at most 2 | 0.0327 | mV | tt vicm=0.45 | +1.967 mV | met on the schematic | extracted ph_amp, ph_sampler, the rest schematic |
| ocm_mismatch | cm | at most 30 | 15.176 | mV | ss_hot ramp_check=0 vicm=0.45 sample 6 | +14.82 mV | met on the schematic | extracted ph_amp, ph_sampler, the rest schematic |
| ocm_sigma | cm | at most 8 | 5.9222 | mV | ss_hot ramp_check=0 vicm=0.75, sigma of 20 samples | +2.078 mV | met on the schematic | extracted ph_amp, ph_sampler, the rest schematic |
| settle_vicm | settle | at most 0.1 | 0.020567 | % | ss_cold vicm=0.75 vid=0.3 | +0.07943 % | met on the schematic | extracted ph_amp, ph_sampler, the rest schematic |
| ocm_hold | cm | at most 30 | 12.673 | mV | ff_hot vicm=0.75 | +17.33 mV | met on the schematic | extracted ph_amp, ph_sampler, the rest schematic |
| ocm_steady | cm | at most 30 | 17.341 | mV | ss_cold ramp_check=0 steady=1 vicm=0.45 vid=0 | +12.66 mV | met on the schematic | extracted ph_amp, ph_sampler, the rest schematic |
| ocm_steady_tt_1v1_cold | cm | at most 30 | 7.3823 | mV | tt ramp_check=0 steady=1 temp=0 vdd=1.1 vicm=0.45 vid=0.3 | +22.62 mV | met on the schematic | extracted ph_amp, ph_sampler, the rest schematic |
| ocm_hold_ff_1v1 | cm | at most 30 | 17.842 | mV | ff_hot ramp_check=0 vdd=1.1 vicm=0.75 | +12.16 mV | met on the schematic | extracted ph_amp, ph_sampler, the rest schematic |
| ocm_steady_ff_1v1 | cm | at most 30 | 17.748 | mV | ff_hot ramp_check=0 steady=1 vdd=1.1 vicm=0.75 vid=0 | +12.25 mV | met on the schematic | extracted ph_amp, ph_sampler, the rest schematic |
| cmfb_gm_ratio | amp | at most 0.33 | 0.30289 |  | ff_hot | +0.02711 | met on the schematic | extracted ph_amp, the rest schematic |
| offset_raw_sigma | trim | at most 3.2 | 2.2752 | mV | tt, sigma of 20 samples | +0.9248 mV | met on the schematic | extracted ph_amp, ph_sampler, the rest schematic |
| thd_mismatch | thd | at most -60 | -91.831 | dBc | tt sample 7 | +31.83 dBc | met on the schematic | extracted ph_amp, ph_sampler, the rest schematic |
| model_thd_ss_cold | model | at most 3 | 1.018 | dB | ss_cold | +1.982 dB | met on the schematic | model fitted to extracted ph_amp, ph_sampler, the rest schematic |
| pair_symmetry | symmetry | at most 1 | 0.958 | fF | tt | +0.042 fF | met | extracted ph_amp |
| clock_coupling | symmetry | at most 0.5 | 0 | fF | tt | +0.5 fF | met | extracted ph_amp |
<!-- results end -->

The drawn blocks add their own rows on the extracted block alone:

<!-- ph_amp: generated by tools/results.py from the last signoff run, do not edit -->
| row | bench | limit | worst | unit | where | margin | status | netlists |
|---|---|---|---|---|---|---|---|---|
| pm_hold | amp | at least 55 | 73.695 | deg | ff_hot | +18.69 deg | met | extracted ph_amp, the rest schematic |
<!-- ph_amp end -->

<!-- ph_sampler: generated by tools/results.py from the last signoff run, do not edit -->
| row | bench | limit | worst | unit | where | margin | status | netlists |
|---|---|---|---|---|---|---|---|---|
| feedthrough | feedthrough | at most 2 | 0.40458 | mV | ff_hot | +1.595 mV | met | extracted ph_sampler, the rest schematic |
<!-- ph_sampler end -->

## Second cut against the first

The second cut of `ph_amp` shares the bias lines between the folding branch and the CMFB
replica, builds the replica from stacked unit fingers, and cuts the CMFB pair's gm to 0.30 of
the cascode's. The table compares both cuts on the schematic netlists at the corners where the
change shows most. The first cut's figures come from `signoff sim` of the cm, stability and
settle benches on the first cut's tree, and the second cut's from a whole `signoff run` of its
own.

| figure | corner | first cut | second cut |
|---|---|---|---|
| held common-mode error 200 ns into `p2`, vicm 0.45 / 0.75 V (mV) | ss_hot | 17.8 / 19.9 | 5.6 / 7.2 |
| held common-mode error at the end of `p2`, vicm 0.45 / 0.75 V (mV) | ss_hot | 13.5 / 15.5 | 3.1 / 1.4 |
| held common-mode error 200 ns into `p2`, vicm 0.45 / 0.75 V (mV) | ss_cold | 9.8 / 10.4 | 6.1 / 8.2 |
| held common-mode error at the end of `p2`, vicm 0.45 / 0.75 V (mV) | ss_cold | 7.3 / 7.7 | 13.0 / 15.3 |
| CMFB loop margin `pm_cm_deg` (deg) | tt / ss_cold | 90.4 / 93.2 | 90.7 / 92.4 |
| CMFB loop crossing `ugf_cm_mhz` (MHz) | tt / ss_cold | 3.78 / 3.65 | 2.75 / 2.57 |
| hold loop crossing `ugf_dm_mhz` (MHz) | tt / ss_cold | 7.65 / 6.51 | 8.74 / 8.01 |
| reset loop margin `pm_reset_deg` (deg) | tt / ss_cold | 59.9 / 60.1 | 56.4 / 53.7 |
| settling error at 200 ns (%) | ss_cold | 0.054 | 0.078 |
| full-scale error (mV) | ss_cold | 1.0 | 2.2 |
| smallest drain-source margin over VDSAT in the hold rig (mV) | ss_cold | 26, folding sink | 65, folding sink |

At ss_hot both common-mode figures fell by about three quarters, because the replica's own
error is gone. The slower CMFB loop leaves the held common mode still rising at the end of `p2`,
by 6 to 7 mV over the last 50 ns at tt and at ss_cold. At ss_cold the stacked replicas' corner
drift (doc/attempts/ocm_mismatch.md) adds to it, and the held common mode ends 13 to 15 mV
high. The hold loop crosses higher because the CMFB pair no longer takes a third of the
signal current. The sinks and loads gained headroom at ss_cold, and the tail (113 mV over
VDSAT) and the load cascode (85 mV) lost some.

## Real-number model

`model/ph_slice_model.sv` is a real-number SystemVerilog model of the slice. The held difference
at a time t into the hold phase follows

    target = GAIN·v + CUBIC_PER_V2·v³ + offset(code, th) + (FEED_NS + FEED_NS_PER_V2·v²)·dv/dt
             + (MEMORY + MEMORY_PER_V2·d²)·d + MEMORY_EARLIER·e + MEMORY_CUBE_PER_V2·u³
    offset(code, th) = OFFSET_V - TRIM_STEP_V·(code - 16) + HALF_STEP_V·th

where v is the input difference sampled at the fall of `p1`, dv/dt the live input's rate of
change near the end of hold, u the previous sample, d = v - u the step from it and e the step
before that. The feed term is what an input that moves through hold, as the thd bench's tone
does, adds to the held output. The memory terms carry what the reset phase leaves when `p1e`
falls, which follows the steps between samples and is largest at the slow corners. The cube of
the previous sample carries part of that sample's third-order distortion into the next one. The output starts from the reset
value offset(code, th) and moves towards the target at SLEW_V_PER_NS until the rest of the step is
SLEW_V_PER_NS·TAU_NS, then settles with the single time constant TAU_NS. The output common
mode is OCM_V + CM_GAIN·(vicm - 0.6 V). `model/ph_cmp_model.sv` decides the sign of the held
difference plus its offset and a Gaussian draw of decision noise at each strobe.

The model bench (`benches/model.py`) fits every parameter at the corner it runs, from transistor
runs in the same sign-off run: the transfer run (`benches/transfer.sp`, a walk of 30 samples
through the 8 Chebyshev nodes of the thd record's 0.3 V peak, the input moving on straight lines
between nodes as a tone does, Gear integration at reltol 1e-6), the trim codes 16, 0, 31 and 16
with `th` high (`benches/span.sp`), the rising full-scale step of `benches/settle.sp` (slew
between 10 % and 90 % of the step, time constant from the tail) and the held common mode at
three input common modes (`benches/cm.sp`, extrapolated to its steady state). One least-squares
fit over the 30 held outputs gives the gain, offset, cubic, feed and memory. The input of the
transfer run never jumps, because at the slow corners a jump in the reset phase rings the loop
far harder than a tone does. The bench then runs the model on the sampled inputs and the live
input in hold of its own thd record (Gear, reltol 1e-5), led by the record's last two samples,
and compares the two THD figures at tt (row `model_thd`) and at ss_cold (row
`model_thd_ss_cold`). The fit functions are in `model/fit.py` and are tested in
`tests/test_model_fit.py` and `tests/test_slice_memory.py`.

| parameter | tt | ss_cold |
|---|---|---|
| GAIN | 1.00005 | 0.99927 |
| CUBIC_PER_V2 | -2.33e-04 /V² | 1.55e-03 /V² |
| OFFSET_V | -0.88 mV | -0.74 mV |
| TRIM_STEP_V | 1.088 mV | 0.934 mV |
| HALF_STEP_V | 0.516 mV | 0.438 mV |
| TAU_NS | 19.7 ns | 28.4 ns |
| SLEW_V_PER_NS | 22.3 V/µs | 15.9 V/µs |
| FEED_NS | -1.664 ns | -1.791 ns |
| FEED_NS_PER_V2 | -0.054 ns/V² | -0.975 ns/V² |
| MEMORY | -0.0176 | -0.0229 |
| MEMORY_PER_V2 | 9.51e-05 /V² | 2.02e-03 /V² |
| MEMORY_EARLIER | 5.94e-05 | 1.87e-04 |
| MEMORY_CUBE_PER_V2 | -1.81e-05 /V² | -1.75e-03 /V² |
| OCM_V | 605.5 mV | 561.4 mV |
| CM_GAIN | -0.0027 | -0.0007 |

| record | corner | transistors (dBc) | model (dBc) | apart (dB) |
|---|---|---|---|---|
| thd record, tone moving through hold | tt | -106.25 | -106.75 | 0.50 |
| thd record, tone moving through hold | ss_cold | -83.29 | -84.31 | 1.02 |

The parameters and the thd-record rows come from the model bench in the clean-clone CI run of
the change that widened the C2 switches and brought in the cube of the previous sample
(extracted ph_amp and ph_sampler, the rest schematic). "Model records" gives the detail. With
`MODEL_HELD_TONE=1` the bench also compares `benches/thd_held.sp`, the same tone held through
each period. That record sets each level in the reset phase, which rings the loop at the slow
corners, and it was not run with the memory terms.
The time constant is the one of the settling tail.

At tt the harmonics of the held record are about 1 µV. The model bench takes its own thd record
with Gear integration at reltol = 1e-5 and vntol = 1e-8, and the transfer curve at reltol = 1e-6,
because the default tolerances leave errors of that size. The thd bench, whose rows judge -60 and
-66 dBc, runs with trapezoidal integration at reltol = 5e-5 and vntol = 5e-8. How the figure
moves with the tolerances is in "THD against simulator tolerance" (`make thd-convergence`).

The records too long for CI run on the model by `make model-records`: a 4096-point spectrum and
full trim sweeps at tt and at ss_cold, the worst corner of the thd row, whose last results are
in "Model records".

## Area and power

| block | area (µm²) | source |
|---|---|---|
| ph_amp | 24,962 (85.6 × 291.7 µm) | drawn, bounding box of the layout |
| ph_sampler | 11,771 | drawn, bounding box of the layout |
| ph_trim | 1,055 of standard cells in an 80 × 80 µm block | OpenROAD flow, sky130_fd_sc_hd |
| ph_bias, ph_cmp | not drawn | |

The slice draws 168.8 µA (202.6 µW) at tt, 1.2 V, 27 C, the mean over ten periods in the power
bench with extracted `ph_amp` and `ph_sampler` (clean-clone CI run of the change that brought in
the larger Cc). The branch currents come from a schematic copy of the slice that runs beside it
on its own supply, and add up to its total:

| branch from vdd | current (µA) |
|---|---|
| second stage | 68.0 |
| PMOS loads | 23.8 |
| input pair tail | 22.9 |
| bias lines, with the 10 µA reference | 19.9 |
| CMFB pair | 14.2 |
| CMFB replicas | 7.1 |
| switches and comparator (the rest) | 6.3 |
| trim DAC | 5.0 |
| CMFB reference divider | 1.0 |
| total of the copy | 168.2 |

The folding sinks return the tail, CMFB-pair and DAC currents to ground and carry 64.0 µA. The
trim logic is not in these figures. After the search its registers hold, and only its clock
toggles.

## Noise

The sampled noise is an estimate, because ngspice has no periodic noise analysis and its devices
are silent in a transient. The noise bench runs `.noise` in each phase with the switches held,
weights both spectra by 1 - cos(2π f T) with T = 260 ns (the time from the sampling instant to
the read, because the reset stores the amplifier's slow noise and the hold subtracts it), and
adds the kT/C terms of the sampling capacitors. At tt, input-referred:

| term | µV rms |
|---|---|
| amplifier in hold | 508 |
| reset noise frozen on the summing nodes | 542 |
| kT/C of C1, C2 and the reset capacitors | 214 |
| total, weighted | 772 |
| total, unweighted | 782 |

The terms above are those of the first cut. The second cut's estimate, from the same bench on its drawn core, is 817 µV, which misses the stretch goal of 250 µV. Three recorded attempts and the reason that even
500 µV is out of reach at 240 µW are in "Sampled noise: three attempts".

## Plots

Drawn by `make plots` from the last run, except the layout pictures (`make layout-plots`). The
spectra were not redrawn after the thd bench's tolerance change, because they need the model
records of `make model-records`, which were not rerun; they show the earlier run at Gear
integration and reltol 1e-5.

![Spectra](plots/spectrum.png)

![Settling](plots/settle.png)

![Common mode](plots/cm.png)

![Loop gain](plots/loopgain.png)

![Trim](plots/trim.png)

![ph_amp layout](plots/ph_amp_layout.png)

![ph_sampler layout](plots/ph_sampler_layout.png)

## Limitations

- The common-mode loop crosses at 2.5 to 2.6 MHz (stability bench, tt and ss_cold), so the held
  common mode still rises by up to about 8 mV through the read window. It stays within 22.9 mV of
  vdd/2 at every corner and crossing (cm bench, extracted, "Crossings").
- At two crossings outside the locked corners the stability bench, and at seven the amp bench's
  hold rig, find no operating point on their phase levels, so those margins and the gm ratio are
  not measured there ("Crossings"). Each stands in `signoff/pending`.
- The comparator's own decision noise has not been characterised. The model's trim sweeps use the
  slice's estimated sampled noise alone. With 0.8 mV rms of decision noise and 0.3 mV of comparator
  offset, 5 of 311 offsets across the reach at tt end more than 2 mV from the null (worst 2.57 mV),
  so a single search can miss the trimmed-offset limit that the noiseless transistor runs meet.
  The figures are in "Model records".
- The model's memory is fitted to an input that never jumps. A column that jumps in the reset
  phase rings the loop at the slow corners, which the model does not describe.
- The model is fitted and judged at the thd tone, 218.75 kHz. Its step memory stands in for the
  sampling network's lag behind a moving input, which follows a tone's rate at the sampling
  instant closely only near that frequency. At ss_cold, tones at 93.75, 156.25 and 343.75 kHz
  (copies of the model bench's record deck with a largest time step of 1 ns, outside CI, and a
  NumPy copy of the held value above) put the model's third harmonic 2.4 dB under, 0.5 dB over
  and 5.2 dB under the transistors'.
- The bias, the comparator and the top-level wiring are not drawn. Antenna rules were not checked
  on the drawn blocks.
- The OpenROAD flow's LVS step fails as installed on this machine and is not run. The routed block
  is checked by the router's DRC, antenna and timing reports only.
