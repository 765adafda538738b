DESQO phase-frequency detector bench
* ==============================================================================
* pfd.sp  Detector reset pulse and linearity into the pump
* ==============================================================================

.options method=trap

* ------------------------------------------------------------------------------
* Supply, bias and clocks
* ------------------------------------------------------------------------------

vdd    vdd     0  {vdd}
xbias  vdd ivco idiv icp vmid vdd 0 bias
xlvco  ivco ivco 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xldiv  idiv idiv 0 0 sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* 50 ohm sources with 50 ps edges into two reference buffers. The feedback
* edges move by -100, -20, -5, 0, 5, 20 and 100 ps, two cycles each, and the
* second cycle of each pair is measured. The second buffer stands in for the
* DTC, whose own delay would move the zero point at each corner. Its edges
* are faster than the DTC's.
vref   refsrc  0  pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
rref   refsrc  refin  50
vfb    fbsrc   0  pwl(
+ 0 0  4.9000n 0  4.9500n {vdd}  9.9000n {vdd}  9.9500n 0  14.9000n 0
+ 14.9500n {vdd}  19.9000n {vdd}  19.9500n 0  24.9800n 0  25.0300n {vdd}
+ 29.9800n {vdd}  30.0300n 0  34.9800n 0  35.0300n {vdd}  39.9800n {vdd}
+ 40.0300n 0  44.9950n 0  45.0450n {vdd}  49.9950n {vdd}  50.0450n 0
+ 54.9950n 0  55.0450n {vdd}  59.9950n {vdd}  60.0450n 0  65.0000n 0
+ 65.0500n {vdd}  70.0000n {vdd}  70.0500n 0  75.0000n 0  75.0500n {vdd}
+ 80.0000n {vdd}  80.0500n 0  85.0050n 0  85.0550n {vdd}  90.0050n {vdd}
+ 90.0550n 0  95.0050n 0  95.0550n {vdd}  100.0050n {vdd}  100.0550n 0
+ 105.0200n 0  105.0700n {vdd}  110.0200n {vdd}  110.0700n 0  115.0200n 0
+ 115.0700n {vdd}  120.0200n {vdd}  120.0700n 0  125.1000n 0  125.1500n {vdd}
+ 130.1000n {vdd}  130.1500n 0  135.1000n 0  135.1500n {vdd}  140.1000n {vdd}
+ 140.1500n 0
+ )
rfb    fbsrc   fbin   50

xrefbuf refin  ref  vdd 0 refbuf
xfbbuf  fbin   fb   vdd 0 refbuf

* ------------------------------------------------------------------------------
* Clock loads
* ------------------------------------------------------------------------------

* The logic clock buffer on ref is copied onto fb to balance the two clocks.
* The flop's clock pin, with its falling-edge inverter, still loads ref about
* 3 fF more than its data pin loads fb, as it does in the loop.
xreflog ref 0 0 vdd vdd reflog sky130_fd_sc_hd__buf_2
xfblog  fb  0 0 vdd vdd fblog  sky130_fd_sc_hd__buf_2

* bang-bang flop at mid trim
xbbpd   ref fb q 0 0 0 0 0 vdd vdd 0 bbpd

* wire
cw_ref  ref  0  12f
cw_fb   fb   0  12f

* ------------------------------------------------------------------------------
* Detector and pump
* ------------------------------------------------------------------------------

xdut   ref fb up upb dn dnb vdd 0 pfd
xcp    up upb dn dnb vtune icp vdd vdd 0 vdd 0 cp

* wire
cw_up   up   0  3f
cw_dn   dn   0  3f
cw_upb  upb  0  3f
cw_dnb  dnb  0  3f

* vtune held at mid-range, so its current is the pump charge per cycle
vtune  vtune  0  0.9

.tran 1p 150n 0 2p

* ------------------------------------------------------------------------------
* Widths and charge per offset
* ------------------------------------------------------------------------------

* -100 ps
.meas tran uprise_m100  when v(up)='vdd/2' td=14n rise=1
.meas tran upfall_m100  when v(up)='vdd/2' td=14n fall=1
.meas tran dnrise_m100  when v(dn)='vdd/2' td=14n rise=1
.meas tran dnfall_m100  when v(dn)='vdd/2' td=14n fall=1
.meas tran charge_m100  integ i(vtune) from=14n to=24n
.meas tran net_m100_ps param='((upfall_m100-uprise_m100)-(dnfall_m100-dnrise_m100))*1e12'
.meas tran charge_m100_fc param='charge_m100*1e15'

* -20 ps
.meas tran uprise_m20  when v(up)='vdd/2' td=34n rise=1
.meas tran upfall_m20  when v(up)='vdd/2' td=34n fall=1
.meas tran dnrise_m20  when v(dn)='vdd/2' td=34n rise=1
.meas tran dnfall_m20  when v(dn)='vdd/2' td=34n fall=1
.meas tran charge_m20  integ i(vtune) from=34n to=44n
.meas tran net_m20_ps param='((upfall_m20-uprise_m20)-(dnfall_m20-dnrise_m20))*1e12'
.meas tran charge_m20_fc param='charge_m20*1e15'

