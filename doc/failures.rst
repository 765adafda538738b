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
   gmin stepping because the TSPC input nodes floated. Starting the clock low was not enough:
   with ck low the outputs q1, q2, qa, qb and r hold only charge, and at the fast corner the
   operating point left them near 0.85 V and reached the DTC bench only by the transient
   fallback. Every deck that holds the prescaler now sets them with .ic to a state in the last
   quarter of a count.

1.3 Output edge moves with the modulus at slow and cold
   In the crossing run at ss, 1.71 V and -40 C (make crossings), the prescaler bench read
   15.902 and 15.098 for the ratios with mc toggling each output period, against 15.99 to
   16.01 and 14.99 to 15.01. The two periods still add up to 31 ck periods, so the count is
   right, but an output edge after a count of 16 comes 61 ps later than one after a count
   of 15. The held ratios are exactly 16 and 15 there, and the slow corner at 125 C passes.
   A rerun of the same deck with its waveforms saved shows that z falls only 141 to 150 ps
   before the sampling edge of the retiming flop, and the clock-to-output delay of that
   edge is 264 ps for 141 ps of setup but 203 ps for 150 ps. The flop's input node has
   too little of the low clock phase left to charge, so the flop works at its setup limit.
   The bench's retiming slack figure was invalid at this crossing, because it took the
   sampling edge from the output edge and the flop had slipped to the next clock edge in
   the 1.8 GHz run. The fix is note 1.4.

1.4 Faster count-end path
   At ss, 1.71 V and -40 C the path from the launching ck edge to the fall of z took 471 to
   481 ps. Of this, 85 ps was the fall of q1, 115 ps the rise of nq1, 184 ps the rise of qa
   and 92 ps the fall of z, and the retiming flop's input node crossed mid-rail only 48 to
   64 ps before the sampling edge. Counter a's output pfet is now 2 um (was 1), the q1
   inverter 1.5 um a side (was 1, equal widths keep its low threshold) and the z pull-downs
   1.3 um (was 0.65). In a hand run of the toggled-modulus deck the path now takes 368 to
   373 ps there, z falls 250 to 255 ps ahead of the sampling edge, and the input node crosses
   mid-rail 181 to 187 ps ahead of it. The clock-to-output delay is 185 ps after either count.
   The bench's clock is even. The divider's own ckpre is high for 67% of the period at that
   crossing, and in a copy of the iqdiv bench's deck with its waveforms saved, z falls 294 ps
   and the input node crosses mid-rail 143 ps ahead of the sampling edge there (185 and
   97 ps before the change).

   A stronger input stage in the retiming flop alone (two 3 um pfets, the clock device next to
   the supply, z pull-downs 1.3 um) was also run by hand at that crossing. It met the ratios
   with the input node crossing mid-rail 107 to 116 ps ahead of the sampling edge. At 1.8 GHz
   that fell to 40 to 50 ps and the toggled ratios read 15.984 and 15.016, and the change
   also moves the flop whose delay the loop uses. It was not taken.

   The bench now finds the sampling edge from the launching edge, the count's last rise of
   nq1, so a flop that slips an edge reads as negative slack. The prescaler bench gives the
   following figures after the change. The slack is taken at 1.8 GHz, and the delay is from
   the retiming clock edge to the output edge.

   ==============  ==========  ==========  ==========  ==========  ==========
   corner          ratio 16    ratio 15    slack, ps   delay, ps   supply, uA
   ==============  ==========  ==========  ==========  ==========  ==========
   typical         15.99968    15.00032    282.1       138.8       91.5
   slow            16          15          194.3       180.2       91.4
   fast            15.99968    15.00032    341.1       109.1       91.8
   slow_cold       16.00016    14.99984    195.9       184.6       83.3
   fast_hot        15.99968    15.00032    288.9       134.8       93.2
   ==============  ==========  ==========  ==========  ==========  ==========

   The clock-to-output delay moved by less than 0.3 ps at typical, fast and fast_hot. At slow
   it grew by 4.6 ps, from 175.7 ps. With z early, the node between the flop's evaluating
   pair charges to about 1.05 V before the clock edge (0.86 V before the change), so the
   precharged node has more charge to lose. The supply current rose by 3.2 to 3.6 uA (about
   4%). Each bench run took 128 to 159 CPU seconds.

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

2.5 Slow output edge
   The output edge into the real detector and flop load is 125 ps (10 to 90%) at typical,
   where 45 ps was intended, because the sense node's small devices drive the latch slowly.
   It is left as it is. A sharper edge needs another stage and fresh INL and noise runs, and
   the jitter budget must take the measured edge.

2.6 First edge 0.5 ps off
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

4.3 Reference edge before the logic left reset
   Once the tank started at its settled common mode, the first divider edge came at 2.2 ns,
   and the first reference edge fell before the accumulator left reset at 3 ns. The logic
   missed that edge, the modulus and code ran one cycle late, and the typical run began with
   a 240 ps jump that the loop then had to pull in. The logic now leaves reset at 1 ns, and
   the bench stops if the first reference edge comes less than 1 ns after that.

4.4 Co-simulation and behavioural state across runs
   Icarus under d_cosim runs once per ngspice session, and a B-source using ddt() lost its
   state after the first of several runs in one deck. Decks that loop over operating points
   therefore hold no co-simulated logic, and the behavioural oscillator uses a behavioural
   capacitor instead of ddt().

4.5 Whole transistor run over its time in CI
   The decision to run the whole loop on transistors at typical and slow rested on 100 ns
   cost runs timed in an earlier session: 49.9 s at typical, 19.1 minutes projected for
   2.3 us. On the machine of this session the same deck took 328 s for 100 ns. In CI the
   typical loop bench was stopped by its 45-minute time-out, and a rerun here on a clean
   clone was stopped the same way, 33 minutes into the settling run after the presets. The decision was taken again from cost runs on this machine (the
   datasheet's run cost section): every corner now takes the plan's fallback, a settling run
   with a behavioural oscillator and dividers fitted at the corner and ten reference cycles on
   transistors alone, which also give power_mw.

4.6 Flop alignment run stopped as refck fell
   The loop bench's flop preset first runs the flop with fb about 1 ns behind refck to find
   the skew that lines them up. At typical that 8 ns run stopped with "timestep too small" at
   the falling edge of refck, 6.975 ns in, for every trim code and also with gear; the
   bisection runs, with fb near refck, ran clean. The alignment run needs only the two rising
   edges, so it now stops at 5 ns (loop bench at typical).

4.7 Check run's vtune test passed a dead pump
   The first form of the check run's correction test asked for the error to shrink from the
   third cycle to the tenth, or for vtune's cycle mean to fall over the same cycles. At
   typical the tank's start-up lifts vtune's mean by about 70 mV in its first 2 ns, and that
   lift drains into C1 over about 30 ns with or without the pump. In a hand run of the check
   deck with the pump's output cut (a deliberate test bug in a copy of the cells), vtune fell
   by 30 mV from the third cycle on and the test passed, and with the pump working the error
   grew from 136 to 150 ps before it turned. The test now asks for the error to fall back 5%
   from its largest value, or for vtune's last cycle mean to end 0.5 mV below the vtune the
   run started from. The working loop gives 0.90 and 24 mV, and the cut pump 1.00 and 4.6 mV
   above its start, so it fails (loop bench at typical, and the hand run).

4.8 Code and mc changed during a DTC ramp
   At fast the ratio-step run read a code margin of -1.34 ns (row code_settling), while its
   check and phase-step runs read 6.79 and 8.13 ns. The logic changes the code and mc on
   refck, and in lock the DTC's output edge lands on refck too. After the step to 15.640625
   the DTC output lagged refck by up to 129 ps for 33 cycles, and the co-simulated outputs
   came 0.11 to 0.13 ns after refck, so mc and the code bits changed 1.13 to 1.34 ns into
   ramps whose output was still to come. Typical and slow passed only because their
   co-simulated outputs came 0.3 to 0.5 ns after refck, later than the lag there. The race
   of design review finding L6, a c7 step that moved the fourth edge by 133 ps, has the same
   cause. The frac word was not at fault, because every output of the accumulator is a
   register on refck.

   The top level now holds the code and mc in kit latches that close from the DTC input edge
   to its output edge (dtc_busy is divout and not fb), so the DTC and the prescaler take a
   change only once the ramp has fired. The bench judges the held lines and the plates, and
   prints the logic's own outputs beside them. At fast the ratio-step run's held lines keep
   7.52 ns while the logic's outputs still read -1.35 ns, and the loop's error at each edge
   moved by 4.7 ps at most. The latches are dlxtn_1, whose drive slows c9 into its 26.88 um
   plate driver by up to 0.9 ns, so the check run's plates come 0.4 to 0.6 ns later than
   before (5.67 ns at typical, 5.58 ns at slow, 6.26 ns at fast). Loop bench at typical and
   slow, and at fast its check and phase-step runs with the ratio-step run alone from the
   same presets.

4.9 Step rows that passed a wrong model
   The step rows built their model from the loop bench's own presets, to which the fallback's
   oscillator is also fitted, so Kvco and the vtune capacitance were equal on both sides by
   construction, and the phase-step model was scaled to the deviation at the first edge
   (design review, finding C1). The model now comes from the model bench's own block runs,
   made inside the loop bench (desqo.modelbench.comparison_loop), and each step is judged over
   its whole window against its size with no matched point. Rescored on the runs recorded at
   4c36ccd, the whole-window error alone still passed C2 x3 (19.2% phase step, 18.2% ratio
   step) and read 17.5% for Kvco x0.7 on the phase step. A second-order response is therefore
   fitted to the transistor and model responses, and each figure is the largest of the window
   error and the differences of the fitted natural frequency and damping. On those runs C2 x3
   then reads 46.0% (damping), Kvco x0.7 25.0% and 31.1%, Kvco x1.4 22.3% and 44.6%, R1 x0.6
   71.8% and 65.7%, and the model as recorded 6.7% and 5.8%.

4.10 Model Kvco from a five-point curve
   The first loop bench run with the model bench's own loop (hand run of comparison_loop at
   4c36ccd on the cells of the typical run) gave a model Kvco of 94.8 MHz/V at 0.852 V, against
   108.0 MHz/V for the fallback's fit at its lock vtune of 0.810 V (+13.9%). The model read
   Kvco as the interpolated segment slope of five six-cycle points, whose slopes either side
   of vmid were 85.8 and 112.7 MHz/V. The model bench now reads Kvco on a 30 mV grid about
   each lock point (branch model, finding C10), which gives 106.2 MHz/V at 0.835 V and +1.7%
   (loop bench at typical). Row fallback_oscillator_gain now holds this difference to 10%.

4.11 Bench time on its longest path
   The loop bench took 27.7 minutes wall and 63.6 CPU minutes at typical (4c36ccd), of which
   4.9 minutes were presets before the settling runs, which then ran 22.8 minutes. A larger
   maximum step in the settling runs was tried over their first 600 ns: 100 ps and 200 ps took
   16% and 23% fewer points, since the points gather at the edges, and moved the DTC output
   edges by up to 9.1 and 4.0 ps against 50 ps, so 50 ps stays. The DTC gain run was bound by
   its 2 ps maximum step; 5 ps gives K within 0.001% (the same accumulator word) in half the
   CPU time. The settling runs now start once the oscillator and DTC presets are in, and the
   flop preset, the check run and the comparison's model runs share the third thread.

