DESQO charge pump bench
* ==============================================================================
* cp.sp  Pump current, up and down matching, trim range
* ==============================================================================

.options method=trap

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------

vdd    vdd   0  {vdd}
vmcp   vdd   vddcp  0                                           $ pump current alone
xbias  vdd ivco idiv icp vmid vdd 0 bias
xlvco  ivco ivco 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xldiv  idiv idiv 0 0 sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* ------------------------------------------------------------------------------
* Drive
* ------------------------------------------------------------------------------

* Every control input comes through a kit buffer, as in the loop. The levels
* are changed from the control section.
vupin   upin   0  {vdd}
vupbin  upbin  0  0
vdnin   dnin   0  0
vdnbin  dnbin  0  {vdd}
vt0in   t0in   0  0
vt1in   t1in   0  {vdd}
vt2in   t2in   0  {vdd}

xbup    upin   0 0 vdd vdd up   sky130_fd_sc_hd__buf_2
xbupb   upbin  0 0 vdd vdd upb  sky130_fd_sc_hd__buf_2
xbdn    dnin   0 0 vdd vdd dn   sky130_fd_sc_hd__buf_2
xbdnb   dnbin  0 0 vdd vdd dnb  sky130_fd_sc_hd__buf_2
xbt0    t0in   0 0 vdd vdd t0   sky130_fd_sc_hd__buf_2
xbt1    t1in   0 0 vdd vdd t1   sky130_fd_sc_hd__buf_2
xbt2    t2in   0 0 vdd vdd t2   sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Pump
* ------------------------------------------------------------------------------

xdut   up upb dn dnb vtune icp t0 t1 t2 vddcp 0 cp

* vtune forced, so its current is the pump current
vtune  vtune  0  0.9

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

.control
op
let high = v(vdd)
set high = "$&high"

* Up at the operating trim (code 6)
dc vtune 0.5 1.3 0.4
let current = i(vtune)*1e6
let point = current[0]
set up05 = "$&point"
let point = current[1]
set up09 = "$&point"
let point = current[2]
set up13 = "$&point"

* Down at the operating trim
alter vupin  dc = 0
alter vupbin dc = $high
alter vdnin  dc = $high
alter vdnbin dc = 0
dc vtune 0.5 1.3 0.4
let current = -i(vtune)*1e6
let point = current[0]
set dn05 = "$&point"
let point = current[1]
set dn09 = "$&point"
let point = current[2]
set dn13 = "$&point"

* Code 0, down then up, at vtune = 0.9 V
alter vt0in dc = 0
alter vt1in dc = 0
alter vt2in dc = 0
op
let current = -i(vtune)*1e6
set code0dn = "$&current"
alter vupin  dc = $high
alter vupbin dc = 0
alter vdnin  dc = 0
alter vdnbin dc = $high
op
let current = i(vtune)*1e6
set code0up = "$&current"

* Code 7, up then down
alter vt0in dc = $high
alter vt1in dc = $high
alter vt2in dc = $high
op
let current = i(vtune)*1e6
set code7up = "$&current"
alter vupin  dc = 0
alter vupbin dc = $high
alter vdnin  dc = $high
alter vdnbin dc = 0
op
let current = -i(vtune)*1e6
set code7dn = "$&current"

* Supply power at the operating trim with both sides off, as between the
* detector's pulses in lock
alter vt0in  dc = 0
alter vdnin  dc = 0
alter vdnbin dc = $high
op
let power = 1e6*i(vmcp)*$high
set power = "$&power"

* Figures
let up_05_ua = $up05
let up_09_ua = $up09
let up_13_ua = $up13
let dn_05_ua = $dn05
let dn_09_ua = $dn09
let dn_13_ua = $dn13
let mismatch_05_pct = 200*(up_05_ua-dn_05_ua)/(up_05_ua+dn_05_ua)
let mismatch_09_pct = 200*(up_09_ua-dn_09_ua)/(up_09_ua+dn_09_ua)
let mismatch_13_pct = 200*(up_13_ua-dn_13_ua)/(up_13_ua+dn_13_ua)
let mismatch_pct = max(abs(mismatch_05_pct), max(abs(mismatch_09_pct), abs(mismatch_13_pct)))
let code0_up_ua = $code0up
let code0_dn_ua = $code0dn
let code7_up_ua = $code7up
let code7_dn_ua = $code7dn
print up_05_ua up_09_ua up_13_ua dn_05_ua dn_09_ua dn_13_ua
print mismatch_05_pct mismatch_09_pct mismatch_13_pct mismatch_pct
print code0_up_ua code0_dn_ua code7_up_ua code7_dn_ua
let power_uw = $power
print power_uw
.endc

.end
