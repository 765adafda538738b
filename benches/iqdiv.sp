iqdiv testbench, tank drive at 3.2, 3.05 and 3.5 GHz
* ==============================================================================
* iqdiv.sp  Divide-by-2 phase spacing, skew, duty and power
* ==============================================================================

* Passes 1 and 3 use 0.35 V a side, the smallest tank swing at the slow
* corner. Pass 2 uses a typical swing at the low end of the band.
.param fin = 3.2e9
.param amp = 0.35
.param vcm = {vdd/2}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

* vdd feeds the divider alone, so its current is the divider's own power
vdd      vdd      0        {vdd}
vaux     vaux     0        {vdd}

* ------------------------------------------------------------------------------
* Tank drive
* ------------------------------------------------------------------------------

vdrivep  drivep   0        sin({vcm} {amp} {fin} 0 0 0)
vdriven  driven   0        sin({vcm} {amp} {fin} 0 0 180)
rsourcep drivep   inp      50
rsourcen driven   inn      50

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

xenable  vaux  0 0 vaux vaux  en                   sky130_fd_sc_hd__buf_2
xbias    en ivco idiv icp vmid vaux 0              bias

* stand-ins for the oscillator and pump bias inputs
xmivco   ivco  ivco  0  0  sky130_fd_pr__nfet_01v8  w=2  l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
xmicp    icp   icp   0  0  sky130_fd_pr__nfet_01v8  w=2  l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58

* ------------------------------------------------------------------------------
* Divider and loads
* ------------------------------------------------------------------------------

xdut     inp inn ck0 ck90 ck180 ck270 ckpre idiv vdd 0   iqdiv

cload0   ck0      0        200f
cload90  ck90     0        200f
cload180 ck180    0        200f
cload270 ck270    0        200f

* prescaler at divide by 16
xmcbuf   vaux  0 0 vaux vaux  mc                   sky130_fd_sc_hd__buf_2
xpre     ckpre mc divout vaux 0                   prescaler

* Stand-in for the DTC input
xdtcin   divout 0 0 vaux vaux  dtcin              sky130_fd_sc_hd__inv_2

* A noiseless ring can sit at its balanced point forever, so the I latch
* starts 80 mV out of balance.
.ic v(xdut.i_p)={vdd-0.30} v(xdut.i_n)={vdd-0.38}

.options method=trap
.tran 1p 19n 0 2p

.control
set num_threads=1

* The clock coupling nodes settle with a time constant of about 2 ns, and an
* unsettled node shifts one latch's clock pair, so timing starts after six.
let settle = 12n
let cycles = 8

* ckpre's largest duty over the passes, which the prescaler bench's duty pass
* must exceed with room for mismatch
set ckpremax = 0
set ckprefails = 0

