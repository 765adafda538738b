* ==============================================================================
* vco.spice  LC oscillator with band bank and varactors
* ==============================================================================

.subckt vco outp outn vtune b0 b1 b2 b3 b4 ibias vdd vss

* ------------------------------------------------------------------------------
* Tail
* ------------------------------------------------------------------------------

xmbias     ibias   ibias   vss     vss    sky130_fd_pr__nfet_01v8      w=8     l=0.5   nf=2   ad=1.16   as=2.32   pd=8.58   ps=17.16   $ mirror unit, two 4 um fingers
xmtail     tail    ibias   vss     vss    sky130_fd_pr__nfet_01v8      w=104   l=0.5   nf=26  ad=15.08  as=16.24  pd=111.54 ps=120.12  $ 13 units, 1.26 mA

* ------------------------------------------------------------------------------
* Cross-coupled pairs
* ------------------------------------------------------------------------------

xmn1       outp    outn    tail    vss    sky130_fd_pr__nfet_01v8_lvt  w=32    l=0.15  nf=8   ad=4.64   as=5.8    pd=34.32  ps=42.9    $ low threshold leaves the tail 0.3 V
xmn2       outn    outp    tail    vss    sky130_fd_pr__nfet_01v8_lvt  w=32    l=0.15  nf=8   ad=4.64   as=5.8    pd=34.32  ps=42.9
xmp1       outp    outn    vdd     vdd    sky130_fd_pr__pfet_01v8_lvt  w=56    l=0.35  nf=14  ad=8.12   as=9.28   pd=60.06  ps=68.64   $ sets the tank common mode near 1.14 V
xmp2       outn    outp    vdd     vdd    sky130_fd_pr__pfet_01v8_lvt  w=56    l=0.35  nf=14  ad=8.12   as=9.28   pd=60.06  ps=68.64

* ------------------------------------------------------------------------------
* Varactors
* ------------------------------------------------------------------------------

* Gate on the tank, well on vtune. Raising vtune moves the device from
* accumulation toward depletion, so the capacitance falls and the frequency
* rises.

xmvarp     vtune   outp    vtune   vtune  sky130_fd_pr__pfet_01v8      w=40    l=0.5   nf=10  ad=5.8    as=6.96   pd=42.9   ps=51.48   $ about 60 MHz over 0.55 to 1.25 V
xmvarn     vtune   outn    vtune   vtune  sky130_fd_pr__pfet_01v8      w=40    l=0.5   nf=10  ad=5.8    as=6.96   pd=42.9   ps=51.48

* The MOSFET model has no well junction, so the well gets its own diode to the
* substrate. Both varactors share one well, 8.8 by 9.3 um, to keep its
* sidewall off vtune: two rows of ten 0.5 um gates and eleven 0.29 um
* diffusions (8.2 um) by the 4 um finger, one 0.7 um tap strip between the
* rows and 0.3 um of well beyond diffusion.

xdvar      vss     vtune   sky130_fd_pr__model__parasitic__diode_pd2nw  area=81.8  perim=36.2                                $ about 20 fF at 0.9 V

* ------------------------------------------------------------------------------
* Drift compensation
* ------------------------------------------------------------------------------

* The capacitance of the cross-coupled pairs rises with temperature and pulls
* the frequency down. A second varactor pair, its well held at the tank's own
* common mode, loses capacitance with temperature as the tuning pair does and
* cancels that drift. It sees neither vtune nor the supply.

* The well node has a time constant near 0.3 us, so it settles about 1.5 us
* after start-up or a band change. A short transient must start it at the
* tank's mean common mode to see the settled frequency.

