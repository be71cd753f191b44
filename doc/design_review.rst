Design review
=============

The plan was reviewed before any design work by reading the specification and the plan,
working cases by hand, and recomputing the budgets. No circuit was simulated in the review.
Each finding below was fixed in the plan, or in the design where a later reading found it,
and each names the bench or test that now covers it. The figures that those runs print are
in the datasheet section of the README.

First reading
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 30 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-1
     - high
     - The output common mode jumps from the reset level to vdd/2 in every hold phase. With
       2 to 3 uA per side for the CMFB pair it slews at about 3 V/us, and 14 to 95 mV remain
       200 ns into hold (ss_hot, 0.75 V input common mode).
     - CMFB pair at 10 uA a side, CMFB loop crossing at 0.6 or more of the differential one,
       and the jump halved by Vr = vdd/4.
     - ``cm`` bench at every corner and input common mode 0.45, 0.6 and 0.75 V. It prints the
       common mode 200 ns into the hold phase and at its end, and the summing-node common mode
       in both phases.
   * - DR-2
     - high
     - The summing nodes hold only charge in hold, so an .ac run finds the outputs at a rail
       or in the reset state, and reads a phase margin for a state that never occurs.
     - Each Cf is bridged by 1 Gohm with a DC current that rebuilds vdd/4 across it. The CMFB
       capacitor is bridged the same way with the replica difference. The bench stops unless
       the outputs are within 10 mV of their phase level and the summing nodes within 10 mV
       of vdd/4.
     - ``stability`` bench, operating-point check at every corner.
   * - DR-3
     - high
     - A successive-approximation search with a sign-only comparator stops up to one LSB to
       one side. About a fifth of 80-sample sets would miss the trimmed-offset limit.
     - A half-unit DAC cell on ``th`` during the search, so the search rounds to the nearest
       code. The code changes only at the start of ``p1``.
     - Logic test ``make test-logic`` sweeps a modelled offset across every code boundary in
       0.1 LSB steps, both signs. ``trim`` bench prints the code and the trimmed offset at
       every corner. The comparator offset is printed apart by the ``cmp`` bench, over its own
       mismatch samples, not those of the trim runs.
   * - DR-4
     - medium
     - An lvt comparator pair sized for 0.5 mV of offset is about 2 pF of oxide. The output
       load budget held only 0.2 pF for it.
     - nfet_01v8 pair of about 100 um2 a device, 0.5 pF in the hold load budget, gm2 over
       300 uS.
     - ``settle`` and ``stability`` benches carry the real comparator on the outputs. ``cmp``
       bench, rows ``cmp_decision`` (every corner) and ``cmp_offset`` (sigma over 20 samples).
       The pair is 120 um2 a device, because 100 um2 already spent the whole budget.
   * - DR-5
     - medium
     - In reset the amplifier closes a unity-gain loop into about 3 pF, and the second pole
       falls below the crossing (28 to 44 degrees).
     - Reset Miller capacitors switched in during ``p1`` through NMOS switches on the output
       side, and a left-half-plane zero.
     - ``stability`` bench, ``pm_reset_deg`` (worse of the differential and common-mode
       loops) at every corner.
   * - DR-6
     - medium
     - With Vr = vdd/8 the outputs rest below the second stage's saturation at ss_cold, and
       the reset and CMFB loops lose 30 to 40 dB while the virtual-ground level is stored.
     - Vr = vdd/4 and Cls/Cf = 1/4. The hold common mode stays at vdd/2.
     - ``cm`` bench at ss_cold, summing-node common mode in both phases.
   * - DR-7
     - medium
     - The power table left out the CMFB pair, and the slew estimate ignored Cc.
     - Power budgeted at 200 uW with every branch. Slew is I2/(CL + Cc) and I_cm/Cc.
     - ``power`` bench. ``settle`` bench prints the output slope at the start of hold.
   * - DR-8
     - low
     - The noise estimate missed the reset noise frozen on the summing nodes.
     - Estimate corrected. The stretch row is expected to print unmet.
     - ``noise`` bench prints the frozen reset term apart.
   * - DR-9
     - low
     - A power-up inside every trim run would take CI to 35 to 40 minutes.
     - Trim runs start from the settled operating point with a 4-sample wait build of the
       logic. The power-up search runs once a corner in the ``startup`` bench.
     - The ``trim`` bench prints its CPU time with ``rusage``.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 30 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-10
     - high
     - The search could finish about 4.5 us after reset, while the amplifier and CMFB are
       still starting, and keep a wrong code until the next reset. No bench ran the search
       from a power-up.
     - ``ph_trim`` waits 64 samples (32 us) before its first decision.
     - ``startup`` bench runs from the supply ramp through the search to a held sample
       (row ``startup_search``), at every corner.
   * - DR-11
     - high
     - With ``cal`` high a live input still reached X through R1 and the cal switch. C2 then
       carries that residue onto the output in full, because its plate was grounded in
       ``p1``, and the search trims it in as offset.
     - R1 is split and its midpoint is grounded with X. Both cal switches are 0.1 kohm. The
       residue at 0.6 V differential input fell from 1.97 mV to 0.06 mV (tt, schematic).
     - ``trim`` bench runs the search with 0.6 V between the inputs and reads the offset
       with ``cal`` low.
   * - DR-12
     - medium
     - The trimmed offset was read with ``cal`` high, where capacitor mismatch adds nothing.
       At a real input common mode the C1, C2 and Ccc mismatch adds to the offset.
     - ``cal`` falls together with ``th`` when the search ends. The offset row is read with
       ``cal`` low and equal inputs at 0.45 V and 0.75 V, over the mismatch samples, whose
       models include MIM capacitor mismatch.
     - ``trim`` bench, ``os_trim_mv``.
   * - DR-13
     - medium
     - The output common mode follows any change of the input common mode during hold one
       for one, because C1 holds the value sampled in ``p1`` while the other branches see
       the live input.
     - Port rule: the column storage changes only early in ``p1`` and holds through ``p2``.
     - ``function`` bench alternates full-scale and dark pixels and prints the output common
       mode.

