DRAM PHY clock PLL datasheet
============================

The PLL multiplies a 50 MHz reference by N = 12 to 16 and gives eight phases, 45° apart, from 600 to 800 MHz. It runs from 1.8 V ± 5 % over −40 to 125 °C on SKY130. Every figure on this page comes from the schematic, with junction areas on every device and estimated wire loads between blocks, or from the RTL of the control logic. No block is drawn yet. Each figure names the bench and corner that made it, and a figure from a block bench is a single run at that corner.

Ports of the analog core
------------------------

The analog core is ``pll_core``. Its control inputs come from the control logic, but the analog benches drive them as static 1.8 V levels, since no bench yet runs the logic with the transistor core.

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
     - Holds vctrl and the filter's C1 node at the level that hold_sel selects, and shorts the band bank's filter resistor
   * - hold_sel1, hold_sel0
     - input
     - Hold level: 00 or 11 vcm, 01 vcm − vdd/6, 10 vcm + vdd/6, all three from the bias block's string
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
   * - cp5 to cp0
     - input
     - Pump current in units of 0.625 µA, set from the Kvco count (32 for the nominal loop)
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

The loop bench finds its presets on transistors and then makes two runs at each corner. It searches band[6:2] with band[1:0] = 10 and vctrl at vcm, runs the whole core free for 60 ns at a first vctrl with sense_short closed, and probes the oscillator from that state at a second vctrl for its tuning slope. The settling run has the transistor bias, detector, pump, filter and window monitor around an oscillator and divider fitted to those probes, with the tune path's lag measured from vctrl to the starving line in the transistor run. It starts the pump with the reference 2 ns ahead of the feedback clock and runs 2.5 µs, and its last 20 reference cycles give the lock error. The transistor run has every block on transistors with every phase buffer loaded by 100 fF. It restarts from the free-running state at the preset vctrl with the reference 1 ns ahead and runs 0.425 µs, and its last 20 reference cycles give the count and the power. The model columns come from the phase-domain model with the Kvco, pump currents, filter values and detector reset that the same bench measured.

The figures below are from standalone runs of the loop bench on 2026-12-22 at commit d6d84e3, with the three corners side by side on one machine (schematic). Since then the bias string, the filter's hold gate and the band bank's filter have changed; the sign-off run of commit 5282780 gave the lock, count, power and agreement figures that the README lists.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Band code, preset vctrl
     - 46, 1.0035 V
     - 86, 1.0283 V
     - 26, 1.0099 V
   * - Kvco at the preset (free run and slope probe)
     - 189.8 MHz/V
     - 98.7 MHz/V
     - 275.7 MHz/V
   * - Tune path lag, vctrl to vpd (transistor run)
     - 0.80 ns
     - 1.20 ns
     - 0.60 ns
   * - Pump up / down at the preset
     - 20.00 / 20.13 µA
     - 16.49 / 16.60 µA
     - 24.76 / 24.96 µA
   * - Filter R, C1, C2 (fitted to an .ac run)
     - 40.04 kΩ, 30.05 pF, 1.504 pF
     - 45.99 kΩ, 33.72 pF, 1.688 pF
     - 34.03 kΩ, 26.58 pF, 1.329 pF
   * - Detector reset in lock (settling run)
     - 406 ps
     - 555 ps
     - 323 ps
   * - Model bandwidth and peaking
     - 2.13 MHz, 0.83 dB
     - 1.06 MHz, 1.02 dB
     - 3.20 MHz, 0.87 dB
   * - Lock error over the last 20 reference cycles (settling run, limit 100 ps)
     - 38.9 ps
     - 33.5 ps
     - 33.3 ps
   * - Settling run against the model
     - 13.8 %
     - 10.8 %
     - 14.9 %
   * - Count error (transistor run, limit 0)
     - 0
     - 0
     - 0
   * - Correction sign (transistor run, +1 needed)
     - +1
     - +1
     - +1
   * - Power from vdd (transistor run, limit 14 mW at tt)
     - 6.73 mW
     - 6.51 mW
     - 7.16 mW
   * - Phase-step response against the model (transistor run, limit 20 %)
     - 14.5 %
     - 7.4 %
     - 16.2 %
   * - CPU of the settling run, the transistor run and the whole bench
     - 206, 565, 953 s
     - 200, 490, 838 s
     - 206, 848, 1,339 s