xmcompp    cm      outp    cm      cm     sky130_fd_pr__pfet_01v8      w=36    l=0.5   nf=9   ad=5.8    as=5.8    pd=42.9   ps=42.9    $ tuning finger, one gate fewer
xmcompn    cm      outn    cm      cm     sky130_fd_pr__pfet_01v8      w=36    l=0.5   nf=9   ad=5.8    as=5.8    pd=42.9   ps=42.9
xdcompp    vss     cm      sky130_fd_pr__model__parasitic__diode_pd2nw  area=42.4  perim=26.6                                $ own well, 8.0 by 5.3 um
xdcompn    vss     cm      sky130_fd_pr__model__parasitic__diode_pd2nw  area=42.4  perim=26.6
xrcmp      outp    cm      vss     sky130_fd_pr__res_xhigh_po w=0.35 l=68                                                    $ 500 kohm, no load on the tank
xrcmn      outn    cm      vss     sky130_fd_pr__res_xhigh_po w=0.35 l=68
xccm       cm      vss     sky130_fd_pr__cap_mim_m3_1 w=20 l=20                                                              $ holds the well still at twice the tank frequency

* ------------------------------------------------------------------------------
* Fixed capacitance
* ------------------------------------------------------------------------------

xcfix      outp    outn    sky130_fd_pr__cap_mim_m3_1 w=14.6 l=14.6                                                          $ code 0 tops out at 3.40 GHz

* ------------------------------------------------------------------------------
* Band bank
* ------------------------------------------------------------------------------

* Bit k has 2^k unit capacitors on each side and a switch of 2^k units (two 5 um
* fingers each), so the capacitance of a bit, switch junctions included, scales
* with its weight.
* An open switch leaves its plates pulled to vdd through 100 kohm, which keeps
* the junctions reverse biased over the whole swing. A closed switch has its
* plates pulled to vss by the same resistors, so the bank draws no current.

* bit 0
xc0p0      outp    bp0     sky130_fd_pr__cap_mim_m3_1 w=3.24 l=3.24                                                          $ unit, 23 fF
xc0n0      outn    bn0     sky130_fd_pr__cap_mim_m3_1 w=3.24 l=3.24
xms0       bp0     b0      bn0     vss    sky130_fd_pr__nfet_01v8      w=10    l=0.15  nf=2   ad=1.45   as=2.9    pd=10.58  ps=21.16   $ unit on-state Q about 50
xminv0n    bb0     b0      vss     vss    sky130_fd_pr__nfet_01v8      w=0.42  l=0.15         ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xminv0p    bb0     b0      vdd     vdd    sky130_fd_pr__pfet_01v8      w=0.42  l=0.15         ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xrp0       bp0     bb0     vss     sky130_fd_pr__res_xhigh_po w=0.35 l=13.6                                                  $ 100 kohm
xrn0       bn0     bb0     vss     sky130_fd_pr__res_xhigh_po w=0.35 l=13.6

* bit 1
xc1p0      outp    bp1     sky130_fd_pr__cap_mim_m3_1 w=3.24 l=3.24
xc1p1      outp    bp1     sky130_fd_pr__cap_mim_m3_1 w=3.24 l=3.24
xc1n0      outn    bn1     sky130_fd_pr__cap_mim_m3_1 w=3.24 l=3.24
xc1n1      outn    bn1     sky130_fd_pr__cap_mim_m3_1 w=3.24 l=3.24
xms1       bp1     b1      bn1     vss    sky130_fd_pr__nfet_01v8      w=20    l=0.15  nf=4   ad=2.9    as=4.35   pd=21.16  ps=31.74
xminv1n    bb1     b1      vss     vss    sky130_fd_pr__nfet_01v8      w=0.42  l=0.15         ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xminv1p    bb1     b1      vdd     vdd    sky130_fd_pr__pfet_01v8      w=0.42  l=0.15         ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xrp1       bp1     bb1     vss     sky130_fd_pr__res_xhigh_po w=0.35 l=13.6
xrn1       bn1     bb1     vss     sky130_fd_pr__res_xhigh_po w=0.35 l=13.6

