..
   ==============================================================================
   model.rst  Phase-domain model of the DESQO loop
   ==============================================================================

==================================
DESQO phase-domain loop model
==================================

1. Design
=========

The model in model/ treats the loop as a charge-pump loop in the time-error domain. The
error e is the feedback edge (DTC output) minus refck, in seconds, and is positive when the
feedback edge is late. A late edge widens the up pulse, the pump charge raises vtune, and the
oscillator speeds up and pulls the next edge in. With a pump current Icp, the filter
impedance Z (R1 in series with C1, and C2 across both), the oscillator gain Kvco in Hz/V and
N = 2 x ratio oscillator cycles per reference cycle, the loop gain is

::

   G(s) = Icp Kvco Z(s) / (N s)

C2 is the whole vtune node: the oscillator's varactors and wells, the pump's output, R1's
and the hold switches' junctions and the vtune wire. Every loop is built at one corner by
model.transfer.from_corner, which picks the band whose frequency at vmid lies nearest the
target (as the band search does), finds the lock vtune on that band's tuning curve, and
takes Kvco there. The pump current is the mean of the up and down currents at the trim code
in use, which the logic sets to the base register at every ratio.

Each band that the ratios 15.25 to 15.97 and the integer mode 16 lock in carries a fine grid
of tuning points, 30 mV apart from vmid, that runs at least two points past its lowest and
highest lock point. Inside the grid the frequency and Kvco come from the cubic through the
four grid points about the vtune asked for, so a lock point gives the same figures whether
its grid was walked for one ratio or for the whole range. Outside the grid, and for bands
without one, the coarse curve (0.55 V, vmid and 1.25 V) is interpolated as before. On grids
of 5 mV at fast (bands 18 and 22) and slow (bands 3 and 5), this cubic read the slope of a
10 mV step within 1.8% at every grid point (0.6% at slow), where the step's own slope is
uncertain by about 1% at fast.

The pump charge of each reference cycle is placed on the vtune node as an impulse at the
reference edge. Between edges the filter and the oscillator evolve exactly, through the
matrix exponential of their state equations, so the step responses and the closed loop
include the sampling. Bandwidth and peaking are read from this sampled closed loop, and a
loop with a sampled pole on or outside the unit circle gives neither. The
noise sum uses the continuous closed loop, which differs from the sampled one by less
than 1% below 3 MHz.

2. Loop transfer
================

The functions of model.transfer are listed below. Frequencies are in Hz and times in seconds.

================================  ==============================================================
Function                          Result
================================  ==============================================================
open_loop(loop, f)                G at f, continuous
closed_loop(loop, f)              reference-to-feedback transfer, sampled unless sampled=False
error_transfer(loop, f)           1 / (1 + G), for disturbances inside the loop
bandwidth_hz(loop)                offset above the peak where the closed loop is 3 dB down
peaking_db(loop)                  closed-loop peak, 0 dB when there is none
peak_hz(loop)                     offset of that peak
step_response(loop, kind, t, x)   e at times t after a step at t = 0
from_corner(corner, ratio, trim)  loop at the band the search picks and its lock vtune
================================  ==============================================================

Reference edges fall at t = 0, T, 2T and so on. A phase step of x seconds makes every
reference edge from t = 0 on late by x, so e starts at -x. A frequency step raises the
ratio by x for every cycle after the edge at t = 0, so e is 0 at t = 0 and the edge at T is
late by x T / ratio.

3. Noise
========

Each source is referred to a time error where it enters and carried to the output through
its own transfer, as listed below. The result is a one-sided time-error density at the
output, and its phase noise is quoted at the output frequency (half the oscillator, 1.5625
GHz at 15.625).

==================  =========================================  ===================
Source              Input                                      Transfer
==================  =========================================  ===================
oscillator          free-running phase noise at 3.125 GHz      1 / (1 + G)
pump                white and flicker current while it drives  G / (1 + G)
R1                  4kTR1, divided by C1 and C2 onto vtune     1 / (1 + G)
DTC jitter          white, once a reference cycle              G / (1 + G)
divider jitter      white, once a reference cycle              G / (1 + G)
DTC quantisation    one step, uniform, taken as white          G / (1 + G)
output jitter       white, on each output edge                 1
==================  =========================================  ===================