The pump now has six bits of 0.625 µA, and the loop bench sets the code that the Kvco count gives. A standalone loop bench run at ff with that pump (2026-12-23, schematic, counted code 21, 16.18 / 16.33 µA at the preset) gave a lock error of 59.6 ps in the settling run, 13.8 % against the model there, and in the transistor run a count error of 0, a correction sign of +1, 7.32 mW and a phase-step response within 17.1 % of the model's. Its detector reset in lock was 379 ps, and the bench took 1,311 CPU seconds (774 s for the transistor run). The lock error is larger than the 25.3 ps of the sign-off run, and most of it is the detector and pump's static phase offset (see the block table). The loop bench has not been rerun at tt or ss, nor the frequency-step bench at any corner, with this pump.

The whole transistor loop was also run for 2.5 µs at tt from the presets with a 2 ns phase error (``make loop-transistors CORNER=tt`` at commit 94408c2, band 46, vctrl 0.9798 V, Kvco 187.2 MHz/V). It ended at 13.05 ps with a count error of 0 and 6.713 mW, and its response lay within 13.3 % of the model's (``doc/plots/lock_transistors_tt.png``). The 2.5 µs took 2,536 CPU seconds, and the bench 3,089. It has not been run at ss or ff in this release.

Frequency step
--------------

The frequency-step bench makes the loop bench's presets and its transistor run, with every block on transistors and every phase buffer loaded, but keeps the reference in step with the expected feedback edges for two cycles and then makes it 0.5 % faster for 0.4 µs. The model runs from the same first edge, starting frequency and reference edges. In the sign-off run of a clean clone of commit 5282780 (2026-12-23, schematic, pump code 16), the response differed from the model's by 13.6 % of its peak at tt, 13.5 % at ss and 13.1 % at ff, against a limit of 20 %. The bench took 660, 529 and 1,243 CPU seconds at tt, ss and ff.

Loop model
----------

The model bench measures every block at its corner and then runs the phase-domain model (``pll/model.py``) as the control logic would run the loop. For every N from 12 to 16 it searches band[6:2] on transistors with vctrl held at vcm by the filter's hold gate, holds vctrl at vcm − vdd/6 and vcm + vdd/6 from the bias string for the Kvco count, and takes cp_code = round(16 C/Δc) with C = 131, exactly as the logic divides. Kvco at the lock point comes from a parabola through the three held points. The pump is measured at the lock point at the counted code, and again at the codes that the count gives when it is off by two, and the filter is fitted to an .ac run. Bandwidth and peaking are taken with the count right and off by two either way. The lock time follows the logic's waits and windows from reset, with the search's own frequencies, and the loop's acquisition from vcm until four lock windows pass.

The figures below are from the sign-off run of a clean clone of commit 5282780 on 2026-12-23 (model with schematic parameters, one run a corner).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - cp_code at N = 12 and 16
     - 19, 32
     - 29, 63 (the count asks for 68, which sets cal_fail)
     - 16, 21
   * - Kvco at the lock point, N = 12 and 16
     - 216.8, 170.6 MHz/V
     - 154.3, 83.8 MHz/V
     - 265.7, 252.4 MHz/V
   * - Bandwidth over every N and count error (limit 1.2 to 2.8 MHz)
     - 1.869 to 2.061 MHz
     - 1.714 to 1.986 MHz
     - 1.887 to 2.251 MHz
   * - Largest peaking (limit 1.5 dB)
     - 0.861 dB
     - 0.952 dB
     - 1.002 dB
   * - Lock time from reset, the longest N (limit 250 µs)
     - 244.08 µs (N = 13)
     - 241.10 µs (N = 12)
     - 244.58 µs (N = 12)
   * - Random jitter at N = 16, 10 kHz to 25 MHz (limit 12 ps at ss), an estimate
     - 22.5 ps
     - 20.9 ps
     - 20.5 ps
   * - Bench CPU time
     - 440 s
     - 406 s
     - 719 s