Third reading
-------------

Read from runs of the first circuit's benches at single corners and at crossings, on the
schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 30 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-14
     - high
     - At ss_cold the settle bench held -641.3 mV for a -0.6 V input. The summing nodes
       drifted apart during ``p1`` while the tail fell, and the settle row, which compares
       early with late, passed.
     - Two causes. The benches took their operating point with every clock low, so the
       reset Miller capacitor plates floated to about 0.78 V, and the first reset could not
       pull them back, because the plain NMOS switch has 0.1 V of overdrive at ss_cold. The
       plate's charge then moved onto the first-stage output through the next reset. The
       bench clocks now start in ``p1``, where every plate has a DC path, and the switch is
       a 4 um lvt NMOS. Either change alone removes the error of the first circuit. With the
       larger Cc of the noise work the old bench start left 108 mV at ss_cold.
     - Project row ``fullscale`` (``settle`` bench): held value against the sampled input
       for full 0.6 V steps, both polarities, every corner, at most 10 mV.
   * - DR-15
     - medium
     - The ``function`` row never reached full scale. The pixel column delivered at most
       566 mV at tt and 462 mV at ss.
     - The reset level is raised (vrst 1.75 V) and the full-scale light scales as
       (1.2/vdd)^2 in place of exposure control, so every corner delivers 0.61 to 0.64 V.
       The bench prints an error and no figure when the column stays under 0.6 V.
     - ``function`` bench, rows ``function_tt`` and ``function``.
   * - DR-16
     - medium
     - The common-mode rows read the start-up aid's state. At ff_hot the aid-free startup
       bench settled to 646.7 mV and the cm bench read 652.6 to 654.4 mV after 2 us.
     - The aid now carries current only at the operating point (a behavioural source that
       is off for t > 0), so no ideal element acts inside the slice during a transient. The
       cm bench runs 12 us, long enough for the CMFB's own state, then repeats the input
       from the supply ramp with no aid at all.
     - Project row ``cm_ramp``: the two held common modes agree within 2 mV at every corner
       and input common mode (0.20 to 0.50 mV with the extracted core).
   * - DR-17
     - medium
     - Noise estimate 1124 uV. The hold plateau was about 4 times the input pair's own, and
       the loop crossed at 12 to 17 MHz where settling needs about 6 MHz.
     - Three recorded attempts. The folding sinks and their mirrors go to L = 4 and Cc from
       0.24 to 0.58 pF, for 787 uV on the schematic and 772 uV with the extracted core. The estimate weights the spectra by
       1 - cos(2 pi f 260 ns). 500 uV would need about 100 uA more than the power limit
       allows.
     - ``noise`` bench, terms printed apart. Attempts and analysis in doc/attempts/noise.md.
   * - DR-18
     - low
     - The missed noise stretch row was not on the pending list.
     - Listed under the key ``noise_stretch`` with its figure.
     - ``signoff/pending``, printed by CI.
   * - DR-19
     - low
     - The power bench printed only the total, though DR-7 names it as its cover.
     - A schematic copy of the slice runs beside the signed-off one on its own supply, and
       its branch currents (tail, sinks, CMFB pair, loads, second stage, replicas, Vr
       divider, bias, DAC, switches and comparator) are printed with the total.
     - ``power`` bench, figures ``sch_ua_*``.
   * - DR-20
     - medium
     - At sf and fs, 1.1 V, 0 C the stability bench read no margin, because its 10 mV
       window on each node was tighter than the ocm row's 30 mV.
     - The common modes of the outputs and summing nodes may sit as far off as the ocm row
       allows, while each pair must agree within 10 mV.
     - ``stability`` bench at every corner and at the crossings (doc/crossings.md).
   * - DR-21
     - low
     - At sf, 1.1 V, 0 C ``held_err_mv = 0.30`` was refused as a figure without its unit's
       prefix.
     - ``as_printed`` for the benches' small millivolt and percent figures.
     - ``startup``, ``function``, ``settle``, ``cm`` and ``trim`` benches.

