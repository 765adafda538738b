* ==============================================================================
* coil.spice  Behavioural coil, a light load only
* ==============================================================================

.subckt coil p n vss
rp  p  vss  10k
rn  n  vss  10k
.ends coil
