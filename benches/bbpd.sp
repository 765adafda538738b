bbpd threshold, trim range, retiming and power
* ==============================================================================
* bbpd.sp  Bang-bang detector threshold, trim and retiming
* ==============================================================================

.param code = 32
.param skew = 0
.param late = 0
.param edge = 2n

.param b0   = {floor(code/1)  - 2*floor(code/2)}
.param b1   = {floor(code/2)  - 2*floor(code/4)}
.param b2   = {floor(code/4)  - 2*floor(code/8)}
.param b3   = {floor(code/8)  - 2*floor(code/16)}
.param b4   = {floor(code/16) - 2*floor(code/32)}
.param b5   = {floor(code/32) - 2*floor(code/64)}

vdd      vdd      0        {vdd}
vmeter   vdd      supply   0                                        $ detector current alone

* ------------------------------------------------------------------------------
* Reference clock
* ------------------------------------------------------------------------------

vrefin   refsrc   0        pulse(0 {vdd} {edge} 50p 50p 5n 10n)
rrefin   refsrc   refin    50
xrefbuf  refin    refck    vdd 0                                    refbuf

* other loads on refck and fb
* Only the input pins of the pfd matter here, so its outputs are left open.
xpfd     refck    fb       up upb dn dnb 0 vdd 0                      pfd
xreflog  refck    0 0 vdd vdd refck_logic  sky130_fd_sc_hd__buf_2
cw_refck refck    0        12f                                      $ wire
cw_fb    fb       0        10f                                      $ wire

* ------------------------------------------------------------------------------
* Feedback edge
* ------------------------------------------------------------------------------

* The prescaler needs the divider clock, so a kit inverter from a 50 ohm source
* stands in for its output. Edges come every 10 ns, the second and fourth later
* by late, and in stays low for 7 ns so the DTC ramp is restored each time.
vdivin   divsrc   0        pwl(0 {vdd}
+                              {edge+skew}          {vdd} {edge+skew+50p}          0 {edge+skew+3n}       0 {edge+skew+3.05n}       {vdd}
+                              {edge+10n+skew+late} {vdd} {edge+10.05n+skew+late}  0 {edge+13n+skew+late} 0 {edge+13.05n+skew+late} {vdd}
+                              {edge+20n+skew}      {vdd} {edge+20.05n+skew}       0 {edge+23n+skew}      0 {edge+23.05n+skew}      {vdd}
+                              {edge+30n+skew+late} {vdd} {edge+30.05n+skew+late}  0 {edge+33n+skew+late} 0 {edge+33.05n+skew+late} {vdd})
rdivin   divsrc   divdrv   50
xdivin   divdrv   0 0 vdd vdd divout       sky130_fd_sc_hd__inv_2

* DTC at code 0
vdtc     dtccode  0        0
xc0      dtccode  0 0 vdd vdd c0           sky130_fd_sc_hd__buf_2
xc1      dtccode  0 0 vdd vdd c1           sky130_fd_sc_hd__buf_2
xc2      dtccode  0 0 vdd vdd c2           sky130_fd_sc_hd__buf_2
xc3      dtccode  0 0 vdd vdd c3           sky130_fd_sc_hd__buf_2
xc4      dtccode  0 0 vdd vdd c4           sky130_fd_sc_hd__buf_2
xc5      dtccode  0 0 vdd vdd c5           sky130_fd_sc_hd__buf_2
xc6      dtccode  0 0 vdd vdd c6           sky130_fd_sc_hd__buf_2
xc7      dtccode  0 0 vdd vdd c7           sky130_fd_sc_hd__buf_2
xc8      dtccode  0 0 vdd vdd c8           sky130_fd_sc_hd__buf_2
xc9      dtccode  0 0 vdd vdd c9           sky130_fd_sc_hd__buf_2
xdtc     divout   c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 fb vdd 0            dtc

* ------------------------------------------------------------------------------
* Trim code
* ------------------------------------------------------------------------------

vbit0    bit0     0        {b0*vdd}
vbit1    bit1     0        {b1*vdd}
vbit2    bit2     0        {b2*vdd}
vbit3    bit3     0        {b3*vdd}
vbit4    bit4     0        {b4*vdd}
vbit5    bit5     0        {b5*vdd}
xo0      bit0     0 0 vdd vdd o0           sky130_fd_sc_hd__buf_2
xo1      bit1     0 0 vdd vdd o1           sky130_fd_sc_hd__buf_2
xo2      bit2     0 0 vdd vdd o2           sky130_fd_sc_hd__buf_2
xo3      bit3     0 0 vdd vdd o3           sky130_fd_sc_hd__buf_2
xo4      bit4     0 0 vdd vdd o4           sky130_fd_sc_hd__buf_2
xo5      bit5     0 0 vdd vdd o5           sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Detector and load
* ------------------------------------------------------------------------------

xdut     refck    fb q o0 o1 o2 o3 o4 o5 supply 0                   bbpd
xqlog    q        0 0 vdd vdd q_logic      sky130_fd_sc_hd__buf_2

.options method=trap

.control
set num_threads=1

* Every vector that lives across runs is made here, before the first run, so
* it stays in the constant plot. Measures write to /dev/null, so the log holds
* only the figures. A failed measure keeps its old value, so every crossing is
* set to -1 first and the figures are withheld if one stays there.
let half      = 0.5*@vdd[dc]
let stop      = 3.5n
let bound     = 5p
let shift     = 0
let low       = 0
let high      = 0
let middle    = 0
let step      = 0
let steps     = 0
let index     = 0
let setting   = 0
let qend      = 0
let refcross  = 0
let fbcross   = 0
let qcross    = 0
let start     = 0
let finish    = 0
let decided   = 1
let retimed   = 1
let measured  = 1
let delay     = 0
let worst     = 0
let current   = 0
let sample    = 0
let expect    = 0
let cycle     = 0
let threshold = vector(3)
let source    = vector(3)
let rises     = vector(5)
let falls     = vector(5)
compose codes    values 0 32 63
compose halvings values 9 11 9
compose expected values 0 1 0 1 0