A standalone model bench run at ss with the six-bit pump (2026-12-23, schematic) measured the pump at every counted code without scaling. It counted codes 29, 35, 42, 52 and 63 for N = 12 to 16 (cal_fail at N = 16 as before), and gave 1.714 to 1.986 MHz, 0.952 dB of peaking, 241.10 µs of lock time and 20.96 ps of jitter (pump 3.29 ps), with a detector reset of 591 ps. The bench took 469 CPU seconds.

Random jitter is an estimate from simulated sensitivities and device noise, since ngspice has no periodic noise analysis. The ring's impulse sensitivity comes from 24 charge kicks of 1.5 fC into one ring node in one transient, against an unkicked twin run, and the noise current into that node from .noise at 20 instants of the running cycle, device by device, so that flicker from different devices does not cancel. The tune path, band bank, bias, sensing chain and header move the ring through its starving line and its rail, whose frequency sensitivities come from short runs of the ring alone. Their noise comes from one .noise run of the reduced core at its operating point, with the ring's own devices left out. The kit's poly resistors are silent in .noise, so 4kT/R is injected across each of them and added through its transfer. The pump's noise with both legs on is gated by the detector's reset width, the divider's by its output edge's slew, the filter resistor's is 4kTR, and the reference has a floor of −150 dBc/Hz. At ss the sources give, in ps rms: band bank 14.9, ring 10.0, tune path 7.7, bias 6.8, pump 3.2, sensing 0.8, filter resistor 0.6, bank filter resistor 0.3, reference 0.2, divider 0.05 and header 0.06 (same run). ``doc/plots/phase_noise_ss.png`` shows each source's phase noise at the output, from a standalone model bench run at ss of the same design (``make phase-noise-plot``).

Control logic
-------------

``pll_ctrl`` (``rtl/pll_ctrl.sv``) runs on ref_clk. Its only div_clk logic is a counter whose Gray-coded value is synchronised into ref_clk. After reset it enables the bias and oscillator with vctrl held at vcm and sense_short closed, waits 5 µs, and searches band[6:2] from the top bit with band[1:0] = 10, counting 128 divided cycles a step. It then counts Kvco with vctrl held at vcm − 0.3 V and vcm + 0.3 V (4 µs wait, 512 reference cycles each) and sets cp_code = round(C/Δc). The gain trim opens sense_short, sets sense_hold and searches trim[3:0] with windows of 512 divided cycles at step_down, 1,024 at step_up and 512 at step_down. The loop is then closed, and locked is set after four windows of 64 reference cycles whose divided count is within one of 64. In lock, band tracking steps band[6:0] toward the centre when vctrl_high or vctrl_low holds for 16 reference cycles, at most once in 10 µs, and lock is lost when the running cycle difference reaches two. A write of N or a loss of lock reruns the sequence from band search.

.. list-table:: Registers
   :header-rows: 1

   * - Address
     - Contents
     - Reset
   * - 0
     - bit 0 run, bit 1 tracking, bits 2 to 4 override band, trim and cp_code
     - 0x03
   * - 1
     - N, 12 to 16; a write of a new value reruns band search
     - 16
   * - 2, 3, 4
     - band, trim and cp_code used while their override bit is set
     - 66, 8, 32
   * - 5
     - Kvco constant C, as C/16
     - 131
   * - 6
     - status: bit 0 locked, bit 1 cal_fail, bit 2 trim_saturated, bit 3 track_limit, bits 4 to 7 the sequencer step
     - read only
   * - 7
     - band in use
     - read only

cal_fail is set when no band brings the count into range or the Kvco count lies outside the pump's range, trim_saturated when the trim ends at either end with the same sign, and track_limit when tracking reaches either end of band[6:0]. The last codes are kept in each case.