Fourth reading
--------------

Read from the netlists, the extracted netlists of ph_amp and ph_sampler, the layout scripts and
runs of the benches outside CI at single corners, with mismatch where named. A DC sensitivity
run (each device of ph_amp moved alone in the reset operating point, tt) split the common-mode
spread by device.

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 30 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-22
     - high
     - ``ocm_mismatch`` missed on the extracted core, 72.1 mV worst and 30 of 80 samples
       outside 30 mV. The spread came mostly from single-finger devices outside the signal
       path: the replica tail, the vbnc generator, the private bias copy in ph_cmfb, the
       replica load and the replica CMFB device. The nominal sat 14.4 mV high.
     - ph_cmfb takes vbpc and vbnc as ports and keeps no bias of its own. Each replica device
       is four instances in series, each made of quarter-count fingers of the device it
       copies, and the vbp generator is two tail fingers. Four DAC-size units on the
       replica's folding node centre the nominal at tt. The nominal still sits 13 mV high at
       ss_cold, where the stacked replicas' shortfall moves (doc/failures.md). On the drawn
       core the nominal rises to about +25 mV at tt and ``ocm_mismatch`` still misses.
     - Rows ``ocm_mismatch`` and ``ocm_sigma`` (sigma of the signed held common mode, 20
       samples, tt and ss_hot, vicm 0.45 and 0.75 V). ``make cm-sensitivity`` prints the
       share of each device. Attempts in doc/attempts/ocm_mismatch.md.
   * - DR-23
     - high
     - The CMFB pair's gm was 111 uS beside the cascode's 203 uS, so it took a third of the
       signal current and added its noise and mismatch to the signal path.
     - Polarity kept. The cascode is 40 um wide (from 20) and the CMFB device 5/2.5 um (from
       5/1), for a ratio of 0.30 at every corner.
     - Project row ``cmfb_gm_ratio`` (amp bench, at most 0.33, every corner). The
       common-mode jump of DR-1, pm_cm, settle and the ss_cold headroom were run again; what
       moved is in the datasheet section "Second cut".
   * - DR-24
     - medium
     - The noise analysis used a feedback factor of 0.34 and an excess factor of 3.7, and
       8kT/Cf alone is about 257 uV at 0.5 pF.
     - Not covered here. It belongs to the work on the noise estimate.
     - None yet. ``noise_stretch`` stays in ``signoff/pending``.
   * - DR-25
     - medium
     - The noise bench weights hold and reset apart by (1 - cos) and starts too high in
       frequency.
     - Not covered here. It belongs to the work on the noise estimate.
     - None yet.
   * - DR-26
     - medium
     - The THD record starts 1 us after the start-up aid releases and drops H8 and H9.
     - Not covered here. It belongs to the work on the THD record.
     - None yet.
   * - DR-27
     - medium
     - The trim search has never met decision noise in a row.
     - Not covered here. It belongs to the work on trim decisions under noise.
     - None yet. The model records list searches with decision noise.
   * - DR-28
     - low
     - The co-simulation bridges drive the switches with no edge or drive of their own.
     - Not covered here. It belongs to the same work as DR-27.
     - None yet.
   * - DR-29
     - high
     - ph_amp's halves were not mirrored: paired nets differed by up to 8.9 fF and ``p1``
       coupled 4.9 fF onto fn against 1.1 fF onto fp.
     - ph_amp drawn again from a placement table mirrored about one vertical axis.
     - Command bench ``symmetry`` on the extracted ph_amp, rows ``pair_symmetry`` (at most
       1 fF) and ``clock_coupling`` (at most 0.5 fF). The drawing reads 1.02 fF, so
       ``pair_symmetry`` stands in ``signoff/pending``, and 0 fF of clock coupling.
   * - DR-30
     - high
     - The replica devices sat up to 80 um from the devices they copy.
     - The replica's fingers are placed inside the arrays of the devices they copy.
     - ``ocm_mismatch`` on the extracted core and the layout picture. The row still misses
       on the drawn core, 42.2 mV worst, because the nominal moved by about 27 mV at tt.
   * - DR-31
     - medium
     - Supply rails of 0.47 um fed from one side, no tap ring around the pair, dummies in
       rings of their own, and the fp riser over the pair.
     - Rails of at least 2 um fed from both ends, a substrate tap ring around the pair, and
       dummies inside each array's ring.
     - Layout picture and the ``symmetry`` rows.
   * - DR-32
     - medium
     - ph_sampler is common-centroid per half only.
     - Not covered here. ph_sampler is drawn again with the gain-two mode.
     - None yet.
   * - DR-33
     - medium
     - The raw offset's sigma was about 4.2 mV at ss_cold, worst 13.5 mV, against a span of
       14.76 mV.
     - The CMFB pair's smaller gm (DR-23) and the matched replica cut it. The trim bench
       prints the signed raw offset.
     - Project row ``offset_raw_sigma`` (sigma over the 20 trim samples, at most 3.2 mV,
       every corner). The results table shows the largest raw offset of all samples.
   * - DR-34
     - high
     - Under mismatch at ss_cold the held output grows HD2, worst -60.9 dBc at the
       specification's tone and -49.9 dBc near Nyquist.
     - Not covered here. It belongs to the work on THD over mismatch at the slow corner.
     - None yet. Row ``thd_mismatch`` runs at tt only.
   * - DR-35
     - low
     - DR-2's cross-check of the stability bench against a small step in a 2 us hold was
       never run.
     - Run with ``make step-check`` at tt and ss_cold and recorded in doc/step_check.md.
       The margin read from the overshoot lies 5.9 and 9.3 deg under ``pm_dm_deg``.
     - doc/step_check.md, outside CI.

