* ==============================================================================
* prescaler.spice  Behavioural 15/16 prescaler for the loop's fallback runs
* ==============================================================================

* ck carries the prescaler's clock frequency in GHz. A controlled digital
* oscillator turns it into the clock, so its phase is the integral of the
* frequency, and a ripple counter divides it. In hand runs a 2 MHz change
* over 0.6 or 20 ns left the edges within 0.1 ps of that integral
* (tests/test_behavioural.py holds it to 0.5 ps), but under a 100 MHz ramp
* over 100 ns d_osc fell to 0.7 GHz, so the view holds only for the small
* moves of a settling loop.
*
* Divide by 15 clears the count as it reaches 15, so that state lasts only the
* clear delay; divide by 16 lets it wrap. mc is sampled when the count reaches
* 8, 5 ns after the output edge, once the accumulator has answered. As in the
* transistor block, a retiming flop clocked by ck takes the last quarter
* (count 12 and up) and sets the output's rising edge, so the edge sits one
* clock delay after a clock edge in both modes: high for 12 clock periods and
* low for 3 or 4.
.subckt prescaler ck mc out vdd vss
aclock  ck     dck    pre_clock
asense  [mc]   [dmc]  pre_adc
ahigh   one    pre_one
at0     one    dck    NULL  dclear  dq0  dq0_n  pre_toggle
at1     one    dq0_n  NULL  dclear  dq1  dq1_n  pre_toggle
at2     one    dq1_n  NULL  dclear  dq2  dq2_n  pre_toggle
at3     one    dq2_n  NULL  dclear  dq3  dq3_n  pre_toggle
amode   dmc    dq3    NULL  NULL    dsixteen  dfifteen  pre_flop
afull   [dq0 dq1 dq2 dq3 dfifteen]  dclear  pre_and
aquart  [dq2 dq3]  dz  pre_and
aretime dz     dck    NULL  NULL    dr  dr_n  pre_flop
aout    [dr_n] [out_raw]  pre_dac
* a kit buffer gives the DTC a real edge and driver, as a logic output has
xout    out_raw  vss  vss  vdd  vdd  out  sky130_fd_sc_hd__buf_2
.model pre_clock  d_osc(cntl_array=[0.5 2.5] freq_array=[0.5e9 2.5e9] duty_cycle=0.5 init_phase=0
+                        rise_delay=1p fall_delay=1p)
.model pre_adc    adc_bridge(in_low={fb_vdd/2} in_high={fb_vdd/2} rise_delay=1p fall_delay=1p)
.model pre_one    d_pullup
.model pre_toggle d_tff(clk_delay=5p set_delay=5p reset_delay=5p rise_delay=1p fall_delay=1p)
.model pre_flop   d_dff(clk_delay=5p set_delay=5p reset_delay=5p rise_delay=1p fall_delay=1p)
.model pre_and    d_and(rise_delay=5p fall_delay=5p)
.model pre_dac    dac_bridge(out_low=0 out_high={fb_vdd} out_undef={fb_vdd/2} t_rise=40p t_fall=40p)
.ends prescaler
