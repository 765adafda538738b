* ==============================================================================
* dtc.spice  10-bit switched-load digital-to-time converter
* ==============================================================================

.subckt dtc in c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 out vdd vss

* ------------------------------------------------------------------------------
* Edge path
* ------------------------------------------------------------------------------

* input buffer
xbuffer1p inverted in       vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15  ad=0.58   as=0.58   pd=4.58 ps=4.58 $ light load on the prescaler output
xbuffer1n inverted in       vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15  ad=0.29   as=0.29   pd=2.58 ps=2.58
xenablep  enable   inverted vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ off the timing path
xenablen  enable   inverted vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* start gate, drive = in and not done
xstarttop start_stack done     vdd         vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15  ad=3.48 as=3.48 pd=24.58 ps=24.58 $ static during the edge, wide to keep drive sharp
xstartp   drive       inverted start_stack vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15  ad=3.48 as=3.48 pd=24.58 ps=24.58 $ rising edge onto the ramp stage
xstartn   drive       inverted vss         vss sky130_fd_pr__nfet_01v8 w=2  l=0.15  ad=0.58 as=0.58 pd=4.58  ps=4.58
xstopn    drive       done     vss         vss sky130_fd_pr__nfet_01v8 w=1  l=0.15  ad=0.29 as=0.29 pd=2.58  ps=2.58  $ starts the reset, not timed

* ramp stage
* The ramp is reset as soon as out has fired, so the short low phase of the
* prescaler output (3 or 4 ck periods) does not limit the recovery.
xreset     ramp drive vdd vdd sky130_fd_pr__pfet_01v8 w=16  l=0.15 nf=4 ad=2.32  as=3.48  pd=17.16 ps=25.74 $ full-code ramp back to vdd within 4 ns at slow
xdischarge ramp drive vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.3       ad=0.812 as=0.812 pd=6.18  ps=6.18  $ sets the LSB, twice minimum length for flicker

* sense stage
* The sense stage stays at minimum length and drives only the small latch
* gate. Its lag grows with the ramp time in a way that is not linear, and a
* slower or more heavily loaded stage makes the code curve bow more.
xsensep sense ramp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15  ad=1.74 as=1.74 pd=12.58 ps=12.58 $ small lag on the slowest ramp
xsensen sense ramp vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15  ad=0.87 as=0.87 pd=6.58  ps=6.58

* latch, waiting = not ((sense or done) and enable)
* Out stays high from the threshold crossing until in falls, while the ramp
* is already being reset.
xwaitsp wait_stack sense   vdd        vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum load on the sense node
xwaitdp waiting    done    wait_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwaitep waiting    enable  vdd        vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwaitsn waiting    sense   wait_foot  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwaitdn waiting    done    wait_foot  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwaiten wait_foot  enable  vss        vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdonep  done       waiting vdd        vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15  ad=0.58   as=0.58   pd=4.58 ps=4.58 $ drives the start gate
xdonen  done       waiting vss        vss sky130_fd_pr__nfet_01v8 w=1    l=0.15  ad=0.29   as=0.29   pd=2.58 ps=2.58
xoutp   out        waiting vdd        vdd sky130_fd_pr__pfet_01v8 w=3    l=0.15  ad=0.87   as=0.87   pd=6.58 ps=6.58 $ drives the pfd fb and bbpd d pins, 125 ps edges (10 to 90%, typical)
xoutn   out        waiting vss        vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15  ad=0.435  as=0.435  pd=3.58 ps=3.58

* ------------------------------------------------------------------------------
* Thermometer decoder
* ------------------------------------------------------------------------------

* Line t(4j+i) is high when the upper pair c9 c8 exceeds j, or equals j while
* the lower pair c7 c6 reaches i. Lines t4, t8 and t12 are upper1, c9 and upper3.
* A plate that switches during the reset kicks the ramp below vdd, so a code
* that reaches the plates later than it does in lock moves the next edge
* (datasheet, section 7.1).

* pair thermometers
xupper1 c9     c8            vss vss vdd vdd upper1 sky130_fd_sc_hd__or2_1
xupper3 c9     c8            vss vss vdd vdd upper3 sky130_fd_sc_hd__and2_1
xlower1 c7     c6            vss vss vdd vdd lower1 sky130_fd_sc_hd__or2_1
xlower3 c7     c6            vss vss vdd vdd lower3 sky130_fd_sc_hd__and2_1

