# Step check of the hold loops

The stability bench reads the phase margins of the hold loop (`pm_dm_deg`) and of the CMFB loop
(`pm_cm_deg`) from an .ac double injection, with the switches held in the hold phase and each Cf
bridged by 1 Gohm. The step check looks at the same two loops in the switched slice itself.
`benches/step_check.sp` runs the whole slice with `period=2.5u`, so that each hold lasts about
2.25 us, and a column input of +10 mV, -10 mV and +10 mV differential on 0.6 V, changed 20 ns
into p1. At the start of each hold the differential output steps by about 10 mV and the
common-mode output rises from vdd/4 to vdd/2. The deck judges the third hold, a rising
differential step, from the moment p2 crosses vdd/2 against the value 50 ns before p2 falls.

The common-mode step leaks a few uV into the differential output, which is as much as the
overshoot being read. The deck therefore runs the slice a second time with no input difference
and subtracts that run's differential output from the step. An overshoot under 0.01 % of the
step counts as none, and the deck then says so instead of printing a margin.

## Running the check

Run `make step-check` from the project root. The bench has no row, so it is not in
`signoff/pausehold.toml`. The target writes `build/step_check/pausehold_step.toml`, which
includes the project's configuration and adds the bench, and runs `signoff sim` on it at tt and
ss_cold on the schematic netlists, one run at a time with one thread. Each corner takes about
35 s. The runs land in `build/step_check/CORNER/`, and the target prints these figures:

| Figure | Meaning |
|---|---|
| `dm_step_mv`, `cm_step_mv` | size of the differential and common-mode step |
| `dm_overshoot_pct`, `cm_overshoot_pct` | peak beyond the final value, in % of the step |
| `dm_peak_ns` | time of that peak, printed only with an overshoot |
| `dm_pm_est_deg` | margin of a two-pole loop with that overshoot (formula in the deck) |
| `dm_settle_ns`, `cm_settle_ns` | last time the output leaves its 1 % band |
| `dm_tau_ns`, `cm_tau_ns` | time constant of a fit of ln(error) from 10 % to 1 % of the step |
| `dm_tau_bw_mhz`, `cm_tau_bw_mhz` | 1/(2 pi tau) |
| `dm_raw_overshoot_pct` | differential overshoot without the subtraction |

The two-pole estimate can never exceed 76.3 deg, because any overshoot means a damping below 1.
A loop with more margin than that shows no overshoot in this model.

## Results

The figures below come from `make step-check` on the committed circuits of the second cut
(schematic netlists, no mismatch samples). The stability figures come from a whole
`signoff run` of the same circuits on the schematic netlists.

| Figure | Bench | tt | ss_cold |
|---|---|---|---|
| Differential step (mV) | step_check | 10.02 | 10.04 |
| Overshoot (%) | step_check | 0.023 | 0.101 |
| Overshoot without the subtraction (%) | step_check | 0.011 | 0.153 |
| Time of the peak (ns) | step_check | 129 | 129 |
| Two-pole margin from the overshoot (deg) | step_check | 74.6 | 73.8 |
| 1 % settling time (ns) | step_check | 60.5 | 69.1 |
| Tail time constant (ns) | step_check | 12.7 | 14.4 |
| 1/(2 pi tau) (MHz) | step_check | 12.5 | 11.0 |
| `pm_dm_deg` | stability | 80.5 | 83.1 |
| `ugf_dm_mhz` | stability | 8.74 | 8.01 |
| Common-mode step (mV) | step_check | 288 | 272 |
| Common-mode overshoot (%) | step_check | 0.0008, none | 0.0004, none |
| Common-mode 1 % settling time (ns) | step_check | 265 | 292 |
| Common-mode tail time constant (ns) | step_check | 54.5 | 60.9 |
| Common-mode 1/(2 pi tau) (MHz) | step_check | 2.92 | 2.61 |
| `pm_cm_deg` | stability | 90.7 | 92.4 |
| `ugf_cm_mhz` | stability | 2.75 | 2.57 |

On the first cut's circuits (an earlier tree, same commands) the margin from the overshoot was
74.8 deg at tt and 74.1 deg at ss_cold, against `pm_dm_deg` of 83.6 and 85.8 deg. Tighter
tolerances at tt (reltol = 1e-4, and reltol = 1e-5 with vntol = 1e-8 and Gear integration)
moved that overshoot by 0.3 % of its value.

## Agreement

The two-pole margin from the overshoot lies 5.9 deg under `pm_dm_deg` at tt and 9.3 deg under
at ss_cold, so the two agree within 10 deg at both corners. On the first cut's circuits ss_cold
missed that measure by 1.7 deg. The overshoot is small (0.02 to 0.1 % of the step) and is not
the hold loop ringing. It peaks near 129 ns, well after the differential tail has decayed, and
on the first cut it decayed with the time constant of the common-mode output. It is best read
as the common-mode settling acting on the differential gain, and the margin taken from it says
little about the hold loop's damping.

The tail is the closer check of the hold loop. For a two-pole loop with the .ac crossing and
margin (second pole at `ugf_dm_mhz` times tan(`pm_dm_deg`)), the slower closed-loop pole lies at
11.1 MHz at tt and 9.3 MHz at ss_cold. The tail fits give 12.5 and 11.0 MHz, 13 % and 19 %
higher.

The CMFB loop shows no overshoot at either corner, as a loop with `pm_cm_deg` above 90 deg
should. Its tail gives 2.92 and 2.61 MHz against `ugf_cm_mhz` of 2.75 and 2.57 MHz, 6 % and 2 %
higher, so the common-mode figures agree with the stability bench.
