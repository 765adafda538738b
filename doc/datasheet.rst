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

This release closes the whole loop on transistors at the typical corner, with the
accumulator acting through d_cosim. The rest of the logic, the phase-domain model and the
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
vmid is nearest 3.125 GHz and the vtune that puts it on target. A DTC run driven through kit
inverters and loaded by the detector and flop gives K, fitted to the eight residues of 15.625
so that the codes the accumulator asks for land on their delays. A third run gives the
reference buffer's delay.

The loop deck holds every block on transistors, the accumulator in Icarus through d_cosim,
and static controls through kit buffers. An alignment run with the reference held low finds
the first divider edge, and the reference grid is then placed on the divider's steady edges
with a 100 ps error, so that the reference lags. The accumulator's code pipeline leaves reset
at divide by 16 for two cycles, which the grid allows for, so the first two edges see larger
errors. The run lasts 2.3 us. lock_error_ps is the peak-to-peak difference of the DTC output
and refck edges over the last 20 complete reference cycles, and power_mw is the mean supply
power of the IP over the same cycles, outputs loaded with 200 fF each.

5.2 Run cost and the fallback
-----------------------------

A 100 ns run of the whole loop on transistors (bench loopcost) was timed once at each corner
on this machine, with trap, a 6.4 ps maximum step and one thread. The projection to 2.3 us
decides which corners run the whole loop on transistors. The presets add about 3 minutes.

==========  =================  ===================  =========================
Corner      Points per 100 ns  CPU per 100 ns (s)   Projected 2.3 us (min)
==========  =================  ===================  =========================
typical     19,393             49.9                 19.1
slow        17,614             39.3                 15.1
fast        23,195             75.4                 28.9
==========  =================  ===================  =========================

In the sign-off run of section 6 the 2.3 us runs took 872 s of CPU for 435,670 points at
typical and 753 s for 400,684 points at slow. Typical and slow run the whole loop on
transistors. At fast the run and its presets exceed
30 minutes, so the plan's fallback applies there, a settling run with a behavioural
oscillator and dividers fitted to their benches and ten reference cycles on transistors
alone. The fallback runs are not built yet, so lock at the fast corner stays pending.

6. Results
==========

The table below gives every row that was measured, at each corner, from one run of
.ci/run on a clean clone of commit e5d3189 (`signoff run signoff/desqo.toml`). All figures are
ngspice runs of the schematic with estimated wire loads and junction areas; none is from an
extracted layout or the model.

===================================  ===================  ==========  ==========  ==========  =========
Row                                  Limit                Typical     Slow        Fast        Bench
===================================  ===================  ==========  ==========  ==========  =========
vco_low_edge (GHz)                   at most 3.05         2.839       2.709       2.971       vco
vco_high_edge (GHz)                  at least 3.20        3.399       3.292       3.498       vco
vco_band_overlap (%)                 at least 30          194         98          237         vco
dtc_range (ps)                       at least 720         1063        1349        860         dtc
lock_typical, lock_corners (ps)      at most 40           1.48        2.05        not run     loop
power (mW)                           at most 50           21.7                                loop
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

The loop bench at typical started 114 ps from its steady grid after the accumulator's two
reset cycles, came within 10 ps of its final error after 310 ns, and ended with a static
error of -10.4 ps (the DTC output early). At slow the figures were -97 ps, 300 ns and
-7.6 ps. The rows band_reach_above and filter_second_pole are missed where shown, and stand
in signoff/pending with their reasons.

.. figure:: img/lock_typical.png

   Time error of the DTC output against refck and the cycle mean of vtune after the 100 ps
   phase step, from the loop bench at typical in the same run (schematic). The first two
   cycles, at -580 and -352 ps, are the accumulator's reset cycles and lie off the scale.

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