* segment lines
xt1     upper1 lower1        vss vss vdd vdd t1     sky130_fd_sc_hd__or2_1
xt2     upper1 c7            vss vss vdd vdd t2     sky130_fd_sc_hd__or2_1
xt3     upper1 lower3        vss vss vdd vdd t3     sky130_fd_sc_hd__or2_1
xt5     upper1 lower1 c9     vss vss vdd vdd t5     sky130_fd_sc_hd__a21o_1
xt6     upper1 c7     c9     vss vss vdd vdd t6     sky130_fd_sc_hd__a21o_1
xt7     upper1 lower3 c9     vss vss vdd vdd t7     sky130_fd_sc_hd__a21o_1
xt9     c9     lower1 upper3 vss vss vdd vdd t9     sky130_fd_sc_hd__a21o_1
xt10    c9     c7     upper3 vss vss vdd vdd t10    sky130_fd_sc_hd__a21o_1
xt11    c9     lower3 upper3 vss vss vdd vdd t11    sky130_fd_sc_hd__a21o_1
xt13    upper3 lower1        vss vss vdd vdd t13    sky130_fd_sc_hd__and2_1
xt14    upper3 c7            vss vss vdd vdd t14    sky130_fd_sc_hd__and2_1
xt15    upper3 lower3        vss vss vdd vdd t15    sky130_fd_sc_hd__and2_1

* ------------------------------------------------------------------------------
* Switched loads
* ------------------------------------------------------------------------------

* Each load is an nfet whose gate is the ramp and whose source and drain form
* its plate. Its driver inverts the line, so a set bit puts the plate at vss and
* keeps the channel inverted while the ramp falls to the sense threshold
* (1.3 fF a unit). A plate at vdd leaves it depleted (0.4 fF a unit). Every
* load and driver is built from one unit finger, because ngspice bins the
* models on the width of one finger, and this keeps the unary and binary
* weights in exact ratio.

