* ==============================================================================
* iqdiv.spice  CML divide-by-2 with quadrature CMOS buffers
* ==============================================================================

.subckt iqdiv inp inn ck0 ck90 ck180 ck270 ckpre ibias vdd vss

* ------------------------------------------------------------------------------
* Tail mirror
* ------------------------------------------------------------------------------

* Every tail is built from the same 12 um by 1 um finger as the diode, so the
* ratios hold and the long channel keeps the tail mismatch out of the phases.
* The extracted netlist simulates each finger as a device, and 12 um fingers
* took 29% less time than 6 um ones in a vco bench run.
xmdiode         ibias        ibias        vss          vss  sky130_fd_pr__nfet_01v8     w=12    l=1     nf=1   ad=3.48   as=3.48   pd=24.58   ps=24.58   $ one unit takes the 100 uA
xmtail_i        i_tail       ibias        vss          vss  sky130_fd_pr__nfet_01v8     w=336   l=1     nf=28  ad=48.72  as=52.2   pd=344.12  ps=368.7   $ 28 units, 2.8 mA, for a faster latch edge at the converters
xmtail_q        q_tail       ibias        vss          vss  sky130_fd_pr__nfet_01v8     w=336   l=1     nf=28  ad=48.72  as=52.2   pd=344.12  ps=368.7   $ as xmtail_i

* ------------------------------------------------------------------------------
* Clock coupling
* ------------------------------------------------------------------------------

* The tank common mode sits near 1.05 V, which leaves no room under a latch
* stack of three devices in this kit (threshold and body effect come to about
* 1 V). The clock is therefore AC coupled and rebiased to 0.7 vdd.
xrclktop        vdd          clkbias                   vss  sky130_fd_pr__res_xhigh_po  w=0.69  l=8.6                                                    $ 27 kohm over 63 kohm, 20 uA
xrclkbot        clkbias      vss                       vss  sky130_fd_pr__res_xhigh_po  w=0.69  l=20                                                     $ as xrclktop
xmclkdecap      vss          clkbias      vss          vss  sky130_fd_pr__nfet_01v8     w=20    l=2     nf=4   ad=2.9    as=4.35   pd=21.16   ps=31.74   $ 0.31 pF absorbs the clock feedthrough

xcclkp          inp          clkp                           sky130_fd_pr__cap_mim_m3_1  w=11.3  l=11.3                                                   $ 266 fF, 70% of the tank swing on the 40 um clock pairs
xcclkn          inn          clkn                           sky130_fd_pr__cap_mim_m3_1  w=11.3  l=11.3                                                   $ as xcclkp
xrclkp          clkp         clkbias                   vss  sky130_fd_pr__res_xhigh_po  w=0.69  l=1.6                                                    $ 5 kohm, settles the coupling in about 2 ns
xrclkn          clkn         clkbias                   vss  sky130_fd_pr__res_xhigh_po  w=0.69  l=1.6                                                    $ as xrclkp

* ------------------------------------------------------------------------------
* I latch, transparent while inp is high
* ------------------------------------------------------------------------------

xmi_track       i_track      clkp         i_tail       vss  sky130_fd_pr__nfet_01v8     w=40    l=0.15  nf=8   ad=5.8    as=7.25   pd=42.32   ps=52.9    $ wide for offset and a sharp steer, the clock pair sets the I to Q spacing
xmi_hold        i_hold       clkn         i_tail       vss  sky130_fd_pr__nfet_01v8     w=40    l=0.15  nf=8   ad=5.8    as=7.25   pd=42.32   ps=52.9    $ as xmi_track
xmi_datap       i_n          q_n          i_track      vss  sky130_fd_pr__nfet_01v8     w=20    l=0.15  nf=4   ad=2.9    as=4.35   pd=21.16   ps=31.74   $ fully steered by the 0.73 V swing at 2.8 mA
xmi_datan       i_p          q_p          i_track      vss  sky130_fd_pr__nfet_01v8     w=20    l=0.15  nf=4   ad=2.9    as=4.35   pd=21.16   ps=31.74   $ as xmi_datap
xmi_holdp       i_n          i_p          i_hold       vss  sky130_fd_pr__nfet_01v8     w=20    l=0.15  nf=4   ad=2.9    as=4.35   pd=21.16   ps=31.74   $ as wide as the data pair, so the hold keeps its gain at 2.8 mA
xmi_holdn       i_p          i_n          i_hold       vss  sky130_fd_pr__nfet_01v8     w=20    l=0.15  nf=4   ad=2.9    as=4.35   pd=21.16   ps=31.74   $ as xmi_holdp

