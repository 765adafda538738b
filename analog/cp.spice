* ==============================================================================
* cp.spice  Current-steering charge pump with 3-bit trim
* ==============================================================================

.subckt cp up upb dn dnb out iref t0 t1 t2 vdd vss

* ------------------------------------------------------------------------------
* Reference and cascode bias
* ------------------------------------------------------------------------------

* iref sits one Vgs above vss, and the cascode places the reference units at
* the same drain voltage as the sink units
xmrefc   iref   vcn    refs   vss  sky130_fd_pr__nfet_01v8  w=4    l=0.5         ad=1.16   as=1.16   pd=8.58   ps=8.58   $ same density as the leg cascodes
xmref01  refs   iref   vss    vss  sky130_fd_pr__nfet_01v8  w=2    l=2           ad=0.58   as=0.58   pd=4.58   ps=4.58
xmref02  refs   iref   vss    vss  sky130_fd_pr__nfet_01v8  w=2    l=2           ad=0.58   as=0.58   pd=4.58   ps=4.58
xmref03  refs   iref   vss    vss  sky130_fd_pr__nfet_01v8  w=2    l=2           ad=0.58   as=0.58   pd=4.58   ps=4.58
xmref04  refs   iref   vss    vss  sky130_fd_pr__nfet_01v8  w=2    l=2           ad=0.58   as=0.58   pd=4.58   ps=4.58
xmref05  refs   iref   vss    vss  sky130_fd_pr__nfet_01v8  w=2    l=2           ad=0.58   as=0.58   pd=4.58   ps=4.58
xmref06  refs   iref   vss    vss  sky130_fd_pr__nfet_01v8  w=2    l=2           ad=0.58   as=0.58   pd=4.58   ps=4.58
xmref07  refs   iref   vss    vss  sky130_fd_pr__nfet_01v8  w=2    l=2           ad=0.58   as=0.58   pd=4.58   ps=4.58
xmref08  refs   iref   vss    vss  sky130_fd_pr__nfet_01v8  w=2    l=2           ad=0.58   as=0.58   pd=4.58   ps=4.58
xmref09  refs   iref   vss    vss  sky130_fd_pr__nfet_01v8  w=2    l=2           ad=0.58   as=0.58   pd=4.58   ps=4.58

* Cascode gate from a resistor-fed diode, which tracks the NMOS threshold
xrcasc   vdd    vcn    vss    sky130_fd_pr__res_xhigh_po  w=0.69  l=63.4   $ about 4 uA into the diode
xmcasc   vcn    vcn    vss    vss  sky130_fd_pr__nfet_01v8  w=1    l=4           ad=0.29   as=0.29   pd=2.58   ps=2.58   $ long, so the unit drains sit near 0.2 V
xmcascc  vss    vcn    vss    vss  sky130_fd_pr__nfet_01v8  w=4    l=4           ad=1.16   as=1.16   pd=8.58   ps=8.58   $ decouples vcn from the switching edges

* ------------------------------------------------------------------------------
* Sink array
* ------------------------------------------------------------------------------

* One unit is 2/2 at 10/9 uA. Codes 0, 3 and 7 give 14.4, 21.1 and 30.0 uA
* at iref = 10 uA. The units are repeated rather than folded into nf, because
* the kit's model bins on total width and an nf ratio came out up to 12% off.

