..
   ==============================================================================
   failures.rst  Design failures met, with cause and fix
   ==============================================================================

=========================
DESQO design failures
=========================

Each note gives what failed, why, and what changed. Figures are from ngspice runs of the
schematic unless a note says otherwise.

1. Prescaler
============

1.1 Slow retiming path
   The first cut fed the retiming flop from the last counter bit through an inverter, a
   444 ps path at the slow corner that left 111 ps of slack at 1.8 GHz. The flop now takes
   z = nor(qa, qb), whose edge follows qa alone (374 ps, 173 ps of slack).

1.2 Floating TSPC nodes at the operating point
   With the bench clock starting high, the fast corner's operating point fell back to true
   gmin stepping because the TSPC input nodes floated. The bench clock now starts low, which
   drives them.

2. DTC
======

2.1 PMOS loads on a rising ramp
   A depleted PMOS gate still loads the ramp by 0.3 fF, so the first cut gave 1.27 ns of
   offset and a 2.5 ps step at typical. The loads are now nfets on a falling ramp.

2.2 Ramp not recharged
   With a 4 um reset pfet the segment weights collapsed from 50 ps to 4 ps, because the ramp
   was not recharged in the 5 ns low phase. The reset pfet is 16 um.

2.3 Bowed transfer curve
   A 0.3 um sense inverter driving the output load bowed the curve by 7 ps at the slow
   corner. A minimum-length sense stage now drives only a latch, and the output is buffered.

2.4 Short prescaler low phase
   The prescaler output is low for only about 2 ns, which left 1.4 mV of ramp residue at
   3 ns. The latch now starts the reset as soon as out fires.

2.5 First edge 0.5 ps off
   A floating latch node gated by in loaded in differently on the first edge. The enable now
   comes from a separate inverter off the timing path.

3. Accumulator
==============

3.1 Single-cycle multiply
   An accumulator with the 16 by 16 code multiply in the same cycle had -9.7 ns of setup
   slack at ss_100C_1v60 in the stock flow. The code is now computed over two more refck
   edges, and mc is delayed with it so both come from one update. The loop bench places its
   reference on the divider's steady edge grid to allow for the two reset cycles.

3.2 XSPICE delays in the co-simulation
   A d_cosim delay of 10 ps stopped ngspice 45 with "timestep too small" at a refck edge, and
   adc_bridge delays of 5 or 10 ps gave "time reversal" errors from the Icarus shim. Both are
   1 ps now.

4. Loop bench
=============

4.1 Detector flop set at the operating point
   In the first closed loop the operating point left the down flop of the PFD set, so the
   pump pulled vtune from 1.00 V to 0.35 V before the first reference edge, and the run began
   far from its preset. The deck now fixes the flops' state with .ic, and the alignment run
   checks that vtune holds until the first divider edge.

4.2 Trap stopping at the last time point
   Preset decks whose stop time was an exact multiple of the maximum step stopped with
   "timestep too small" at the very end, 2.5e-24 s short of the stop time, where the summed
   steps fell a rounding error short of it. Every transient now stops half a maximum step past
   a whole number of steps.

4.3 Co-simulation and behavioural state across runs
   Icarus under d_cosim runs once per ngspice session, and a B-source using ddt() lost its
   state after the first of several runs in one deck. Decks that loop over operating points
   therefore hold no co-simulated logic, and the behavioural oscillator uses a behavioural
   capacitor instead of ddt().