* The loads are xhigh_po, as is the resistor that sets the bias current, so the
* 0.73 V swing holds over process and temperature.
xri_loadp0      vdd          i_p                       vss  sky130_fd_pr__res_xhigh_po  w=5.73  l=5.76                                                   $ eight 5.73 um units in parallel, 260 ohm, since the kit draws xhigh_po no wider
xri_loadp1      vdd          i_p                       vss  sky130_fd_pr__res_xhigh_po  w=5.73  l=5.76                                                   $ area for 0.3% matching, because a load mismatch offsets the converter
xri_loadp2      vdd          i_p                       vss  sky130_fd_pr__res_xhigh_po  w=5.73  l=5.76                                                   $ as xri_loadp0
xri_loadp3      vdd          i_p                       vss  sky130_fd_pr__res_xhigh_po  w=5.73  l=5.76                                                   $ as xri_loadp0
xri_loadp4      vdd          i_p                       vss  sky130_fd_pr__res_xhigh_po  w=5.73  l=5.76                                                   $ as xri_loadp0
xri_loadp5      vdd          i_p                       vss  sky130_fd_pr__res_xhigh_po  w=5.73  l=5.76                                                   $ as xri_loadp0
xri_loadp6      vdd          i_p                       vss  sky130_fd_pr__res_xhigh_po  w=5.73  l=5.76                                                   $ as xri_loadp0
xri_loadp7      vdd          i_p                       vss  sky130_fd_pr__res_xhigh_po  w=5.73  l=5.76                                                   $ as xri_loadp0
xri_loadn0      vdd          i_n                       vss  sky130_fd_pr__res_xhigh_po  w=5.73  l=5.76                                                   $ as xri_loadp0
xri_loadn1      vdd          i_n                       vss  sky130_fd_pr__res_xhigh_po  w=5.73  l=5.76                                                   $ as xri_loadp0
xri_loadn2      vdd          i_n                       vss  sky130_fd_pr__res_xhigh_po  w=5.73  l=5.76                                                   $ as xri_loadp0
xri_loadn3      vdd          i_n                       vss  sky130_fd_pr__res_xhigh_po  w=5.73  l=5.76                                                   $ as xri_loadp0
xri_loadn4      vdd          i_n                       vss  sky130_fd_pr__res_xhigh_po  w=5.73  l=5.76                                                   $ as xri_loadp0
xri_loadn5      vdd          i_n                       vss  sky130_fd_pr__res_xhigh_po  w=5.73  l=5.76                                                   $ as xri_loadp0
xri_loadn6      vdd          i_n                       vss  sky130_fd_pr__res_xhigh_po  w=5.73  l=5.76                                                   $ as xri_loadp0
xri_loadn7      vdd          i_n                       vss  sky130_fd_pr__res_xhigh_po  w=5.73  l=5.76                                                   $ as xri_loadp0

* ------------------------------------------------------------------------------
* Q latch, transparent while inn is high
* ------------------------------------------------------------------------------

xmq_track       q_track      clkn         q_tail       vss  sky130_fd_pr__nfet_01v8     w=40    l=0.15  nf=8   ad=5.8    as=7.25   pd=42.32   ps=52.9    $ as xmi_track
xmq_hold        q_hold       clkp         q_tail       vss  sky130_fd_pr__nfet_01v8     w=40    l=0.15  nf=8   ad=5.8    as=7.25   pd=42.32   ps=52.9    $ as xmi_track
xmq_datap       q_n          i_p          q_track      vss  sky130_fd_pr__nfet_01v8     w=20    l=0.15  nf=4   ad=2.9    as=4.35   pd=21.16   ps=31.74   $ as xmi_datap
xmq_datan       q_p          i_n          q_track      vss  sky130_fd_pr__nfet_01v8     w=20    l=0.15  nf=4   ad=2.9    as=4.35   pd=21.16   ps=31.74   $ as xmi_datap
xmq_holdp       q_n          q_p          q_hold       vss  sky130_fd_pr__nfet_01v8     w=20    l=0.15  nf=4   ad=2.9    as=4.35   pd=21.16   ps=31.74   $ as xmi_holdp
xmq_holdn       q_p          q_n          q_hold       vss  sky130_fd_pr__nfet_01v8     w=20    l=0.15  nf=4   ad=2.9    as=4.35   pd=21.16   ps=31.74   $ as xmi_holdp

