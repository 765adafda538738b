* ==============================================================================
* lpf.spice  Behavioural loop filter
* ==============================================================================

.subckt lpf vtune hold vmid vss
r1      vtune  zero  140k
c1      zero   vss   6.5p
c2      vtune  vss   0.2p
shold   vtune  vmid  hold  vss  lpf_switch
.model lpf_switch sw(vt=0.9 vh=0.1 ron=1k roff=1e12)
.ends lpf
