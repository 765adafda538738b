..
   ==============================================================================
   design_review.rst  Review findings of the plan and what covers them
   ==============================================================================

======================
DESQO design review
======================

The plan was reviewed before design by reading and hand calculation, and then read a second
time against the specification. Each row below gives the failing case that was found, its
severity, the fix taken, and the test or run that covers it. A cover marked pending names the
part that will bring it, and stands in signoff/pending until then.

1. Findings
===========

The table lists every finding in the order it was raised.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With 5% pump mismatch and the kit flops' reset pulse the DTC output sits 20 to 38 ps
       from refck, so the bang-bang flop gives one sign almost every cycle, lock is never
       declared in integer mode and sign-sign LMS stalls.
     - high
     - A 6-bit delay trim in the flop's clock path, stepped by the offset servo, and LMS on the
       residue minus its mean, advanced by the loop's phase near an integer ratio.
     - bbpd bench rows bbpd_trim_below and bbpd_trim_above (at least 38 ps each way, every
       corner). Servo and LMS cases with +5% and -5% pump mismatch,
       the measured reset pulse and a 20 ps flop offset at 15.625, 15.97 and 16: logic bench.
   * - 2
     - A 90 MHz band span on a 1.6 nH coil puts at least 374 fF of varactor on vtune, so a
       220 fF C2 gives up to 2.1 dB of peaking.
     - high
     - C2 is the whole vtune node. A 3 nH coil and 0.7 V of varactor range keep Kvco over that
       capacitance near 350 MHz/V per pF, and R1 and C1 follow from it.
     - vco bench figures cvt_lo_ff and cvt_hi_ff (both ends of the tune range) and the row
       filter_second_pole, met at typical and slow and missed at fast (303), which stands in
       signoff/pending. The filter's derivation sits in
       lpf.spice. Bandwidth and peaking: model bench rows loop_bandwidth
       and loop_peaking at every corner.
   * - 3
     - Kvco follows the oscillation frequency, not the band, so a trim indexed by band raises
       the gain 12 to 25% at the fast corner.
     - medium
     - The pump current comes from an xhigh_po resistor of R1's kind. A trim that followed the
       ratio was built first, but the ratio moves the mean Kvco of the lock points by only 1 to
       5%, against 8 to 10% a trim code, while the lock vtune inside a band moves it by up to
       two times at slow and fast. The pump runs at trim 6 at every ratio and corner, which
       meets bandwidth and peaking everywhere (failures, note 9.10).
     - bias bench (currents over corners) and the pump_match row. Bandwidth over bands: model
       bench row loop_bandwidth, over the bands that ratios 15.25 to 15.97 pick.
   * - 4
     - A 256-cycle race is exact to 12 MHz, so the search can end one band low and vtune rails
       before the target.
     - high
     - 32 bands, a final 512-cycle race of the kept band against its neighbour, the modulus
       held at 16 during the races, at least 22 MHz of reach each side of vmid at every
       corner, and a step of one band toward a railed vtune after the loop closes, at most
       twice.
     - vco bench rows band_reach_below and band_reach_above, met at every corner. The final
       race and the search run in the logic bench with the detector held in reset, so the pump
       cannot move vtune during a race. Target sweep from 3.05 to 3.20 GHz in 1 MHz steps with
       random start phase on each corner's curves, and bands set past their reach: logic
       bench. Band grid moved in 1 MHz steps against 3.125 and 3.172 GHz: make unit.
   * - 5
     - A stuck bang-bang output leaves lms_fail low, and a stopped divider clock leaves the
       band search waiting with no status.
     - medium
     - Sign-balance and gear checks on lms_fail, a handshake time-out on band_fail, and
       divider-domain resets released synchronously.
     - logic bench cases with the flop output stuck at 0 and at 1 and the divider clock
       stopped, and the Icarus reset test with the divider clock still and running (row
       logic_reset).
   * - 6
     - The flop's decision on edge k reaches the logic one refck edge later, so pairing it with
       the current residue runs LMS the wrong way at 15.625.
     - high
     - q is retimed on the falling edge of refck inside bbpd, and dtc_lms pairs it with the
       delayed residue.
     - bbpd bench row bbpd_retimed. The pairing in dtc_lms: logic bench LMS cases with K preset
       30% above and below at 15.30, 15.625 and 15.97, and the fault lms_pairing_shifted.
   * - 7
     - 2 ps of INL stepping at a segment boundary plus 0.2% K error gives -39.8 dBc at 15.97.
     - medium
     - Every line budgeted at 1.4 ps after the closed loop, K error at most 0.1% and the INL's
       fundamental at most 1 ps.
     - dtc bench figures inl_ps and dnl_ps over 64 codes. Spur row: model bench row
       fractional_spur with each corner's INL, and tests/test_model_spur.py (a 2 ps INL
       harmonic at the peak reads about -39 dBc).
   * - 8
     - Ratios just off a simple fraction put a line near the closed-loop peak that a 0.01 grid
       misses.
     - high
     - The spur sweep adds p/q plus or minus a small offset for every denominator up to 8.
     - model bench row fractional_spur, and tests/test_model_spur.py (2% K error at 15.5015
       reads -38.8 dBc or worse).
   * - 9
     - Two 2 us windows do not fit a 3 us run, and a 3 us transistor run costs about 27 minutes.
     - high
     - Two runs per corner, the phase step over about 2.3 us with lock_error_ps over its last
       20 cycles, and a decision on the fallback from the measured cost of a 100 ns run.
     - loop bench (settling run and check run, each with its CPU time and step count
       printed) and bench loopcost. The cost decision, the fallback at every corner, is
       recorded in the datasheet, section 5. The ratio-step run now runs beside
       the phase-step run (rows phase_step_agreement and frequency_step_agreement).
   * - 10
     - The kit's reset path gives 0.4 to 0.75 ns, which lengthens the pump's on-time and its
       noise.
     - medium
     - The reset pulse is measured and used, and the reset delay is kept just above the dead
       zone.
     - pfd bench figure reset_ps and row detector_no_dead_zone. The loop runs the same
       detector and pump. Pump noise: model bench row jitter. Reference spur:
       refspur bench row reference_spur.
   * - 11
     - The residue at 15.625 is 640 ps, not 625 ps.
     - low
     - Corrected in the plan.
     - loop bench, which takes the ckpre period as 640 ps when it fits K.