Fifth reading
-------------

Read from the plan's second cut and gain-two mode, with cases worked by hand and in small
models. No circuit was simulated.

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 30 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-36
     - high
     - Every trim decision sees the held sample's noise as well as the comparator's, and
       strobes inside one hold share its frozen noise.
     - Not covered here. It belongs to the work on trim decisions under noise.
     - None yet.
   * - DR-37
     - high
     - Parking the idle Cf half of gain two at Vr would kick ph_cmfb's reference tap.
     - Not covered here. It belongs to the gain-two mode.
     - None yet.
   * - DR-38
     - high
     - Gain two has no settling budget once the feedback factor falls to 0.15.
     - Not covered here. It belongs to the gain-two mode.
     - None yet.
   * - DR-39
     - medium
     - A smaller CMFB gm and gain two both slow the CMFB loop.
     - DR-23 was met by widening the cascode first (20 to 40 um) and lengthening the CMFB
       device only to 2.5 um. The cascode runs in weak inversion, so its gm rose by only
       6 %, and the common-mode crossing of the stability bench fell from 3.8 to 2.7 MHz at
       tt (schematic). The gain-two budget is not covered here.
     - ``ugf_cm_mhz`` printed by the stability bench at every corner, row ``pm_cm``.
   * - DR-40
     - medium
     - Cls as one capacitor a side would make its halves half-size units.
     - Not covered here. ph_sampler is drawn again with the gain-two mode.
     - None yet.

