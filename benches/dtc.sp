dtc segment weights and 64-code linearity
* ==============================================================================
* dtc.sp  DTC delay, segment weights and linearity
* ==============================================================================

.options method=trap
.csparam supply = {vdd}

vdd vdd 0 {vdd}
vmdtc vdd vdddtc 0                                              $ DTC current alone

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

xdut in c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 out vdddtc 0 dtc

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

* One code per input edge. The bit weights 1 to 16 come first, then the 64
* linearity codes in rising order: 0, the pairs 64k+31 64k+32 inside every
* segment, the pairs 64k-1 64k across every segment boundary, and 1023.
* For a gain run, list a few codes and set linearity to 0, so each edge prints
* its own delay (delay800_ps for code 800).
compose codes values 1 2 4 8 16 0 31 32 63 64 95 96 127 128 159 160 191 192
+ 223 224 255 256 287 288 319 320 351 352 383 384 415 416 447 448 479 480
+ 511 512 543 544 575 576 607 608 639 640 671 672 703 704 735 736 767 768
+ 799 800 831 832 863 864 895 896 927 928 959 960 991 992 1023
let linearity = 1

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
save in out vmdtc#branch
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
  if edge_delay <= 0 | edge_delay >= period/2
    let failed = failed + 1
  end
  let delay[k] = edge_delay*1e12
  let k = k + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

set suffix = "_ps"
if failed > 0
  echo "dtc: $&failed edges failed to measure"
end

* supply power over every edge of the run, one edge each 10 ns as in the loop
if failed = 0
  let from = period
  meas tran idtc avg i(vmdtc) from=$&from to=$&tstop
  let power_uw = 1e6*idtc*supply
  echo "power_uw = $&power_uw"
end

if failed = 0 & linearity = 0
  let k = 0
  while k < count
    let value    = codes[k]
    let measured = delay[k]
    echo "delay$&value$suffix = $&measured"
    let k = k + 1
  end
end

if failed = 0 & linearity = 1
  * range, step and offset
  let delay0 = delay[5]
  let range  = delay[count-1] - delay0
  let lsb    = range/1023
  echo "range_ps = $&range"
  echo "lsb_ps = $&lsb"
  echo "delay0_ps = $&delay0"

  * binary bits
  let k = 0
  while k < 5
    let weight = delay[k] - delay0
    echo "bit$&k$suffix = $&weight"
    let k = k + 1
  end
  let weight = delay[7] - delay0
  echo "bit5_ps = $&weight"

  * unary segments
  let segment = 1
  while segment < 16
    let weight = delay[4*segment+5] - delay[4*segment+1]
    echo "segment$&segment$suffix = $&weight"
    let segment = segment + 1
  end

  * endpoint INL and DNL of the adjacent pairs
  let inl = 0
  let dnl = 0
  let k = 6
  while k < count
    let error = abs(delay[k] - delay0 - codes[k]*lsb)
    if error > inl
      let inl = error
    end
    if codes[k] - codes[k-1] = 1
      let error = abs(delay[k] - delay[k-1] - lsb)
      if error > dnl
        let dnl = error
      end
    end
    let k = k + 1
  end
  echo "inl_ps = $&inl"
  echo "dnl_ps = $&dnl"
end
.endc

.end
