* ==============================================================================
* pfd.spice  Phase-frequency detector with complementary pump drive
* ==============================================================================

.subckt pfd ref fb up upb dn dnb hold vdd vss

* ------------------------------------------------------------------------------
* Flip-flops and reset
* ------------------------------------------------------------------------------

xffup    ref   vdd   rstb  vss  vss  vdd  vdd  qup  sky130_fd_sc_hd__dfrtp_1
xffdn    fb    vdd   rstb  vss  vss  vdd  vdd  qdn  sky130_fd_sc_hd__dfrtp_1

* The gate that turns the AND into an active-low reset is the only added
* delay. The pump shows no dead zone with it at any corner. It also takes hold,
* which keeps both flops reset and the pump idle while the band search holds
* vtune at vmid. Through the hold switch alone the pump moved vtune by up to
* 0.4 V at the slow corner and the search kept a band one step low.
xreset   qup   qdn   vss   vss  vdd  vdd  rst   sky130_fd_sc_hd__and2_1
xrstdel  rst   hold  vss   vss  vdd  vdd  rstb       sky130_fd_sc_hd__nor2_1

* ------------------------------------------------------------------------------
* Pump drive
* ------------------------------------------------------------------------------

* Each flop output is split into a true and a complement line of equal delay.
* The pass gate stands in for the second inverter, and the weak cross-coupled
* pair pulls the two crossings together on both edges. The pump's output
* switches take the OR of a line and its delayed copy, its dump switches the
* AND, so on both sides the output switch closes before the dump switch opens
* and opens after it closes again. The switch node is then never left floating
* while its output switch conducts. A floating sink node let the nfet output
* switch follow it down and draw about 2 fC more per cycle than the pfet side.

* up pair
xua      qup   vss   vss   vdd  vdd  ua    sky130_fd_sc_hd__inv_1
xutn     ut    ua    vss   vss  sky130_fd_pr__nfet_01v8      w=1.3   l=0.15  ad=0.377   as=0.377   pd=3.18  ps=3.18   $ true side, two stages
xutp     ut    ua    vdd   vdd  sky130_fd_pr__pfet_01v8_hvt  w=2     l=0.15  ad=0.58    as=0.58    pd=4.58  ps=4.58
xucn     ui    qup   vss   vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26   $ complement side, one stage and a pass gate
xucp     ui    qup   vdd   vdd  sky130_fd_pr__pfet_01v8_hvt  w=3     l=0.15  ad=0.87    as=0.87    pd=6.58  ps=6.58
xugn     ui    vdd   uc    vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xugp     ui    vss   uc    vdd  sky130_fd_pr__pfet_01v8_hvt  w=3     l=0.15  ad=0.87    as=0.87    pd=6.58  ps=6.58
xukn1    uc    ut    vss   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42   $ weak cross-coupled pair aligns the crossings
xukp1    uc    ut    vdd   vdd  sky130_fd_pr__pfet_01v8_hvt  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xukn2    ut    uc    vss   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xukp2    ut    uc    vdd   vdd  sky130_fd_pr__pfet_01v8_hvt  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26

* delayed copies
xutd1    ut    vss   vss   vdd  vdd  ut1   sky130_fd_sc_hd__inv_1
xutd2    ut1   vss   vss   vdd  vdd  utd   sky130_fd_sc_hd__inv_1
xucd1    uc    vss   vss   vdd  vdd  uc1   sky130_fd_sc_hd__inv_1
xucd2    uc1   vss   vss   vdd  vdd  ucd   sky130_fd_sc_hd__inv_1

* output switch gate, low from ut rising to utd falling
xuon1    upb   ut    vss   vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
xuon2    upb   utd   vss   vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
xuop1    uom   utd   vdd   vdd  sky130_fd_pr__pfet_01v8_hvt  w=4     l=0.15  ad=1.16    as=1.16    pd=8.58  ps=8.58
xuop2    upb   ut    uom   vdd  sky130_fd_pr__pfet_01v8_hvt  w=4     l=0.15  ad=1.16    as=1.16    pd=8.58  ps=8.58

* dump switch gate, high from ucd falling to uc rising
xudn1    up    uc    vss   vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
xudn2    up    ucd   vss   vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
xudp1    udm   ucd   vdd   vdd  sky130_fd_pr__pfet_01v8_hvt  w=4     l=0.15  ad=1.16    as=1.16    pd=8.58  ps=8.58
xudp2    up    uc    udm   vdd  sky130_fd_pr__pfet_01v8_hvt  w=4     l=0.15  ad=1.16    as=1.16    pd=8.58  ps=8.58

