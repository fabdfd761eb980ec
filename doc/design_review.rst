Plan review
===========

The plan of PROBIQ was reviewed before any circuit existed, by reading and hand calculation only. Each case
below was shown by working a concrete example through the plan, and the plan was changed for it. The last
column names the bench, row or test that now covers the case. Figures quoted from the review are hand
estimates; the measured ones are in the datasheet and in the sign-off report.

.. list-table::
   :header-rows: 1
   :widths: 5 38 10 27 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - 180 MHz at slow_hot (3.0 V, wcs capacitors) needs about 1.3 times the typical transconductance at
       0.7 of the typical mobility. With velocity saturation that takes vdd1 of 2.8 to 3.2 V, above the
       2.8 V that a 200 mV dropout leaves.
     - blocks edge_high
     - Signal inverters made wider and centred at vdd1 = 1.9 V for 150 MHz at typical. Pass device sized
       for 100 mV dropout. vset1 reaches down to 1.45 V and vset2 to 1.25 V for 120 MHz at fast_cold.
     - edge bench (edge_low, edge_high) at every corner. The crossing runs outside CI run each block's
       shortest bench, which for the filter is not the edge bench, so they do not cover these rows.
   * - R2
     - The vdd2 trim offset moves with vset1, while the 40 dB window is only about +-10 mV of vdd2. A
       held offset makes the edge against vset1 peak near 150 MHz, so 180 MHz is never reached, and at
       fast_cold it undamps biquad_hq.
     - blocks edge_high, edge_low
     - vset2 is trimmed afresh at every vset1 that any bench uses, for the flattest passband.
     - ``probiq.filter.Filter.trim``, used by every tuned bench. The edge bench prints the ripple at both
       ends of the range.
   * - R3
     - A bisection for 150 MHz on that peaked curve could run away, and the last trim moved the edge
       with nothing measuring it again, so every tuned row could be taken far from 150 MHz unseen.
     - risks every tuned row
     - A secant search on vset1 with a fresh trim at every step, which stops only when a freshly trimmed
       edge is within 0.2 % of its target and fails after a fixed count of steps.
     - ``tests/test_tuning.py`` on a known curve with a peak. Every tuned bench prints the edge it reached.
   * - R4
     - One vdd2 serves eight cells, and mismatch of the common-mode inverters spreads each cell's net
       conductance over about the whole 40 dB window. A DC-gain bench that trims one cell and reads the
       same cell always passes.
     - blocks dc_gain_mismatch, and hides it
     - The gm_gain bench holds eight cells on common rails and reports the worst one at a single shared
       trim. Common-mode inverters use 0.8 um channels for matching, and their gate capacitance is
       counted in the node capacitances.
     - gm_gain bench, rows dc_gain and dc_gain_mismatch (10 samples).
   * - R5
     - Both rails move the edge, so the 2 % wake tolerance is a few millivolts on each. A Vdd2 regulator
       copied from Vdd1 at an eighth of the load lags and overshoots, and a vdd2 well below its trim
       undamps biquad_hq.
     - blocks wake
     - The Vdd2 regulator is scaled to its own load and settles first. The wake bench measures the edge
       sensitivity to each rail at the tuned point and times the combined edge error.
     - wake bench, rows wake, vdd2_phase_margin, vdd2_gain_margin.
   * - R6
     - At 3 CPU minutes a bench, a full sign-off run (five corners, mismatch samples, the fault at every
       corner) exceeds the 120 minute CI limit on two cores.
     - risks every landing
     - Trims evaluate a grid of vset2 values in one ngspice run, and the fault aims at the stability bench.
       The first budget, 2.5 CPU minutes for a transient bench and 0.6 for the others, did not hold: in the
       CI run of commit 9c19ea9 gm_gain took up to 74.8 s and stability up to 70.3 s. The budget is now 150 s
       for a transient bench and 90 s for the others, with the whole CI run under 20 minutes on 8 cores.
     - CPU time of every bench at every corner, printed by the bench as cpu_s and tabled in the README from
       the CI run that made it.
   * - R7
     - At g = 3 mS the output noise at fast_hot sits within 10 % of the 400 uVrms limit.
     - margin
     - g raised to 3.5 mS with the capacitors scaled to match.
     - noise bench at every corner.
   * - S1
     - The filter's vset2 is the flattest passband, which corrects Q including excess phase and need not
       null the cells' mean output conductance. A gain bench that finds its own vset2 can pass at a
       different trim from the filter's, so ripple and DC gain could both pass at two vset2 values while
       the filter has only one.
     - hides dc_gain
     - The gm_gain bench uses the vset2 that the filter's own passband trim found, at the same corner and
       tuning, with each cell held at the DC voltages of its place in the filter.
     - gm_gain bench.
   * - S2
     - Wake-up was timed at one tuning, but the inverter current more than doubles from 120 to 180 MHz and
       the regulator must correct a larger error at either end of the range.
     - risks wake
     - The wake bench runs at 120, 150 and 180 MHz, each retrimmed, and reports the longest time.
     - wake bench, row wake.

