* ==============================================================================
* iqdiv.spice  Behavioural divide-by-2 with quadrature outputs
* ==============================================================================

.subckt iqdiv inp inn ck0 ck90 ck180 ck270 ckpre ibias vdd vss
ribias  ibias  vss  7k
asense  [inp]  [dclk]  iq_adc
aiflop  di_n  dclk   NULL NULL  di   di_n  iq_flop
aqflop  di    dclkn  NULL NULL  dq   dq_n  iq_flop
aclkn   dclk  dclkn  iq_inv
aout    [di dq di_n dq_n di]  [ck0 ck90 ck180 ck270 ckpre]  iq_dac
.model iq_adc  adc_bridge(in_low=0.85 in_high=0.95 rise_delay=1p fall_delay=1p)
.model iq_flop d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p)
.model iq_inv  d_inverter(rise_delay=1p fall_delay=1p)
.model iq_dac  dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=30p t_fall=30p)
.ends iqdiv
