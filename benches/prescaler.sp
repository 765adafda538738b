prescaler testbench
* ==============================================================================
* prescaler.sp  Division ratio, mc timing and power of the prescaler
* ==============================================================================

.param tck  = 625p
.param edge = 40p
.param duty = 0.5
.param rinv = 1
.param rdir = 1e9

* ------------------------------------------------------------------------------
* Supply and clock
* ------------------------------------------------------------------------------

vdd    vdd    0       {vdd}
vmeter vdd    supply  0                                         $ prescaler current alone

* The source starts high, so ck starts low and drives every TSPC input stage.
vclock drive  0  pulse({vdd} 0 0 {edge} {edge} {tck/2-edge} {tck})
xclock drive  0  0  vdd  vdd  inv  sky130_fd_sc_hd__inv_4
rinv   inv    ck {rinv}
cw_ck  ck     0  8f                                             $ wire

* The duty pass drives ck from its own source through 50 ohm, in place of the
* inverter, so that ck's duty is the source's. Through the kit inverter ck's
* rising edge trails by about 60 ps at slow_cold, and the duty then moves
* steeply with the source's.
vduty  direct 0  pulse(0 {vdd} 0 {edge} {edge} {tck*duty-edge} {tck})
rdir   direct ck {rdir}

* ------------------------------------------------------------------------------
* Modulus control
* ------------------------------------------------------------------------------

* mc held at 1, then at 0, then toggled once per output period
vheld   held    0  pwl(0 {vdd} 45n {vdd} 45.05n 0)
vselect select  0  pwl(0 0 85n 0 85.05n {vdd})
xchoose held    toggled  select  0  0  vdd  vdd  chosen  sky130_fd_sc_hd__mux2_1
xmcbuf  chosen  0  0  vdd  vdd  mc       sky130_fd_sc_hd__buf_2
cw_mc   mc      0  5f                                           $ wire

* The toggle is clocked about 3 ns after each edge of the DTC output, the late
* end of the range where the reference edge falls in lock.
xsense  fb      0  0  vdd  vdd  delay0   sky130_fd_sc_hd__buf_1
xdelay1 delay0  0  0  vdd  vdd  delay1   sky130_fd_sc_hd__dlygate4sd3_1
xdelay2 delay1  0  0  vdd  vdd  delay2   sky130_fd_sc_hd__dlygate4sd3_1
xdelay3 delay2  0  0  vdd  vdd  delay3   sky130_fd_sc_hd__dlygate4sd3_1
xdelay4 delay3  0  0  vdd  vdd  delay4   sky130_fd_sc_hd__dlygate4sd3_1
xdelay5 delay4  0  0  vdd  vdd  delay5   sky130_fd_sc_hd__dlygate4sd3_1
xdelay6 delay5  0  0  vdd  vdd  delay6   sky130_fd_sc_hd__dlygate4sd3_1
xdelay7 delay6  0  0  vdd  vdd  delay7   sky130_fd_sc_hd__dlygate4sd3_1
xtoggle delay7  toggledb  0  0  vdd  vdd  toggled  toggledb  sky130_fd_sc_hd__dfxbp_1

* ------------------------------------------------------------------------------
* Prescaler and its load
* ------------------------------------------------------------------------------

xdut   ck  mc  out  supply  0  prescaler
cw_out out 0   5f                                               $ wire

* The TSPC outputs are set to a state from the last quarter of the count,
* because with ck low they hold only charge. Left to the operating point they
* sit near mid-rail at the fast corner, which then needs true gmin stepping.
.ic v(xdut.q1)={vdd} v(xdut.q2)={vdd} v(xdut.r)=0 v(xdut.qa)=0 v(xdut.qb)=0

* DTC held at code 0
xload  out 0 0 0 0 0 0 0 0 0 0 fb vdd 0 dtc

* The top level's kit buffer toward the logic, loaded by the logic's divck input
* (15 flop clock pins, as in the loop bench)
xdivlog out 0 0 vdd vdd divck sky130_fd_sc_hd__buf_2
cdivck  divck 0 27f

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------

.options method=trap
.tran 2p 140n 0 6p

.control
run
let tck  = 625e-12
let half = mean(v(vdd))/2

* held moduli
meas tran edge16_1 when v(out)=$&half rise=1 td=20n
meas tran edge16_2 when v(out)=$&half rise=2 td=20n
meas tran edge15_1 when v(out)=$&half rise=1 td=60n
meas tran edge15_2 when v(out)=$&half rise=2 td=60n
let ratio16 = (edge16_2 - edge16_1)/tck
let ratio15 = (edge15_2 - edge15_1)/tck