4.12 Fallback's Kvco 10.1% above the model's at slow
   In the loop bench at slow (d701b77, loop code of 5f02c3e) the fallback's oscillator read 117.7 MHz/V at its lock
   vtune of 0.726 V and the model 106.9 MHz/V at 0.771 V, so +10.13% against the 10% of row
   fallback_oscillator_gain (typical +1.67%). The loop bench's three preset points put band 5
   at 3.1312 GHz at vmid (0.781 V), while the model bench's tuning walk reads 3.1261 GHz there,
   so the fallback reaches the target 45 mV lower. Its quadratic over the 0.3 V window also
   bends more at slow (-0.080 GHz/V^2 against -0.011 at typical), and at the model's lock
   vtune it would read 110.5 MHz/V (+3.4%). The step rows still read 9.2% and 7.6% there.
   Cause of the 5 MHz: a hand run of 80 ns of band 5 at vmid at slow (its deck is not kept)
   read 3.1324 GHz once the tank had settled, about 20 cycles in. The model bench's window,
   rises 4 to 10 (1.1 to 3.0 ns), read about 5 MHz low, since the tank's amplitude and common
   mode are still moving there; the start of the compensation well moved the figure by 0.4 MHz
   only, so the cause of note 9.12 is incomplete. The loop bench's preset window, rises 12 to
   32, read within 0.3 MHz of the settled figure. So the model bench's walk is the run that is
   off.
   With the oscillator change of note 5.12 the loop locks in band 4 at slow, and the loop
   bench at 513171d read 123.6 MHz/V at 0.745 V against the model's 113.2 MHz/V at 0.789 V,
   +9.16%, within the row. The two lock vtunes lie 43 mV apart, which at 113 MHz/V is about
   5 MHz, as before; no settled run of band 4 was made to confirm it. Not mended here: a walk whose windows start once the tank has settled
   lengthens every tuning point, and the model bench's run time is what finding C8 asks to
   shorten. The row holds the difference, and its margin at slow is 0.84 points.

4.13 Sign-off past its time
   The .ci/run of 4db1f24 on a clean clone took 76.2 minutes wall and 524.5 CPU minutes on 8
   cores (the run before, on 513171d, 77 minutes), against the 60 aimed at and the 75 that
   the run is held to. The spec group (3771 s) is bound by the machine's throughput, 6.9
   cores on average, and the three loop benches take 282 of the 524 CPU minutes: their decks
   are memory-bound, so each took 86 to 102 CPU minutes against 71.5 alone, and the settling
   runs at fast ran 43.5 minutes wall for 31 CPU minutes. The faults group (678 s) waits on
   the model bench at three corners for the fault on loop_bandwidth. Tried: the tests on
   every core (204 s to 78 s, kept); a model-row fault on the one model row held at a single
   corner, jitter at slow, so that the faults group runs the model bench once, with two slips
   on patched copies of 994f142 and 4db1f24 (make bench at slow): the pump's reference row
   doubled read 1.09 ps, and every pump unit drawn 0.5/0.5 um in place of 2/2 um (flicker
   corner 909 kHz) read 1.15 ps, both within the 2 ps, so the fault stays on loop_bandwidth.
   A larger step in the settling runs was turned down in note 4.11, and KLU gains about 7%
   in the loop's transient by the machine's tool notes and once changed the loop's path
   (finding L6). Not mended: the loop bench's CPU time,
   which sets the run, needs a cheaper fallback deck (fewer devices per edge or a phase-domain
   divider whose edges do not depend on the analog step); listed as ci_time in
   signoff/pending until the mend below. The loop bench at fast ran 57.2 minutes wall against its 60-minute
   time-out, and the model bench 25.5 against 40, so a machine 40% slower would have failed
   the run on a time-out: the time-outs are now 90 and 60 minutes. The .ci/run of 95a269d,
   with those time-outs, printed the same figures and took 75.9 minutes wall and 529.4 CPU
   minutes. The loop bench's presets, 13.7 minutes of the critical path at fast, were then
   split: the DTC gain's 17 codes go in three runs and the reference buffer's run beside
   them, off the oscillator chain, and the three tuning points run side by side. In hand
   runs at fast on this machine, each with two or three other runs beside it, the DTC side
   took 66 s against 136 s for the one gain run (K 760.036 against 760.051, the first code's delay 8 fs
   apart, since it is no longer the first edge of its run), and the oscillator chain 97 s
   against 112 s with the same band, vtune, Kvco and fit. The band search, 71 s of those 97,
   stays one serial bisection. The .ci/run of 520baef, with the presets split, took 83.9
   minutes wall and 572.0 CPU minutes with the same figures (datasheet, section 8.2): the
   presets at fast fell from 13.7 to 7.8 minutes, and the settling runs took 34 and 37 CPU
   minutes against 31. The same 150 ns of the typical settling deck took 93.6 s of CPU beside
   one other run and 211.4 s as the spec group ended and the faults group began, so the
   sign-off's length follows the machine's load as much as the benches' own paths. The kit
   models' bypass option (.options bypass=1) was tried on that stretch: 71.5 s against 93.6 s side
   by side, with the divider and DTC edges moved by up to 4.4 ps and refck by 0.2 ps.
   Against a 25 ps maximum step over the same 150 ns, the 50 ps step moved the DTC edges by
   2.2 ps at most and bypass by 3.7 ps. A whole loop bench at fast with bypass in the settling
   runs (make loop on a patched copy of c7295fd, alone on the machine, 34.2 minutes wall)
   read a lock error of 4.01 ps against 2.63, a ratio-step figure of 9.06% against 4.67 and a
   phase-step figure of 4.52% against 4.69, from settling runs of 30.6 and 28.9 CPU minutes.
   Bypass is turned down, since it doubles the ratio-step figure for a small gain.
   Copies of that 150 ns stretch run side by side took 94 s of CPU each two at a time, 134
   to 148 s four at a time (155 s wall), 117 to 146 s eight at a time (151 s wall), and 211 s
   as the spec group ended and the faults group began. Four at a time ran slower than eight,
   so the machine's own speed moved between those runs, and the figures bound the effect of
   load only roughly. The load average reached 26.6 in the spec group, since signoff starts eight benches
   and the loop, model and logic benches each start three or four runs of their own.
   Tried next: a limit on the project's own ngspice runs, one a core for the whole machine
   (desqo/spice.py, MachineSlots, with tests/test_slots.py), shared by every bench process
   and by the planted faults' copies of the project through lock files in the temporary
   folder; the loop bench's runs take a free slot ahead of the model and spur benches' runs,
   since its settling runs and the check chain beside them are the longest path. signoff's
   own deck benches and the logic bench's Icarus processes stay outside it. Mended: the
   .ci/run of 3b528cf on a clean clone took 59.7 minutes wall and 425.1 CPU minutes with the
   same figures (datasheet, section 8.2); the spec group fell from 4080 to 2750 s and the
   loop benches from 318 to 242 CPU minutes, and the load average stayed near 8 to 10. A
   second run, of c71d7ca (documents only), took 68.5 minutes wall and 470.9 CPU minutes on
   the same quiet machine, its settling runs 10 to 22% slower in CPU time: within the 75
   minutes, and over the 60 aimed at when the machine runs slow.

4.14 Co-simulation hung with its compiled file missing
   The CI run of 96c69b1 failed after 688 s: the test that runs the accumulator deck with its
   compiled file deleted, to see the log check find the failure, ran into its 600 s time-out.
   ngspice had printed "Unable to open input file" and its first reference value, then sat at
   time 0. The same deck run 24 times side by side here (stdin from /dev/null) hung twice
   and ran on as documented 22 times, and the test run 16 times side by side hung once, so
   the Icarus shim has a race when its file cannot be opened. Mended: the loop bench looks
   for every compiled file that a deck names before it starts ngspice (cosim.check_files,
   with its tests), and the test keeps the ngspice run, with a 180 s time-out, and lists a
   hang as an expected miss of the tool in the test output rather than a pass.

4.15 Fallback's oscillator fit off its band at fast with the extracted divider
   The .ci/run of c615597, the first with the extracted divider in the loop bench, failed at
   fast: the lock vtune, 0.752 V, lay below the fallback oscillator's fit window about vmid
   (from 0.786 V), where the fitted oscillator holds its gain at zero, so the phase-step run
   never locked and the lock figures were read from an empty record. Mended in adb06bf: where
   the lock vtune lies within 50 mV of an end of the window about vmid, a second window about
   the lock vtune gives the fit (desqo/loop.py, tune_window and recentred, with tests). The CI
   run of a20ed09 then read the fallback's Kvco 13.3% below the model's at fast (row
   fallback_oscillator_gain, at most 10%). The loop's band search had started the tank at a
   common mode of 1.05 V, and the oscillator's compensation well, which settles over about
   0.3 us, then read every band 11 MHz off for the whole run (band 15 at vmid 3.1315 GHz
   against 3.1424 GHz): the loop took band 15, locked at 0.751 V, and fitted a curve the model
   bench, which took band 16, does not see. Mended in 0a81207: one run at the middle band
   gives the tank's common mode (1.20 V at fast), and the search starts from it. Run by hand
   on the header and netlists of a loop bench run at fast of 497da1a, whose extracted divider
   still had 6 um tail fingers (desqo.loop.oscillator_preset alone, 332 CPU s in six runs),
   the preset took band 16, vtune 0.913 V, and a Kvco of 97.3 MHz/V
   against the model bench's 99.1.

4.16 Logic without a divider clock at the top level
   desqo_ctrl counts its band-search races, the lock detector's exact windows and its slips
   on divck, the prescaler's output, but the top level brought out only refck and the flop's
   decision toward the logic; divout and fb stayed inside. With divck still, the race
   handshake times out and the search raises band_fail, so the shipped top level and logic
   together could not lock. No bench joined them: the logic bench drives divck from the
   model's divider, the reset test from its testbench, and the loop bench co-simulates the
   accumulator alone. tests/test_ports.py now elaborates desqo_ctrl with Yosys, reads the top
   level, and fails for a logic port with no top-level port of its width or an input that
   does not leave through a kit buffer; on the tree before the fix it failed on divck alone.
   divout now leaves through a kit buf_2 as divck_logic (1.7 fF more on divout), and the
   prescaler and loop benches load it with 27 fF, the clock pins of the logic's 15 flops on
   divck. The prescaler rows held at typical, slow and fast (signoff sim, one corner a run);
   at typical the clock-to-output delay went from 138.8 to 141.1 ps against the same bench
   without the buffer. The loop bench at slow, against the same run without the buffer, read
   the phase-step agreement 4.67% (5.95 before), the frequency-step agreement 6.55% (7.36),
   the lock error 2.55 ps (2.68), the flop's reach 39.79 ps (39.47), the code margin 5.577 ns
   (5.579) and power 30.60 mW (30.59); the oscillator fit's 9.48% did not move.

