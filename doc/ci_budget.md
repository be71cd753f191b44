# CI budget

CI runs `make check`: the build, the unit tests, and `signoff run` on the three configurations in
`signoff/`. It must land inside 120 minutes on a 2-core machine, so the whole run is held to at
most 180 CPU-minutes with every row that the specification and the planned work add, and to at
most 30 minutes on this 8-core machine. Nearly all of that time is ngspice on the extracted
ph_amp (431 devices and 1190 capacitors), so the budget is kept per run and per bench.

CI prints its wall and CPU time on its last line (`ci:`), and before the pending list
`tools/cpu_report.py` prints every bench's runs and CPU time from ngspice's own accounting (the
`Total analysis time` that each deck prints with `rusage time`, before each `reset` and at its
end). The time of the layout, DRC, LVS, the flow, Icarus and Python is not in that table but is
in the `ci:` line.

## Budget per bench

Runs are those of `signoff run`, faults included. CPU a run is the mean that
`tools/cpu_report.py` printed in a clean-clone CI run (`.ci/run` with an empty HOME, 8 cores,
up to 8 runs at once) of the change that made these benches cheaper. Two such runs were made.
The first gave `ci: wall time 23 min 13 s, CPU time 126.5 min`, but its report counted the
model bench's thd records twice, because the bench printed their analysis time at the end of two
control blocks. The second, with that mended and nothing else that simulates changed, gave
`ci: wall time 23 min 47 s, CPU time 131.7 min`, of which ngspice accounts for 122.4 CPU-minutes
over 267 runs. The same trim deck took 28.1 CPU-minutes in the first and 32.5 in the second, so
the whole run moves by about 4 % from one run to the next, and 130 CPU-minutes is met in one
run and missed in the other. The run before these changes took 263 CPU-minutes and
40 min 34 s. The table is the second run's.

Runs that outnumber the cores cost more CPU each, not only more wall time: eight trim runs at
once on an idle machine took 21.4 s each, the same as one alone (19.8 s), but with four more
simulations beside them 35 s each. So no bench starts simulations of its own beside signoff's:
the model bench runs its seven one at a time unless `MODEL_WORKERS` says otherwise.

| bench | runs | CPU a run, s (mean, longest) | CPU, min | budget a run | met |
|---|---|---|---|---|---|
| trim | 80 | 24.3, 36.3 | 32.5 | 30 s | on the mean |
| thd | 14 | 125, 132 | 29.1 | 120 s | no, 5 s over on the mean |
| cm | 92 | 12.8, 45.6 | 19.7 | 20 s | on the mean; the 12 runs with the ramp check take 35 to 46 s |
| model, tt and ss_cold | 14 | 68, 267 | 15.9 | 10 min a corner | yes, about 8 min a corner |
| startup | 4 | 136, 150 | 9.1 | 150 s | yes |
| cmp | 24 | 12.9, 17.9 | 5.2 | | |
| function | 4 | 42.5, 47.5 | 2.8 | | |
| settle, with the fault's 4 runs | 8 | 19.8, 25.5 | 2.7 | | |
| amp, both configurations | 9 | 12.7, 21.0 | 1.9 | | |
| span, with the fault's 4 runs | 8 | 12.9, 18.5 | 1.7 | | |
| stability | 4 | 15.4, 16.9 | 1.0 | | |
| power, noise, feedthrough | 6 | | 1.0 | | |
| the rest: build, tests, layout, DRC, LVS, flow, logic, Python | | | 9.3 | | |
| in all | | | 131.7 | 130 | no, 1.7 over in this run (126.5 in the first) |

The cm bench's rows for a column held at one level (`ocm_steady` at every corner and
`ocm_steady_tt_1v1_cold`) came after that run. They add 20 runs of 4 µs, about 4.3 CPU-minutes
at the table's 12.8 s a run, which the rows of later work below must also find. `ocm_hold`
reads the window of the runs that `ocm` already makes.

The clean-clone CI run of the change that brought in those rows gave `ci: wall time 29 min 38 s,
CPU time 166.8 min`, of which ngspice accounts for 154.7 CPU-minutes over 287 runs; the cm
bench took 30.6 CPU-minutes over 112 runs. Every bench's decks were the same as in the table's
run except the cm bench's, yet each run cost 11 to 60 % more (trim 27.0 s against 24.3, thd 154
s against 125, startup 177 s against 136, settle 31 s against 20), so this machine ran slower in
that run. Both limits
were met, the wall time by 22 s. A second clean-clone run, of the change that then wrote the cm bench's window
as one table from one loop (no other deck changed), gave `ci: wall time 33 min 49 s, CPU time
192.0 min` with 179.1 CPU-minutes in ngspice: every bench again cost about a fifth more a run
(thd 193 s, trim 32.8 s, startup 203 s), and both limits were missed in that run. The figure
tables of the two runs are the same.

