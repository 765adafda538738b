* ==============================================================================
* bias.spice  Resistor-referenced bias currents and mid-rail voltage
* ==============================================================================

.subckt bias en ivco idiv icp vmid vdd vss

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------

xenable    en      vss     vss     vdd  vdd  enb  sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Half-supply reference
* ------------------------------------------------------------------------------

* Two equal legs hold vref at half the supply at every corner (4.5 uA)
xrtop      vdd     vref    vss     sky130_fd_pr__res_xhigh_po  w=0.69  l=63.4
xrbottom   vref    reflow  vss     sky130_fd_pr__res_xhigh_po  w=0.69  l=63.4
xmrefen    reflow  en      vss     vss  sky130_fd_pr__nfet_01v8  w=2    l=0.5  ad=0.58   as=0.58   pd=4.58    ps=4.58

* ------------------------------------------------------------------------------
* Amplifier tail bias
* ------------------------------------------------------------------------------

* The tail current is (vdd - Vgs) / R from the supply rather than from the
* core. The loop then has no zero-current state and needs no start-up circuit.
xmtailen   tailtop enb     vdd     vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.5  ad=0.58   as=0.58   pd=4.58    ps=4.58
xrtail     tailtop nbias   vss     sky130_fd_pr__res_xhigh_po  w=0.69  l=69.74
xmtaildio  nbias   nbias   vss     vss  sky130_fd_pr__nfet_01v8  w=2    l=2    ad=0.58   as=0.58   pd=4.58    ps=4.58
xmtailoff  nbias   enb     vss     vss  sky130_fd_pr__nfet_01v8  w=1    l=0.5  ad=0.29   as=0.29   pd=2.58    ps=2.58

* ------------------------------------------------------------------------------
* Amplifier
* ------------------------------------------------------------------------------

xmtail     tail    nbias   vss     vss  sky130_fd_pr__nfet_01v8  w=4    l=2    ad=1.16   as=1.16   pd=8.58    ps=8.58    $ 10 uA, 0.2 V of headroom
xminfb     load    sense   tail    vss  sky130_fd_pr__nfet_01v8  w=8    l=2    ad=2.32   as=2.32   pd=16.58   ps=16.58   $ long pair for low offset
xminref    pgate   vref    tail    vss  sky130_fd_pr__nfet_01v8  w=8    l=2    ad=2.32   as=2.32   pd=16.58   ps=16.58
xmloaddio  load    load    vdd     vdd  sky130_fd_pr__pfet_01v8  w=4    l=2    ad=1.16   as=1.16   pd=8.58    ps=8.58    $ sits near the pass gate voltage
xmloadout  pgate   load    vdd     vdd  sky130_fd_pr__pfet_01v8  w=4    l=2    ad=1.16   as=1.16   pd=8.58    ps=8.58

* ------------------------------------------------------------------------------
* Reference current
* ------------------------------------------------------------------------------

* Same width as the filter's R1, so that Icp times R1 holds over corners
xrref      sense   vss     vss     sky130_fd_pr__res_xhigh_po  w=1.41  l=60.9                                          $ 90 kohm, 10 uA at vref
xmpass     sense   pgate   vdd     vdd  sky130_fd_pr__pfet_01v8  w=16   l=1    ad=4.64   as=4.64   pd=32.58   ps=32.58   $ mirror unit

* About 12 pF of gate at typical sets the dominant pole (phase margin 68 to 76
* degrees)
xmcomp     vdd     pgate   vdd     vdd  sky130_fd_pr__pfet_01v8  w=100  l=20   nf=4  ad=14.5  as=21.75  pd=101.16  ps=151.74

xmpgateoff pgate   en      vdd     vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.5  ad=0.29   as=0.29   pd=2.58    ps=2.58

* ------------------------------------------------------------------------------
* Output mirrors
* ------------------------------------------------------------------------------

xmivco     ivco    pgate   vdd     vdd  sky130_fd_pr__pfet_01v8  w=160  l=1    nf=10  ad=23.2  as=27.84  pd=162.9  ps=195.48  $ ten units, 100 uA
xmidiv     idiv    pgate   vdd     vdd  sky130_fd_pr__pfet_01v8  w=160  l=1    nf=10  ad=23.2  as=27.84  pd=162.9  ps=195.48  $ ten units, 100 uA
xmicp      icp     pgate   vdd     vdd  sky130_fd_pr__pfet_01v8  w=16   l=1    ad=4.64   as=4.64   pd=32.58   ps=32.58   $ one unit, 10 uA

* ------------------------------------------------------------------------------
* Mid-rail voltage
* ------------------------------------------------------------------------------

* The varactor curve moves down by about 0.6 mV/K and follows the supply by
* about 0.4 V/V, and vmid must follow it to leave reach on both sides of the
* band. Three legs from vdd, a pnp's Vbe and ground (weights 0.30, 0.41 and
* 0.29) give that with a 50 kohm source.

xmivbe     vbe     pgate   vdd     vdd  sky130_fd_pr__pfet_01v8  w=16   l=1    ad=4.64   as=4.64   pd=32.58   ps=32.58   $ one unit, 10 uA
xqvbe      vss     vss     vbe     sky130_fd_pr__pnp_05v5_W0p68L0p68
xmmidtop   midtop  enb     vdd     vdd  sky130_fd_pr__pfet_01v8  w=4    l=0.15 ad=1.16   as=1.16   pd=8.58    ps=8.58    $ else the pnp draws 3.5 uA when off
xrmidtop   midtop  vmid    vss     sky130_fd_pr__res_xhigh_po  w=0.69  l=53.7                                          $ 170 kohm
xrmidvbe   vmid    vbe     vss     sky130_fd_pr__res_xhigh_po  w=0.69  l=38.2                                          $ 120 kohm
xrmidbot   vmid    midlow  vss     sky130_fd_pr__res_xhigh_po  w=0.69  l=54.7                                          $ 172 kohm
xmmiden    midlow  en      vss     vss  sky130_fd_pr__nfet_01v8  w=2    l=0.5  ad=0.58   as=0.58   pd=4.58    ps=4.58

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------

* The block is placed beside the pump and filter, about 50 um from the pump's
* iref. The oscillator and divider inputs are about 200 and 250 um away.
cw_ivco    ivco    vss     30f     $ wire, about 200 um
cw_idiv    idiv    vss     38f     $ wire, about 250 um
cw_icp     icp     vss     7.5f    $ wire, about 50 um
cw_vmid    vmid    vss     4.5f    $ wire, about 30 um
cw_pgate   pgate   vss     7.5f    $ wire, about 50 um
cw_nbias   nbias   vss     1.5f    $ wire, about 10 um
cw_tail    tail    vss     0.8f    $ wire, about 5 um
cw_load    load    vss     1.5f    $ wire, about 10 um
cw_sense   sense   vss     3f      $ wire, about 20 um
cw_vref    vref    vss     3f      $ wire, about 20 um
cw_vbe     vbe     vss     1.5f    $ wire, about 10 um

.ends bias
