* ==============================================================================
* pfd.spice  Phase-frequency detector with complementary pump drive
* ==============================================================================

.subckt pfd ref fb up upb dn dnb vdd vss

* ------------------------------------------------------------------------------
* Flip-flops and reset
* ------------------------------------------------------------------------------

xffup    ref   vdd   rstb  vss  vss  vdd  vdd  qup  sky130_fd_sc_hd__dfrtp_1
xffdn    fb    vdd   rstb  vss  vss  vdd  vdd  qdn  sky130_fd_sc_hd__dfrtp_1

* The inverter that turns the AND into an active-low reset is the only added
* delay. The pump shows no dead zone with it at any corner.
xreset   qup   qdn   vss   vss  vdd  vdd  rst   sky130_fd_sc_hd__and2_1
xrstdel  rst   vss   vss   vdd  vdd  rstb       sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Pump drive
* ------------------------------------------------------------------------------

* A skew of 20 ps between a true output and its complement moves about 0.7 fC
* per cycle at the pump. Each complement is one slow inverter, because it
* tracks the kit cells over corners better than a transmission gate does. Its
* falling edge, which turns the pump on, lands within 2 ps of the true output
* at typical, 9 ps early at fast and 21 ps late at slow. Its rising edge at
* reset trails by 80 to 108 ps on both sides, so most of that overlap cancels.
xupa     qup   vss   vss   vdd  vdd  upa        sky130_fd_sc_hd__inv_1
xupt     upa   vss   vss   vdd  vdd  up         sky130_fd_sc_hd__inv_1
xupcn    upb   qup   vss   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.35  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ long channels match two kit inverters
xupcp    upb   qup   vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.64  l=0.35  ad=0.1856  as=0.1856  pd=1.86  ps=1.86

xdna     qdn   vss   vss   vdd  vdd  dna        sky130_fd_sc_hd__inv_1
xdnt     dna   vss   vss   vdd  vdd  dn         sky130_fd_sc_hd__inv_1
xdncn    dnb   qdn   vss   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.35  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ long channels match two kit inverters
xdncp    dnb   qdn   vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.64  l=0.35  ad=0.1856  as=0.1856  pd=1.86  ps=1.86

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------

* The up and dn paths are placed in two mirrored cell rows of about 20 um,
* with the reset gates at the shared end
cw_qup   qup   vss  1.5f  $ wire, about 10 um
cw_qdn   qdn   vss  1.5f  $ wire, about 10 um
cw_rst   rst   vss  0.3f  $ wire, about 2 um
cw_rstb  rstb  vss  2.3f  $ wire, about 15 um
cw_upa   upa   vss  0.3f  $ wire, about 2 um
cw_dna   dna   vss  0.3f  $ wire, about 2 um

* Route upb and dnb exactly like up and dn. At typical, each complement falls
* about 9 ps and rises about 22 ps later for every fF added to its output.
cw_up    up    vss  1.2f  $ wire, about 8 um
cw_upb   upb   vss  1.2f  $ wire, about 8 um
cw_dn    dn    vss  1.2f  $ wire, about 8 um
cw_dnb   dnb   vss  1.2f  $ wire, about 8 um

.ends pfd