foreach pass 1 2 3

  * ----------------------------------------------------------------------------
  * Drive of each pass
  * ----------------------------------------------------------------------------

  set suffix = ""
  if $pass = 2
    alterparam fin = 3.05e9
    alterparam amp = 0.6
    reset
    set suffix = "_low"
  end
  if $pass = 3
    alterparam fin = 3.5e9
    alterparam amp = 0.35
    reset
    set suffix = "_margin"
  end
  run

  * ----------------------------------------------------------------------------
  * Output period against input period
  * ----------------------------------------------------------------------------

  * Every measure starts from -1, which a failed measure leaves in place, and
  * fails counts the measures that did not land where they must.
  let fails = 0
  let vhalf = v(vdd)[0] / 2
  let last = cycles + 1
  let inrise = 2 * cycles + 1
  let tfirst = -1
  let tlast = -1
  let infirst = -1
  let inlast = -1
  meas tran tfirst when v(ck0)=$&vhalf rise=1 td=$&settle > /dev/null
  meas tran tlast when v(ck0)=$&vhalf rise=$&last td=$&settle > /dev/null
  meas tran infirst when v(inp)=v(inn) rise=1 td=$&tfirst > /dev/null
  meas tran inlast when v(inp)=v(inn) rise=$&inrise td=$&tfirst > /dev/null
  if tfirst < settle or tlast <= tfirst or infirst < tfirst or inlast <= infirst
    let fails = fails + 1
    let tlast = tfirst + 1
    let inlast = infirst + 1
  end
  let period = (tlast - tfirst) / cycles
  let inperiod = (inlast - infirst) / (2 * cycles)
  let ratio = period / inperiod
  let fout = 1e-9 / period

  * ----------------------------------------------------------------------------
  * Edge spacing, duty and ckpre skew, cycle by cycle
  * ----------------------------------------------------------------------------

  let quarter = period / 4
  let spacings = vector(cycles)
  let skews = vector(cycles)
  let dutylows = vector(cycles)
  let dutyhighs = vector(cycles)
  let dutypres = vector(cycles)
  let k = 0
  while k < cycles
    let rise = k + 1
    let next = k + 2
    let t0 = -1
    let t90 = -1
    let t180 = -1
    let t270 = -1
    let tnext = -1
    meas tran t0 when v(ck0)=$&vhalf rise=$&rise td=$&settle > /dev/null
    meas tran t90 when v(ck90)=$&vhalf rise=1 td=$&t0 > /dev/null
    meas tran t180 when v(ck180)=$&vhalf rise=1 td=$&t90 > /dev/null
    meas tran t270 when v(ck270)=$&vhalf rise=1 td=$&t180 > /dev/null
    meas tran tnext when v(ck0)=$&vhalf rise=$&next td=$&settle > /dev/null
    if t0 < settle or t90 <= t0 or t180 <= t90 or t270 <= t180 or tnext <= t270
      let fails = fails + 1
    end
    let gaps = vector(4)
    let gaps[0] = t90 - t0
    let gaps[1] = t180 - t90
    let gaps[2] = t270 - t180
    let gaps[3] = tnext - t270
    let spacings[$&k] = vecmax(abs(gaps - quarter))

    let early = t0 - quarter
    let tpre = -1
    meas tran tpre when v(ckpre)=$&vhalf rise=1 td=$&early > /dev/null
    if tpre <= early
      let fails = fails + 1
    end
    let skews[$&k] = abs(tpre - t0)

    let f0 = -1
    let f90 = -1
    let f180 = -1
    let f270 = -1
    let fpre = -1
    meas tran f0 when v(ck0)=$&vhalf fall=1 td=$&t0 > /dev/null
    meas tran f90 when v(ck90)=$&vhalf fall=1 td=$&t90 > /dev/null
    meas tran f180 when v(ck180)=$&vhalf fall=1 td=$&t180 > /dev/null
    meas tran f270 when v(ck270)=$&vhalf fall=1 td=$&t270 > /dev/null
    meas tran fpre when v(ckpre)=$&vhalf fall=1 td=$&tpre > /dev/null
    if f0 <= t0 or f90 <= t90 or f180 <= t180 or f270 <= t270 or fpre <= tpre
      let fails = fails + 1
    end
    let highs = vector(5)
    let highs[0] = f0 - t0
    let highs[1] = f90 - t90
    let highs[2] = f180 - t180
    let highs[3] = f270 - t270
    let highs[4] = fpre - tpre
    let dutylows[$&k] = 100 * vecmin(highs) / period
    let dutyhighs[$&k] = 100 * vecmax(highs) / period
    let dutypres[$&k] = 100 * highs[4] / period
    let k = k + 1
  end
  let spacing = vecmax(spacings)
  let skew = vecmax(skews)
  let dutymin = vecmin(dutylows)
  let dutymax = vecmax(dutyhighs)
  let dutypre = vecmax(dutypres)

  * ----------------------------------------------------------------------------
  * Supply power over the window
  * ----------------------------------------------------------------------------

  meas tran isupply avg i(vdd) from=$&tfirst to=$&tlast > /dev/null
  let power = -1e3 * isupply * v(vdd)[0]

  * ----------------------------------------------------------------------------
  * Input capacitance from the charge of two rising half cycles
  * ----------------------------------------------------------------------------

  * The two halves see opposite divider states, so both are taken
  let zero = -1
  meas tran zero when v(drivep)=$&vhalf rise=1 td=$&tfirst > /dev/null
  if zero < tfirst
    let fails = fails + 1
    let zero = tfirst
  end
  let trough = zero - inperiod / 4
  let crest = zero + inperiod / 4
  let trough2 = trough + inperiod
  let crest2 = crest + inperiod
  meas tran charge integ i(vdrivep) from=$&trough to=$&crest > /dev/null
  meas tran charge2 integ i(vdrivep) from=$&trough2 to=$&crest2 > /dev/null
  meas tran vlow find v(inp) at=$&trough > /dev/null
  meas tran vhigh find v(inp) at=$&crest > /dev/null
  meas tran vlow2 find v(inp) at=$&trough2 > /dev/null
  meas tran vhigh2 find v(inp) at=$&crest2 > /dev/null
  let cin = -1e15 * (charge + charge2) / (vhigh - vlow + vhigh2 - vlow2)

  * ----------------------------------------------------------------------------
  * Figures
  * ----------------------------------------------------------------------------

  let spacingps = 1e12 * spacing
  let skewps = 1e12 * skew
  if fails > 0
    echo "iqdiv bench: pass $pass, $&fails measures failed, figures withheld"
    set ckprefails = 1
  else
    let larger = max(dutypre, $ckpremax)
    set ckpremax = "$&larger"
    echo "fout{$suffix}_ghz = $&fout"
    echo "division{$suffix}_ratio = $&ratio"
    echo "spacing_error{$suffix}_ps = $&spacingps"
    echo "ckpre_skew{$suffix}_ps = $&skewps"
    echo "duty_min{$suffix}_pct = $&dutymin"
    echo "duty_max{$suffix}_pct = $&dutymax"
    echo "ckpre_duty{$suffix}_pct = $&dutypre"
    echo "power{$suffix}_mw = $&power"
    echo "cin{$suffix}_ff = $&cin"
  end
  destroy all
end

let ckprefails = $ckprefails
if ckprefails = 0
  echo "ckpre_duty_max_pct = $ckpremax"
end
.endc

.end
