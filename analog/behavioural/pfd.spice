* ==============================================================================
* pfd.spice  Behavioural phase-frequency detector
* ==============================================================================

.subckt pfd ref fb up upb dn dnb vdd vss
asense  [ref fb]  [dref dfb]  pfd_in
ahigh   one  pfd_one
aup     one dref NULL dclr dup NULL   pfd_flop
adn     one dfb  NULL dclr ddn NULL   pfd_flop
aboth   [dup ddn]  dboth  pfd_and
aclear  dboth  dclr  pfd_delay
aout    [dup ddn]  [up dn]  pfd_out
aoutb   [dup ddn]  [upb_n dnb_n]  pfd_out
binvu   upb  vss  v = v(vdd,vss) - v(upb_n,vss)
binvd   dnb  vss  v = v(vdd,vss) - v(dnb_n,vss)

.model pfd_in    adc_bridge(in_low=0.85 in_high=0.95 rise_delay=1p fall_delay=1p)
.model pfd_one   d_pullup
.model pfd_flop  d_dff(clk_delay=80p set_delay=80p reset_delay=80p rise_delay=1p fall_delay=1p)
.model pfd_and   d_and(rise_delay=60p fall_delay=60p)
.model pfd_delay d_buffer(rise_delay=250p fall_delay=50p)
.model pfd_out   dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=40p t_fall=40p)
.ends pfd