* unary segments, 64 units each
xdrivep1  plate1  t1     vdd     vdd sky130_fd_pr__pfet_01v8 w=26.88 l=0.15 nf=64 ad=3.8976 as=4.0194 pd=45.44 ps=46.86 $ one 0.42 um finger per unit holds the plate
xdriven1  plate1  t1     vss     vss sky130_fd_pr__nfet_01v8 w=26.88 l=0.15 nf=64 ad=3.8976 as=4.0194 pd=45.44 ps=46.86
xload1    plate1  ramp   plate1  vss sky130_fd_pr__nfet_01v8 w=26.88 l=0.36 nf=64 ad=3.8976 as=4.0194 pd=45.44 ps=46.86 $ 1.3 fF per unit, about 0.8 ps at fast
xdrivep2  plate2  t2     vdd     vdd sky130_fd_pr__pfet_01v8 w=26.88 l=0.15 nf=64 ad=3.8976 as=4.0194 pd=45.44 ps=46.86
xdriven2  plate2  t2     vss     vss sky130_fd_pr__nfet_01v8 w=26.88 l=0.15 nf=64 ad=3.8976 as=4.0194 pd=45.44 ps=46.86
xload2    plate2  ramp   plate2  vss sky130_fd_pr__nfet_01v8 w=26.88 l=0.36 nf=64 ad=3.8976 as=4.0194 pd=45.44 ps=46.86
xdrivep3  plate3  t3     vdd     vdd sky130_fd_pr__pfet_01v8 w=26.88 l=0.15 nf=64 ad=3.8976 as=4.0194 pd=45.44 ps=46.86
xdriven3  plate3  t3     vss     vss sky130_fd_pr__nfet_01v8 w=26.88 l=0.15 nf=64 ad=3.8976 as=4.0194 pd=45.44 ps=46.86
xload3    plate3  ramp   plate3  vss sky130_fd_pr__nfet_01v8 w=26.88 l=0.36 nf=64 ad=3.8976 as=4.0194 pd=45.44 ps=46.86
xdrivep4  plate4  upper1 vdd     vdd sky130_fd_pr__pfet_01v8 w=26.88 l=0.15 nf=64 ad=3.8976 as=4.0194 pd=45.44 ps=46.86
xdriven4  plate4  upper1 vss     vss sky130_fd_pr__nfet_01v8 w=26.88 l=0.15 nf=64 ad=3.8976 as=4.0194 pd=45.44 ps=46.86
xload4    plate4  ramp   plate4  vss sky130_fd_pr__nfet_01v8 w=26.88 l=0.36 nf=64 ad=3.8976 as=4.0194 pd=45.44 ps=46.86
xdrivep5  plate5  t5     vdd     vdd sky130_fd_pr__pfet_01v8 w=26.88 l=0.15 nf=64 ad=3.8976 as=4.0194 pd=45.44 ps=46.86
xdriven5  plate5  t5     vss     vss sky130_fd_pr__nfet_01v8 w=26.88 l=0.15 nf=64 ad=3.8976 as=4.0194 pd=45.44 ps=46.86
xload5    plate5  ramp   plate5  vss sky130_fd_pr__nfet_01v8 w=26.88 l=0.36 nf=64 ad=3.8976 as=4.0194 pd=45.44 ps=46.86
xdrivep6  plate6  t6     vdd     vdd sky130_fd_pr__pfet_01v8 w=26.88 l=0.15 nf=64 ad=3.8976 as=4.0194 pd=45.44 ps=46.86
xdriven6  plate6  t6     vss     vss sky130_fd_pr__nfet_01v8 w=26.88 l=0.15 nf=64 ad=3.8976 as=4.0194 pd=45.44 ps=46.86
xload6    plate6  ramp   plate6  vss sky130_fd_pr__nfet_01v8 w=26.88 l=0.36 nf=64 ad=3.8976 as=4.0194 pd=45.44 ps=46.86
xdrivep7  plate7  t7     vdd     vdd sky130_fd_pr__pfet_01v8 w=26.88 l=0.15 nf=64 ad=3.8976 as=4.0194 pd=45.44 ps=46.86
xdriven7  plate7  t7     vss     vss sky130_fd_pr__nfet_01v8 w=26.88 l=0.15 nf=64 ad=3.8976 as=4.0194 pd=45.44 ps=46.86
xload7    plate7  ramp   plate7  vss sky130_fd_pr__nfet_01v8 w=26.88 l=0.36 nf=64 ad=3.8976 as=4.0194 pd=45.44 ps=46.86
xdrivep8  plate8  c9     vdd     vdd sky130_fd_pr__pfet_01v8 w=26.88 l=0.15 nf=64 ad=3.8976 as=4.0194 pd=45.44 ps=46.86
xdriven8  plate8  c9     vss     vss sky130_fd_pr__nfet_01v8 w=26.88 l=0.15 nf=64 ad=3.8976 as=4.0194 pd=45.44 ps=46.86
xload8    plate8  ramp   plate8  vss sky130_fd_pr__nfet_01v8 w=26.88 l=0.36 nf=64 ad=3.8976 as=4.0194 pd=45.44 ps=46.86
xdrivep9  plate9  t9     vdd     vdd sky130_fd_pr__pfet_01v8 w=26.88 l=0.15 nf=64 ad=3.8976 as=4.0194 pd=45.44 ps=46.86
xdriven9  plate9  t9     vss     vss sky130_fd_pr__nfet_01v8 w=26.88 l=0.15 nf=64 ad=3.8976 as=4.0194 pd=45.44 ps=46.86
xload9    plate9  ramp   plate9  vss sky130_fd_pr__nfet_01v8 w=26.88 l=0.36 nf=64 ad=3.8976 as=4.0194 pd=45.44 ps=46.86
xdrivep10 plate10 t10    vdd     vdd sky130_fd_pr__pfet_01v8 w=26.88 l=0.15 nf=64 ad=3.8976 as=4.0194 pd=45.44 ps=46.86
xdriven10 plate10 t10    vss     vss sky130_fd_pr__nfet_01v8 w=26.88 l=0.15 nf=64 ad=3.8976 as=4.0194 pd=45.44 ps=46.86
xload10   plate10 ramp   plate10 vss sky130_fd_pr__nfet_01v8 w=26.88 l=0.36 nf=64 ad=3.8976 as=4.0194 pd=45.44 ps=46.86
xdrivep11 plate11 t11    vdd     vdd sky130_fd_pr__pfet_01v8 w=26.88 l=0.15 nf=64 ad=3.8976 as=4.0194 pd=45.44 ps=46.86
xdriven11 plate11 t11    vss     vss sky130_fd_pr__nfet_01v8 w=26.88 l=0.15 nf=64 ad=3.8976 as=4.0194 pd=45.44 ps=46.86
xload11   plate11 ramp   plate11 vss sky130_fd_pr__nfet_01v8 w=26.88 l=0.36 nf=64 ad=3.8976 as=4.0194 pd=45.44 ps=46.86
xdrivep12 plate12 upper3 vdd     vdd sky130_fd_pr__pfet_01v8 w=26.88 l=0.15 nf=64 ad=3.8976 as=4.0194 pd=45.44 ps=46.86
xdriven12 plate12 upper3 vss     vss sky130_fd_pr__nfet_01v8 w=26.88 l=0.15 nf=64 ad=3.8976 as=4.0194 pd=45.44 ps=46.86
xload12   plate12 ramp   plate12 vss sky130_fd_pr__nfet_01v8 w=26.88 l=0.36 nf=64 ad=3.8976 as=4.0194 pd=45.44 ps=46.86
xdrivep13 plate13 t13    vdd     vdd sky130_fd_pr__pfet_01v8 w=26.88 l=0.15 nf=64 ad=3.8976 as=4.0194 pd=45.44 ps=46.86
xdriven13 plate13 t13    vss     vss sky130_fd_pr__nfet_01v8 w=26.88 l=0.15 nf=64 ad=3.8976 as=4.0194 pd=45.44 ps=46.86
xload13   plate13 ramp   plate13 vss sky130_fd_pr__nfet_01v8 w=26.88 l=0.36 nf=64 ad=3.8976 as=4.0194 pd=45.44 ps=46.86
xdrivep14 plate14 t14    vdd     vdd sky130_fd_pr__pfet_01v8 w=26.88 l=0.15 nf=64 ad=3.8976 as=4.0194 pd=45.44 ps=46.86
xdriven14 plate14 t14    vss     vss sky130_fd_pr__nfet_01v8 w=26.88 l=0.15 nf=64 ad=3.8976 as=4.0194 pd=45.44 ps=46.86
xload14   plate14 ramp   plate14 vss sky130_fd_pr__nfet_01v8 w=26.88 l=0.36 nf=64 ad=3.8976 as=4.0194 pd=45.44 ps=46.86
xdrivep15 plate15 t15    vdd     vdd sky130_fd_pr__pfet_01v8 w=26.88 l=0.15 nf=64 ad=3.8976 as=4.0194 pd=45.44 ps=46.86
xdriven15 plate15 t15    vss     vss sky130_fd_pr__nfet_01v8 w=26.88 l=0.15 nf=64 ad=3.8976 as=4.0194 pd=45.44 ps=46.86
xload15   plate15 ramp   plate15 vss sky130_fd_pr__nfet_01v8 w=26.88 l=0.36 nf=64 ad=3.8976 as=4.0194 pd=45.44 ps=46.86