xrq_loadp0      vdd          q_p                       vss  sky130_fd_pr__res_xhigh_po  w=5.73  l=5.76                                                   $ as xri_loadp0
xrq_loadp1      vdd          q_p                       vss  sky130_fd_pr__res_xhigh_po  w=5.73  l=5.76                                                   $ as xri_loadp0
xrq_loadp2      vdd          q_p                       vss  sky130_fd_pr__res_xhigh_po  w=5.73  l=5.76                                                   $ as xri_loadp0
xrq_loadp3      vdd          q_p                       vss  sky130_fd_pr__res_xhigh_po  w=5.73  l=5.76                                                   $ as xri_loadp0
xrq_loadp4      vdd          q_p                       vss  sky130_fd_pr__res_xhigh_po  w=5.73  l=5.76                                                   $ as xri_loadp0
xrq_loadp5      vdd          q_p                       vss  sky130_fd_pr__res_xhigh_po  w=5.73  l=5.76                                                   $ as xri_loadp0
xrq_loadp6      vdd          q_p                       vss  sky130_fd_pr__res_xhigh_po  w=5.73  l=5.76                                                   $ as xri_loadp0
xrq_loadp7      vdd          q_p                       vss  sky130_fd_pr__res_xhigh_po  w=5.73  l=5.76                                                   $ as xri_loadp0
xrq_loadn0      vdd          q_n                       vss  sky130_fd_pr__res_xhigh_po  w=5.73  l=5.76                                                   $ as xri_loadp0
xrq_loadn1      vdd          q_n                       vss  sky130_fd_pr__res_xhigh_po  w=5.73  l=5.76                                                   $ as xri_loadp0
xrq_loadn2      vdd          q_n                       vss  sky130_fd_pr__res_xhigh_po  w=5.73  l=5.76                                                   $ as xri_loadp0
xrq_loadn3      vdd          q_n                       vss  sky130_fd_pr__res_xhigh_po  w=5.73  l=5.76                                                   $ as xri_loadp0
xrq_loadn4      vdd          q_n                       vss  sky130_fd_pr__res_xhigh_po  w=5.73  l=5.76                                                   $ as xri_loadp0
xrq_loadn5      vdd          q_n                       vss  sky130_fd_pr__res_xhigh_po  w=5.73  l=5.76                                                   $ as xri_loadp0
xrq_loadn6      vdd          q_n                       vss  sky130_fd_pr__res_xhigh_po  w=5.73  l=5.76                                                   $ as xri_loadp0
xrq_loadn7      vdd          q_n                       vss  sky130_fd_pr__res_xhigh_po  w=5.73  l=5.76                                                   $ as xri_loadp0

* ------------------------------------------------------------------------------
* CML to CMOS converters
* ------------------------------------------------------------------------------

* One differential stage per phase, so every latch output drives one input of
* each polarity. A single-ended converter here would set each edge by one
* threshold on a 7 mV/ps slope, which mismatch turns into several ps.
xmconvtail0     convtail0    ibias        vss          vss  sky130_fd_pr__nfet_01v8     w=252   l=1     nf=21  ad=38.28  as=38.28  pd=270.38  ps=270.38  $ 21 units, 2.1 mA, for the larger first buffer
xmconvdio0      mirror0      i_n          convtail0    vss  sky130_fd_pr__nfet_01v8     w=30    l=0.15  nf=6   ad=4.35   as=5.8    pd=31.74   ps=42.32   $ wide and short for gm, which shrinks the input offset
xmconvout0      conv0        i_p          convtail0    vss  sky130_fd_pr__nfet_01v8     w=30    l=0.15  nf=6   ad=4.35   as=5.8    pd=31.74   ps=42.32   $ as xmconvdio0
xmmirror0       mirror0      mirror0      vdd          vdd  sky130_fd_pr__pfet_01v8     w=24    l=0.15  nf=4   ad=3.48   as=5.22   pd=25.16   ps=37.74   $ short, because a longer pfet leaves the pair no headroom
xmmirrorout0    conv0        mirror0      vdd          vdd  sky130_fd_pr__pfet_01v8     w=24    l=0.15  nf=4   ad=3.48   as=5.22   pd=25.16   ps=37.74   $ as xmmirror0