Sixth reading
-------------

Read from the landed netlists and layout script, the extracted ph_amp of a clean-clone CI run,
and single runs outside CI on copies of that run's folders, with one extracted capacitor
deleted or one clock edge kept where named. The repair plan was then read again against the
same runs.

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 30 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-41
     - high
     - The ``p1`` trunk runs 0.8 um beside the trunk of the CMFB's switched plate for the
       cell's height (3.40 fF against a Cs of about 100 fF). Deleting it moves the nominal held
       common mode at tt from +25.4 to -17.4 mV.
     - Not covered here. It belongs to the work that takes the clock charge off the CMFB.
     - None yet.
   * - DR-42
     - high
     - The same charge costs headroom at ss_cold: fullscale, function and THD.
     - Not covered here, as DR-41.
     - None yet.
   * - DR-43
     - high
     - The common-mode loop sets the settling at ss_cold (held common mode 15 mV from its
       final value 200 ns into hold, settle 0.108 %).
     - Cc from 12 x 12 to 12 x 30 um, which raises the sense divider through Cc. The CMFB
       pair's gm ratio is unchanged.
     - ``settle``, ``fullscale`` and ``function`` at every corner (worst 0.0145 % at ss_hot,
       4.45 mV and 2.58 mV at ss_cold, extracted, CI).
   * - DR-44
     - high
     - The amp bench's hold rig found no operating point at tt on the extracted core (summing
       nodes at 0.436 V, outputs at 0.347 V), so ``pm_hold`` and ``cmfb_gm_ratio`` were not
       measured there, nor at fs_1v1_cold.
     - The hold rig takes the stability bench's DC definition (DR-2): 1 Gohm bridges carrying
       the DC that rebuilds each phase level, and the CMFB capacitor bridged with the replica
       difference. gmin is 1e-15 S and the tail and CMFB nodes start from guesses that hold at
       every corner. The failure was one of convergence, not of leakage.
     - ``pm_hold`` (ph_amp, five corners, 73.7 to 78.0 deg) and ``cmfb_gm_ratio`` (four
       corners, 0.298 to 0.303), both measured on the extracted ph_amp by ``signoff sim``.
       The bench also prints the common-mode crossing, 1.79 to 2.21 MHz.
   * - DR-45
     - medium
     - Twenty draws estimate the raw offset's sigma to about 16 %, and the extracted netlist
       draws other mismatch than the schematic from the same seed.
     - ``make offset-sensitivity`` predicts the raw offset's sigma at every corner from a
       threshold-sensitivity sum, with each device's share.
     - ``make offset-sensitivity`` (schematic): 2.73 mV predicted at tt, 2.77 at ss_cold,
       2.76 at ss_hot and 2.68 at ff_hot, the input pair 63 to 65 % of the variance. 200
       fixed-seed DC draws of the reset rig at tt gave 2.735 mV, and groups of 20 of the same
       draws ranged from 2.04 to 3.62 mV. The 2.7 mV sizing target is missed by up to
       0.07 mV and is left to the CMFB work.
   * - DR-46
     - medium
     - CI took 263 CPU-minutes (40 min 34 s on 8 cores), more than a 2-core machine finishes
       in 120 minutes.
     - Runs made cheaper before any sample was cut: the thd bench at reltol 5e-5 with
       trapezoidal integration, KLU and a 10 ns step ceiling in the cm, trim, startup and span
       benches, and the cm bench's mismatch runs 4 us long with each side extrapolated to its
       steady state. Each nominal figure at tt and ss_cold moved by less than a tenth of its
       margin or 2 % of its limit (CI budget, "Benches made cheaper"). The worst sample of
       ``thd_mismatch`` moved from -101.6 to -95.0 dBc, further than that, and is still met
       by 35 dB.
     - The CI log: ``tools/cpu_report.py`` prints each bench's CPU time from ngspice's own
       accounting, and the ``ci:`` line the whole run's wall and CPU time. Two clean-clone
       runs took 23 min 13 s and 126.5 CPU-minutes, then 23 min 47 s and 131.7, so the
       130 CPU-minute aim sits inside the spread from one run to the next.
   * - DR-47
     - medium
     - The drawn second cut moved met rows onto the pending list and left ``fault_circuit``
       unable to catch.
     - Not covered here. The rows return with the work that takes the clock charge off the
       CMFB. This change moves no met row onto the pending list.
     - The pending list at each landing.
   * - DR-48
     - low
     - The results table named the symmetry rows' netlists "schematic".
     - ``tools/results.py`` names a command bench's netlists from the cells it lists.
     - ``tests/test_results.py`` and the README's results table.
   * - DR-49
     - high
     - The stacked replicas' current ratio moves 1 to 4 % with the corner, so the schematic
       holds +13.0 mV at ss_cold and -3.5 mV at ff_hot.
     - Not covered here, as DR-41.
     - None yet.
   * - DR-50
     - high
     - How much of the clock charge lands depends on switch timing, so a coupling limit on one
       node still allows about 6 mV.
     - Not covered here, as DR-41.
     - None yet.
   * - DR-51
     - high
     - The common-mode loop crosses at 2.04 MHz at ss_cold and 1.80 MHz at ss_hot, where about
       3.2 MHz is needed.
     - In part. Cc of 12 x 30 um raises the crossing to 2.51 MHz at ss_cold and 2.63 MHz at tt
       (stability bench, extracted), short of 3.2 MHz. The CMFB pair's gm was not raised.
     - No crossing row. The amp and stability benches print the crossing at every corner.
   * - DR-52
     - high
     - A 10 mV window on the amp bench's operating point rejects the points that the stability
       bench's DC definition gives on the extracted core (+8 to +24 mV).
     - The amp bench takes the stability bench's rule: common modes within the ocm row's
       30 mV of their phase levels, each pair within 10 mV.
     - ``pm_hold`` and ``cmfb_gm_ratio`` at every corner of their configurations.
   * - DR-53
     - high
     - A 180 CPU-minute budget leaves about 20 for the later work, which adds about 170 at the
       old cost per run.
     - A cost a run and a bench set for this work and the two after it, priced at
       180.0 CPU-minutes with no margin; this landing at 126.5 and 131.7 CPU-minutes in two
       runs.
     - The CI budget's tables, and the CI log's per-bench lines.