The logic bench (``python3 benches/logic_bench.py``, cocotb in Icarus) closes the loops around an oscillator model whose parameters come from the first cut's block benches, with the values that are assumed marked as such in ``tests/cases/``. The figures here are from its run in ``.ci/run`` on a clean clone of commit 58723f3 (RTL, no corner). 35 of its 36 cases pass, and the reset test leaves no output bit unknown. In the lock cases (N = 12 and 16 with the tt, ss and ff parameters) lock came 219.7 to 240.0 µs after reset, and after a write from N = 12 to 16 the loop relocked 231.2 µs later at 800.000 MHz. The listed miss is the trim with its window edges at their worst phases, which ended at code 7 where the model's best code is 9. Its count error stayed within the budgeted three counts (2.73), but at the first cut's step of 0.079 %/% a code, three counts are about one code, so the search can end two codes from the best one. With ``make synth`` (Yosys on the tt library, same commit) the logic maps to 1,505 sky130_fd_sc_hd cells with no latch.

Blocks
------

Oscillator (vco block benches, tt / ss / ff). These runs were made before the vco decks set bypass=0 and have not been rerun, so their figures may carry the band bank gate's drift described in the design failures:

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
   * - Pump up / down at 0.9 V, code 32, 10 µA reference
     - 20.01 / 20.11 µA
     - 20.03 / 20.12 µA
     - 20.02 / 20.13 µA
     - cp_current
   * - Up/down mismatch, codes 16, 19, 21, 29, 32, 45 and 63, 0.5 V to vdd − 0.5 V
     - −1.35 to +0.42 %
     - −1.08 to +0.39 %
     - −1.99 to +0.49 %
     - cp_current
   * - Detector reset overlap
     - 426 ps
     - 590 ps
     - 334 ps
     - pfd_charge
   * - Late leg's current at the end of its reset-wide pulse, up / down, share of full current (limit 90 %)
     - 100.5 / 107.0 %
     - 95.7 / 107.5 %
     - 103.3 / 103.3 %
     - pfd_charge
   * - Slope of charge against phase error over ±100 ps in 25 ps steps, as a share of Icp (limit 0.9 to 1.1, monotonic)
     - 1.00 to 1.06
     - 0.99 to 1.08
     - 0.91 to 1.09
     - pfd_charge
   * - Up / down current in 4 ns pulses, code 32
     - 20.91 / 20.72 µA
     - 21.62 / 20.74 µA
     - 20.59 / 20.84 µA
     - pfd_charge
   * - Detector and pump gain at ±1 ns
     - 20.98 fC/ns
     - 21.29 fC/ns
     - 20.95 fC/ns
     - pfd_charge
   * - Static phase offset
     - −54 ps
     - −60 ps
     - −48 ps
     - pfd_charge
   * - First cycle's charge after the code turns on, against the later cycles
     - −0.20 fC
     - +0.36 fC
     - +0.19 fC
     - pfd_charge
   * - Monitor comparator offset, high / low
     - −1.1 / −1.9 mV
     - −0.9 / −2.0 mV
     - −1.3 / −1.9 mV
     - monitor_threshold

The pump has six binary legs in units of 0.625 µA (cp0 is a half unit of two unit devices in series), and the bias block's V/R current sets the unit. Every leg's source switches on each up or dn edge. Its cascode leads into out when cp_code selects the leg and into its own rail otherwise, so a leg that a new code selects starts with its inner node at the running level.

pfd_charge drives the detector from 50 MHz clocks through 300 Ω, with the pump at code 32 and the filter as its load. It integrates the charge of the second reference cycle at each phase error with a 5 ps maximum step and reltol = 1e-4, since coarser steps move the charge near zero by a few tenths of a fC. The late leg's share is its current at ±1 ns of phase error, averaged over 100 ps that end 20 ps before the earlier of the two outputs falls, against the current of a 4 ns pulse. At the crossings (pfd_charge and cp_current), ff_hot meets every row: late legs 102.2 / 102.8 %, slope 0.98 to 1.07, offset −50 ps and overlap 397 ps. ss_cold meets the late-leg row (94.3 / 116.9 %) but its slope reaches 1.12, with an offset of −96 ps, an overlap of 566 ps and a first-cycle error of −1.08 fC. Up and down match within −1.4 to +0.8 % at ss_cold and −1.7 to +0.2 % at ff_hot at every listed code.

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