2. Second reading
=================

The plan was read once more against the specification. The cases below held.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - A band chosen at -40 C with 22 MHz of reach can run out of tuning range when the part
       warms to 125 C, because the varactor's curve moves with temperature and every bench
       holds its temperature fixed.
     - high
     - A second varactor pair with its well at the tank common mode cancels most of the drift
       (from about -17 MHz to within +6 MHz).
     - vcodrift bench rows band_reach_after_warming at 1.71, 1.80 and 1.89 V, and the row for a
       tied race that keeps a band 17 MHz off, all met at typical.
   * - 13
     - The I/Q row would be met on the schematic, because the plan draws and extracts no
       divider and the loop runs the schematic divider.
     - high
     - The divider and its buffers are drawn in Magic by layout/iqdiv.tcl from the kit's
       device generators, with DRC and LVS in signoff/iqdiv.toml (kind analog). The divider's
       layout key in signoff/desqo.toml makes every bench that holds it simulate the
       extracted netlist, and its loads are split into units that the kit can draw (review
       of the calibration repairs, R8).
     - signoff/iqdiv.toml: DRC in the kit's KLayout deck and in Magic's full rules, LVS, the
       extraction, rows iq_spacing_drawn, divider_ratio, divider_spacing and
       divider_ckpre_duty at every corner, and the layout faults iqdiv_cross_via_missing
       (caught by LVS) and ckpre_pulldown_narrow (caught by divider_ckpre_duty). In the
       .ci/run of 0a81207 it read SIGNOFF PASS: 0.152, 0.210 and 0.142 ps at typical, slow
       and fast, 12,433 um2 and 1363 fF of wiring. In signoff/desqo.toml the iq bench rows
       iq_spacing (20 samples at slow, 3.54 ps against 6, 2.70 on the schematic) and
       divider_spacing_mismatch, and the vco, vcodrift, model, spur and loop benches, all
       run the extracted divider; the loop's lock and power rows stayed met (37.6 mW). The
       plan's 3 ps row is missed there and stands in signoff/pending (failures, note 6.13;
       datasheet, section 4.1).
   * - 14
     - In the fallback run the behavioural oscillator and dividers draw nothing, so power_mw
       would leave out most of the IP.
     - medium
     - power_mw comes from the fallback's ten reference cycles with every block on
       transistors, started on the steady divider grid, not from the settling run.
     - loop bench, check run (rows power, check_divider_count and check_correction_sign).
       The logic's share from the flow's report: pending.

