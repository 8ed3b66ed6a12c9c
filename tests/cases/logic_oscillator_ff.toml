# Oscillator of the logic bench at ff
corner = "ff"

# Band law: the band code for 800 MHz (38, with vctrl at 0.901 V) is from the vco_supply
# bench in the datasheet's oscillator table, shifted to vcm with the Kvco below:
# 800 - 268 x (0.901 - 0.9) = 799.7 MHz. The step of 4 MHz per fine code (0.5 % at 800 MHz)
# is the band step of the plan's Control logic section, assumed equal at every code.
band_anchor_code = 38
band_anchor_mhz = 799.7
band_step_mhz = 4.0

# Kvco at the 800 MHz lock point, first cut (design review, R8)
kvco_mhz_per_v = 268.0
vcm = 0.9

# Intrinsic supply sensitivity and the sense gain that nulls it (datasheet, oscillator table,
# vco_supply bench), and the gain per amplifier at trim 0, 8 and 15 with trim_range low
# (datasheet, sensing table, sense_ac bench)
sensitivity = 0.91
null_gain = 1.41
trim_gain_low = [0.68, 2.03, 2.98]

# Gain per amplifier at trim 0, 8 and 15 with trim_range high, derived, not measured: the
# redrawn amplifier doubles its load there, so these are twice the low range's gains on
# every code until its sense_ac figures are available.
trim_gain_high = [1.36, 4.06, 5.96]

# Drift at a fixed band and vcm against 27 C (datasheet, oscillator table, vco_drift bench)
drift_cold_pct = -2.8
drift_hot_pct = 0.4

# Sensing average: the initial error and the closed time constant are assumed as at tt.
# The open time constant is 1 / (2 pi x 6.06 kHz) from the sense_ac bench.
sense_initial_pct = 5.0
sense_short_us = 0.2
sense_average_us = 26.3