* binary bits
xdrivep_c0 plate_c0 c0   vdd      vdd sky130_fd_pr__pfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xdriven_c0 plate_c0 c0   vss      vss sky130_fd_pr__nfet_01v8 w=0.42  l=0.15       ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xload_c0   plate_c0 ramp plate_c0 vss sky130_fd_pr__nfet_01v8 w=0.42  l=0.36       ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xdrivep_c1 plate_c1 c1   vdd      vdd sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=2  ad=0.1218 as=0.2436 pd=1.42  ps=2.84
xdriven_c1 plate_c1 c1   vss      vss sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 nf=2  ad=0.1218 as=0.2436 pd=1.42  ps=2.84
xload_c1   plate_c1 ramp plate_c1 vss sky130_fd_pr__nfet_01v8 w=0.84  l=0.36 nf=2  ad=0.1218 as=0.2436 pd=1.42  ps=2.84
xdrivep_c2 plate_c2 c2   vdd      vdd sky130_fd_pr__pfet_01v8 w=1.68  l=0.15 nf=4  ad=0.2436 as=0.3654 pd=2.84  ps=4.26
xdriven_c2 plate_c2 c2   vss      vss sky130_fd_pr__nfet_01v8 w=1.68  l=0.15 nf=4  ad=0.2436 as=0.3654 pd=2.84  ps=4.26
xload_c2   plate_c2 ramp plate_c2 vss sky130_fd_pr__nfet_01v8 w=1.68  l=0.36 nf=4  ad=0.2436 as=0.3654 pd=2.84  ps=4.26
xdrivep_c3 plate_c3 c3   vdd      vdd sky130_fd_pr__pfet_01v8 w=3.36  l=0.15 nf=8  ad=0.4872 as=0.609  pd=5.68  ps=7.1
xdriven_c3 plate_c3 c3   vss      vss sky130_fd_pr__nfet_01v8 w=3.36  l=0.15 nf=8  ad=0.4872 as=0.609  pd=5.68  ps=7.1
xload_c3   plate_c3 ramp plate_c3 vss sky130_fd_pr__nfet_01v8 w=3.36  l=0.36 nf=8  ad=0.4872 as=0.609  pd=5.68  ps=7.1
xdrivep_c4 plate_c4 c4   vdd      vdd sky130_fd_pr__pfet_01v8 w=6.72  l=0.15 nf=16 ad=0.9744 as=1.0962 pd=11.36 ps=12.78
xdriven_c4 plate_c4 c4   vss      vss sky130_fd_pr__nfet_01v8 w=6.72  l=0.15 nf=16 ad=0.9744 as=1.0962 pd=11.36 ps=12.78
xload_c4   plate_c4 ramp plate_c4 vss sky130_fd_pr__nfet_01v8 w=6.72  l=0.36 nf=16 ad=0.9744 as=1.0962 pd=11.36 ps=12.78
xdrivep_c5 plate_c5 c5   vdd      vdd sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 nf=32 ad=1.9488 as=2.0706 pd=22.72 ps=24.14
xdriven_c5 plate_c5 c5   vss      vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 nf=32 ad=1.9488 as=2.0706 pd=22.72 ps=24.14
xload_c5   plate_c5 ramp plate_c5 vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.36 nf=32 ad=1.9488 as=2.0706 pd=22.72 ps=24.14

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------