Review of the first corner run
------------------------------

The first landing was reviewed on a fresh clone. Cases V1 to V5 were measured with the project's own benches,
and V6 to V9 come from a reading of the plan changes, so their numbers were estimates. The figures in the fix
column are from the schematic unless they say extracted, and name their runs.

.. list-table::
   :header-rows: 1
   :widths: 5 38 10 27 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - ngspice hands out mismatch draws in expansion order. The gain deck held its cells after the rails while
       the filter expanded vcm_ref first, so the gain row read other cells than the ones that the filter
       trimmed (typical sample 5 moved from 38.3 to 40.6 dB with one vcm_ref added ahead of the cells).
     - hides dc_gain_mismatch
     - probiq expands its biquads first, and the gain deck expands the biquads' cells and capacitors in the
       filter's order, read from the netlist. The bench checks that the cells' DC currents add up to zero on
       every node of the filter, which only the filter's own draws give (0.0003 uA at most in the 10 typical
       samples of the gm_gain run at commit adbc2a9, against 20 to 37 uA in samples 1 and 2 of a scratch copy
       with one draw shifted). A biquad that is not built of gm_cell instances,
       such as an extracted layout, can't be mirrored, and the bench prints how many cells carry the filter's
       draws.
     - gm_gain (figure cells_with_filter_draws, and the current check in every run), rows dc_gain and
       dc_gain_mismatch.
   * - V2
     - Every wake overshot both rails by about 0.5 V, vdd2 ran up to 1.7 V ahead of vdd1 at fast_cold, and the
       wake ended only when that had settled (87 to 118 ns).
     - margin on wake, blocks wake_stretch
     - A latched comparator ends each start amplifier near its set point, a switched Miller capacitor lets the
       start current set the ramp rate whatever the load, and vdd2 ramps slower than vdd1. In the wake runs of
       the wake circuits (commit 1b51d00, every corner) each rail overshoots by 44 mV at most (vdd1, slow_cold,
       180 MHz). Two cases stay open in the design failure notes, vdd2 riding on vdd1 and vdd1 overshooting when
       vdd2 arrives late. In the CI run of commit 7e0730b, with biquad_hq extracted, the worst overshoot is
       35.8 mV and the stretch row is still missed at three corners.
     - wake, which prints each rail's peak overshoot for every wake, and wake_stretch.
   * - V3
     - After a full wake and 20 ns with en low, the rails were only part discharged and the wake took 146 ns at
       typical and 164 ns at slow_cold.
     - risks wake
     - Covered together with V6. The wake bench runs one transient per tuning, a wake from full discharge and
       then wakes after short off times, and wake_ns is the worst of them. Runs with 10, 20, 30 and 50 ns off
       at 150 MHz (wake bench at commit 1b51d00, every corner) showed the wake time growing with the off time, and 30 ns as the slowest gap at 120 and
       180 MHz, so the bench keeps 10 and 50 ns at 150 MHz and 30 ns at the others. A wake from full discharge
       is the slowest at every corner and tuning.
     - wake at every corner.
   * - V4
     - HD3 was read at the 150 MHz tuning only, while the inverters are least linear at the lowest overdrive
       (-57.6 dBc at 120 MHz and fast_cold against -62.7 dBc at 150 MHz).
     - margin
     - The hd3 bench tunes to 120, 150 and 180 MHz and reports the worst. At typical the 120 MHz tuning is the
       worst (-61.7 dBc against -66.5 and -70.1 dBc, hd3 run on commit adbc2a9 with biquad_hq on its
       schematic), and in the CI run of commit 7e0730b the worst is -59.5 dBc at 120 MHz and fast_cold.
     - hd3 and hd3_stretch at every corner.
   * - V5
     - No bench passed through the turn-off that a gated lane makes after every burst.
     - coverage
     - The disabled bench starts enabled, drops en, prints the time until the supply current is under 5 uA
       (turn_off_ns), and takes disabled_ua after it in the same transient. The discharge device was widened
       because the first run at fast_hot needed 274 ns. The CI run of commit 7e0730b gives 217 ns.
     - disabled_current at fast_hot, with turn_off_ns printed.
   * - V6
     - The one-shot's delay node recharged through 36 kOhm while en was low, so a gap under about 21 ns gave
       no start pulse at all.
     - risks wake (V3)
     - A PMOS resets the delay node within about 1 ns of en falling. The start amplifier ends on the rail
       reaching its set point, and the one-shot, now about 80 to 125 ns over the five corners (the start decks
       of the wake rework), is only a time-out.
     - wake with off times of 10, 30 and 50 ns, and bias_startup.
   * - V7
     - Centring the mean net conductance alone was estimated to pass all ten samples with a probability of
       about 0.56, and 1.9 times the matching area does not fit C1 of biquad_lq or C2 of biquad_hq.
     - blocks dc_gain_mismatch
     - Both sections were 1 to 2.5 % short of the Q that the passband trim wants where the cells' net
       conductance is zero, so the trim left the mean at -0.34 % of g. The capacitor ratios were reset
       (biquad_hq unit from 0.125 to 0.154 pF, biquad_lq to 0.63 and 4.70 pF), which centres the typical mean
       near +0.06 % of g with the common-mode inverters and the impedance level unchanged. All ten typical
       samples then held 41.2 to 48.3 dB with biquad_hq on its schematic (gm_gain run at commit adbc2a9), but
       with biquad_hq extracted one sample misses (39.01 dB in the CI run of commit 7e0730b), because the mean of each sample still moves with its Q errors. The feedthrough
       capacitors move the mean only about 0.005 % of g per fF, and more matching area overloads C2 (a third
       attempt). The row stays pending with that figure.
     - dc_gain_mismatch (10 samples), dc_gain at every corner. The design failure notes record all three attempts.
       The model's 100-sample record (`make records`, runs of commit 69acb58) puts 1 sample of 100 below 40 dB,
       with MIM mismatch left out.
   * - V8
     - gm_cell carried four cparasitic wire loads, so the flattened schematic of biquad_hq held sixteen ideal
       elements, which LVS can't match.
     - blocks lvs
     - gm_cell and biquad_hq hold devices only. The cells' wire loads sit in biquad_lq, one per net, and
       biquad_hq takes its wiring from the extraction.
     - lvs of biquad_hq in signoff/biquad_hq.toml.
   * - V9
     - hq_hd3 can't see a C2 error, a model fault patched into biquad_hq would reach no row once the extraction
       replaces it, and a device added to a support block reshuffled every cell's draws because the support
       blocks expanded first.
     - risks dc_gain rows and the model fault
     - The project's own rows hq_peak_shift (2 %) and hq_peaking_shift (0.15 dB) hold the extracted block's
       peak against the schematic's at the same set points. hq_block takes its rails from rail_pair. probiq
       expands its biquads first. The model fault patches biquad_lq, which stays schematic: its damping cell's
       negative input is left on the section's input. The filter still tunes to 150 MHz at every corner, and
       model_edge reads 12.7 to 15.1 % (`signoff run signoff/probiq.toml --only faults` at commit 05cfec0).
     - hq_peak_shift and hq_peaking_shift at every corner, the current check of the gain bench, and the model
       fault against model_edge.

