# Sampled noise: three attempts

The stretch row asks for at most 250 uVrms of sampled noise, input-referred, at tt. The first
circuit's estimate was 1124 uVrms: 892 from the hold phase, 649 frozen from the reset phase
and 213 of kT/C. Every figure below is the `noise` bench at tt on the schematic
(`signoff sim signoff/pausehold.toml noise --corner tt --schematic`), with the other rows run
at all four corners by their own benches, unless it says otherwise. The bench weights both
spectra by 1 - cos(2 pi f T), T = 260 ns, which removes the noise that the reset stores and
the hold subtracts; that alone moved the first circuit from 1144 to 1123 uVrms.

## Where the noise comes from

A per-device `.noise` run with summaries (ngspice's `pts_per_summary`, on a variant with a
larger Cc) ranked the hold-phase sources as the NMOS cascodes and the folding sinks first, then
the zero resistors, the CMFB pair, the PMOS loads, the second-stage NMOS and only then the input
pair. The cascodes count because the CMFB pair's source holds the folding node at about
1/gm = 9 kohm, so a third of their noise current reaches the first-stage output. In the reset
phase the second-stage NMOS, the sampler's reset switch and the C2 plate switches lead.

The hold term of a Miller two-stage amplifier in this loop is close to
2 kT (1 + sum gm / gm1) / (beta Cc) per side, 500 uV for Cc = 0.58 pF, beta = 0.34 and a
gm ratio of 2.7, as the runs below show. Cc is bounded by the hold settling at ss_cold
(first-stage slew current over Cc, and a loop crossing near 6 MHz), and the frozen reset
term has a floor near kT/C_A (C_A/Cf)^2, about 220 uV, set by the sampler's capacitors.

## Attempt 1: folding sinks at L = 4

The sinks and every mirror on vbn (the reference diode, the bias copies, the DAC sink and the
CMFB replica) went from L = 1 to L = 4 with the same widths, so their currents stay and their
gm falls from 540 to 340 uS. The sinks then sit 30 mV above saturation at tt.

Result: 990 uVrms (hold 760, reset 596). Every row stayed met.

## Attempt 2: Miller capacitors 0.58 pF

With attempt 1, Cc went from 11 to 17 um square (0.24 to 0.58 pF). The loop crossing falls
from 15.1 to 7.6 MHz at tt and 6.5 MHz at ss_cold. A 14 um Cc gave 865 uVrms.

Result: 787 uVrms (hold 512, reset 558). Full-scale settling at ss_cold uses 0.054 % of its
0.1 % limit, THD is -69.4 dBc at ss_hot, the differential margin 79 to 85 degrees and the
held common mode within 16.2 mV. This attempt is the design.

A long-hold settle run at ss_cold missed the full-scale value by 108 mV here. The cause was
the bench, which took its operating point with every clock low, so the reset Miller plates
floated, and the first reset could not restore them through the larger Cc. The benches now
start in the reset phase (DR-14 in the design review).

## Attempt 3: more reset capacitance, less CMFB current, more tail current

Three changes were tried on attempt 2, each alone:

| change | noise uVrms | what failed or shrank |
|---|---|---|
| reset Miller capacitors doubled (2 x 25.5 um a side) | 738 | THD -69.9 dBc and ocm 18.3 mV at ss_hot, 2600 um2 more MIM |
| and the CMFB pair's current halved | 717 | settle 0.45 % at ss_cold, ocm 27.9 mV at ss_hot |
| tail 24 to 36 uA, sinks and replica scaled, Cc 17 um | 744 | trim span 10.9 mV at ss_cold (limit 12), pm_reset 48.5 degrees at ff_hot, 217 uW |
| the same with Cc 19 um | 709 | settle 0.096 % at ss_cold |
| the same with Cc 20.5 um | 688 | settle 0.114 % at ss_cold |

None was kept: the gains are 5 to 12 % and each costs a row or most of its margin.

## Why 500 uV is out of reach here

Halving the hold term needs four times Cc at the same loop bandwidth, which needs four times
gm1 and the first stage's slew current, about 100 uA more than the 240 uW allow. Halving the
reset term needs the sampler's capacitors doubled as well, which doubles the amplifier's load.
The design stays at attempt 2. The extracted-core figure is in the README's results table.
