DESQO bias bench
* ==============================================================================
* bias.sp  Bias currents, mid-rail voltage and start-up
* ==============================================================================

.options method=trap

* ------------------------------------------------------------------------------
* Supply and enable
* ------------------------------------------------------------------------------

* Slow supply ramp over 1 ms to expose any start-up hazard
vdd    vdd   0  pwl(0 0 1m {vdd})
venin  enin  0  pwl(0 0 1m {vdd} 1.4m {vdd} 1.401m 0)
xenbuf enin 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* Ammeter on the block's own supply pin
vmsupply vdd vddbias 0
xdut en ivco idiv icp vmid vddbias 0 bias

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------

* Ammeters in series with each load
vmivco ivco ivcoload 0
vmidiv idiv idivload 0
vmicp  icp  icpload  0

* Copies of the oscillator and divider input diodes, kept small to hold this
* bench short
xmlvco ivcoload ivcoload 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmldiv idivload idivload 0 0 sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* The pump idles with its output held at vmid by the filter's hold switch
xcp    0 vdd 0 vdd vtune icpload vdd vdd 0 vdd 0 cp
xlpf   vtune vdd vmid 0 lpf

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

.control
tran 1u 1.6m 0 2u

meas tran ivco_a   find i(vmivco) at=1.35m
meas tran idiv_a   find i(vmidiv) at=1.35m
meas tran icp_a    find i(vmicp)  at=1.35m
meas tran vmid_v   find v(vmid)   at=1.35m
meas tran supply_a find i(vmsupply) at=1.35m
meas tran off_a    avg  i(vmsupply) from=1.5m to=1.6m

* Supply at which icp first reaches half its settled value. The threshold is
* held at 1 uA or more, because a reference that never starts would otherwise
* cross a threshold of a few pA at once and pass.
let icp_edge = 0.5*icp_a
if icp_edge < 1e-6
  let icp_edge = 1e-6
end
meas tran startup_s when i(vmicp)=$&icp_edge rise=1
meas tran startup_v find v(vdd) at=$&startup_s

let ivco_ua   = ivco_a*1e6
let idiv_ua   = idiv_a*1e6
let icp_ua    = icp_a*1e6
let supply_ua = supply_a*1e6
let off_na    = off_a*1e9
print ivco_ua idiv_ua icp_ua supply_ua off_na
.endc

.end
