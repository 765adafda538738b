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

The loop closes at every corner in the plan's fallback form, with the accumulator acting
through d_cosim (section 7). The control logic, desqo_ctrl, searches the band, centres the
flop, trims the DTC gain by LMS and declares lock (section 5). A phase-domain model fed by
block runs at each corner gives the bandwidth, peaking, jitter and spur rows, and closes
around the logic for lock time and LMS settling (section 6). The divider is not drawn yet,
and signoff/pending lists that and every row not met.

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
main figure at the typical corner, from the block's own bench in single-corner runs of
this release
(schematic with estimated wire loads). The filter's zero and pole are computed from R1, C1
and the vtune-node capacitance that the vco bench measures, and the coil's figures come from
the .ac run in tests/test_coil.py.

==========  ================================================================  ===================================
Block       Structure                                                         Typical figure (bench)
==========  ================================================================  ===================================
refbuf      kit inv_4 and inv_16 from the 50 ohm reference                    27 ps rise, 79 ps delay (pfd)
pfd         two kit dfrtp_1 flops, and2_1 and nor2_1 reset held by hold        368 ps output overlap (model)
cp          repeated 2/2 units with wide-swing cascodes, dump-node follower   1.34% worst mismatch (cp)
lpf         R1 94.1 kohm xhigh_po, C1 10.15 pF MIM, hold switches to vmid      zero 167 kHz, pole 5.4 MHz (computed)
vco         NMOS and PMOS lvt pairs, 1.35 mA tail, pfet varactors, 5-bit MIM  2.834 to 3.416 GHz (vco)
coil        3 nH pi model, Q 11 at 3.125 GHz                                  Q 10.99, 3.07 nH (test_coil)
iqdiv       two CML latches, AC-coupled clocks, per-phase converters          0.20 ps spacing (iqdiv)
prescaler   TSPC 4/3 core, asynchronous divide by 4, retiming flop            16 and 15 exact (prescaler)
dtc         falling ramp with 15 unary and 6 binary nfet load groups          1063 ps span, 1.04 ps step (dtc)
bbpd        StrongARM latch, NAND latch, kit flop on the falling edge         1.63 ps trim step (bbpd)
bias        OTA across a 90 kohm xhigh_po, mirrors, vmid with a pnp leg        100.6 uA ivco (bias)
==========  ================================================================  ===================================

The tank's temperature drift is cancelled by a second varactor pair whose well sits at the
tank common mode, and vmid follows the varactor curve through a pnp leg in the bias block.
With one band held, the oscillator moves by +8.2 to +8.5 MHz from -40 to 125 C over the
supply range (vcodrift bench at typical, schematic), against about -17 MHz without the pair
in the bench's first runs.

5. Logic
========

desqo_ctrl (rtl/) is clocked by refck and synthesised for sky130_fd_sc_hd. From reset it
waits 64 cycles, searches the band with vtune held at vmid and the detector held in reset,
releases the loop, centres the flop with the offset servo, declares lock after four
256-cycle windows with equal reference and divider counts, and then runs sign-sign LMS on
K in four gears (steps of 256, 32, 8 and 2 K words) before it tracks. The band search is a
5-bit bisection of 256-cycle races counted on the divider clock through a two-flop
synchroniser and handshake, followed by one race against the neighbouring band. The flop's
decision on an edge is paired with that edge's residue two refck edges later, and the sign
of the residue minus its mean is the residue's top bit. lms_fail rises on K saturating, on
a flop sign balance outside 25 to 75%, or on gears unfinished 20,000 cycles after the start,
and band_fail on a handshake unanswered for two race lengths.

The registers are listed below. Reads follow reg_addr without a clock.

=======  ================  =====  ========================================================
Address  Register          Reset  Function
=======  ================  =====  ========================================================
0        control           0x5    bit 0 start, bit 1 integer mode, bit 2 LMS enable, bit 3 band override
1        frac              40960  ratio = 15 + frac / 65536
2        band              16     band used with band override
3        K                 40960  DTC gain, 6 fraction bits; reads the live value
4        pump trim base    3      pump trim = base, plus one where the ratio is below 15.625
5        flop trim         32     start of the offset servo; reads the live value
6        status            -      lock, lms_done, lms_fail, band_fail, state (bits 7:4), gear (9:8)
7        hold code         512    DTC code in integer mode
=======  ================  =====  ========================================================

The logic bench (desqo/logicbench.py, bench logic) runs desqo_ctrl in Icarus under cocotb,
closed around the model's event-driven loop on a parameter set for each corner typed into
tests/cases/ from block bench runs. Its cases are the starts at 15.25, 15.625, 15.97 and
16, ratio and mode changes, a flop output stuck at 0 and at 1, a stopped divider, pump
mismatch of +5% and -5% with a 20 ps flop offset, a sweep of targets from 3.05 to 3.20 GHz
in 1 MHz steps with random start phase at each corner, and K preset 30% above and below. A
case passes when lock comes within 40 us and the DTC gain, judged as the slope of the DTC
delays at the codes the logic gives over 10 us windows, ends within 0.1% of the ckpre
period. The bench also runs the Icarus reset test (make reset-test), which counts outputs
that are unknown with the divider clock still and running.

6. Model
========

