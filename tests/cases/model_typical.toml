# ==============================================================================
# model_typical.toml  Test parameter set near the typical corner
# ==============================================================================
# Typed in from the typical block figures of the sign-off run of commit 8729766
# (datasheet, sections 4 and 6) and the oscillator bench figures in the filter's
# sizing notes: bands spaced evenly from 2.840 to 3.399 GHz, Kvco 85.8 MHz/V as a
# straight line, 297 fF on vtune, R1 118 kohm, C1 8.1 pF, pump trim 14 to 28 uA with
# 1.34% mismatch, 289 ps reset pulse and a straight 1.04 ps DTC step. The noise
# entries, the hold switch, the flop and divider timing are assumed values for the
# tests and were not measured.

name = "model_typical"
source = "test set typed from the typical figures of the sign-off run of commit 8729766, noise assumed"
temp_c = 27.0
edge_jitter_s = 0.3e-12
reference_delay_s = 0.0

[oscillator]
vmid = 0.9
band_hz = [2.84000e+09, 2.85803e+09, 2.87606e+09, 2.89410e+09, 2.91213e+09, 2.93016e+09, 2.94819e+09,
           2.96623e+09, 2.98426e+09, 3.00229e+09, 3.02032e+09, 3.03835e+09, 3.05639e+09, 3.07442e+09,
           3.09245e+09, 3.11048e+09, 3.12852e+09, 3.14655e+09, 3.16458e+09, 3.18261e+09, 3.20065e+09,
           3.21868e+09, 3.23671e+09, 3.25474e+09, 3.27277e+09, 3.29081e+09, 3.30884e+09, 3.32687e+09,
           3.34490e+09, 3.36294e+09, 3.38097e+09, 3.39900e+09]
tune_v = [0.55, 0.725, 0.9, 1.075, 1.25]
vtune_farad = 297e-15

[oscillator.tune_hz]
"16" = [3.09849e+09, 3.11350e+09, 3.12852e+09, 3.14353e+09, 3.15855e+09]

[filter]
r1_ohm = 118e3
c1_farad = 8.1e-12
hold_ohm = 2e3

[pump]
up_amps = [14e-6, 16e-6, 18e-6, 20e-6, 22e-6, 24e-6, 26e-6, 28e-6]
down_amps = [14.19e-6, 16.21e-6, 18.24e-6, 20.27e-6, 22.29e-6, 24.32e-6, 26.35e-6, 28.38e-6]
reset_s = 289e-12

[dtc]
codes = [0, 64, 128, 192, 256, 320, 384, 448, 512, 576, 640, 704, 768, 832, 896, 960, 1023]
delay_s = [9.5000e-11, 1.6156e-10, 2.2812e-10, 2.9468e-10, 3.6124e-10, 4.2780e-10, 4.9436e-10, 5.6092e-10,
           6.2748e-10, 6.9404e-10, 7.6060e-10, 8.2716e-10, 8.9372e-10, 9.6028e-10, 1.0268e-09, 1.0934e-09,
           1.1589e-09]

[flop]
offset_s = 0.0
trim_step_s = 1.63e-12
noise_s = 0.5e-12

[divider]
mc_sample_periods = 12.0
delay_s = 100e-12

[noise]
vco_offset_hz = [1e5, 1e6, 1e7]
vco_dbc_hz = [-95.0, -115.0, -135.0]
pump_a2_hz = 1e-23
pump_corner_hz = 1e6
dtc_jitter_s = 0.2e-12
divider_jitter_s = 0.15e-12
output_jitter_s = 0.1e-12
pump_trim = 6                # typed in: the trim the pump noise stands for, the logic's reset trim
