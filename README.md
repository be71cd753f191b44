# pausehold

pausehold is one column slice of a fully-differential reset-opamp sample-and-hold for the
column readout of an image sensor, on SKY130 (`sky130A`) at 1.2 V. It samples the reset and
signal levels of a pixel column as one differential pair at 2 MS/s, holds them for half a
period and drives a 1 pF column ADC input, with a THD goal of -60 dBc.

A single two-stage opamp carries the signal. Its common mode is held by a half
switched-capacitor CMFB that senses the input pair's tail, which sits at a shifted copy of the
virtual-ground common mode, and drives an NMOS current-source pair at the folding nodes. The
input enters through a cross-coupled passive sampling branch: resistive dividers and
lvt switches that only ever conduct next to ground, with C1 = C2 so that the direct
feedthrough of the continuous input cancels in the hold phase. No switch needs a boosted
clock. A 5-bit steering trim DAC, set by a power-up search in SystemVerilog against a
StrongARM comparator, nulls the opamp and comparator offsets together.

```
 pixel column       ph_sampler                             ph_amp                     load
 vinp --R1--X+--R2--S1(p2)--+   C1: X+ to A+, C2: X- to A+   +- ph_ota ------------+  outp -- 1 pF
 vinn --R1--X---R2--S1(p2)--+   C1: X- to A-, C2: X+ to A-   | PMOS pair, folded   |  outn -- 1 pF
      cal grounds X and the     Ccc, Cls, Cf, reset switches  | NMOS CMFB pair      |    |
      R1 midpoint               A+, A- ------------------------> stage 2, Miller    |    v
 iref -> ph_bias -> bias lines           ph_cmfb (tail sense) <- tail              |  ph_cmp -> cmp_q
                                         ph_trimdac ----------> folding nodes      |    ^ cmp_clk and cal
 p1e p1 p2 (clocks)                                           +--------------------+
 rst_n, clk -> ph_trim (SystemVerilog, co-simulated) -> cal, th, trim[4:0]  <- cmp_q
```

## Results

Every figure below comes from the schematic (no layout is drawn yet), simulated in ngspice 45
with the kit's models, junction areas and estimated wire loads, by `signoff run
signoff/pausehold.toml` (bench and corner named in each row). Rows that miss stand in
`signoff/pending`.

RESULTS_TABLE

## Getting started

You need the tools that the `chip` machine image carries (ngspice 45, Verilator 5, Icarus
Verilog 13, the sky130A PDK under `$PDK_ROOT`) and `signoff`, the project's sign-off command,
which is installed on that image. Two commands set up and run the main job, tests included:

```
bash tools/setup      # Debian and Python packages (run as root)
make check            # build, tests, then signoff run on every configuration
```

`make check` builds the co-simulation libraries and bench files, runs the unit tests
(`make test`), runs `signoff run` on each configuration in `signoff/`, and prints
`signoff/pending`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off.
`SIGNOFF OPEN` means that every failure is on the pending list. While you design, run one
bench at one corner with `signoff sim signoff/pausehold.toml BENCH --corner tt`.

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.1 to 1.3 V |
| vinp, vinn | input | column reset and signal levels, 0.15 to 0.9 V, from a buffer of about 3 kohm |
| outp, outn | output | held differential output, common mode vdd/2 in hold and vdd/4 in reset |
| iref | input | 10 uA reference current, sunk by the slice |
| p1e, p1, p2 | input | non-overlapping clocks, rail to rail |
| cal | input | grounds X and the R1 midpoints for the trim search |
| cmp_clk, cmp_q | input, output | comparator strobe (gated by cal) and decision |
| t0 to t4, th | input | trim code, and the half-unit cell used during the search |

The column storage that drives vinp and vinn must change only early in `p1` and hold through
`p2`. The output common mode follows any change of the input common mode during hold one for
one, because C1 keeps the value sampled in `p1` while the other branches see the live input.

## Timing

The period is 500 ns.

| clock | high | switches |
|---|---|---|
| p1e | 0 to 230 ns | unity-gain reset, each output to its summing node. Its falling edge is the sampling instant |
| p1 | 0 to 233 ns | C2 and Ccc plates to ground, Cls plates to vdd, reset Miller capacitors in |
| p2 | 240 to 495 ns | divider feet to ground, C2 and Ccc plates to the X nodes, Cls plates to ground |
| cmp_clk | 445 to 490 ns | comparator strobe, only while cal is high |

The held output is settled 200 ns after `p2` rises. The trim code changes only at the start
of `p1`.

## Trim

After `rst_n` rises, `ph_trim` holds `cal` and `th` high at code 16 and waits 64 samples, so
that the amplifier and CMFB have settled after power-up. It then decides one bit a sample,
MSB first, keeping a trial bit while the held output is still positive, because a higher code
lowers the output. The half-unit cell on `th` shifts the search by half an LSB, so that it
rounds to the nearest code. When the last bit is decided, `cal` and `th` fall together and
`done` rises. The LSB is about 1 mV input-referred.

The logic runs inside ngspice through `d_cosim` and a Verilator library built by `make`
(`build/cosim/ph_trim.so`). The trim bench starts from the settled operating point and uses a
build with a 4-sample wait (`build/cosim/ph_trim_wait4.so`) to keep each of its 80 runs short.
The startup bench runs the 64-sample build from the supply ramp.

## Benches

| bench | figure | method |
|---|---|---|
| function | err_mv | 4T pixel column, full-scale and dark pixels alternating with a staircase, worst held error |
| thd | thd_dbc | 64 held samples of a 218.75 kHz, 0.6 Vpp tone, FFT in `benches/thd_post.py` |
| settle | err_pct | full 0.6 V steps both ways, value 200 ns into hold against the value 2 us into hold |
| cm | ocm_err_mv | held common mode against vdd/2 at input common mode 0.45, 0.6 and 0.75 V |
| stability | pm_dm_deg, pm_cm_deg, pm_reset_deg | Middlebrook double injection at the amplifier outputs, switches held |
| power | p_uw | mean supply power over ten periods |
| trim | os_trim_mv, os_raw_mv | co-simulated search with 0.6 V across the inputs, offset read with cal low at 0.45 and 0.75 V |
| span | span_mv | codes 16, 15, 0 and 31 forced, held offset with cal high |
| noise | vn_uvrms | .noise in each phase plus kT/C terms, an estimate |
| startup | t_us, held_err_mv | supply ramp with no operating point, through the search to a held sample |

The stability and noise benches bridge each Cf with 1 Gohm carrying the current that rebuilds
vdd/4 across it, and the CMFB capacitor with the replica difference, because those nodes
hold only charge and an operating point would otherwise land on a state that never occurs.
The stability bench stops unless the outputs sit within 10 mV of their phase level and the
summing nodes within 10 mV of vdd/4. The transient benches other than startup keep the CMFB
bridge at 1 Gohm as a start-up aid, whose time constant of over 0.1 ms leaves the circuit's
own CMFB in charge during a run of a few microseconds.

## Layout

Layout is not drawn yet. `ph_amp` and `ph_sampler` are listed as open in `signoff/pending`.

## Files

| folder | contents |
|---|---|
| circuits | one block a file, hand-written SPICE subcircuits |
| rtl | the trim search and its co-simulation wrapper |
| benches | one ngspice deck a figure, and `lib/` with the pixel column, clocks, loads and rigs |
| tests | unit tests of the THD measurement and the trim search |
| signoff | the configuration, the locked limits and the pending list |
| doc | the design review table and the design failures met so far |
