# Cases of the logic bench

# Filter R and C1 at tt (datasheet, filter_ac bench) and the detector's static phase offset
# at tt (datasheet, pfd_charge bench) serve at every corner. gate_share is assumed: the share
# of C1's pull through R that still reaches vctrl through the closed hold gate.
# kvco_constant is the reset value of the Kvco register (131 x 16). bank_filter_tau is the
# band bank's gate filter as built, at its slowest corner or crossing (22.35 us at ff with high
# resistors and capacitors, bank_gate bench), and delays a band step in lock.
[loop]
resistance = 40.05e3
c1 = 30.05e-12
phase_offset = -39e-12
gate_share = 0.05
kvco_constant = 2096
bank_filter_tau = 22.4e-6

# Lock from reset at both ends of N
[[case]]
name = "lock_tt_n12"
kind = "lock"
corner = "tt"
n = 12

[[case]]
name = "lock_tt_n16"
kind = "lock"
corner = "tt"
n = 16

[[case]]
name = "lock_ss_n12"
kind = "lock"
corner = "ss"
n = 12

[[case]]
name = "lock_ss_n16"
kind = "lock"
corner = "ss"
n = 16

[[case]]
name = "lock_ff_n12"
kind = "lock"
corner = "ff"
n = 12

[[case]]
name = "lock_ff_n16"
kind = "lock"
corner = "ff"
n = 16

# Trim range of the slowest and fastest parts of the model, ss at -40 C and ff at 125 C, at
# both ends of N. The ss ring needs 3.15 of gain, beyond the low range's 2.73 less 10 %, and the
# ff ring 1.81, under the high range's bottom (2.02), so each suits one range only. The null
# gains are the 27 C figures, since the model has no temperature term for them.
[[case]]
name = "range_slow_n12"
kind = "range"
corner = "ss"
n = 12
temperature = -40.0

[[case]]
name = "range_slow_n16"
kind = "range"
corner = "ss"
n = 16
temperature = -40.0

[[case]]
name = "range_fast_n12"
kind = "range"
corner = "ff"
n = 12
temperature = 125.0

[[case]]
name = "range_fast_n16"
kind = "range"
corner = "ff"
n = 16
temperature = 125.0

# A null of 2.5 lies inside both ranges. The tt ring searches band 34 at N = 16 and takes the
# low range; scaled 12 % slower it searches band 46, at the threshold of coarse band 11, and
# takes the high range. Both must trim next to the null.
[[case]]
name = "range_overlap_low"
kind = "range"
corner = "tt"
n = 16
null_gain = 2.5
trim_range = "low"

[[case]]
name = "range_overlap_high"
kind = "range"
corner = "tt"
n = 16
null_gain = 2.5
scale = 0.88
trim_range = "high"

# A null gain of 2.2, the least that the high range's thresholds allow a part, lies at code 0.73
# of the tt high range. The tt ring scaled 12 % slower searches bands 18 and 46 at N = 12 and 16
# and takes the high range, and the whole sequence must lock within 250 us.
[[case]]
name = "lock_null_below_code_1_n12"
kind = "lock"
corner = "tt"
n = 12
null_gain = 2.2
scale = 0.88
trim_range = "high"

[[case]]
name = "lock_null_below_code_1_n16"
kind = "lock"
corner = "tt"
n = 16
null_gain = 2.2
scale = 0.88
trim_range = "high"

# Gain trim with f_div / f_ref off by a band step or less (design review, R2); residual is
# the supply sensitivity left at trim code 8, in %/%
[[case]]
name = "trim_ratio_minus_1_64_residual_0"
kind = "trim"
corner = "tt"
ratio = 0.984375
residual = 0.0

[[case]]
name = "trim_ratio_minus_1_64_residual_plus"
kind = "trim"
corner = "tt"
ratio = 0.984375
residual = 0.15

[[case]]
name = "trim_ratio_minus_1_64_residual_minus"
kind = "trim"
corner = "tt"
ratio = 0.984375
residual = -0.15

[[case]]
name = "trim_ratio_plus_1_128_residual_0"
kind = "trim"
corner = "tt"
ratio = 1.0078125
residual = 0.0

[[case]]
name = "trim_ratio_plus_1_128_residual_plus"
kind = "trim"
corner = "tt"
ratio = 1.0078125
residual = 0.15