* Base, 13 units (14.4 uA)
xmdnb01  dns    iref   vss    vss  sky130_fd_pr__nfet_01v8  w=2    l=2           ad=0.58   as=0.58   pd=4.58   ps=4.58
xmdnb02  dns    iref   vss    vss  sky130_fd_pr__nfet_01v8  w=2    l=2           ad=0.58   as=0.58   pd=4.58   ps=4.58
xmdnb03  dns    iref   vss    vss  sky130_fd_pr__nfet_01v8  w=2    l=2           ad=0.58   as=0.58   pd=4.58   ps=4.58
xmdnb04  dns    iref   vss    vss  sky130_fd_pr__nfet_01v8  w=2    l=2           ad=0.58   as=0.58   pd=4.58   ps=4.58
xmdnb05  dns    iref   vss    vss  sky130_fd_pr__nfet_01v8  w=2    l=2           ad=0.58   as=0.58   pd=4.58   ps=4.58
xmdnb06  dns    iref   vss    vss  sky130_fd_pr__nfet_01v8  w=2    l=2           ad=0.58   as=0.58   pd=4.58   ps=4.58
xmdnb07  dns    iref   vss    vss  sky130_fd_pr__nfet_01v8  w=2    l=2           ad=0.58   as=0.58   pd=4.58   ps=4.58
xmdnb08  dns    iref   vss    vss  sky130_fd_pr__nfet_01v8  w=2    l=2           ad=0.58   as=0.58   pd=4.58   ps=4.58
xmdnb09  dns    iref   vss    vss  sky130_fd_pr__nfet_01v8  w=2    l=2           ad=0.58   as=0.58   pd=4.58   ps=4.58
xmdnb10  dns    iref   vss    vss  sky130_fd_pr__nfet_01v8  w=2    l=2           ad=0.58   as=0.58   pd=4.58   ps=4.58
xmdnb11  dns    iref   vss    vss  sky130_fd_pr__nfet_01v8  w=2    l=2           ad=0.58   as=0.58   pd=4.58   ps=4.58
xmdnb12  dns    iref   vss    vss  sky130_fd_pr__nfet_01v8  w=2    l=2           ad=0.58   as=0.58   pd=4.58   ps=4.58
xmdnb13  dns    iref   vss    vss  sky130_fd_pr__nfet_01v8  w=2    l=2           ad=0.58   as=0.58   pd=4.58   ps=4.58

* Trim legs, 2, 4 and 8 units
xmdn001  dnl0   iref   vss    vss  sky130_fd_pr__nfet_01v8  w=2    l=2           ad=0.58   as=0.58   pd=4.58   ps=4.58
xmdn002  dnl0   iref   vss    vss  sky130_fd_pr__nfet_01v8  w=2    l=2           ad=0.58   as=0.58   pd=4.58   ps=4.58
xmdn101  dnl1   iref   vss    vss  sky130_fd_pr__nfet_01v8  w=2    l=2           ad=0.58   as=0.58   pd=4.58   ps=4.58
xmdn102  dnl1   iref   vss    vss  sky130_fd_pr__nfet_01v8  w=2    l=2           ad=0.58   as=0.58   pd=4.58   ps=4.58
xmdn103  dnl1   iref   vss    vss  sky130_fd_pr__nfet_01v8  w=2    l=2           ad=0.58   as=0.58   pd=4.58   ps=4.58
xmdn104  dnl1   iref   vss    vss  sky130_fd_pr__nfet_01v8  w=2    l=2           ad=0.58   as=0.58   pd=4.58   ps=4.58
xmdn201  dnl2   iref   vss    vss  sky130_fd_pr__nfet_01v8  w=2    l=2           ad=0.58   as=0.58   pd=4.58   ps=4.58
xmdn202  dnl2   iref   vss    vss  sky130_fd_pr__nfet_01v8  w=2    l=2           ad=0.58   as=0.58   pd=4.58   ps=4.58
xmdn203  dnl2   iref   vss    vss  sky130_fd_pr__nfet_01v8  w=2    l=2           ad=0.58   as=0.58   pd=4.58   ps=4.58
xmdn204  dnl2   iref   vss    vss  sky130_fd_pr__nfet_01v8  w=2    l=2           ad=0.58   as=0.58   pd=4.58   ps=4.58
xmdn205  dnl2   iref   vss    vss  sky130_fd_pr__nfet_01v8  w=2    l=2           ad=0.58   as=0.58   pd=4.58   ps=4.58
xmdn206  dnl2   iref   vss    vss  sky130_fd_pr__nfet_01v8  w=2    l=2           ad=0.58   as=0.58   pd=4.58   ps=4.58
xmdn207  dnl2   iref   vss    vss  sky130_fd_pr__nfet_01v8  w=2    l=2           ad=0.58   as=0.58   pd=4.58   ps=4.58
xmdn208  dnl2   iref   vss    vss  sky130_fd_pr__nfet_01v8  w=2    l=2           ad=0.58   as=0.58   pd=4.58   ps=4.58

xmdns0   dns    t0     dnl0   vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58   $ switch drop under 10 mV
xmdns1   dns    t1     dnl1   vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
xmdns2   dns    t2     dnl2   vss  sky130_fd_pr__nfet_01v8  w=2    l=0.15        ad=0.58   as=0.58   pd=4.58   ps=4.58   $ twice as wide for the 8.9 uA leg
xmdnc    dnk    vcn    dns    vss  sky130_fd_pr__nfet_01v8  w=8    l=0.5  nf=2   ad=1.16   as=2.32   pd=8.58   ps=17.16   $ wide, for little headroom at out = 0.5 V

