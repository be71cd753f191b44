# Design failures

Each failure met while the slice was brought up, with its cause and the fix.

## Amplifier

| failure | cause | fix |
|---|---|---|
| Every PMOS starved at 1.1 to 1.2 V | pfet_01v8 has a threshold near 1 V in these models | All PMOS are pfet_01v8_lvt |
| Singular matrix in ph_cmfb | the replica folding branch used vbnc, which is not a port of ph_cmfb | Local diode-connected cascode gate bias in ph_cmfb |
| The amplifier bench read margins on a wrong state | a failed operating point fell back silently to a transient one, far from DC with 1 Gohm bridges | Node sets and iteration options, and the bench checks the common mode before it reads a margin |
| Mirror currents 17 to 23 % high | channel-length modulation of L = 1 lvt PMOS sources at larger VSD | Widths scaled at typical. The error still moves with the corner |
| Replica currents 25 % high | narrow replica PMOS (about 2.7 um) carry more current per width than the wide originals | Widths corrected at typical, CMFB pair built from 1 um fingers like its replica |
| GBW 27 MHz with the planned 0.8 pF Cc | the CMFB pair at the folding node takes about a third of the signal current | Cc reduced to about 0.24 pF |
| Reset-loop margin 36 degrees at ss_cold | the 0.5 um switch of the reset Miller capacitor adds too much resistance | Switch widened to 2 um, 82 degrees |

## Sampling branch

| failure | cause | fix |
|---|---|---|
| 1.97 mV held with cal high and 0.6 V across the inputs (tt) | 600 ohm cal switches leave a residue on X, and C2 carries it onto the output in full because its plate was grounded in `p1` | Cal switches widened to about 0.1 kohm, residue 0.06 mV |

## Benches

| failure | cause | fix |
|---|---|---|
| Held common mode 200 mV low in the first microseconds of every bench | the CMFB node holds only charge, so the operating point left it anywhere | A 1 Gohm bridge across Cc carrying the replica difference, as a start-up aid with a time constant over 0.1 ms |
| ngspice stopped on an "ambiguous output redirect" | `>` and `<` in a control-section `let` are read as redirections | Comparisons use `gt`, `lt` and `ge` |
| Loop gain vectors vanished between runs | a vector made by `let` lives in the plot that was current, and each analysis makes a new one | The sign is kept in a shell variable and the voltage-injection result is read through its plot name |
| Clock sources drifted by a nanosecond a period | PWL sources without a point at the period's end repeated early | Clocks are PULSE sources with an explicit period |
