Design review
=============

The plan was reviewed before any circuit existed by working concrete cases through it: headroom, range, stability and start-up at the worst corner, the logic's sequences, the budgets and the CPU time of the longest run. Each finding below gives the failing case, its severity, the fix that the design carries, and the test or run that covers it. Where that test is not built yet, the table says so and the item stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A constant-gm pump current makes Icp·R move as 1/(µ·R), from 0.68 to 1.53 times nominal over temperature, so the loop bandwidth leaves 1.2 to 2.8 MHz at the ss-hot and ff-cold ends.
     - high
     - The pump's reference is a V/R current, vcm across a poly resistor of the same type as the filter resistor, so Icp·R follows only vdd. Kvco is held to 130 to 210 MHz/V.
     - The bias block bench prints icp × R at −40, 27 and 125 °C on both resistor corners. The model rows on bandwidth and peaking are not built yet.
   * - R2
     - A chopped trim count near f_ref has no resolution, because the chop halves count 32 or 33 whatever the residual sensitivity.
     - high
     - sense_hold freezes vn_avg during the trim, and each bit counts three contiguous windows (512 off, 1,024 on, 512 off).
     - supply_sense has sense_hold and its droop is measured in its block bench. The logic bench cases at 1 − 1/64, 1 + 1/128, 1 − 1.41 % and 1 + 1.71 %, each with residual sensitivity 0 and ±0.15 %/%, end within one code of the model's best code.
   * - R3
     - Band legs fed by a constant-gm current move the ring by 10 to 22 % over temperature, so a part calibrated warm loses lock cold, and the lock detector does not see slow slips.
     - high
     - The band current is a weighted sum of V/R and constant-gm currents, band[6:0] has two fine bits for tracking in lock, and lock is lost when the running cycle difference reaches two.
     - The oscillator block bench prints the drift at vcm over temperature. The logic bench's case with a 0.4 % residual drops locked 5.1 µs after the error starts, and its −40 to 125 °C ramp keeps lock as tracking steps the band from 58 to 51. The bands bench and the model's ramp are not built yet.
   * - R4
     - Band search starts before C_avg has charged, so the amplifiers read a supply step of several percent and the top bit of the search is wrong.
     - high
     - sense_short joins vn_avg to vn through reset and band search and opens when the trim starts.
     - supply_sense has sense_short, and its settling is measured in its block bench. The logic bench cases with C_avg discharged at enable and the target within 1 % above and below the top bit's boundary end on the model's band. The transistor start-up runs at the crossings are not built yet.
   * - R5
     - One transistor loop run for both the phase step and the frequency step needs about 5.5 µs of simulation, 34 minutes a corner, and a shorter run ends unsettled.
     - high
     - The phase step (loop, 2.5 µs) and the frequency step (freqstep, 3 µs, started in lock) are separate benches, and every bench prints its CPU time.
     - The loop bench prints its CPU time and CPU seconds per simulated µs; see `CPU time of the full netlist`_. The freqstep bench (0.4 µs on transistors, started in lock) prints its CPU time too: 600 s at ss and 1,080 at ff in standalone runs.
   * - R6
     - A 20 kHz high-pass corner and a 3 ns compensation path give 0.41 %/% at 200 kHz and 5 MHz against 0.4.
     - medium
     - High-pass corner at most 8 kHz (C_avg = 25 pF) and compensation path delay at most 1.5 ns.
     - The sensing block bench prints the high-pass corner and the phase at 200 kHz and 5 MHz. The supply rows with the trim one code off are not built yet.
   * - R7
     - The jitter budget had no line for the sensing chain, which moves the ring at 4 to 11 times Kvco and adds 7.6 to 12.2 ps.
     - medium
     - A budget line of 10 nV/√Hz referred to vddr with a flicker corner under 200 kHz.
     - The sensing block bench runs .noise at the top trim code. The model's jitter row with the sensing chain as its own source is not built yet.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - After a write of N = 16 to a part locked at N = 12, the band stays where it was, 800 MHz is out of reach, and nothing returns to the band search.
     - high
     - On a change of N or a loss of lock the sequencer clears locked, turns the pump off, holds vctrl at vcm and reruns the band search.
     - The logic bench case relock_n12_to_n16 locks at N = 12, writes N = 16 and relocks at 800.000 MHz.
   * - 2
     - A divider that divides by 15 at N = 16 gives a count error of −20, which passes a limit of at most 0.
     - high
     - count_error is the absolute value of the count less 20 N.
     - The measurement tests check one count too low, one too high and a divider that divides by 15.
   * - 3
     - A band step from 63 to 64 in lock turns six legs off and one on with up to 1 ns of skew, which aims the ring at 480 or 1070 MHz for that time.
     - medium
     - The band bank's summed current is filtered by about 100 ns before it joins vco_tune, and the compensation path stays unfiltered.
     - The filter is in band_bank. The 63-to-64 step in lock on transistors is not run yet (pending ``band_carry_step``).
   * - 4
     - A trim made cold is stale hot, and the supply bench always trims afresh at its own temperature.
     - medium
     - A temperature-tracking target for the compensation gain against the ring's sensitivity, and a supply run with the code trimmed at the opposite extreme.
     - Not built yet (pending ``trim_temperature_drift``).
   * - 5
     - The on-minus-off count has up to three counts of error, which can leave 0.42 %/% after trim against 0.4.
     - medium
     - The trim step is raised to about 4 % of the supply, three counts are budgeted, and the supply bench quantises its window edges as the logic does.
     - The supply header's step leg is sized for about 4 %. The logic stamps each window edge on both edges of ref_clk, so the count is good to 1.5 counts, and keeps the nearer of the last two codes. The logic bench cases trim_worst_phase and trim_worst_phase_both_edges place the window edges at their worst phases and end within one code of the model's best (count errors 1.19 and 1.44). The quantised supply bench is not built yet (pending ``trim_count_error``).

