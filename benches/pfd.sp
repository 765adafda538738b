DESQO phase-frequency detector bench
* ==============================================================================
* pfd.sp  Detector reset pulse and linearity into the pump
* ==============================================================================

.options method=trap

* ------------------------------------------------------------------------------
* Supply, bias and clocks
* ------------------------------------------------------------------------------

vdd    vdd     0  {vdd}

* ammeters, so the detector and the reference buffer are read on their own
vmpfd  vdd     vddpfd  0
vmref  vdd     vddref  0

xbias  vdd ivco idiv icp vmid vdd 0 bias
xlvco  ivco ivco 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xldiv  idiv idiv 0 0 sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* Reference from a 50 ohm source with 50 ps edges through the reference buffer
.param refdelay = 5n
vref   refsrc  0  pulse(0 {vdd} {refdelay} 50p 50p 4.95n 10n)
rref   refsrc  refin  50
xrefbuf refin  ref  vddref 0 refbuf

* The feedback edge comes from the DTC at mid code, driven through kit
* inverters as the prescaler drives it. After one cycle to settle, its edges
* move by -100, -20, -5, 0, 5, 20 and 100 ps, one cycle each. The DTC's delay
* differs by corner, so a first short run finds it and refdelay moves the
* reference onto the feedback edge of offset 0. Every figure is then read
* against the skew measured at the detector's pins.
vfb    fbsrc   0  pwl(
+ 0 0 4.9000n 0 4.9500n {vdd} 9.9000n {vdd} 9.9500n 0 14.9000n 0
+ 14.9500n {vdd} 19.9000n {vdd} 19.9500n 0 24.9800n 0 25.0300n {vdd}
+ 29.9800n {vdd} 30.0300n 0 34.9950n 0 35.0450n {vdd} 39.9950n {vdd}
+ 40.0450n 0 45.0000n 0 45.0500n {vdd} 50.0000n {vdd} 50.0500n 0 55.0050n 0
+ 55.0550n {vdd} 60.0050n {vdd} 60.0550n 0 65.0200n 0 65.0700n {vdd}
+ 70.0200n {vdd} 70.0700n 0 75.1000n 0 75.1500n {vdd} 80.1000n {vdd}
+ 80.1500n 0
+ )
xfbin1 fbsrc   0 0 vdd vdd fbmid  sky130_fd_sc_hd__inv_2
xfbin2 fbmid   0 0 vdd vdd divout sky130_fd_sc_hd__inv_2
xdtc   divout  0 0 0 0 0 0 0 0 0 vdd fb vdd 0 dtc

* ------------------------------------------------------------------------------
* Clock loads
* ------------------------------------------------------------------------------

* As in the loop, refck also drives the logic's clock buffer
xreflog ref 0 0 vdd vdd reflog sky130_fd_sc_hd__buf_2

* bang-bang flop at mid trim
xbbpd   ref fb q 0 0 0 0 0 vdd vdd 0 bbpd

* wire
cw_ref  ref  0  12f
cw_fb   fb   0  10f

* ------------------------------------------------------------------------------
* Detector and pump
* ------------------------------------------------------------------------------

xdut   ref fb up upb dn dnb 0 vddpfd 0 pfd
xcp    up upb dn dnb vtune icp vdd vdd 0 vdd 0 cp

* wire
cw_up   up   0  3f
cw_dn   dn   0  3f
cw_upb  upb  0  3f
cw_dnb  dnb  0  3f

* vtune held at mid-range, so its current is the pump charge per cycle
vtune  vtune  0  0.9

.control

* ------------------------------------------------------------------------------
* Alignment
* ------------------------------------------------------------------------------

tran 2p 8.0025n 0 5p
let half = v(vdd)[0]/2
meas tran fb_first  when v(fb)=$&half rise=1
meas tran ref_first when v(ref)=$&half rise=1
let delay = 1e-12*floor(1e12*(5e-9 + (fb_first - ref_first) + 0.1e-9))
let start = delay + 9e-9
let stop = 5e-12*(floor((delay + 80e-9)/5e-12) + 0.5)
set start = "$&start"
set stop = "$&stop"
alterparam refdelay = $&delay
reset

* ------------------------------------------------------------------------------
* Widths and charge per offset
* ------------------------------------------------------------------------------

