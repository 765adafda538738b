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
       residue minus its mean.
     - bbpd bench rows bbpd_trim_below and bbpd_trim_above (at least 38 ps each way, every
       corner). Servo and LMS cases: pending (logic bench).
   * - 2
     - A 90 MHz band span on a 1.6 nH coil puts at least 374 fF of varactor on vtune, so a
       220 fF C2 gives up to 2.1 dB of peaking.
     - high
     - C2 is the whole vtune node. A 3 nH coil and 0.7 V of varactor range keep Kvco over that
       capacitance near 350 MHz/V per pF, and R1 and C1 follow from it.
     - vco bench figures cvt_lo_ff and cvt_hi_ff (both ends of the tune range) and the row
       filter_second_pole, which is missed at every corner (281 to 313) once the varactor
       wells' substrate junctions are counted, and is pending. The filter's derivation sits in
       lpf.spice. Bandwidth and peaking: pending (model).
   * - 3
     - Kvco follows the oscillation frequency, not the band, so a trim indexed by band raises
       the gain 12 to 25% at the fast corner.
     - medium
     - Pump trim follows the programmed ratio, and the pump current comes from an xhigh_po
       resistor of R1's kind.
     - bias bench (currents over corners) and the pump_match row. Bandwidth over bands:
       pending (model).
   * - 4
     - A 256-cycle race is exact to 12 MHz, so the search can end one band low and vtune rails
       before the target.
     - high
     - 32 bands, a final race against the neighbour, and at least 22 MHz of reach each side of
       vmid at every corner.
     - vco bench rows band_reach_below and band_reach_above (the latter pending at slow and
       fast). Target sweep with random start phase: pending (logic bench).
   * - 5
     - A stuck bang-bang output leaves lms_fail low, and a stopped divider clock leaves the
       band search waiting with no status.
     - medium
     - Sign-balance and gear checks on lms_fail, a handshake time-out on band_fail, and
       divider-domain resets released synchronously.
     - pending (logic bench and reset test).
   * - 6
     - The flop's decision on edge k reaches the logic one refck edge later, so pairing it with
       the current residue runs LMS the wrong way at 15.625.
     - high
     - q is retimed on the falling edge of refck inside bbpd, and dtc_lms pairs it with the
       delayed residue.
     - bbpd bench row bbpd_retimed. The pairing in dtc_lms and its planted fault: pending
       (logic).
   * - 7
     - 2 ps of INL stepping at a segment boundary plus 0.2% K error gives -39.8 dBc at 15.97.
     - medium
     - Every line budgeted at 1.4 ps after the closed loop, K error at most 0.1% and the INL's
       fundamental at most 1 ps.
     - dtc bench figures inl_ps and dnl_ps over 64 codes. Spur row: pending (model).
   * - 8
     - Ratios just off a simple fraction put a line near the closed-loop peak that a 0.01 grid
       misses.
     - high
     - The spur sweep adds p/q plus or minus a small offset for every denominator up to 8.
     - pending (model).
   * - 9
     - Two 2 us windows do not fit a 3 us run, and a 3 us transistor run costs about 27 minutes.
     - high
     - Two runs per corner, the phase step over about 2.3 us with lock_error_ps over its last
       20 cycles, and a decision on the fallback from the measured cost of a 100 ns run.
     - loop bench (settling run and check run, each with its CPU time and step count
       printed) and bench loopcost. The cost decision, the fallback at every corner, is
       recorded in the datasheet, section 5. Ratio step run: pending.
   * - 10
     - The kit's reset path gives 0.4 to 0.75 ns, which lengthens the pump's on-time and its
       noise.
     - medium
     - The reset pulse is measured and used, and the reset delay is kept just above the dead
       zone.
     - pfd bench figure reset_ps and row detector_no_dead_zone. The loop runs the same
       detector and pump. Pump noise and reference spur: pending (model, refspur bench).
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
     - The divider is to be drawn in Magic with DRC and LVS in a configuration of kind analog,
       and its extracted netlist used in the iq bench and in the loop.
     - pending (divider layout). Until then iq_spacing stays pending, and no schematic iq
       bench is run.
   * - 14
     - In the fallback run the behavioural oscillator and dividers draw nothing, so power_mw
       would leave out most of the IP.
     - medium
     - power_mw comes from the fallback's ten reference cycles with every block on
       transistors, started on the steady divider grid, not from the settling run.
     - loop bench, check run (rows power, check_divider_count and check_correction_sign).
       The logic's share from the flow's report: pending.
