iqdiv mismatch testbench, tank drive at 3.2 GHz
* ==============================================================================
* iq.sp  Divide-by-2 phase spacing under device mismatch
* ==============================================================================

* 0.35 V a side is the smallest tank swing at the slow corner.
.param fin = 3.2e9
.param amp = 0.35
.param vcm = {vdd/2}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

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
xdtcin   divout 0 0 vaux vaux  dtcin              sky130_fd_sc_hd__inv_2

* A noiseless ring can sit at its balanced point forever, so the I latch
* starts 80 mV out of balance.
.ic v(xdut.i_p)={vdd-0.30} v(xdut.i_n)={vdd-0.38}

* With the I latch held out of balance the initial point needs more than the default 100
* Newton steps: at slow_cold sample 17 gmin and source stepping failed at 100 and the
* transient op ran past 13 CPU minutes before it was stopped; at 500 dynamic gmin
* stepping converged in 4 CPU s.
.options method=trap itl1=500

.control
set num_threads=1

* The clock coupling nodes settle with a time constant of about 2 ns, and an
* unsettled node shifts one latch's clock pair, so timing starts after six.
let settle = 12n
let cycles = 6
let stop   = settle + (cycles + 2)*0.63n
tran 1p $&stop 0 2p

* ------------------------------------------------------------------------------
* Crossings
* ------------------------------------------------------------------------------

* Each phase is timed at three points of its path: the latch output as a
* differential zero crossing, the converter output and the phase output, both
* at half the supply. Every measure starts from -1, which a failed measure
* leaves in place.
let vhalf = v(vdd)[0] / 2
let fails = 0
let t0 = -1
let tnext = -1
meas tran t0 when v(ck0)=$&vhalf rise=1 td=$&settle > /dev/null
let last = cycles + 1
meas tran tnext when v(ck0)=$&vhalf rise=$&last td=$&settle > /dev/null
let period = (tnext - t0) / cycles
if t0 < settle or period < 0.5n or period > 0.75n
  let fails = fails + 1
  let period = 0.625n
end
let quarter = period / 4

* Each stage is timed on its own. In each cycle the first edge of phase 0 after
* a start time is taken, then the first edge of each later phase after the one
* before, and last the next edge of phase 0. ck0 rises when i_p crosses above
* i_n and conv0 falls.
let latch = vector(5)
let conv  = vector(5)
let phase = vector(5)

* vector(n) holds 0 to n-1, not zeros, so the worst errors start from 0*vector(3).
let worst = 0*vector(3)
let k = 0
while k < cycles
  let from = settle + k*period

  let found = -1
  meas tran found when v(ck0)=$&vhalf rise=1 td=$&from > /dev/null
  let phase[0] = found
  let found = -1
  meas tran found when v(xdut.conv0)=$&vhalf fall=1 td=$&from > /dev/null
  let conv[0] = found
  let found = -1
  meas tran found when v(xdut.i_p)=v(xdut.i_n) rise=1 td=$&from > /dev/null
  let latch[0] = found

  let i = 1
  foreach name 90 180 270 0
    let after = phase[i-1]
    let found = -1
    meas tran found when v(ck$name)=$&vhalf rise=1 td=$&after > /dev/null
    let phase[i] = found
    let after = conv[i-1]
    let found = -1
    meas tran found when v(xdut.conv$name)=$&vhalf fall=1 td=$&after > /dev/null
    let conv[i] = found
    let i = i + 1
  end

  let after = latch[0]
  let found = -1
  meas tran found when v(xdut.q_p)=v(xdut.q_n) rise=1 td=$&after > /dev/null
  let latch[1] = found
  let after = latch[1]
  let found = -1
  meas tran found when v(xdut.i_n)=v(xdut.i_p) rise=1 td=$&after > /dev/null
  let latch[2] = found
  let after = latch[2]
  let found = -1
  meas tran found when v(xdut.q_n)=v(xdut.q_p) rise=1 td=$&after > /dev/null
  let latch[3] = found
  let after = latch[3]
  let found = -1
  meas tran found when v(xdut.i_p)=v(xdut.i_n) rise=1 td=$&after > /dev/null
  let latch[4] = found

  * A phase out of order shows as a gap far from a quarter.
  let i = 0
  while i < 4
    if phase[i] < 0 or conv[i] < 0 or latch[i] < 0
      let fails = fails + 1
    end
    let error = abs(latch[i+1] - latch[i] - quarter)
    if error > worst[0]
      let worst[0] = error
    end
    let error = abs(conv[i+1] - conv[i] - quarter)
    if error > worst[1]
      let worst[1] = error
    end
    let error = abs(phase[i+1] - phase[i] - quarter)
    if error > worst[2]
      let worst[2] = error
    end
    let i = i + 1
  end
  if phase[4] < 0 or conv[4] < 0 or latch[4] < 0
    let fails = fails + 1
  end
  let k = k + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

let latchps = 1e12 * worst[0]
let convps  = 1e12 * worst[1]
let spacing = 1e12 * worst[2]
if fails > 0
  echo "iq: $&fails measures failed, figures withheld"
else
  echo "latch_spacing_ps = $&latchps"
  echo "conv_spacing_ps = $&convps"
  echo "error_ps = $&spacing"
end
.endc

.end
