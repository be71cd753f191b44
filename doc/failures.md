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
| Hold common mode +16 mV at ss_cold and -32 mV at ff_hot | the CMFB replica ran at a fixed current, while the real pair takes what is left at the folding node | The replica is a quarter-scale copy of one folding branch, with a local loop that makes its cascode carry the load current |
| Replica load current still 8 % off | the loads sat at 0.13 to 0.17 V drain-source, where small voltage differences move the current | vbpc lowered, about 0.2 V across the loads at ss_cold |
| Replica folding node 18 mV from the real one | the local cascode gate was not an exact copy of vbnc | The bias branch is copied with its cascode |
| Replica loop margin 24 to 39 degrees | Miller capacitor and Cs loading with a right-half-plane zero | 0.29 pF capacitor, nulling resistor and a 2 uA amplifier, about 79 degrees |
| Output common mode 20 mV off at tt and 33 mV at ff_hot | Cs floated with both clocks low at the operating point and dumped its charge onto Cc, and the loop recovered 25 % a period | Cs sits on the references whenever p1 is low, through a break-before-make gate chain |
| Span 11.5 mV at ss_cold | the narrow DAC bias sink ran 28 % low to 12 % high across corners | One whole reference finger at 5 uA into 50 unit fingers |
| Code 15 to 16 step negative at ss_cold | every DAC cell had one w = 1 switch whatever its current, so cell drain voltages differed | One unit switch per unit source |
| Tail and load currents 10 to 18 % off after a finger change | narrow fingers of about 2.8 um carry more current per width | Currents recomputed and written beside the devices |
| Reset-loop margin 36 degrees at ss_cold | the 0.5 um switch of the reset Miller capacitor adds too much resistance | Switch widened to 2 um, 82 degrees |
| Held -641 mV for a -0.6 V step at ss_cold | the reset Miller plates floated at the benches' operating point, and the plain NMOS switch, with 0.1 V of overdrive at ss_cold, could not restore them in the first reset | Benches start in the reset phase, switch made a 4 um lvt NMOS |
| Noise 1124 uV, four times the input pair's own | the folding sinks ran at a gm of 540 uS, and the cascodes' noise reaches the output because the CMFB pair holds the folding node at about 9 kohm | Sinks and their mirrors at L = 4, Cc 0.58 pF, 787 uV (doc/attempts/noise.md) |
| Held common mode 33 to 41 mV off after the tail went to 36 uA | the one-finger replica tail carries less current per width than the twelve-finger tail | Tail kept at 24 uA. The replica width had to be tuned by simulation, 6.0 um against 5.0 by scaling |
| Held common mode up to 72 mV off over 80 mismatch samples (30 outside 30 mV) | the quarter-scale replica's single fingers of pfet_01v8_lvt carry 5 to 11 mV of threshold sigma, and the common mode follows every replica-to-branch difference | Replica and bias generators rebuilt from stacked unit fingers of the devices they copy, on the same bias lines (doc/attempts/ocm_mismatch.md) |
| Stacked replica devices carried 8 to 16 % less than a quarter of their originals | in a stack of four with the bodies on the rail the upper segments see body effect, so a stack is weaker than one finger of four times the length | Four quarter-size DAC units on the replica's folding node centre the nominal at tt. The shortfall still moves with the corner (held common mode +13 mV at ss_cold) |
| Full-scale error 10.5 mV at ss_cold with the tail at L = 3 | the longer tail left the pair's source too close to vdd at 1.1 V, 0 C, and the tail fell into triode on the full-scale step | Tail at L = 2 with twice the fingers, 1.7 mV |
| Held common mode +25 mV at tt on the drawn second cut (schematic -2.4 mV), and 24 of 80 mismatch samples outside 30 mV | the `p1` trunk ran beside the trunks of the CMFB's switched capacitor Cs, 3.40 fF from `p1` to xcmfb_sa, and the reference switches opened two gate delays after `p1` rose, so the edge reached Cs while it sat on vtref | The switch timing and drawing of the next row. 20 samples at each end of the input range (cm bench, 2 ns ceiling): 14.2 mV worst and sigma 4.65 mV at ss_hot, 11.6 mV and 5.01 mV at tt |
| Held common mode 42.0 mV above vdd/2 at ss_cold and 30.9 mV at tt, 1.1 V, 0 C on the drawn second cut when the column holds one level (cm bench, `ocm_steady`) | three parts: the `p1` coupling above (deleting the 3.4 fF from a copy of the extracted netlist moved the end of `p2` by 40 to 43 mV), a Cc window that closed while the reset was still moving the voltage across Cc, and a CMFB that took a quarter of an error out a period | Reference switches closed only while `p2` is high; Cc switches in a window from two gate delays after `p1` rises to 150 to 180 ns later, ended by an RC and three inverters, so every switch is open across every `p1` and `p2` edge; Cs from 7 x 7 to 12 x 12 um; `p1` trunk moved to the axis; Vr at 0.2611 vdd to centre what the drawing and the switches' charge leave. Worst 23.5 mV at ff_hot and 23.1 mV at ss_cold. Three attempts in doc/attempts/ocm_steady.md |
| Held common mode 30.9 to 33.1 mV below vdd/2 at ff, 1.1 V, 70 C, a crossing (cm bench, extracted) | every hold moves the output common mode from Vr to vdd/2, about 0.28 V, and only the common-mode loop moves it. With a time constant of about 86 ns at that crossing, 10 % of the step was left 200 ns into hold and the common mode still rose 11 to 14 mV through the read window. Vr had been centred on the locked corners alone | Cc and Cs from 12 x 12 to 12 x 30 um, time constant about 61 ns, and Vr from 0.2611 to 0.2465 vdd to centre the corners and crossings. Worst 22.9 mV at sf, 1.1 V, 0 C and 19.1 mV at ff, 1.1 V, 70 C (crossings, extracted) |
| With Cc at 12 x 30 um and Cs left at 12 x 12 um, 4 of 40 mismatch records at ss_hot were refused by `cm_post.py` | a window took about 30 % of an error out of Cc, so the held common mode had not settled geometrically in the cm bench's 4 µs | Cs as large as Cc, so that a window again takes about half |
| Held full scale low at ss_cold on the drawn second cut (fullscale 14.0 mV, function 11.3 mV, settle 0.108 %; after the CMFB timing change 14.5 mV, 9.38 mV (met) and 0.106 %) | the common-mode loop, which crossed at 2.0 MHz at ss_cold: 200 ns into hold the held common mode was still about 15 mV from its final value, and the differential output moved with it as it settled | Cc from 12 x 12 to 12 x 30 um, which raises the sense divider through Cc against the CMFB pair's gates and the wiring on vcmfb. The loop crosses at 2.51 MHz at ss_cold, and fullscale, settle and function are met there (3.8 mV, 0.094 %, 2.4 mV, CI run, extracted) |
| Held step error grew at ss_cold with a larger Cc and reset capacitor | the summing nodes were still 4.4 mV apart when `p2` opened, because the reset loop slowed with the capacitors | Cc and the reset capacitor kept at their earlier sizes |
| A 12 us cm run with the Cc window ending 45 ns into reset jumped by 4 mV in one period at tt, 1.1 V, 0 C | the NAND's input rose slowly along the RC, so its switching instant moved by 4 ns with the time step, while the voltage across Cc still moved by 0.3 mV/ns | The window ends late in reset, on three inverters' sharp edge |
| At a 10 ns step ceiling the cm bench read the new CMFB 3.8 mV high at ff_hot and wandered by up to 1 mV a period, so 5 of 80 mismatch records were refused as unsettled | Cs floats between its phases, and its charge at each switching instant carries the integration error of the long steps | 2 ns ceiling (0.2 mV from a run at reltol 1e-4 and chgtol 1e-17); the mismatch rows run at ss_hot alone, their worst corner, to pay for it |
| The amp and stability benches refused their operating points after Vr moved to 0.2611 vdd | they compared the summing nodes with vdd/4, not with the CMFB's reference | They read Vr from the amplifier by its schematic name, which signoff maps to the extracted net |
| A NAND of w = 0.5 um NMOS failed Magic's DRC in the drawn ph_amp | a device with neither end on the rail takes a strap at each end, and a 0.5 um finger has no room for two | The NAND's series NMOS are 1 um wide, as a NAND's usually are |
| LVS found the window resistor 5 % short (71.2 um drawn for 75) | the kit's snake loses about 3.5 um at its bends and contacts, which is 1 % of a 300 um resistor but 5 % of a 75 um one | Each window resistor is 300 um in 12 legs, like a leg of the Vr divider |
| A changed circuit left the old layout in place | the drawing rule depended only on its Tcl script, while the script takes every size from the schematics | The rule depends on circuits/*.sp too |
| Trim span 10.9 mV at ss_cold with a 36 uA tail | the LSB is the DAC unit over gm1, which grew with the tail | Tail kept at 24 uA |
| Amplifier bench and start-up aid found no operating point with the extracted ph_amp | they named nets inside ph_cmfb and ph_ota, which the flat extracted netlist calls xcmfb_vtref and the like | vtref, vcref, rp and rn are ports of their subcircuits, so the nets have the same name at the ph_amp level in both netlists |

## Comparator and trim logic

| failure | cause | fix |
|---|---|---|
| Decision over 500 ns at ss_cold | precharging the pair's drains to vdd let the pair's charge push them near 1.9 V at each strobe | Drains rest near vdd - VT and are shorted together during reset |
| Memory of the previous decision over 0.25 mV | nothing equalised the drain nodes between strobes | NMOS short across the drains in reset |
| SR latch set and reset at once at ff_hot, 1.1 V | both latch outputs dip together before they separate, and a symmetric inverter caught the dip | Output inverters skewed to a low threshold |
| Up to 530 nA of idle current in some samples | the operating point parked the SR latch at its metastable point | The comparator bench starts q high |
| Offset read 0.9 to 1.9 mV off | integration error at the default tolerances with a 1 to 2 ns step | The comparator bench runs at reltol = 1e-5 |
| False offset up to 0.45 mV in the comparator bench | kickback through mismatched narrow source resistors | Wide res_high_po source resistors |
| The code read 0 instead of 16 until the first clock edge | Verilator ignores a reset that is low from time zero | Built with --x-initial-edge |
| vlnggen wrote a library named `.so` | it names the library after the first `.v` source and finds none among `.sv` files | make renames it |

## Sampling branch

| failure | cause | fix |
|---|---|---|
| 1.97 mV held with cal high and 0.6 V across the inputs (tt) | 600 ohm cal switches leave a residue on X, and C2 carries it onto the output in full because its plate was grounded in `p1` | Cal switches widened to about 0.1 kohm, residue 0.06 mV |
| Gain error of 0.77 % (4.7 mV at full scale, tt) after extraction | the first layout's wiring gave Cf 2.5 fF more top-plate coupling than C1, and C2 0.9 fF less | Top-plate tracks moved outermost under a vss track, top-plate lines run up the centre gap beside the inner columns, couplings within 0.03 fF |
| Settling 0.12 % of 0.6 V 200 ns into hold at ss_cold with the inputs on a 0.75 V common mode (0.09 % at 0.6 V), for a -0.3 to +0.3 V step and for a column held still alike | the input at 0.9 V puts its X node near 0.36 V, where the lvt C2 switch (w = 2 µm) has little drive at ss, 1.1 V, 0 C. The summing nodes rise about 14 mV in hold as the common-mode loop settles, and the current this draws through C2 drops more across the switch on the higher X node than on the lower one, so the held difference follows the common mode for some 400 ns. The Ccc switches carry that current from both summing nodes alike, so their drop stays common mode | C2 switches 6 µm wide: 0.021 % at ss_cold and 0.75 V (settle_vicm), and the full-scale step at 0.6 V from 0.094 to 0.009 % |

## Benches

| failure | cause | fix |
|---|---|---|
| A buffered rising step overshot by 0.24 V in the pixel column | the output pull-up limited the slew into 3 kohm and the first stage collapsed | 100 uA pull-up, settled to 20 uV in 100 ns |
| Full-scale pixel input leaked at ff_hot | an lvt transfer gate leaked | Regular PMOS transfer gate |
| The THD record held garbage | `wrdata` of a vector shorter than the time axis | The record is moved into a plot of its own first |
| Held common mode 200 mV low in the first microseconds of every bench | the CMFB node holds only charge, so the operating point left it anywhere | A 1 Gohm bridge across Cc carrying the replica difference, as a start-up aid with a time constant over 0.1 ms |
| The cm row read the start-up aid's state, 6 to 8 mV off the circuit's own at ff_hot | the CMFB removes a quarter of an error a period, and the bench ran 2 us | The aid carries current only at the operating point, the bench runs 12 us and compares with a run from the supply ramp |
| The function row never reached full scale (566 mV at tt, 462 mV at ss) | the pixel's conversion gain is 25 % lower at the slow corners, and the reset level sat at 0.74 V | vrst 1.75 V and light scaled as (1.2/vdd)^2, 0.61 to 0.64 V at every corner; the bench prints no figure below 0.6 V |
| Amplifier bench found the outputs at the rail at fs, 1.1 V, 0 C (crossing run) | the open CMFB switches leak enough to pull vcmfb off the bench's 1 Gohm bridge | Bridge of 100 Mohm, which moves the CMFB margin by under 0.2 degrees |
| The amp bench found no hold operating point at tt and at fs, 1.1 V, 0 C on the extracted core (outputs 0.347 V, summing nodes 0.436 V) | its three rigs are one matrix. At the default gmin of 1 pS the reset rig's first solve failed at tt, a tail guess of vdd/4 + 0.4 V failed at ss_cold, and the transient operating point that followed reported success on an unsettled state. Leakage moves the point by only 4 mV at fs, 1.1 V, 0 C | The hold rig takes the stability bench's 1 Gohm bridges and rule, gmin 1e-15 S, the tail guessed at vdd/4 + 0.45 V and the CMFB nodes at 0.9 V, and the bench quits on any point off the rule |
| The amp bench's hold rig ended at a false point at fs, 1.1 V, 0 C after Vr moved to 0.2465 vdd (vcmfb 0.55 V, outputs 0.55 V off) | the first solve from a tail guess of vdd/4 + 0.45 V failed, and the gmin and source stepping that followed ended off the phase levels. Guesses of vdd/4 + 0.35 and + 0.5 V converged. After the CMFB capacitors were split in halves the first solve at tt failed for every guess at gmin 1e-15 S | Tail guessed at vdd/4 + 0.5 V and gmin 1e-14 S, still far under the bridges' 1 nS (1e-13 S moves the point by 0.03 mV) |
| `cm_post.py` refused 10 of 17 cm records at ff, 1.1 V, 70 C (crossing) with the larger Cc | the start-up aid sets Cc to the replica difference, which lies about 10 mV of held common mode from the steady state there, and the CMFB settles with two modes, so in 4 µs the alternate periods had not settled geometrically | The run length is the bench parameter short_us, 4 µs by default and 8 µs at that crossing |
| Node sets copied from one solve stopped the next one converging | `$&` prints six digits, and pinning inner nodes of high-gain stages to them left the solver no room | Fixed guesses in place of copied values |
| Stability bench read no margin at sf and fs, 1.1 V, 0 C | its 10 mV window on each node was tighter than the ocm row | Common modes within the ocm limit, each pair within 10 mV |
| ngspice stopped on an "ambiguous output redirect" | `>` and `<` in a control-section `let` are read as redirections | Comparisons use `gt`, `lt` and `ge` |
| Loop gain vectors vanished between runs | a vector made by `let` lives in the plot that was current, and each analysis makes a new one | The sign is kept in a shell variable and the voltage-injection result is read through its plot name |
| The settling slope read the switching kick of `p2` after the second cut | the slope window opened with the clock edge, where the kick is steeper than the step | Window opens 10 ns later, on the step itself |
| Common-mode sensitivity at ss_cold gave slopes of 90 mV per mV on logic gates | the hold rig's operating point at ss_cold is not unique, and each step landed on another solution | The script repeats the first operating point at the end and refuses the run when it moved |
| The common-mode sensitivity script refused every corner but tt, its closing point 7 mV off at ss_cold | it set each moved threshold back to zero, which wiped the corner's own threshold shift | Each threshold is read first and restored to its own value |
| The raw-offset prediction at ss_hot read 3.33 mV in place of 2.75 | the whole amp bench was solved for each moved threshold, some points fell back to a transient solve and stayed 0.009 mV off, which the 44 mV sigma of the small DAC inverters turned into a false share | Only the reset rig is solved, with dynamic gmin stepping, and a fallback makes the script refuse the corner |
| The sensitivity sums used a pfet_01v8 mismatch of 10.9 mV um and no NMOS geometry terms | constants copied by hand | Each device's sigma is computed as the kit draws it |
| A PWL stimulus drifted by a nanosecond a period | a PWL with no point at the end of the period repeats early | Closing point added. The bench clocks are PULSE sources with an explicit period |
| CI took 263 CPU-minutes after the drawn second cut, past what a 2-core machine finishes in 120 minutes | every slice run carries the extracted ph_amp (431 devices, 1190 capacitors). The thd bench ran Gear integration at reltol 1e-5 for 1 µV harmonics that no row judges, and the cm, trim and startup benches held a 2 ns step ceiling where the clock edges set the step anyway | thd at reltol 5e-5 with trapezoidal integration, KLU in the transient slice benches, a 10 ns step ceiling, and the cm bench's mismatch runs 7 µs long in place of 12. CI prints each bench's CPU time |
| The THD at tt read -27 dBc with device bypass on | bypass skips devices whose terminal voltages barely move, and the held record's microvolt harmonics are exactly such moves | Bypass left off |
| CI's report gave the model bench 8 CPU-minutes it did not spend | the bench adds a control block to its thd record, and each block printed ngspice's analysis time, a count that runs on across blocks, so the report added it twice | The bench prints the time once, at the deck's end |

## Model and logic

| failure | cause | fix |
|---|---|---|
| The tt THD read -85 dBc, with every bin of the record near -95 dBc | at the default reltol the error of each held value is a few µV, larger than the harmonics | reltol 1e-6 and vntol 1e-9 in the thd bench and the transfer curve. THD -108 dBc, the other bins near -132 dBc, within 0.3 dB of gear integration |
| reltol 1e-7 gave -89 dBc, worse than 1e-6 | the other bins rose to -96 dBc, a floor of round-off at very small time steps | Not used. The bench stays at 1e-6, where the floor is 25 dB under the harmonics |
| The model's THD sat 5 dB above the transistors' | the transfer curve has fifth-order content near full scale, and a cubic fitted over ±0.6 V overstates the third-order term at 0.3 V | Cubic fitted over the THD record's swing, with finer levels there. The full-scale cubic is printed apart |
| Fitted slew of 62 V/µs | the steepest slope of the settle record is the switching kick as `p2` rises | Slew taken between 10 % and 90 % of the step, 18.5 V/µs at tt |
| Every search of the trim sweep ended with an unknown code | a reset set low in the declaration is no event in Icarus, so the asynchronous reset never acted | Reset driven low from the initial block at time zero |
| The model's THD at ss_cold was 9 dB under the thd bench's (-92.6 against -83.6 dBc) | the thd bench moves its tone through the hold phase, which adds third harmonic at the slow corners, while the model is fitted to inputs held through each period | Not a model fault: the model bench also compares a held-tone record (`benches/thd_held.sp`), within 0.7 dB at tt and ss_cold. The gap is stated in the datasheet |
| `model_thd` missed at tt on the second cut, 6.1 dB | the model was fitted to held levels, but the thd tone moves through hold, and that motion feeds the held output and cancels part of the third harmonic | The transfer bench ramps the input through hold at three slopes, and the model carries a feed term (FEED_NS + FEED_NS_PER_V2 v²) dv/dt. 0.92 dB at tt |
| The transfer curve could not resolve the cubic | at reltol 1e-5 single held levels scatter by about 1 µV, and by up to 2.6 µV when only the largest time step changes | Curve taken at reltol 1e-6 with Gear, at levels spread over the record's swing and in rising order |
| At ss_cold the held curve depended on the order of its levels (cubic -0.27 /V² alternating, +0.012 /V² rising) | the reset phase has not settled when `p1e` falls, so the held value remembers earlier samples by mV | The model carries a memory of the steps between samples, fitted with the rest from a transfer run whose input never jumps (see the next row) |
| `model_thd_ss_cold` missed by 6.7 dB after the CMFB timing change, while the transistors' THD at ss_cold improved to -79.7 dBc | the transfer run stepped each ramp's end back to the next level in the following reset phase. At ss_cold the step rang the reset loop, so the still levels carried the ramp before them, the feed fitted with a 198 µV residual, and the model's third harmonic lay 66° from the transistors' | The transfer input walks through the 8 levels on straight lines, as a tone moves, and one fit gives the curve, the feed and the memory. 1.38 dB at ss_cold and 0.27 dB at tt (single model bench runs, extracted) |
| `model_thd_ss_cold` missed by 4.0 dB once the C2 switches were widened (transistors -83.3 dBc, model -87.3 dBc on the model bench's record) | the transistors' third harmonic fell to about 20 µV, the size of the fit's 10 µV rms residual over the walk, and the model's third harmonic came out 7 µV short. Bootstrap resampling of the 30 walk points spread the model's third harmonic from 7 to 20 µV (16th to 84th percentile) | A memory term in the cube of the previous sample, which lowered the residual most of the terms tried: 1.0 dB at ss_cold (the same transistor runs, refitted) |
