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
     - Enables the bias currents, oscillator, band bank and pump. Low does not power down the whole core, since the bias block's vcm resistor string, among others, stays across the supply. The whole core's current with enable low is not measured
   * - hold
     - input
     - Holds vctrl and the filter's C1 node at the level that hold_sel selects, and shorts the band bank's filter resistor
   * - hold_sel1, hold_sel0
     - input
     - Hold level: 00 or 11 vcm, 01 vcm − vdd/6, 10 vcm + vdd/6, all three from the bias block's string
   * - step_up, step_down
     - input
     - Raise or lower vddr by 2 % from its middle level for the gain trim; both low gives the middle level, and they must never be high together
   * - sense_short, sense_hold
     - input
     - Join vn_avg to vn, and hold C_avg
   * - band6 to band0
     - input
     - Band code, band6 the 16-unit leg
   * - trim3 to trim0
     - input
     - Sense amplifier gain code within the range that trim_range selects
   * - trim_range
     - input
     - Sense amplifier gain range, high for about 1.8 times the gain on every code; set once before the trim from the Kvco count (see the sensing block under Blocks)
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

The loop bench finds its presets on transistors and then makes two runs at each corner. It searches band[6:2] with band[1:0] = 10 and vctrl at vcm, runs the whole core free for 60 ns at a first vctrl with sense_short closed, and probes the oscillator from that state at a second vctrl for its tuning slope. The settling run has the transistor bias, detector, pump, filter and window monitor around an oscillator and divider fitted to those probes, with a tune-path lag of 2 ns, near the lag that the transistor run measures from vctrl to the starving line (1.80 to 1.95 ns). The two runs go side by side. Its fitted oscillator starts at the target frequency, so the run starts there by construction rather than at the start frequency measured on transistors. It starts the pump with the reference 2 ns ahead of the feedback clock and runs a fixed 3 µs. Over its last microsecond it fits A + B·exp(−t/τ) to the reference-to-feedback offsets, with τ fixed at the loop model's slow pole, and the settled lock error is the largest offset over the last 20 reference cycles once the fitted tail is taken away. A is the static phase offset. The transistor run has every block on transistors with every phase buffer loaded by 100 fF. It restarts from the free-running state at the preset vctrl, with the pump code on and the detector cleared from its operating point, and its first divider edge placed from the free run's at the preset's frequency. The reference runs in step with the expected divider edges for four cycles, so that the pump's pulses settle, and then steps 1 ns ahead. The run lasts 0.425 µs, and its last 20 reference cycles give the count and the power. The model's phase-step response starts from the state measured at the step: the phase error, the oscillator's frequency at the preset vctrl over the last in-step cycle, and the voltages of C2 and C1 (the filter's zero node). The 17 reference cycles after the step are compared. The model columns come from the phase-domain model with the Kvco, pump currents and detector reset that the same bench measured, and with the impedance at vctrl from an .ac run of the core at the preset (filter, window monitor, pump output and tune input, with the pump idle), fitted as R, C1 and C2 and one RC branch where the fit finds one inside 10 kHz to 200 MHz.

The model bench runs the same comparison of the model with the transistors. At each corner it starts by making the loop bench's presets, both of its runs and the frequency-step bench's run in a folder of its own, beside its own band searches, counts, noise and trim runs, and prints phase_step_error_pct, settling_model_error_pct and frequency_step_error_pct. The sign-off starts the model bench first and the loop and frequency-step benches last, so in a sign-off pass those two take the model bench's runs, whose deck text and included files are the same as theirs, and compute their rows from them.

The figures below are from the sign-off run in ``.ci/run`` on a clean clone of commit a8be274 (2026-12-24, empty HOME, ten benches side by side on eight cores, schematic). Both runs use the pump at the code that the Kvco count gives.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Band code, cp_code, preset vctrl
     - 34, 31, 1.1428 V
     - 66, 57, 1.1443 V
     - 22, 23, 1.0889 V
   * - Kvco at the preset (free run and slope probe)
     - 190.2 MHz/V
     - 105.9 MHz/V
     - 246.0 MHz/V
   * - Pump up / down at the preset
     - 19.30 / 19.49 µA
     - 29.32 / 29.57 µA
     - 17.71 / 17.91 µA
   * - Capacitance beyond the filter cell at vctrl, 2 MHz (core .ac)
     - 79.3 fF
     - 81.1 fF
     - 76.8 fF
   * - Model bandwidth and peaking
     - 2.05 MHz, 0.87 dB
     - 1.93 MHz, 1.01 dB
     - 2.11 MHz, 0.96 dB
   * - Detector reset in lock (settling run)
     - 479 ps
     - 617 ps
     - 403 ps
   * - Settled lock error, tail fitted away (settling run, limit 100 ps)
     - 81.18 ps
     - 54.43 ps
     - 88.15 ps
   * - Static phase offset A (settling run)
     - 80.70 ps
     - 54.17 ps
     - 87.61 ps
   * - Fit residual, rms (settling run)
     - 0.42 ps
     - 0.22 ps
     - 0.48 ps
   * - Largest offset over the last 20 cycles, tail included (settling run)
     - 67.75 ps
     - 36.68 ps
     - 78.91 ps
   * - Settling run against the model
     - 6.36 %
     - 4.96 %
     - 6.28 %
   * - Count error (transistor run, limit 0)
     - 0
     - 0
     - 0
   * - Correction sign (transistor run, +1 needed)
     - +1
     - +1
     - +1
   * - Power from vdd (transistor run, limit 14 mW at tt)
     - 7.058 mW
     - 6.773 mW
     - 7.561 mW
   * - Phase-step response against the model (transistor run, limit 20 %)
     - 5.35 %
     - 7.39 %
     - 7.44 %
   * - CPU of the settling run
     - 290 s
     - 351 s
     - 367 s
   * - CPU of the transistor run
     - 700 s
     - 540 s
     - 832 s
   * - CPU of the whole bench
     - 1,254 s
     - 1,069 s
     - 1,603 s

Every loop row is met at tt, ss and ff. The settled lock error is mostly the static phase offset, which in this run is larger than the pump's block bench shows at code 32 (see ``pump_static_offset`` in ``signoff/pending``). The loop bench at ff took 1,603 CPU seconds under CI's load, over the 25-minute target. The lock error at ss, 1.71 V, −40 °C is in the crossings below.

The whole transistor loop was also run for 2.5 µs at tt from the presets with a 2 ns phase error (``make loop-transistors CORNER=tt`` at commit 94408c2, band 46, vctrl 0.9798 V, Kvco 187.2 MHz/V). It ended at 13.05 ps with a count error of 0 and 6.713 mW, and its response lay within 13.3 % of the model's (``doc/plots/lock_transistors_tt.png``). The 2.5 µs took 2,536 CPU seconds, and the bench 3,089. It has not been run at ss or ff in this release, nor since the monitor and the settled reading changed.

At the slow and cold crossing (ss, 1.71 V, −40 °C), ``make loop-crossing CORNER=ss_cold`` at commit d67eb80 (standalone, 2026-12-24, schematic) presets band 54, cp_code 48 and vctrl 1.0929 V with Kvco 134.5 MHz/V. Its settling run settles to 23.98 ps, with a static offset of +22.65 ps and a residual of 0.82 ps, against 104.16 ps with the earlier pump. Its transistor run counts 0 with the right sign and 6.168 mW, and the phase step agrees with the model within 4.13 %. The bench took 1,038 CPU seconds.

Frequency step
--------------

The frequency-step bench makes the loop bench's presets and its transistor run, with every block on transistors and every phase buffer loaded, but keeps the reference in step with the expected feedback edges for six cycles and then makes it 0.5 % faster for 0.34 µs. The model runs from the state measured at the fifth reference edge, as in the loop bench, with the same reference edges and the impedance at vctrl from the core's .ac run, and the 19 cycles from there are compared. In the sign-off run in ``.ci/run`` on a clean clone of commit a8be274 (2026-12-24, empty HOME, ten benches side by side on eight cores, schematic), with the pump at the counted code, the response differed from the model's by 9.98 % at tt, 10.67 % at ss and 14.40 % at ff, against a limit of 20 %. The bench took 995, 818 and 1,243 CPU seconds.

Reference spur
--------------

The spur bench finds each lock point on transistors. It searches the band at vcm and runs the Kvco count for its cp_code, and Kvco is the chord between vcm and the count's held level on the target's side. Those short runs read the ring slow (pending ``band_search_sensing_average``), so a 60 ns free run of the whole core at the chord's lock point gives the frequency from which the lock vctrl is taken along the chord. The bench then runs the transistor bias, detector, pump, filter, window monitor, tune input and band bank at lock for 1.2 µs around the oscillator and divider fitted at that corner, from the free run's state. The reference is a PWL source with 100 ps edges through 200 Ω. A least-squares fit over the last 30 whole reference periods takes out a quadratic drift and gives vctrl's components at 50 MHz and its first four harmonics, and each becomes a sideband of narrowband FM, 20·log10(Kvco·A_k / (2·k·f_ref)). The row takes the worse of N = 12 and 16. A mismatch sample searches its band and runs the Kvco count on its own oscillator, so its band, cp_code, Kvco and the chord's lock point are its own. Its free run is the nominal oscillator's, at the nominal chord's lock point, which the corner's own spur run also makes: the sample takes the ratio of that run's frequency to its chord's as its own correction, and its spur run starts from that run's state. The free run is the costliest of a sample's runs, and a sign-off pass makes it once for all ten samples.

In the clean run of commit d88d5f2 (schematic, 2026-12-26):

.. list-table::
   :header-rows: 1

   * - Corner
     - N = 12
     - N = 16
     - ref_spur_dbc
     - CPU
   * - tt
     - −81.96 dBc, 39.03 µV, 204.6 MHz/V
     - −87.26 dBc, 23.91 µV, 181.3 MHz/V
     - −81.96 dBc
     - 531 s
   * - ss
     - −92.04 dBc, 16.52 µV, 151.3 MHz/V
     - −89.08 dBc, 34.22 µV, 102.7 MHz/V
     - −89.08 dBc
     - 469 s
   * - ff
     - −77.10 dBc, 65.90 µV, 211.9 MHz/V
     - −81.48 dBc, 57.22 µV, 147.4 MHz/V
     - −77.10 dBc
     - 1,042 s

Each cell gives the spur, vctrl's 50 MHz amplitude and the chord's Kvco. The fundamental agreed within 0.3 to 7 % between the two halves of the window, except at ss and N = 12 (19.34 against 13.79 µV), where the worse N = 16 sets the figure. On the 2 µs waveforms of the clean run of commit 4a358b5, the 1.2 µs run with its 30-period window reads the tone 4 to 8 % under the 2 µs, 50-period reading, and 500 ps time steps gave the same tone as 100 ps steps within 0.1 %. The same figures came from the clean run of commit edf65d6 on a slower day, where the bench took 1,427, 1,275 and 2,414 CPU s.

Over the 10 mismatch samples at tt (ref_spur_mismatch, clean run of commit d75a5f9, schematic) the worst spur is −78.71 dBc (sample 2), against −35 dBc; samples 1 to 10 gave −84.16, −78.71, −81.63, −84.45, −82.58, −85.96, −80.27, −83.91, −80.78 and −81.55 dBc. Each sample's band, cp_code and Kvco are its own, as in the clean run of commit d88d5f2, when each sample also made its own free run and the samples gave −84.17, −79.44, −81.38, −82.97, −83.76, −84.27, −80.29, −84.37, −80.64 and −81.21 dBc: the two ways agree within 1.7 dB, and the ten samples took 10,929 CPU s against 13,332 in the clean run of commit 9dafac1, on a slower day. The core runs' working-state check allows vcm within 0.1 V of vdd/2, since mismatch of the bias string moves vcm by about 15 mV of sigma (pending ``vcm_string_mismatch``).

The conversion uses the static Kvco with no filtering in the tune path, so the figure errs high.

Quadrature
----------

The quad bench tunes the oscillator with its bias, tune path, band bank, header, sensing and eight loaded phase buffers to 800 MHz at each mismatch sample and reads the rising edges of clk0, clk2, clk4 and clk6 over the last 15 ns of an 18 ns run at 12.5 ps steps. Against the earlier 40 ns run at 5 ps steps read over its last 20 ns, that moves each spacing by at most 0.02° at tt with nominal devices and in mismatch samples 1 to 3, at about half the CPU time. The row takes the largest departure of the four spacings from 90°.

Over 30 mismatch samples at tt (``signoff sim`` on the bench's branch, commit f3e31f6, schematic) the worst spacing error was 17.96° (sample 18, clk4 to clk6) against 3°, the median 8.26° and each spacing's sigma 5.6 to 6.8°. Only 3 of the 30 samples were within 3°. With nominal devices the error is 0.30° at tt, 0.31° at ss and 0.25° at ff, with clk6 to clk0 always the narrowest. The clean run of commit 467e1c0 gave the same worst figure, 17.96° at sample 18. With the tune pair's mirror on vddr, the clean run of commit edf65d6 gives a worst of 14.08° (sample 18), a median of 7.83° and no sample within 3°, at 74 to 169 CPU seconds a sample (2,935 for all 30).

The phase buffers' minimum first inverters, timed on the ring's starved rising edge, carry most of the spread, and the ring nodes' own spacings reach 5.69° (see ``doc/failures.rst``). The row is open in ``signoff/pending``.

Supply sensitivity
------------------

The supply bench (``make supply CORNER=tt``, or ``python3 benches/supply_bench.py --corner tt``) runs the oscillator with its bias, tune path, band bank, header, sensing block and amplifiers on transistors, with the ring's nodes loaded by the phase buffers' inputs and vctrl on the loop filter's capacitors. vdd comes through 0.5 Ω. The divider, detector, pump and window monitor are left out, since the oscillator runs open loop, and so are the phase buffers past their first stage, which run on vdd and drive only the phase select. The bench first searches band[6:2] at vcm as the logic does, with vctrl on the filter's hold gate and sense_short closed. Each free run with sense_short closed is repeated from its own end, with vn_avg preset to the running vn, until the two agree within 1 mV.

It then trims the sensing gain as ``pll_ctrl`` does. From a settled state with vctrl held at vcm, each trial code runs 40 ns at the header's down level and 40 ns at its up level, with sense_short open and sense_hold set. The two frequencies give the on-less-off count of the logic's windows of 512, 1,024 and 512 divided cycles. The count is taken at the largest and at the smallest value that the stamping of the four window edges to half a reference cycle gives over its phase, and the logic's search (``model.trim_search``, which follows the RTL decision for decision) runs once with each. The rows take the kept code whose chord sensitivity lies farther from zero. The range is the one that the logic's band threshold gives.

With that code the bench finds vctrl for 800 MHz by probes from one settled state and presets C_avg to the sensing copy's running level. From that state three runs go side by side. One puts 20 mV peak to peak of 1 MHz and 5 MHz together on the supply for 1 µs, each tone a sine from the mean level; the ring's differential crossings (four node pairs, both directions) give the instantaneous frequency, fitted as two tones, a constant and a slope through its integral, and the supply's tones are fitted at the vdd pin. The other two ramp vdd 10 mV down and 10 mV up from its mean in 5 ns and hold it for 200 ns; the frequency over the last 50 ns of each (40 cycles, all eight crossing lists) gives the 200 kHz figure as the relative frequency change over the relative supply change between the two levels, with its phase 0° or 180° by its sign. Each sensitivity is the relative frequency deviation over the relative supply deviation at that tone.

The 200 kHz figure is quasi-static because a sine of 200 kHz needs a 5 µs run, about 1,900 CPU seconds a run on the slow day of the clean run of commit 9dafac1, and the bench makes seven such runs. A design review's runs of the oscillator took their 200 kHz figure from a quasi-static step too, of 20 mV each way. The compensation's fast path settles within tens of nanoseconds, and the runs read 0 to 14 ppm apart between the last 50 ns and the 50 ns before them. Its slow corners (the bank gate's filter and C_avg) lie near 5 kHz and below, so over 200 ns they move under 1 % of the step. What the quasi-static figure leaves out is the 200 kHz response's part off the real axis. In the 5 µs runs of the clean run of commit 9dafac1 that response lay 3° to 14° off the real axis, a quadrature of about 0.02 to 0.03 %/%. Added to a figure near the limit, that quadrature moves it by under 0.002 %/%, for example 0.362 to 0.364 %/%. For the small figures it adds up to about 0.005 %/%.

With the trim found at their own temperature, the rows hold at tt, ss and ff, and at ff, 1.89 V, 125 °C with the fast corner's low resistors and capacitors, where the ring needs the least compensation gain, which the project's rows supply_ff_hot_200k, supply_ff_hot_1m and supply_ff_hot_5m hold to the same 0.4 %/%. Standalone runs on commit b06b2f0 (schematic, 2026-12-27, the three corners side by side on eight cores, with other benches beside them), which the clean run of commit d75a5f9 repeats to the last digit:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - ff, 1.89 V, 125 °C, low R and C
   * - Band, trim range, trim code
     - 38, low, 8
     - 82, high, 5
     - 22, low, 7
     - 18, low, 1
   * - Chord sensitivity over the trim step at the kept code
     - −0.004 %/%
     - −0.032 %/%
     - −0.030 %/%
     - +0.019 %/% (code 1 at 125 °C)
   * - vctrl at 800 MHz
     - 1.015 V
     - 0.891 V
     - 1.027 V
     - 1.007 V
   * - sensitivity_200k, quasi-static (limit 0.4 %/%)
     - 0.090 %/% at 180°
     - 0.081 %/% at 180°
     - 0.198 %/% at 180°
     - 0.122 %/% at 180°
   * - sensitivity_1m
     - 0.093 %/% at 166°
     - 0.088 %/% at 172°
     - 0.202 %/% at 173°
     - 0.125 %/% at 167°
   * - sensitivity_5m
     - 0.161 %/% at 120°
     - 0.121 %/% at 133°
     - 0.251 %/% at 139°
     - 0.184 %/% at 125°
   * - Fit residual of the sine run
     - 1.2 ps rms
     - 2.3 ps rms
     - 1.8 ps rms
     - 1.1 ps rms
   * - CPU time of the bench (its case and hot end included)
     - 2,314 s
     - 2,626 s
     - 3,650 s
     - (in ff)

The 5 µs runs of three tones, which the bench used before, gave figures within 0.012 %/% of these in the clean run of commit 9dafac1, except the ss case's 200 kHz figure, 0.391 %/% there against 0.362 here (its 1 MHz and 5 MHz figures read 0.388 and 0.394 there). That run's fit residual was 5 to 11 ps rms against 1 to 2.5 ps here, and its ss case, refitted offline over the first 2 µs of the same waveforms, read 0.406, 0.402 and 0.403 %/%. So that fit moved with its span, and the three tones, which swung 60 mV together, added their intermodulation. The ss case's 5 MHz figure, a sine in both runs, moved from 0.394 to 0.383 %/%. A phase near 180° means that the compensation overshoots. Each trial code's runs measure over 25 ns after a 15 ns settle, where the logic waits 2 µs, and in the runs of commit c8d8cba the frequency still moved between the two halves of that window by up to 0.08 % (ss, code 8, down level), about 1.6 half cycles of the on-less-off count (pending ``supply_trim_settling``). The ring's steps are larger than the plan's 2 %: vddr moves 89, 105 and 83 mV between the down and up levels at tt, ss and ff and 112 mV at ff, 125 °C with vctrl held at vcm, against 72 mV, so the trim's chord spans more than the 36 mV each way of the sense_chord bench below. Beside the rows' own runs, the bench runs the same ripple as a case, with the trim one code off the kept one at tt, taking the neighbour whose chord lies farther from zero, and with the trim found at the other end of the temperature range at ss and ff, where the bench searches the band and trims at that temperature and keeps the code and range as the logic keeps them in lock. At ff it also runs the ripple at 125 °C with the trim kept there. Its figures carry the prefixes ``case_`` and ``hot_``. The compensation pair's mirror sits on vddr, so the tune path takes nothing from vdd and the trim's step on vddr sees every path through it. With that mirror on vdd the case at ff, 1.89 V, 125 °C gave 0.48 %/% (see the design failures). The case, in the same standalone runs of commit b06b2f0:

.. list-table::
   :header-rows: 1

   * - Case
     - Trim
     - 200 kHz, quasi-static
     - 1 MHz
     - 5 MHz
   * - tt, one code off (kept 8)
     - 7, low range
     - 0.026 %/%
     - 0.034 %/%
     - 0.136 %/%
   * - ss at 125 °C, trim found at −40 °C
     - 9, high range (5 at 125 °C)
     - 0.362 %/%
     - 0.378 %/%
     - 0.383 %/%
   * - ff at −40 °C, trim found at 125 °C
     - 1, low range (7 at −40 °C)
     - 0.345 %/%
     - 0.347 %/%
     - 0.378 %/%

The rows are not met with the trim found at the other end of the temperature range, since the amplifiers' gain rises with temperature while the ring's need falls and the compensation does not follow temperature (pending ``trim_temperature_drift``). At ss, and at ff with the trim found at 125 °C, the bench's own codes sit 4 to 14 % under the limit (table above). A design review's runs of the oscillator, which no project bench repeats, found the code next to them failing, and the rows failing at ff, 1.89 V, 125 °C with the trim found at −40 °C, a case that the supply bench does not run (its case at ff runs −40 °C with the trim found at 125 °C). At tt the code below the kept one gives less ripple than the kept one, because the trim nulls the chord over its step, which the amplifiers' compression puts 2.5 to 5.8 % under their slope (sense_chord below), so the kept code overcompensates the ripple slightly.

Loop model
----------

The model bench measures every block at its corner and then runs the phase-domain model (``pll/model.py``) as the control logic would run the loop. For every N from 12 to 16 it searches band[6:2] on transistors with vctrl held at vcm by the filter's hold gate, holds vctrl at vcm − vdd/6 and vcm + vdd/6 from the bias string for the Kvco count, and takes cp_code = round(16 C/Δc) with C = 131, exactly as the logic divides. Kvco at the lock point comes from a parabola through the three held points. The pump is measured at the lock point at the counted code, and again at the codes that the count gives when it is off by two. The loop's impedance at vctrl comes from an .ac run of the core at the N = 16 lock point, which serves every N, since the divider is the only block that N reaches. Bandwidth and peaking are taken with the count right and off by two either way, and with the code counted at the far end of the temperature range (125 °C for tt and ff, −40 °C for ss). The band search and Kvco count run for the five N at once, each band run once however many searches ask for it, with the two held levels of each count side by side. The detector's reset, the count at the far temperature, the impedance, the pump at the codes off by two and the free run that starts the noise and trim runs then go side by side. Each run is the same deck as when they ran one after another, and a standalone run at tt on commit 069621d gave every figure of the sequential run to the last digit (``signoff sim``, 2026-12-27, 1,515 s against 2,046 s of wall time, with other benches on the machine in both).

The lock time comes from ``pll_ctrl`` itself. The bench builds the logic bench's oscillator model from its own figures: a band law through the bands that its search keeps at N = 12 and 16, the Kvco chord between the held points, and the trim response from .ac runs of the reduced core at trim codes 0, 8 and 15 in both ranges, whose relative frequency change per relative change of vddr at 1 MHz is fitted as S − k·g against the amplifiers' gain g. It then runs ``pll_ctrl`` in Icarus from reset to lock at N = 12 and 16 and prints the longer time, with the trim code and range of the N = 16 run, at which the sensing chain's noise is measured. The sensing chain's time constants in that model are the logic bench's assumed values, which moved the lock time by under 0.06 µs in the runs that varied them.

The figures below are from the sign-off run in ``.ci/run`` on a clean clone of commit a8be274 (2026-12-24, empty HOME, ten benches side by side on eight cores, schematic) (model with schematic parameters, one run a corner).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - cp_code at N = 12 and 16
     - 22, 31
     - 30, 57
     - 19, 23
   * - Kvco at the lock point, N = 12 and 16
     - 198.9, 183.2 MHz/V
     - 145.2, 102.8 MHz/V
     - 202.2, 233.8 MHz/V
   * - Bandwidth over every N, count error and far-temperature code (limit 1.2 to 2.8 MHz)
     - 1.922 to 2.201 MHz
     - 1.804 to 1.990 MHz
     - 1.884 to 2.179 MHz
   * - Largest peaking (limit 1.5 dB)
     - 0.893 dB
     - 1.061 dB
     - 1.025 dB
   * - Lock time from reset release, pll_ctrl in Icarus, longer of N = 12 and 16 (limit 250 µs)
     - 240.35 µs
     - 239.01 µs
     - 237.47 µs
   * - Trim code and range from that run at N = 16
     - 8, low
     - 4, high
     - 7, low
   * - Ring sensitivity without compensation, and the gain that nulls it (.ac of the reduced core)
     - 1.123 %/%
     - 0.952 %/%
     - 1.336 %/%
   * - Gain that nulls it
     - 2.21
     - 3.07
     - 1.98
   * - Random jitter at N = 16, 10 kHz to 25 MHz (limit 12 ps at ss), an estimate
     - 13.57 ps
     - 11.03 ps
     - 13.40 ps
   * - Bench CPU time
     - 934 s
     - 788 s
     - 1,239 s

The jitter row holds at ss for every N that the PLL runs at, but the model bench estimates the jitter at N = 16 alone. N = 12 to 15 are not estimated (pending ``jitter_n12_to_n15``).

At ff and 125 °C the lowest band runs above 600 MHz with vctrl held at vcm − vdd/6, so the count at N = 12 sets cal_fail there (pending ``range_low_ff_hot_high_supply``).

Random jitter is an estimate from simulated sensitivities and device noise, since ngspice has no periodic noise analysis. The ring's impulse sensitivity comes from 24 charge kicks of 1.5 fC into one ring node in one transient, against an unkicked twin run, and the noise current into that node from .noise at 20 instants of the running cycle, device by device, so that flicker from different devices does not cancel. The tune path, band bank, bias, sensing chain and header move the ring through its starving line and its rail, whose frequency sensitivities come from short runs of the ring alone. Their noise comes from one .noise run of the reduced core at its operating point, with the ring's own devices left out. The kit's poly resistors are silent in .noise, so 4kT/R is injected across each of them and added through its transfer. The pump's noise with both legs on is gated by the detector's duty d for its white part and by d² for its flicker part, the divider's by its output edge's slew, the filter resistor's is 4kTR, and the reference has a floor of −150 dBc/Hz. At ss the sources give, in ps rms: tune path 7.58, ring 6.89, band bank 3.12, sensing 1.49, bias 1.37, pump 1.31, bank's filtered gate 0.77, filter resistor 0.69, reference 0.22, divider 0.05 and header 0.02 (same run), for 11.03 ps in all. ``doc/plots/phase_noise_ss.png`` (``make phase-noise-plot``) shows each source's phase noise at the output from a standalone model bench run at ss of commit d177793, the first cut's ring and band bank, and has not been redrawn for this design.

The loop part of the model bench can run alone (``python3 benches/model_bench.py --loop-only``). It measures the filter, the band search and Kvco count, the pump at the counted codes, the detector's reset and the impedance at vctrl, and computes bandwidth and peaking with the same functions as the whole bench. With every N and the far-temperature codes at tt (standalone, commit a2807bb, schematic) it gives 1.877 to 2.198 MHz and 0.892 dB in 610 CPU seconds, the same as the whole bench. The fault filter_resistor_width runs it at N = 16 and tt with the filter's series resistor on the 2.85 µm body (0.23 of its value), where it gives 0.705 MHz against 1.879 MHz unpatched.

Control logic
-------------

``pll_ctrl`` (``rtl/pll_ctrl.sv``) runs on ref_clk. Its only div_clk logic is a counter whose Gray-coded value is synchronised into ref_clk. After reset it enables the bias and oscillator with vctrl held at vcm and sense_short closed, waits 5 µs, and searches band[6:2] from the top bit with band[1:0] = 10, counting 128 divided cycles a step. It then counts Kvco with vctrl held at vcm − 0.3 V and vcm + 0.3 V (4 µs wait, 512 reference cycles each) and sets cp_code = round(C/Δc). The gain trim opens sense_short, sets sense_hold and searches trim[3:0] with windows of 512 divided cycles at step_down, 1,024 at step_up and 512 at step_down. The divided count is sampled on both edges of ref_clk, so each window edge is placed to half a reference cycle and the on-minus-off count is good to 1.5 counts. The search ends on a code c that reads under-compensated next to c + 1, which reads over-compensated, and keeps the one whose count is nearer zero. It always takes four windows. Code 0 is never counted: when codes 8, 4, 2 and 1 all read over-compensated, its count is taken as c1 − (c4 − c1)/3 from the counts at codes 1 and 4, code 1 is kept when that estimate and c1 sum below zero, and trim_saturated is set when the estimate still reads over-compensated. The loop is then closed, and locked is set after four windows of 64 reference cycles whose divided count is within one of 64. In lock, band tracking steps band[6:0] toward the centre when vctrl_high or vctrl_low holds for 16 reference cycles, at most once in 112 µs counted from lock and from each step (the parameter TRACK_HOLDOFF, 5,600 reference cycles, five time constants of the band bank's gate filter at its slowest crossing, ff with high resistors and capacitors, so that each step has reached the ring before the next), and lock is lost when the running cycle difference reaches two. A write of N or a loss of lock reruns the sequence from band search.

The four-bit trim covers only part of the gain that the ring can need, so the amplifiers have two ranges, and trim_range high doubles their load. As the trim starts, the logic sets trim_range high when the coarse band in use, band[6:2], is at or above the threshold for the N in use, since a slow part needs a higher band for the same frequency and also a larger gain. trim_range then holds through the trim and in lock, and band tracking does not change it. The thresholds are parameters of ``pll_ctrl``. The model bench's band search on the schematic keeps coarse bands 1, 3, 4, 6 and 8 at tt and 4, 7, 9, 12 and 16 at ss for N = 12 to 16, where the ring needs 2.05 and 3.15 of gain at 800 MHz (vco_supply). Each threshold sits about 0.4 of the way from the tt band to the ss band, so that, with the needed gain taken as linear in the band between the two corners, a part that takes the low range needs at most 2.7 and one that takes the high range at least 2.2, each inside its range with 10 % to spare. The needed gain at the 600 MHz lock point has not been run, so the thresholds for N below 16 rest on that linear reading. To force a range, you write it into bit 4 of register 3 together with the trim code and set the trim override.

.. list-table:: Trim range thresholds
   :header-rows: 1

   * - N
     - 12
     - 13
     - 14
     - 15
     - 16
   * - Lowest band[6:2] that takes the high range
     - 3
     - 5
     - 6
     - 9
     - 11

.. list-table:: Registers
   :header-rows: 1

   * - Address
     - Contents
     - Reset
   * - 0
     - bit 0 run, bit 1 tracking, bits 2 to 4 override band, trim with trim_range, and cp_code
     - 0x03
   * - 1
     - N, 12 to 16; a write of a new value reruns band search
     - 16
   * - 2
     - band used while its override bit is set
     - 66
   * - 3
     - bits 0 to 3 trim and bit 4 trim_range, used while the trim override bit is set
     - 0x08
   * - 4
     - cp_code used while its override bit is set
     - 32
   * - 5
     - Kvco constant C, as C/16
     - 131
   * - 6
     - status: bit 0 locked, bit 1 cal_fail, bit 2 trim_saturated, bit 3 track_limit, bits 4 to 7 the sequencer step
     - read only
   * - 7
     - band in use
     - read only

cal_fail is set when no band brings the count into range or the Kvco count lies outside the pump's range, trim_saturated when the trim ends at either end of the range in use with the same sign, and track_limit when tracking reaches either end of band[6:0]. The last codes are kept in each case.

The logic bench (``python3 benches/logic_bench.py``, cocotb in Icarus) closes the loops around an oscillator model whose parameters come from the first cut's block benches, with the values that are assumed marked as such in ``tests/cases/``. The high trim range's gains are derived as twice the first cut's on every code, not measured. The figures below are from its run on commit 7609f3a with one worker (``--workers 1``), RTL, no corner. Every case starts at its own time in the worker's simulation, so a run with two workers places the edges at other phases.

.. list-table::
   :header-rows: 1

   * - Figure
     - Result
   * - Cases that pass
     - 45 of 45
   * - Output bits X or Z after reset (reset test)
     - 0 of 41
   * - Lock after reset, N = 12 and 16 at tt, ss and ff
     - 219.8 to 240.1 µs, against 250 µs
   * - Lock after reset in the six range cases
     - 219.1 to 240.1 µs
   * - Relock after a write from N = 12 to 16
     - 235.0 µs, at 800.000 MHz
   * - Range and trim at tt, N = 12 and 16
     - low, code 6 (null at 6.29)
   * - Range and trim at ss, N = 12 and 16
     - high, code 7 (null at 7.25)
   * - Range and trim at ff, N = 12 and 16
     - low, code 4 (null at 4.33)
   * - Range at ss and −40 °C, N = 12 and 16 (bands 18 and 70)
     - high, code 7
   * - Range at ff and 125 °C, N = 12 and 16 (bands 2 and 34)
     - low, code 4
   * - Null gain of 2.5 at tt speed (band 46) and 7 % slower (band 62), N = 16
     - low, code 11 (null at 11.07), and high, code 3 (null at 3.31)
   * - Null gain beyond the high range's top (trim_end_high_range)
     - high, code 15, trim_saturated set
   * - trim_range written high with trim 3 under the trim override, tt part
     - high, code 3, locked
   * - Residual sensitivity a code where the lock and range cases' trims ended
     - 0.045 to 0.112 %/%
   * - Trim in the 12 cases of f_div/f_ref and residual
     - the model's best code in 11, one code above it in 1
   * - Trim with the window edges at their worst phases (trim_worst_phase)
     - code 8, the model's best code 9 (null at 8.81), count error 1.19
   * - Trim at the worst phases of the two-edge sampling (trim_worst_phase_both_edges)
     - code 8, the model's best code (null at 8.44), count error 1.44
   * - Largest trim count error in any case
     - 1.44 counts, against 1.5

At ss the null lies at code 7.25 of the high range, while in the low range alone it lies beyond code 15, where the first cut's trim ended saturated. The residual a code exceeds 0.1 %/% at ff in the low range (0.109 %/%) and for a null of 2.5 in the high range (0.112 %/%). Both figures follow from the amplifier's gains in the model, not from the logic. The range also follows the temperature at calibration. In temperature_ramp_tracking the tt ring, which that case's drift makes 5 % slow at −40 °C, searches band 38 at N = 16 and takes the low range.

In trim_worst_phase_both_edges the count at code 8 reads +0.5 against an exact −0.94, so the top bit is cleared, and the rounding between codes 7 and 8 still ends on the best code. With ``make synth`` (Yosys on the tt library, same commit) the logic maps to 1,961 sky130_fd_sc_hd cells, 12 of them falling-edge flip-flops, with no latch and no cell outside the library.

Blocks
------

Oscillator. The ring is starved on its pull-up by vpd, the gate of a 16/0.5 µm LVT PMOS master diode that carries the band bank's output, the V-to-I's current from vctrl and the compensation pair's difference. The pair's vd side returns its current into vpd through an LVT 8/1 µm mirror on vddr, so the tune path takes nothing from vdd and supply ripple reaches its mirror only through vddr, the rail that the gain trim steps. The V-to-I is an LVT NMOS on vctrl degenerated by a poly resistor of about 24 kΩ, and the LVT master keeps vpd above the V-to-I's source over the whole control window at ss, 1.71 V and −40 °C. The band bank switches its binary PMOS legs in their sources, with a base leg of a quarter unit, sums them into a 320/3 µm LVT mirror degenerated by about 4.9 kΩ, and filters the mirror's gate through about 2.1 MΩ and ten 10/10 µm LVT capacitors (a corner of 7.1 to 9.8 kHz over the corners and crossings) while hold is low. The filter's resistor is shorted while hold is high, from reset through the band search and the Kvco count. The unit mirror takes 2.29 times ivr_band, which falls with temperature, and subtracts nothing. The ring's NMOS devices and the bank's input and weight devices are LVT for flicker.

The range rows come from the bands bench, which searches band[6:2] as the logic does on the oscillator with its bias, sensing amplifiers, loaded phase buffers and the divider's input stage, and holds vctrl at the window's ends through 1 kΩ. In the clean run of commit aeb968c it gave 457.0 to 1261.6 MHz with 12.60 % of overlap at tt, 430.4 to 944.1 MHz with 6.63 % at ss and 523.5 to 1634.1 MHz with 19.41 % at ff (schematic). At ff, 1.89 V and 125 °C its lowest band starts at 613 MHz (standalone run of commit 2446217), so 600 MHz is out of reach there.

The figures below are from the vco block benches on the schematic, one run a corner, with the band references taken from the bias block itself. The tt column is from standalone runs of 2026-12-24 on commit a8be274. The other corners are from runs of the same day on the band bank of commit fdfc452 (vco_bands) or 0d1107c (vco_drift, vco_power), which has the same tune path, ring and bank sizes, its degeneration as one body rather than two. The bank_gate rows are from runs of 2026-12-24 on commit 3da4b6f, whose gate filter resistor is about 2.1 MΩ. The header rows are from vco_supply runs of 2026-12-25 on commit 994293e, whose header legs carry the tune pair's mirror. Kvco is read at the lock point of every 50 MHz step from 600 to 800 MHz, from the band that the search keeps at vcm and a parabola through the window's ends and vcm.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - ss, 1.71 V, −40 °C
     - ff, 1.71 V, 125 °C
     - Bench
   * - Coverage, all bands, vctrl 0.5 V to vdd − 0.5 V
     - 462 to 1279 MHz
     - not rerun
     - not rerun
     - not rerun
     - not rerun
     - vco_bands
   * - Top code (127) at vdd − 0.5 V, at least 850 MHz
     - 1282 MHz
     - 981 MHz
     - 1618 MHz
     - 1104 MHz
     - 1193 MHz
     - vco_bands
   * - Kvco at the lock points from 600 to 800 MHz, 90 to 300 MHz/V
     - 164 to 190
     - 96 to 140
     - 189 to 223
     - 127 to 178
     - 174 to 191
     - vco_bands
   * - Slope at the low and high hold points against the lock point's, 600 / 800 MHz band, at least 0.8
     - 0.66, 1.04 / 0.77, 1.03
     - not run
     - not run
     - not run
     - not run
     - vco_bands
   * - Smallest overlap of adjacent coarse bands reaching into 600 to 800 MHz, at least 5 %
     - 12.3 %
     - 6.4 %
     - 19.8 %
     - 7.0 %
     - 13.7 %
     - vco_bands
   * - Overlap across the carries from code 31 to 32 and 63 to 64
     - 15.0 %, 8.9 %
     - 11.8 %, 7.5 %
     - 18.9 %, 11.5 %
     - 11.9 %, 6.0 %
     - 15.9 %, 11.3 %
     - vco_bands
   * - Smallest overlap of any adjacent coarse bands
     - 4.2 % (from code 110)
     - 3.7 % (from code 98, 861 MHz)
     - 5.3 %
     - 2.3 % (from code 74, 872 MHz)
     - 6.2 %
     - vco_bands
   * - Band codes for 600 / 800 MHz at vcm
     - 10 / 38
     - 22 / 70
     - 2 / 22
     - 26 / 54
     - 2 / 38
     - vco_bands
   * - Ring against the bank's filtered gate at 600 / 800 MHz
     - 0.96 / 1.25 MHz/mV
     - 0.86 / 0.79 MHz/mV
     - 0.59 / 1.49 MHz/mV
     - 1.25 / 1.05 MHz/mV
     - 0.34 / 1.22 MHz/mV
     - bank_gate
   * - Corner of the filtered gate, at most 10 kHz
     - 8.27 kHz
     - 7.34 kHz
     - 9.47 kHz
     - 8.16 kHz
     - 8.56 kHz
     - bank_gate
   * - Drift at fixed band and vcm, −40 / 125 °C, within ±2.5 %
     - −2.59 / −3.78 %
     - −1.46 / −3.86 %
     - −3.52 / −0.11 %
     - −0.43 / −5.74 %
     - −3.89 / −2.10 %
     - vco_drift
   * - Header drop at the middle level (limit 80 mV)
     - 48.1 mV
     - 53.3 mV
     - 45.6 mV
     - 52.0 mV
     - 48.8 mV
     - vco_supply
   * - Down and up steps from the middle level (target 36 mV within 2 %)
     - 36.16, 36.11 mV
     - 40.11, 40.08 mV
     - 34.17, 34.22 mV
     - 39.47, 39.15 mV
     - 36.80, 36.70 mV
     - vco_supply
   * - Ring, tune, bank and header power at the band that the search keeps for 800 MHz, vctrl at vcm (budget 3.4 mW at tt)
     - 0.97 mW (798 MHz, code 38)
     - 0.92 mW (code 70)
     - 1.08 mW (code 22)
     - 0.91 mW (code 54)
     - 0.94 mW (code 38)
     - vco_power
   * - Disabled: power of the ring, tune path, band bank and header alone, vddr, ring swing
     - 13 µW, 9 µV, 0.3 mV
     - not rerun
     - not rerun
     - not run
     - not run
     - vco_power

The bank_gate bench moves the filtered gate by 14 to 16 mV with 3 nA across its resistor of 2.3 to 2.7 MΩ, from the operating point onward, and times the ring at the band that the search keeps for 600 and for 800 MHz. The ring moves by 0.34 to 1.49 MHz per mV of the gate, about twice as much as through the earlier, more degenerated mirror, but the gate's filter passes only 0.0074 of its input at 1 MHz at tt (0.080 before), so the bank's filtered gate adds 0.77 ps to the jitter estimate at ss.

A standalone model bench run at ss on commit d67eb80 (schematic, 2026-12-24) counts Kvco at 145.2, 141.1, 124.9, 112.3 and 102.8 MHz/V at the lock points of N = 12 to 16 on bands 22, 30, 42, 54 and 66, and sets cp_code 30, 34, 41, 50 and 57, with no cal_fail. The largest code leaves 10 % of the six-bit range to spare. It gives 1.80 to 1.99 MHz of bandwidth, 1.06 dB of peaking and 239.0 µs of lock time, and a jitter estimate of 11.03 ps, with the tune path at 7.58 ps, the ring 6.89, the band bank 3.12, the sensing chain 1.49, the bias 1.37, the pump 1.31 and the bank's filtered gate 0.77 ps.

The tuning curves at tt are in ``doc/plots/tuning_tt.png`` (vco_bands at tt on commit 5e53e2f, standalone, 2026-12-24, schematic, written by ``benches/plot_tuning.py``). That run covers 461.8 to 1265.6 MHz with 12.52 % of overlap between the bands that reach into 600 to 800 MHz and Kvco of 167.4 to 192.1 MHz/V at the lock points, and the slope at the low hold point is 0.66 of the lock point's at 600 MHz and 0.76 at 800 MHz. The vco_supply bench on commit 994293e (standalone, 2026-12-25, schematic, band references from ideal 10 µA sources) finds 800 MHz at code 38 and vctrl 0.958 V at tt, code 50 and 0.939 V at ss and code 30 and 0.984 V at ff, with Kvco of 178.3, 104.3 and 234.5 MHz/V there. The ring's intrinsic supply sensitivity is 1.018, 0.895 and 1.217 %/%, the sense gain that nulls it 2.00, 3.02 and 1.78, and the phase spacing error with nominal devices 1.34, 0.32 and 0.33°. At ss, 1.71 V, −40 °C it needs 3.23 of gain, at ff, 1.71 V, 125 °C 1.27 and at ff, 1.89 V, 125 °C with low resistors and capacitors 1.14.

Sensing block and amplifiers (sense block benches). Each sense amplifier's gain is set by its tail current (trim[3:0], 48 to 168 units of 0.42 µA) and by its load, which doubles when trim_range is high. The trim therefore has two overlapping ranges of sixteen codes, and the logic searches trim[3:0] inside the range that trim_range selects. The logic chooses the range from the coarse band that its search keeps (see `Control logic`_). On the first cut's ring the needed gain went roughly as 1/Kvco, but on the redesigned ring A × Kvco spreads from 248 MHz/V at ff, 1.89 V, 125 °C to 421 at ss_cold (vco_supply), while the needed gain rises with the band for 800 MHz at every corner and crossing run (1.14 at ff, 1.89 V, 125 °C on band 18, 1.27 at ff_hot on band 26, 1.78 at ff on band 30, 2.00 at tt on band 38, 3.02 at ss on band 50 and 3.23 at ss_cold on band 70, vco_supply, commit 994293e), so the band serves as the range's measure.

The sense block benches give, per amplifier (schematic):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Bench
   * - Gain at trim 0 / 8 / 15, low range
     - 1.06 / 2.18 / 3.00
     - 0.97 / 2.00 / 2.73
     - 1.07 / 2.14 / 2.93
     - sense_ac
   * - Gain at trim 0 / 8 / 15, high range
     - 2.02 / 4.00 / 5.37
     - 1.83 / 3.66 / 4.88
     - 2.02 / 3.91 / 5.21
     - sense_ac
   * - Largest gain step, low / high range
     - 0.153 / 0.280
     - 0.141 / 0.258
     - 0.149 / 0.269
     - sense_ac
   * - Gain that nulls the ring at 800 MHz (vco_supply, commit 994293e) and the range that holds it
     - 2.00, low
     - 3.02, high
     - 1.78, low
     - vco_supply, sense_ac
   * - Residual sensitivity of the range's largest trim step at that gain (limit 0.1 %/%)
     - 0.078 %/%
     - 0.077 %/%
     - 0.102 %/% (not met)
     - vco_supply, sense_ac
   * - High-pass corner, vddr to vd − vf
     - 4.57 kHz
     - 3.55 kHz
     - 6.06 kHz
     - sense_ac
   * - Flatness from 200 kHz to 5 MHz against 1 MHz, every code and range
     - within 0.05 %
     - within 0.07 %
     - within 0.05 %
     - sense_ac
   * - Delay vddr to vd − vf, worst code and range
     - 0.88 ns
     - 1.10 ns
     - 0.70 ns
     - sense_ac
   * - Noise referred to vddr at trim 15 of the low range, 5 MHz floor / 200 kHz
     - 7.5 / 9.5 nV/√Hz
     - 9.9 / 11.7 nV/√Hz
     - 6.0 / 8.2 nV/√Hz
     - sense_noise
   * - Input common mode with the gain within 10 %, both ranges
     - 0.75 to 1.40 V
     - 0.75 to 1.30 V
     - 0.70 to 1.45 V
     - sense_range
   * - Held vn_avg droop over 200 µs at 125 °C
     - −0.088 mV
     - −0.074 mV
     - −0.116 mV
     - sense_hold
   * - Power at trim 15, low / high range
     - 0.87 / 0.70 mW
     - 0.77 / 0.64 mW
     - 1.00 / 0.78 mW
     - sense_ac

The residual of one step is the gain step near the needed gain times the ring's sensitivity per unit of gain (the intrinsic sensitivity over the needed gain). The delay to the starving line adds the tune path's 0.35 ns or less (vco_supply). At the crossings the ring needs 3.23 at ss_cold, 1.27 at ff_hot and 1.14 at ff, 1.89 V, 125 °C with low resistors and capacitors (vco_supply, commit 994293e). The ranges at the crossings were measured by sense_ac on the earlier ring: 2.32 to 6.14 for the high range at ss_cold and 0.79 to 2.17 for the low range at ff_hot. The supply bench keeps code 1 of the low range at ff, 1.89 V, 125 °C, about 1.3 codes above the range's bottom. The step residuals at the crossings have not been computed. The first cut's ring needed 1.73, 3.90 and 1.33 at tt, ss and ff, and 5.33 at ss_cold at the end of its range (762 MHz). The needed gains above come from vco_supply with the band references from ideal 10 µA sources.

The flicker corner of that noise is 138 kHz at tt, 102 kHz at ss and 184 kHz at ff. The noise is an estimate from .noise with the poly resistors' thermal noise added by a separate injection, since the kit's poly resistors are silent in .noise.

The gain trim nulls the compensation's chord over its step of 36 mV each way, while the supply ripple sees the slope at the working point, so the two must agree within 1 %. The sense_chord block bench (``python3 benches/run_deck.py benches/blocks/sense_chord.sp --corner tt``) holds vn_avg at the level that sense_hold keeps, taken with sense_short closed, and sweeps vddr from 36 mV below its middle level to 36 mV above it in 2 mV steps. The amplifiers' chord, Δ(vd − vf)/Δ(vn − vn_avg) between the ends of the sweep, is compared with their slope at 1 MHz with the hold released. The amplifiers drive the tune pair, whose master sits on a fixed middle level at the tt lock point for 800 MHz (band 38, vctrl 0.93 V), so that only vd − vf moves it. The pair's chord is the change of its current into vpd (MPS's current less MF's) over the vd − vf swing of the step, and its slope is taken over the two points 2 mV either side of the middle. The chain's figure combines the two ratios. The table gives standalone runs on commit 1ecfc69 (schematic, 2026-12-25), with the amplifiers' gain as vd − vf over vn − vn_avg, twice the gain of one amplifier:

.. list-table::
   :header-rows: 1

   * - Corner
     - Range, code
     - vd − vf swing (mV)
     - Amplifiers, chord / slope
     - Amplifiers, chord against slope (%)
     - Tune pair, chord / slope (µS)
     - Tune pair, chord against slope (%)
     - Chain (%)
   * - tt
     - low, 0
     - 146
     - 2.034 / 2.129
     - −4.48
     - 18.11 / 18.10
     - +0.08
     - −4.39
   * - tt
     - low, 8
     - 303
     - 4.208 / 4.363
     - −3.55
     - 18.17 / 18.11
     - +0.34
     - −3.23
   * - tt
     - low, 15
     - 418
     - 5.813 / 6.003
     - −3.17
     - 18.28 / 18.14
     - +0.79
     - −2.40
   * - tt
     - high, 0
     - 279
     - 3.876 / 4.045
     - −4.17
     - 18.11 / 18.07
     - +0.24
     - −3.94
   * - tt
     - high, 8
     - 558
     - 7.748 / 8.020
     - −3.39
     - 18.33 / 18.09
     - +1.32
     - −2.11
   * - tt
     - high, 15
     - 748
     - 10.396 / 10.778
     - −3.54
     - 18.93 / 18.14
     - +4.35
     - +0.66
   * - ss
     - low, 0
     - 135
     - 1.879 / 1.936
     - −2.93
     - 16.19 / 16.14
     - +0.27
     - −2.67
   * - ss
     - low, 8
     - 280
     - 3.897 / 3.998
     - −2.53
     - 16.39 / 16.19
     - +1.20
     - −1.36
   * - ss
     - low, 15
     - 385
     - 5.345 / 5.485
     - −2.54
     - 16.81 / 16.32
     - +3.02
     - +0.40
   * - ss
     - high, 0
     - 257
     - 3.568 / 3.671
     - −2.80
     - 16.19 / 16.06
     - +0.82
     - −2.00
   * - ss
     - high, 8
     - 512
     - 7.123 / 7.330
     - −2.83
     - 16.92 / 16.15
     - +4.76
     - +1.79
   * - ss
     - high, 15
     - 678
     - 9.419 / 9.805
     - −3.93
     - 18.74 / 16.38
     - +14.45
     - +9.95
   * - ff
     - low, 0
     - 145
     - 2.009 / 2.134
     - −5.83
     - 21.14 / 21.13
     - +0.02
     - −5.81
   * - ff
     - low, 8
     - 295
     - 4.102 / 4.289
     - −4.37
     - 21.15 / 21.13
     - +0.08
     - −4.29
   * - ff
     - low, 15
     - 407
     - 5.649 / 5.866
     - −3.70
     - 21.17 / 21.14
     - +0.17
     - −3.54
   * - ff
     - high, 0
     - 275
     - 3.826 / 4.043
     - −5.36
     - 21.14 / 21.12
     - +0.06
     - −5.30
   * - ff
     - high, 8
     - 542
     - 7.534 / 7.837
     - −3.86
     - 21.18 / 21.12
     - +0.26
     - −3.61
   * - ff
     - high, 15
     - 726
     - 10.089 / 10.452
     - −3.47
     - 21.27 / 21.13
     - +0.67
     - −2.83

Every code of both ranges misses 1 % in the amplifiers, by 2.5 to 5.8 %, and the bench's worst over all 32 codes is −4.48 % at tt, −3.93 % at ss and −5.83 % at ff. The amplifiers' LVT input pair (30/0.25 µm, 10 to 35 µA a side) runs in weak to moderate inversion, where ±36 mV reaches well into its tanh-like law, and the input pair's own current gives the same figure within 0.9 point. The tune pair's mirror is an LVT 8/1 µm pair on vddr, which keeps MD's drain 0.37 V or more above Vdsat over every sweep. The pair's chord lies within 0.8 % of its slope on the low range at tt and ff and on every code at ff, and grows with the swing to +3.0 % on the low range at ss and to +4.35 % at tt and +14.4 % at ss at the top of the high range, where the swing is largest. The bench does not print the tails' margin, which set that expansion at ss on the earlier mirror. At the codes that the supply bench keeps for 800 MHz (8 of the low range at tt, 5 of the high range at ss and 7 of the low range at ff) the chain's chord is 3.23, 0.06 and 4.43 % below its slope, so the trimmed compensation is that much too strong for the ripple. With the ring's intrinsic sensitivity of 1.018, 0.895 and 1.217 %/% (vco_supply), that leaves about 0.033, 0.001 and 0.054 %/% against the 0.01 %/% that the supply budget allows the chord. The master diode and the ring's own response to vpd are not part of this bench (pending ``trim_chord_slope``).

Bias (bias block benches). The pump's reference icp is vcm from the vdd string across a V/R resistor, so that icp × R follows only vdd. ivr_band comes from the bandgap loop instead (mostly VBE/R with a small ln(24) VT/R part, high_po resistors, 20 µA a branch mirrored down to about 10 µA, and about 100 pF on its gate line), so that the band bank does not follow vdd and its current falls with temperature, and igm_band from the constant-gm core. The ivr_band rows are from standalone runs of 2026-12-24 on commit f67aa9e (tt) and 61a243e (ss, ff); the other rows are from the runs before the bandgap's resistors changed, which left those outputs within 0.1 % at tt:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Bench
   * - icp (V/R)
     - 10.00 µA
     - 8.24 µA
     - 12.39 µA
     - bias_static
   * - ivr_band (bandgap)
     - 9.94 µA
     - 9.02 µA
     - 11.28 µA
     - bias_static
   * - ivr_band at −40 / 27 / 125 °C
     - 11.79 / 9.94 / 7.16 µA
     - 10.69 / 9.02 / 6.48 µA
     - 13.37 / 11.28 / 8.17 µA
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
   * - Sensitivity to the bias block's supply of ivr_band / igm_band / icp
     - 0.005 / 0.19 / 1.11 %/%
     - 0.003 / 0.15 / 1.12 %/%
     - 0.005 / 0.22 / 1.08 %/%
     - bias_supply
   * - Ring sensitivity to the bias block's supply alone (limit 0.02 %/%)
     - 0.0031 %/% (commit eca4d47)
     - −0.0109 %/% (before)
     - −0.0107 %/% (before)
     - bias_supply
   * - Ring drift on the bias block's own currents, −40 / 125 °C
     - −2.65 / −1.12 % (commit f67aa9e)
     - −12.5 / +4.0 % (before)
     - −2.28 / −0.82 % (before)
     - bias_drift
   * - Settling to 1 % after enable
     - 0.76 µs (commit f67aa9e)
     - 2.52 µs (before)
     - 1.68 µs (before)
     - bias_enable
   * - Power
     - 0.369 mW
     - 0.332 mW
     - 0.434 mW
     - bias_static

bias_supply runs the ring on a clean supply with the bias block's supply 20 mV below and above it, at vctrl = vcm on the band nearest 800 MHz. The V/R current into the band bank moved the ring by 0.51 %/% at tt there before ivr_band moved to the bandgap. At the crossings the ring moves 0.0002 %/% at ss_cold and −0.0017 %/% at ff_hot. What remains comes from igm_band, whose constant-gm core follows vdd by 0.15 to 0.25 %/%.

bias_drift holds vctrl at the bias block's own vcm and feeds the ring from the bias block, where vco_drift uses fixed currents taken at tt. With the V/R ivr_band it gave −1.35 / −0.53 % at tt, −11.7 / +2.3 % at ss and −2.48 / +0.15 % at ff. Across the crossings ivr_band goes from 8.88 to 10.22 µA at ss_cold and from 9.49 to 9.40 µA at ff_hot, at the crossing's own temperature, and igm_band does not change. The bandgap's gate-line capacitor slows the settling after enable from 0.81 µs to 2.0 µs at tt, inside the logic's 5 µs wait, and the bias block's power rises from 0.278 to 0.369 mW at tt.

The bandgap's resistors now put most of ivr_band on VBE/R, so the band bank takes its temperature slope from that one falling current (2.29 times ivr_band) and no longer subtracts the constant-gm current, whose noise the subtraction doubled against the signal. In the model bench at ss (standalone run of commit f67aa9e, N = 16) the bias line of the jitter estimate is 0.56 ps and the bank's 2.59 ps, 2.65 ps together, against 1.37 and 3.12 ps before, and the total is 10.73 ps. The bandgap adds noise to ivr_band below about 1 MHz, where the band bank passes it to the ring. In the model bench at tt (N = 16, schematic) the bias block's share of the jitter estimate is 9.5 ps against 5.7 ps with the V/R ivr_band, and the total 24.1 ps against 22.5 ps. The same run gives a bandwidth of 1.808 to 2.037 MHz, 0.875 dB of peaking and a lock time of 244.1 µs, against 1.869 to 2.061 MHz, 0.861 dB and 244.1 µs before.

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
     - 96.5 / 104.3 %
     - 94.6 / 105.4 %
     - 96.0 / 100.9 %
     - pfd_charge
   * - Slope of charge against phase error over ±100 ps in 25 ps steps, as a share of Icp (limit 0.9 to 1.1, monotonic)
     - 1.00 to 1.04
     - 0.99 to 1.05
     - 0.96 to 1.07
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
   * - Static phase offset, where the net charge per cycle crosses zero (target under 30 ps)
     - +5.9 ps
     - +3.7 ps
     - +11.2 ps
     - pfd_charge
   * - Up against down charge of the selected leg in the zero-error cycle (target within 1.5 %)
     - −1.65 %
     - −0.78 %
     - −4.27 %
     - pfd_charge
   * - First cycle's charge after the code turns on, against the later cycles
     - −0.38 fC
     - +0.42 fC
     - +0.18 fC
     - pfd_charge
   * - Monitor trip against its tap, high / low (±1 mV steps)
     - 0.31 / 0.30 mV
     - 0.33 / 0.31 mV
     - 0.29 / −0.71 mV
     - monitor_threshold
   * - Monitor trip against 0.6 V and vdd − 0.6 V, high / low (target 20 mV)
     - 0.6 / 1.4 mV
     - 30.6 / 30.4 mV
     - 29.6 / 29.6 mV
     - monitor_threshold
   * - Monitor decision after the ref edge, high / low
     - 1.06 / 0.47 ns
     - 1.22 / 0.65 ns
     - 0.87 / 0.40 ns
     - monitor_threshold
   * - Monitor load on vctrl, largest from 100 kHz to 20 MHz at 0.6, 0.9 and 1.2 V (target 5 % of C2)
     - 9.7 fF (0.64 %)
     - 10.0 fF (0.66 %)
     - 9.6 fF (0.64 %)
     - monitor_load
   * - Monitor kickback on vctrl on the loop filter, worst of the high tap, mid-window and the low tap (target 1 mV)
     - 0.36 mV
     - 0.24 mV
     - 0.50 mV
     - monitor_kickback
   * - Pump current per code against a sixteenth of the bias block's icp, codes 16, 19, 32, 58 and 63, both legs
     - 0.997 to 1.005
     - 1.000 to 1.006
     - 0.995 to 1.006
     - pump_unit (sign-off bench pump)

The pump has six binary legs in units of 0.625 µA (cp0 is a half unit of two unit devices in series), and the bias block's V/R current sets the unit. Every leg's source switches on each up or dn edge. Its cascode leads into out when cp_code selects the leg and into its own rail otherwise, so a leg that a new code selects starts with its inner node at the running level. The cascode gate lines vcasn and vcasp are each set by ten long diodes fed through a 1.41 µm wide xhigh_po resistor (about 28 µA), so that the legs' switching cannot pull them away from their levels while the loop runs. The table's pfd_charge and cp_current figures at tt, ss and ff were rerun with these lines (standalone runs of 2026-12-23) and agree with the earlier runs shown here within 1 ps of offset, 0.2 point of leg share and 0.02 µA of current, with the same slopes to two decimals; the ss_cold and ff_hot figures below are from the earlier runs.

The window monitor keeps vctrl off its comparators. vctrl drives only the gates of two followers, an LVT PMOS follower for the low comparator and an NMOS follower for the high one, each fed through a kit xhigh_po resistor, and each comparator compares its vctrl follower with an equal follower of its tap, so the followers' level shift cancels. The taps are vdd/3 and 2 vdd/3 of a poly divider, so they miss 0.6 V and vdd − 0.6 V by about 30 mV at 1.71 and 1.89 V (pending ``monitor_thresholds``). A 100 fF capacitor on each follower output holds the comparators' kick, and the monitor draws 14 to 22 µA. Every monitor figure above is from the schematic at commit 5b46dda or its netlist twin 7fdaacf (standalone block runs of 2026-12-23). At the crossings ss_cold, ff_hot, ss_passive_low and ff_passive_high the load is at most 10.0 fF, the kickback at most 0.41 mV and the decision within 1.93 ns.

The late-leg shares, slopes, static offsets, zero-error charges and first-cycle charges at tt, ss and ff come from standalone runs of 2026-12-24 on the schematic of commit 28b8258, whose up gate line is lifted early on upb and carries a dummy that takes back its pass gate's charge, and whose cascode lines' p pass devices have their wells on vcasn. The 4 ns pulse currents, the gain at ±1 ns and the reset overlap are from the runs of 2026-12-23 on commit 41e0b51 and were not rerun. At the crossings the static offset is −13.1 ps at ss_cold, +4.7 at ff_hot, +2.3 at ss_passive_low and +12.0 at ff_passive_high, with zero-error charge differences of +3.01, −1.45, −0.48 and −4.48 % and slopes within 0.99 to 1.07 Icp, except 1.01 to 1.10 at ss_cold. The charges miss 1.5 % at tt, ff, ss_cold and ff_passive_high, where the down cascode conducts about 60 ps after its source turns off (pending ``pump_static_offset``). The pump bench reads the pump's up and down currents by operating point at five codes with its reference from the bias block, as in the core, and takes the unit as a sixteenth of the bias block's icp in the same run, since that V/R current follows the poly resistor's corner by design (the unit is 0.515 µA at ss and 0.774 µA at ff). Its rows pump_unit_low and pump_unit_high (0.9 to 1.1) are the project's own and catch the pump_reference_width fault, which reads 0.250 to 0.253 at tt, ss and ff.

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
