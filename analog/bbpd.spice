* ==============================================================================
* bbpd.spice  Bang-bang phase detector with clock-path delay trim
* ==============================================================================

.subckt bbpd ck d q o0 o1 o2 o3 o4 o5 vdd vss

* ------------------------------------------------------------------------------
* Clock path and delay trim
* ------------------------------------------------------------------------------

* The trim node is an RC stage. The xhigh_po resistor sets most of the time
* constant and moves less over the corners than an inverter does, which holds
* the step between 1.35 and 1.8 ps.
xckn      drive   ck     vss    vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58  ps=4.58   $ on-resistance well below the resistor
xckp      drive   ck     vdd    vdd  sky130_fd_pr__pfet_01v8  w=4     l=0.15 nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
xckr      drive   trim   vss         sky130_fd_pr__res_xhigh_po w=2.85 l=8.16                                             $ about 6 kohm, 23 um2 keeps its mismatch near 1%
cw_trim   trim    vss    3f                                                                                               $ wire

* Each load is an nfet whose gate is the trim node and whose source and drain
* form its plate. A plate at vss keeps the channel inverted while the trim node
* falls to the next threshold, and a plate at vdd leaves it depleted. Loads and
* plate drivers are built from one 0.42 um finger per unit, so the binary
* weights scale exactly.
xplate0n  plate0  o0     vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ one finger per unit, holds the plate against the load charge
xplate0p  plate0  o0     vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xload0    plate0  trim   plate0 vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ smallest gate, about 1.6 ps with the resistor
xplate1n  plate1  o1     vss    vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15 nf=2  ad=0.1218 as=0.2436 pd=1.42  ps=2.84
xplate1p  plate1  o1     vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 nf=2  ad=0.1218 as=0.2436 pd=1.42  ps=2.84
xload1    plate1  trim   plate1 vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15 nf=2  ad=0.1218 as=0.2436 pd=1.42  ps=2.84
xplate2n  plate2  o2     vss    vss  sky130_fd_pr__nfet_01v8  w=1.68  l=0.15 nf=4  ad=0.2436 as=0.3654 pd=2.84  ps=4.26
xplate2p  plate2  o2     vdd    vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15 nf=4  ad=0.2436 as=0.3654 pd=2.84  ps=4.26
xload2    plate2  trim   plate2 vss  sky130_fd_pr__nfet_01v8  w=1.68  l=0.15 nf=4  ad=0.2436 as=0.3654 pd=2.84  ps=4.26
xplate3n  plate3  o3     vss    vss  sky130_fd_pr__nfet_01v8  w=3.36  l=0.15 nf=8  ad=0.4872 as=0.609  pd=5.68  ps=7.1
xplate3p  plate3  o3     vdd    vdd  sky130_fd_pr__pfet_01v8  w=3.36  l=0.15 nf=8  ad=0.4872 as=0.609  pd=5.68  ps=7.1
xload3    plate3  trim   plate3 vss  sky130_fd_pr__nfet_01v8  w=3.36  l=0.15 nf=8  ad=0.4872 as=0.609  pd=5.68  ps=7.1
xplate4n  plate4  o4     vss    vss  sky130_fd_pr__nfet_01v8  w=6.72  l=0.15 nf=16 ad=0.9744 as=1.0962 pd=11.36 ps=12.78
xplate4p  plate4  o4     vdd    vdd  sky130_fd_pr__pfet_01v8  w=6.72  l=0.15 nf=16 ad=0.9744 as=1.0962 pd=11.36 ps=12.78
xload4    plate4  trim   plate4 vss  sky130_fd_pr__nfet_01v8  w=6.72  l=0.15 nf=16 ad=0.9744 as=1.0962 pd=11.36 ps=12.78
xplate5n  plate5  o5     vss    vss  sky130_fd_pr__nfet_01v8  w=13.44 l=0.15 nf=32 ad=1.9488 as=2.0706 pd=22.72 ps=24.14
xplate5p  plate5  o5     vdd    vdd  sky130_fd_pr__pfet_01v8  w=13.44 l=0.15 nf=32 ad=1.9488 as=2.0706 pd=22.72 ps=24.14
xload5    plate5  trim   plate5 vss  sky130_fd_pr__nfet_01v8  w=13.44 l=0.15 nf=32 ad=1.9488 as=2.0706 pd=22.72 ps=24.14

* latch clock
xsamplen  sample  trim   vss    vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58  ps=2.58   $ small gate on the trim node
xsamplep  sample  trim   vdd    vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58  ps=4.58   $ drives the tail and four precharge gates
cw_sample sample  vss    2f                                                                                               $ wire

* ------------------------------------------------------------------------------
* Data path
* ------------------------------------------------------------------------------

