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
around the logic for lock time and LMS settling (section 6). The divide-by-2 and its phase
buffers are drawn in Magic (section 4.1), and every bench that holds them simulates their
extracted netlist (the loop, model and spur benches with each drawn device's parallel
fingers as one device with a multiplier, section 8.2); every other block is simulated from
its schematic. signoff/pending lists every row not met and every part not built.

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
buffered by kit cells, as the logic's outputs would drive them, and the three outputs to the
logic leave through kit buf_2 cells. Every port of desqo_ctrl meets one of these ports, or is
one of its own toward the system (rst_n, the register bus and the four status flags), which
tests/test_ports.py checks. The prescaler and loop benches load divck_logic with 27 fF, the
clock pins of the 15 flops that the divider clock times.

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
refck_logic                        out        reference clock to the logic's refck
divck_logic                        out        prescaler output to the logic's divck, for its races and counts
q_logic                            out        flop decision to the logic's bbpd_q
vdd, vss                           supply     1.8 V and ground
=================================  =========  =====================================================

The code and mc pass through kit latches (sky130_fd_sc_hd__dlxtn_1) that hold them while
the DTC ramps, from its input edge (divout) to its output edge (fb), decoded by an
and2b_2. In lock fb lands on refck, where the logic changes its outputs, so without the
hold a change could reach the DTC and the prescaler inside a ramp (design review, finding
L6).

4. Blocks
=========

Each block is one hand-written subcircuit in analog/. The table gives its structure and its
main figure at the typical corner, from the block's own bench in single-corner runs of
this release, the oscillator's and the pump's from the sign-off run of section 8 (schematic
with estimated wire loads), and the divider's from its extracted layout in the .ci/run of
0a81207 (section 4.1). The filter's zero and pole are computed from R1, C1
and the vtune-node capacitance that the vco bench measures, and the coil's figures come from
the .ac run in tests/test_coil.py.

==========  ================================================================  ===================================
Block       Structure                                                         Typical figure (bench)
==========  ================================================================  ===================================
refbuf      kit inv_4 and inv_16 from the 50 ohm reference                    27 ps rise, 79 ps delay (pfd)
pfd         two kit dfrtp_1 flops, and2_1 and nor2_1 reset held by hold        368 ps overlap (model bench)
cp          repeated 2/2 units with wide-swing cascodes, dump-node follower   1.47% worst mismatch (cp)
lpf         R1 94.1 kohm xhigh_po, C1 10.15 pF MIM, hold switches to vmid      zero 167 kHz, pole 5.4 MHz (computed)
vco         NMOS and PMOS lvt pairs, 1.26 mA tail, pfet varactors, 5-bit MIM  2.794 to 3.357 GHz (vco)
coil        3 nH pi model, Q 11 at 3.125 GHz                                  Q 10.99, 3.07 nH (test_coil)
iqdiv       two CML latches, AC-coupled clocks, per-phase converters          0.152 ps spacing (iqdiv)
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

4.1 Drawn divider
-----------------