* ------------------------------------------------------------------------------
* Copy array for the source
* ------------------------------------------------------------------------------

* Base, 13 units (14.4 uA)
xmcpb01  cps    iref   vss    vss  sky130_fd_pr__nfet_01v8  w=2    l=2           ad=0.58   as=0.58   pd=4.58   ps=4.58
xmcpb02  cps    iref   vss    vss  sky130_fd_pr__nfet_01v8  w=2    l=2           ad=0.58   as=0.58   pd=4.58   ps=4.58
xmcpb03  cps    iref   vss    vss  sky130_fd_pr__nfet_01v8  w=2    l=2           ad=0.58   as=0.58   pd=4.58   ps=4.58
xmcpb04  cps    iref   vss    vss  sky130_fd_pr__nfet_01v8  w=2    l=2           ad=0.58   as=0.58   pd=4.58   ps=4.58
xmcpb05  cps    iref   vss    vss  sky130_fd_pr__nfet_01v8  w=2    l=2           ad=0.58   as=0.58   pd=4.58   ps=4.58
xmcpb06  cps    iref   vss    vss  sky130_fd_pr__nfet_01v8  w=2    l=2           ad=0.58   as=0.58   pd=4.58   ps=4.58
xmcpb07  cps    iref   vss    vss  sky130_fd_pr__nfet_01v8  w=2    l=2           ad=0.58   as=0.58   pd=4.58   ps=4.58
xmcpb08  cps    iref   vss    vss  sky130_fd_pr__nfet_01v8  w=2    l=2           ad=0.58   as=0.58   pd=4.58   ps=4.58
xmcpb09  cps    iref   vss    vss  sky130_fd_pr__nfet_01v8  w=2    l=2           ad=0.58   as=0.58   pd=4.58   ps=4.58
xmcpb10  cps    iref   vss    vss  sky130_fd_pr__nfet_01v8  w=2    l=2           ad=0.58   as=0.58   pd=4.58   ps=4.58
xmcpb11  cps    iref   vss    vss  sky130_fd_pr__nfet_01v8  w=2    l=2           ad=0.58   as=0.58   pd=4.58   ps=4.58
xmcpb12  cps    iref   vss    vss  sky130_fd_pr__nfet_01v8  w=2    l=2           ad=0.58   as=0.58   pd=4.58   ps=4.58
xmcpb13  cps    iref   vss    vss  sky130_fd_pr__nfet_01v8  w=2    l=2           ad=0.58   as=0.58   pd=4.58   ps=4.58

* Trim legs, 2, 4 and 8 units
xmcp001  cpl0   iref   vss    vss  sky130_fd_pr__nfet_01v8  w=2    l=2           ad=0.58   as=0.58   pd=4.58   ps=4.58
xmcp002  cpl0   iref   vss    vss  sky130_fd_pr__nfet_01v8  w=2    l=2           ad=0.58   as=0.58   pd=4.58   ps=4.58
xmcp101  cpl1   iref   vss    vss  sky130_fd_pr__nfet_01v8  w=2    l=2           ad=0.58   as=0.58   pd=4.58   ps=4.58
xmcp102  cpl1   iref   vss    vss  sky130_fd_pr__nfet_01v8  w=2    l=2           ad=0.58   as=0.58   pd=4.58   ps=4.58
xmcp103  cpl1   iref   vss    vss  sky130_fd_pr__nfet_01v8  w=2    l=2           ad=0.58   as=0.58   pd=4.58   ps=4.58
xmcp104  cpl1   iref   vss    vss  sky130_fd_pr__nfet_01v8  w=2    l=2           ad=0.58   as=0.58   pd=4.58   ps=4.58
xmcp201  cpl2   iref   vss    vss  sky130_fd_pr__nfet_01v8  w=2    l=2           ad=0.58   as=0.58   pd=4.58   ps=4.58
xmcp202  cpl2   iref   vss    vss  sky130_fd_pr__nfet_01v8  w=2    l=2           ad=0.58   as=0.58   pd=4.58   ps=4.58
xmcp203  cpl2   iref   vss    vss  sky130_fd_pr__nfet_01v8  w=2    l=2           ad=0.58   as=0.58   pd=4.58   ps=4.58
xmcp204  cpl2   iref   vss    vss  sky130_fd_pr__nfet_01v8  w=2    l=2           ad=0.58   as=0.58   pd=4.58   ps=4.58
xmcp205  cpl2   iref   vss    vss  sky130_fd_pr__nfet_01v8  w=2    l=2           ad=0.58   as=0.58   pd=4.58   ps=4.58
xmcp206  cpl2   iref   vss    vss  sky130_fd_pr__nfet_01v8  w=2    l=2           ad=0.58   as=0.58   pd=4.58   ps=4.58
xmcp207  cpl2   iref   vss    vss  sky130_fd_pr__nfet_01v8  w=2    l=2           ad=0.58   as=0.58   pd=4.58   ps=4.58
xmcp208  cpl2   iref   vss    vss  sky130_fd_pr__nfet_01v8  w=2    l=2           ad=0.58   as=0.58   pd=4.58   ps=4.58

