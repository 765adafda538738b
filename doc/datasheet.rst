..
   ==============================================================================
   datasheet.rst  DESQO fractional-N clock synthesiser datasheet
   ==============================================================================

=====================================
DESQO fractional-N clock synthesiser
=====================================

1. Design
=========

DESQO makes four-phase 1.5625 GHz clocks for a block of 6.25 Gb/s quarter-rate receive lanes
from one 100 MHz reference, on SKY130 at 1.8 V. An LC oscillator at 3.05 to 3.20 GHz drives a
CML divide-by-2 whose four phases reach the lanes. The I phase also clocks a TSPC 15/16
prescaler. A first-order accumulator, clocked by the reference, sets the modulus each
reference cycle, and its residue, the known timing error of the divider edge, is cancelled by
a 10-bit switched-load DTC before the edge reaches the phase-frequency detector. The loop
therefore sees almost no fractional error. A bang-bang flop judges the same edge pair, and its
sign is meant to trim the DTC gain by LMS and to centre its own threshold on the lock point.

::

   refin > refbuf > refck +-------------------------> pfd > up/dn > cp > lpf > vtune > vco = coil
                          |                            ^ fb                           | outp/outn
                          +--> bbpd (trim) <-----------+                              v
                          |      | q                   |                           iqdiv > ck0 ck90 ck180 ck270
                          v      v                     |                              | ckpre
                       logic (accumulator) > code > dtc < divout < prescaler 15/16 <--+
                          +-- band, pump trim, hold, mc, bbpd trim -----------------^

This release closes the loop at every corner in the plan's fallback form, with the
accumulator acting through d_cosim: a 2.3 us settling run with the oscillator and dividers
behavioural and every other block on transistors, and ten reference cycles with every block
on transistors (section 5). The rest of the logic, the phase-domain model and the
drawn divider are not built yet; signoff/pending lists each of them.

2. Frequency plan
=================

The loop runs at the ratios below, all from the one reference.

=====================  ============================================================
Quantity               Value
=====================  ============================================================
Reference              100 MHz
Oscillator             3.05 to 3.20 GHz, 3.125 GHz at 6.25 Gb/s
Outputs                four phases at 1.525 to 1.60 GHz, 200 fF each
Ratio                  15 + frac, frac 0.25 to 0.97, or 16 held (integer mode)
Residue                up to one ckpre period (640 ps at 15.625)
DTC                    10 bits, 0.84 ps (fast) to 1.32 ps (slow) a step
=====================  ============================================================

3. Top level
============

analog/desqo.spice connects the blocks. Its ports are listed below. Logic inputs are
buffered by kit cells, as the logic's outputs would drive them.

=================================  =========  =====================================================
Port                               Direction  Function
=================================  =========  =====================================================
refin                              in         100 MHz reference
c0 .. c9                           in         DTC code, c9 the MSB
mc                                 in         prescaler modulus, 1 selects 16
b0 .. b4                           in         band code, a set bit adds capacitance
t0 .. t2                           in         pump trim, 14 to 30 uA at typical
o0 .. o5                           in         bang-bang flop clock-path trim
hold                               in         ties vtune and C1 to vmid
en                                 in         bias enable
ck0, ck90, ck180, ck270            out        quarter phases to the lanes
refck_logic, q_logic               out        reference clock and flop decision to the logic
vdd, vss                           supply     1.8 V and ground
=================================  =========  =====================================================

4. Blocks
=========

Each block is one hand-written subcircuit in analog/. The table gives its structure and its
main figure at the typical corner, from the block's own bench in the run of section 6
(schematic with estimated wire loads). The filter's zero and pole are computed from R1, C1
and the vtune-node capacitance that the vco bench measures, and the coil's figures come from
the .ac run in tests/test_coil.py.

==========  ================================================================  ===================================
Block       Structure                                                         Typical figure (bench)
==========  ================================================================  ===================================
refbuf      kit inv_4 and inv_16 from the 50 ohm reference                    27 ps rise, 79 ps delay (pfd)
pfd         two kit dfrtp_1 flops, and2_1 and inv_1 reset                     289 ps reset pulse (pfd)
cp          repeated 2/2 units with wide-swing cascodes, dump-node follower   1.34% worst mismatch (cp)
lpf         R1 118 kohm xhigh_po, C1 8.1 pF MIM, hold switches to vmid         zero 167 kHz, pole 4.5 MHz (computed)
vco         NMOS and PMOS lvt pairs, 1.53 mA tail, pfet varactors, 5-bit MIM  2.840 to 3.399 GHz (vco)
coil        3 nH pi model, Q 11 at 3.125 GHz                                  Q 10.99, 3.07 nH (test_coil)
iqdiv       two CML latches, AC-coupled clocks, per-phase converters          0.20 ps spacing, 17.9 mW (iqdiv)
prescaler   TSPC 4/3 core, asynchronous divide by 4, retiming flop            16 and 15 exact (prescaler)
dtc         falling ramp with 15 unary and 6 binary nfet load groups          1063 ps span, 1.04 ps step (dtc)
bbpd        StrongARM latch, NAND latch, kit flop on the falling edge         1.63 ps trim step (bbpd)
bias        OTA across a 90 kohm xhigh_po, mirrors for 100, 100 and 10 uA      100.6 uA ivco (bias)
==========  ================================================================  ===================================