* bit 2
xc2p0      outp    bp2     sky130_fd_pr__cap_mim_m3_1 w=3.24 l=3.24
xc2p1      outp    bp2     sky130_fd_pr__cap_mim_m3_1 w=3.24 l=3.24
xc2p2      outp    bp2     sky130_fd_pr__cap_mim_m3_1 w=3.24 l=3.24
xc2p3      outp    bp2     sky130_fd_pr__cap_mim_m3_1 w=3.24 l=3.24
xc2n0      outn    bn2     sky130_fd_pr__cap_mim_m3_1 w=3.24 l=3.24
xc2n1      outn    bn2     sky130_fd_pr__cap_mim_m3_1 w=3.24 l=3.24
xc2n2      outn    bn2     sky130_fd_pr__cap_mim_m3_1 w=3.24 l=3.24
xc2n3      outn    bn2     sky130_fd_pr__cap_mim_m3_1 w=3.24 l=3.24
xms2       bp2     b2      bn2     vss    sky130_fd_pr__nfet_01v8      w=40    l=0.15  nf=8   ad=5.8    as=7.25   pd=42.32  ps=52.9
xminv2n    bb2     b2      vss     vss    sky130_fd_pr__nfet_01v8      w=0.42  l=0.15         ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xminv2p    bb2     b2      vdd     vdd    sky130_fd_pr__pfet_01v8      w=0.42  l=0.15         ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xrp2       bp2     bb2     vss     sky130_fd_pr__res_xhigh_po w=0.35 l=13.6
xrn2       bn2     bb2     vss     sky130_fd_pr__res_xhigh_po w=0.35 l=13.6

* bit 3
xc3p0      outp    bp3     sky130_fd_pr__cap_mim_m3_1 w=3.24 l=3.24
xc3p1      outp    bp3     sky130_fd_pr__cap_mim_m3_1 w=3.24 l=3.24
xc3p2      outp    bp3     sky130_fd_pr__cap_mim_m3_1 w=3.24 l=3.24
xc3p3      outp    bp3     sky130_fd_pr__cap_mim_m3_1 w=3.24 l=3.24
xc3p4      outp    bp3     sky130_fd_pr__cap_mim_m3_1 w=3.24 l=3.24
xc3p5      outp    bp3     sky130_fd_pr__cap_mim_m3_1 w=3.24 l=3.24
xc3p6      outp    bp3     sky130_fd_pr__cap_mim_m3_1 w=3.24 l=3.24
xc3p7      outp    bp3     sky130_fd_pr__cap_mim_m3_1 w=3.24 l=3.24
xc3n0      outn    bn3     sky130_fd_pr__cap_mim_m3_1 w=3.24 l=3.24
xc3n1      outn    bn3     sky130_fd_pr__cap_mim_m3_1 w=3.24 l=3.24
xc3n2      outn    bn3     sky130_fd_pr__cap_mim_m3_1 w=3.24 l=3.24
xc3n3      outn    bn3     sky130_fd_pr__cap_mim_m3_1 w=3.24 l=3.24
xc3n4      outn    bn3     sky130_fd_pr__cap_mim_m3_1 w=3.24 l=3.24
xc3n5      outn    bn3     sky130_fd_pr__cap_mim_m3_1 w=3.24 l=3.24
xc3n6      outn    bn3     sky130_fd_pr__cap_mim_m3_1 w=3.24 l=3.24
xc3n7      outn    bn3     sky130_fd_pr__cap_mim_m3_1 w=3.24 l=3.24
xms3       bp3     b3      bn3     vss    sky130_fd_pr__nfet_01v8      w=80    l=0.15  nf=16  ad=11.6   as=13.05  pd=84.64  ps=95.22
xminv3n    bb3     b3      vss     vss    sky130_fd_pr__nfet_01v8      w=0.42  l=0.15         ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xminv3p    bb3     b3      vdd     vdd    sky130_fd_pr__pfet_01v8      w=0.42  l=0.15         ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xrp3       bp3     bb3     vss     sky130_fd_pr__res_xhigh_po w=0.35 l=13.6
xrn3       bn3     bb3     vss     sky130_fd_pr__res_xhigh_po w=0.35 l=13.6

