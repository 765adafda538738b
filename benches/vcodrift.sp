DESQO oscillator testbench, frequency drift over temperature
* ==============================================================================
* vcodrift.sp  Frequency drift of one band from -40 to 125 C
* ==============================================================================

* band 14 is nearest 3.125 GHz at vmid in the typical run of the vco bench
.param band  = 14
.param vt    = 0.9
.param vstep = 0
.param tstep = 7n

.options method=trap

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vdd      vdd      0        {vdd}

* ammeters, so the oscillator's own current is read apart from the divider's
vmosc    vdd      vddosc   0
vmdiv    vdd      vdddiv   0

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

xenable  vdd 0 0 vdd vdd  en                       sky130_fd_sc_hd__buf_2
xbias    en ivco idiv icp vmid vdd 0               bias

* stand-in for the pump's reference diode
xmicp    icp   icp   0  0  sky130_fd_pr__nfet_01v8  w=4  l=2  ad=1.16  as=1.16  pd=8.58  ps=8.58

* ------------------------------------------------------------------------------
* Band code
* ------------------------------------------------------------------------------

vcode0   code0    0        {vdd*(floor(band/1)  - 2*floor(band/2))}
vcode1   code1    0        {vdd*(floor(band/2)  - 2*floor(band/4))}
vcode2   code2    0        {vdd*(floor(band/4)  - 2*floor(band/8))}
vcode3   code3    0        {vdd*(floor(band/8)  - 2*floor(band/16))}
vcode4   code4    0        {vdd*(floor(band/16) - 2*floor(band/32))}

xdrive0  code0 0 0 vdd vdd  b0                     sky130_fd_sc_hd__buf_2
xdrive1  code1 0 0 vdd vdd  b1                     sky130_fd_sc_hd__buf_2
xdrive2  code2 0 0 vdd vdd  b2                     sky130_fd_sc_hd__buf_2
xdrive3  code3 0 0 vdd vdd  b3                     sky130_fd_sc_hd__buf_2
xdrive4  code4 0 0 vdd vdd  b4                     sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Tuning voltage
* ------------------------------------------------------------------------------

* 1 kohm source, so vtune settles in about 1 ns after a step
vtune    vsource  0        pwl(0 {vt} {tstep} {vt} {tstep+100p} {vt+vstep})
rsource  vsource  vtune    1k

* ------------------------------------------------------------------------------
* Oscillator, coil and divider load
* ------------------------------------------------------------------------------

xdut     outp outn vtune b0 b1 b2 b3 b4 ivco vddosc 0   vco
xcoil    outp outn 0                                  coil
xdiv     outp outn ck0 ck90 ck180 ck270 ckpre idiv vdddiv 0   iqdiv

cload0   ck0      0        200f
cload90  ck90     0        200f
cload180 ck180    0        200f
cload270 ck270    0        200f

* stand-in for the prescaler clock input
xpre     ckpre 0 0 vdd vdd  prein                  sky130_fd_sc_hd__inv_4

* The kick is 0.1 V across the coil. Under .ic the coil carries that voltage
* over its series resistance at the operating point, about 20 mA, which starts
* the tank close to its final swing. Larger kicks drive the devices far out of
* range and can stall the time step. The divider ring gets a small offset too.
.ic v(outp)=1.1 v(outn)=1.0 v(xdiv.i_p)={vdd-0.30} v(xdiv.i_n)={vdd-0.38}

.save v(outp) v(outn) v(vtune) v(vmid) v(vdd) i(vmosc) i(vtune)

.control

* This deck sets the temperature and the supply inside its own runs, because
* its point is the drift with temperature. A reset restores the corner's
* temperature, so each run sets its temperature after the reset.

* ------------------------------------------------------------------------------
* Settings
* ------------------------------------------------------------------------------

* A 256-cycle race leaves the chosen band up to 9 MHz from the target, or
* 17 MHz on a tie
let select   = 9e6
let tie      = 17e6
let vnom     = 0.9
let dvk      = 0.025
let vlo      = 0.55
let vhi      = 1.25
let settle   = 6n
let cycles   = 10
let last     = cycles + 1
let tend     = 10n
let fails    = vector(1)*0
let fnow     = vector(1)*0

