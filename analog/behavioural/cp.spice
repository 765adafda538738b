* ==============================================================================
* cp.spice  Behavioural charge pump
* ==============================================================================

.subckt cp up upb dn dnb out iref t0 t1 t2 vdd vss
.param icp=20u
riref   iref  vss  60k
bup     vss  out  i = icp*(0.5+0.5*tanh(20*(v(up,vss)-0.9)))
bdn     out  vss  i = icp*(0.5+0.5*tanh(20*(v(dn,vss)-0.9)))
.ends cp