tran 2p $stop 0 5p
let half = v(vdd)[0]/2
let start = $start
let skew = vector(7)
let net = vector(7)
let charge = vector(7)
let step = 0
while step < 7
  let from = start + step*10e-9
  let to = from + 10e-9
  meas tran tref   when v(ref)=$&half rise=1 td=$&from
  meas tran tfb    when v(fb)=$&half rise=1 td=$&from
  * output switch windows, upb low and dn high
  meas tran up_on when v(upb)=$&half fall=1 td=$&from
  meas tran up_off when v(upb)=$&half rise=1 td=$&from
  meas tran dn_on when v(dn)=$&half rise=1 td=$&from
  meas tran dn_off when v(dn)=$&half fall=1 td=$&from
  meas tran cycle  integ i(vtune) from=$&from to=$&to
  let skew[step] = (tfb - tref)*1e12
  let net[step] = ((up_off - up_on) - (dn_off - dn_on))*1e12
  let charge[step] = cycle*1e15
  if step eq 3
    let first_off = up_off
    if dn_off < up_off
      let first_off = dn_off
    end
    let last_on = up_on
    if dn_on > up_on
      let last_on = dn_on
    end
    let reset_ps = (first_off - last_on)*1e12
  end
  let step = step + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

let skew_m100_ps = skew[0]
let skew_m20_ps  = skew[1]
let skew_m5_ps   = skew[2]
let skew_0_ps    = skew[3]
let skew_p5_ps   = skew[4]
let skew_p20_ps  = skew[5]
let skew_p100_ps = skew[6]
let net_m100_ps  = net[0]
let net_m20_ps   = net[1]
let net_m5_ps    = net[2]
let net_0_ps     = net[3]
let net_p5_ps    = net[4]
let net_p20_ps   = net[5]
let net_p100_ps  = net[6]
let charge_m100_fc = charge[0]
let charge_m20_fc  = charge[1]
let charge_m5_fc   = charge[2]
let charge_0_fc    = charge[3]
let charge_p5_fc   = charge[4]
let charge_p20_fc  = charge[5]
let charge_p100_fc = charge[6]
print skew_m100_ps skew_m20_ps skew_m5_ps skew_0_ps skew_p5_ps skew_p20_ps skew_p100_ps
print net_m100_ps net_m20_ps net_m5_ps net_0_ps net_p5_ps net_p20_ps net_p100_ps
print charge_m100_fc charge_m20_fc charge_m5_fc charge_0_fc charge_p5_fc charge_p20_fc charge_p100_fc

* Slopes against the measured feedback offset, near zero and over the range
let gain_small = (net_p5_ps - net_m5_ps)/(skew_p5_ps - skew_m5_ps)
let gain_large = (net_p100_ps - net_m100_ps)/(skew_p100_ps - skew_m100_ps)
let charge_gain_small = (charge_p5_fc - charge_m5_fc)/(skew_p5_ps - skew_m5_ps)/((charge_p20_fc - charge_m20_fc)/(skew_p20_ps - skew_m20_ps))
let linearity_ps = vecmax(abs(net - net_0_ps - gain_large*(skew - skew_0_ps)))
print reset_ps gain_small gain_large charge_gain_small linearity_ps

* Offset at which the pump charge cancels, positive with fb late
let lock_offset_ps = skew_0_ps - charge_0_fc*(skew_p20_ps - skew_m20_ps)/(charge_p20_fc - charge_m20_fc)
print lock_offset_ps

* Edges and delays of the two clocks at the detector
let low = 0.2*v(vdd)[0]
let high = 0.8*v(vdd)[0]
meas tran refck_rise   trig v(ref) val=$&low td=$&start rise=1 targ v(ref) val=$&high td=$&start rise=1
meas tran fb_rise      trig v(fb) val=$&low td=$&start rise=1 targ v(fb) val=$&high td=$&start rise=1
meas tran refbuf_delay trig v(refin) val=$&half td=$&start rise=1 targ v(ref) val=$&half td=$&start rise=1
let refck_rise_ps = refck_rise*1e12
let fb_rise_ps = fb_rise*1e12
let refbuf_delay_ps = refbuf_delay*1e12
print refck_rise_ps fb_rise_ps refbuf_delay_ps

* Supply power over the three cycles nearest lock (-5, 0 and +5 ps)
let near = start + 20e-9
let far = start + 50e-9
meas tran ipfd avg i(vmpfd) from=$&near to=$&far
meas tran iref avg i(vmref) from=$&near to=$&far
let power_uw = 1e6*ipfd*v(vdd)[0]
let refbuf_power_uw = 1e6*iref*v(vdd)[0]
print power_uw refbuf_power_uw
.endc

.end