let supplies = vector(3)
let supplies[0] = 1.71
let supplies[1] = 1.8
let supplies[2] = 1.89

* runs of one supply: temperature and tuning voltage
let runtemp  = vector(9)
let runvt    = vector(9)
let runtemp[0] = -40
let runvt[0]   = vlo
let runtemp[1] = -40
let runvt[1]   = vnom - dvk
let runtemp[2] = -40
let runvt[2]   = vnom
let runtemp[3] = -40
let runvt[3]   = vnom + dvk
let runtemp[4] = 27
let runvt[4]   = vnom
let runtemp[5] = 125
let runvt[5]   = vnom - dvk
let runtemp[6] = 125
let runvt[6]   = vnom
let runtemp[7] = 125
let runvt[7]   = vnom + dvk
let runtemp[8] = 125
let runvt[8]   = vhi

let s = 0
while s < 3
  let vsup = supplies[s]
  alterparam vdd = $&vsup
  let f = vector(9)*0

  * ----------------------------------------------------------------------------
  * Runs
  * ----------------------------------------------------------------------------

  let run = 0
  while run < 9
    let tnow = runtemp[run]
    let vset = runvt[run]
    alterparam vt = $&vset
    reset
    option temp = $&tnow
    tran 6.4p $&tend 0 6.4p
    let t1 = -1
    let t2 = -1
    meas tran t1 when v(outp)=v(outn) rise=1 from=$&settle > /dev/null
    meas tran t2 when v(outp)=v(outn) rise=$&last from=$&settle > /dev/null
    if t2 > t1 and t1 > 0
      let fnow[0] = cycles/(t2-t1)
    else
      let fnow[0] = 0
      let fails[0] = fails + 1
    end
    destroy all
    let f[run] = fnow
    let run = run + 1
  end

  * ----------------------------------------------------------------------------
  * Figures of this supply
  * ----------------------------------------------------------------------------

  let tag = floor(vsup*100 + 0.5)
  if fails = 0
    let f_cold_ghz    = f[2]/1e9
    let f_room_ghz    = f[4]/1e9
    let f_hot_ghz     = f[6]/1e9
    let drift         = f[6] - f[2]
    let drift_mhz     = drift/1e6
    let kvco_cold     = (f[3] - f[1])/(2*dvk)
    let kvco_hot      = (f[7] - f[5])/(2*dvk)
    let drift_vt_mv   = -1000*drift/((kvco_cold + kvco_hot)/2)
    let tc_mv_per_k   = drift_vt_mv/(runtemp[6] - runtemp[2])
    let reach_cold_lo = (f[2] - f[0])/1e6
    let reach_hot_hi  = (f[8] - f[6])/1e6
    * upward reach left at 125 C after the drift, with the band chosen low
    let reach_margin  = reach_hot_hi + drift_mhz - select/1e6
    let tie_margin    = reach_hot_hi + drift_mhz - tie/1e6
    let kvco_cold_mhz = kvco_cold/1e6
    let kvco_hot_mhz  = kvco_hot/1e6
    echo "f_cold_ghz_$&tag = $&f_cold_ghz"
    echo "f_room_ghz_$&tag = $&f_room_ghz"
    echo "f_hot_ghz_$&tag = $&f_hot_ghz"
    echo "drift_mhz_$&tag = $&drift_mhz"
    echo "kvco_cold_mhz_per_v_$&tag = $&kvco_cold_mhz"
    echo "kvco_hot_mhz_per_v_$&tag = $&kvco_hot_mhz"
    echo "drift_vtune_mv_$&tag = $&drift_vt_mv"
    echo "vmid_tc_mv_per_k_$&tag = $&tc_mv_per_k"
    echo "reach_cold_lo_mhz_$&tag = $&reach_cold_lo"
    echo "reach_hot_hi_mhz_$&tag = $&reach_hot_hi"
    echo "reach_margin_mhz_$&tag = $&reach_margin"
    echo "tie_margin_mhz_$&tag = $&tie_margin"
  end
  let s = s + 1
end

if fails > 0
  echo "vcodrift bench: $&fails measures failed, figures withheld"
end

.endc

.end