xmcps0   cps    t0     cpl0   vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58   $ same as the sink array
xmcps1   cps    t1     cpl1   vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
xmcps2   cps    t2     cpl2   vss  sky130_fd_pr__nfet_01v8  w=2    l=0.15        ad=0.58   as=0.58   pd=4.58   ps=4.58
xmcpc    vbp    vcn    cps    vss  sky130_fd_pr__nfet_01v8  w=8    l=0.5  nf=2   ad=1.16   as=2.32   pd=8.58   ps=17.16   $ same as the sink array

* ------------------------------------------------------------------------------
* Source mirror
* ------------------------------------------------------------------------------

* Wide and long for a low saturation voltage, which keeps the source in
* saturation at out = 1.3 V on a 1.71 V supply
xmupd    vbp    vbp    vdd    vdd  sky130_fd_pr__pfet_01v8  w=48   l=2    nf=4   ad=6.96   as=10.44  pd=49.16  ps=73.74   $ 30 uA at code 7 with 0.4 V of headroom
xmupo    upk    vbp    vdd    vdd  sky130_fd_pr__pfet_01v8  w=48   l=2    nf=4   ad=6.96   as=10.44  pd=49.16  ps=73.74

* ------------------------------------------------------------------------------
* Steering switches
* ------------------------------------------------------------------------------

xmupsw   out    upb    upk    vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15        ad=0.58   as=0.58   pd=4.58   ps=4.58   $ 0.07 V drop at 21 uA and out = 1.3 V, body effect included
xmupdp   vdump  up     upk    vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15        ad=0.58   as=0.58   pd=4.58   ps=4.58   $ copy of the output switch
xmdnsw   out    dn     dnk    vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58   $ 0.03 V drop at 21 uA and out = 0.5 V
xmdndp   vdump  dnb    dnk    vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58   $ copy of the output switch

* ------------------------------------------------------------------------------
* Dump node follower
* ------------------------------------------------------------------------------

* The off branches dump into vdump, which follows out so that the cascode
* drains never move at a switching edge. A native pair keeps the input range
* down to 0.5 V and the folded cascode keeps it up to 1.3 V on 1.71 V.
* Output current is about 2 uA, so vdump only holds in lock, where the dump
* currents cancel. Long one-sided pulses during acquisition pull it away.

* Tail, 4 units
xmbt1    btail  iref   vss    vss  sky130_fd_pr__nfet_01v8  w=2    l=2           ad=0.58   as=0.58   pd=4.58   ps=4.58
xmbt2    btail  iref   vss    vss  sky130_fd_pr__nfet_01v8  w=2    l=2           ad=0.58   as=0.58   pd=4.58   ps=4.58
xmbt3    btail  iref   vss    vss  sky130_fd_pr__nfet_01v8  w=2    l=2           ad=0.58   as=0.58   pd=4.58   ps=4.58
xmbt4    btail  iref   vss    vss  sky130_fd_pr__nfet_01v8  w=2    l=2           ad=0.58   as=0.58   pd=4.58   ps=4.58

* Input pair
xmbin1   bfold1 out    btail  vss  sky130_fd_pr__nfet_03v3_nvt  w=8    l=0.8         ad=2.32   as=2.32   pd=16.58  ps=16.58   $ native, input range reaches 0.5 V
xmbin2   bfold2 vdump  btail  vss  sky130_fd_pr__nfet_03v3_nvt  w=8    l=0.8         ad=2.32   as=2.32   pd=16.58  ps=16.58