[[case]]
name = "trim_ratio_plus_1_128_residual_minus"
kind = "trim"
corner = "tt"
ratio = 1.0078125
residual = -0.15

[[case]]
name = "trim_ratio_minus_1p41_residual_0"
kind = "trim"
corner = "tt"
ratio = 0.9859
residual = 0.0

[[case]]
name = "trim_ratio_minus_1p41_residual_plus"
kind = "trim"
corner = "tt"
ratio = 0.9859
residual = 0.15

[[case]]
name = "trim_ratio_minus_1p41_residual_minus"
kind = "trim"
corner = "tt"
ratio = 0.9859
residual = -0.15

[[case]]
name = "trim_ratio_plus_1p71_residual_0"
kind = "trim"
corner = "tt"
ratio = 1.0171
residual = 0.0

[[case]]
name = "trim_ratio_plus_1p71_residual_plus"
kind = "trim"
corner = "tt"
ratio = 1.0171
residual = 0.15

[[case]]
name = "trim_ratio_plus_1p71_residual_minus"
kind = "trim"
corner = "tt"
ratio = 1.0171
residual = -0.15

# Window edges at their worst phases. Every bit starts with a divided edge 0.05 of a
# reference cycle after a rising edge of ref_clk. At code 8 each off window then slips by
# 0.9 of a cycle and the on window by 0.1, so that the four edges fall on alternate sides of
# the sampling edges. With one sample a cycle (the first cut) the count read 2.7 over its
# exact value of -1.7, against the sign of the residual (+0.0415 %/% at code 8). The logic
# now samples the count on both edges of ref_clk, and the same phases give 1.2 of its 1.5.
[[case]]
name = "trim_worst_phase"
kind = "trim"
corner = "tt"
ratio = 0.9990738
residual = 0.041465
worst_phase = 0.05

# The same at the worst phases of sampling on both edges of ref_clk. Every bit starts 0.01 of
# a cycle after a rising edge; at code 8 the off windows last 512.48 reference cycles and the
# on window 1,024.02, so that the count reads 1.44 over its exact value of -0.94 and the top
# bit's decision goes against the residual (+0.0229 %/% at code 8).
[[case]]
name = "trim_worst_phase_both_edges"
kind = "trim"
corner = "tt"
ratio = 0.9995219
residual = 0.022938
worst_phase = 0.01

# A loop that stops following leaves 0.4 % of frequency error after lock (design review, R3)
[[case]]
name = "lock_loss_residual_0p4"
kind = "slip"
corner = "tt"
n = 16
frequency_error = -0.004

# Lock at -40 C and ramp to 125 C. The drift is the design review's R3 failing case (+12 %
# over the ramp), far above the first cut's own, so that band tracking has to act. At tt the
# control window takes most of it, so two steps suffice even at this ramp's 412 C/ms.
[[case]]
name = "temperature_ramp_tracking"
kind = "ramp"
corner = "tt"
n = 16
cold = -40.0
hot = 125.0
ramp_us = 400.0
drift_cold_pct = -5.0
drift_hot_pct = 7.0

# The same drift at ss, to 125 C and back. The ss ring has the smallest band step (0.55 % at
# 800 MHz) and window, so tracking needs the most steps there and the holdoff paces them most
# tightly. One step a holdoff follows at most about 64 C/ms of this drift, and the ramp runs at
# 55 C/ms.
[[case]]
name = "temperature_ramp_tracking_ss"
kind = "ramp"
corner = "ss"
n = 16
cold = -40.0
hot = 125.0
ramp_us = 3000.0
back = true
drift_cold_pct = -5.0
drift_hot_pct = 7.0

# C_avg discharged at enable with the target within 1 % of the top bit's boundary
# (design review, R4)
[[case]]
name = "c_avg_boundary_above"
kind = "c_avg"
corner = "tt"
n = 16
boundary_offset = 0.01

[[case]]
name = "c_avg_boundary_below"
kind = "c_avg"
corner = "tt"
n = 16
boundary_offset = -0.01

# No band reaches the reference. At 0.4 of its speed the tt ring's top band stays under
# 800 MHz even with vctrl held at vcm + 0.3 V.
[[case]]
name = "no_band_in_range"
kind = "no_band"
corner = "tt"
n = 16
scale = 0.4

