DRAM PHY clock PLL datasheet
============================

The PLL multiplies a 50 MHz reference by N = 12 to 16 and gives eight phases, 45° apart, from 600 to 800 MHz. It runs from 1.8 V ± 5 % over −40 to 125 °C on SKY130. Every figure on this page comes from the schematic, with junction areas on every device and estimated wire loads between blocks. No block is drawn yet. Each figure names the bench and corner that made it, and a figure from a block bench is a single run at that corner.

Ports of the analog core
------------------------

The analog core is ``pll_core``. Its control inputs come from the control logic, which is not built yet, so every bench drives them as static 1.8 V levels.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ref_clk
     - input
     - 50 MHz reference, 1.8 V CMOS
   * - enable
     - input
     - Enables bias, oscillator, band bank and pump
   * - hold
     - input
     - Closes the gate from vctrl to vcm
   * - trim_step
     - input
     - Drops vddr by about 4 % for the gain trim
   * - sense_short, sense_hold
     - input
     - Join vn_avg to vn, and hold C_avg
   * - band6 to band0
     - input
     - Band code, band6 the 16-unit leg
   * - trim3 to trim0
     - input
     - Sense amplifier gain code
   * - cp4 to cp0
     - input
     - Pump current in units of 1.25 µA (N for the nominal loop)
   * - n4 to n0
     - input
     - Division ratio N, 12 to 16
   * - clk0 to clk7
     - output
     - Phase k × 45°, each loaded by 100 fF
   * - div_clk
     - output
     - Feedback clock, 50 MHz in lock
   * - vctrl_high, vctrl_low
     - output
     - vctrl above 2 vdd/3 or below vdd/3, sampled on ref_clk
   * - vdd, vss
     - supply
     - 1.8 V ± 5 %

Closed loop
-----------

The loop bench searches band[6:2] with band[1:0] = 10, trims the preset vctrl until the free-running oscillator is within 0.05 % of 800 MHz, starts the pump with the reference 2 ns ahead of the feedback clock and runs the whole transistor loop for 2.5 µs with every phase buffer loaded by 100 fF. The figures below are from the ``signoff run`` of 2026-12-22 at commit 54c3ef0 (loop bench, schematic), before the search runs were shortened from 40 to 30 ns and the probe from 160 to 100 ns. The model columns come from the phase-domain model with the Kvco, pump currents, filter values and detector reset that the same bench measured.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Band code, preset vctrl
     - 46, 1.0245 V
     - 90, 0.8624 V
     - 26, 1.0104 V
   * - Kvco at the preset (search)
     - 193.5 MHz/V
     - 93.6 MHz/V
     - 267.9 MHz/V
   * - Pump up / down at the preset
     - 20.00 / 20.13 µA
     - 16.51 / 16.57 µA
     - not printed
   * - Filter R, C1, C2 (fitted to an .ac run)
     - 40.04 kΩ, 30.05 pF, 1.504 pF
     - 45.99 kΩ, 33.72 pF, 1.688 pF
     - 34.03 kΩ, 26.58 pF, 1.329 pF
   * - Model bandwidth and peaking
     - 2.16 MHz, 0.83 dB
     - 1.00 MHz, 1.06 dB
     - not printed
   * - Lock error over the last 20 reference cycles (limit 100 ps)
     - 438 ps
     - 169 ps
     - not finished
   * - Count error (limit 0)
     - 0
     - 0
     - not finished
   * - Power from vdd (limit 14 mW at tt)
     - 6.71 mW
     - 6.51 mW
     - not finished
   * - Phase-step response against the model (limit 20 %)
     - 67.7 %
     - 49.6 %
     - not finished
   * - CPU of the 2.5 µs loop run
     - 3,352 s
     - 2,960 s
     - over 100 min

At ff the bench did not finish within its 110-minute limit in that run, which shared the machine with five other simulations, so its loop figures are missing. The limit is now 115 minutes.

The lock error is not met. The transistor loop settles far more slowly than the model and, at tt, keeps an offset of about 400 ps after 2.5 µs (``doc/plots/lock_tt.png``).

Blocks
------

Oscillator (vco block benches, tt / ss / ff):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Bench
   * - Band code for 800 MHz
     - 46
     - 66
     - 38
     - vco_supply
   * - vctrl for 800 MHz
     - 0.984 V
     - 0.964 V
     - 0.901 V
     - vco_supply
   * - Kvco at 800 MHz (target 130 to 210 MHz/V)
     - 184
     - 88
     - 269
     - vco_supply
   * - Intrinsic supply sensitivity
     - 0.80 %/%
     - 0.84 %/%
     - 0.91 %/%
     - vco_supply
   * - Sense gain A that nulls it
     - 1.77
     - 3.54
     - 1.41
     - vco_supply
   * - Coverage, all bands, vctrl 0.5 to 1.3 V
     - 406 to 1164 MHz
     - 360 to 964 MHz
     - 481 to 1358 MHz
     - vco_bands
   * - Smallest overlap of bands touching 600 to 800 MHz
     - 11.0 %
     - 5.3 %
     - 19.1 %
     - vco_bands
   * - Drift at fixed band and vcm, −40 / 125 °C
     - −1.7 / −0.2 %
     - −1.9 / −1.1 %
     - −2.8 / +0.4 %
     - vco_drift
   * - Header drop, and the trim step
     - 36 mV, 75 mV
     - 41 mV, 85 mV
     - 34 mV, 70 mV
     - vco_supply
   * - Worst phase spacing error, no mismatch
     - 0.37°
     - 0.29°
     - 0.46°
     - vco_supply