Seventh reading
---------------

Read from runs of the cm bench with the column held at one level.

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 30 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-54
     - high
     - A column held at one level leaves the held common mode 42 mV above vdd/2 at ss_cold
       and 31 mV at tt, 1.1 V, 0 C, still rising at the end of ``p2``.
     - CMFB switches open across every clock edge, a late Cc window, a larger Cs, Vr
       re-centred.
     - ``ocm_steady``, ``ocm_steady_tt_1v1_cold`` and ``ocm_hold``, read across the window.

Eighth reading
--------------

Read from the cm bench at the crossings.

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 30 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-55
     - medium
     - At ff, 1.1 V, 70 C the held common mode sits 31 to 33 mV under vdd/2, because the
       0.28 V step into every hold settles with an 86 ns time constant.
     - Cc and Cs 12 x 30 um, Vr 0.2465 vdd.
     - ``ocm_hold_ff_1v1``, ``ocm_steady_ff_1v1``, ``make crossings``.

Ninth reading
-------------

Read from the settle bench with the inputs at the top of the input common-mode range.

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 30 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-56
     - high
     - At ss_cold, inputs on a 0.75 V common mode: 0.12 % left 200 ns into hold, as the C2
       switch on the higher X node drops the common-mode loop's current.
     - C2 switches 6 µm wide.
     - ``settle_vicm`` at every corner.
