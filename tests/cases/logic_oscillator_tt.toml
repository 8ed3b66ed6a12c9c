# Oscillator of the logic bench at tt
corner = "tt"

# Band law: a line through the bands that the model bench's search keeps for N = 12 and 16
# (6 at 572.7 MHz and 34 at 795.2 MHz with vctrl at vcm, standalone model bench run at
# tt of 2026-12-23, schematic), 7.95 MHz per fine code
band_anchor_code = 34
band_anchor_mhz = 795.2
band_step_mhz = 7.95

# Kvco at the 800 MHz lock point (same run)
kvco_mhz_per_v = 175.0
vcm = 0.9

# Intrinsic supply sensitivity and the sense gain that nulls it (vco_supply bench at tt,
# 2026-12-23), and the gain per amplifier at trim 0, 8 and 15 in each range (sense_ac bench)
sensitivity = 1.006
null_gain = 2.05
trim_gain_low = [1.06, 2.18, 3.0]
trim_gain_high = [2.02, 4.0, 5.37]

# Drift at a fixed band and vcm against 27 C (vco_drift bench at tt, 2026-12-23)
drift_cold_pct = -2.85
drift_hot_pct = -3.43

# Sensing average: the supply error read from a discharged C_avg at enable is assumed
# (5 %, which pushes the ring by 4.7 % at trim 8, inside the 2 to 15 % of the design
# review's R4). The time constant with sense_short closed is assumed. The open time
# constant is 1 / (2 pi x 4.57 kHz), the high-pass corner of the sense_ac bench.
sense_initial_pct = 5.0
sense_short_us = 0.2
sense_average_us = 34.8
