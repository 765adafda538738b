* ==============================================================================
* dtc.spice  Behavioural DTC, a ramp against a code-set threshold
* ==============================================================================

* The code is held while in is high, so a code change after the output edge
* cannot pull the output back low.
.subckt dtc in c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 out vdd vss
.param delay0=0.25 lsb=0.0012
bcode   code  vss  v = (v(c0,vss)>0.9) + 2*(v(c1,vss)>0.9) + 4*(v(c2,vss)>0.9) + 8*(v(c3,vss)>0.9) + 16*(v(c4,vss)>0.9)
+ + 32*(v(c5,vss)>0.9) + 64*(v(c6,vss)>0.9) + 128*(v(c7,vss)>0.9) + 256*(v(c8,vss)>0.9) + 512*(v(c9,vss)>0.9)
shold   code  held  vdd  in  dtc_track
chold   held  vss   1p
bramp   vss  ramp  i = 1e-3*(0.5+0.5*tanh(40*(v(in,vss)-0.9))) - 1e-2*v(ramp,vss)*(0.5-0.5*tanh(40*(v(in,vss)-0.9)))
cramp   ramp  vss  1p
rramp   ramp  vss  100k
bcross  cross  vss  v = 0.9 + 0.9*tanh(20*(v(ramp,vss) - delay0 - lsb*v(held,vss)))
rout    cross  out  1k
cout    out    vss  20f
.model dtc_track sw(vt=0.9 vh=0.05 ron=100 roff=1e12)
.ends dtc