* Folding sources and their bias, 4.4 uA each
xmbtop1  bfold1 bvbp   vdd    vdd  sky130_fd_pr__pfet_01v8  w=4    l=2           ad=1.16   as=1.16   pd=8.58   ps=8.58   $ long, for low offset
xmbtop2  bfold2 bvbp   vdd    vdd  sky130_fd_pr__pfet_01v8  w=4    l=2           ad=1.16   as=1.16   pd=8.58   ps=8.58
xmbtopd  bvbp   bvbp   vdd    vdd  sky130_fd_pr__pfet_01v8  w=4    l=2           ad=1.16   as=1.16   pd=8.58   ps=8.58
xmbtb1   bvbp   iref   vss    vss  sky130_fd_pr__nfet_01v8  w=2    l=2           ad=0.58   as=0.58   pd=4.58   ps=4.58
xmbtb2   bvbp   iref   vss    vss  sky130_fd_pr__nfet_01v8  w=2    l=2           ad=0.58   as=0.58   pd=4.58   ps=4.58
xmbtb3   bvbp   iref   vss    vss  sky130_fd_pr__nfet_01v8  w=2    l=2           ad=0.58   as=0.58   pd=4.58   ps=4.58
xmbtb4   bvbp   iref   vss    vss  sky130_fd_pr__nfet_01v8  w=2    l=2           ad=0.58   as=0.58   pd=4.58   ps=4.58

* Cascodes, gate from a narrow diode so the sources sit near saturation
xmbcas1  bmir   bvcp   bfold1 vdd  sky130_fd_pr__pfet_01v8  w=4    l=0.5         ad=1.16   as=1.16   pd=8.58   ps=8.58   $ short, to leave headroom to 1.3 V
xmbcas2  vdump  bvcp   bfold2 vdd  sky130_fd_pr__pfet_01v8  w=4    l=0.5         ad=1.16   as=1.16   pd=8.58   ps=8.58
xmbcasd  bvcp   bvcp   vdd    vdd  sky130_fd_pr__pfet_01v8  w=1    l=2           ad=0.29   as=0.29   pd=2.58   ps=2.58   $ narrow diode, holds the folding sources in saturation
xmbcb1   bvcp   iref   vss    vss  sky130_fd_pr__nfet_01v8  w=2    l=2           ad=0.58   as=0.58   pd=4.58   ps=4.58
xmbcb2   bvcp   iref   vss    vss  sky130_fd_pr__nfet_01v8  w=2    l=2           ad=0.58   as=0.58   pd=4.58   ps=4.58

* Output mirror
xmbmir1  bmir   bmir   vss    vss  sky130_fd_pr__nfet_01v8  w=2    l=4           ad=0.58   as=0.58   pd=4.58   ps=4.58   $ long, for output resistance
xmbmir2  vdump  bmir   vss    vss  sky130_fd_pr__nfet_01v8  w=2    l=4           ad=0.58   as=0.58   pd=4.58   ps=4.58

* Reservoir for the dump current pulses (1.8 pF)
xcdump   vdump  vss    sky130_fd_pr__cap_mim_m3_1  w=30  l=30

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------

* The NMOS units lie in three interleaved rows of about 75 um, with the PMOS
* mirror and the switches above them and the follower at the right end
cw_out     out    vss  4.5f    $ wire, about 30 um
cw_vdump   vdump  vss  4.5f    $ wire, about 30 um
cw_upk     upk    vss  1.5f    $ wire, about 10 um
cw_dnk     dnk    vss  1.5f    $ wire, about 10 um
cw_dns     dns    vss  11f     $ wire, about 75 um
cw_cps     cps    vss  11f     $ wire, about 75 um
cw_iref    iref   vss  24f     $ wire, about 160 um
cw_vbp     vbp    vss  6f      $ wire, about 40 um
cw_bvbp    bvbp   vss  2.3f    $ wire, about 15 um
cw_bmir    bmir   vss  1.5f    $ wire, about 10 um
cw_vcn     vcn    vss  12f     $ wire, about 80 um
cw_bvcp    bvcp   vss  2.3f    $ wire, about 15 um

.ends cp
