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

The figures below were run at commit `1a9902f`, with uncommitted changes to `ph_amp`,
`ph_bias`, `ph_cmfb` and `ph_ota` in the working tree, because the circuits were being resized
at the time. All four runs read the same cell netlists, and the circuits did not change during
the runs. You should expect other figures from a later tree. Both benches ran on the schematic
netlists with no mismatch samples, after `make all`, from these commands:

```
signoff sim /tmp/step_cfg/pausehold_step.toml step_check --corner tt --samples 0 --schematic -j 1 --out /tmp/step_run_tt
signoff sim signoff/pausehold.toml stability --corner tt --samples 0 --schematic -j 1 --out /tmp/step_stab_tt
```

and the same two with `ss_cold`. The file `/tmp/step_cfg/pausehold_step.toml` held the same
text that `make step-check` writes, and `make step-check` on the same tree then printed the same
step figures.

| Figure | Bench | tt | ss_cold |
|---|---|---|---|
| Differential step (mV) | step_check | 10.02 | 10.07 |
| Overshoot (%) | step_check | 0.015 | 0.071 |
| Overshoot without the subtraction (%) | step_check | 0.001 | 0.109 |
| Time of the peak (ns) | step_check | 169 | 165 |
| Two-pole margin from the overshoot (deg) | step_check | 74.8 | 74.1 |
| 1 % settling time (ns) | step_check | 76.6 | 86.2 |
| Tail time constant (ns) | step_check | 16.5 | 18.3 |
| 1/(2 pi tau) (MHz) | step_check | 9.66 | 8.71 |
| `pm_dm_deg` | stability | 83.6 | 85.8 |
| `ugf_dm_mhz` | stability | 7.73 | 6.99 |
| Common-mode step (mV) | step_check | 289 | 275 |
| Common-mode overshoot (%) | step_check | 0.0005, none | 0.0002, none |
| Common-mode 1 % settling time (ns) | step_check | 327 | 348 |
| Common-mode tail time constant (ns) | step_check | 66.5 | 71.6 |
| Common-mode 1/(2 pi tau) (MHz) | step_check | 2.39 | 2.22 |
| `pm_cm_deg` | stability | 90.8 | 92.1 |
| `ugf_cm_mhz` | stability | 2.21 | 2.11 |

At tt, tighter tolerances (reltol = 1e-4, and reltol = 1e-5 with vntol = 1e-8 and Gear
integration) moved the overshoot by 0.3 % of its value and the margin estimate by under 0.01 deg.

## Agreement

The two-pole margin from the overshoot lies 8.8 deg under `pm_dm_deg` at tt, which counts as
agreement. At ss_cold it lies 11.7 deg under, so the two do not agree there by the 10 deg
measure, which it misses by 1.7 deg. Neither overshoot is the hold loop ringing, though. The
peak comes at 165 to 169 ns, and the error beyond the final value then decays with a time
constant of about 70 ns, close to the common-mode output's 60 to 70 ns in the same window, and
not with the 16 to 18 ns of the differential tail. It survives the subtraction of the run with
no input difference, so it follows the differential signal. It is best read as the
common-mode settling acting on the differential gain, and the margin taken from it says little
about the hold loop's damping.

The tail is the closer check of the hold loop. For a two-pole loop with the .ac crossing and
margin (second pole at `ugf_dm_mhz` times tan(`pm_dm_deg`)), the slower closed-loop pole lies at
8.94 MHz at tt and 7.62 MHz at ss_cold. The tail fits give 9.66 and 8.71 MHz, 8 % and 14 %
higher.

The CMFB loop shows no overshoot at either corner, as a loop with `pm_cm_deg` above 90 deg
should. Its tail gives 2.39 and 2.22 MHz against `ugf_cm_mhz` of 2.21 and 2.11 MHz, 8 % and 6 %
higher, so the common-mode figures agree with the stability bench.
