# Oscillator of the logic bench at ff
corner = "ff"

# Band law: a line through the bands that the model bench's search keeps for N = 12 and 16
# (2 at 626.2 MHz and 18 at 774.4 MHz with vctrl at vcm, standalone model bench run at
# ff of 2026-12-23, schematic), 9.26 MHz per fine code
band_anchor_code = 18
band_anchor_mhz = 774.4
band_step_mhz = 9.26

# Kvco at the 800 MHz lock point (same run)
kvco_mhz_per_v = 242.4
vcm = 0.945

# Intrinsic supply sensitivity and the sense gain that nulls it (vco_supply bench at ff,
# 2026-12-23), and the gain per amplifier at trim 0, 8 and 15 in each range (sense_ac bench)
sensitivity = 1.204
null_gain = 1.81
trim_gain_low = [1.07, 2.14, 2.93]
trim_gain_high = [2.02, 3.91, 5.21]

# Drift at a fixed band and vcm against 27 C (vco_drift bench at ff, 2026-12-23)
drift_cold_pct = -2.98
drift_hot_pct = -1.5

# Sensing average: the initial error and the closed time constant are assumed as at tt.
# The open time constant is 1 / (2 pi x 6.06 kHz) from the sense_ac bench.
sense_initial_pct = 5.0
sense_short_us = 0.2
sense_average_us = 26.3
