* ==============================================================================
* coil.spice  Behavioural coil for the loop's fallback runs
* ==============================================================================

* The tank is inside the behavioural oscillator, so the coil is open here. The
* resistors only keep the ports from floating.
.subckt coil p n vss
rp      p      vss   1g
rn      n      vss   1g
.ends coil