* ------------------------------------------------------------------------------
* Threshold search
* ------------------------------------------------------------------------------

* The search reads the hold latch 1.5 ns after the edges rather than q, which
* follows it only on the falling edge of ck. The retiming run below checks q.

* Source skew that lines fb up with refck. With no skew fb comes a DTC offset
* after refck, so this run is longer.
alterparam code = 32
alterparam skew = 0
reset
tran 1p 6n 0 $&bound
let refcross = -1
let fbcross  = -1
meas tran refcross when v(refck)=$&half rise=1 > /dev/null
meas tran fbcross when v(fb)=$&half rise=1 > /dev/null
if refcross lt 0 | fbcross lt 0
  let measured = 0
end
let shift = fbcross - refcross

while index lt 3
  let setting = codes[index]
  let steps   = halvings[index]
  alterparam code = $&setting
  let low  = -shift - 120p
  let high = -shift + 120p

  * Bisection of 240 ps, to 0.12 ps at mid code and 0.47 ps at the ends of
  * the trim. A threshold outside the bracket fails the 2 ps checks below.
  let step = 0
  while step lt steps
    let middle = 0.5*(low + high)
    alterparam skew = $&middle
    reset
    tran 1p $&stop 0 $&bound
    let qend = v(xdut.decision)[length(v(xdut.decision))-1]
    if qend gt half
      let low = middle
    else
      let high = middle
    end
    let step = step + 1
  end
  let middle = 0.5*(low + high)
  let source[index] = middle

  * 2 ps either side, and the pin skew
  let low = middle - 2p
  alterparam skew = $&low
  reset
  tran 1p $&stop 0 $&bound
  let qend = v(xdut.decision)[length(v(xdut.decision))-1]
  if qend lt half
    let decided = 0
  end
  let refcross = -1
  let fbcross  = -1
  meas tran refcross when v(refck)=$&half rise=1 > /dev/null
  meas tran fbcross when v(fb)=$&half rise=1 > /dev/null
  if refcross lt 0 | fbcross lt 0
    let measured = 0
  end
  let threshold[index] = fbcross - refcross + 2p

  let high = middle + 2p
  alterparam skew = $&high
  reset
  tran 1p $&stop 0 $&bound
  let qend = v(xdut.decision)[length(v(xdut.decision))-1]
  if qend gt half
    let decided = 0
  end
  let index = index + 1
end

* ------------------------------------------------------------------------------
* Retiming and power
* ------------------------------------------------------------------------------

* Four edges at mid code, alternately 20 ps early and 20 ps late, so q must
* toggle after every falling edge of refck and hold through the rising edge.
* Only logic levels and the mean current are read here, so the step is looser.
let middle = source[1] - 20p
alterparam code = 32
alterparam skew = $&middle
alterparam late = 40p
reset
tran 1p 39n 0 10p

let cycle = 1
while cycle lt 5
  let refcross = -1
  meas tran refcross when v(refck)=$&half rise=$&cycle > /dev/null
  let rises[cycle] = refcross
  let refcross = -1
  meas tran refcross when v(refck)=$&half fall=$&cycle > /dev/null
  let falls[cycle] = refcross
  if rises[cycle] lt 0 | falls[cycle] lt 0
    let measured = 0
  end
  let cycle = cycle + 1
end

* first move of q after each rising edge
let cycle = 2
while cycle lt 5
  let start = rises[cycle]
  meas tran qcross when v(q)=$&half cross=1 td=$&start > /dev/null
  let delay = qcross - falls[cycle]
  if delay lt 0
    let retimed = 0
  end
  if delay gt 1n
    let retimed = 0
  end
  if delay gt worst
    let worst = delay
  end
  let cycle = cycle + 1
end

* q after each falling edge, and still the same after the next rising edge
let cycle = 1
while cycle lt 5
  let expect = expected[cycle]
  let start = falls[cycle] + 1n
  meas tran qend find v(q) at=$&start > /dev/null
  let sample = qend gt half
  if sample ne expect
    let retimed = 0
  end
  if cycle lt 4
    let start = rises[cycle + 1] + 1n
    meas tran qend find v(q) at=$&start > /dev/null
    let sample = qend gt half
    if sample ne expect
      let retimed = 0
    end
  end
  let cycle = cycle + 1
end

let start  = rises[2]
let finish = rises[4]
meas tran current avg i(vmeter) from=$&start to=$&finish > /dev/null

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

let lowest  = threshold[0]*1e12
let offset  = threshold[1]*1e12
let highest = threshold[2]*1e12
let span    = highest - lowest
let trim    = span/63
let below   = offset - lowest
let above   = highest - offset
let retime  = worst*1e12
let power   = current*@vdd[dc]*1e6
if measured = 0
  echo "bbpd: a refck or fb crossing failed to measure"
else
  echo "threshold0_ps = $&lowest"
  echo "offset_ps = $&offset"
  echo "threshold63_ps = $&highest"
  echo "trim_step_ps = $&trim"
  echo "trim_span_ps = $&span"
  echo "trim_below_ps = $&below"
  echo "trim_above_ps = $&above"
  echo "decisions_ok = $&decided"
  echo "retime_ok = $&retimed"
  echo "retime_delay_ps = $&retime"
  echo "power_uw = $&power"
end
.endc

.end