The oscillator's phase noise is interpolated in log frequency between its given offsets
and carried on with the end slopes beyond them. Locked, the pump drives only for the
detector's reset pulse, so its white density is scaled by the duty cycle and its flicker
density by the duty cycle squared. The divider jitter is that of the feedback edge, the
prescaler's output and the divide-by-2 with the ck0 buffers that clock it. The output
jitter is what the divide-by-2 and the phase buffers add to every output edge at 1.5625 GHz.
The loop does not shape it, so a white jitter of sigma adds 2 sigma^2 / 1.5625 GHz to each
Hz of the output. The reference buffer and the detector's flops are left out. Jitter is
integrated from 10 kHz to 50 MHz and excludes the reference. Because the oscillator's noise
comes from its impulse sensitivity and .noise, and the other inputs from device noise, every
jitter figure is an estimate.

4. Fractional spur
==================

The first-order accumulator leaves the divider edge k early by acc(k) ckpre periods, where
acc(k) is k x frac modulo 1 and repeats after 65536 / gcd(frac, 65536) cycles. The DTC
delays the edge by its delay curve at K acc(k), rounded half up and held at code 1023 as in
the logic. K after LMS is taken as the value at which the least-squares slope of the delay
over the residues equals one ckpre period. A relative K error is then applied, and K is
rounded to the 1/64 code of the K word. The error left on each edge, mean removed, is
transformed over one whole period, each line is carried through the sampled closed loop,
and a line of A seconds peak reads 20 log10(pi f_out A) dBc at the output frequency f_out.
A 2.04 ps line is -40 dBc at 1.5625 GHz.

The sweep holds every ratio from 15.25 to 15.97 in steps of 0.01 and, for every fraction p/q
with q up to 8, the ratios p/q plus and minus the offset that places the pattern's slow line
at 0.1, 0.2, 0.3, 0.4 and 0.5 MHz and at the closed-loop peak of the loop at p/q. Near p/q the pattern drifts by q
times the offset each cycle, so the line lies at q x offset x 100 MHz. Every ratio is an exact
16-bit frac word.

5. Figures
==========

model.report prints the figures below for one corner's parameter set (python3 -m
model.report CORNER.toml --k-error X). A parameter set that is missing or garbled, holds a
pump, DTC, divider or output noise of zero, or gives a figure that is not finite ends the
run with an error and prints no figure.

==================  =====================================================================
Figure              Content
==================  =====================================================================
bandwidth_mhz       printed twice, the lowest and the highest over ratios 15.25 to 15.97 and 16
peaking_db          largest over the same ratios and 15.625
jitter_ps           estimate, largest over 15.25, 15.625 and 15.97
frac_spur_dbc       largest line of the sweep, with the K error taken with both signs
==================  =====================================================================

Notes after the figures give the ratio, band, lock vtune and Kvco of the lowest and highest
bandwidth and of the worst peaking. model.plots draws the phase noise by source at 15.625 and the tuning curves and Kvco of the
bands that the sweep locks in, from the same parameter set (make model-plots
MODEL_CORNER=FILE).

6. Checks
=========

The tests in tests/test_model_*.py hold the model to the known answers below.

=================================================  ===============================================
Case                                               Known answer
=================================================  ===============================================
type-II loop with C2 = 0                           bandwidth, peaking and peak from wn and zeta
phase and ratio steps of that loop                 damped cosine and sine of the closed form
impulse charge against pump pulses                 within 0.1 ps over a 100 ps phase step
oscillator a / f^2 through that loop               a pi^2 / (2 zeta wn)
white edge jitter through that loop                noise bandwidth wn (1 + 4 zeta^2) / (8 zeta)
white output jitter, any loop                      sigma (2 x 49.99 MHz / 1.5625 GHz)^0.5
cubic tuning curve on the fine grid                its exact slope and frequency
tanh bend of 50 MHz/V on the 30 mV grid            slope within 2%, where five points miss by 10%
grid cut two points past the lock point            the same lock vtune and Kvco
2.04 ps sine at 1.5625 GHz                         -40 dBc
2 ps INL harmonic at the peak, ratio near 15.5     -40 dBc plus the peaking, about -39 dBc
2% K error at 15.5015                              about 1 dB above -40 dBc, 4 dB above the grid
2% K error at 15.5015, loop peaking 1.4 to 1.5 dB  -38.8 dBc or worse
=================================================  ===============================================

The test parameter set tests/cases/model_typical.toml holds typical block figures typed in
from a sign-off run, with assumed noise inputs, and serves the tests alone.

7. Plots
========

doc/img/phase_noise_slow.png and doc/img/tuning_slow.png are drawn from
tests/cases/model_slow.toml, the parameter set that the model bench wrote at slow in a make
bench run of commit fb95f23, copied by tests/cases/make_corners.py --plots-only (its header
names the run). Its noise inputs are estimates from simulated sensitivities and device
noise, so the phase noise plot is an estimate too.
