# Held common mode across the read window

The rows `ocm_steady` (every corner, vicm 0.45 and 0.75 V, a column held at zero difference or at
+0.3 V) and `ocm_steady_tt_1v1_cold` (tt at 1.1 V and 0 C) hold the output common mode within
the specification's 30 mV of vdd/2 from 200 ns after `p2` rises to its fall, read by the cm
bench every 10 ns and extrapolated to the CMFB's steady state by `benches/cm_post.py`. `ocm_hold`
reads the same window for the alternating column of the locked `ocm` row.

Every figure below comes from `signoff sim signoff/pausehold.toml cm --corner C --samples 0`
with the extracted ph_amp and ph_sampler and the rest schematic, unless it says schematic.

## Before: the drawn second cut

42.0 mV at ss_cold (vicm 0.75 V, zero difference), 30.9 mV at tt, 1.1 V, 0 C, and 30.2 mV at
ss_hot; the schematic gave +16.2 mV at ss_cold. The Cc switches opened three gate delays after
`p1` fell and the reference switches two delays after `p1` rose, so each `p1` edge reached the
switched capacitor Cs while one of its plates still sat on a reference. The drawing ran the
`p1` trunk beside the trunks of Cs's plates, 3.40 fF from `p1` to xcmfb_sa. Deleting that one
capacitor from a copy of the extracted netlist moved the held common mode by 40 to 43 mV.

## Attempt 1: every CMFB switch open across the clock edges

The reference switches close only while `p2` is high, through one inverter from `p2`. The Cc
switches close two gate delays after `p1` rises, in a window that a delay ends: 137 kohm (two
kit resistors in parallel) into the gates of two long PMOS, about 50 ns, then a NAND with the
delayed `p1`. In the drawing the `p1` trunk moved from beside xcmfb_sa to the clock trunks at the
axis, and a vdd line separates the clock lines of the logic row from the lines of Cs. The
extraction then has no capacitance from `p1` to either plate over 0.15 fF.

Result: the coupling no longer moves the common mode, but every corner moved about 45 mV down:
-16.8 mV at ss_cold, -25.7 at tt, -39.5 at ss_hot and -41.5 at ff_hot (vicm 0.75 V, zero
difference). The schematic gave +1.2 mV at ss_cold, +0.9 at tt and -4.3 at ss_hot at the end of
`p2`. The window's length moved the result: on the schematic at tt the end of `p2` read -5.5 mV
with a window of 30 ns, +2.4 mV with 66 ns and +5.0 mV with 74 ns. The window closed early in
reset, while the voltage across Cc was still moving by about 0.3 mV/ns, so its end set where the
CMFB regulated.

## Attempt 2: the reference Vr raised

The Vr divider's foot resistor lengthened from 300 to 315 and then 319.2 um (Vr from vdd/4 to
0.266 vdd) to centre the held common mode. Result: 18.2 mV at ss_cold, 8.3 at tt, 18.7 at
ff_hot and 27.3 at ss_hot (19.3 mV from a 12 us run), but at tt, 1.1 V, 0 C the held common mode
jumped by 4 mV from one period to the next and `cm_post.py` refused the record. Copies of the run
with every node written showed the window ending 45 ns after `p1` rose in one period and 49 ns in
the next: the NAND's input rose slowly along the RC, so its switching instant moved with the time
step, and with the Cc voltage still moving that moved the charge.

## Attempt 3: the window ends late in reset, on a sharp edge, with a larger Cs

- The window ends 150 to 180 ns after `p1` rises (548 kohm, the two resistors in series, into two
  PMOS of 2.5/14 um), where the reset has settled and the voltage across Cc moves by under
  0.05 mV/ns, and 50 ns before `p1` falls. A scratch deck of ph_cmfb alone with ideal supply and
  bias sources (not kept) read 151 to 182 ns over tt, ss and ff at 1.1 and 1.3 V, 0 and 70 C.
- Three inverters between the RC and the NAND give the end a sharp edge.
- Cs grows from 7 x 7 to 12 x 12 um, equal to Cc, so each window takes about half of an error
  out and the charge that the switches inject moves the steady state a third as much.
- Vr re-centred at 313.32/1200 of vdd (0.2611 vdd).
- The cm bench's step ceiling returns from 10 to 2 ns. At 10 ns this circuit read 3.8 mV high at
  ff_hot against a run at reltol 1e-4 and chgtol 1e-17 (-14.8 against -17.7 mV), and up to 1 mV
  apart from one period to the next; 2 ns read -17.5 mV. `cm_post.py` takes a record as settled
  under steps of 0.3 mV, since a CMFB that overshoots once ends in steps of either sign.

Result (12 to 16 runs a corner): worst 23.5 mV at ff_hot (alternating column, vicm 0.75 V,
-23.5 mV) and +23.1 mV at ss_cold (column held at zero difference, vicm 0.75 V); 13.8 mV at
ss_hot, 8.0 mV at tt and 9.9 mV at tt, 1.1 V, 0 C. The rows are met.

## Attempt 4, at the crossing ff, 1.1 V, 70 C: a faster common-mode loop

With attempt 3, `make crossings` held the common mode within 26.6 mV at every crossing but ff at
1.1 V, 70 C: 30.9 mV for the alternating column at vicm 0.75 V, and 31 to 33 mV at 440 ns in runs
at a 1 ns step ceiling. A copy of that run with every CMFB node written showed the cause. Every
hold moves the output common mode from Vr to vdd/2, about 0.28 V, and only the common-mode loop
moves it. The loop settled with a time constant of about 86 ns there, so 10 % of the step was
left 200 ns into hold and the common mode still rose 11 to 14 mV through the read window. At
ss_cold the final value lay near +35 mV and at that crossing near -5 mV, so no Vr could centre
the window at both ends.

- Cc grows from 144 to 360 µm², drawn as two halves of 6 x 30 µm either side of the axis. The
  sense divider through Cc, against the CMFB pair's gates and the wiring on `vcmfb`, rises, and
  the loop crosses at 2.51 MHz at ss_cold and 2.63 MHz at tt (stability bench), against 2.04 MHz
  at ss_cold before. The rise through the window falls to about 8 mV at that crossing.
- Cs grows to 281 µm², two halves of 5.5 x 25.5 µm. With Cs left at 144 µm² a window took only
  about 30 % of an error out, and 4 of the 40 mismatch records at ss_hot did not settle
  geometrically within the cm bench's 4 µs.
- The replica loop's Miller capacitor is split in two halves beside Cc's, so that the
  amplifier's Miller capacitors on either side face the same nets. A single 12 x 30 µm Cc beside
  a 12 x 12 µm capacitor coupled 1.21 fF more onto xota_zn than onto xota_zp.
- Vr from 0.2611 to 0.2465 vdd. The larger Cc takes less of the switches' charge, and the
  held common mode is centred between sf at 1.1 V, 0 C and ff at 1.1 V, 70 C.

Result: every locked corner and every crossing within 22.9 mV, the worst +22.9 mV at sf, 1.1 V,
0 C and -19.1 mV at ff, 1.1 V, 70 C ("Crossings"). At that crossing the cm runs without the ramp
check last 8 µs, because in 4 µs the start-up aid's state had not yet settled geometrically and
`cm_post.py` refused 10 of the 17 records. The rows
`ocm_hold_ff_1v1` and `ocm_steady_ff_1v1` carry ff at 1.1 V, 70 C into CI at the locked fast
corner's low passives. The mismatch rows at ss_hot give 15.3 mV worst and a sigma of 5.98 mV. The
same change meets `settle`, `fullscale` and `pair_symmetry` (0.958 fF), which had been open.