The CMFB timing change brought the cm bench back to a 2 ns step ceiling (at 10 ns it read the
new circuit 3 to 4 mV high at ff_hot) and ran the mismatch rows at ss_hot alone. Its clean-clone
CI run gave `ci: wall time 37 min 12 s, CPU time 217.7 min`, 206.2 CPU-minutes in ngspice over
247 runs, the cm bench 42.7 of them over 72 runs: both limits missed. Every other bench also
cost more a run than in the runs above (thd 223 s, trim 38.6 s, startup 206 s).

The larger Cc added the rows `ocm_hold_ff_1v1` and `ocm_steady_ff_1v1` (6 cm runs of 4 µs) and
lengthened the model bench's transfer run from 26 to 33 periods. Its clean-clone CI run gave
`ci: wall time 29 min 53 s, CPU time 168.4 min`, 158.6 CPU-minutes in ngspice over 253 runs: both
limits met. The cm bench took 35.7 CPU-minutes over 78 runs (27.5 s a run), thd 37.7 (161.7 s a
run), trim 37.6 (28.2 s a run), model 20.1 and startup 9.9. Each run again cost less than in the
run before, so the machine's own speed still moves the whole by a fifth or more. A second
clean-clone run, of the same benches with only documents and the pending list changed, gave
`ci: wall time 23 min 50 s, CPU time 130.0 min`, 122.2 CPU-minutes in ngspice over the same 253
runs, and the same figure tables.