* -5 ps
.meas tran uprise_m5  when v(up)='vdd/2' td=54n rise=1
.meas tran upfall_m5  when v(up)='vdd/2' td=54n fall=1
.meas tran dnrise_m5  when v(dn)='vdd/2' td=54n rise=1
.meas tran dnfall_m5  when v(dn)='vdd/2' td=54n fall=1
.meas tran charge_m5  integ i(vtune) from=54n to=64n
.meas tran net_m5_ps param='((upfall_m5-uprise_m5)-(dnfall_m5-dnrise_m5))*1e12'
.meas tran charge_m5_fc param='charge_m5*1e15'

* 0 ps
.meas tran uprise_0  when v(up)='vdd/2' td=74n rise=1
.meas tran upfall_0  when v(up)='vdd/2' td=74n fall=1
.meas tran dnrise_0  when v(dn)='vdd/2' td=74n rise=1
.meas tran dnfall_0  when v(dn)='vdd/2' td=74n fall=1
.meas tran charge_0  integ i(vtune) from=74n to=84n
.meas tran net_0_ps param='((upfall_0-uprise_0)-(dnfall_0-dnrise_0))*1e12'
.meas tran charge_0_fc param='charge_0*1e15'

* 5 ps
.meas tran uprise_p5  when v(up)='vdd/2' td=94n rise=1
.meas tran upfall_p5  when v(up)='vdd/2' td=94n fall=1
.meas tran dnrise_p5  when v(dn)='vdd/2' td=94n rise=1
.meas tran dnfall_p5  when v(dn)='vdd/2' td=94n fall=1
.meas tran charge_p5  integ i(vtune) from=94n to=104n
.meas tran net_p5_ps param='((upfall_p5-uprise_p5)-(dnfall_p5-dnrise_p5))*1e12'
.meas tran charge_p5_fc param='charge_p5*1e15'

* 20 ps
.meas tran uprise_p20  when v(up)='vdd/2' td=114n rise=1
.meas tran upfall_p20  when v(up)='vdd/2' td=114n fall=1
.meas tran dnrise_p20  when v(dn)='vdd/2' td=114n rise=1
.meas tran dnfall_p20  when v(dn)='vdd/2' td=114n fall=1
.meas tran charge_p20  integ i(vtune) from=114n to=124n
.meas tran net_p20_ps param='((upfall_p20-uprise_p20)-(dnfall_p20-dnrise_p20))*1e12'
.meas tran charge_p20_fc param='charge_p20*1e15'

* 100 ps
.meas tran uprise_p100  when v(up)='vdd/2' td=134n rise=1
.meas tran upfall_p100  when v(up)='vdd/2' td=134n fall=1
.meas tran dnrise_p100  when v(dn)='vdd/2' td=134n rise=1
.meas tran dnfall_p100  when v(dn)='vdd/2' td=134n fall=1
.meas tran charge_p100  integ i(vtune) from=134n to=144n
.meas tran net_p100_ps param='((upfall_p100-uprise_p100)-(dnfall_p100-dnrise_p100))*1e12'
.meas tran charge_p100_fc param='charge_p100*1e15'

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

* Overlap of up and dn at zero phase error
.meas tran reset_ps        param='(min(upfall_0,dnfall_0)-max(uprise_0,dnrise_0))*1e12'

* Slopes of the net width and the charge, near zero and over the whole range
.meas tran gain_small      param='(net_p5_ps-net_m5_ps)/10'
.meas tran gain_large      param='(net_p100_ps-net_m100_ps)/200'
.meas tran linearity_ps    param='max(max(max(abs(net_m100_ps-net_0_ps+100),abs(net_m20_ps-net_0_ps+20)),max(abs(net_m5_ps-net_0_ps+5),abs(net_p5_ps-net_0_ps-5))),max(abs(net_p20_ps-net_0_ps-20),abs(net_p100_ps-net_0_ps-100)))'
.meas tran charge_gain_small param='(charge_p5_fc-charge_m5_fc)/(charge_p20_fc-charge_m20_fc)*4'

* Reference buffer edge and delay
.meas tran refck_rise  trig v(ref) val='0.2*vdd' td=34n rise=1 targ v(ref) val='0.8*vdd' td=34n rise=1
.meas tran refck_fall  trig v(ref) val='0.8*vdd' td=34n fall=1 targ v(ref) val='0.2*vdd' td=34n fall=1
.meas tran refbuf_delay   trig v(refin) val='vdd/2' td=34n rise=1 targ v(ref) val='vdd/2' td=34n rise=1
.meas tran refck_rise_ps    param='refck_rise*1e12'
.meas tran refck_fall_ps    param='refck_fall*1e12'
.meas tran refbuf_delay_ps  param='refbuf_delay*1e12'

* Phase error at which the pump charge cancels
.meas tran lock_offset_ps  param='-charge_0_fc/(charge_p20_fc-charge_m20_fc)*40'

.end