* down pair
xda      qdn   vss   vss   vdd  vdd  da    sky130_fd_sc_hd__inv_1
xdtn     dt    da    vss   vss  sky130_fd_pr__nfet_01v8      w=1.3   l=0.15  ad=0.377   as=0.377   pd=3.18  ps=3.18   $ true side, two stages
xdtp     dt    da    vdd   vdd  sky130_fd_pr__pfet_01v8_hvt  w=2     l=0.15  ad=0.58    as=0.58    pd=4.58  ps=4.58
xdcn     di    qdn   vss   vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26   $ complement side, one stage and a pass gate
xdcp     di    qdn   vdd   vdd  sky130_fd_pr__pfet_01v8_hvt  w=3     l=0.15  ad=0.87    as=0.87    pd=6.58  ps=6.58
xdgn     di    vdd   dc    vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdgp     di    vss   dc    vdd  sky130_fd_pr__pfet_01v8_hvt  w=3     l=0.15  ad=0.87    as=0.87    pd=6.58  ps=6.58
xdkn1    dc    dt    vss   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42   $ weak cross-coupled pair aligns the crossings
xdkp1    dc    dt    vdd   vdd  sky130_fd_pr__pfet_01v8_hvt  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xdkn2    dt    dc    vss   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xdkp2    dt    dc    vdd   vdd  sky130_fd_pr__pfet_01v8_hvt  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26

* delayed copies
xdtd1    dt    vss   vss   vdd  vdd  dt1   sky130_fd_sc_hd__inv_1
xdtd2    dt1   vss   vss   vdd  vdd  dtd   sky130_fd_sc_hd__inv_1
xdcd1    dc    vss   vss   vdd  vdd  dc1   sky130_fd_sc_hd__inv_1
xdcd2    dc1   vss   vss   vdd  vdd  dcd   sky130_fd_sc_hd__inv_1

* output switch gate, high from dc falling to dcd rising
xdop1    dn    dc    vdd   vdd  sky130_fd_pr__pfet_01v8_hvt  w=2     l=0.15  ad=0.58    as=0.58    pd=4.58  ps=4.58
xdop2    dn    dcd   vdd   vdd  sky130_fd_pr__pfet_01v8_hvt  w=2     l=0.15  ad=0.58    as=0.58    pd=4.58  ps=4.58
xdon1    dn    dc    dom   vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15  ad=0.58    as=0.58    pd=4.58  ps=4.58
xdon2    dom   dcd   vss   vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15  ad=0.58    as=0.58    pd=4.58  ps=4.58

* dump switch gate, low from dtd rising to dt falling
xddp1    dnb   dt    vdd   vdd  sky130_fd_pr__pfet_01v8_hvt  w=2     l=0.15  ad=0.58    as=0.58    pd=4.58  ps=4.58
xddp2    dnb   dtd   vdd   vdd  sky130_fd_pr__pfet_01v8_hvt  w=2     l=0.15  ad=0.58    as=0.58    pd=4.58  ps=4.58
xddn1    dnb   dt    ddm   vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15  ad=0.58    as=0.58    pd=4.58  ps=4.58
xddn2    ddm   dtd   vss   vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15  ad=0.58    as=0.58    pd=4.58  ps=4.58

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------

* The up and dn paths are placed in two mirrored cell rows of about 30 um,
* with the reset gates at the shared end
cw_qup   qup   vss  1.5f  $ wire, about 10 um
cw_qdn   qdn   vss  1.5f  $ wire, about 10 um
cw_rst   rst   vss  0.3f  $ wire, about 2 um
cw_rstb  rstb  vss  2.3f  $ wire, about 15 um
cw_ut    ut    vss  0.8f  $ wire, about 5 um
cw_uc    uc    vss  0.8f  $ wire, about 5 um
cw_utd   utd   vss  0.5f  $ wire, about 3 um
cw_ucd   ucd   vss  0.5f  $ wire, about 3 um
cw_dt    dt    vss  0.8f  $ wire, about 5 um
cw_dc    dc    vss  0.8f  $ wire, about 5 um
cw_dtd   dtd   vss  0.5f  $ wire, about 3 um
cw_dcd   dcd   vss  0.5f  $ wire, about 3 um

* Route the four pump lines alike
cw_up    up    vss  1.2f  $ wire, about 8 um
cw_upb   upb   vss  1.2f  $ wire, about 8 um
cw_dn    dn    vss  1.2f  $ wire, about 8 um
cw_dnb   dnb   vss  1.2f  $ wire, about 8 um

.ends pfd