The wider C2 switches added the row `settle_vicm` (8 settle runs of about 22 s) and one term to
the model's fit, which costs no run. Their clean-clone CI run gave `ci: wall time 28 min 34 s, CPU
time 163.0 min`, 155.0 CPU-minutes in ngspice over 261 runs: both limits met. The settle bench
took 4.4 CPU-minutes over 12 runs, trim 36.7 (27.6 s a run), thd 35.9 (153.7 s a run), cm 31.1,
model 20.5 (its longest run 351 s) and startup 12.0. Each run cost about as much as in the slower
of the two runs of the larger Cc.

The model bench takes a precise record of its own at each corner (Gear integration at reltol
1e-5, 225 to 267 s a run) and its transfer curve at reltol 1e-6 (167 to 188 s), and runs them one
at a time. Its ss_cold run is the last to finish and sets CI's wall time.

The tolerance of the thd bench moved the worst sample of `thd_mismatch` (tt, 10 samples) from
-101.61 to -95.05 dBc. That is more than a tenth of the row's 41.6 dB margin, the one figure that
moved further than this budget allows. The samples' harmonics are near 1 µV, under the new
setting's error, and the row is met by 35 dB. It leaves when the THD rows over mismatch at
ss_cold arrive.

## Benches made cheaper

Each bench below was made cheaper without changing what it measures. The figures come from
`signoff sim` on the extracted ph_amp and ph_sampler, the rest schematic, at tt and ss_cold
with no mismatch, the old deck and the new one run side by side with 8 to 12 runs at once on
8 cores. A figure may move by at most a tenth of its margin or 2 % of its limit, whichever is
larger; the allowed move is given for the rows that judge the figure.

| bench | change | figure | tt before | tt after | ss_cold before | ss_cold after | allowed move |
|---|---|---|---|---|---|---|---|
| thd | Gear at reltol 1e-5, vntol 1e-8 to trapezoidal at 5e-5 and 5e-8, KLU | thd_dbc | -107.04 | -106.37 | -70.02 | -71.07 | 4.10 dB at tt (thd_stretch), 1.20 dB at ss_cold |
| cm | 2 ns to 10 ns step ceiling, KLU; mismatch runs 4 µs long, each side's held samples extrapolated to their steady state by `benches/cm_post.py`; runs with the ramp check stay 12 µs long | ocm_err_mv, vicm 0.45 | 28.091 | 28.155 | 15.107 | 14.816 | 0.6 mV at tt, 1.49 mV at ss_cold |
| | | ocm_err_mv, vicm 0.6 | 27.160 | 27.220 | 16.084 | 15.786 | same |
| | | ocm_err_mv, vicm 0.75 | 26.988 | 27.046 | 16.984 | 16.691 | same |
| | | ocm_err_mv, vicm 0.6, 4 µs run as under mismatch | 27.160 | 27.227 | 16.084 | 15.807 | same |
| | | ramp_diff_mv, worst | 0.9123 | 0.9135 | 0.0120 | 0.0116 | 0.109 mV |
| trim | 2 ns to 10 ns step ceiling, KLU | os_trim_mv | 0.21604 | 0.21599 | 0.20629 | 0.20662 | 0.18 mV |
| | | os_raw_signed_mv | -0.34276 | -0.34273 | -0.27253 | -0.27275 | 0.064 mV (offset_raw_sigma) |
| | | trim_code | 15 | 15 | 15 | 15 | none |
| startup | 2 ns to 10 ns step ceiling, KLU | t_us | 6.44 | 6.44 | 5.94 | 5.94 | 1.36 µs |
| | | held_err_mv | 0.0612 | 0.0677 | 1.1465 | 1.2022 | 0.88 mV |
| span | 2 ns to 10 ns step ceiling, KLU | span_mv | 17.107 | 17.105 | 16.121 | 16.292 | 0.41 mV |

The same runs gave these CPU times a run, in seconds. They carry a heavy load (12 runs on 8
cores), under which every run costs about twice what it costs on a quiet machine, so only their
ratios carry over.

| bench | before, tt | after, tt | before, ss_cold | after, ss_cold |
|---|---|---|---|---|
| thd | 562 | 246 | 555 | 226 |
| cm, with the ramp check | 184 | 87 | 183 | 76 |
| trim | 84 | 78 | 92 | 76 |
| startup | 326 | 253 | 312 | 231 |
| span | 44 | 30 | 43 | 26 |

The function bench was tried the same way and kept as it was: its error at ss_cold moved from
11.32 to 12.21 mV, more than the 0.2 mV allowed. The settle bench was not changed, because its
row at ss_cold allows a move of only 0.002 %.

## Rows of later work

The work that follows adds rows. Each is priced below at the second run's cost a run, with the
changes that are needed to stay within 180 CPU-minutes. A THD record that starts once the CMFB
has settled is taken as 12 % longer.

| bench | change | runs after | CPU a run, s | CPU, min |
|---|---|---|---|---|
| thd | 4 at every corner, at the present tolerance | 4 | 140 | 9.3 |
| thd | THD over mismatch at ss_cold, the specification's tone and near Nyquist, 10 samples each, at reltol 1e-4 (1.1 dB from the present figure at ss_cold, "THD against simulator tolerance"); the tt mismatch row leaves | 20 | 121 | 40.5 |
| thd | gain two at every corner, at reltol 1e-4 | 4 | 121 | 8.1 |
| trim | a vote on every bit, the run at most 1.25 times today's (a shorter wait before the search) | 80 | 30.4 | 40.5 |
| trim | the trim found at gain one, held at gain two | 4 | 24 | 1.6 |
| cm | gain two at three input common modes, 4 µs runs | 104 | 12.5 | 21.7 |
| settle | gain two, both polarities, and the gain error | 12 | 19.8 | 4.0 |
| stability | gain two | 8 | 15.4 | 2.0 |
| noise | gain two | 2 | 5 | 0.2 |
| gain-two switch | first held sample after `gain2` changes | 4 | 25 | 1.7 |
| model | the ss_cold record at the thd bench's tolerance and its transfer curve at reltol 1e-5, where the harmonics are 60 dB larger, and the gain-two fit at tt from a transfer curve and record of its own | 16 | | 19.5 |
| startup, cmp, function, span, amp, power, feedthrough, the rest | unchanged | | | 30.9 |
| in all | | | | 180.0 |

The common-mode work adds rows that read runs already made (`ocm_centre` from the cm runs,
`cm_200_mv` from the settle runs, the common-mode crossing from the stability runs, and
`cmfb_clock_coupling` from the symmetry bench) and so costs nothing here. `gain2_thd_mismatch`
(10 samples at ss_cold, about 20 CPU-minutes at reltol 1e-4) does not fit, and becomes a make
target whose results are recorded. The plan has no margin against the 4 % that one run differs
from the next, so the later work must also find CPU elsewhere. The places to look are the thd
bench, whose clock edges set about 300 time points a period whatever the tolerance, and the trim
search's wait before its first decision.
