* ==============================================================================
* vco.spice  Behavioural tank capacitance and negative resistance
* ==============================================================================

* With the coil's 3 nH the tank is 0.8646 pF at 3.125 GHz. Kvco of 72 MHz/V
* and a band step of 18 MHz follow from df/f = -dC/(2C).
.subckt vco outp outn vtune b0 b1 b2 b3 b4 ibias vdd vss
.param cnear=0.8646p cband=0.00996p cvtune=0.0398p vcentre=0.9 bnear=15
ribias  ibias  vss  7k
bcode   code   vss  v = (v(b0,vss)>0.9) + 2*(v(b1,vss)>0.9) + 4*(v(b2,vss)>0.9) + 8*(v(b3,vss)>0.9) + 16*(v(b4,vss)>0.9)
ctank   outp   outn  0.5p
cvar    outp   outn  c = 'cnear - 0.5p + cband*(v(code,vss)-bnear) - cvtune*(v(vtune,vss)-vcentre)'
bgain   outp   outn  i = -1.5m*tanh(v(outp,outn)/0.2)
rcmp    outp   cm    5k
rcmn    outn   cm    5k
rcma    vdd    cm    10k
rcmb    cm     vss   10k
cvt     vtune  vss   0.2p
.ends vco
