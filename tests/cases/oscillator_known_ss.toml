# Fixed oscillator parameters for the model's known-answer tests, from the first cut's ss
# logic bench case; the live cases are the logic_oscillator files
corner = "ss"

# Band law: the band code for 800 MHz (66, with vctrl at 0.964 V) is from the vco_supply
# bench in the datasheet's oscillator table, shifted to vcm with the Kvco below:
# 800 - 94 x (0.964 - 0.9) = 794.0 MHz. The step of 4 MHz per fine code (0.5 % at 800 MHz)
# is the band step of the plan's Control logic section, assumed equal at every code.
band_anchor_code = 66
band_anchor_mhz = 794.0
band_step_mhz = 4.0

# Kvco at the 800 MHz lock point, first cut (design review, R8)
kvco_mhz_per_v = 94.0
vcm = 0.9

# Intrinsic supply sensitivity and the sense gain that nulls it (datasheet, oscillator table,
# vco_supply bench; the design review's R9 quotes the same 3.54), and the gain per amplifier
# at trim 0, 8 and 15 with trim_range low (datasheet, sensing table, sense_ac bench). The null
# lies above the low range's top code, where the first cut's trim ended saturated. It lies at
# code 7.25 of the high range, which the band search picks at this corner, so the trim must
# now end inside it.
sensitivity = 0.84
null_gain = 3.54
trim_gain_low = [0.61, 1.89, 2.77]

# Gain per amplifier at trim 0, 8 and 15 with trim_range high, derived, not measured: the
# redrawn amplifier doubles its load there, so these are twice the low range's gains on
# every code until its sense_ac figures are available.
trim_gain_high = [1.22, 3.78, 5.54]

# Drift at a fixed band and vcm against 27 C (datasheet, oscillator table, vco_drift bench)
drift_cold_pct = -1.9
drift_hot_pct = -1.1

# Sensing average: the initial error and the closed time constant are assumed as at tt.
# The open time constant is 1 / (2 pi x 3.55 kHz) from the sense_ac bench.
sense_initial_pct = 5.0
sense_short_us = 0.2
sense_average_us = 44.8
