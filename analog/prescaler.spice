* ==============================================================================
* prescaler.spice  TSPC 15/16 dual-modulus prescaler
* ==============================================================================

* ------------------------------------------------------------------------------
* TSPC flop, rising edge, q = not d
* ------------------------------------------------------------------------------

.subckt prescaler_flop d ck q vdd vss

* input stage
xp1       s1       d        vdd      vdd  sky130_fd_pr__pfet_01v8  w=1.50 l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58   $ two in series, x must charge within the low phase
xp2       x        ck       s1       vdd  sky130_fd_pr__pfet_01v8  w=1.50 l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58   $ as xp1
xn1       x        d        vss      vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26   $ single pull-down

* precharge stage
xp3       y        ck       vdd      vdd  sky130_fd_pr__pfet_01v8  w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58  ps=2.58   $ precharge has the whole low phase
xn2       y        x        s2       vss  sky130_fd_pr__nfet_01v8  w=1.50 l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58   $ fast y discharge keeps the output dip short
xn3       s2       ck       vss      vss  sky130_fd_pr__nfet_01v8  w=1.50 l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58   $ as xn2

* output stage
xp4       q        y        vdd      vdd  sky130_fd_pr__pfet_01v8  w=1.50 l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58   $ rising q sets the clock-to-output delay
xn4       q        y        s3       vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26   $ weaker than xn2 and xn3 to hold the dip shallow
xn5       s3       ck       vss      vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26   $ as xn4

* wire estimates
cw_x      x        vss      0.5f    $ wire, about 3 um
cw_y      y        vss      0.5f    $ wire, about 3 um

.ends prescaler_flop

* ------------------------------------------------------------------------------
* TSPC toggle flop
* ------------------------------------------------------------------------------

.subckt prescaler_toggle ck q vdd vss

xp1       s1       q        vdd      vdd  sky130_fd_pr__pfet_01v8  w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58  ps=2.58   $ clocked at a quarter of ck or slower
xp2       x        ck       s1       vdd  sky130_fd_pr__pfet_01v8  w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58  ps=2.58   $ as xp1
xn1       x        q        vss      vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88  ps=1.88   $ as xp1

xp3       y        ck       vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88  ps=1.88   $ precharge has a whole clock phase
xn2       y        x        s2       vss  sky130_fd_pr__nfet_01v8  w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58  ps=2.58   $ y discharge is in the ripple path
xn3       s2       ck       vss      vss  sky130_fd_pr__nfet_01v8  w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58  ps=2.58   $ as xn2

xp4       q        y        vdd      vdd  sky130_fd_pr__pfet_01v8  w=2.00 l=0.15 ad=0.580 as=0.580 pd=4.58  ps=4.58   $ in counter a, rising q starts the fall of z (retiming setup)
xn4       q        y        s3       vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88  ps=1.88   $ q changes at every edge, so no dip to guard
xn5       s3       ck       vss      vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88  ps=1.88   $ as xn4

* wire estimates
cw_x      x        vss      0.5f    $ wire, about 3 um
cw_y      y        vss      0.5f    $ wire, about 3 um

.ends prescaler_toggle

* ------------------------------------------------------------------------------
* Prescaler
* ------------------------------------------------------------------------------

.subckt prescaler ck mc out vdd vss

* core flop 1, x1 = nor(q2, q1 and swallow)
xp1       a1       q2       vdd      vdd  sky130_fd_pr__pfet_01v8  w=2.00 l=0.15 ad=0.580 as=0.580 pd=4.58  ps=4.58   $ three in series, x1 must charge within the low phase
xp2       a2       q1       a1       vdd  sky130_fd_pr__pfet_01v8  w=2.00 l=0.15 ad=0.580 as=0.580 pd=4.58  ps=4.58   $ as xp1
xp3       a2       swallow  a1       vdd  sky130_fd_pr__pfet_01v8  w=2.00 l=0.15 ad=0.580 as=0.580 pd=4.58  ps=4.58   $ as xp1
xp4       x1       ck       a2       vdd  sky130_fd_pr__pfet_01v8  w=2.00 l=0.15 ad=0.580 as=0.580 pd=4.58  ps=4.58   $ as xp1
xn1       x1       q2       vss      vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26   $ single pull-down
xn2       x1       q1       b1       vss  sky130_fd_pr__nfet_01v8  w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58  ps=2.58   $ two in series
xn3       b1       swallow  vss      vss  sky130_fd_pr__nfet_01v8  w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58  ps=2.58   $ as xn2

xp5       y1       ck       vdd      vdd  sky130_fd_pr__pfet_01v8  w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58  ps=2.58   $ precharge has the whole low phase
xn4       y1       x1       c1       vss  sky130_fd_pr__nfet_01v8  w=1.50 l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58   $ fast y1 discharge keeps the output dip short
xn5       c1       ck       vss      vss  sky130_fd_pr__nfet_01v8  w=1.50 l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58   $ as xn4