xmconvtail90    convtail90   ibias        vss          vss  sky130_fd_pr__nfet_01v8     w=252   l=1     nf=21  ad=38.28  as=38.28  pd=270.38  ps=270.38  $ as xmconvtail0
xmconvdio90     mirror90     q_n          convtail90   vss  sky130_fd_pr__nfet_01v8     w=30    l=0.15  nf=6   ad=4.35   as=5.8    pd=31.74   ps=42.32   $ as xmconvdio0
xmconvout90     conv90       q_p          convtail90   vss  sky130_fd_pr__nfet_01v8     w=30    l=0.15  nf=6   ad=4.35   as=5.8    pd=31.74   ps=42.32   $ as xmconvdio0
xmmirror90      mirror90     mirror90     vdd          vdd  sky130_fd_pr__pfet_01v8     w=24    l=0.15  nf=4   ad=3.48   as=5.22   pd=25.16   ps=37.74   $ as xmmirror0
xmmirrorout90   conv90       mirror90     vdd          vdd  sky130_fd_pr__pfet_01v8     w=24    l=0.15  nf=4   ad=3.48   as=5.22   pd=25.16   ps=37.74   $ as xmmirror0

xmconvtail180   convtail180  ibias        vss          vss  sky130_fd_pr__nfet_01v8     w=252   l=1     nf=21  ad=38.28  as=38.28  pd=270.38  ps=270.38  $ as xmconvtail0
xmconvdio180    mirror180    i_p          convtail180  vss  sky130_fd_pr__nfet_01v8     w=30    l=0.15  nf=6   ad=4.35   as=5.8    pd=31.74   ps=42.32   $ as xmconvdio0
xmconvout180    conv180      i_n          convtail180  vss  sky130_fd_pr__nfet_01v8     w=30    l=0.15  nf=6   ad=4.35   as=5.8    pd=31.74   ps=42.32   $ as xmconvdio0
xmmirror180     mirror180    mirror180    vdd          vdd  sky130_fd_pr__pfet_01v8     w=24    l=0.15  nf=4   ad=3.48   as=5.22   pd=25.16   ps=37.74   $ as xmmirror0
xmmirrorout180  conv180      mirror180    vdd          vdd  sky130_fd_pr__pfet_01v8     w=24    l=0.15  nf=4   ad=3.48   as=5.22   pd=25.16   ps=37.74   $ as xmmirror0

xmconvtail270   convtail270  ibias        vss          vss  sky130_fd_pr__nfet_01v8     w=252   l=1     nf=21  ad=38.28  as=38.28  pd=270.38  ps=270.38  $ as xmconvtail0
xmconvdio270    mirror270    q_p          convtail270  vss  sky130_fd_pr__nfet_01v8     w=30    l=0.15  nf=6   ad=4.35   as=5.8    pd=31.74   ps=42.32   $ as xmconvdio0
xmconvout270    conv270      q_n          convtail270  vss  sky130_fd_pr__nfet_01v8     w=30    l=0.15  nf=6   ad=4.35   as=5.8    pd=31.74   ps=42.32   $ as xmconvdio0
xmmirror270     mirror270    mirror270    vdd          vdd  sky130_fd_pr__pfet_01v8     w=24    l=0.15  nf=4   ad=3.48   as=5.22   pd=25.16   ps=37.74   $ as xmmirror0
xmmirrorout270  conv270      mirror270    vdd          vdd  sky130_fd_pr__pfet_01v8     w=24    l=0.15  nf=4   ad=3.48   as=5.22   pd=25.16   ps=37.74   $ as xmmirror0

