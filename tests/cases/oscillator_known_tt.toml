# Fixed oscillator parameters for the model's known-answer tests, from the first cut's tt
# logic bench case; the live cases are the logic_oscillator files
corner = "tt"

# Band law: the band code for 800 MHz (46, with vctrl at 0.984 V) is from the vco_supply
# bench in the datasheet's oscillator table, shifted to vcm with the Kvco below:
# 800 - 193 x (0.984 - 0.9) = 783.8 MHz. The step of 4 MHz per fine code (0.5 % at 800 MHz)
# is the band step of the plan's Control logic section, assumed equal at every code.
band_anchor_code = 46
band_anchor_mhz = 783.8
band_step_mhz = 4.0

# Kvco at the 800 MHz lock point, first cut (design review, R8)
kvco_mhz_per_v = 193.0
vcm = 0.9

# Intrinsic supply sensitivity and the sense gain that nulls it (datasheet, oscillator table,
# vco_supply bench), and the gain per amplifier at trim 0, 8 and 15 with trim_range low
# (datasheet, sensing table, sense_ac bench)
sensitivity = 0.80
null_gain = 1.77
trim_gain_low = [0.67, 2.07, 3.05]

# Gain per amplifier at trim 0, 8 and 15 with trim_range high, derived, not measured: the
# redrawn amplifier doubles its load there, so these are twice the low range's gains on
# every code until its sense_ac figures are available.
trim_gain_high = [1.34, 4.14, 6.10]

# Drift at a fixed band and vcm against 27 C (datasheet, oscillator table, vco_drift bench)
drift_cold_pct = -1.7
drift_hot_pct = -0.2

# Sensing average: the supply error read from a discharged C_avg at enable is assumed
# (5 %, which pushes the ring by 4.7 % at trim 8, inside the 2 to 15 % of the design
# review's R4). The time constant with sense_short closed is assumed. The open time
# constant is 1 / (2 pi x 4.57 kHz), the high-pass corner of the sense_ac bench.
sense_initial_pct = 5.0
sense_short_us = 0.2
sense_average_us = 34.8