Review of the first transistor cut
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R8
     - Kvco at the 800 MHz lock point spreads from 94 MHz/V at ss to 268 at ff, so no fixed pump current keeps the bandwidth within 1.2 to 2.8 MHz.
     - high
     - The control logic counts Kvco with vctrl held at vcm − 0.3 V and vcm + 0.3 V and sets cp_code = round(C/Δc).
     - The logic bench cases with Kvco at both ends of its range, outside it (cal_fail) and with the counts off by two. The filter's hold gate now takes vcm − vdd/6 and vcm + vdd/6 from the bias string (filter_hold block bench), and the model bench counts Kvco on transistors at every N and corner and checks bandwidth and peaking with the count off by two. The pump still has five bits of 1.25 µA (pending ``pump_code_range``), so the model bench measures the nearest five-bit code and scales it.
   * - R9
     - The ring needs a compensation gain of 3.54 at ss, above the trim's top of about 3, and a 0.15 %/% trim step leaves no room in the supply budget.
     - high
     - The trim spans the needed gain at every corner and crossing with 10 % to spare, in steps of at most 0.1 %/%.
     - The sense amplifiers have two gain ranges on trim_range, and pll_ctrl chooses the range from the coarse band that its search keeps, against a threshold for each N. On the redesigned ring the vco_supply and sense_ac block benches put the needed gain at 800 MHz (2.05 at tt, 3.15 at ss, 1.81 at ff, 3.62 at ss_cold and 1.27 at ff_hot) inside the chosen range with 10 % to spare, with the largest step leaving at most 0.099 %/%. The logic bench's range cases (slow and fast parts at both ends of N, a null in the overlap) choose as the model does. The needed gain at 600 MHz is not run (pending ``compensation_gain_ss``).
   * - R10
     - The whole transistor loop runs at about 1,470 CPU seconds per simulated µs under load, and the 2.5 µs runs at three corners took 106 of CI's 120 minutes.
     - high
     - The lock rows come from two runs at every corner: a settling run with a fitted oscillator and divider, and a transistor run of 0.45 µs started in lock. The 2.5 µs all-transistor run is ``make loop-transistors``.
     - The loop bench prints the CPU time of each run and of the whole bench at every corner; see `CPU time of the loop bench`_.
   * - R11
     - At ss the pump's down current reaches 44 % of full current 300 ps after its edge, and at ff the detector's gain near zero phase error falls to 2.6 fC/ns.
     - medium
     - The reset pulse lets both legs reach 90 % of full current, and the charge against phase error has a slope of 0.9 to 1.1 Icp over ±100 ps at every corner.
     - The detector's reset gate is a NOR of separately buffered states, and the pump's gate switches are LVT and wider. In the pfd_charge block bench (5 ps steps, reltol 1e-4) the late leg reaches 94 % or more of full current before either detector output falls at tt, ss, ff, ss_cold and ff_hot, and the charge against phase error is monotonic with a slope of 0.91 to 1.09 Icp over ±100 ps at tt, ss, ff and ff_hot. The first cut's flat spot at ff was mostly the bench's 20 ps step. At ss_cold the slope reaches 1.12 Icp and the static phase offset −96 ps (pending ``pump_flat_spot_ff``).
   * - R12
     - A quarter-width unit leg leaves cp_code 16 untouched, and a ring that stops could crash the bench instead of failing a row.
     - medium
     - The pump fault is a reference diode four times too wide, and the bands bench reads a stopped ring as 0 MHz.
     - The fault pump_reference_width is in the sign-off configuration and must fail pump_unit_low in the short pump bench. The fault ring_straight_closure swaps the closure's pair, so the ring latches at every point of the bands bench, which reads 0 MHz and fails range_high at tt, ss and ff in 43 to 90 CPU seconds a corner (standalone runs of commit ed15c50 on a patched copy).
   * - R13
     - At ss, 1.71 V and −40 °C the bands crowd above 775 MHz, Kvco near 800 MHz falls to about 65 MHz/V and bands 15 and 16 overlap by 4.1 %.
     - high
     - The ring and band bank keep their headroom at the slow and cold crossing, with Kvco of at least 90 MHz/V, 5 % overlap across the binary carries and a top band of 850 MHz on the drawn ring.
     - The ring's master, starving and pull-down devices are LVT and the band bank switches PMOS legs in their sources. The vco_bands block bench at tt, ss, ff, ss_cold and ff_hot gives Kvco of 98 to 234 MHz/V at every lock point from 600 to 800 MHz, at least 6.9 % overlap between adjacent bands that reach into 600 to 800 MHz and 8.4 % across the carries, and a top band of 952 MHz or more at vdd − 0.5 V on the schematic. The model bench on the merged design counts Kvco at 99.2 MHz/V at the 800 MHz lock point at ss (cp_code 58, no cal_fail). Bands near 900 MHz overlap by 4.7 % at ss (pending ``band_overlap_top``), the drawn ring is not built, and at ff, 1.89 V and 125 °C the lowest band stays above 600 MHz (pending ``range_low_ff_hot_high_supply``). The bands bench and the crossing runs are not built yet (pending rows range_low, range_high and band_overlap, and ``crossing_runs``).
   * - R14
     - Pairing each reference edge with the next feedback edge miscounts by N when the phase error changes sign inside the window, as the first sign-off's ff count of 16 shows.
     - high
     - Each reference edge is paired with its nearest feedback edge within half a reference period, and the oscillator edges are counted between the feedback edges paired with the first and last reference edges of the window.
     - The measurement tests with the phase error changing sign in both directions, which read 16 with the old pairing, and one edge too few or too many.
   * - R15
     - A one-sided 4 % trim step nulls the chord of the frequency, which leaves −0.19 %/% at the operating point.
     - high
     - The step is centred, 2 % down and 2 % up, with the header's middle level in normal operation.
     - The control logic drives step_up and step_down in the trim windows (logic bench). The header's three levels are built, with the steps balanced within 1 % at tt, ss and ff (vco_supply), but their size follows the header's on-resistance (pending ``header_middle_level``). The supply bench is not built yet.
   * - R16
     - The band bank's current moves about 1.2 %/% with vdd through the bias block, which the trim cannot see.
     - high
     - The currents into the band bank and V-to-I do not follow vdd, within 0.02 %/% of ring frequency.
     - ivr_band comes from a bandgap current. The bias_supply block bench puts 20 mV on the bias block's supply alone and moves the ring by at most 0.012 %/% at tt, ss, ff and the crossings. The bandgap's noise raises the jitter estimate at tt (pending ``bias_noise``).
   * - R17
     - With 256-cycle counts and a 0.5 µs wait, g spans 0.67 to 1.46 against the window's 0.63 to 1.52, before curvature and drift.
     - high
     - 512-cycle counts after a 4 µs wait, a pump of 0.625 µA units and a detector slope within ±10 %.
     - The control logic counts 512 reference cycles after a 4 µs wait (logic bench), and the hold taps settle C1 within 3.1 µs at ss (filter_hold). The pump has six binary legs of 0.625 µA, and a deselected leg's cascode runs into its own rail so that a newly selected leg gives no first-pulse charge (pfd_charge, under 1.1 fC at every corner and crossing). The model bench measures the pump at the counted code and at the codes of a count off by two, at every N. It also repeats the band search and the Kvco count for N = 12 and 16 at the end of the temperature range farther from the corner's own (−40 °C for ss, 125 °C for tt and ff) and evaluates the bandwidth with that code. On the merged design the codes counted at ss reach 58 at N = 16 and 55 when counted cold, inside the six-bit range. The detector and pump slope lies within 0.91 to 1.09 Icp over ±100 ps at tt, ss, ff and ff_hot, and reaches 1.12 at ss_cold (pending ``pump_flat_spot_ff``).
   * - R18
     - A full period of 200 kHz on a third of the core takes over 25 minutes at ff.
     - medium
     - The three tones run together over a quarter period, on the oscillator and sensing cells alone, with a fit of the known tones.
     - The supply bench runs the oscillator with its bias, header, sensing and filter cells alone. Its 200 kHz figure is quasi-static, from two 200 ns runs, and 1 and 5 MHz share one 1 µs run (commit b06b2f0).
   * - R19
     - With device bypass on, the band bank's filtered gate drifts by 2 to 5 mV and the ring follows it at about 4.6 MHz per mV, which made the first loop runs wander.
     - high
     - Every bench that runs the oscillator sets bypass=0. The ring's sensitivity to that gate is still to come down to 0.5 MHz per mV.
     - The loop bench and the vco block benches run with bypass=0, and ``make loop-transistors`` at tt locks (see the datasheet). The bank_gate block bench moves the filtered gate by a few mV and times the ring: the first cut's undegenerated mirror read 2.8 MHz per mV at tt, as the bypass drift showed, and the redesigned bank, degenerated by about 5.9 kΩ, reads 0.39 to 0.86 MHz per mV over tt, ss, ff and the crossings (pending ``bank_gate_sensitivity``). The noise bench's 0.18 MHz per mV came from resistor transfers that read the ac sweep's scale, now fixed. The model bench's jitter estimate lists the bank and its filtered gate as sources of their own: 6.4 and 1.6 ps at ss on the merged design.