Review of the drawn design
--------------------------

The landing with biquad_hq drawn and extracted was reviewed on a fresh clone of its CI run, by reading that run's
wake, edge and operating-point records, the netlists, the model, the documents and the tests. The figures in the
fix column name their runs, and are from the transistors with biquad_hq extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 38 10 27 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - Every wake pulled both rails below ground for 6 to 28 ns after en, through the Miller capacitor while the
       discharge switch had let go and the pass device was not yet on (-155.3 mV on vdd1 and -134.4 mV on vdd2
       at slow_cold, wake bench of commit b945d3f on the circuits of 9de4ee0).
     - reliability
     - Each rail is clamped to vssa while en is low and on each wake until its pass device conducts (480 um on
       vdd1, 240 um on vdd2). The Miller plate stays parked at vdda, because a plate parked at the pass device's
       threshold dragged the gate down after short gaps. The lowest rail is now -9.4 to -14.6 mV over the five corners (wake bench on the circuits of commit 9ce5d2c).
     - wake, which prints each rail's lowest value from en rising until the next rise, and the project's row
       rail_dip (at least -20 mV) at every corner.
   * - W2
     - vdd2 lagged vdd1 by up to 1.27 V during the start, the cross-coupled inverters won, and the differential
       output with no input reached 1322 mV at slow_cold and 180 MHz and settled within 10 mV only 112 ns after
       en, while the wake figure read only the rails and the common mode (same run as W1).
     - the filter is not working when the wake row says it is
     - wake_ns is the latest of the edge, the common mode and the differential output settling within 10 mV of
       its operating point. Both rails ramp at the same rate from their own set points, and the differential
       peak is now 1.5 to 3.3 mV, inside the 10 mV band at every corner (same runs).
     - wake (figures wake_diff_* and diff_peak_mv), and the unit tests with records whose common mode or
       differential output settles last.
   * - W3
     - At slow_hot the 180 MHz tuning needed vset1 = 2.53 V, where the 1000 um pass device was near triode and
       the vdd1 loop's unity gain fell to 4.1 MHz, and edge_high was counted at 2.75 V with vdd1 8.9 mV low through
       a 20 mV tolerance.
     - margin on edge_high and wake; a false datasheet line
     - The vdd1 pass device is 2500 um with 22 pF of compensation and four amplifier slices, and keeps 65.4 dB
       and 9.7 MHz at 2.54 V and slow_hot. A rail counts as regulated only while its loop has at least 30 dB at
       1 kHz and gain at 5 MHz. The highest regulated vset1 is 2.70 V at typical, 2.70 V at slow_cold, 2.65 V at
       slow_hot (191.8 MHz there), 2.75 V at fast_cold and 2.55 V at fast_hot, so no corner regulates up to 2.9 V
       (edge bench, CI run of commit eecc533).
     - edge (vset1_high_v and the loop gains there), and the stability bench's third load at the top of the
       regulated range at every corner.
   * - W4
     - The worst wake, 173.6 ns at slow_hot and 180 MHz, was the start loop creeping below its target through a
       PMOS-only switch until the one-shot timed out.
     - blocks wake_stretch
     - Three recorded attempts (design failure notes): a transmission gate for the start switch, a comparator
       trip closer to vset (dropped), and a slower error amplifier tail at the start with wider start pairs. The
       worst wake is now 91.5 ns (slow_hot, 180 MHz), 49.8 to 91.5 ns over the five corners (same runs as W1), and wake_stretch is met.
     - wake and wake_stretch at every corner.
   * - W5
     - A supply that comes up, or dips, with en already high starts the rails from whatever state the ramp left
       the start circuits in, because every start circuit was cleared only while en was low. A slow ramp as such
       is harmless, since the error amplifiers track it. The hazard is a start that runs into a supply that is not
       yet good or is dropping (P1, P2, PR2 to PR4 below).
     - start-up from a real supply
     - An internal enable, en and supply-good, clears every start circuit, the error amplifiers and bias_gen
       until a static supply detector with hysteresis reads a good supply (below).
     - the startup bench with 20 ns, 100 ns and 1 us supply ramps, and the power-up bench.
   * - W6
     - dc_gain_mismatch is missed in one sample, because the passband trim places the cells' mean conductance.
     - the one binding row missed
     - Not repaired here. The master that sets vdd2 from the filter's own cells takes it over (architecture,
       Master and on-chip tuning).
     - dc_gain_mismatch, pending with its figure.
   * - W7
     - The model took each cell's conductance at 1 MHz only, about half of its steady +0.3 % edge error, and in
       the model fault's run the trim stopped at vset2 = vset1 with nothing saying so.
     - model margin; a silent bound
     - The model takes the real parts of the cell's Y parameters over the band, and its edge error went from
       0.293 to 0.112 % at typical (model bench, commit 1377ef0). A trim that ends on a bound says so, and the
       model bench prints trim_at_bound.
     - model_edge, and the project's row model_trim_bound (at most 0) at every corner. The fault's run judges
       model_edge alone.
   * - W8
     - The design failure notes quoted trim offsets and the compensation fault's phase margin that their run did
       not give, R6 pointed to CPU times in the datasheet against a bound that gm_gain and stability exceeded, and
       R1 said the crossings covered the edge rows.
     - honesty of the record
     - Each figure now names its run and commit, and R1 and R6 say what covers them.
     - the documents, read at the next review.
   * - W9
     - The worst-pick tests of the datasheet and the tuning put the worst value at the same place in both orders,
       the wake test settled the common mode at once, and the CPU-time test could not fail.
     - tests that could not catch what they guard
     - The worst value sits in a middle sample that moves with the order, for a min row and a max row. The wake
       tests settle the common mode or the differential output last. The CPU-time test counts a child that
       burns 0.3 s of CPU.
     - the unit tests.
   * - W10
     - probiq/records.py imported model/ while model/ imports probiq/.
     - structure
     - The long records moved to model/records.py.
     - a unit test that fails if a module of probiq/ imports model/ or benches/.