The tank's temperature drift is cancelled by a second varactor pair whose well sits at the
tank common mode. With one band held, the oscillator moves by +5.6 to +6.0 MHz from -40 to
125 C over the supply range (vcodrift bench in the run of section 6), against about -17 MHz
without the pair in the bench's first runs.

5. Closed loop
==============

5.1 Loop bench
--------------

The loop bench (desqo/loop.py, bench loop) measures its own presets at the corner before it
closes the loop. An oscillator run, loaded as in the loop, finds the band whose frequency at
vmid is nearest 3.125 GHz and the vtune that puts it on target, from three vtune points
0.15 V apart, and a fourth run steps vtune by 50 mV at that point to read the varactors'
charge per volt. A DTC run driven through kit inverters and loaded by the detector and flop
gives K, fitted to the eight residues of 15.625 so that the codes the accumulator asks for
land on their delays. A further run gives the reference buffer's delay.

In every loop deck the accumulator runs in Icarus through d_cosim, and static controls come
through kit buffers. An alignment run with the reference held low finds the first divider
edge, and the reference grid is then placed on the divider's steady edges with a 100 ps
error, so that the reference lags. The accumulator's code pipeline leaves reset at divide by
16 for two cycles, which the grid allows for, so the first two edges see larger errors.

Section 5.2 sends every corner to the plan's fallback, which is two runs:

- The settling run lasts 2.3 us. The oscillator, coil, divide-by-2 and prescaler are their
  behavioural views (analog/behavioural/): the oscillator's frequency is the quadratic fitted
  to the three preset points, held to their 0.3 V window, with the measured vtune capacitance
  and the bias mirror diode as loads; a controlled digital oscillator integrates that
  frequency into the prescaler clock (within 0.1 ps for the 2 MHz moves of a settling loop in
  hand runs and tests/test_behavioural.py; it does not follow fast wide ramps), and a counter with a retiming flop divides it by 15 or
  16. The reference buffer, detector, pump, filter, bias, DTC and flop stay on transistors,
  with a maximum step of 50 ps. lock_error_ps is the peak-to-peak difference of the DTC output
  and refck edges over the last 20 complete reference cycles.
- The check run holds every block on transistors, with a 6.4 ps maximum step, for ten
  reference cycles from the same start and grid. Its divider must count the accumulator's 16,
  16, then 15 or 16 ckpre periods cycle by cycle (check_counts_ok), and with the reference
  late every cycle's down pulse must outlast its up pulse (check_sign_ok). power_mw is the
  mean supply power of the IP from its third reference edge to its end, outputs loaded with
  200 fF each.

5.2 Run cost and the fallback
-----------------------------

A 100 ns run of the whole loop on transistors (bench loopcost) was timed at each corner on
this machine, with trap, a 6.4 ps maximum step and one thread, on the loop deck of commit
c2716ec. The projection to 2.3 us decides which corners run the whole loop on transistors.

==========  =================  ===================  =========================
Corner      Points per 100 ns  CPU per 100 ns (s)   Projected 2.3 us (min)
==========  =================  ===================  =========================
typical     18,955             359.8                137.9
slow        17,428             345.8                132.5
fast        23,248             603.9                231.5
==========  =================  ===================  =========================

Every corner exceeds 30 minutes, so every corner takes the fallback. An earlier session had
timed the same runs at 49.9, 39.3 and 75.4 s with about as many points, and ran typical and
slow whole; on this machine that typical run met its time-out in CI (failures, section 4.5).
Section 6 gives what the fallback's runs cost in the sign-off run: 25 to 34 CPU minutes a
corner, presets included.

6. Results
==========

The table below gives every row that was measured, at each corner, from one run of
.ci/run on a clean clone of commit 8729766 (`signoff run signoff/desqo.toml`). All figures are
ngspice runs of the schematic with estimated wire loads and junction areas; none is from an
extracted layout or the model. The lock rows come from the fallback's settling run, whose
oscillator, coil and dividers are behavioural views fitted at the corner; the power and check
rows come from its ten reference cycles with every block on transistors.

