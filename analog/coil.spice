* ==============================================================================
* coil.spice  Differential tank inductor, pi model
* ==============================================================================

.subckt coil p n vss

* winding
lwind   p     mid   3n
rwind   mid   n     4.64

* oxide and substrate, each end
coxp    p     subp  50f
rsubp   subp  vss   400
coxn    n     subn  50f
rsubn   subn  vss   400

.ends coil
