* ==============================================================================
* prescaler.spice  Behavioural 15/16 ripple counter
* ==============================================================================

* Divide by 15 clears the count as it reaches 15, so that state lasts only the
* clear delay.
.subckt prescaler ck mc out vdd vss
asense  [ck mc]  [dck dmc]  pre_adc
ahigh   one  pre_one
at0     one  dck    NULL  dclear  dq0  dq0_n  pre_toggle
at1     one  dq0_n  NULL  dclear  dq1  dq1_n  pre_toggle
at2     one  dq1_n  NULL  dclear  dq2  dq2_n  pre_toggle
at3     one  dq2_n  NULL  dclear  dq3  dq3_n  pre_toggle
amode   dmc  dq3    NULL  NULL    dsixteen  dfifteen  pre_flop
afull   [dq0 dq1 dq2 dq3 dfifteen]  dclear  pre_and
aout    [dq3_n]  [out]  pre_dac
.model pre_adc    adc_bridge(in_low=0.85 in_high=0.95 rise_delay=1p fall_delay=1p)
.model pre_one    d_pullup
.model pre_toggle d_tff(clk_delay=5p set_delay=5p reset_delay=5p rise_delay=1p fall_delay=1p)
.model pre_flop   d_dff(clk_delay=5p set_delay=5p reset_delay=5p rise_delay=1p fall_delay=1p)
.model pre_and    d_and(rise_delay=5p fall_delay=5p)
.model pre_dac    dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=40p t_fall=40p)
.ends prescaler