* toggled modulus, mc at the end of a cycle is the value that ruled it
meas tran edge_1 when v(out)=$&half rise=1 td=105n
meas tran edge_2 when v(out)=$&half rise=2 td=105n
meas tran edge_3 when v(out)=$&half rise=3 td=105n
meas tran mc_level find v(mc) at=$&edge_2
meas tran mc_change when v(mc)=$&half cross=1 td=$&edge_1
let first  = (edge_2 - edge_1)/tck
let second = (edge_3 - edge_2)/tck
let ratio16_toggle = mc_level gt half ? first : second
let ratio15_toggle = mc_level gt half ? second : first
let mc_delay_ns    = (mc_change - edge_1)*1e9

* clock to output and power
meas tran clock_edge when v(ck)=$&half rise=1 td=10n
let offset     = edge16_2 - clock_edge
let tck_out_ps = (offset - tck*floor(offset/tck))*1e12
meas tran supply_current avg i(vmeter) from=20n to=40n
let power_mw   = 2*half*supply_current*1e3

print ratio16 ratio15 ratio16_toggle ratio15_toggle mc_delay_ns tck_out_ps power_mw

* Repeat the held moduli at 1.8 GHz, where the ripple path to the retiming flop is tightest.
alterparam tck=555.556p
reset
tran 2p 85n 0 6p
let tck  = 555.556e-12
let half = mean(v(vdd))/2

meas tran fast16_1 when v(out)=$&half rise=1 td=20n
meas tran fast16_2 when v(out)=$&half rise=2 td=20n
meas tran fast15_1 when v(out)=$&half rise=1 td=60n
meas tran fast15_2 when v(out)=$&half rise=2 td=60n
let ratio16_1g8 = (fast16_2 - fast16_1)/tck
let ratio15_1g8 = (fast15_2 - fast15_1)/tck

* slack of the retiming input before its sampling edge
* The count's last rise of nq1 marks the launching clock edge. The sampling edge is
* the next one, so a flop that slips an edge reads as negative slack.
meas tran fast_clock when v(ck)=$&half rise=1 td=10n
meas tran count_end when v(xdut.nq1)=$&half rise=4 td=$&fast16_1
let launch   = fast_clock + tck*floor((count_end - fast_clock)/tck)
let sampling = launch + tck
meas tran retime_input when v(xdut.z)=$&half fall=1 td=$&count_end
let retime_slack_ps = (sampling - retime_input)*1e12

print ratio16_1g8 ratio15_1g8 retime_slack_ps

* ------------------------------------------------------------------------------
* Divider's duty
* ------------------------------------------------------------------------------

* ckpre follows the divider's phase duty, up to 75% in the iqdiv bench's 3.5 GHz
* pass at slow_cold. This pass repeats the first at 1.75 GHz with ck high for
* 80% of the period, which leaves 3 points for mismatch on top of the
* divider row's 77%.
alterparam tck=571.429p
alterparam duty=0.8
alterparam rinv=1e9
alterparam rdir=50
reset
tran 2p 140n 0 6p
let tck  = 571.429e-12
let target = 80
let half = mean(v(vdd))/2

meas tran duty16_1 when v(out)=$&half rise=1 td=20n
meas tran duty16_2 when v(out)=$&half rise=2 td=20n
meas tran duty15_1 when v(out)=$&half rise=1 td=60n
meas tran duty15_2 when v(out)=$&half rise=2 td=60n
let ratio16_duty_held = (duty16_2 - duty16_1)/tck
let ratio15_duty_held = (duty15_2 - duty15_1)/tck

meas tran duty_1 when v(out)=$&half rise=1 td=105n
meas tran duty_2 when v(out)=$&half rise=2 td=105n
meas tran duty_3 when v(out)=$&half rise=3 td=105n
meas tran duty_mc find v(mc) at=$&duty_2
let first  = (duty_2 - duty_1)/tck
let second = (duty_3 - duty_2)/tck
let ratio16_duty = duty_mc gt half ? first : second
let ratio15_duty = duty_mc gt half ? second : first

* high time of ck as the prescaler sees it, and no figure if it falls short
meas tran ck_up when v(ck)=$&half rise=1 td=20n
meas tran ck_down when v(ck)=$&half fall=1 td=$&ck_up
let ck_duty_pct = 100*(ck_down - ck_up)/tck
if ck_duty_pct < target - 0.5
  echo "prescaler bench: ck is high for $&ck_duty_pct %, short of $&target %, duty figures withheld"
else
  print ratio16_duty_held ratio15_duty_held ratio16_duty ratio15_duty ck_duty_pct
end
.endc

.end
