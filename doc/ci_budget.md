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
`tools/cpu_report.py` printed for the clean-clone CI run named below, on 8 cores with up to 8
runs at once (11 while the model bench runs its own four). The budgets a run hold with 8 runs
at once.

<!-- budget table -->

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

<!-- later rows -->