The tuning curves at tt are in ``doc/plots/tuning_tt.png``.

Sensing block and amplifiers (sense block benches):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Bench
   * - Gain per amplifier at trim 0 / 8 / 15
     - 0.67 / 2.07 / 3.05
     - 0.61 / 1.89 / 2.77
     - 0.68 / 2.03 / 2.98
     - sense_ac
   * - High-pass corner, vddr to vd − vf
     - 4.57 kHz
     - 3.55 kHz
     - 6.06 kHz
     - sense_ac
   * - Noise referred to vddr at trim 15, 5 MHz floor / 200 kHz
     - 7.5 / 9.4 nV/√Hz
     - 9.8 / 11.6 nV/√Hz
     - 5.9 / 8.1 nV/√Hz
     - sense_noise
   * - Held vn_avg droop over 200 µs at 125 °C
     - −0.086 mV
     - −0.072 mV
     - −0.114 mV
     - sense_hold
   * - Power at trim 0 / 15
     - 0.67 / 0.87 mW
     - 0.58 / 0.78 mW
     - 0.78 / 1.0 mW
     - sense_ac

The noise is an estimate from .noise with the poly resistors' thermal noise added by a separate injection, since the kit's poly resistors are silent in .noise.

Bias (bias block benches):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Bench
   * - icp and ivr_band (V/R)
     - 10.00 µA
     - 8.24 µA
     - 12.39 µA
     - bias_static
   * - Constant-gm outputs
     - 9.98 µA
     - 11.03 µA
     - 9.97 µA
     - bias_static
   * - icp × R of the filter's resistor type, as a share of vdd
     - 0.2221
     - 0.2213
     - 0.2228
     - bias_static
   * - Settling to 1 % after enable
     - 0.81 µs
     - 0.84 µs
     - 0.70 µs
     - bias_enable
   * - Power
     - 0.204 mW
     - 0.193 mW
     - 0.235 mW
     - bias_static

Detector, pump, filter and monitor (block benches):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Bench
   * - Filter R, C1, C2
     - 40.05 kΩ, 30.05 pF, 1.50 pF
     - 46.0 kΩ, 33.7 pF, 1.69 pF
     - 34.0 kΩ, 26.6 pF, 1.33 pF
     - filter_ac
   * - Pump up / down at 0.9 V, code 16
     - 20.01 / 20.11 µA
     - 20.03 / 20.12 µA
     - 20.02 / 20.13 µA
     - cp_current
   * - Up/down mismatch, codes 12 to 16, 0.5 V to vdd − 0.5 V
     - −1.33 to +0.42 %
     - −1.06 to +0.37 %
     - −1.87 to +0.49 %
     - cp_current
   * - Detector reset overlap
     - 413 ps
     - 560 ps
     - 325 ps
     - pfd_charge
   * - Detector and pump gain at ±1 ns
     - 20.0 fC/ns
     - 20.3 fC/ns
     - 19.9 fC/ns
     - pfd_charge
   * - Static phase offset
     - −39 ps
     - −9 ps
     - −20 ps
     - pfd_charge
   * - Monitor comparator offset, high / low
     - −1.1 / −1.9 mV
     - −0.9 / −2.0 mV
     - −1.3 / −1.9 mV
     - monitor_threshold

Divider and phase buffer (block benches):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Bench
   * - Every N from 12 to 16 counts right at
     - 1.3 GHz
     - 1.1 GHz and 400 MHz
     - 1.6 GHz
     - div_count
   * - Divider power at 800 MHz, N = 16
     - 122 µW
     - 116 µW
     - 132 µW
     - div_timing
   * - Delay clk_in to div_clk, rising
     - 188 ps
     - 256 ps
     - 149 ps
     - div_timing
   * - Phase buffer edges into 100 fF, rise / fall
     - 69 / 62 ps
     - 90 / 86 ps
     - 58 / 49 ps
     - buffer_load
   * - Phase buffer power at 800 MHz
     - 535 µW
     - 528 µW
     - 547 µW
     - buffer_load

Open items
----------

Rows of the specification that are not built or not met, and block targets that miss, are listed in ``signoff/pending`` with their reasons. CI prints that list on every run.
