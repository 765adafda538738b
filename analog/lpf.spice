* ==============================================================================
* lpf.spice  Second-order loop filter with hold switch
* ==============================================================================

* Sizing, from the open loop T(s) = Icp Kvco Z(s) / (s N) with Icp = 20 uA,
* N = 31.25 and Z the filter with C2 taken as the whole vtune node. The
* oscillator bench at the typical corner gives Kvco = 108 MHz/V at vmid and
* 302 fF on vtune at the low end of the tune range, the top level's wire
* included. The pump, R1 and the hold switches add about 24 fF, so
* C2 = 326 fF. A crossover of 1.0 MHz with the zero at a sixth of it
* (R1 C1 = 6 / wc) solves to R1 = 94.1 kohm and C1 = 10.15 pF. The zero then
* sits at 167 kHz, the second pole at 5.4 MHz (5.2 MHz for R1 and C2 alone)
* and the phase margin at 70 degrees. The vtune node is large enough, so no
* separate C2 is placed.

.subckt lpf vtune hold vmid vss

* ------------------------------------------------------------------------------
* Zero
* ------------------------------------------------------------------------------

* R1 has the width of the bias resistor, so Icp times R1 holds over corners
xr1      vtune  zero   vss  sky130_fd_pr__res_xhigh_po  w=1.41  l=63.67

* MIM rather than MOS, because a MOS capacitor loses its inversion charge
* across the 0.5 to 1.3 V tune range
xc1      zero   vss    sky130_fd_pr__cap_mim_m3_1  w=71.10  l=71.10

* ------------------------------------------------------------------------------
* Hold switch
* ------------------------------------------------------------------------------

* One nfet is enough, because vtune is only ever held at vmid, 0.78 to 0.94 V,
* where the gate at vdd has overdrive at every corner. It leaks and injects
* less than a transmission gate, and needs no complement of hold.
xmhold   vtune  hold   vmid   vss  sky130_fd_pr__nfet_01v8  w=2  l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58

* A second switch holds C1 directly. Through R1 alone it would settle with
* R1 C1 = 0.96 us and take about 5 us to reach vmid within 5 mV.
xmholdc1 zero   hold   vmid   vss  sky130_fd_pr__nfet_01v8  w=2  l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------

* R1 is folded beside the C1 plate with both ends at one corner, where the
* two hold switches sit
cw_zero  zero  vss  1.5f  $ wire, about 10 um
cw_hold  hold  vss  3f    $ wire, about 20 um

.ends lpf
