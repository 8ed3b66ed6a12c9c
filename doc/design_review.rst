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
     - supply_sense has sense_hold and its droop is measured in its block bench. The logic bench cases at 1 − 1/64, 1 + 1/128, 1 − 1.41 % and 1 + 1.71 % are not built yet.
   * - R3
     - Band legs fed by a constant-gm current move the ring by 10 to 22 % over temperature, so a part calibrated warm loses lock cold, and the lock detector does not see slow slips.
     - high
     - The band current is a weighted sum of V/R and constant-gm currents, band[6:0] has two fine bits for tracking in lock, and lock is lost when the running cycle difference reaches two.
     - The oscillator block bench prints the drift at vcm over temperature. The bands bench, the temperature ramp in the model and the logic case with a 0.4 % residual are not built yet.
   * - R4
     - Band search starts before C_avg has charged, so the amplifiers read a supply step of several percent and the top bit of the search is wrong.
     - high
     - sense_short joins vn_avg to vn through reset and band search and opens when the trim starts.
     - supply_sense has sense_short, and its settling is measured in its block bench. The model and logic case with C_avg discharged at enable, and the transistor start-up runs at the crossings, are not built yet.
   * - R5
     - One transistor loop run for both the phase step and the frequency step needs about 5.5 µs of simulation, 34 minutes a corner, and a shorter run ends unsettled.
     - high
     - The phase step (loop, 2.5 µs) and the frequency step (freqstep, 3 µs, started in lock) are separate benches, and every bench prints its CPU time.
     - The loop bench prints its CPU time and CPU seconds per simulated µs; see `CPU time of the full netlist`_. The freqstep bench is not built yet.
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
     - Not built yet (pending ``relock_on_change``), since the control logic is not built.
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
     - The supply header's step leg is sized for about 4 %. The quantised supply bench is not built yet (pending ``trim_count_error``).

CPU time of the full netlist
----------------------------

A 0.2 µs transient of the whole transistor core at tt (every block as transistors, eight 100 fF loads, the loop bench's options: trap, a 25 ps maximum step, bypass, KLU and a 1 GΩ node shunt) took 294 CPU seconds on one thread: 10,382 accepted and 3,369 rejected time points. That is about 1,470 CPU seconds per simulated µs, so the 2.5 µs loop run takes about an hour a corner, twice the 30 minutes after which the specification lets two shorter runs serve in its place. The loop bench still runs the whole transistor loop at every corner, side by side. In the sign-off run of 2026-12-22, with five other simulations on the machine, the 2.5 µs loop run took 3,352 CPU seconds at tt and 2,960 at ss, and the whole bench 74 and 65 minutes; at ff the bench had not finished after 110 minutes, since an ff step costs about 1.4 times a tt step. The bench limit is now 115 minutes, and the specification's two-run method is the way to bring ss and ff under 30 minutes. Matrix loading (device evaluation) takes about 75 % of the time. Relaxing reltol from 1e-3 to 3e-3 saved 36 % but moved oscillator edges by up to 119 ps over 40 ns, so it is not used.