The divide-by-2 and its phase buffers (the two CML latches, the clock coupling, the four
phase converters and buffers, and the ckpre buffer) are drawn by layout/iqdiv.tcl, a Magic
script that places the kit's device generators and wires them with its own shapes; `make
layout` writes build/layout/iqdiv.gds. The coil and the oscillator stay outside the cell. The
I half and the Q half are mirror images about the centre line. In each half the data, hold and
clock pairs share one 16-finger row between two rows of eight load resistor units, whose P
and N units alternate so that both outputs see the same resistor gradient, and the two
sides of each converter input pair are interleaved. The tail grid below the loads is drawn
in the mirror diode's 12 um fingers. Each generated device carries the generator's guard
ring, and rows that abut share their ring lines. Straps and rails are sized for the
currents at the slow corner and the kit's limits at 90 C, noted beside each in the script. Every port is labelled on metal
in the top cell.

.. figure:: img/iqdiv_layout.png

   The drawn divider, 135.2 by 92.0 um, from the GDS that `make layout` writes at 0a81207,
   drawn by layout/picture.py with the klayout module (make layout-picture). The latch rows
   sit in the middle, the tail grid below them and the four phase chains above, the clock
   coupling capacitors at the top centre.

signoff/iqdiv.toml signs the cell off as an analog block. In the .ci/run of 0a81207 on a
clean clone it read SIGNOFF PASS: DRC clean in the kit's KLayout deck and in Magic's full
rules, LVS matching 108 devices and 10 ports, and both planted layout faults caught. The
figures below come from that run's extraction (Magic, wire capacitance only; wire
resistance is not extracted) unless the row says otherwise; the schematic figures beside
them come from `signoff sim --schematic` runs of the same benches made after it, at
0a81207.

=======================================  ===================  ===================
Figure                                   Extracted layout     Schematic
=======================================  ===================  ===================
area (iqdiv.area_um2)                    12,433 um2           -
wiring capacitance (iqdiv.wiring_fF)     1363 fF              none
devices in the netlist                   442, one a finger    108
input capacitance at slow (iqdiv bench)  110.7 fF             80.1 fF
spacing error, typical, slow, fast (ps)  0.152, 0.210, 0.142  0.018, 0.018, 0.018
ckpre's largest high time, slow (%)      76.14                66.55
power, typical, slow, fast (mW)          34.03, 27.80, 42.38  32.65, 26.57, 40.82
mismatch at slow, worst of 20 (ps)       3.54, sample 7       2.70, sample 20
mismatch at slow, least to worst (ps)    0.29 to 3.54         0.29 to 2.70
mismatch at slow, sample sigma (ps)      0.88                 0.70
=======================================  ===================  ===================

Of the wiring, 213 fF lies between vdd and vss, and 432 fF in all touches vdd and 772 fF
vss. The signal nets carry, to every other net: each latch output 50.3 to 51.5 fF (25 fF was aimed at; failures, note 6.12), clkp and clkn 44.0 and 43.9
fF, each converter output 25.8 to 25.9 fF, each phase output 18.2 fF before its 200 fF load,
inp and inn 20.3 fF each, and ckpre 5.2 fF. The spacing error without mismatch is the iqdiv
bench's (3.2 GHz input, 200 fF a phase); the mismatch figures are the iq bench's 20
fixed-seed samples at slow, the extracted run within the sign-off of signoff/desqo.toml.
The worst sample moves from 2.70 to 3.54 ps, 0.84 ps of the specification's 6 ps and over
the plan's 3 ps, which stays in signoff/pending; the extracted netlist draws its mismatch
finger by finger, so its samples are not the schematic's draws (failures, note 6.13). Outside CI, on
this drawing, the same bench read 0.79 to 4.26 ps (sample 7, sample sigma 0.96 ps) at
slow_cold (ss, 1.71 V, -40 C) and 0.72 to 4.28 ps (sample 9, sigma 1.13 ps) at fast_hot (ff,
1.71 V, 125 C) (`signoff sim sweeps/sweeps.toml iq` at each crossing, with the Newton limit
of failures, note 6.16; 20.7 and 19.3 CPU minutes), against 0.45 to 5.19 and 0.80 to 5.83 ps
on the earlier drawing with 6 um tail fingers.

The extracted divider's input capacitance lowers the oscillator's bands: in the same
sign-off run the highest band at its highest tuning voltage reads 3.2235 GHz at slow,
against 3.2485 GHz with the schematic divider and its estimated wire loads in the run of
4db1f24, still over the 3.20 GHz row. The extracted divider is also what the loop bench's
check run and the model bench's oscillator runs simulate, with its parallel fingers merged
(section 8.2). At slow, 20 samples of the iq bench took 1305 CPU s extracted (signoff sim
after the run, beside two other runs) against 383 on the schematic, 3.4 times.

5. Logic
========

desqo_ctrl (rtl/) is clocked by refck and synthesised for sky130_fd_sc_hd. From reset it
waits 64 cycles, searches the band with vtune held at vmid and the detector held in reset,
releases the loop, centres the flop with the offset servo, declares lock once the flop's
signs bound the phase error (below), and then runs sign-sign LMS on K in four gears (steps of 256, 32 and
8 K words and a quarter word), the last kept while it tracks. K carries two more fraction bits
inside the LMS, and the register reads its top 16 bits. The band search is a 5-bit bisection of 256-cycle races
counted on the divider clock through a two-flop synchroniser and handshake, followed by a
512-cycle race of the kept band and its neighbour. While vtune is held the accumulator
stays at zero and the modulus at 16, so each count is compared with 16 times the ratio,
and every ratio starts from a zero residue when the loop closes. If after the loop closes
the counts stay off to one side, the logic holds vtune again, steps one band toward that
side and closes the loop, at most twice (state 10). A band set by register that cannot
reach the target, the end of the bank, or a slip after two steps raises band_fail. The flop's
decision on an edge is paired with that edge's residue two refck edges later, and the sign
of the residue minus its mean is the residue's top bit. Near an integer ratio the residue
is a slow sawtooth whose line falls near the loop bandwidth, where the loop's error
transfer leads it and the DTC's bow leaks into that sign. The residue is therefore advanced
by the loop's phase at the sawtooth's fundamental before its top bit is taken.

The lead follows the pump trim in force, since the pump current sets the loop's bandwidth.
It is read from eight tables of 32 entries, one for each trim code, by the residue's step
per cycle in bins of 2^-8 of a period, and is zero for steps of 1/8 and more. Each entry is
the phase of the loop's error transfer (1 - H) at the bin's middle step, in 2^-8 of a turn,
taken as the mean over the typical, slow and fast parameter sets of the logic bench, each
loop at the ratio below 16 that has that step. Over the bins that LMS reads the three
corners lie within 1.1 steps of each other at trim 0 and 2.5 steps (3.5 degrees) at
trim 7, and no corner is more than 1.9 steps from the mean. At 15.97 the lead runs from
9/256 of a turn at trim 0 to 20/256 at trim 7. desqo/leadtable.py writes the tables from
the parameter sets and checks the logic's copy against them. In the logic bench of commit
458c5cd (the model around each corner's set) the LMS cases at every trim at 15.97 ended
within 0.027% at slow and fast and within 0.094% at typical, except trim 3 at typical at
-0.115%, a listed miss whose cause is not traced (design failures, note 11.14). With the
lock detector below, whose earlier lock moves where the run's last window falls on K's
hunt, trims 2 and 3 at typical read -0.115% and -0.118% in the logic bench of 442aa9b,
both listed misses (note 11.16).

Lock is declared from the flop's signs as well as the divider counts. In a settled loop
the signs follow the residue's misscancellation and noise about the flop's threshold, and
change often. A phase error held beyond that swing keeps one sign, whether the loop is
still settling or vtune has railed just short of the target. Lock therefore asserts once
the flop has gone a quiet span with no run of equal signs as long as the run limit, with
the offset servo settled and the last two 256-cycle windows counted exactly. It is lost on
a count alone, because the tracking state's slow servo can leave a window one-sided. The
limits of rtl/lock_detect.sv and rtl/sequencer.sv are listed below.

=============================  =========================  ================================================================================================================
Limit                          Value                      Reason
=============================  =========================  ================================================================================================================
run limit, words LMS serves    64 decisions               the residue repeats within 37 cycles, and the servo's dither lengthens runs
run limit, other words         128 decisions              near an integer the sawtooth holds one sign for up to about 90 decisions (15.995), and integer mode takes it too
quiet span                     384 decisions              six short run limits
trim travel, words LMS serves  3 codes per 128 decisions  a third of the servo's full rate
exact windows                  2                          the counts show a fast slip, which the signs alias
settle wait                    64 decisions, 800 cycles   no run at the limit after an exact window, or at most the timer
=============================  =========================  ================================================================================================================

A run below the limit means that the error has crossed the threshold within every run
limit. The servo can move the threshold by one trim step (1.6 ps on the typical set) per 16
decisions, so the test bounds the error to the residue's swing about a threshold that moves
at most 8 steps in a run limit. Before LMS that swing is what the reset K leaves, about
25 ps peak to peak at 15.625 on the typical set and 190 ps on the slow set (the model's
phase error in the logic bench's loop), and after LMS it is noise. On served words the
threshold is also held still over the quiet span, since a trim that moves more than 3 codes
(4.7 ps at typical) within 128 decisions restarts it. Nearer an integer the servo follows
the residue's slow sawtooth by more than that, so for those words and in integer mode the
trim is not judged, and an error the servo follows at up to 10 ps per us can pass.

The servo is held off until the loop is within the flop's swing, because a servo started
during the transient follows the settling error to the end of its range and back. The
settle state ends once the flop has gone 64 decisions with no run at the limit after an
exact window. A flop offset beyond the swing holds one sign however well the loop has
settled, and in integer mode the swing is noise alone, so the settle state also ends after
800 cycles. The sequencer then waits for the servo to settle as before.

The lock times of the logic bench of 022bb4c (the model around each corner's set, seed 11)
are listed below, at 15.625 with the pump at full and at a quarter current. The settling
figure is the time from the loop's closing (22.55 us) after which the model's phase error,
as a mean over 32 cycles, stays within 10 ps of its static 3 ps. It comes from a probe of
the same runs that records the error and is not kept in the tree.

=======  ==================  =====================  ====================  =======================
Corner   Lock, full (us)     Lock, quarter (us)     Settling, full (us)   Settling, quarter (us)
=======  ==================  =====================  ====================  =======================
typical  32.14               32.64                  4.0                   5.2
slow     31.19               31.11                  5.7                   4.7
fast     29.95               31.21                  3.7                   6.3
=======  ==================  =====================  ====================  =======================

At slow the full-pump loop is overdamped and its tail is the slower of the two, so the
logic bench asks for the later lock at a quarter pump at typical and fast alone. Over all
572 cases of that run lock came from 29.22 us (near_integer_15.2501_fast) to 36.82 us
(finding1_15.97_mismatch_plus5_slow). Integer mode waits for the settle state's timer,
since its swing is noise alone, and locks at 35.20 to 36.48 us (start_16).

A count of updates does not show that K has converged, so after the last gear K is held
1/128 above and then 1/128 below its value for 512 updates each, and in each hold the flop's
signs must point back toward it by a net 128 (25%). Signs that carry no gain information pass
one hold by chance about once in 10^8. Only then is lms_done set. A failed probe sets status
bit 11 and lms_fail. lms_fail also rises on K saturating, on a flop sign balance outside 25 to
75%, or on gears unfinished 20,000 cycles after the start, and band_fail on a handshake
unanswered for two race lengths.

LMS serves fractional words whose residue steps by 7/256 to 249/256 of a period each cycle
(frac from 0x0700 to 0xF8FF), which holds the whole fractional range of the oscillator, 15.25
to 15.97. Within it the residue's sawtooth repeats within 37 cycles, so every gear spans at
least 27 of its periods. Nearer an integer the sawtooth falls inside the loop bandwidth and the loop
tracks it, so the flop sees too little of it to trim K. For such a word (15.98 to 15.9999)
the loop locks and tracks as usual, LMS does not run, K keeps the value it had (the reset
value, a value written to register 3, or the last calibration), lms_done stays low and status
bit 10 is set. A word above 15.97 written while locked at 15.97 keeps the K calibrated there,
which differs from its own K per ckpre period by at most 0.19%, the ratio's change (this
sequence is not among the logic bench's cases).

A write to frac or to the mode that moves the race target, 16 times the ratio, by more than
10/256 of a ratio (7.8 MHz at the oscillator) restarts the sequence from the band search
with the bias kept on, since the kept band may not reach the new target. K is kept as the
starting point of the new calibration. Smaller moves are tracked by the loop in the kept
band, which leaves at least 8 MHz of tuning on either side of a lock point. In the logic
bench a change from 15.97 to 15.25, from 16 to 15.25 or from 15.25 to 15.97 locks again
within 40 us of the write.

The registers are listed below. Reads follow reg_addr without a clock.

=======  ================  =====  =====================================================================================
Address  Register          Reset  Function
=======  ================  =====  =====================================================================================
0        control           0x5    bit 0 start, bit 1 integer mode, bit 2 LMS enable, bit 3 band override
1        frac              40960  ratio = 15 + frac / 65536
2        band              16     band used with band override
3        K                 40960  DTC gain, 6 fraction bits; reads the live value
4        pump trim         6      pump trim code at every ratio
5        flop trim         32     start of the offset servo; reads the live value
6        status            -      lock, lms_done, lms_fail, band_fail, state (7:4), gear (9:8), word outside LMS (10), probe failed (11)
7        hold code         512    DTC code in integer mode
=======  ================  =====  =====================================================================================

The logic bench (desqo/logicbench.py, bench logic) runs desqo_ctrl in Icarus under cocotb,
closed around the model's event-driven loop on a parameter set for each corner in
tests/cases/, generated by tests/cases/make_corners.py from the model bench's own
parameter sets (each file names its run, now the model bench of e15f762 at each corner).
Each set also names the pump trim at which its pump noise was measured, and the generator
and a test (tests/test_make_corners.py) refuse a set whose trim is not the logic's reset
trim. Its cases are the starts at 15.25, 15.625, 15.97 and
16, ratio and mode changes, a flop output stuck at 0 and at 1, a stopped divider, pump
mismatch of +5% and -5% with a 20 ps flop offset, a sweep of targets from 3.05 to 3.20 GHz
in 1 MHz steps with random start phase at each corner, K preset 30% above and below, words
near an integer (15.2501, 15.98, 15.99, 15.995 and 15.9999) at each corner, LMS at every pump
trim at 15.25 and 15.97 at each corner, ratio changes of more than a band while locked with
no restart written, and the start at 15.625 with the pump's currents at a quarter on both
sides at every trim, which at typical and fast must lock later than the full-pump start. A case that fails and is not mended yet is listed in signoff/pending as
logic_miss_NAME, printed as a miss and not counted; a listed case that passes is counted. A
case passes when lock comes within 40 us and the DTC gain, judged as the slope of the DTC
delays at the codes the logic gives over 10 us windows, ends within 0.1% of the ckpre
period. The bench also runs the Icarus reset test (make reset-test), which counts outputs
that are unknown with the divider clock still and running.

6. Model
========

The phase-domain model (model/) is described in doc/model.rst. The model bench
(desqo/modelbench.py, bench model) measures the blocks at its corner on transistors: band
frequencies at vmid, and for every band that ratios 15.25 to 15.97 and 16 lock in, a grid of
tuning points 30 mV apart about its lock points, from which Kvco is read at each lock point.
It also measures the whole vtune node (the oscillator's varactors and wells by a step while
oscillating, and the pump, R1, hold switches and wire by a fit to the node's admittance),
pump currents at every trim code, the detector's output overlap with the DTC's own edge at
fb, DTC step and INL over the codes in use, the flop's threshold and trim step, block noise
by .noise (the divide-by-2 and phase buffers included), and the oscillator's impulse
sensitivity from 24 charge kicks in one transient. It then prints the bandwidth (lowest and
highest over the ratios), the worst peaking with the ratio, band and Kvco of each, the jitter
estimate by source, the worst fractional spur with 0.1% K error, and lock time and LMS
settling from the logic closed around the event-driven loop at that corner (model/lockrun.py).
The lock run is made at 15.625, at both ends of the range that LMS serves (15.25 and 15.97) and
at 15.3334, whose residue repeats three steps that drift slowly. Each run prints the time
at which lock asserts for good, the first time from which the gain error stays within 0.1%
over 10 us windows, and the time at which lms_done is set. LMS settling is the later of the
last two, and the lock_time and lms_settling rows judge the latest over the four ratios.
The gain's time is that of a 10 us window's end, so wherever the probe ends between 130 and
140 us it reads 140.01 us. Jitter and
phase noise are estimates built from simulated sensitivities and device noise, because
transient runs carry no device noise.

The table below gives the model figures of one make bench run at each corner (slow and fast
on commit fb95f23, typical on 64aec43, whose bench differs only in the comparison loop), the
model fed by schematic block runs with three ngspice processes side by side. Kvco is the
range over the lock points, and C2 the whole vtune node at the nominal lock point.

========================================  ====================  ====================  ====================
Figure                                    Typical               Slow                  Fast
========================================  ====================  ====================  ====================
Kvco at the lock points (MHz/V)           98.2 to 110.7         84.3 to 116.7         90.5 to 102.1
C2, oscillator and rest (fF)              277.8 (252.4, 25.5)   252.6 (226.3, 26.3)   283.0 (258.3, 24.8)
bandwidth (MHz)                           1.816 to 1.971        1.430 to 1.974        1.759 to 1.897
worst bandwidth point                     15.27, band 16        15.58, band 6         15.26, band 24
peaking (dB)                              0.82 at 15.27         0.78 at 15.58         1.07 at 15.26
jitter estimate (ps rms)                  0.74                  0.97                  0.54
fractional spur (dBc)                     -55.0                 -53.2                 -57.1
========================================  ====================  ====================  ====================

The slow jitter estimate of 0.97 ps, worst at 15.625, is made up of the pump (0.910 ps), R1
(0.286), the oscillator (0.131), the DTC (0.101), its quantisation (0.082), the feedback
divider (0.031) and the divide-by-2 with the phase buffers (0.022), which leaves 0.53 ps to
the 1.5 ps stretch. The divide-by-2 and buffers add 86 fs to each phase edge at slow and
47 fs at fast, of which 10 kHz to 50 MHz holds a quarter.

.. figure:: img/phase_noise_slow.png

   Phase noise at the 1.5625 GHz output by source, an estimate from the model on the slow
   parameter set in tests/cases/model_slow.toml, the model bench's set from a run of the
   model bench alone at slow on e15f762 (schematic block runs, pump noise at trim 6, noise
   inputs estimated), drawn by model/plots.py (make model-plots). The estimate reads 1.00 ps
   there, against 0.97 ps in the table above from the run of fb95f23.

.. figure:: img/tuning_slow.png

   Tuning curves and Kvco over vtune for each band used at the slow corner, with the grid
   points and the lock points, from the same parameter set and generator.

7. Closed loop
==============

7.1 Loop bench
--------------

The loop bench (desqo/loop.py, bench loop) measures its own presets at the corner before it
closes the loop. The band nearest 3.125 GHz at vmid is found by bisection of the monotonic
band curve in one oscillator deck, loaded as in the loop and started at the tank common mode
that a first run at the middle band measures (failures, note 4.15), and tuning points and a 50 mV vtune
step give the lock vtune, Kvco and the varactors' charge per volt. Three DTC runs, each
stepping through a third of the codes 0, 64, ..., 960 and 1023 after one lead edge that is
dropped, give K, fitted to the residues of 15.625. Further runs give the reference buffer's
delay and the flop's threshold at trim codes 0, 32 and 63.

In every loop deck the accumulator runs in Icarus through d_cosim, and static controls come
through kit buffers. An alignment run with the reference held low finds the first divider
edge, and the reference grid is then placed on the divider's steady edges with a 100 ps
error, so that the reference lags. The accumulator's code pipeline leaves reset at divide by
16 for two cycles, which the grid allows for, so the first two edges see larger errors.

Section 7.2 sends every corner to the plan's fallback. Its three runs go side by side:

- The settling run lasts 2.3 us. The oscillator, coil, divide-by-2 and prescaler are their
  behavioural views (analog/behavioural/): the oscillator's frequency is the quadratic fitted
  to the three preset points, held to their 0.3 V window (about vmid, or about the lock
  vtune where that lies within 50 mV of an end), with the measured vtune capacitance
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

The two settling runs give the step rows, which section 7.3 defines.

The bench also prints flop_margin_ps, the flop's trim reach left after the static error and
the flop's offset at mid code (row flop_reach_at_lock), and code_margin_ns, the smallest
time from a change of the held code or mc lines or a DTC plate to the next DTC input edge
(row code_settling). The logic's own outputs, ahead of the hold, are printed beside it. The
row's 4 ns is not enough for the DTC to settle: a plate that switches during the ramp's
reset kicks the ramp below vdd, and a code that reaches the plates later than it does in lock
moves the edge. The code must reach the DTC no later than it does in the loop bench's runs,
5.58 ns before the edge at slow in the .ci/run of 97dcbec (schematic DTC).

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

7.3 Model against transistors
-----------------------------

The phase-step and ratio-step rows compare the two settling runs with the phase-domain model.
Both runs hold the behavioural views of the oscillator, coil, divide-by-2 and prescaler
(analog/behavioural/), fitted at the corner, with the reference buffer, bias, detector, pump,
filter, DTC and flop as the corner's transistors, and the bench prints a note that says so.
The model's loop is made inside the loop bench by desqo.modelbench.comparison_loop, at ratio
15.625 and pump trim 6, from the model bench's own block runs at the same corner: the band
sweep, the tuning points about the lock vtune, the oscillator's vtune capacitance, the filter
with the rest of the vtune node, and the pump. No preset of the loop bench enters it, and the
two benches share code but no results.

The transistor response is the DTC output minus refck at each reference edge, less the static
error (the mean over the phase-step run's last 20 cycles). The model's response comes from
model.transfer.step_response.

- Phase step. The run's divider starts on its steady grid with the reference 100 ps late,
  and the loop settles to the static error, so the model answers a phase step of 100 ps plus
  the static error at the third edge. The window runs from the third edge to the end of the
  run. The window error is the largest difference of the two responses over the window,
  divided by 100 ps.
- Ratio step. The run starts on the grid, one static error from its lock point, so the model
  answers a phase step of the static error at the third edge and the 1/64 ratio step from the
  last reference edge on the old grid. The window runs from that edge to the end of the 2 us
  window. The window error is the largest difference over it, divided by the size of the
  final ramp, which is the largest magnitude of the model's answer to the 1/64 ratio step
  alone. Nothing in either denominator comes from the transistor run.

Each response is also fitted by least squares, over the same window, with the error of a
second-order loop whose error transfer is s^2 / (s^2 + 2 zeta wn s + wn^2), after the run's own
steps (the phase step, and for the ratio-step run the ratio ramp as well). The natural
frequency and damping are shared by the steps, and each step's size is free. The fit starts
from the best point of a grid from 50 kHz to 10 MHz and damping 0.2 to 5, and it fails where it
ends at the grid's edge or leaves an rms misfit above 10% of the peak. The natural frequency
and damping differences are the transistor's fitted value over the model's, less one. Each
row's figure (phase_step_error_pct, freq_step_error_pct) is the largest of the window error
and the magnitudes of the two differences, in percent. The fit is part of the figure because
a model with three times its C2 passed on the window error alone (failures, note 4.9).

The table gives the figures at typical from the loop bench run of commit 5f02c3e (settling
runs on the schematic with the behavioural views, model from schematic block runs).

=====================================  ==========  ==========
Figure                                 Phase step  Ratio step
=====================================  ==========  ==========
window error (%)                       3.75        5.10
step size (ps)                         100         100.3
natural frequency, transistors (kHz)   549.2       545.9
natural frequency, model (kHz)         556.8       538.7
damping, transistors                   1.414       1.524
damping, model                         1.348       1.561
row figure (%)                         4.89        5.10
=====================================  ==========  ==========

Both runs and the model's loop of that run are recorded in tests/cases/steps_typical.csv,
written by write_steps, and tests/test_loop.py rescores them with one model value changed at
a time. Every change below moves a figure past 20%.

================  ==============  ==============  ===================================
Model             Phase step (%)  Ratio step (%)  Model bandwidth and peaking
================  ==============  ==============  ===================================
as measured       4.9             5.1             1.93 MHz, 0.79 dB
Kvco x0.7         23.5            34.5            1.32 MHz, 1.03 dB
Kvco x1.4         21.9            39.6            2.79 MHz, 0.62 dB
R1 x0.6           66.2            73.6            1.18 MHz, 1.68 dB
C2 x3             52.0            22.4            1.94 MHz, 1.35 dB
================  ==============  ==============  ===================================

The fallback's oscillator is held against the model's (row fallback_oscillator_gain). The
figure is the slope of the fallback's quadratic at its own lock vtune less the model's Kvco at
the model's lock vtune, as a share of the model's, and it must lie within 10% either way. In
the same run the fallback read 107.98 MHz/V at 0.810 V and the model 106.21 MHz/V at 0.835 V,
so +1.67%. The model's loop held a vtune node of 277.8 fF, 27.8 uA of pump current, R1 of
94.5 kohm and C1 of 10.16 pF, for a bandwidth of 1.93 MHz and 0.79 dB of peaking.

In the loop bench run at slow (commit 513171d, with the oscillator's 13-unit tail and 56 um
PMOS pair of failures, note 5.12), the step rows read 5.28% (phase step, set by the natural
frequency, 532.5 against 505.8 kHz) and 7.50% (ratio step, window error), and the fallback's
Kvco read +9.16% (123.6 MHz/V at its lock vtune of 0.745 V against 113.2 MHz/V at 0.789 V in
band 4), within its row with 0.84 points to spare (failures, note 4.12). That run took 27.6
minutes wall and 71.5 CPU minutes, with a model bench run at fast sharing the machine for its
first 6 minutes; its settling runs took 1457
and 1383 CPU seconds, the check run 576. An earlier run at slow (commit d701b77, before the
oscillator change) read +10.13% in band 5, past the row.

At fast (commit 6982713, loop code of 5f02c3e) the step rows read 4.17% and 6.77%, both set by
the window error, and the fallback's Kvco read -0.81% (96.19 against 96.97 MHz/V). That run
took 29.3 minutes wall and 83.0 CPU minutes on an otherwise quiet machine. Its check run on
transistors costs 899 CPU seconds there, so the third thread ended at 26.5 minutes, 2.7 minutes
before the phase-step run.

7.4 Bench run time
------------------

The bench runs in three threads. The settling runs start as soon as the oscillator and DTC
presets are in, and the flop preset, the check run and the comparison's model runs follow one
another in the third thread, which ends well before the phase-step run. Inside the presets
the oscillator's three tuning points, the DTC gain's three runs and the reference buffer's run
go side by side, with the flop preset beside them, so that the bench asks for up to eight
ngspice runs, each waiting for one of the machine's run slots (section 8.2), until the
presets are in (under two minutes alone, 7.0 to 7.8 minutes in the sign-off run of 520baef)
and three after that. The table compares two single-bench runs at typical
(`signoff sim signoff/desqo.toml loop --corner typical`), each while another bench shared
the machine (load about 5 on 8 cores), from before the presets were split.

======================================  ==================  ==================
Item                                    4c36ccd             5f02c3e
======================================  ==================  ==================
settling runs start (min)               4.9                 1.9
phase-step run (min wall, CPU s)        22.8, 1359          21.4, 1282
ratio-step run (min wall, CPU s)        20.7, 1234          20.0, 1195
DTC gain run (CPU s)                    257                 106
comparison's model runs (min, CPU s)    none                13.5 to 15.6, 127
bench (min wall)                        27.7                23.4
bench (CPU min)                         63.6                60.3
======================================  ==================  ==================

The CPU figure of 5f02c3e is every child process of the bench, which takes in the
comparison's runs; that of 4c36ccd sums its ngspice runs. The DTC gain run's 5 ps maximum step
gives the same K word as 2 ps, and every lock, check, flop and code figure of the two runs
agrees to five digits.

8. Results
==========

The table below gives every row of the sign-off configuration from one run of .ci/run on a
clean clone of commit aca0214 (`signoff run signoff/desqo.toml`, every bench at typical,
slow and fast), set from that run's report by hand. The run of 97dcbec printed the same worst
figure for every row; against the run of 0a81207 only the loop bench's rows moved, since
97dcbec adds the divider clock's buffer to the top level (section 3) and to the prescaler
bench's load. The divider (iqdiv) is its extracted layout in every bench that holds it: the
vco, vcodrift and iq benches, the reference spur, the model bench's block runs and the loop
bench's check run and presets (section 4.1), the last three with each device's parallel
fingers as one device with a multiplier (section 8.2). Every other block is an ngspice run
of its schematic with estimated wire loads and junction areas, and signoff prints "on the schematic" for any row whose bench
simulates a block from its schematic, so it does so for the I/Q rows too. The loop rows
come from the fallback's runs (section 7), whose settling runs use the behavioural
oscillator and dividers fitted at the corner; the bandwidth, peaking, jitter, spur, lock and
LMS rows from the model fed by that corner's own block runs (jitter is an estimate); and
the logic rows from RTL simulation. Worst is the corner or sample where the row is tightest,
and the range runs over the corners or samples. The divider's own rows, from its extracted
layout at every corner, are in section 4.1.

.. list-table::
   :header-rows: 1
   :widths: 40 16 12 12 20

   * - Row
     - Limit
     - Worst
     - Where
     - Range and status
   * - lowest band at its lowest tuning voltage
     - at most 3.05
     - 2.9083 GHz
     - fast
     - 2.6499 to 2.9083, met on the schematic
   * - highest band at its highest tuning voltage
     - at least 3.2
     - 3.2235 GHz
     - slow
     - 3.2235 to 3.4188, met on the schematic
   * - smallest overlap of adjacent bands, as a share of the band step
     - at least 30
     - 189.34 %
     - slow
     - 189.34 to 329.24, met on the schematic
   * - delay from code 0 to full scale
     - at least 720
     - 859.76 ps
     - fast
     - 859.76 to 1348.5, met on the schematic
   * - at the 1.5625 GHz output, from the locked detector and pump with the oscillator's gain
     - at most -40
     - -91.08 dBc
     - slow
     - -106.32 to -91.08, met on the schematic
   * - largest departure of adjacent output phases from a quarter period, untrimmed
     - at most 6
     - 3.5404 ps
     - slow sample 7
     - 0.29 to 3.5404, met on the schematic
   * - closed-loop -3 dB bandwidth, worst band
     - at least 1, at most 3
     - 1.4029 MHz
     - slow
     - 1.4029 to 2.0585, met on the schematic
   * - closed-loop peaking, worst band
     - at most 1.5
     - 1.0698 dB
     - fast
     - 0.7888 to 1.0698, met on the schematic
   * - estimate, 10 kHz to 50 MHz, reference excluded, after LMS
     - at most 2
     - 0.9858 ps rms
     - slow
     - 0.9858 to 0.9858, met on the schematic
   * - jitter, stretch (printed, gates nothing)
     - at most 1.5
     - 0.9858 ps rms
     - slow
     - 0.9858 to 0.9858, met on the schematic (stretch)
   * - worst over ratios 15.25 to 15.97 after LMS, with this corner's DTC INL
     - at most -40
     - -53.199 dBc
     - slow
     - -57.053 to -53.199, met on the schematic
   * - reset to lock asserted and held, from a mid-scale band code
     - at most 40
     - 35.374 us
     - typical
     - 31.704 to 35.374, met on the schematic
   * - reset to DTC gain settled
     - at most 200
     - 160.01 us
     - fast
     - 140.01 to 160.01, met on the schematic
   * - peak-to-peak reference-to-divider time error over the last 20 reference cycles
     - at most 40
     - 2.3617 ps
     - typical
     - 2.3617 to 2.3617, met on the schematic
   * - peak-to-peak reference-to-divider time error over the last 20 reference cycles
     - at most 40
     - 4.8881 ps
     - fast
     - 2.3617 to 4.8881, met on the schematic
   * - whole IP locked, outputs loaded with 200 fF each
     - at most 50
     - 37.61 mW
     - typical
     - 37.61 to 37.61, met on the schematic
   * - model against transistors, response to a phase step
     - at most 20
     - 6.3462 %
     - typical
     - 3.7798 to 6.3462, met on the schematic
   * - model against transistors, response to a frequency step
     - at most 20
     - 6.5546 %
     - slow
     - 4.5945 to 6.5546, met on the schematic
   * - self-checking bench closed around the model
     - at most 0
     - 0
     - typical
     - 0 to 0, met
   * - outputs unknown after reset in Icarus
     - at most 0
     - 0
     - typical
     - 0 to 0, met
   * - violations left after detailed routing in the stock flow
     - at most 0
     - none
     - -
     - not measured
   * - worst of the slow and fast corners, 5% derate
     - at least 0
     - none
     - -
     - not measured
   * - worst of the slow and fast corners, 5% derate
     - at least 0
     - none
     - -
     - not measured
   * - tuning reach below vmid in the band nearest 3.125 GHz
     - at least 22
     - 28.811 MHz
     - slow
     - 28.811 to 31.588, met on the schematic
   * - tuning reach above vmid in the band nearest 3.125 GHz
     - at least 22
     - 32.771 MHz
     - slow
     - 32.771 to 38.567, met on the schematic
   * - Kvco over the vtune-node capacitance, for a second pole five times the crossover
     - at least 350
     - 299.88 MHz/V/pF
     - fast
     - 299.88 to 441.42, missed on the schematic
   * - reach left at 125 C for a band chosen at -40 C with a 9 MHz error, 1.71 V
     - at least 0
     - 12.303 MHz
     - typical
     - 12.303 to 12.303, met on the schematic
   * - as above, 1.80 V
     - at least 0
     - 15.643 MHz
     - typical
     - 15.643 to 15.643, met on the schematic
   * - as above, 1.89 V
     - at least 0
     - 17.216 MHz
     - typical
     - 17.216 to 17.216, met on the schematic
   * - reach left at 125 C after a tied race kept a band 17 MHz off, 1.71 V
     - at least 0
     - 4.3034 MHz
     - typical
     - 4.3034 to 4.3034, met on the schematic
   * - smallest reach at 125 C on either side of a tied race, band chosen at 125 C or at -40 C, any supply
     - at least 17
     - 21.303 MHz
     - typical
     - 21.303 to 21.303, met on the schematic
   * - smallest reach at -40 C on either side of a tied race, band chosen at -40 C or at 125 C, any supply
     - at least 17
     - 19.512 MHz
     - typical
     - 19.512 to 19.512, met on the schematic
   * - reach left at -40 C for a band chosen at 125 C with a 9 MHz error, any supply
     - at least 0
     - 36.946 MHz
     - typical
     - 36.946 to 36.946, met on the schematic
   * - up against down current over vtune 0.5 to 1.3 V at the operating trim (code 6)
     - at most 5
     - 1.7824 %
     - slow
     - 1.3536 to 1.7824, met on the schematic
   * - net up-minus-down width per ps of phase error near zero
     - at least 0.9, at most 1.1
     - 1.08
     - fast
     - 1.042 to 1.08, met on the schematic
   * - threshold shift reachable below the mid code
     - at least 38
     - 44.472 ps
     - fast
     - 44.472 to 57.242, met on the schematic
   * - threshold shift reachable above the mid code
     - at least 38
     - 43.18 ps
     - fast
     - 43.18 to 54.322, met on the schematic
   * - right sign for a 2 ps skew either way
     - at least 1
     - 1
     - typical
     - 1 to 1, met on the schematic
   * - q changes after the falling edge of ck and holds through the next rising edge
     - at least 1
     - 1
     - typical
     - 1 to 1, met on the schematic
   * - divide ratio with mc set, mc toggling each output period
     - at least 15.99, at most 16.01
     - 15.99968
     - typical
     - 16 to 16, met on the schematic
   * - divide ratio with mc clear, mc toggling each output period
     - at least 14.99, at most 15.01
     - 15.00032
     - typical
     - 15 to 15, met on the schematic
   * - divide ratio with mc set and toggling, ck high for 80% of a 1.75 GHz period
     - at least 15.99, at most 16.01
     - 15.99989
     - fast
     - 16 to 16, met on the schematic
   * - divide ratio with mc clear and toggling, ck high for 80% of a 1.75 GHz period
     - at least 14.99, at most 15.01
     - 15.00011
     - fast
     - 15 to 15, met on the schematic
   * - quarter-period spacing error with the kit's mismatch, extracted divider, every sample
     - at most 3
     - 3.5404 ps
     - slow sample 7
     - 0.29 to 3.5404, missed on the schematic
   * - supply at which the pump reference reaches half its final value
     - at most 1.71
     - 1.1886 V
     - fast
     - 0.95646 to 1.1886, met on the schematic
   * - the transistor divider counts the accumulator's 16, 16, then 15 or 16 ckpre periods, cycle by cycle
     - at least 1
     - 1
     - typical
     - 1 to 1, met on the schematic
   * - with the reference 100 ps late, from the third cycle every down pulse outlasts its up pulse, and the error falls back 5% from its largest or vtune ends 0.5 mV below its start
     - at least 1
     - 1
     - typical
     - 1 to 1, met on the schematic
   * - trim reach of the flop left after its threshold is moved onto the loop's lock point (static error)
     - at least 0
     - 39.789 ps
     - slow
     - 39.789 to 46.912, met on the schematic
   * - smallest time from a code, mc or DTC plate change to the next DTC input edge, negative inside a ramp
     - at least 4
     - 5.5769 ns
     - slow
     - 5.5769 to 6.2836, met on the schematic; 4 ns is not enough for the DTC to settle, and the code must arrive no later than these 5.58 ns (section 7.1)
   * - Kvco of the fallback's fitted oscillator at its lock vtune against the model bench's at its own, share of the model's
     - at least -10, at most 10
     - 9.4816 %
     - slow
     - -1.693 to 9.4816, met on the schematic

In the same run the model bench printed, at typical, slow and fast: bandwidth 1.91 to 2.00,
1.40 to 2.06 and 1.76 to 1.94 MHz, lowest at 15.25 (band 13), 16.0 (band 0) and 15.26
(band 21), where peaking is worst, 0.79, 0.79 and 1.07 dB (pump trim 6); Kvco at the lock
points 103.2 to 112.5, 85.8 to 120.7 and 90.5 to 104.2 MHz/V; the whole vtune node 273.5,
254.4 and 289.9 fF, of which 25.5, 26.3 and 24.8 fF outside the oscillator; jitter 0.75,
0.99 and 0.55 ps (an estimate, judged at slow); and fractional spur -55.0, -53.2 and
-57.1 dBc. At slow the band search takes band 0, the highest, since the extracted divider's
load lowers every band (section 4.1), and the integer ratio 16 locks there at 0.949 V with
the lowest Kvco. At slow the jitter is made up of the pump (0.923 ps), R1 (0.290), the
oscillator (0.133), the DTC (0.103), its quantisation (0.083), the feedback divider (0.032)
and the divide-by-2 with the phase buffers (0.024), which leaves 0.51 ps to the 1.5 ps
stretch. The loop bench's static error was +2.8, +4.3 and +1.5 ps, its lock error 2.36,
2.55 and 4.89 ps, its phase-step figure 6.35, 4.67 and 3.78% and its ratio-step figure
4.59, 6.55 and 4.66%, the fallback's Kvco against the model's +2.10, +9.48 and -1.69%, and
the check run's power, on the extracted divider, 37.6, (30.6) and (47.0) mW, judged at
typical alone. The reference spur read -93.8, -91.1 and -106.3 dBc. The logic bench passed
all 572 cases with its two listed misses (423 s wall, 814 CPU s).

.. figure:: img/lock_typical.png

   Time error of the DTC output against refck and the cycle mean of vtune after the 100 ps
   phase step, from the loop bench's phase-step run at typical in the same run of commit
   4db1f24 (behavioural oscillator and dividers, every other block the schematic). The first two reference edges
   fall on the divider's reset-cycle edges, and the step starts at the third.

.. figure:: img/bands_typical.png

   Frequency at vmid of the bands that the loop bench's bisection tried, from its oscillator
   preset run at typical in the same run (schematic). The bisection aims at the band nearest
   3.125 GHz.

Both plots are drawn by desqo/plots.py (make plots) from the files that the loop bench
leaves in its run folder.

8.1 Power by block
------------------

The table gives each block's supply power from its own bench in the .ci/run of 0a81207, at
the bench's operating point, beside the check run's whole IP (ten reference cycles on
transistors, every block, outputs loaded with 200 fF each). The divider's figure is its
extracted layout's, from the iqdiv bench of signoff/iqdiv.toml in the same .ci/run, and the
check run holds the extracted divider too; every other figure is the schematic's with
estimated wire loads. The bias block's figure is its supply current times the corner's
supply, which holds the reference currents that it hands to the oscillator, divider and pump
mirrors (their diodes are loads in the bias bench, so no block bench counts them again).

==============  ===========================================  ========  ========  ========
Block           Bench and condition                          Typical   Slow      Fast
==============  ===========================================  ========  ========  ========
iqdiv           iqdiv, 3.2 GHz input, 200 fF a phase (mW)    34.027    27.801    42.383
vco             vco, the band nearest 3.125 GHz (mW)         2.275     1.785     2.934
bias            bias, supply current times vdd (mW)          0.460     0.362     0.596
dtc             dtc, one edge each 10 ns (mW)                0.290     0.262     0.326
prescaler       prescaler, divide by 16, 20 to 40 ns (mW)    0.165     0.156     0.174
cp              cp, both sides off at trim 6 (mW)            0.137     0.107     0.177
pfd             pfd, three cycles near lock (mW)             0.079     0.073     0.087
bbpd            bbpd, its timing runs (mW)                   0.053     0.050     0.058
refbuf          pfd bench, reference buffer (mW)             0.025     0.023     0.027
sum of blocks                                                37.51     30.62     46.76
whole IP        loop bench, check run (mW)                   37.60     30.59     46.99
==============  ===========================================  ========  ========  ========

The divider takes 91% of the whole at every corner (finding C9 of the design review). Drawn,
it draws 34.03 mW at typical against 32.65 mW for its schematic without wire loads
(section 4.1) and 32.91 mW for the schematic with the estimated wire loads in the run of
4db1f24; the whole IP rose from 36.51 to 37.60 mW at typical, within the 50 mW row.

8.2 Sign-off run time
---------------------

The run above took 76.2 minutes wall and 524.5 CPU minutes (user and system, every child
process) on 8 cores on an otherwise quiet machine: 2.0 minutes of set-up, lint, unit benches
and tests (the tests 78 s on every core, against 204 s on one in the run before), the spec
group 3771 s and the faults group 678 s. The spec group is bound by the machine's throughput
(the run averaged 6.9 of the 8 cores) and ends with the loop bench at fast: it waited 5.6
minutes for a worker, since the block benches of the locked rows come first, its presets
took 13.7 minutes and its settling runs 43.5 minutes wall, against 3.2 and 24.4 minutes in the
single-bench run at slow of section 7.3. The three loop benches took 92.9, 86.3 and 102.4 CPU minutes at typical,
slow and fast, against 71.5 at slow alone, since their decks are memory-bound, and make 54%
of the run's CPU time. In the faults group the model bench at three corners, for the fault
on loop_bandwidth, ran 11.3 minutes and the other three faults 5.2 minutes at most. This is
over the 60 minutes aimed at and the 75 minutes that the run is held to, and was listed as
ci_time in signoff/pending until the run slots below (failures, note 4.13). The loop bench at fast ran 57.2 minutes against
its 60-minute time-out and the model bench at fast 25.5 against 40, so their time-outs are
now 90 and 60 minutes. A second .ci/run, on a clean clone of 95a269d (these time-outs and
documents only), printed the same figures for every row and took 75.9 minutes wall and 529.4
CPU minutes: spec group 3667 s, faults group 759 s, the loop benches 53.4 to 56.2 minutes
wall and the model benches 17.1 to 24.0.

A third .ci/run, on a clean clone of 520baef, with the loop bench's presets split (section
7.4) and the co-simulation's file check, took 83.9 minutes wall and 572.0 CPU minutes: spec
group 4080 s, faults group 832 s. Every row printed the worst figure of the table above
except the ratio step, 7.48 against 7.50% at slow. At fast the loop bench's presets took 7.8
minutes against 13.7, but its settling runs then ran 50.5 and 53.8 minutes wall for 34 and
37 CPU minutes (31 before), and its flop run, beside the presets, 23.7 minutes. The three
loop benches took 105.7, 97.2 and 114.9 CPU minutes and 60.7, 58.0 and 62.5 minutes wall,
and the model benches 21.0, 21.2 and 28.7 minutes wall. The machine's load sets these
figures more than the benches' own paths: the same 150 ns of the typical settling deck took
93.6 s of CPU with one other run on the machine, 117 to 146 s with eight copies side by side
(134 to 148 s with four, run just before, so the machine's speed also moved), and 211.4 s as
the spec group ended and the faults group began. The faults group runs each fault
with two cores, so the model bench's three corners for the fault on loop_bandwidth go two and
then one.

Since then every ngspice run of the project's command benches (loop, model, reference spur)
takes one of eight run slots, one a core, shared by every bench process of the machine and by
the planted faults' copies of the project (desqo/spice.py, MachineSlots; tests/test_slots.py).
A slot is a file held with flock in the temporary folder, which the kernel frees when its
holder ends; a loop run that waits holds a marker file the same way, so that a marker left by
a killed run holds nothing back. The loop bench's runs take a free slot ahead of the others, since its settling
runs and the check chain beside them are the sign-off's longest path; the model and spur
benches' runs wait while one of the loop's is waiting. The loop bench prints each run's
wait beside its CPU time. signoff's own deck benches and the logic bench's Icarus processes
stay outside the limit. The model and spur benches' time-outs are now 90 and 60 minutes,
since their runs wait behind the loop's.

A fourth .ci/run, on a clean clone of 3b528cf with the run slots, took 59.7 minutes wall and
425.1 CPU minutes on 8 cores on an otherwise quiet machine, within the 60 minutes aimed at and
the 75 that the run is held to: 2.4 minutes of set-up, lint, unit benches and tests, the spec
group 2750 s (4080 s before) and the faults group 734 s (832 s). Every row printed the worst
figure of the 520baef run (ratio step 7.48% at slow). The load average stayed near 8 to 10.
The three loop benches took 38.2, 38.6 and 40.0 minutes wall and 78.6, 73.0 and 90.1 CPU
minutes at typical, slow and fast (105.7, 97.2 and 114.9 before); their settling runs 1449
to 1757 CPU s each over 29 to 34 minutes wall. Of the waits for a slot that were read from
the bench logs (not every run's line was read, and the logs were not kept), a preset run
waited 4.5 minutes at most (the DTC gain at typical) and the align run at slow, which is off
the settling path, 15.3 minutes. The model benches, whose runs wait behind the loop's, took 40.6 to 43.3 minutes wall
and ended within 3 minutes of the loop benches (988 CPU s of block runs at fast, 1370 to
1849 before); the spur benches ran in the first six minutes, beside the loop's presets.

A fifth .ci/run, on a clean clone of c71d7ca (documents only after 3b528cf), on the same
otherwise quiet machine, took 68.5 minutes wall and 470.9 CPU minutes: spec group 3286 s,
faults group 719 s, the same open rows; the eight rows read (the step comparisons, the
lock error, the fractional spur, jitter, peaking, power and lock time) printed the same
figures. Its settling runs took 1622 to 2039 CPU s, 10 to 22% more than in the run before, and the loop bench at fast 51.3 minutes wall and 104.9
CPU minutes, so the machine ran slower; the two runs bound the sign-off at 60 to 69 minutes
on 8 cores, within the 75 that it is held to and at or over the 60 aimed at.

A sixth .ci/run, on a clean clone of 02ab7d8 (markers held with flock, the slot count from the
usable cores), took 68.6 minutes wall and 472.0 CPU minutes: spec group 3135 s, faults group
755 s, the same open rows and every row's worst figure as in the run of 3b528cf. The loop
benches took 44.1, 42.0 and 46.1 minutes wall and 88.4, 86.2 and 103.0 CPU minutes, and no
marker was left in the slot folder after the run.

A seventh .ci/run, on a clean clone of 7e3604e (the convergence probe, the range LMS serves,
the restart on a large ratio change and 66 more logic bench cases), took 69.3 minutes wall
and 501.4 CPU minutes: spec group 3221 s, faults group 795 s, all four faults caught, and
the same open rows. The loop benches took 44.6, 45.5 and 50.2 minutes wall and 93.9, 86.9
and 104.3 CPU minutes, and the logic bench 430 s wall and 890 CPU s for 569 cases (one
listed miss). Every row's worst figure was the same as in the run of 3b528cf except LMS
settling, 140.01 us at every corner against 125.21 us, since the probe holds K for 1024
updates before lms_done.

An eighth .ci/run, on a clean clone of 12d4c2c (the lock detector that bounds the phase
error, the lead by pump trim, the refreshed corner sets and the model bench's lock run at
four ratios), took 60.7 minutes wall and 438.8 CPU minutes (user 26154 s, system 174 s):
spec group 2745 s, faults group 777 s, all four faults caught, and the same open rows. The
loop benches took 40.8, 37.3 and 39.5 minutes wall and 78.0, 71.1 and 88.0 CPU minutes, so
the machine ran faster than in the run before. The model benches took 41.0 to 43.3 minutes
wall, their four lock runs 23 to 24 CPU s. The logic bench ran 572 cases in 418 s wall and
896 CPU s, 0 failed, with two listed misses (the trim 2 and 3 cases at 15.97 on the typical
set). Lock read 32.22 to 35.69 us at typical (latest at 15.3334), 31.18 to 32.67 us at slow
(15.25) and 29.21 to 31.63 us at fast (15.3334), against 33.03 to 33.04 us at 15.625 alone
before. LMS settling read 140.01 us at every corner and ratio, with lms_done at 131.6 to
138.1 us. Every other row's worst figure was the same as in the run of 3b528cf.

A ninth .ci/run, on a clean clone of 0a81207, the first whole run to pass with the drawn
divider extracted into every bench that holds it, took 90.8 minutes wall and 595.6 CPU
minutes (user 35499 s, system 237 s) on 8 cores on an otherwise quiet machine: 1.5 minutes
of set-up, lint, unit benches and tests, the spec group 4065 s and the faults group 1290 s,
with signoff/iqdiv.toml beside them (spec 286 s, faults 346 s, SIGNOFF PASS). Every fault
was caught, three in signoff/desqo.toml and two in signoff/iqdiv.toml. That is over the 75
minutes that the run is held to, and ci_time stands in signoff/pending. The extracted divider
costs 3.4 times the schematic's CPU time in the iq bench at slow (1305 against 383 CPU s
for 20 samples, section 4.1), and it enters the oscillator runs of the model and loop benches' presets, the
loop's check run (849, 747 and 1142 CPU s at typical, slow and fast) and the 20 mismatch
samples. The spec group ended with the model
bench at fast, 58.5 minutes wall for 2413 CPU s of block runs, which wait behind the loop's
runs. The loop benches' ngspice runs took 89.3, 79.7 and 103.3 CPU minutes; at slow the
fallback's settling run waited 16.4 minutes for a slot and ended at 52.8 minutes. In the
faults group the model bench's three corners for the fault on loop_bandwidth, on two cores,
set its 21.5 minutes. The logic bench ran 572 cases in 373 s wall and 628 CPU s.

A tenth .ci/run, on a clean clone of 80a2677 (the iq bench's Newton limit of failures, note
6.16, and documents), printed the same table of rows, word for word, and both
configurations ended as before (SIGNOFF OPEN with the same open rows, and SIGNOFF PASS), in
103.8 minutes wall and 692.8 CPU minutes (user 41330 s, system 239 s): spec group 4562 s,
faults group 1574 s, signoff/iqdiv.toml's spec 356 s and faults 486 s. The machine ran
slower: the loop benches took 104.2, 94.3 and 113.3 CPU minutes (49.7, 44.5 and 62.8
minutes wall) and the model benches 1945, 1893 and 2785 CPU s of block runs. That leaves
16 minutes to CI's 120-minute limit.

An eleventh .ci/run, on a clean clone of 97dcbec (the divider clock's buffer, section 3),
passed with the same open rows and SIGNOFF PASS for the divider, in 114.1 minutes wall and
783.6 CPU minutes (user 46754 s, system 261 s): spec group 5028 s, faults group 1685 s,
signoff/iqdiv.toml's spec 371 s and faults 521 s. The machine ran slower again: the loop
benches took 120.1, 109.2 and 126.2 CPU minutes and the model benches 2253, 2103 and 3117
CPU s of block runs, 11 to 16% more than in the run of 80a2677. That leaves 5.9 minutes to
CI's 120-minute limit. CI's own run of 586ace2 (one test and documents more) was stopped at
that limit in the faults group.

A twelfth .ci/run, on a clean clone of aca0214, with the loop, model and spur benches holding
each of the drawn divider's devices as one device with a multiplier in place of its
extracted fingers, and the model bench starting one run a core (failures, note 4.17),
printed every row's worst figure as the run of 97dcbec did and ended as before (SIGNOFF OPEN
with the same open rows, SIGNOFF PASS for the divider), in 94.1 minutes wall and 720.3 CPU
minutes (user 42977 s, system 243 s): spec group 4688 s, faults group 835 s (1685 before),
signoff/iqdiv.toml's spec 486 s and faults 709 s. The model benches' block runs took 1305,
1215 and 1778 CPU s at typical, slow and fast (2253, 2103 and 3117 before); in the faults
group the fault on loop_bandwidth ran the model bench at typical and slow side by side in
8.6 and 9.5 minutes, then at fast alone in 5.1 minutes. The machine ran slower again: the
loop benches, whose settling decks did not change, took 120.0, 109.4 and 137.2 CPU minutes
(56.9, 57.6 and 62.2 minutes wall), their settling runs 2205 to 2833 CPU s each, and at fast
the check run waited 16.9 minutes for a slot, since the three loop benches start nine runs
against eight slots; the model benches, whose runs wait behind the loop's, ended with the
loop bench at fast, five to six minutes after those at typical and slow. The logic bench ran 572 cases in 511 s wall and 928 CPU s. That leaves
25.9 minutes to CI's 120-minute limit, over the 75 minutes that the run is held to.

9. Open items
=============

signoff/pending lists every row that is not met yet, with its reason, and every part of the
specification that is not built yet. doc/design_review.rst maps each review finding to the
test or run that covers it.