4.17 Sign-off past CI's 120 minutes
   CI's run of 586ace2 was stopped at its 120-minute limit in the faults group, after the
   spec group had ended; the .ci/run of 97dcbec, the same benches, had taken 114.1 minutes
   and 783.6 CPU minutes here, and that of 0a81207 90.8 and 595.6 on a faster machine. The
   faults group alone took 28 minutes: the fault on loop_bandwidth reruns the model bench at
   three corners, two at a time, each with four runs at once. Magic extracts every finger of
   the drawn divider as a device of its own, 404 MOS devices where merged fingers give 70,
   141 of them the tails' and the mirror diode's 12 um fingers, and the divider enters every
   oscillator run of the loop, model and spur benches.
   Tried and turned down: a behavioural prescaler whose edges come from the integral of its
   clock's frequency on a capacitor, so that the settling runs take no step at the clock's
   own edges (300 ns of the fallback deck at slow, run by hand three at a time beside a model bench:
   8371 accepted points against 9670, and 335 against 319 CPU s, since the detector, pump,
   DTC and code lines set the steps); the same deck with a 200 ps maximum step, 7626 points
   and 301 CPU s. Merging the parallel devices of the kit's cells and of the pump's unit rows
   as well ran 100 ns of that deck in 71.0 CPU s, against 90.2 in an earlier run of the
   deck as given, but the loop bench at slow
   (signoff sim beside the model bench) then read the phase-step agreement 7.42% against
   4.67, the lock error 3.43 against 2.55 ps and the flop offset -6.56 against -10.31 ps,
   from the time steps alone, so those stay as given.
   Mended: the loop, model and spur benches now include signoff's netlist with each
   subcircuit that signoff/desqo.toml draws (the divider) holding its parallel fingers as one
   device with m and mult, whose junction areas and perimeters are the fingers' mean, so that
   their sums are unchanged (desqo/spice.py, merge_parallel, tests/test_merge.py). Where the
   kit's mismatch is on, each finger draws its own offset and the fingers stay apart.
   signoff's own deck benches (vco, vcodrift, iq and the divider's configuration) simulate
   the extracted netlist as signoff gives it. An oscillator tuning run of the model bench at
   slow, by hand, merged and as given side by side, printed every frequency and common
   mode to 10 digits as before, in 45.4 against 102.7 CPU s; 20 ns of the loop's check run,
   the two side by side, took 135.3 against 176.0 CPU s for the same 3449 points, whose times
   moved by 1.7 ps at most. The loop bench at slow (signoff sim of 9cd4bc7, alone on the
   machine but for those two check runs in its first minutes) printed
   every figure as the run without the merge did, except the check run's detector balance,
   57.0384 against 57.0322 ps, its error ratio, 0.706905 against 0.706841, and its vtune move,
   23.776 against 23.837 mV. Its oscillator presets took 142 against 282 CPU s, but the
   bench took 89.0 CPU minutes against 73.9, since its unchanged settling decks took 1789 and
   1809 CPU s against 1316 and 1257: the machine ran about a third slower than in that run.
   The model bench also starts as many runs at once as its process has cores, not four, so
   that the last corner of the fault on loop_bandwidth, which runs alone, has the machine.
   The .ci/run of aca0214 then printed every row's worst figure as that of 97dcbec did, in
   94.1 minutes wall and 720.3 CPU minutes on a machine slower again (the loop benches'
   unchanged settling runs took 2205 to 2833 CPU s each): the model benches' block runs took
   1215 to 1778 CPU s against 2103 to 3117, and the faults group 835 s against 1685. That is
   25.9 minutes inside CI's limit and still over the 75 minutes that the run is held to, so
   ci_time stays in signoff/pending; the loop benches, 367 of the 720 CPU minutes, set it.

5. Oscillator
=============

5.1 Standard-threshold pairs
   The NMOS and PMOS pairs in standard-threshold devices needed more than 1.8 V of
   gate-source drop between them and left the tail 0.06 V. The pairs are low-threshold.

5.2 Model bins by total width
   Runs without the hsa compatibility mode picked model bins by total width, so a
   16-finger 0.42 um switch got a bin with negative mobility. Every run uses the start-up
   file that signoff writes, which bins by finger width.

5.3 Band bank that did not scale
   In the first bank the switch parasitics did not scale with the bit weight (a 24 MHz step
   against 16 MHz at code 15 to 16), and long pull-up PMOS gave an off-state Q of 11. Each
   bit is now made of equal units, and the plates are biased through 100 kohm xhigh_po from
   the inverted bit.

5.4 Start kick across the coil
   A 0.5 V .ic across the coil drove about 108 mA through it at the operating point, and some
   band codes stalled. The kick is 0.1 V.

5.5 Drift with temperature
   The capacitance of the cross-coupled pairs rises with temperature, which moved a fixed
   band by about -17 MHz from -40 to 125 C and exceeded the reach above vmid when hot. A
   second varactor pair with its well at the tank common mode loses capacitance with
   temperature and cancels most of it.

5.6 Drift bench started off its settled state
   The compensation well settles with a time constant near 0.3 us, and every 10 ns run of
   the drift bench started it at the kick's 1.05 V, so the bench showed 0.5 MHz of drift at
   1.71 V where the settled circuit drifts 5.9 MHz. Each run now starts the kick and the well
   at the tank's mean common mode from the run before, and the loop bench starts them at the
   common mode that its oscillator preset measured.

5.7 Varactor wells without their substrate junction
   The kit's MOSFET model carries only source and drain junctions, so the varactors' n-wells
   had no junction to the substrate and the vtune node read about 30 fF low. Each well now has
   the kit's parasitic n-well diode, sized from an estimated outline. Kvco over the vtune-node
   capacitance then misses 350 MHz/V per pF at every corner, which stays open.

5.8 Reach above vmid when hot
   band_reach_above read 12.2 MHz at slow and 21.6 MHz at fast against 22 MHz, and at 125 C
   on the typical process a band chosen by a tied race had 12.6 to 14.8 MHz above vmid
   against the 17 MHz it needs. Hand runs of one band over vtune put the vtune that leaves
   equal reach on both sides at 0.92 V at -40 C and 0.82 V at 125 C (1.8 V), 0.78 V at 125 C
   and 1.71 V, and 0.775 V at slow, while vmid sat at half the supply. At 125 C the varactor
   also starts to invert near the top of the range, which flattens the curve there. vmid now
   comes from vdd, a pnp's Vbe and ground through three resistors and follows those points
   within 15 mV, and the varactors are 40 um wide in place of 36 um. The vco bench reads
   26.8 MHz above vmid at slow and 31.5 MHz at fast, and the vcodrift bench at least
   25.4 MHz at 125 C.

5.9 Kvco over the vtune capacitance
   filter_second_pole read 313, 299 and 281 MHz/V per pF at typical, slow and fast. Four
   changes were tried, in hand runs of one band and then in the vco bench:

   1. Varactor source and drain on vss rather than vtune. This ends the inversion at 125 C,
      but the p+ junctions then load vtune and the capacitance at vlo rose by about 10%. It
      was dropped.
   2. Low- and high-threshold varactors. The lvt device inverts inside the tune range, so its
      frequency falls again above about 0.95 V at typical. The hvt device gave 5 to 10% less
      Kvco at fast.
   3. A smaller tank swing (tail of 14 units in place of 16, 1.35 mA at typical), one well for
      both varactors and vmid that follows the curve. The vco bench reads 358 (typical),
      420 (slow) and 303 (fast). This is the design.
   4. A narrower PMOS pair, which lowers the tank common mode by about 50 mV. It gave about 5%
      more at fast, but at slow the varactor inverted within the range and the reach above
      vmid fell to 17 MHz.

   The fast corner stays about 13% short. Its tank common mode (1.15 V) holds the varactor in
   accumulation at vlo, where the charge per volt is largest, and its swing (2.5 V peak to
   peak, differential, against 2.1 V at typical) flattens the curve. The tail current follows
   vdd over R, 1.11 mA at slow to 1.66 mA at fast. A hand run at fast with 12 tail units
   (1.42 mA, near the typical current) read 335 against 305 for the design in the same kind
   of run, so a tail current that does not rise at fast, or amplitude control, is needed
   together with a lower tank common mode at fast. Neither was built.

5.10 Oscillator bench loaded apart from the loop
   The vco cell carried 10 fF on each tank node for its wire to the divider, and the top level
   added 8 fF for the same wire. The oscillator benches had neither the top level's wires nor
   the prescaler, whose clock input was an inv_4. The cell's tank wire is removed, and both
   benches now carry the top level's wires and the prescaler with mc set, as the loop does.
   The prescaler is needed: in one typical run with the inv_4 in its place the divider started
   only after 4.5 ns, and the tank then ran 10 MHz higher at vmid than with the prescaler.
   At typical the loop bench's oscillator preset now locks band 13 at 0.820 V and the vco
   bench at 0.826 V, where they read 0.912 V and 0.830 V before.

5.11 Oscillator benches over their CPU time
   The vco and vcodrift benches took 5 to 7 CPU minutes a corner against 3. Each band is now
   one run with vtune stepped from vlo to vhi, two runs pick the band nearest the target and
   give its tuning gain, and one more gives its reach and the vtune charge at both ends. The
   drift bench searches from an estimate rather than bit by bit, and its runs hold several
   tuning levels each. The vco bench now takes 125, 128 and 168 CPU seconds at typical, slow
   and fast, and vcodrift 122 s, with the machine's load near 8. Each run still pays about
   2 s for its initial solution, and the prescaler's dynamic nodes add about 30% to each
   transient.

5.12 Reach above vmid where the kit's resistors run low
   The crossing runs of d11b9dd read band_reach_above at 16.9 MHz and filter_second_pole at
   338 MHz/V per pF at slow_rc_low (ss, 1.71 V, 125 C, resistors and capacitors low). The tail
   current follows vdd over the bias block's xhigh_po resistor, so the oscillator drew 1.45 mA
   there against 1.12 mA at the slow corner, which differs only in its passives. The larger
   swing (2.0 V against 1.6 V peak to peak, differential) and the lower tank common mode
   (0.96 V against 1.03 V) take the varactor gate far enough below its well that it inverts
   from a vtune of about 1.15 V, and the curve falls again above it. Hand runs of band 22 at
   slow_rc_low, vtune stepped from 0.55 to 1.25 V in 50 mV steps (about 20 CPU s a run),
   compared the levers. Reach is read at the bench's vmid of 0.783 V. Three runs ended before
   their 1.25 V level (varactors 48 um, tail of 12 units, PMOS pair 64 um), and their reach
   above is read to 1.2 V, where those curves are flat.

   ===================================  ===========  ===========  =====================================
   Change                               Below (MHz)  Above (MHz)  Cost elsewhere
   ===================================  ===========  ===========  =====================================
   none                                 23.5         16.7
   varactors 48 um                      28.1         20.1         Kvco 20% higher at every corner
   tail of 12 units                     26.8         22.2         Kvco up, tank swing down everywhere
   tail of 12 units, varactors 44 um    29.0         24.2         Kvco 16% up at typical, slow swing
                                                                  1.38 V (0.34 V a side)
   hvt varactors                        22.5         21.5         Kvco 10% down at typical and fast
   PMOS pair 64 um                      23.0         21.9         bands 50 MHz lower
   tail of 13 units, PMOS pair 56 um    24.7         22.5         kept
   ===================================  ===========  ===========  =====================================

   The 12-unit tail leaves the divider less than the 0.35 V a side that its benches drive at
   the slow corner. The design now has a tail of 13 units (1.26 mA at typical) and a PMOS pair
   of 56 um, which raises the tank common mode by about 50 mV and moves the inversion up. The
   vco bench (schematic, one corner a run, 110 to 180 CPU s each) reads as follows. Each cell
   gives the figure before and after the change, from runs of a copy of commit 4c36ccd at
   typical and fast, from the crossings of d11b9dd and e1aafab (sweeps/crossings.txt), and at
   slow after the change alone.

   ============  ===================  ===================  ==================  ===============
   Corner        Below (MHz)          Above (MHz)          Kvco / Cvt          Kvco (MHz/V)
   ============  ===================  ===================  ==================  ===============
   typical       32.1 to 31.7         35.5 to 39.1         366 to 368          110.5 to 115.2
   slow          29.1                 33.1                 442                 125.7
   fast          31.3 to 29.7         31.9 to 33.2         306 to 302          97.3 to 100.3
   slow_rc_low   22.7 to 23.6         16.9 to 23.4         338 to 370          88.7 to 99.9
   fast_rc_high  28.8 to 25.1         36.6 to 37.7         315 to 305          109.8 to 108.2
   ============  ===================  ===================  ==================  ===============

   The highest band at slow reads 3.249 GHz (3.265 GHz before), and the oscillator's own
   supply 2.27 mW at typical (2.43 mW). The vcodrift bench at typical meets every row, with
   less margin than before: tie margin 3.6 MHz (6.7), reach hot 20.6 MHz (23.7), reach cold
   18.6 MHz (30.1), and after warming 11.6 MHz (14.7). Its drift at 1.71 V is -1.6 MHz (6.4).
   filter_second_pole at fast and at fast_rc_high stays short, for the cause of note 5.9.
   Kvco rises by 4% at typical and 3% at fast, and reads 125.7 MHz/V at slow, where the run
   before the change was not repeated. The model and loop rows must be run again.