Review of the repaired rails
----------------------------

The landing with the rails repaired was reviewed on a fresh clone of its CI run (commit 8e46b1a) by reading the
start circuits and running whole-filter transients with the supply, en and the set points ramping. Cases P1 and
P2 came from those runs, PR1 to PR5 from a reading of the power-up plan. The power-up and brown-out benches
(schematic with biquad_hq extracted, supply behind 1 ohm, en tied to it through 50 ohm, set points held at the
180 MHz tuning unless a line says otherwise) were first run on the circuits of commit 8e46b1a, with en read as the
internal enable, to see each case fail.

.. list-table::
   :header-rows: 1
   :widths: 5 38 10 27 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A 20 ns supply ramp with en tied to it: with no en-low phase the Miller plates stay near 0 V, and vdd2 peaked
       0.67 V over its final value at typical and 150 MHz. The power-up bench on the circuits of 8e46b1a gave vdd2
       +487 mV at typical and +101 mV at fast_cold on the 20 ns ramp, and +900 and +1034 mV with the set points
       ramping with the supply at 150 MHz.
     - the regulation sequence is skipped on a plain power-up
     - An internal enable, en and supply-good, where en acted before: the one-shot, the latch clears, the Miller
       park, the gate return, the clamp logic, the error amplifiers and bias_gen. Supply-good comes from
       supply_monitor, a detector that reads the supply alone. It is open while the supply moves: on ramps from
       0 V the detector's comparator starts in its good state and enable rises at 1.0 to 2.2 V (design failure
       notes, Power-up with en tied high). In the CI run of commit eecc533 the power-up peak is still 383.8 mV
       (fast_cold) and 276.3 mV at typical.
     - powerup_rail_peak and powerup_enable_rises at every corner (pending while open).
   * - P2
     - The start latches, cleared only by en low, fall into "done" during a 20 or 100 ns ramp, and the rails come
       up on the error amplifiers alone: vdd1 +50 to +55 mV at fast_cold (20 ns) and typical (100 ns). The bench on
       the circuits of 8e46b1a gave vdd1 +73 mV at fast_cold (20 ns) and vdd2 +107 mV at typical (100 ns).
     - two start-ups of the same part
     - The same internal enable holds every latch clear until the supply is good.
     - powerup_rail_peak, and powerup_mismatch_rail_peak in 5 samples of the 100 ns ramp (93.1 to 140.9 mV in
       the CI run of eecc533, pending).
   * - PR1
     - A power-up row that times settling alone passes P1 and P2, which settle within 110 ns of the supply
       reaching 95 % while the rails peak up to +1.07 V.
     - the row could not see its fault
     - Every power-up, brown-out and wake record holds each rail's peak over its final value (at most 50 mV) and
       its lowest value (at least -20 mV) beside the settling time. On the circuits of 8e46b1a the peak row failed
       where P1 and P2 were found, while its settling row passed (94.5 ns at typical, 101.0 ns at fast_cold).
     - powerup_rail_peak, brownout_rail_peak, wake_rail_peak and the rail_dip rows.
   * - PR2
     - With the set points held, a start while the supply can't yet carry vset1 leaves the regulator in dropout with
       its gate at the floor, and the rail follows the supply as it rises further: +257 and +265 mV at slow_hot with
       a 1 us ramp.
     - overshoot on every slow power-up at the top of the range
     - A floor on each pass gate after the start, from a copy of the pass device against a reference from nbias,
       so the gate can't be driven far past the load. A supply-good that also waits for vset1 plus the dropout would
       need about 50 mV of accuracy at slow_hot's top of the range, so it was not taken. The floor took the 5 us ramp
       at slow_hot from +100 to +12 mV (exploration decks with a detector stand-in).
     - powerup_rail_peak with the 1 us and 5 us ramps at every corner.
   * - PR3
     - A detector with no hysteresis drops the enable as the start's current droops the supply through its source
       resistance, and the start repeats.
     - repeated starts
     - DC hysteresis of 179 to 243 mV, both thresholds below 3.0 V at every corner and sample (supply_trip). The
       detector has one state from 3.0 to 3.6 V, and the operating point is shown unique block by block.
     - supply_trip_rise, supply_trip_rise_mismatch, supply_hysteresis, supply_trip_fall, the op_unique rows, and
       powerup_enable_rises (exactly one rise per power-up).
   * - PR4
     - Brown-out: a dip just above the trip leaves the regulators in dropout, one below it clamps a rail whose pass
       device is on, and a deep short dip leaves the latches with no drive.
     - restarts in an unknown state
     - The floor and the detector above. A dip that stays above the falling trip still overshoots on its return at
       the slow corners, because a fixed floor sits too far from the load actually carried (design failure notes).
       The clamp's crowbar on a dip below the trip is 5.5 to 9.9 mA, so the clamp was left as it is. In the CI run
       of eecc533 the brown-out peak is 64.5 mV at typical and 144.9 mV at slow_hot, and no dip, not even to
       0.5 V, drops the enable.
     - the brownout bench at typical and slow_hot: brownout, brownout_rail_peak, brownout_rail_dip,
       brownout_enable_rises (at most one restart a dip) and brownout_deep_reset (a dip to 0.5 V restarts once).
   * - PR5
     - A dip during a calibration step collapses the rails under the master with cal unchanged.
     - wrong trim after a dip
     - probiq has a ready output, the internal enable with both rails' start finished (each start latch set, or
       the one-shot timed out). The master that comes next holds its short while ready is low.
     - powerup_ready_rises (exactly one rise of ready per power-up), and the master bench once it lands.