===================================  ===================  ==========  ==========  ==========  =========
Row                                  Limit                Typical     Slow        Fast        Bench
===================================  ===================  ==========  ==========  ==========  =========
vco_low_edge (GHz)                   at most 3.05         2.839       2.709       2.971       vco
vco_high_edge (GHz)                  at least 3.20        3.399       3.292       3.498       vco
vco_band_overlap (%)                 at least 30          194         98          237         vco
dtc_range (ps)                       at least 720         1063        1349        860         dtc
lock_typical, lock_corners (ps)      at most 40           2.23        3.41        3.58        loop
power (mW)                           at most 50           21.7        (18.1)      (26.5)      loop
check_divider_count                  at least 1           1           1           1           loop
check_correction_sign                at least 1           1           1           1           loop
band_reach_below (MHz)               at least 22          31.6        29.5        31.1        vco
band_reach_above (MHz)               at least 22          22.6        12.2        21.6        vco
filter_second_pole (MHz/V/pF)        at least 350         313         299         281         vco
band_reach_after_warming (MHz)       at least 0           9.59                                vcodrift
... nominal, 1.80 V (MHz)            at least 0           11.0                                vcodrift
... high, 1.89 V (MHz)               at least 0           11.3                                vcodrift
... tie, 1.71 V (MHz)                at least 0           1.59                                vcodrift
pump_match (%)                       at most 5            1.34        1.55        1.25        cp
detector_no_dead_zone                0.9 to 1.1           1.040       1.033       1.053       pfd
bbpd_trim_below (ps)                 at least 38          52.4        57.2        44.6        bbpd
bbpd_trim_above (ps)                 at least 38          50.3        54.4        43.0        bbpd
bbpd_decisions, bbpd_retimed         at least 1           1, 1        1, 1        1, 1        bbpd
prescaler_sixteen                    15.99 to 16.01       16.000      16.001      16.000      prescaler
prescaler_fifteen                    14.99 to 15.01       15.000      14.999      15.000      prescaler
divider_ratio                        1.99 to 2.01         2.000       2.000       2.000       iqdiv
divider_spacing (ps)                 at most 3            0.20        0.31        0.09        iqdiv
bias_start (V)                       at most 1.71         1.09        0.96        1.19        bias
===================================  ===================  ==========  ==========  ==========  =========

The power row holds at typical alone; the bracketed figures are not judged. In the settling
runs the first edge after the accumulator's two reset cycles lay 78, 82 and 75 ps from the
steady grid at typical, slow and fast, the error came within 10 ps of its final value after
480, 180 and 670 ns, and the static error was -15.5, -18.8 and -10.2 ps (the DTC output
early). In the check runs each cycle's down pulse outlasted its up pulse by 91, 61 and 120 ps
on average from the third cycle on, for the 100 ps that the reference lags, and the divider
counted 16 16 15 16 15 16 16 15 16 16 at every corner.

Run cost in the same run, CPU seconds, presets with both alignment runs, settling run, check
run: typical 653, 709 and 331 (28 minutes); slow 641, 624 and 258 (25 minutes); fast 784,
720 and 511 (34 minutes). In the sign-off run of the next commit, with the same decks and the
same figures, the settling and check runs took about 40% more CPU time (typical 982 and 470,
fast 1025 for the settling run) and the corners 37, 35 and 43 minutes in all, so this
machine's speed varies by that much. The fast
corner, and every corner in the slower run, is over the plan's 30 minutes a corner for the
loop bench; the bench's time-out is 100 minutes.

The rows band_reach_above and filter_second_pole are missed where shown, and stand in
signoff/pending with their reasons.

.. figure:: img/lock_typical.png

   Time error of the DTC output against refck and the cycle mean of vtune after the 100 ps
   phase step, from the loop bench's settling run at typical in the same run (behavioural
   oscillator and dividers, every other block the schematic). The first two cycles, at -580
   and -331 ps, are the accumulator's reset cycles and lie off the scale.

.. figure:: img/bands_typical.png

   Frequency of each band at vmid, from the oscillator preset run of the same loop bench at
   typical (schematic). The band search aims at the band nearest 3.125 GHz.

Both plots are drawn by desqo/plots.py (make plots) from the files that the loop bench
leaves in its run folder.

7. Open items
=============

signoff/pending lists every row that is not met yet, with its reason, and every part of the
specification that is not built yet. doc/design_review.rst maps each review finding to the
test or run that covers it.