Review after the logic and model landing
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R20
     - The settling run's 2.5 µs leaves 28 to 37 ps of the loop's slow tail (time constant 0.75 to 1.45 µs), so its lock error mixes that tail with the pump's static offset.
     - high
     - The settling run lasts a fixed 3 µs from the target frequency, and a fit of A + B·exp(−t/τ) over its last microsecond, with τ fixed at the model's slow pole, takes the tail away. lock_error_ps is the largest offset that remains, and the static offset A, the fit's residual and the raw reading are printed beside it.
     - The measurement tests recover A within 3 ps from a synthetic tail with 2 ps of edge noise and fail with τ off by two or the sign swapped. In the clean run of commit 014c553 the settled error is 20.93 ps at tt (A = −20.57 ps, raw 39.63 ps) and 26.42 ps at ss (A = −25.82 ps, raw 52.12 ps).
   * - R21
     - The window monitor hung 100 kΩ and 1.5 pF on vctrl, as large as C2, and the model read R, C1 and C2 from the filter cell alone.
     - high
     - The comparators sit behind followers, so vctrl sees two gates. The model takes the impedance at vctrl from an .ac run of the core with the pump idle at each bench's own lock point, fitted as R, C1, C2 and one RC branch, which is dropped when its corner lies outside 10 kHz to 200 MHz.
     - monitor_load, monitor_kickback and monitor_threshold at tt, ss, ff and the four crossings give at most 10.0 fF on vctrl (0.67 % of C2), a kickback of at most 0.50 mV and decisions 0.4 to 1.9 ns after the ref edge. The model's test holds the fitted impedance within 5 % of a core .ac table from 100 kHz to 20 MHz, where the filter cell's values alone miss by 28.9 %. The benches print the capacitance beyond the filter cell (77 to 81 fF) and the fit's error (under 0.2 %). The phase-step agreement at ss moved from 12.3 to 22.9 % and the frequency-step agreement from 10.0 to 41.2 % between the clean runs of commits 1cb622b and 014c553 (the same in the run of a0e1bd1, where ff moved from 20.15 to 13.33 %). The model's impedance moved ss by 0.2 point. The cause was the transistor run's start: its first divider edge was placed at the free run's frequency (255 ps early at ss), the pump code switched on in the run pulled vctrl by 6 mV, and the pump's first pulses from its operating point lost up to 21 fC. The run now starts with the code on and the detector and pump solved at the preset, runs four cycles in step before the compared ones, and the model starts from the phase error, frequency and filter voltages measured there (see the design failures). With the matched pump, standalone runs at ss gave 14.11 % for the phase step (earlier pump) and 11.03 % for the frequency step, and the loop bench at ss_cold 4.13 %.
   * - R22
     - When the trim search ended at code 0, pll_ctrl ran a fifth window, and a part whose null lies below code 1 locked at about 283 µs.
     - high
     - The search always takes four windows, and code 0's count is taken from the counts at codes 1 and 4. The model bench runs pll_ctrl in Icarus at N = 12 and 16 around an oscillator model of its own measurements (band law, Kvco chord, and the trim response from .ac runs of the reduced core at six trim states) and takes the lock time and the trim code from that run.
     - The logic bench cases lock_null_below_code_1_n12 and _n16 lock at 238.3 and 240.2 µs (282.1 and 284.0 µs on the old logic), and the trim_bottom cases check the choice between codes 0 and 1. The model's lock-time tests hold it against a timeline typed from the RTL's waits and against the RTL's own run within 0.3 µs. The model bench's runs of pll_ctrl give 242.28 µs at tt and 242.88 µs at ss (clean run of commit 014c553).
   * - R23
     - At ff, 1.89 V, 125 °C the lowest searchable band runs at 667 MHz with vctrl at the bottom of the Kvco count, so 600 MHz is out of reach.
     - high
     - The band bank, V-to-I and bias are redesigned together, with a base leg of a quarter unit and a V-to-I that is linear over the whole window.
     - A V-to-I with a native input in a flipped follower, referred to a bias-derived level near 0.5 V, gave hold-point slopes of 0.82 to 0.96 of the lock point's, Kvco of 111 to 248 MHz/V at the 800 MHz lock points and counted codes of at most 51 at tt, ss, ff and the five crossings (vco_bands, commit b09f2c6), but it doubled the tune path's line of the jitter estimate (14.17 ps at ss, clean run of commit 701f130) and still left the lowest band at 628 MHz at fast, hot and high supply (``ff_hot_high``, now among the crossings). It was withdrawn, and the LVT-input V-to-I with the quarter-unit base leg stays (pending ``range_low_ff_hot_high_supply``). A second attempt, a 5 V native input with a tracking offset, reached 565 MHz there but left 0.67 at the high hold point at ss_cold and raised the jitter at ss to 12.24 ps (branch tune3). A third, a PMOS fade pair beside the LVT V-to-I on a filtered 0.38 vdd reference, met the hold-point slopes at tt, ss, ff, ss_cold and ff_hot_high (0.83 to 1.67), put band 2 at 597.5 MHz there and gave 11.89 ps at ss (branch tune4, commit 07b9965), but its reference filter has no short from reset and the ring does not start at code 2 at ss_cold, so it is not merged yet.
   * - R24
     - At ss, 1.71 V, −40 °C the band bank's output device leaves saturation at the codes that 840 MHz needs.
     - high
     - Wider output and mirror devices with less degeneration.
     - The output mirror is 320/3 µm LVT over about 3.3 kΩ. The bank_headroom block bench gives the output device 0.372 V beyond Vdsat at code 66 (857 MHz) and 0.074 V at code 110 at ss, 1.71 V, −40 °C, with the step per code within 3 % of nominal (commit 0d1107c).
   * - R25
     - The bias block's noise reaches the ring through the band bank's 72 kHz gate filter, and the bank's sum of V/R and constant-gm currents adds their noise.
     - high
     - A gate filter at 10 kHz or less, shorted from reset and while vctrl is held, and a temperature slope from terms of one sign.
     - The gate filter has its corner at 7.12 to 9.83 kHz over tt, ss, ff and the five crossings (bank_gate, commit 3da4b6f), and pll_ctrl steps band tracking at most once in 112 µs, five time constants at the slowest crossing, ff with high resistors and capacitors (logic bench, 53 of 53 cases at commit f14c353, the tt ramp at 412 °C/ms among them). The model bench at ss on the bank of commit fdfc452 put the bias line of the jitter estimate at 1.38 ps, the bank's at 3.17 ps and its filtered gate at 0.79 ps, with a total of 11.09 ps. The temperature slope still subtracts the two currents, since the V/R current is flat and no same-sign mix falls with temperature (pending ``bias_into_bank``).
   * - R26
     - The pump's flicker was gated by the detector's duty d, as its white noise is, and the sensing chain was measured at a trim state other than the logic's.
     - low
     - The pump's white noise is gated by d and its flicker by d², and the sensing chain is measured at the range and code that the model bench's own run of pll_ctrl gives.
     - A known-answer test of a gated 1/f source (flicker passes at d², white at d). The model bench measures the sensing chain at trim 7 in the low range at tt and trim 4 in the high range at ss (clean run of commit 014c553), and the jitter estimate is 16.61 ps at tt and 16.47 ps at ss.
   * - R27
     - The pump's static phase offset, −96 ps at ss, 1.71 V, −40 °C, takes the lock error past 100 ps there.
     - high
     - The pulsed up and down charges are to match within 1.5 % at every corner and crossing.
     - pfd_charge prints static_offset_ps and the pulsed charge mismatch. The third recorded attempt (an early pull-up and a charge dummy on the up gate line, and the cascode lines' pass wells on vcasn) gives −13.1 to +12.0 ps over tt, ss, ff and the four crossings, against −46.8 to −98.5 ps before, with the pulsed charges within 1.5 % at ss, ff_hot and ss_passive_low but 1.65 to 4.48 % apart at tt, ff, ss_cold and ff_passive_high (commit 28b8258, pending ``pump_static_offset``). On it the loop bench at ss_cold settles to 23.98 ps with a count error of 0 (commit d67eb80), but the loop's settling run at the counted code holds a static offset of +54 to +88 ps at tt, ss and ff that pfd_charge at the loop's own code and vctrl does not show (pending ``pump_static_offset``).

Review after the spur and quadrature landing
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R31
     - The compensation gain that the ring needs moves 15 % at ss and 30 to 40 % at ff between −40 and 125 °C, while the amplifiers' gain comes from a fixed trim of a constant-gm tail.
     - high
     - The amplifiers' gain is to follow the ring's need over temperature within 3 %.
     - The supply bench's case runs ss hot and ff cold with the other end's trim (rows supply_case_200k, _1m and _5m), 4 to 14 % under the limit. ff hot with the cold trim fails in a review's runs, unrun here (pending ``trim_temperature_drift``).
   * - R32
     - The trim nulls the chord of the compensation over its step, while the ripple sees the slope at the working point.
     - medium
     - The amplifiers' and the tune pair's chord over the step are to stay within 1 % of their slope.
     - The sense_chord block bench prints both at tt, ss and ff: the amplifiers' chord lies 2.5 to 5.8 % under their slope and the tune pair's is off by up to 11.6 % at ss (commit 1a7c810, pending ``trim_chord_slope``). The supply bench measures the rows on the trimmed code, so the residual that this leaves is inside its figures.
   * - R33
     - A quarter period of 200 kHz with the tones started as cosines cannot separate the 200 kHz tone from a constant and a slope, and each tone starts with a 10 mV step.
     - medium
     - The tones start as sines from the mean level with C_avg at its running level, the run covers one period of 200 kHz, and the fit takes three tones, a constant and a slope.
     - The supply bench's fit tests recover known tones on a drifting frequency within 2 %, with the tones given in both orders, and fail on a short, skipped, garbled or flat input. Since commit b06b2f0 the 1 and 5 MHz sines start from the mean over 1 µs, and 200 kHz is quasi-static.
   * - R34
     - The compensation pair's mirror on vdd let ripple reach vpd outside the trim's vddr step: 0.48 %/% at ff, 125 °C, low passives.
     - high
     - Mirror moved onto vddr, LVT 8/1 µm.
     - Rows supply_ff_hot_200k, _1m and _5m: 0.125 to 0.182 %/%.
   * - Model fault
     - No circuit fault moved a row of the model on a run that CI can afford, since a fault on a model row reruns the whole model bench, about 1,100 CPU s, at every corner.
     - medium
     - The model bench's loop part runs alone on the same code path, and the fault filter_resistor_width (the filter's series resistor on the 2.85 µm body at the same length, 0.23 of its value) runs it at N = 16 and tt, where it must exit with bandwidth_min_mhz below 1.2 MHz.
     - In the project's fault run the patched copy gave 0.705 MHz of bandwidth and 5.40 dB of peaking at tt, against 1.879 MHz and 0.887 dB unpatched, in about 190 CPU s each (commit 17f4d7c). Standalone patched runs at ss and ff gave 0.624 and 0.843 MHz.