6. Divider
==========

6.1 Clock stack without headroom
   Latches with their clock gates DC coupled at vdd/2 never toggled, because a stack of three
   devices has no headroom with threshold and body effect near 1 V. The clock pairs are AC
   coupled and rebiased at 0.7 vdd.

6.2 Self-biased converters
   AC-coupled self-biased inverters as CML-to-CMOS converters gave 23 to 38 ps of spacing
   error under mismatch, because each inverter's threshold offset becomes duty error. Each
   phase now has a differential converter with a mirror load.

6.3 Converter mirror offset
   The mirror-load converters still gave up to 10 ps under mismatch, set by the mirror's
   offset. A wide short input pair, 1 um mirror fingers and larger load resistors reduce it.

6.4 Ring at its balanced point
   A noiseless ring sat at its balanced point and never divided. Benches and the loop start
   the I latch 80 mV unbalanced with .ic.

6.5 Slow coupling bias
   Coupling nodes biased through 50 kohm settled over 5 to 10 ns. They are biased through
   10 kohm.

6.6 Spacing under mismatch at the slow corner
   The iqmismatch bench (20 fixed-seed samples of the kit's mismatch at the slow corner) read
   0.76 to 5.22 ps of spacing error against the plan's 3 ps, with 7 samples over. Runs with a
   10 mV offset on one gate at a time gave about 1.1 ps rms on each phase edge from the
   converter and buffers, in about equal parts from the input pair, the mirror's output pfet
   and the first buffer's pfet, and about 0.8 ps rms on each gap from the latches, mostly
   their clock pairs. Doubling the converter tails to 1.4 mA and widening the mirrors to
   16 um brought the worst sample to 4.49 ps (7 over), for 3.6 mW more divider power at the
   slow corner and a phase duty of 62% in place of 56%. A converter twice the size in every
   device, and a 30 um input pair, were worse in the offset runs, because the larger mirror
   and pair slow the edges that they drive. The row stays unmet.
   The clock pairs alone leave about 0.7 ps rms a gap, so a fix needs a larger clock swing
   at the latch gates or a converter and buffer chain with several times less offset.

6.7 Latch edges too slow for the converters
   Offset runs moved each transistor of the I latch and of the ck0 chain by three times the
   kit's threshold mismatch for its area, one at a time, at the slow corner. Summed in power
   over the four phases, they gave 1.55 ps rms a gap for the design whose worst sample read
   4.34 ps in the sign-off run of 877f0d8. The first buffer's pfet gave 0.66 ps, the
   converter pair and mirror 0.57 to 0.59 ps each, and the clock pairs 0.41 and 0.48 ps. The latch output crossed at 7.7 mV/ps, so the converter saw a slow edge. Latch tails
   of 2.8 mA with 260 ohm loads and 20 um data and hold pairs gave 1.36 ps. The data and
   hold pairs fell from 0.60 to 0.29 ps, but the 20 um track pair rose from 0.41 to 0.52 ps,
   because at twice the current it steers over a wider clock swing. Doubled converter tails
   on top gave 1.33 ps, so converter current alone does not help. The faster latch was kept,
   within note 6.9. The 19 runs of each set took about 300 CPU seconds.

6.8 Wider clock pairs and a larger first buffer
   Clock pairs of 40 um with 266 fF coupling capacitors, which keep 70% of the tank swing at
   the gates, brought the offset runs to 1.15 ps. A 32 um first-buffer pfet cut its own
   share from 0.62 to 0.36 ps, and with converter tails of 2.1 mA and 24 um mirrors the runs
   gave 0.98 ps. A copy of the iqmismatch deck with the same seeds read 0.44 to 3.42 ps,
   with sample 8 alone over 3 ps (about 310 CPU seconds). Without mismatch the I-to-Q gaps
   alternated by 0.57 ps against 0.22 ps before, because the coupling nodes (10 kohm with
   about 380 fF, 3.8 ns) had not settled within the 5 ns that the bench waits. This design
   was not kept as it stood.

6.9 Spacing under mismatch met
   On top of note 6.8 the coupling nodes are rebiased through 5 kohm, which brought the
   alternation back to 0.22 ps and the worst sample of the deck copy from 3.38 to 3.01 ps.
   Runs with 1.2% more resistance on one latch node showed that the load resistors, matched
   to 0.4%, added 0.37 ps rms a gap. They now have twice the area (0.29%). The converter
   pair is 30 um, the output pfet 48 um, and the first buffer's idle nfet 6 um, which holds
   the phase duty near 64%. The iqmismatch bench at the slow corner reads 0.46 to 2.91 ps
   over its 20 samples, worst at sample 8, and every sample meets the plan's 3 ps (307 CPU
   seconds). The offset runs give 0.97 ps rms a gap from the transistors.

   The cost is divider power and tank load. The iqdiv bench reads 32.9 mW at typical (22.5
   mW before), 26.8 mW at slow and 41.0 mW at fast, and an input capacitance of 83 fF a side
   in place of 44 fF. At the slow corner the oscillator's bands move down by about 1.2%
   (highest band 3.265 GHz in place of 3.304 GHz), and the reach around vmid is 27.8 and
   27.0 MHz. The phase duty spans 58.8 to 68.3% over the corners (56.6 to 64.0% before). The
   margin is small, so the drawn phase paths must stay matched.
   ckpre's high time grows with the phase duty. In a hand deck of this divider driving the
   prescaler as the top level connects them (16 runs at typical, slow, fast and the slow_cold
   and fast_hot crossings, at 3.05, 3.125 and 3.2 GHz, about 3400 CPU seconds), ckpre was
   high for at most 70.9% (slow_cold, 3.2 GHz), every toggled ratio read 16 and 15 within
   0.0003, and z fell at least 283 ps before the retiming flop's sampling edge. A scratch
   run of the old divider had seen the prescaler fail at 75%.

   Trials that were not kept, as worst samples of the same deck: mirrors of 0.25 um length
   raised the share of the converter's output-side input device from 0.41 to 0.60 ps in the
   offset runs, clock pairs at 0.18 um length gave 2.94 ps, data and hold pairs of 30 um
   with loads of twice the area again gave 2.90 ps, and those loads alone 2.94 ps. Clock
   pairs of 60 um with 400 fF gave 0.93 ps against 0.98 ps in the offset runs, but they load
   the tank further.

6.10 Divider benches timed before the coupling settled
   The iqdiv and iqmismatch benches started timing at 6 and 5 ns, while the clock coupling
   nodes settle with 5 kohm and about 380 fF (1.9 ns, 3.8 ns with the 10 kohm of note 6.8).
   Part of the I-to-Q alternation of notes 6.8 and 6.9 was that transient, so the 5 kohm
   rebias was in part a cure for the benches. Both benches now start timing at 12 ns. With
   the divider of note 6.9 the iqmismatch bench at the slow corner then reads 0.45 to 2.61 ps
   over its 20 samples, worst at sample 8 (2.91 ps before, 478 CPU seconds), and a copy
   with the 10 kohm rebias read 2.77 ps. The 5 kohm rebias was kept, because the nodes also
   settle faster at start-up. The iqdiv bench's spacing without mismatch fell from 0.18,
   0.28 and 0.10 ps to 0.012, 0.022 and 0.018 ps at typical, slow and fast, and its phase
   duty moved by less than 0.1 point in every pass (62.8, 65.7 and 60.9% at most at 3.2 GHz,
   68.1% at slow in the 3.5 GHz pass). The hand deck of note 6.9 timed after 6 ns.

6.11 Prescaler judged at a 50% clock
   The prescaler bench drove ck through a kit inv_4 from a 50% source, while the divider's
   ckpre is high for up to 71% at 3.2 GHz and 75.0% in the iqdiv bench's 3.5 GHz pass at
   slow_cold. The iqdiv bench now prints ckpre's duty for each drive and its largest over
   the three (row divider_ckpre_duty, at most 77%), and the prescaler bench has a pass at
   1.75 GHz with ck high for 80%, which leaves 3 points for mismatch. The converter's offsets
   give about 1.1 ps rms an edge (note 6.6), so 3 points (17 ps) are several times the duty
   error that mismatch gives. That pass drives ck from its own source through 50 ohm. A first
   version trimmed the inverter's source, but under the prescaler's load ck's rising edge
   trails by about 60 ps at slow_cold (69.6% at ck for a source at 80%, 92.2% for one at 90.4%),
   and two trimming runs did not settle. At slow_cold the pass reads 15.99989 and 15.00011
   with mc toggling, and ck high for 80.0% (prescaler bench 176 CPU s, 110 s before). A copy
   of the deck at 86% read 16.96 and 14.04, and at 92% the output stopped, so the duty rows
   fail between 80 and 86% at slow_cold. The crossings of e1aafab meet both rows at slow_cold
   and fast_hot, and ckpre reads at most 75.0% (slow_cold) against the 77% row. The fault
   ckpre_pulldown_narrow (tests/cases/faults), ckpre's output pull-down at 1 um in place of
   4 um, read 86.0% in the iqdiv bench at slow on a patched copy (61 CPU s).

6.12 Latch outputs with twice the wire aimed at
   The first drawing of the divider (layout/iqdiv.tcl) extracts 50.4, 51.5, 51.0 and
   50.3 fF of wiring on i_p, i_n, q_p and q_n (Magic, capacitance only), against the
   19.5 fF that the schematic's estimate carried and the 25 fF aimed at. In round figures a
   latch output collects 11 fF from the contact heads of its eight load units, 10 fF from the
   two tracks that cross the complement's heads to keep the loads interleaved, 11 fF in the
   merged data and hold row (metal1 on the drain stripes beside the i_track and i_hold
   stripes), 8 fF from the converter gates and their stubs, and 9 fF from the cross wires
   and the rest. About 15 fF of it lies between the two sides of one latch. The estimate of
   the schematic had counted wire length only. Not mended: fewer load units would give up the
   matching area of the loads, and bare li stripes in the core row would add series
   resistance to the latch, so the wiring is reported as drawn (datasheet, section 4.1).

