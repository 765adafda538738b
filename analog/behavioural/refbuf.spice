* ==============================================================================
* refbuf.spice  Behavioural reference buffer
* ==============================================================================

.subckt refbuf refin refck vdd vss
bslice  drive  vss  v = v(vdd,vss)/2*(1+tanh(25*(v(refin,vss)-v(vdd,vss)/2)))
rout    drive  refck  200
cout    refck  vss    20f
.ends refbuf