* bit 4
xc4p0      outp    bp4     sky130_fd_pr__cap_mim_m3_1 w=3.24 l=3.24
xc4p1      outp    bp4     sky130_fd_pr__cap_mim_m3_1 w=3.24 l=3.24
xc4p2      outp    bp4     sky130_fd_pr__cap_mim_m3_1 w=3.24 l=3.24
xc4p3      outp    bp4     sky130_fd_pr__cap_mim_m3_1 w=3.24 l=3.24
xc4p4      outp    bp4     sky130_fd_pr__cap_mim_m3_1 w=3.24 l=3.24
xc4p5      outp    bp4     sky130_fd_pr__cap_mim_m3_1 w=3.24 l=3.24
xc4p6      outp    bp4     sky130_fd_pr__cap_mim_m3_1 w=3.24 l=3.24
xc4p7      outp    bp4     sky130_fd_pr__cap_mim_m3_1 w=3.24 l=3.24
xc4p8      outp    bp4     sky130_fd_pr__cap_mim_m3_1 w=3.24 l=3.24
xc4p9      outp    bp4     sky130_fd_pr__cap_mim_m3_1 w=3.24 l=3.24
xc4p10     outp    bp4     sky130_fd_pr__cap_mim_m3_1 w=3.24 l=3.24
xc4p11     outp    bp4     sky130_fd_pr__cap_mim_m3_1 w=3.24 l=3.24
xc4p12     outp    bp4     sky130_fd_pr__cap_mim_m3_1 w=3.24 l=3.24
xc4p13     outp    bp4     sky130_fd_pr__cap_mim_m3_1 w=3.24 l=3.24
xc4p14     outp    bp4     sky130_fd_pr__cap_mim_m3_1 w=3.24 l=3.24
xc4p15     outp    bp4     sky130_fd_pr__cap_mim_m3_1 w=3.24 l=3.24
xc4n0      outn    bn4     sky130_fd_pr__cap_mim_m3_1 w=3.24 l=3.24
xc4n1      outn    bn4     sky130_fd_pr__cap_mim_m3_1 w=3.24 l=3.24
xc4n2      outn    bn4     sky130_fd_pr__cap_mim_m3_1 w=3.24 l=3.24
xc4n3      outn    bn4     sky130_fd_pr__cap_mim_m3_1 w=3.24 l=3.24
xc4n4      outn    bn4     sky130_fd_pr__cap_mim_m3_1 w=3.24 l=3.24
xc4n5      outn    bn4     sky130_fd_pr__cap_mim_m3_1 w=3.24 l=3.24
xc4n6      outn    bn4     sky130_fd_pr__cap_mim_m3_1 w=3.24 l=3.24
xc4n7      outn    bn4     sky130_fd_pr__cap_mim_m3_1 w=3.24 l=3.24
xc4n8      outn    bn4     sky130_fd_pr__cap_mim_m3_1 w=3.24 l=3.24
xc4n9      outn    bn4     sky130_fd_pr__cap_mim_m3_1 w=3.24 l=3.24
xc4n10     outn    bn4     sky130_fd_pr__cap_mim_m3_1 w=3.24 l=3.24
xc4n11     outn    bn4     sky130_fd_pr__cap_mim_m3_1 w=3.24 l=3.24
xc4n12     outn    bn4     sky130_fd_pr__cap_mim_m3_1 w=3.24 l=3.24
xc4n13     outn    bn4     sky130_fd_pr__cap_mim_m3_1 w=3.24 l=3.24
xc4n14     outn    bn4     sky130_fd_pr__cap_mim_m3_1 w=3.24 l=3.24
xc4n15     outn    bn4     sky130_fd_pr__cap_mim_m3_1 w=3.24 l=3.24
xms4       bp4     b4      bn4     vss    sky130_fd_pr__nfet_01v8      w=160   l=0.15  nf=32  ad=23.2   as=24.65  pd=169.28 ps=179.86
xminv4n    bb4     b4      vss     vss    sky130_fd_pr__nfet_01v8      w=0.42  l=0.15         ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xminv4p    bb4     b4      vdd     vdd    sky130_fd_pr__pfet_01v8      w=0.42  l=0.15         ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xrp4       bp4     bb4     vss     sky130_fd_pr__res_xhigh_po w=0.35 l=13.6
xrn4       bn4     bb4     vss     sky130_fd_pr__res_xhigh_po w=0.35 l=13.6

* ------------------------------------------------------------------------------
* Wiring
* ------------------------------------------------------------------------------

* The tank's wire to the divider lies between cells and is counted once, in
* the top level.

cw_vtune   vtune   vss     20f                                                                                               $ wire, filter to varactors

.ends vco
