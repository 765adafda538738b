* ==============================================================================
* refbuf.spice  Reference clock buffer
* ==============================================================================

.subckt refbuf refin refck vdd vss

* The input stage keeps its gate small, so the 50 ohm source pole stays near
* 0.5 ps and the input edge is not slowed. The output stage runs at a fanout of
* about four from it and drives the detector, the bang-bang flop clock path,
* the logic buffer and about 12 fF of wire with edges near 20 ps. Wide devices
* also keep the added jitter low, because a larger node charge and a faster
* slope both shrink the timing noise.
xinput   refin   vss  vss  vdd  vdd  refmid  sky130_fd_sc_hd__inv_4
xoutput  refmid  vss  vss  vdd  vdd  refck   sky130_fd_sc_hd__inv_16

.ends refbuf