The phase-domain model (model/) is described in doc/model.rst. The model bench
(desqo/modelbench.py, bench model) measures the blocks at its corner on transistors: band
frequencies and tuning curves of the bands that ratios 15.25 to 15.97 use, the vtune-node
capacitance, pump currents at every trim code, the detector's output overlap with the DTC's
own edge at fb, DTC step and INL over the codes in use, the flop's threshold and trim step,
block noise by .noise, and the oscillator's impulse sensitivity from 24 charge kicks in one
transient. It then prints the bandwidth (lowest and highest over the ratios), the worst
peaking, the jitter estimate, the worst fractional spur with 0.1% K error, and lock time and
LMS settling from the logic closed around the event-driven loop at that corner. Jitter and
phase noise are estimates built from simulated sensitivities and device noise, because
transient runs carry no device noise.

.. figure:: img/phase_noise_slow.png

   Phase noise at the 1.5625 GHz output by source, an estimate from the model on the slow
   parameter set in tests/cases/model_slow.toml (block figures typed in from schematic runs,
   noise inputs assumed as the file states), drawn by model/plots.py (make model-plots).

.. figure:: img/tuning_slow.png

   Kvco over vtune for each band used at the slow corner, from the same parameter set and
   generator.

7. Closed loop
==============

7.1 Loop bench
--------------

The loop bench (desqo/loop.py, bench loop) measures its own presets at the corner before it
closes the loop, in three threads. The band nearest 3.125 GHz at vmid is found by bisection
of the monotonic band curve in one oscillator deck, loaded as in the loop, and tuning points
and a 50 mV vtune step give the lock vtune, Kvco and the varactors' charge per volt. A DTC
run gives K, fitted to the residues of 15.625. Further runs give the reference buffer's
delay, the pump current over vtune, R1, C1 and the rest of the vtune node from an AC fit,
and the flop's threshold at trim codes 0, 32 and 63.

In every loop deck the accumulator runs in Icarus through d_cosim, and static controls come
through kit buffers. An alignment run with the reference held low finds the first divider
edge, and the reference grid is then placed on the divider's steady edges with a 100 ps
error, so that the reference lags. The accumulator's code pipeline leaves reset at divide by
16 for two cycles, which the grid allows for, so the first two edges see larger errors.

Section 7.2 sends every corner to the plan's fallback. Its three runs go side by side:

- The settling run lasts 2.3 us. The oscillator, coil, divide-by-2 and prescaler are their
  behavioural views (analog/behavioural/): the oscillator's frequency is the quadratic fitted
  to the three preset points, held to their 0.3 V window, with the measured vtune capacitance
  and the bias mirror diode as loads; a controlled digital oscillator integrates that
  frequency into the prescaler clock (within 0.1 ps for the 2 MHz moves of a settling loop in
  hand runs and tests/test_behavioural.py; it does not follow fast wide ramps), and a counter with a retiming flop divides it by 15 or
  16. The reference buffer, detector, pump, filter, bias, DTC and flop stay on transistors,
  with a maximum step of 50 ps. lock_error_ps is the peak-to-peak difference of the DTC output
  and refck edges over the last 20 complete reference cycles.
- The ratio-step run has the same views, starts on the steady grid at 15.625, and takes a
  step of frac from 40960 to 41984 (1/64) at 0.1 us through a select input of the
  co-simulated accumulator, with a 2 us window.
- The check run holds every block on transistors, with a 6.4 ps maximum step, for ten
  reference cycles from the same start and grid. Its divider must count the accumulator's 16,
  16, then 15 or 16 ckpre periods cycle by cycle (check_counts_ok). With the reference late,
  from the third cycle on every down output window must outlast its up window, and the error
  must fall back 5% from its largest value or vtune's last cycle mean end 0.5 mV below its
  start (check_sign_ok). power_mw is the mean supply power of the IP from its third reference
  edge to its end, outputs loaded with 200 fF each.

A step error is the largest difference over the run's window between the transistor and
model time errors at each reference edge, as a share of the largest magnitude of the model's
answer to the step. The transistor error is the DTC output minus refck, taken from the lock
point (the phase-step run's static error over its last 20 cycles). The model's answer comes
from model.transfer.step_response on a loop built from the bench's own presets at that
corner. In the phase-step run the model's step is sized to the deviation that the
transistors show at the third edge, the first on the steady grid, and the window runs to the
end of the run. In the ratio-step run the model answers the start as a phase step and adds
the 1/64 ratio step from the last reference edge on the old grid.

The bench also prints flop_margin_ps, the flop's trim reach left after the static error and
the flop's offset at mid code (row flop_reach_at_lock), and code_margin_ns, the smallest
time from a code, mc or DTC plate change to the next DTC input edge (row code_settling).

7.2 Run cost and the fallback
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

Every corner exceeds 30 minutes, so every corner takes the fallback. In this release
`make loop-cost` at typical took 305 CPU seconds for 100 ns (18,960 points), a projected
117 minutes for 2.3 us, so the decision stands. The cost run is no longer part of the
sign-off configuration.

8. Results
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

9. Open items
=============

signoff/pending lists every row that is not met yet, with its reason, and every part of the
specification that is not built yet. doc/design_review.rst maps each review finding to the
test or run that covers it.