CPU time of the full netlist
----------------------------

A 0.2 µs transient of the whole transistor core at tt (every block as transistors, eight 100 fF loads, the loop bench's options: trap, a 25 ps maximum step, bypass, KLU and a 1 GΩ node shunt) took 294 CPU seconds on one thread: 10,382 accepted and 3,369 rejected time points. That is about 1,470 CPU seconds per simulated µs, so the 2.5 µs loop run takes about an hour a corner, twice the 30 minutes after which the specification lets two shorter runs serve in its place. In the sign-off run of 2026-12-22, with five other simulations on the machine, the 2.5 µs loop run took 3,352 CPU seconds at tt and 2,960 at ss, and at ff the bench had not finished after 110 minutes, since an ff step costs about 1.4 times a tt step. The loop bench has since moved to the specification's two runs (see `CPU time of the loop bench`_). Matrix loading (device evaluation) takes about 75 % of the time. Relaxing reltol from 1e-3 to 3e-3 saved 36 % but moved oscillator edges by up to 119 ps over 40 ns, so it is not used.

CPU time of the loop bench
--------------------------

The loop bench prints the CPU time of each of its runs. In the standalone runs of 2026-12-22 at commit d6d84e3, with the three corners side by side on one machine, the whole bench took 953 CPU seconds at tt, 838 at ss and 1,339 at ff, against a target of 25 minutes (1,500 seconds) a corner. The 0.425 µs transistor run is the largest part: 565, 490 and 848 seconds, about 1,300 CPU seconds per simulated µs at tt and 1,940 at ff. The settling run with the fitted oscillator takes about 200 seconds for 2.5 µs at every corner, and the band search about 70 seconds, since its decks leave out the divider, detector, pump and monitor. The bench's time-out in the sign-off configuration is 30 minutes, so that a corner that runs a little past its target under CI's load is reported with its time rather than lost. A whole ``.ci/run`` on a clean clone of commit 58723f3 with an empty HOME, on this 8-core machine, took 19 minutes, with the loop bench at 847 CPU seconds at tt, 691 at ss and 1,116 at ff. A second clean run, of commit 037bd31, took 931 seconds, with the loop bench at 621, 537 and 907 CPU seconds.

In the sign-off run of a clean clone of commit 5282780 (2026-12-23), with the loop, frequency-step and model benches at three corners and the logic bench running side by side, the spec check took 1,899 seconds. The benches took 808, 704 and 1,235 CPU seconds (loop), 660, 529 and 1,243 (frequency step) and 440, 406 and 719 (model) at tt, ss and ff, each under the 25-minute target. The pump fault then reruns the model bench at three corners, about another 10 minutes, so a whole ``.ci/run`` comes to about 45 minutes against the 60 allowed. In the clean run of commit 1cb622b (2026-12-23), with the six-bit pump at the counted code, the redesigned ring and the model bench's count at the far end of the temperature range, the whole ``.ci/run`` took 50.5 minutes: 1,974 seconds of spec check and 1,043 of faults. The benches took 1,212, 1,003 and 1,497 CPU seconds (loop), 949, 702 and 1,310 (frequency step) and 836, 649 and 993 (model) at tt, ss and ff, so the ff loop bench is at its 25-minute target with no margin.

In the clean run of commit a0e1bd1 (2026-12-23), with the 3 µs settling run, the follower monitor and the short pump bench in place of the pump fault's model rerun, the whole ``.ci/run`` took 42 minutes and the faults 21 seconds. The benches took 1,570, 1,329 and 1,958 CPU seconds (loop), 1,216, 923 and 1,438 (frequency step) and 1,052, 973 and 1,407 (model) at tt, ss and ff. The loop bench is over the 25-minute target at tt and ff, and its time-out is 45 minutes while that target stays open. In the run before it, of commit 014c553, the loop bench at ff ran past the 30-minute time-out then in force and the model bench at ff past its 25-minute one.

In the clean run of commit a8be274 (2026-12-24), with four in-step cycles ahead of the compared ones in the transistor runs and the frequency step's run shortened to keep its length, the whole ``.ci/run`` took 36 minutes and the faults 19 seconds. The benches took 1,254, 1,069 and 1,603 CPU seconds (loop), 995, 818 and 1,243 (frequency step) and 934, 789 and 1,239 (model) at tt, ss and ff. Only the loop bench at ff is over the 25-minute target, by about 100 seconds, and its time-out stays at 45 minutes.

In the clean run of commit 467e1c0 (2026-12-24), with the spur and quad benches added (the spur bench at three corners and ten mismatch samples, the quad bench at thirty), the whole ``.ci/run`` took 64 minutes, the spec check 3,626 seconds and the faults 166 seconds, over the 60-minute target. The benches took 1,112, 887 and 1,478 CPU seconds (loop), 831, 657 and 1,194 (frequency step), 1,118, 907 and 1,357 (model), 1,129, 929 and 1,301 (spur) and 577, 440 and 573 (bands) at tt, ss and ff, each under the 25-minute target. The sign-off ran the bands, model, spur and quad benches first and the loop and frequency-step benches last, so the loop bench at ff set the end of the run.

In the clean run of commit 53c9753 (2026-12-25), with the supply and supply_cases benches and the fault filter_resistor_width added, the whole ``.ci/run`` took 87 minutes and 30,640 CPU seconds, the spec check 4,847 seconds and the faults 368. The benches took 1,084, 936 and 1,509 CPU seconds (loop), 874, 701 and 1,219 (frequency step), 859, 709 and 1,153 (model), 762, 661 and 1,093 (spur), 1,300, 1,286 and 1,339 (supply), 1,298, 1,450 and 1,591 (supply_cases) and 443, 334 and 435 (bands) at tt, ss and ff, with 6,421 for the spur bench's ten samples and 2,075 for the quad bench's thirty. The loop bench at ff and supply_cases at ff are over the 25-minute target, and the whole run is nearly three times the 10,800 CPU seconds that two cores could give in CI's 120 minutes (pending ``ci_two_cores``).