* ------------------------------------------------------------------------------
* Phase buffers
* ------------------------------------------------------------------------------

xmsquaren0      square0      conv0        vss          vss  sky130_fd_pr__nfet_01v8     w=6     l=0.15  nf=2   ad=0.87   as=1.74   pd=6.58    ps=13.16   $ idle edge, strong enough to hold the duty near 64%
xmsquarep0      square0      conv0        vdd          vdd  sky130_fd_pr__pfet_01v8     w=32    l=0.15  nf=8   ad=4.64   as=5.8    pd=34.32   ps=42.9    $ drives the rising edge, wide because its offset sets the edge
xmpredriven0    predrive0    square0      vss          vss  sky130_fd_pr__nfet_01v8     w=12    l=0.15  nf=2   ad=1.74   as=3.48   pd=12.58   ps=25.16   $ drives the timed falling edge
xmpredrivep0    predrive0    square0      vdd          vdd  sky130_fd_pr__pfet_01v8     w=16    l=0.15  nf=2   ad=2.32   as=4.64   pd=16.58   ps=33.16   $ idle edge, below 2:1 to save load
xmdriven0       ck0          predrive0    vss          vss  sky130_fd_pr__nfet_01v8     w=16    l=0.15  nf=4   ad=2.32   as=3.48   pd=17.16   ps=25.74   $ 200 fF in about 55 ps
xmdrivep0       ck0          predrive0    vdd          vdd  sky130_fd_pr__pfet_01v8     w=48    l=0.15  nf=8   ad=6.96   as=8.7    pd=50.32   ps=62.9    $ times the rising edge, wide for offset

xmsquaren90     square90     conv90       vss          vss  sky130_fd_pr__nfet_01v8     w=6     l=0.15  nf=2   ad=0.87   as=1.74   pd=6.58    ps=13.16   $ as xmsquaren0
xmsquarep90     square90     conv90       vdd          vdd  sky130_fd_pr__pfet_01v8     w=32    l=0.15  nf=8   ad=4.64   as=5.8    pd=34.32   ps=42.9    $ as xmsquarep0
xmpredriven90   predrive90   square90     vss          vss  sky130_fd_pr__nfet_01v8     w=12    l=0.15  nf=2   ad=1.74   as=3.48   pd=12.58   ps=25.16   $ as xmpredriven0
xmpredrivep90   predrive90   square90     vdd          vdd  sky130_fd_pr__pfet_01v8     w=16    l=0.15  nf=2   ad=2.32   as=4.64   pd=16.58   ps=33.16   $ as xmpredrivep0
xmdriven90      ck90         predrive90   vss          vss  sky130_fd_pr__nfet_01v8     w=16    l=0.15  nf=4   ad=2.32   as=3.48   pd=17.16   ps=25.74   $ as xmdriven0
xmdrivep90      ck90         predrive90   vdd          vdd  sky130_fd_pr__pfet_01v8     w=48    l=0.15  nf=8   ad=6.96   as=8.7    pd=50.32   ps=62.9    $ as xmdrivep0

xmsquaren180    square180    conv180      vss          vss  sky130_fd_pr__nfet_01v8     w=6     l=0.15  nf=2   ad=0.87   as=1.74   pd=6.58    ps=13.16   $ as xmsquaren0
xmsquarep180    square180    conv180      vdd          vdd  sky130_fd_pr__pfet_01v8     w=32    l=0.15  nf=8   ad=4.64   as=5.8    pd=34.32   ps=42.9    $ as xmsquarep0
xmpredriven180  predrive180  square180    vss          vss  sky130_fd_pr__nfet_01v8     w=12    l=0.15  nf=2   ad=1.74   as=3.48   pd=12.58   ps=25.16   $ as xmpredriven0
xmpredrivep180  predrive180  square180    vdd          vdd  sky130_fd_pr__pfet_01v8     w=16    l=0.15  nf=2   ad=2.32   as=4.64   pd=16.58   ps=33.16   $ as xmpredrivep0
xmdriven180     ck180        predrive180  vss          vss  sky130_fd_pr__nfet_01v8     w=16    l=0.15  nf=4   ad=2.32   as=3.48   pd=17.16   ps=25.74   $ as xmdriven0
xmdrivep180     ck180        predrive180  vdd          vdd  sky130_fd_pr__pfet_01v8     w=48    l=0.15  nf=8   ad=6.96   as=8.7    pd=50.32   ps=62.9    $ as xmdrivep0