* The data path copies the clock path so that both track over the corners. Two
* extra inverters in front stand for the latch aperture, which also scales with
* transistor speed. Their delay exceeds it, so the copied load is held at code
* 17 rather than 32. With the refbuf and dtc edges on the pins, the offset at
* mid code then stays within 10 ps of zero at every corner.
xfirstn   early   d      vss    vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58  ps=4.58   $ same pin load as ck
xfirstp   early   d      vdd    vdd  sky130_fd_pr__pfet_01v8  w=4     l=0.15 nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
xsecondn  late    early  vss    vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58  ps=4.58   $ fanout of one into the copy
xsecondp  late    early  vdd    vdd  sky130_fd_pr__pfet_01v8  w=4     l=0.15 nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58

xcopyn    cdrive  late   vss    vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58  ps=4.58   $ copy of the clock path
xcopyp    cdrive  late   vdd    vdd  sky130_fd_pr__pfet_01v8  w=4     l=0.15 nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
xcopyr    cdrive  ctrim  vss         sky130_fd_pr__res_xhigh_po w=2.85 l=8.16
cw_ctrim  ctrim   vss    3f                                                                                               $ wire

* copied load, code 17
xcload0   vss     ctrim  vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xcload1   vdd     ctrim  vdd    vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15 nf=2  ad=0.1218 as=0.2436 pd=1.42  ps=2.84
xcload2   vdd     ctrim  vdd    vss  sky130_fd_pr__nfet_01v8  w=1.68  l=0.15 nf=4  ad=0.2436 as=0.3654 pd=2.84  ps=4.26
xcload3   vdd     ctrim  vdd    vss  sky130_fd_pr__nfet_01v8  w=3.36  l=0.15 nf=8  ad=0.4872 as=0.609  pd=5.68  ps=7.1
xcload4   vss     ctrim  vss    vss  sky130_fd_pr__nfet_01v8  w=6.72  l=0.15 nf=16 ad=0.9744 as=1.0962 pd=11.36 ps=12.78
xcload5   vdd     ctrim  vdd    vss  sky130_fd_pr__nfet_01v8  w=13.44 l=0.15 nf=32 ad=1.9488 as=2.0706 pd=22.72 ps=24.14

* latch inputs
xtruen    dtrue   ctrim  vss    vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58  ps=2.58   $ same as the latch clock inverter
xtruep    dtrue   ctrim  vdd    vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58  ps=4.58
xdummyn   vss     dtrue  vss    vss  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15 nf=1  ad=0.145  as=0.145  pd=1.58  ps=1.58   $ brings dtrue to the sample load, 2 um of each type
xdummyp   vdd     dtrue  vdd    vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58  ps=2.58
xcompn    dcomp   dtrue  vss    vss  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15 nf=1  ad=0.145  as=0.145  pd=1.58  ps=1.58   $ light load on dtrue
xcompp    dcomp   dtrue  vdd    vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58  ps=2.58
cw_dtrue  dtrue   vss    2f                                                                                               $ wire

* ------------------------------------------------------------------------------
* StrongARM latch
* ------------------------------------------------------------------------------

* The inputs swing rail to rail as a complementary pair, so the latch needs no
* reference voltage and draws no static current. An edge that lands during
* evaluation turns off the input of the side that was ahead. Without the weak
* bypass devices that side cannot finish pulling down, and the latch was seen
* parked near mid-rail within 2 ps of the threshold in slow-corner runs.
xtail     tail    sample vss    vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58  ps=4.58   $ resolves 1 ps skew well within the half period
xinputs   left    dtrue  tail   vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58  ps=2.58   $ full overdrive keeps mismatch well below a step
xinputr   right   dcomp  tail   vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58  ps=2.58
xbypassl  left    vdd    tail   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=1    nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ long and weak, so the inputs still set the decision
xbypassr  right   vdd    tail   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=1    nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xcrossns  setb    resetb left   vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58  ps=2.58
xcrossnr  resetb  setb   right  vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58  ps=2.58
xcrossps  setb    resetb vdd    vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58  ps=2.58   $ holds the losing output high
xcrosspr  resetb  setb   vdd    vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58  ps=2.58
xpreset   setb    sample vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.5   l=0.15 nf=1  ad=0.145  as=0.145  pd=1.58  ps=1.58   $ precharge within the low half period
xprereset resetb  sample vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.5   l=0.15 nf=1  ad=0.145  as=0.145  pd=1.58  ps=1.58
xpreleft  left    sample vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.5   l=0.15 nf=1  ad=0.145  as=0.145  pd=1.58  ps=1.58
xpreright right   sample vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.5   l=0.15 nf=1  ad=0.145  as=0.145  pd=1.58  ps=1.58

* ------------------------------------------------------------------------------
* Hold and retime
* ------------------------------------------------------------------------------

xholds    setb    held   vss vss vdd vdd decision sky130_fd_sc_hd__nand2_1
xholdr    resetb  decision vss vss vdd vdd held   sky130_fd_sc_hd__nand2_1

* q moves half a reference period after the decision, so the logic samples a
* settled value on the next rising edge of ck.
xckfall   ck      vss vss vdd vdd ckb           sky130_fd_sc_hd__clkinv_1
xretime   ckb     decision vss vss vdd vdd q    sky130_fd_sc_hd__dfxtp_1

.ends bbpd