3. Review of the first loop
===========================

The first loop, with every block on transistors and locking at three corners in the
fallback form, was read again against its netlists, benches and one sign-off run. The table
gives each finding with the test or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - A band kept by a tied race at 125 C needs 17 MHz above vmid, and the oscillator had 12.6
       to 14.8 MHz there, so vtune would rail.
     - high
     - vmid follows the varactor curve through a pnp leg in the bias block, with a lower tail
       and one shared varactor well.
     - vcodrift rows band_reach_hot and band_reach_cold (at least 17 MHz, both race
       directions, with and without drift, the smaller judged) and band_reach_after_cooling,
       at typical. band_reach_above is met at every corner.
   * - L2
     - The check run's sign test compared pulse widths only, so a dead pump or an open filter
       passed.
     - medium
     - From the third cycle the error must also fall back from its largest value, or the cycle
       mean of vtune must move the right way. The widths are read from the pump's output
       switch windows.
     - loop bench row check_correction_sign. A hand run with the pump's output cut fails it;
       that run is not part of CI.
   * - L3
     - The detector's complements trailed at reset, so the loop held -15.5 to -18.8 ps of
       static error while the pfd bench, fed with sharper edges, read +6.7 ps.
     - medium
     - Both pump sides are switched alike inside nested output and dump windows, and the pfd
       bench takes fb from the DTC.
     - pfd bench rows at every corner, loop bench row flop_reach_at_lock (static error plus
       flop offset within the flop's trim reach), and the fault pfd_up_lines_swapped.
   * - L4
     - The divider's spacing row ran without mismatch, and mismatch runs at slow read up to
       5.6 ps against the plan's 3 ps.
     - medium
     - Faster latches (2.8 mA tails, 260 ohm loads of twice the area), 40 um clock pairs with
       266 fF coupling and a 5 kohm rebias, and larger converters and first buffers. The
       divider draws about 10 mW more at typical and loads the tank with 83 fF a side.
     - iqmismatch bench row divider_spacing_mismatch, 20 fixed-seed samples at slow, 0.45 to
       2.61 ps on the schematic in a bench run of the reworked divider, timed once the clock
       coupling has settled (478 CPU seconds).
   * - L5
     - The vco bench lacked the top level's tank wire and the cell repeated the divider wire.
     - low
     - The cell's divider wire is gone, and the vco bench carries the divider, the prescaler
       and the top level's wires.
     - vco bench. The loop's preset and the bench lock band 11 within 4 mV of each other at
       typical (0.810 and 0.814 V in the sign-off run of 5ecde67).
   * - L6
     - With only the solver changed, the loop took another path at one divider edge, one c7
       step early.
     - medium
     - The logic changes code and mc on refck, where fb lands in lock, so after a ratio step
       at fast they changed up to 1.34 ns into a ramp. Kit latches at the top level now hold
       them from the DTC's input edge to its output edge.
     - loop bench row code_settling (smallest margin over the held c0 to c9 and mc lines and
       every DTC plate, at least 4 ns), in the check, phase-step and ratio-step runs.
   * - L7
     - ngspice lowercases the d_cosim path, so a clone under a folder with capitals failed.
     - medium
     - The .vvp file is named relative to the run folder.
     - tests/test_cosim.py, a run from a folder with capitals.
   * - L8
     - 100 ns of the whole loop costs 300 to 600 CPU seconds, and the dtc, bbpd, vco and
       vcodrift benches ran 5 to 16 CPU minutes a corner.
     - high
     - The loop bench's three runs go side by side after presets found by bisection, and the
       block benches were shortened. The 100 ns cost run left the sign-off configuration
       (make loop-cost). The model bench runs its block runs three beside the oscillator's,
       after it ran past 20 minutes at fast in one sign-off run.
     - loop bench, which prints each run's CPU seconds. The every-code DTC sweep and the
       crossing corners are make targets with recorded results (sweeps/).
   * - L9
     - make test stopped on a fresh machine at a missing pytest.
     - medium
     - make builds its own environment from requirements.txt and installs missing Debian
       tools before it uses them, and .ci/run calls make test.
     - .ci/run on a clean clone with an empty HOME.

4. Review of the calibrated loop
================================

The loop with its control logic, its phase-domain model, the reference-spur bench and the
ratio-step run was read again against its netlists, the model and its bench, the logic, the
loop bench's step comparison, the crossing records and one sign-off run's logs. The table
gives each finding that this release mends with the test or run that now covers it. Two
cases of C7 (pump trims 2 and 3 at 15.97 on the typical set) still miss and are listed in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The step comparison's model came from the loop bench's own presets, so Kvco and the
       vtune capacitance were equal on both sides by construction, and the phase-step model
       was scaled to the measured deviation at the first edge. Rescored on recorded runs,
       models with Kvco x0.7 and x1.4, R1 x0.6 and C2 x3 read 17 to 19% and passed the 20%
       rows.
     - high
     - The comparison's model is built by desqo.modelbench.comparison_loop, which runs the
       model bench's own block measurements at the loop bench's corner (band sweep, the lock
       band's tuning grid, filter, pump and oscillator capacitance). A step figure is the
       largest of the whole-window error against the step's size (100 ps; for the ratio
       step, the model's final ramp) and the differences of the natural frequency and
       damping fitted to both responses, with no rescaling. The fallback's fitted Kvco is
       held against the model's at the lock vtune (row fallback_oscillator_gain, 10%
       either way).
     - Rows phase_step_agreement, frequency_step_agreement and fallback_oscillator_gain at
       three corners (loop bench; 9.3, 5.3 and 4.7%, 5.8, 7.5 and 4.7%, and +1.7, +9.2 and
       -3.9% at typical, slow and fast in the sign-off run of 4db1f24). tests/test_loop.py
       rescores the typical runs recorded in
       tests/cases/steps_typical.csv: as measured 4.9% and 5.1%; Kvco x0.7 23.5% and 34.5%,
       x1.4 21.9% and 39.6%, R1 x0.6 66.2% and 73.6%, C2 x3 52.0% and 22.4% (phase and
       ratio step). The fallback's Kvco read +10.13% at slow before the oscillator change
       of C5 and +9.16% after it (failures, note 4.12).
   * - C2
     - Near an integer ratio LMS ended with K far off (34.7% high at slow at 15.9999) and
       lms_done set, because done followed a count of updates; the planted pairing fault at
       15.25 also ended with lms_done set.
     - high
     - Before lms_done, K is held 1/128 above and then below its value for 512 updates each,
       and the flop's signs must point back by a net 128 in each hold; a failed probe raises
       lms_fail and status bit 11. LMS serves words from 0x0700 to 0xF8FF (15.25 to 15.97
       within the oscillator's range); for a word nearer an integer it does not run, K is
       kept, lms_done stays low and status bit 10 is set (datasheet, section 5).
     - Logic bench: 15.2501 calibrated within 0.1% with lms_done, and 15.98, 15.99, 15.995 and
       15.9999 locked with bit 10 set, lms_done low and K kept, at each corner's set (15
       cases, all passed in the run of this change). On a patched copy with the pairing fault,
       the start cases at 15.25 and 15.625 at every corner's set failed with lms_fail (6 of
       6), and those at 15.97 passed. rtl/tb/dtc_lms_tb.sv (make unit): signs that alternate whatever the
       residue hold K 5% off, and the probe raises unconverged and never done; with
       informative signs K ends within 0.1% and done is set.
   * - C3
     - lock_us read 33.0 us at every corner, because lock followed the wake, the search, a
       600-cycle settle and four 256-cycle windows. Its test (exact counts and 25 to 75% of
       each flop sign in the last two windows) bounded no phase error, so a loop settling
       slowly without slipping read the same.
     - high
     - Lock needs 384 decisions with no flop run of 64 equal signs (128 for words LMS does
       not serve and integer mode), the servo's trim within 3 codes in every 128 decisions
       on served words, the servo settled and two exact windows. The settle state ends once
       the loop is within the flop's swing, at most after 800 cycles. Loss of lock is on a
       count alone, as before (datasheet, section 5, with the bound and its reasons).
     - rtl/tb/lock_detect_tb.sv (make unit): runs of 63 lock and runs of 64 never do on a
       served word, 100 and 128 for other words, a trim walking a step every 24 decisions
       holds lock back, and a count off by one drops it. Logic bench of 022bb4c:
       start_15.625_pump_quarter locks at 32.64 and 31.21 us at typical and fast against
       32.14 and 29.95 us at full pump, and is checked to come later there. At slow, where
       the full pump's overdamped tail settles 1.0 us later than the quarter pump's, it
       locks at 31.11 against 31.19 us and is not compared. Every lock came within 29.22 to
       36.82 us. Of 572 cases one failed, lms_trim2_15.97_typical (K -0.115% over the last
       10 us, the typical set's bias of failures, notes 11.14 and 11.16), which is now a
       listed miss. The model bench's lock run (model/lockrun.py, tests/test_lockrun.py) is
       made at 15.625, 15.25, 15.97 and 15.3334 and prints lock, the first time of K within
       0.1% and lms_done for each; lock_time and lms_settling judge the latest. On
       tests/cases/model_slow.toml it read lock 31.18 to 32.67 us and LMS settling 140.01 us (model/lockrun.py with the logic of 12d4c2c).
   * - C4
     - A ratio write of more than a band while locked went through two one-band retunes and
       ended in band_fail.
     - medium
     - A frac or mode write that moves the race target by more than 10/256 of a ratio
       (7.8 MHz) restarts the sequence from the band search with the bias on and K kept
       (datasheet, section 5).
     - Logic bench: 15.97 to 15.25, 16 to 15.25 and 15.25 to 15.97 with no restart written,
       each locked again within 40 us of the write (passed in the run of this change).
   * - C5
     - make crossings recorded band_reach_above at 16.9 MHz at slow_rc_low, below the 17 MHz
       that a tied race needs (finding L1), and filter_second_pole at 338 and 315 MHz/V per
       pF at crossings; none was listed.
     - medium
     - The oscillator's tail went from 14 to 13 units (1.26 mA at typical) and its PMOS pair
       from 48 to 56 um, which lifts the tank common mode about 50 mV and moves the
       varactors' inversion above the tuning range (failures, note 5.12). Each crossing miss
       that remains is a row of signoff/pending.
     - make crossings of e1aafab (sweeps/crossings.txt, schematic, 35 CPU minutes):
       band_reach_above reads 23.4 MHz at slow_rc_low and is met at every crossing. The one
       miss, filter_second_pole at fast_rc_high (305 MHz/V per pF against 350), is listed as
       crossing_vco_fast_rc_high_filter_second_pole, beside the row's own miss at fast.
   * - C6
     - The prescaler bench drove a 50% clock, while the divider's ckpre is high for 57 to
       71% over the crossings and 75% in the slow, cold margin pass.
     - medium
     - The iqdiv bench prints ckpre's largest duty over its three drives (row
       divider_ckpre_duty, at most 77%), and the prescaler bench has a pass at 1.75 GHz
       with ck high for 80%, which leaves 3 points for mismatch (failures, note 6.11). That
       pass drives ck from its own source rather than from the divider.
     - Rows prescaler_sixteen_at_duty, prescaler_fifteen_at_duty and divider_ckpre_duty at
       three corners; the crossings of e1aafab meet them at slow_cold and fast_hot. The
       fault ckpre_pulldown_narrow (ckpre's pull-down at 1 um) reads 86.0% and is caught
       by divider_ckpre_duty.
   * - C7
     - The residue lead of LMS was one table from the typical set at 15.5 and pump trim 6,
       while each corner's own loop wanted entries up to 8 steps (11 degrees) apart at
       trim 6 and 19 steps at trim 0, and lms_trim3_15.97_typical ended 0.101% low.
     - medium
     - dtc_lms reads the lead from one 32-entry table per pump trim code, selected by the
       trim in force. Each entry is the mean phase of (1 - H) over the three corner sets at
       the ratio that has the bin's step, and desqo/leadtable.py writes and checks all eight
       tables (datasheet, section 5). On the refreshed sets the corners lie within 2.5 steps
       of each other over the bins that LMS reads.
     - tests/test_leadtable.py: the logic's tables match the generator's at every trim
       within one step, a changed, swapped, garbled or missing entry or set fails, and at
       15.97 the lead at trim 6 lies within 15 to 35 degrees and trim 0's is 0.35 to 0.65
       of trim 7's. rtl/tb/dtc_lms_tb.sv (make unit) checks the lead at 15.97 at every
       trim and the pairing at trims 0 and 6. Logic bench of 458c5cd: the LMS trim cases at
       15.97 end within 0.027% at slow and fast and 0.094% at typical, and those at 15.25
       within 0.051%, but lms_trim3_15.97_typical reads -0.115% and stays a listed miss
       (failures, note 11.14). The whole bench ran 569 cases with that one miss (908 CPU s).
       After the lock detector of C3, trim 2 there read -0.115% as well and is listed too
       (note 11.16).
   * - C8
     - One .ci/run on a loaded machine took 126 minutes and failed at the model and loop
       benches' time-outs; the faults group took 47 minutes, since the fault on
       loop_bandwidth reruns the whole model bench at every corner.
     - medium
     - The model bench runs every ngspice job through one slot a core, started by priority, the
       oscillator chain first and the runs that need no oscillator figure at once (failures,
       note 9.14). The loop bench's settling runs start once the oscillator and DTC presets
       are in, its DTC gain run takes a 5 ps step (note 4.11), and its presets run side by
       side (note 4.13). The tests run on every core. Every ngspice run of the command
       benches takes one of eight machine-wide run slots, the loop bench's ahead of the
       others (desqo/spice.py, tests/test_slots.py; datasheet, section 8.2). The loop, model
       and spur benches' decks hold each of the drawn divider's devices as one device with
       a multiplier in place of its extracted fingers (failures, note 4.17). Not done: the settling runs keep
       their 50 ps step and the kit models' own evaluation, since 100 and 200 ps moved
       the DTC's edges by 9.1 and 4.0 ps (note 4.11) and bypass doubled the ratio-step
       figure at fast (note 4.13), and the model-row fault still reruns
       the model bench at three corners: with the pump slip, jitter at slow, the one model
       row held at a single corner, read 1.09 ps against 2 (make bench at slow on a patched
       copy of 994f142), and a second slip (every pump unit at 0.5/0.5 um) 1.15 ps; no other
       model row is held at a single corner, so the fault stays on loop_bandwidth.
     - The whole .ci/run's wall and CPU minutes in the datasheet, section 8.2: 76.2 minutes
       and 524.5 CPU minutes for 4db1f24, and 83.9 and 572.0 for 520baef, whose loop presets
       are split, over the 60 aimed at and the 75 held to; 59.7 and 425.1 for 3b528cf, with
       the run slots, and 68.5 and 470.9 for c71d7ca (documents only), each on a clean clone
       on an otherwise quiet machine (failures, note 4.13). With the extracted divider in
       every bench that holds it, 90.8 and 595.6 for 0a81207 and 103.8 and 692.8 for 80a2677
       on a slower machine, and 94.1 and 720.3 for aca0214, with the divider's fingers merged
       in the command benches, on a slower one still, over the 75: ci_time stands in
       signoff/pending (failures, notes 6.15 and 4.17).
   * - C9
     - The divider draws most of the power, and the layout will raise its load.
     - note
     - No redesign here. The datasheet gives power by block at three corners from the block
       benches and the check run, so that the layout can give the extracted divider's power
       beside the schematic's.
     - Datasheet, section 8.1: power by block at three corners from the sign-off run of
       0a81207, the divider's from its extracted layout (34.0 of 37.6 mW at typical, against
       32.9 of 36.5 mW on the schematic with estimated wire loads in the run of 4db1f24).
   * - C10
     - Kvco was interpolated between segment middles of a five-point curve, and segment
       slopes differed from the model's by up to 37% where the curve bends; the model's
       vtune capacitance was the oscillator's alone.
     - medium
     - The model bench walks every band that a lock point uses on a 30 mV grid from vmid, to
       two points past its lowest and highest lock point, each point started at the band's
       own tank common mode, and Kvco is the slope of the cubic through the four grid points
       about the lock vtune (failures, note 9.12). The vtune node holds the pump, R1 and
       hold-switch junctions and the wire (24.8 to 26.3 fF). The bench prints the lowest and
       highest Kvco with their ratio and band, and the worst bandwidth and peaking points.
     - Rows loop_bandwidth and loop_peaking at three corners (model bench). tests/
       test_model_params.py: a known cubic's slope, a bend on the 30 mV grid within 2%,
       twice the tuning twice the gain, a short grid's lock point, and garbled grids fail.
       The fault cp_reference_row_doubled moves loop_bandwidth to 0.83 MHz at slow.
   * - C11
     - The jitter estimate left out the divide-by-2 and the output buffers, which follow the
       feedback tap and are not shaped by the loop.
     - note
     - Their edge jitter is estimated from .noise at the bias points of the latch, converter,
       square-up, predriver and driver stages, and added to the sum and the phase-noise plot
       as its own unshaped source (86 fs an edge at slow, 47 fs at fast).
     - Row jitter and the stretch row at slow (model bench): 1.00 ps, 0.50 ps left to the
       1.5 ps stretch, in the sign-off run of 4db1f24. tests/test_model_noise.py: the
       source is white at the output edges and not shaped, and a missing or garbled figure
       fails.
   * - C12
     - Documents said the DTC code needs 4 ns before its input edge; a plate switching in the
       ramp's reset moves the edge.
     - note
     - Withdrawn in netlists and datasheet.
     - Datasheet, section 7.1: code_settling read 5.58 ns at slow.
   * - C13
     - The top level gave desqo_ctrl no divider clock, so its band search would end in
       band_fail.
     - high
     - divout leaves through a kit buf_2 as divck_logic.
     - tests/test_ports.py; prescaler and loop benches with the logic's 27 fF load.
