* ==============================================================================
* bbpd.spice  Behavioural bang-bang flop, retimed on the falling edge
* ==============================================================================

.subckt bbpd ck d q o0 o1 o2 o3 o4 o5 vdd vss
asense  [ck d]  [dck dd]  bb_adc
adecide dd   dck    NULL NULL  dsample  NULL  bb_flop
aretime dsample  dck_n  NULL NULL  dq  NULL  bb_flop
aclkn   dck  dck_n  bb_inv
aout    [dq]  [q]  bb_dac
.model bb_adc  adc_bridge(in_low=0.85 in_high=0.95 rise_delay=1p fall_delay=1p)
.model bb_flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model bb_inv  d_inverter(rise_delay=1p fall_delay=1p)
.model bb_dac  dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=40p t_fall=40p)
.ends bbpd