xp6       q1       y1       vdd      vdd  sky130_fd_pr__pfet_01v8  w=1.50 l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58   $ drives nq1 and its own input stage
xn6       q1       y1       d1       vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26   $ weaker than xn4 and xn5 to hold the dip shallow
xn7       d1       ck       vss      vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26   $ as xn6

* A TSPC output that stays high dips for a moment at each clock edge. Inverters
* that take q1 and r have equal widths, so their threshold sits low and the dip
* is not passed on as an edge.
xp7       nq1      q1       vdd      vdd  sky130_fd_pr__pfet_01v8  w=1.50 l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58   $ low threshold, see above, and wide for the retiming setup
xn8       nq1      q1       vss      vss  sky130_fd_pr__nfet_01v8  w=1.50 l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58   $ equal to xp7

* core flop 2
xflop2    nq1      ck       q2       vdd  vss  prescaler_flop

* ripple counter
xcountera nq1      qa       vdd      vss  prescaler_toggle
xcounterb qa       qb       vdd      vss  prescaler_toggle

* Swallow in the last quarter. mc is sampled by flop 1 at the third edge of that
* quarter, 14 ck periods after the output edge. mc must therefore settle here
* within 13.2 ck periods of the output's rising edge at slow (13.5 at fast).
xdecode   mc       qb       qa       vss  vss  vdd  vdd  swallow  sky130_fd_sc_hd__nor3_1

* The retiming input z is high only in the last quarter. Its falling edge follows
* qa alone, which keeps qb out of the ripple path. The output is therefore high
* for 12 ck periods and low for 3 or 4, and only its rising edge is timed.
* The ripple from ck through q1, nq1 and qa to z must end well inside one ck
* period, because the retiming flop's input node charges only while ck is low.
* At ss, 1.71 V and -40 C it takes about 370 ps, which leaves 250 ps of setup.
xp8       z        qa       e1       vdd  sky130_fd_pr__pfet_01v8  w=2.00 l=0.15 ad=0.580 as=0.580 pd=4.58  ps=4.58   $ two in series, carries the falling edge of out
xp9       e1       qb       vdd      vdd  sky130_fd_pr__pfet_01v8  w=2.00 l=0.15 ad=0.580 as=0.580 pd=4.58  ps=4.58   $ as xp8
xn9       z        qa       vss      vss  sky130_fd_pr__nfet_01v8  w=1.30 l=0.15 ad=0.377 as=0.377 pd=3.18  ps=3.18   $ z falls with qa, wide for the retiming setup
xn10      z        qb       vss      vss  sky130_fd_pr__nfet_01v8  w=1.30 l=0.15 ad=0.377 as=0.377 pd=3.18  ps=3.18   $ as xn9

* retiming flop
xretime   z        ck       r        vdd  vss  prescaler_flop

* output buffer
xp10      nr       r        vdd      vdd  sky130_fd_pr__pfet_01v8  w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58  ps=2.58   $ low threshold, see above
xn11      nr       r        vss      vss  sky130_fd_pr__nfet_01v8  w=1.00 l=0.15 ad=0.290 as=0.290 pd=2.58  ps=2.58   $ as xp10
xp11      out      nr       vdd      vdd  sky130_fd_pr__pfet_01v8  w=3.00 l=0.15 ad=0.870 as=0.870 pd=6.58  ps=6.58   $ sharp rising edge into the DTC input
xn12      out      nr       vss      vss  sky130_fd_pr__nfet_01v8  w=1.50 l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58   $ as xp11

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------

* One 40 um cell row: counter b, counter a, decode and z gates, flop 1, flop 2,
* the retiming flop and the output buffer, with ck entering over the flops.

* clock
cw_ck      ck       vss  4.5f    $ wire, about 30 um

* core flops
cw_x1      x1       vss  0.6f    $ wire, about 4 um
cw_y1      y1       vss  0.5f    $ wire, about 3 um
cw_q1      q1       vss  0.8f    $ wire, about 5 um
cw_nq1     nq1      vss  2.3f    $ wire, about 15 um
cw_q2      q2       vss  1.2f    $ wire, about 8 um

* counter and swallow
cw_qa      qa       vss  1.8f    $ wire, about 12 um
cw_qb      qb       vss  1.5f    $ wire, about 10 um
cw_mc      mc       vss  1.5f    $ wire, about 10 um
cw_swallow swallow  vss  0.8f    $ wire, about 5 um

* retiming and output
cw_z       z        vss  2.3f    $ wire, about 15 um
cw_r       r        vss  0.6f    $ wire, about 4 um
cw_nr      nr       vss  0.5f    $ wire, about 3 um
cw_out     out      vss  0.9f    $ wire, about 6 um

.ends prescaler
