* ==============================================================================
* refbuf.spice  Reference clock buffer
* ==============================================================================

.subckt refbuf refin refck vdd vss

* Timing noise added here falls as the edge gets faster and the switched
* charge larger, so the stages are wider than the load alone would need.
xinput   refin   vss  vss  vdd  vdd  refmid  sky130_fd_sc_hd__inv_4    $ about 9 fF, the 50 ohm pole stays near 0.5 ps
xoutput  refmid  vss  vss  vdd  vdd  refck   sky130_fd_sc_hd__inv_16   $ fanout 4, edges near 25 ps into about 40 fF

* Floorplan: the two inverters abut in one cell row
cw_refmid refmid  vss  1.5f                                    $ wire, about 10 um

.ends refbuf
