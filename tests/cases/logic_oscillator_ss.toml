# Oscillator of the logic bench at ss
corner = "ss"

# Band law: a line through the bands that the model bench's search keeps for N = 12 and 16
# (18 at 584.7 MHz and 66 at 794.9 MHz with vctrl at vcm, standalone model bench run at
# ss of 2026-12-23, schematic), 4.38 MHz per fine code
band_anchor_code = 66
band_anchor_mhz = 794.9
band_step_mhz = 4.38

# Kvco at the 800 MHz lock point (same run)
kvco_mhz_per_v = 99.2
vcm = 0.855

# Intrinsic supply sensitivity and the sense gain that nulls it (vco_supply bench at ss,
# 2026-12-23), and the gain per amplifier at trim 0, 8 and 15 in each range (sense_ac bench)
sensitivity = 0.886
null_gain = 3.15
trim_gain_low = [0.97, 2.0, 2.73]
trim_gain_high = [1.83, 3.66, 4.88]

# Drift at a fixed band and vcm against 27 C (vco_drift bench at ss, 2026-12-23)
drift_cold_pct = -1.32
drift_hot_pct = -4.12

# Sensing average: the initial error and the closed time constant are assumed as at tt.
# The open time constant is 1 / (2 pi x 3.55 kHz) from the sense_ac bench.
sense_initial_pct = 5.0
sense_short_us = 0.2
sense_average_us = 44.8
