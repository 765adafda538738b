dtc delay at every code
* ==============================================================================
* dtccodes.sp  DTC delay at each of the 1024 codes
* ==============================================================================

.options method=trap
.csparam supply = {vdd}

vdd vdd 0 {vdd}

* ------------------------------------------------------------------------------
* Input edge
* ------------------------------------------------------------------------------

* A kit inverter from a 50 ohm source stands in for the prescaler output stage,
* which is of the same size. As there, in is low for 2 ns before each rising
* edge and high for the rest of the 10 ns reference period. The control section
* writes the source.
vedge  edge  0     pwl(0 0)
redge  edge  drive 50
xedge  drive 0 0 vdd vdd in sky130_fd_sc_hd__inv_2
cw_in  in    0     5f                                 $ wire

* ------------------------------------------------------------------------------
* Code drivers
* ------------------------------------------------------------------------------

* The control section writes these sources from the code list.
vcode0 code0 0 pwl(0 0)
vcode1 code1 0 pwl(0 0)
vcode2 code2 0 pwl(0 0)
vcode3 code3 0 pwl(0 0)
vcode4 code4 0 pwl(0 0)
vcode5 code5 0 pwl(0 0)
vcode6 code6 0 pwl(0 0)
vcode7 code7 0 pwl(0 0)
vcode8 code8 0 pwl(0 0)
vcode9 code9 0 pwl(0 0)

xbuffer0 code0 0 0 vdd vdd c0 sky130_fd_sc_hd__buf_2
xbuffer1 code1 0 0 vdd vdd c1 sky130_fd_sc_hd__buf_2
xbuffer2 code2 0 0 vdd vdd c2 sky130_fd_sc_hd__buf_2
xbuffer3 code3 0 0 vdd vdd c3 sky130_fd_sc_hd__buf_2
xbuffer4 code4 0 0 vdd vdd c4 sky130_fd_sc_hd__buf_2
xbuffer5 code5 0 0 vdd vdd c5 sky130_fd_sc_hd__buf_2
xbuffer6 code6 0 0 vdd vdd c6 sky130_fd_sc_hd__buf_2
xbuffer7 code7 0 0 vdd vdd c7 sky130_fd_sc_hd__buf_2
xbuffer8 code8 0 0 vdd vdd c8 sky130_fd_sc_hd__buf_2
xbuffer9 code9 0 0 vdd vdd c9 sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Device under test and load
* ------------------------------------------------------------------------------

xdut in c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 out vdd 0 dtc

* Only the fb and d pins load the output, so the reference pins are held low
* and the detector outputs are left open. The detector's hold latch never
* evaluates with ck low, so its state is set to keep it off its mid-rail point.
xpfd  0 out up upb dn dnb 0 vdd 0             pfd
xbbpd 0 out q  0 0 0 0 0 0 vdd 0            bbpd
cw_fb out 0 10f                             $ wire
.ic v(xbbpd.decision)=0

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Code list
* ------------------------------------------------------------------------------

* Every code in rising order, one per input edge
let codes = vector(1024)

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

* Edge k rises at (k+1) periods. Its code settles 6 ns ahead of it, 4 ns after
* the previous edge, as the logic updates it on refck.
let half    = supply/2
let period  = 10n
let lead    = 6n
let low     = 2n
let edge    = 40p
let count   = length(codes)
let points  = vector(4*count)
let tstop   = (count + 1)*period

let shape = vector(8*count)
let k = 0
while k < count
  let shape[8*k]   = (k+1)*period - low - edge
  let shape[8*k+1] = 0
  let shape[8*k+2] = (k+1)*period - low
  let shape[8*k+3] = supply
  let shape[8*k+4] = (k+1)*period - edge
  let shape[8*k+5] = supply
  let shape[8*k+6] = (k+1)*period
  let shape[8*k+7] = 0
  let k = k + 1
end
alter vedge pwl = shape

let bit = 0
while bit < 10
  let level = floor(codes/2^bit) - 2*floor(codes/2^(bit+1))
  let k = 0
  while k < count
    let points[4*k]   = (k+1)*period - lead
    let points[4*k+1] = level[k]*supply
    if k > 0
      let points[4*k+1] = level[k-1]*supply
    end
    let points[4*k+2] = (k+1)*period - lead + edge
    let points[4*k+3] = level[k]*supply
    let k = k + 1
  end
  set source = vcode$&bit
  alter $source pwl = points
  let bit = bit + 1
end

* ------------------------------------------------------------------------------
* Transient
* ------------------------------------------------------------------------------

* Between edges the deck is idle, so a 20 ps step bound costs little. The edges
* themselves are resolved by the truncation error control.
save in out
tran 5p $&tstop 0 20p

* ------------------------------------------------------------------------------
* Edge delays
* ------------------------------------------------------------------------------

* A missing or extra edge on out shifts every later pairing by one period, so
* each delay must fall between its input edge and half a period later.
let delay  = vector(count)
let failed = 0
let k = 0
while k < count
  let edge_delay = -1
  let n = k + 1
  meas tran edge_delay trig v(in) val=$&half rise=$&n targ v(out) val=$&half rise=$&n > /dev/null
  let delay[k] = edge_delay*1e12
  if edge_delay <= 0 | edge_delay >= period/2
    let failed = failed + 1
    let delay[k] = -1
  end
  let k = k + 1
end

* ------------------------------------------------------------------------------
* Results
* ------------------------------------------------------------------------------

* One line a code in delays.txt of the run folder, with -1 for an edge that
* failed to measure, and the range as a figure for the log.
echo "code delay_ps" > delays.txt
let k = 0
while k < count
  let value    = codes[k]
  let measured = delay[k]
  echo "$&value $&measured" >> delays.txt
  let k = k + 1
end

if failed > 0
  echo "dtccodes: $&failed edges failed to measure"
else
  let range = delay[count-1] - delay[0]
  echo "range_ps = $&range"
end
.endc

.end