6.13 Spacing under mismatch on the extracted divider
   On the first drawing (6 um tail fingers) the iq bench at the slow corner read 0.70 to
   4.14 ps over its 20 samples (worst at sample 8, 4 samples over the plan's 3 ps), against
   0.37 to 2.88 ps on the schematic of then, and the converter outputs 0.60 to 2.97 ps
   against 0.54 to 2.14 ps. Hand runs of the sample decks with signoff's own start-up file
   (its ngspice compatibility mode; without it the same deck of sample 10 read 1.32 ps in
   place of 3.96 ps) took the wiring out of the picture. With the capacitance on the four
   latch outputs halved, samples 8 and 10 read 3.78 and 3.75 ps, and with every wire
   capacitor of the divider removed, 3.02 and 3.01 ps. The extracted netlist simulates each
   finger as its own device with its own mismatch, so its draws differ from the schematic's,
   and on these draws even a wireless divider misses 3 ps. Starting the timing at 16 or
   24 ns in place of 12 ns moved no figure by more than 0.02 ps. The crossing runs outside CI
   on that drawing read 0.45 to 5.19 ps at slow_cold (ss, 1.71 V, -40 C) and 0.80 to 5.83 ps
   at fast_hot (ff, 1.71 V, 125 C), each about 28 CPU minutes. With the tails in 12 um
   fingers (note 6.15), the .ci/run of 0a81207 read 0.29 to 3.54 ps (sample 7, sample sigma
   0.88 ps, 2 samples over 3 ps) on the extracted divider, and `signoff sim --schematic` of
   the same bench at 0a81207 0.29 to 2.70 ps (sample 20, sigma 0.70 ps). The specification's
   6 ps row is met. On the 12 um drawing the crossings read 0.79 to 4.26 ps at slow_cold and
   0.72 to 4.28 ps at fast_hot (note 6.16). The plan's 3 ps row stays in signoff/pending for
   a converter and latch with less offset per unit of edge rate.

6.14 ckpre's duty on the extracted divider
   The wiring on the converter outputs (25.8 fF against 3 fF estimated) and on the phase
   outputs (18.2 fF against 4.5 fF) slows the idle edges of the phase buffers, so the phase
   duty at slow rises from 65.7 to 71.4% at 3.2 GHz, and ckpre's largest high time, in the
   3.5 GHz pass, from 68.2 (schematic with estimated wire loads; 66.5 without them, at
   0a81207) to 76.1% against the 77% of divider_ckpre_duty. The row is met at the three
   corners of sign-off, with 0.9 points to spare at slow (.ci/run of 0a81207). The crossings
   were not rerun on the extracted divider. The fault ckpre_pulldown_narrow now draws the
   pull-down at 2 um in the layout, since the schematic is no longer simulated, and reads
   82.0% at slow.

6.15 Tail fingers of 6 um
   The first drawing split each tail and the mirror diode into 6 um fingers. Magic extracts
   every finger as its own device, so the extracted divider held 583 devices against the
   schematic's 108, and a vco bench at typical took 279 s against 95 s on the schematic.
   Mended in adb06bf and 1ebab30: the tails and the diode are drawn in the diode's 12 um
   fingers, in blocks of 14 and 7, as the schematic now lists them (each latch tail w=336
   nf=28, each converter tail w=252 nf=21, the diode w=12 nf=1). The netlist fell to 442
   devices, and one vco deck from 300 to 212 CPU s; the drawn cell is 135.2 by 92.0 um. Even
   so the extracted divider costs 3.4 times the schematic's CPU time in the iq bench at slow
   (1305 against 383 CPU s for 20 samples), and the .ci/run of 0a81207 took 90.8 minutes
   wall, and that of 80a2677 103.8 on a slower machine, against the 75 it is held to
   (datasheet, section 8.2; ci_time in signoff/pending).

6.16 Mismatch sample without an initial point at slow_cold
   The iq bench at slow_cold on the 12 um drawing (signoff sim sweeps/sweeps.toml iq, after
   the .ci/run of 0a81207) ran 19 samples in a few minutes, and sample 17 sat in ngspice's
   transient op for over 13 CPU minutes: with the I latch held out of balance by the bench's
   .ic, gmin and source stepping failed within the default 100 Newton steps of the initial
   point. The same deck cut to 4 ps also hung, and with itl1 = 500 its dynamic gmin stepping
   converged in 4 CPU s. Mended: benches/iq.sp sets itl1 = 500. At slow its 20 samples
   read the same figures as in the CI run (0.29 to 3.54 ps, sample 7), at slow_cold 0.79 to
   4.26 ps and at fast_hot 0.72 to 4.28 ps. benches/iqdiv.sp holds the same .ic and was
   left as it is, since its three corners converge.

7. Bang-bang flop
=================

7.1 Fixed reference input
   A latch input compared against a fixed mid-rail reference put the threshold more than
   120 ps late, because the full-swing side overpowered the reference side. The latch takes
   d and its complement.

7.2 Input switched off during evaluation
   With rail-to-rail inputs an edge arriving during evaluation turned off the input of the
   side that was ahead, and the latch parked near mid-rail within 2 ps of the threshold at
   the slow corner. Weak always-on bypass devices on both sides keep it deciding.

7.3 Trim loads behind series switches
   The first trim loads used a series switch to ground whose off-state junction capacitance
   did not scale, which gave up to 0.8 LSB of DNL. Each load plate is now driven by an
   inverter, one finger per unit.

7.4 Small trim resistors
   The small trim resistors mismatched by 4% each, which gave 4 to 12 ps of offset in
   mismatch samples. They are 2.85 by 8.16 um.

8. Detector, pump and bias
==========================

8.1 Pump units ratioed with nf
   Up and down currents ratioed with nf were up to 12% apart, because the model bins on
   total width. The pump repeats identical 2/2 units.

8.2 Fixed dump node
   With the off branch dumped into a fixed half-supply node, charge sharing at each switch
   edge made the pump lock 36 to 94 ps off zero. A follower holds the dump node at the
   output voltage.

8.3 Complement outputs early
   The detector's complements led the true outputs by about 24 ps, a charge error of
   -0.8 fC a cycle. Keepers and a tuned transmission gate did not hold over corners, so each
   complement now comes from one slow inverter matched to the two kit inverters of the true
   path.

8.4 Bias loop margin
   The first bias loop had 39 to 52 degrees of phase margin. A larger gate capacitor gives
   68 to 76 degrees.

8.5 Follower headroom
   The dump-node follower lost up to 14 mV at an output of 1.3 V on the slow supply. Its
   cascode-bias diode is wider.

8.6 Complement match over corners
   The detector's complement outputs match the true outputs on their turn-on edge only at
   typical: they come 9 ps early at fast and 21 ps late at slow, and trail by 80 to 108 ps at
   reset. The spread shows as lock offset (2 to 13 ps over corners in the pfd bench), which is
   within the flop's trim. Note 8.8 closes it.

8.7 Bias start-up check that passed a dead reference
   The bias bench's start-up figure was the supply where icp reached half its settled value,
   so a reference that never started, with icp at 2 pA, also passed. The threshold now has a
   1 uA floor, and a dead reference gives no figure.

8.8 Complements trailing at reset
   The complements rose 80 to 108 ps after the true outputs at reset (design review, finding
   L3). The detector bench, fed from a copy of the reference buffer with 27 ps edges, read a
   lock offset of +6.7 ps at typical, while the loop locked at -15.5 ps (typical) to
   -18.8 ps (slow). Runs with fb taken from the DTC (82 ps from 20 to 80%) showed that the
   down flop then fires about 14 ps later, which accounts for most of that gap. The
   complements' own error was small only because two errors cancelled. Both down switches
   were off near the crossing, so the nfet output switch followed its floating source node
   down and drew about 1.7 fC a cycle from vtune, and the late up complement added about as
   much up charge. Each flop output now feeds a true and a complement line of matched delay,
   the output switch gates take the OR of a line and its copy delayed by two inverters, and
   the dump switch gates take the AND. On both sides the output switch closes before its
   dump switch opens and opens after it closes, so no switch node floats while an output
   switch conducts. The detector bench now takes fb from the DTC at mid code and reads every
   offset against the measured feedback skew. It gives lock offsets of +1.46, +2.92 and
   +0.54 ps at typical, slow and fast, with gain_small 1.063, 1.046 and 1.083. The loop
   bench's settling run at typical then held a static error of +3.4 ps, against -15.5 ps
   before.

8.9 Matched complements alone
   A first repair matched each complement to its true output within 2 ps at mid-rail. Both
   switches of a pair were then off near every crossing, and the nfet output switch drew
   1.2 to 2.1 fC a cycle more than the up side (pump runs at typical with both clocks from
   buffer copies). The nested switch windows of note 8.8 replaced it.

8.10 Stall on a shifted feedback source
   Moving the detector bench's feedback drive by the td of its PWL source stopped ngspice
   with "timestep too small" at a PWL corner. The bench moves the reference pulse instead.

8.11 vmid leg drawing current when disabled
   With vmid taken partly from a pnp's Vbe, the bias bench read 3.5 uA from the supply with en
   low, through the upper resistor and the middle one into the forward-biased pnp. A pfet
   (4 by 0.15 um) driven by the inverted enable now cuts the upper resistor from vdd. The
   bench reads 0.15 nA when off, and vmid moves by 1.4 mV.

8.12 Pump running during the band search
   In the logic bench at the slow corner the band search ended one band low in 11 cases,
   among them the start at 15.625. The detector and pump kept running while the hold switch
   held vtune, and 17.6 uA through the 25 kohm switch moved vtune by up to 0.4 V, so a band
   below the target raced fast and was kept. The detector's reset gate now takes hold, so
   both flops stay reset and the pump is idle while vtune is held. With the same parameter
   sets every slow case of the logic bench then passed but the start at 15.25, whose gain
   error of 0.17% comes from the DTC's bow, and the detector bench still read gain_small
   1.042 at slow.

9. Model
========

9.1 NumPy threads on the shared machine
   Two spur sweeps over 271 frac words took 357 CPU seconds, because OpenBLAS ran a thread
   on every core for the model's short products and fits. The model sets one BLAS thread
   when it loads, and one sweep takes 2.7 CPU seconds. That setting is lost when NumPy loads
   first, as in a test, so the DTC gain fit also sums its products without BLAS.

9.2 Pump flicker noise scaled like white noise
   The first noise sum scaled the pump's flicker density by the reset pulse's duty cycle, as
   for white noise, which overstated it by the inverse of the duty cycle, about 35 times.
   Flicker noise hardly changes across one pulse, so the charge of each pulse carries it in
   full and its density scales with the duty cycle squared.

9.3 Band changes inside one oscillator transient
   The first band sweep of the model bench stepped the band code through 32 segments of one
   transient, and every segment read about 3.36 GHz. The bank's plates are biased through
   100 kohm, so a switch that closes waits tens of nanoseconds for its plates to fall before
   it conducts. Each band point now starts from its own operating point in one ngspice
   session, as the loop bench's oscillator preset does.

9.4 Tuning points started at a common mode of zero
   The tuning curves of the first model bench run read 60 to 70 MHz below the band sweep at
   the same vtune. The tank's mean common mode, which starts the next run, was measured with
   vector names rather than their values as the window's ends, so it read 0 V, and the
   compensation well started there. The window now takes the values, and the curves meet the
   band sweep at vmid.

9.5 Cost of the DTC sweep from the prescaler
   The DTC driven by the prescaler at 1.6 GHz with a 5 ps maximum step took 450 CPU seconds
   for 32 codes, about three quarters of the model bench's budget. A kit inverter from a
   50 ohm source now drives the DTC input, with a 20 ps maximum step, and the run takes about
   63 s. Over the codes in use at typical the step (1.0413 against 1.0414 ps) and the INL
   (0.463 against 0.451 ps) agree with the slower run.

9.6 Detector and flop run stopped at a 20 ps step
   The edge run of the detector, pump and flop stopped with "timestep too small" at 34 ns with
   a 20 ps maximum step, at a reference edge where nothing else moved. The cause was not
   found. Both of its passes now use a 10 ps maximum step.

9.7 Tank noise with the coil across held nodes
   The first .noise run of the tank held both tank nodes at each bias point of the cycle with
   the coil between them, so the coil carried the held swing as a DC current and the noise
   was read at a state the oscillator never has. The coil is now held apart at 0 V, and its
   own noise joins the sum.

9.8 Flop noise taken with its driver at the switching point
   The flop's noise estimate first held the clock path's driver at its own switching point,
   which gave 0.78 ps from the driver's high-gain noise through the RC node. When the RC node
   crosses the sample threshold the driver has already switched, so the estimate is now taken
   with the driver on and the node's own RC noise (0.04 ps at typical).

9.9 Tuning curves that missed the slow corner's lock points
   The first curves spanned vmid plus and minus 0.24 V, which at slow (vmid 0.855 V) ends at
   1.095 V. Band 11 then reached only 3.0538 GHz, the model could not place 15.27
   (3.054 GHz) on it, and the model bench stopped. The slow corner's oscillator needs vtune
   above 1.1 V for the top of some bands. The curves now run over the varactor's range, at
   0.55, 0.70, vmid, 1.10 and 1.25 V.

9.10 Bandwidth at slow and peaking at fast
   The model bench on the reworked oscillator (one make bench run a corner, pump trim 3 with
   one code more below 15.625) gave a lowest bandwidth of 0.89 MHz at slow, at 15.86 in
   band 5, where Kvco falls to 70 MHz/V at the lock vtune and the pump gives 17.6 uA, and
   1.57 dB of peaking at fast. At every corner the narrowest loop is also the most peaked
   one. Over the ratio sweep Kvco at the lock point spans 1.74 times at slow, 1.23 at
   typical and 1.98 at fast, mostly with the lock vtune inside a band, and the weakest lock
   points (slow near the top of a band, fast near its bottom) put the crossover close to
   the filter zero (130, 167 and 221 kHz at slow, typical and fast). Against this, the mean
   Kvco of the lock points below 15.625 is only 1.4, 4.3 and 5.4% under that of the points
   above, while one trim code moves the pump by 8 to 10%.

   The attempts below are model runs on the parameter sets of those bench runs (slow and
   typical from the sign-off run's model bench, fast from its own make bench run, because
   the sign-off run's fast model bench wrote none). Each row gives the bandwidth range in
   MHz and the worst peaking over the ratio sweep at slow, typical and fast.

   ====  ================================================  ==================  ==================  ==================
   No.   Design                                            Slow                Typical             Fast
   ====  ================================================  ==================  ==================  ==================
   1     base 4, one more below 15.625                     0.98-1.83, 1.00 dB  1.33-1.67, 1.01 dB  1.13-2.12, 1.46 dB
   1     base 5, one more below 15.625                     1.07-2.00, 0.94 dB  1.46-1.82, 0.94 dB  1.23-2.32, 1.37 dB
   2     trim from the LMS gain, 5 / 3 / 2                 1.07-1.84, 0.94 dB  1.18-1.40, 1.10 dB  0.89-1.60, 1.78 dB
   3     trim from the band against the ratio, 5 / 3 / 5   1.07-1.84, 0.94 dB  1.18-1.40, 1.10 dB  1.15-2.18, 1.44 dB
   4     C1 times 1.5, trim 4 at every ratio               0.94-1.64, 0.71 dB  1.26-1.50, 0.72 dB  1.00-1.92, 1.09 dB
   5     trim 6 at every ratio and corner                  1.16-2.01, 0.88 dB  1.55-1.85, 0.90 dB  1.24-2.37, 1.36 dB
   ====  ================================================  ==================  ==================  ==================

   1. The first attempt, kept at trim 3 at the time because more pump current was expected
      to bring the fast corner's crossover towards its second pole. The model shows the
      opposite. Fast peaking falls as the pump rises, since it comes from the zero.
   2. The LMS gain separates the corners (the loop bench's preset K reads 483, 614 and 760
      LSB per ckpre period at slow, typical and fast), and this rule lowered the fast trim.
      Fast then peaks at 1.78 dB. Both ends need more pump than typical, so a rule on K
      would have to be non-monotonic, with no physical reason behind it.
   3. The band that the search picks at a ratio (band 7, 13 and 21 at 15.625) also
      separates the corners, and a class table meets both rows, but with 0.06 dB of
      peaking margin at fast. The same figures follow from trim 5 everywhere, because typical
      meets both rows at any code from 2 to 7.
   4. A larger C1 lowers the zero and the peaking (C1 times 1.3 and 2 gave 1.23 and
      0.86 dB at fast) but leaves the slow bandwidth at 0.92 to 0.95 MHz, so it needs more
      pump as well, and it costs area.
   5. The design. One trim at every ratio, with the base register's reset at 6. The margins
      are 16% on the slow bandwidth, 21% under 3 MHz at fast and 0.14 dB of peaking, and
      one code is left above. The widest loops still have their second pole 4.8 (slow and
      fast) and 5.2 (typical) times above the crossover. Trim 7 gives 1.25 to 2.58 MHz and
      1.28 dB. The slow jitter estimate falls from 1.05 to 0.91 ps, and the fractional spur
      moves by less than 0.1 dB.

   With the design built (logic, model and the benches that drive the pump at trim 6), the
   model bench reads 1.158 to 2.014 MHz and 0.88 dB at slow, 1.554 to 1.852 MHz and 0.90 dB
   at typical, and 1.242 to 2.374 MHz and 1.35 dB at fast, in 429, 459 and 598 CPU s of
   block runs. Its pump noise is now taken at trim 6, and the slow jitter estimate reads
   1.02 ps. The refspur bench reads -93.9, -91.8 and -106.6 dBc at typical, slow and fast,
   and a hand run of the cp bench at code 6 puts the up and down currents within 1.8% of
   each other over vtune 0.5 to 1.3 V at every corner. The loop bench settles the phase
   step in 221 ns at slow and 671 ns at fast, where it took 281 and 911 ns at trim 3, and
   its step errors against the model read 3.9 and 8.0% at slow and 3.2 and 6.3% at fast
   (phase and frequency), in 43 and 58 CPU minutes.

9.11 Model bench over its time in CI
   The sign-off run of 483cfef stopped the model bench at fast after its 20 minutes, with the
   oscillator's impulse run not started, so the model rows had no fast figure. The block
   runs went one after another (about 1000 s of ngspice alone at fast) while the loop
   bench's nine runs shared the machine. Runs that need no oscillator figure now start
   beside the oscillator's, the impulse and pump runs start as soon as the lock point is
   known, and the bench has 40 minutes. A make bench run at fast then took 7.7 minutes wall
   and 561 CPU seconds for the block runs, with the figures of the earlier run. Runs side by
   side in one folder had shared one file of kit cells, written by each deck with its own
   set, so each set now has its own file.

9.12 Kvco bend made by the band sweep's start
   The model read Kvco from five tuning points per band (0.55, 0.70, vmid, 1.10 and 1.25 V),
   between the middles of their segments. At fast the segments below and above vmid read 60
   and 140 MHz/V in every band. The vmid point came from the band sweep, which started each
   band's compensation well at the 1.05 V guess, while the other points started at the
   sweep's mean tank common mode of 1.146 V. The well settles over about 0.3 us, so the vmid
   point read about 7 MHz low (band 22: 3076.4 against 3083.5 MHz) and made the bend. Grids
   of 5 mV, every point started alike, read 88 to 101 MHz/V over 0.79 to 1.03 V in bands 18
   and 22 at fast, and a smooth 118 to 70 MHz/V over 0.62 to 0.96 V in bands 3 and 5 at slow
   (hand runs on the schematic, 216 to 218 CPU s a band at fast and 184 to 186 s at slow).
   The bench now probes the tank common mode of bands 0 and 31, starts each group of eight
   bands near its own, and walks each band it needs from vmid in 30 mV steps, every point
   started at that band's own common mode, to two points past its lowest and highest lock
   point. Kvco is the slope of the cubic through the four grid points about the lock vtune,
   which read the slope of a 10 mV step within 1.8% at fast and 0.6% at slow on those grids.
   The vtune node also gains the pump, R1 and hold switch junctions and the wire (24.8 fF at
   fast, 26.3 fF at slow). Make bench runs of fb95f23 (model) then read 1.759 to 1.897 MHz and
   1.07 dB at fast, where the five points gave 1.221 to 2.539 MHz and 1.39 dB, and 1.430 to
   1.974 MHz and 0.78 dB at slow, against 1.199 to 2.056 MHz and 0.87 dB.

9.13 Tank noise run without the latch's start
   The first run with the new grids placed the fast corner's nominal lock point in band 19
   at 0.928 V, and the tank noise run's operating point found no solution there. ngspice
   fell back to a transient operating point, which was still running when the bench's 40
   minutes ran out. That run drops the tank's initial conditions and had dropped the
   divider latch's with them, so nothing chose the latch's state. The latch start now goes
   in as a nodeset, and the operating point converges at once.

9.14 Model bench time
   The oscillator chain ran one run after another while the other workers waited. The bench
   now runs every ngspice job through one set of slots (four in CI, three in the runs below,
   set by DESQO_MODEL_PROCESSES), started by priority: the band sweep in four groups after a
   two-point probe, the nominal band's grid, then its impulse, capacitance and tank noise
   runs (the tank noise in two halves), and only then the other bands' grids. The pump and
   detector runs take vmid rather than the lock vtune, so they start at once with the DTC,
   filter, prescaler, flop and divider noise runs. The make bench runs below were made with
   three ngspice processes at once on a machine shared with other benches; the runs of
   4c36ccd had their workers cut from three to two beside the oscillator chain for that. The
   grids add CPU time, because they hold 118 points at fast and 98 at slow where the
   five-point curves held 44 and 32.

   =======  =========================  ============  ===========  =============
   Corner   Commit                     Wall (s)      CPU (s)      Block CPU (s)
   =======  =========================  ============  ===========  =============
   fast     4c36ccd, two workers       512           634          616
   fast     fb95f23                    357           923          900
   slow     4c36ccd, two workers       316           425          407
   slow     fb95f23                    258           651          628
   typical  64aec43                    294           759          731
   =======  =========================  ============  ===========  =============

10. Logic
=========

Runs in this section are Icarus runs of rtl/tb/desqo_ctrl_tb.sv, a behavioural loop around
desqo_ctrl, each about 3 s of CPU.

10.1 Balance check during LMS
   The first sequencer slowed the flop servo to 256-decision windows as soon as LMS began.
   At 15.625 with k preset 30% low, the residue's own signs hid the flop's 10 ps offset
   until k had converged, and the slow servo then needed about 18 us to centre the flop, so
   the 1024-decision balance check raised lms_fail at 44 us. The servo now keeps its
   16-decision windows until the tracking state.

10.2 Handshake held by a stopped divider
   A divider that stops in the middle of a lock window leaves the returned handshake level
   high, and the race counter started a new race only once that level had fallen. A restart
   after such a stop would then have waited in band search with no band_fail. This was found
   by reading the code, not in a run. A start now waits at most two race lengths for the
   level to fall and times out otherwise, and the bench has a case that stops the divider in
   lock and restarts.

10.3 Bench time precision biased k
   With a 1 ps time precision in the bench, LMS settled 0.12% low at 15.30 and 0.18% high at
   15.97, and with k preset to its ideal value and LMS off, the mean time error still rose by
   0.6 ps across the residue range. The divider's delays were rounded to 1 ps twice in each
   cycle, differently for counts of 15 and 16, so the rounding followed the carry and with it
   the residue. With 1 fs precision, k settles within 0.05% of its ideal value at 15.30,
   15.625 and 15.97. A bench that times divider edges against the residue needs a time
   precision well below a picosecond.

10.4 Ripple paths at the slow corner
   Quick syntheses of desqo_ctrl at 10 ns on sky130_fd_sc_hd ss_100C_1v60 were timed ahead
   of the stock flow. Mapped by yosys and abc alone, with no derate, the residue's running
   mean missed by 6.2 ns and frac_accum's nibble partial products by 3.6 ns, both ripple
   chains of about 0.7 ns a bit. With OpenROAD sizing (no placement, 5% late derate) the
   partial products still missed by 1.5 ns and the accumulator met by only 0.05 ns. The mean
   is gone, because the sign of the residue minus its mean is the residue's top bit for a
   16-bit accumulator. The partial products are now taken per bit pair, and the
   accumulator's upper byte is a carry-select. With the flow's carry map and the same sizing
   every path meets, the code's adder tree worst at +0.40 ns. These are estimates, not the
   flow's figures.

10.5 Search race asked for while a lock window ran
   A restart in lock (start cleared and set again) left the last lock window running in the
   shared race counter. The search's first race was asked for 80 cycles later, was ignored
   because the counter was busy, and took the lock window's count as the count of band 16.
   The bench hid it because its oscillator jumps to the new band at once, so the borrowed
   count happened to be right. The search now waits for the counter to be free, and the
   bench fails any search race asked for while another runs.

10.6 Bow trimmed against the mean of r(1 - r)
   The first bow coefficient took its sign from r(1 - r) against the pattern's mean. Five of
   eight residues lie above that mean at 15.625 and three of four at 15.25, so the flop's
   offset drove the bow as well as the servo. In the behavioural loop at 15.625 with k
   preset 30% low the bow ran to its end within 3 us of lock and raised lms_fail. The sign is
   now taken against the median, r in [1/4, 3/4) (the top two residue bits differ), which
   holds exactly half of every pattern and is orthogonal to the gain's sign.

10.7 Bow dragged by the gain's first gears
   With the median sign the same case still saturated the bow within 70 cycles, because
   the sign of a large ramp error also correlates with the bow's sign, by where the ramp
   crosses the flop's threshold. The bow then waited for the gain's first gear, in
   1/16 LSB words with steps of 8, 4, 2 and 1 word. At 15.97 the residue sweeps the range
   once in 33 cycles, so the bow's sign stays on one side for about 17 cycles, and in the
   logic bench the bow swung by 175 words within 2 us and saturated at 8 LSB with 5% pump
   mismatch at typical and fast. The bow now waits for the gain's first two gears, is held
   in 1/64 LSB words with two more fraction bits, and steps by 4, 2, 1 and 1/4 word. Its
   wander in the last gear then moved k by up to 0.1% in the behavioural loop, where the
   DTC is straight, because any bow term has a linear part over a pattern of residues that
   is not symmetric about 1/2. That bench now judges the slope of the codes from lms_done
   on, which stays within 0.012% of the ideal in its four LMS cases.

10.8 Bow term in the code's adder tree
   A signed bow term from a 6-bit r(1 - r) table, added in the code's second-stage sum,
   missed by 1.98 ns at the code register and 1.46 ns at its own in a quick synthesis
   (yosys and abc on sky130_fd_sc_hd ss_100C_1v60 at 10 ns, no sizing, no derate), where
   the logic without it met by 0.14 ns. The term is now a dip of four levels (3 less a
   level that follows 12 r(1 - r), by the residue's top nibble) times the bow word. It is
   formed with the accumulator update for both nibbles that the sum can reach, the carry
   into the nibble picks one, and it rides on the partial product at 2^12 through one
   carry-save row. It is never negative, so the second-stage sum is the one it was. In the
   same flow frac_accum alone meets by -0.30 ns at the code against -0.45 ns before, and
   the partial products by +0.28 ns against +1.68 ns. Over the whole logic the code path
   moved between +0.19 and -2.61 ns across runs that changed only dtc_lms, so abc's
   mapping of the flattened design is not a measure of one path. These are estimates, not
   the flow's figures.

10.9 Gain error at 15.25 from the bow
   The logic bench left a gain error of 0.135% at typical and 0.172% at slow at 15.25,
   against 0.1%, from K alone, and -0.020% and -0.095% at typical and -0.011% and -0.047%
   at slow at 15.625 and 15.97. Over the codes in use at 15.25 the DTC's transfer curve
   bows by 0.72 ps at mid range at typical and 0.71 ps at slow, with a fundamental over
   the residue of 0.28 and 0.29 ps (model bench corner files of the CI run at commit
   483cfef), inside the 1 ps budget. With four residues sign-sign LMS settles where the
   signs balance, not at the least-squares gain, and the bow moves that balance. With the
   bow coefficient 15.25 reads -0.087% at typical, +0.003% at slow and +0.033% at fast,
   and every other LMS case of the bench passes within 0.07%.

   The figure at 15.25 still depends on the seed. Over seeds 2 to 5 it reads -0.087% to
   +0.116% at typical, -0.081% to -0.030% at slow and -0.121% to +0.150% at fast (misses
   at one typical and all four fast seeds). Without the bow coefficient typical and slow
   missed at every seed (+0.128% to +0.193%) and fast passed (-0.033% to -0.057%). With
   four residues the codes can only take a few integer sets, and the part of their
   rounding that alternates from residue to residue is seen by none of the gain's, the
   bow's and the servo's signs. An alternating error of x still moves the least-squares
   delay over one ckpre period by 1.6 x. It makes the line at twice the fractional
   offset, not the fundamental, which stays at or below 0.6 ps in every run. The same
   spread took finding6 at 15.625 (K 30% high) to +0.124% at seed 5.

10.10 Bow coefficient removed
   With the band search's start from a zero residue (note 11.8) and its last pair raced for
   512 cycles, the logic bench with the bow coefficient failed start_15.25_typical at
   +0.164% (K 630.47 against 628.79, bow 2.66 LSB; 506 cases, 516 CPU s), while the same
   logic without the coefficient passed every LMS case. The DTC's bow has a fundamental of
   0.19 to 0.29 ps over the residues (note 10.9), inside the 1 ps that the fractional spur's
   budget gives the INL, where the plan asks for a second coefficient only above it. The
   coefficient also took 12% more cell area and moved the code path's slack the wrong way
   (note 10.8). It was taken out, and the notes above stay as the record.

10.11 Running mean as the threshold of the residue's sign
   This and the next two notes are the attempts on the gain error at 15.97 of note 11.9,
   after the bow coefficient of notes 10.6 to 10.10. Their runs are logic bench runs of
   the cases start_15.97_typical and finding1_15.97_mismatch_plus5_typical (two Icarus
   processes, about 42 CPU s a run), judged by the mean gain error from lms_done to the
   end of the run. At 15.97 the residue falls by 0.03 a cycle, a 3 MHz sawtooth, and the
   loop's error transfer (1 - H) leads it by 23 degrees at typical and pump trim 6 in the
   loop model. The first attempt compared the residue's top 6 bits with a one-pole running
   mean, a high pass meant to copy that lead. Patterns of eight residues or fewer barely
   move such a mean and were split as before. With a pole of 2^-3, 2^-4 and 2^-5 per cycle
   (a lead of 31, 17 and 9 degrees at 3 MHz) the two cases read -0.135 and -0.107%,
   -0.120 and -0.094%, and -0.109 and -0.107%, against -0.052 and -0.083% without it, and
   K wandered more (31 to 54 words rms against 25 to 39). The sign of a sawtooth less its
   lagging mean is set for only 33 to 45% of the cycles, and its shape (a jump at the wrap
   and a late crossing on the ramp) is not the sawtooth's shifted, so it correlated with
   more than the gain error. It was not kept.

10.12 Residue advanced by the loop's phase
   A copy of the logic with the pairing moved by whole cycles (not kept, because it breaks
   every short pattern) showed how the error follows the sign's phase at 15.97. With
   PAIR_DELAY at 1 to 5 the two cases read -0.034, -0.052, -0.076, -0.133 and -0.200%
   (start) and -0.073, -0.083, -0.101, -0.122 and -0.151% (finding1), so a sign that lags
   the loop pulls K low, as the bow's leak predicts. dtc_lms now adds a lead to the
   residue's top byte before it takes the top bit. The lead is the phase of (1 - H) at
   the sawtooth's fundamental, read from a 32-entry table by the residue's step per cycle
   in bins of 2^-8, and is zero for steps of 1/8 and more, which leaves 15.25, 15.30 and
   15.625 exactly as they were. desqo/leadtable.py writes the table from the loop model of
   the typical set at trim 6 and a ratio of 15.5 (18/256 of a turn at 15.97), and
   tests/test_leadtable.py holds the logic to it. A first table from the same model at
   15.97 (17/256 there), 0.6 times it and 1.5 times it gave -0.010 and -0.008%, -0.029 and
   -0.068%, and -0.016 and +0.036%. Over seeds 2 to 5 the five 15.97 cases at typical
   (start, finding1 at both mismatches, finding6 at both presets) left at most 0.060% in
   the last 10 us window with that table, against 0.118% and five misses in twenty without
   the lead, and the mean from lms_done on moved from -0.047 to -0.081% to -0.003 to
   -0.060%. The 27 cases of the bench with a gain check all passed, and at fast and slow
   the 15.97 cases moved from -0.055 to -0.082% to -0.022 to +0.026%. The lead costs a
   registered table, an 8-bit add, and 14 more flops in frac_accum that carry the
   residue's top byte. Its paths meet with more than 5 ns to spare in the quick synthesis
   of note 10.4.

10.13 Wander of K at a slow residue line
   With the lead, the gain error's 10 us means at 15.97 still spread over about 0.1% (K
   wandered by 27 to 36 words rms after lms_done), and the worst of the last six windows
   reached 0.105%. A last gear of one K word a step gave 19 to 28 words and 0.098%, over
   the same five cases and seeds. The gain is now kept with two more fraction bits inside
   dtc_lms, the last gear steps by a quarter word, and the register reads the top 16
   bits. The five cases then left at most 0.032% in the last window and 0.072% in any of
   the last six, with 5 to 25 words rms. start_15.25 at the three corners over seeds 2 to
   5 read at most 0.056% in the last window against 0.072% before, and the 27 gain cases
   all passed, worst start_15.25_slow at -0.049%. In the same quick synthesis
   (sky130_fd_sc_hd ss_100C_1v60, yosys and abc, 10 ns, no sizing) desqo_ctrl grew from
   3142 to 3251 cells and from 28916 to 29940 um2, dtc_lms alone from 336 to 440 cells,
   and frac_accum alone from 1390 to 1404 cells with its code path at -0.45 ns before and
   after. The code's adder was not changed. The whole logic bench then passed all 503
   cases (make bench BENCH=logic, 478 CPU s), and its 27 gain cases at seeds 2 and 3 also
   passed, worst finding1_15.625_mismatch_minus5_fast at +0.064% (340 CPU s). With the
   fault lms_pairing_shifted applied to a copy it failed 20 (448 CPU s), every gain case
   at 15.25, 15.30 and 15.625 and the cases of ratio and mode changes, by K or lms_fail.
   Its 15.97 cases pass, because one cycle is 11 degrees of their sawtooth.
   rtl/tb/dtc_lms_tb.sv checks the lead at both ends of the ratio range, the pairing and
   the quarter-word step in make unit.

11. Logic bench around the model
================================

Runs in this section are runs of desqo/logicbench.py, desqo_ctrl in Icarus under cocotb
with the event-driven loop of model/evloop.py, on the typical parameter set.

11.1 Reset never asserted in the bench top
   Every output of desqo_ctrl read unknown after the first reference edge. The bench top
   declared rst_n low from time zero, so the logic's asynchronous resets saw no falling
   edge. rst_n now starts high and each case drives it low, then releases it 1 ns later.

11.2 Set-up writes lost
   The first runs at 15.25 and 15.97 ended with K near its 15.625 value. The frac write went
   out on the first reference edge, while the logic was still leaving reset through its
   synchroniser, and was lost. Set-up writes now go out on the fifth reference edge, well
   inside the sequencer's wake-up wait.

11.3 K judged by its word alone
   At 15.25 K settled 0.11% from its least-squares value with a straight DTC, although the
   codes it gave put the delays within 0.05% of the residues. With four residues a band of
   K words rounds to the same codes, and LMS stops anywhere in it. The bench now judges the
   slope of the DTC delays at the codes that the logic's rounding gives, against the ckpre
   period, as a mean over 10 us windows, which is what a fractional spur sees.

11.4 Parameter sets of an older oscillator
   The corner sets of the logic bench were built from block bench figures of commit b5fc1b9,
   typed into their generator, before the oscillator rework (a tail of 14 units, one varactor
   well, vmid that follows the curve). The bench therefore searched bands that no longer
   exist. tests/cases/make_corners.py now copies the parameter sets that the model bench
   writes at each corner in a sign-off run, and each file names that run.

11.5 Band search biased by the modulus pattern
   At the fast corner with the target at 3172 MHz (finding4_3172mhz_fast, sets of commit
   b5fc1b9) the search tried bands 16, 24, 20, 22 and 21, kept band 20 and never locked.
   Band 20 lay 28 MHz (2.2 counts) below the target at vmid but read 256, so it was judged
   fast. While vtune was held, the accumulator went on sending the modulus pattern of 15.86,
   one mc a refck cycle, and the prescaler takes one mc in each of its own cycles, which are
   about 1% longer in a slow band. It skips part of the pattern, so in a fixed band the count
   wandered from 254 to 256 against an ideal 253.8 (the event-driven loop alone, four
   races). While vtune is held, frac_accum now runs in integer mode, which holds the
   accumulator at zero and the modulus at 16, and each count is compared with 16 times the
   ratio, kept with 4 fraction bits. A fixed band then reads within one count of its ideal. With only this change the 453 finding-4 cases on the same sets failed
   4, all at slow, where that oscillator had 12 MHz of reach above vmid (one Icarus process,
   368 s).

11.6 Last comparison of the search at one count
   A race of 256 cycles resolves 12.5 MHz at the oscillator, most of a band step (12.8 to
   20.5 MHz at typical). A count model of the search in Python (random race phase, every
   target from 3.05 to 3.20 GHz in 1 MHz steps, 100 trials each, on the model bench's band
   frequencies; not kept in the project) kept a band up to 21.6 MHz from the target at
   typical and 24.0 MHz at slow, which left as little as 3.2 MHz of tuning range at slow.
   The last band and its neighbour now race 384 cycles. The same model then gives at most
   16.5 MHz, with at least 8.0 MHz of range left, and the search takes 2.6 us longer. In the
   logic bench on the refreshed sets (the 453 finding-4 cases with three more seeds each,
   three Icarus processes, about 280 s) the logic of commit 483cfef locked every time but
   left as little as 4.9 MHz of range at slow (3181 MHz), and the new search leaves at least
   10.0 MHz at slow, 19.3 MHz at typical and 12.8 MHz at fast. The
   behavioural bench rtl/tb/desqo_ctrl_tb.sv now also moves the band grid against 3.172 GHz,
   fails any search race in which mc leaves 1, and fails a band more than 17 MHz off at
   3.172 GHz, the search error that the oscillator's reach rows allow for.
   At 3.125 GHz that bench had failed any band more than one race count (12.2 MHz) off,
   and with the 384-cycle pair it kept band 15 at 13.0 MHz with the grid moved by 8 MHz,
   where band 16 lay 5 MHz off. The last pair now races 512 cycles, and every band of both
   sweeps lies within 10 MHz of its target (make unit). Lock in that bench comes 2.6 us
   later, at 33.0 to 35.6 us.

11.7 Railed vtune left silent
   With the band register set to a band whose tuning range misses the target (band 11, 4.3 MHz
   short, and band 16, 16 MHz short, at typical) the logic neither declared lock nor raised a
   flag, and after a ratio change from 15.625 to 15.85 without a restart the loop stayed
   railed. With band 8 set at slow, whose range ends 1 MHz short of 3.125 GHz, that logic
   declared lock at 13.8 us. A first version that stepped the band then declared lock for 7.9 us in a band
   3.4 MHz short of 15.30, because a slip every three or four windows still leaves four
   windows that count true. The lock detector now counts the windows that are off on each side
   once the loop has settled. Two more on one side mean that vtune has railed, and the
   sequencer holds vtune, steps the band one code toward the rail and closes the loop again,
   at most twice. A band set by register, the end of the bank or a slip after two steps
   raises band_fail. Lock is declared only when the last two of its four windows also hold 25 to 75%
   of each flop sign, because a railed loop's phase runs past the flop and leaves its signs on
   one side. After the ratio change the loop now locks in band 12, 14 us after the write. A
   band about 1 MHz short (band 8 at slow) fails the flop's balance check first and raises
   lms_fail at 20 us, and band_fail follows at 64 us. The bench's cases
   band_set_past_reach_* and ratio_past_reach_typical cover these.

11.8 Residues that depended on the start
   On the model bench's sets of commit 483cfef the logic of that commit missed the gain check
   at 15.25 (+0.163% at typical, +0.181% at slow) and at 15.97 (up to -0.152% at typical),
   and the same held for five other seeds at typical. The accumulator ran from reset with
   the reset word and went on through the search, so at 15.25 it visited 1/8, 3/8, 5/8 and
   7/8 (read from the logic in the bench) rather than the multiples of 1/4 from zero that a
   ratio's word gives, which the bench and the model's spur sweep assume. LMS trimmed K for
   codes other than those. Holding the accumulator at zero while vtune is held (note 11.5)
   makes every ratio start from zero when the loop closes, and the same cases then read
   +0.031%, +0.017% and -0.061%. With the accumulator running through the hold and only the
   modulus held at 16, 15.25 read +0.12 to +0.19% again.
11.9 Gain error at 15.97 with the wider loop
   With the pump trim at 6 (note 9.10) the cases start_15.97_typical and
   finding6_15.97_kplus30_typical read a gain error of -0.124% against 0.1%. Copies of the
   logic with the trim reset at 3 and 5 pass both and fail start_15.97_typical at -0.108%,
   and K settles to the same word at trims 5 and 6. The cause was not traced in a run. At
   15.97 the residue repeats every 33 reference cycles, a 3 MHz line near the loop's
   bandwidth, so a wider loop takes more of the residue's linear error out of what the flop
   sees, and the DTC's bow likely weighs more in the correlation. The whole bench at trim 6
   gave 5 failures in 496 cases (711 CPU s), the 3 known ones and these two. With the band
   search's zero-residue start and 512-cycle last pair (notes 11.6 and 11.8) and without the
   bow coefficient (note 10.10), the bench at trim 6 fails one case of 503,
   finding1_15.97_mismatch_plus5_typical at -0.112% (549 CPU s). This is not mended.

11.10 Bow and loop phase behind the gain error at 15.97
   The figures of note 11.9 were traced with the bench's own functions in a scratch
   folder, on the two cases start_15.97_typical and
   finding1_15.97_mismatch_plus5_typical, seeds 1 to 3, about 42 CPU s a run. The mean
   gain error from lms_done to the end read -0.047 to -0.083% as the logic stood. With
   the typical set's DTC table replaced by its least-squares line it read -0.031 to
   +0.005%, and with the pump trim written to 3 it read -0.094 to -0.099%, and -0.002 to
   -0.010% with both (seeds 1 and 2). The error therefore comes from the DTC's bow, and a
   narrower loop does not shrink it. A bow that is even about mid range leaks into the
   residue's sign once the loop shifts the sawtooth's phase, by about pi b1 tan(phi) /
   T_ckpre (0.055% for b1 = 0.26 ps and phi = 23 degrees, the loop model's phase of
   (1 - H) at 3 MHz and trim 6), which matches the error at trim 6. The model's phase at trim
   3 is 17 degrees, and the larger error there was not traced. K also wandered by 17 to
   39 words rms (0.045 to 0.10%) after lms_done, so the last window's mean alone moved by
   up to 0.15% between windows. Notes 10.11 to 10.13 give the attempts on the logic.

11.11 lms_done by a count of updates
   The review of the calibrated loop (finding C2) ran words near an integer around the model
   at each corner's set: 15.9999 ended with K 34.7% high at slow and 18.0% low at fast, and
   15.995 12.4% high at slow, with lms_done set and lms_fail low. The planted pairing fault
   at 15.25 on the fast set also ended with lms_done set. lms_done followed the last gear's
   update count, which says nothing about where K ended, and near an integer the residue's
   sawtooth lies inside the loop bandwidth, so the flop sees too little of it to move K in
   time. Mended: a probe holds K 1/128 above and below its value before lms_done and needs
   the flop's signs to point back by a net 25% in each hold, and LMS runs only on words that
   step the residue by 7/256 to 249/256 a cycle. Other words keep K and set a status bit.
   On a patched copy with the pairing fault, the start cases at 15.25 and 15.625 then
   raised lms_fail at every corner's set, and those at 15.97 passed.

11.12 A ratio change of several bands ended in band_fail
   Writing 15.97 and then 15.25 while locked (finding C4) gave two one-band retunes, the
   limit of the slip logic, and band_fail 24.7 us after the write. Mended: a frac or mode
   write that moves the race target by more than 10/256 of a ratio, beyond the 8 MHz of
   tuning that the search leaves on either side, restarts the sequence from the search. The
   three changes of that finding then locked again within 40 us of the write.

11.13 Gain error at pump trim 3 with trim 6's lead
   The LMS cases at every pump trim (48 cases, 15.25 and 15.97 at each corner's set) passed
   but one: at trim 3 at 15.97 on the typical set K ended 0.101% low over the last 10 us,
   with lms_done set, since the probe tests the gain's slope and not the bias of its
   equilibrium. The residue lead is the table for trim 6, and note 11.10 saw the larger
   error at trim 3 without tracing it. Not mended; the case is a listed miss until the lead
   follows the loop (design review C7).

11.14 Lead tables by trim leave the bias at trim 3 on the typical set
   The lead now has one table per pump trim from the mean loop phase of the three corner
   sets (datasheet, section 5). Runs here are logic bench runs of the 48 LMS trim cases on
   the sets refreshed from the model bench of e15f762 (four Icarus processes, 258 to 297 CPU
   s a run), and figures are the gain error over the last 10 us. At slow and fast the cases
   at 15.97 followed the lead: at trims 0 to 3 they read +0.035 to +0.068% (slow) and
   +0.028 to +0.038% (fast) with trim 6's table, and +0.004 to +0.024% and +0.005 to
   +0.017% with their own. The typical set did not. lms_trim3_15.97_typical read -0.108%
   with trim 6's table (18/256 of a turn at 15.97) and -0.115% with trim 3's (13/256), and
   over seeds 1 to 4 the mean of its last six windows moved from -0.053 to -0.091% to
   -0.095 to -0.103%. Copies of the logic with that one entry at 5, 9, 18 and 24 read
   -0.143, -0.133, -0.108 and -0.049%, so at typical the bias moves little with the lead
   up to the model's phase and only falls at about 1.8 times it. With the typical set's DTC
   table replaced by its least-squares line the same case read -0.001 to -0.005% over seeds
   1 to 4, so the bow is the source, as in note 11.10. The slow set's bow at 15.97 has the
   same fundamental (0.27 ps against 0.26 ps) and its loop phase differs from typical's by
   1.7 steps, yet it reads +0.004% at trim 3, so the bias at typical is not the
   fundamental's phase alone. Its cause was not traced. A lead fitted to this one case was
   not taken, because the loop model gives no reason for it and slow and fast already read
   up to +0.068% with the larger leads of trim 6's table. The case stays a listed miss.

11.15 Lock tests that the servo or a long run limit got round
   Runs here are logic bench cases at 15.25 to 15.9999 and 16, at full and quarter pump, on
   each corner's set from before the refresh of 4fadc02 (the pump trim added by hand), with
   the driver's flop signs, model phase error and trim kept for the run (a probe not kept
   in the tree). With the settle wait cut to 64 cycles, the servo started during the
   transient and followed the settling error from trim 32 to 52 and back, and lock waited
   on its return, so at typical both pumps locked within 0.3 us of each other. A run limit
   of 128 on every word missed the quarter pump's undershoot at typical (-40 ps for about
   120 decisions, broken by single signs of the 25 ps swing), and the quarter pump locked
   0.9 us before the full pump. Holding the trim within 2 codes over the whole quiet span
   kept 15.995 from locking at every set. Within 4 codes it held 7 of the 453 sweep cases at
   slow past 40 us (up to 43.7 us at 3135 MHz), where the servo walks 16 codes in 17 us
   after the median of a 210 ps swing while the mean error stays within 5 ps. The run limit
   is now 64 on words that LMS serves, the trim is judged per 128 decisions on those words
   alone, and the settle state ends on the flop's runs (datasheet, section 5).

11.16 Gain error at pump trim 2 after the lock detector change
   In the whole logic bench of 022bb4c (572 cases, the lock detector of note 11.15 and the
   lead by trim of note 11.14) lms_trim2_15.97_typical ended with K 0.115% low over the last
   10 us, with lms_done set. On the commit before the lock change the same case passed on a
   last window of -0.026%, while its earlier windows read -0.106 to -0.150%. Lock now comes
   31 cycles sooner, which moves where the run's last window falls on K's hunt. The bias is
   that of the typical set at 15.97 and narrow loops (notes 11.13 and 11.14), and its cause
   is not traced. Not mended; the case is a listed miss.