* Two mirrored rows of eight 10 um load columns face an 80 um ramp spine, with
* the edge path at its centre and the decoder and code pins at its left end.

* edge path
cw_in       in        vss  1.5f    $ wire, about 10 um
cw_inverted inverted  vss  1.2f    $ wire, about 8 um
cw_enable   enable    vss  0.8f    $ wire, about 5 um
cw_drive    drive     vss  1.8f    $ wire, about 12 um
cw_ramp     ramp      vss  28.5f   $ wire, about 190 um
cw_sense    sense     vss  0.8f    $ wire, about 5 um
cw_waiting  waiting   vss  1.2f    $ wire, about 8 um
cw_done     done      vss  1.5f    $ wire, about 10 um
cw_out      out       vss  1.5f    $ wire, about 10 um

* code inputs and decoder
cw_c0       c0        vss  14f     $ wire, about 95 um
cw_c1       c1        vss  14f     $ wire, about 95 um
cw_c2       c2        vss  14f     $ wire, about 95 um
cw_c3       c3        vss  14f     $ wire, about 95 um
cw_c4       c4        vss  14f     $ wire, about 95 um
cw_c5       c5        vss  14f     $ wire, about 95 um
cw_c6       c6        vss  1.5f    $ wire, about 10 um
cw_c7       c7        vss  3.8f    $ wire, about 25 um
cw_c8       c8        vss  1.5f    $ wire, about 10 um
cw_c9       c9        vss  16.5f   $ wire, about 110 um
cw_lower1   lower1    vss  3f      $ wire, about 20 um
cw_lower3   lower3    vss  3f      $ wire, about 20 um

* segment lines
cw_t1       t1        vss  2.3f    $ wire, about 15 um
cw_t2       t2        vss  3.8f    $ wire, about 25 um
cw_t3       t3        vss  5.3f    $ wire, about 35 um
cw_upper1   upper1    vss  9.8f    $ wire, about 65 um
cw_t5       t5        vss  8.3f    $ wire, about 55 um
cw_t6       t6        vss  9.8f    $ wire, about 65 um
cw_t7       t7        vss  11f     $ wire, about 75 um
cw_t9       t9        vss  2.3f    $ wire, about 15 um
cw_t10      t10       vss  3.8f    $ wire, about 25 um
cw_t11      t11       vss  5.3f    $ wire, about 35 um
cw_upper3   upper3    vss  9.8f    $ wire, about 65 um
cw_t13      t13       vss  8.3f    $ wire, about 55 um
cw_t14      t14       vss  9.8f    $ wire, about 65 um
cw_t15      t15       vss  11f     $ wire, about 75 um

.ends dtc