xmsquaren270    square270    conv270      vss          vss  sky130_fd_pr__nfet_01v8     w=6     l=0.15  nf=2   ad=0.87   as=1.74   pd=6.58    ps=13.16   $ as xmsquaren0
xmsquarep270    square270    conv270      vdd          vdd  sky130_fd_pr__pfet_01v8     w=32    l=0.15  nf=8   ad=4.64   as=5.8    pd=34.32   ps=42.9    $ as xmsquarep0
xmpredriven270  predrive270  square270    vss          vss  sky130_fd_pr__nfet_01v8     w=12    l=0.15  nf=2   ad=1.74   as=3.48   pd=12.58   ps=25.16   $ as xmpredriven0
xmpredrivep270  predrive270  square270    vdd          vdd  sky130_fd_pr__pfet_01v8     w=16    l=0.15  nf=2   ad=2.32   as=4.64   pd=16.58   ps=33.16   $ as xmpredrivep0
xmdriven270     ck270        predrive270  vss          vss  sky130_fd_pr__nfet_01v8     w=16    l=0.15  nf=4   ad=2.32   as=3.48   pd=17.16   ps=25.74   $ as xmdriven0
xmdrivep270     ck270        predrive270  vdd          vdd  sky130_fd_pr__pfet_01v8     w=48    l=0.15  nf=8   ad=6.96   as=8.7    pd=50.32   ps=62.9    $ as xmdrivep0

* ------------------------------------------------------------------------------
* Prescaler clock
* ------------------------------------------------------------------------------

* ckpre is buffered from ck0, and the same first inverter hangs on the other
* three phases, so all four outputs carry equal loads. A fifth buffer off conv0
* would need three dummy chains to keep the latch loads equal, 1.5 mW or more.
xmckpren1       ckprebuf     ck0          vss          vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15         ad=0.29   as=0.29   pd=2.58    ps=2.58    $ a few fF on the 200 fF phase load
xmckprep1       ckprebuf     ck0          vdd          vdd  sky130_fd_pr__pfet_01v8     w=2     l=0.15         ad=0.58   as=0.58   pd=4.58    ps=4.58    $ as xmckpren1
xmckpren2       ckpre        ckprebuf     vss          vss  sky130_fd_pr__nfet_01v8     w=4     l=0.15         ad=1.16   as=1.16   pd=8.58    ps=8.58    $ the prescaler clock tree in about 35 ps
xmckprep2       ckpre        ckprebuf     vdd          vdd  sky130_fd_pr__pfet_01v8     w=8     l=0.15  nf=2   ad=1.16   as=2.32   pd=8.58    ps=17.16   $ as xmckpren2

xmdummyn90      dummy90      ck90         vss          vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15         ad=0.29   as=0.29   pd=2.58    ps=2.58    $ copies xmckpren1
xmdummyp90      dummy90      ck90         vdd          vdd  sky130_fd_pr__pfet_01v8     w=2     l=0.15         ad=0.58   as=0.58   pd=4.58    ps=4.58    $ copies xmckprep1
xmdummyn180     dummy180     ck180        vss          vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15         ad=0.29   as=0.29   pd=2.58    ps=2.58    $ copies xmckpren1
xmdummyp180     dummy180     ck180        vdd          vdd  sky130_fd_pr__pfet_01v8     w=2     l=0.15         ad=0.58   as=0.58   pd=4.58    ps=4.58    $ copies xmckprep1
xmdummyn270     dummy270     ck270        vss          vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15         ad=0.29   as=0.29   pd=2.58    ps=2.58    $ copies xmckpren1
xmdummyp270     dummy270     ck270        vdd          vdd  sky130_fd_pr__pfet_01v8     w=2     l=0.15         ad=0.58   as=0.58   pd=4.58    ps=4.58    $ copies xmckprep1

.ends iqdiv