# Trim nulls beyond either end of the code range
[[case]]
name = "trim_end_high"
kind = "trim_end"
corner = "tt"
null_factor = 1.5

[[case]]
name = "trim_end_low"
kind = "trim_end"
corner = "tt"
null_factor = 0.6

# Nulls near and below code 0, where code 0 is never counted and its count is taken from the
# counts at codes 1 and 2. null_code is the null's place among the codes; trim and saturated are
# the results due. The ss ring's band for 800 MHz (66) takes the high range at N = 16, the tt
# ring's (34) the low range.
[[case]]
name = "trim_bottom_high_0p15"
kind = "trim_bottom"
corner = "ss"
trim_range = "high"
null_code = 0.15
trim = 0

[[case]]
name = "trim_bottom_high_0p85"
kind = "trim_bottom"
corner = "ss"
trim_range = "high"
null_code = 0.85
trim = 1
saturated = false

[[case]]
name = "trim_bottom_low_0p85"
kind = "trim_bottom"
corner = "tt"
trim_range = "low"
null_code = 0.85
trim = 1
saturated = false

[[case]]
name = "trim_bottom_high_minus_1"
kind = "trim_bottom"
corner = "ss"
trim_range = "high"
null_code = -1.0
trim = 0
saturated = true

# Null beyond the top of the high range. The ss ring's band for 800 MHz (66) takes the high
# range at N = 16.
[[case]]
name = "trim_end_high_range"
kind = "trim_end"
corner = "ss"
null_factor = 1.5
trim_range = "high"

# Tracking runs into an end of band[6:0]; the drift is imposed by the bench after lock. Each
# drift runs a little faster than one band step a holdoff. At the window's edge a step of the
# scaled rings takes 0.5 % of drift at the top and up to 1.85 % at the bottom, against 1.90 %
# over 112 us. limit_us covers the drift across the window (346 and 543 us), one holdoff for
# each step to the end of band[6:0] and for the limit, and one holdoff to spare.
[[case]]
name = "track_limit_top"
kind = "track_end"
corner = "tt"
n = 16
end = "top"
drift_pct_per_us = -0.017
limit_us = 750.0

[[case]]
name = "track_limit_bottom"
kind = "track_end"
corner = "tt"
n = 12
end = "bottom"
drift_pct_per_us = 0.017
limit_us = 1075.0

# Kvco at both ends of the range in the plan's Blocks section (90 to 300 MHz/V), and below it
[[case]]
name = "kvco_low_end"
kind = "kvco"
corner = "ss"
n = 16
kvco = 90.0

[[case]]
name = "kvco_high_end"
kind = "kvco"
corner = "ff"
n = 12
kvco = 300.0

[[case]]
name = "kvco_outside"
kind = "kvco"
corner = "ss"
n = 16
kvco = 75.0

# Kvco counts off by two (design review, R17)
[[case]]
name = "kvco_count_plus_2"
kind = "kvco"
corner = "tt"
n = 16
count_offset = 2

[[case]]
name = "kvco_count_minus_2"
kind = "kvco"
corner = "ss"
n = 16
count_offset = -2

# N written from 12 to 16 in lock (second review, case 1)
[[case]]
name = "relock_n12_to_n16"
kind = "relock"
corner = "tt"
n = 12
new_n = 16

# Tracking paced by the holdoff alone, before and after a relock. The drift (1.51 % over 112 us)
# outruns one band step a holdoff at both N (0.88 % at N = 16 and 1.21 % at N = 12), so each
# step must come exactly one holdoff and the qualifying run after the step or lock before it.
# The push takes vctrl past the window's edge within the first holdoff after each lock.
[[case]]
name = "track_pacing_relock"
kind = "relock"
corner = "tt"
n = 16
new_n = 12
push_pct_per_us = -0.1
drift_pct_per_us = -0.0135
steps = 3

# trim_range written with the trim override on a tt part, whose band takes the low range
[[case]]
name = "range_override"
kind = "range_override"
corner = "tt"
n = 16
trim = 3
trim_range = "high"

[[case]]
name = "registers"
kind = "registers"
corner = "tt"

[[case]]
name = "reset_in_every_step"
kind = "reset_steps"
corner = "tt"
n = 16
