# DRAM PHY clock PLL on SKY130

This is an integer-N clock PLL for the DRAM PHY of a SKY130 memory controller. It multiplies a 50 MHz reference by N = 12 to 16 and gives eight phases, 45° apart, from 600 to 800 MHz, on a 1.8 V ± 5 % supply from −40 to 125 °C. The loop is a type-II charge-pump PLL around a four-stage pseudo-differential feedforward ring. A supply-noise sensing block and two amplifiers steer the ring's direct-to-feedforward strength ratio against ripple on the ring's supply, so the PHY's clock does not follow the noise of the digital core beside it.

## Block diagram

```
 ref_clk -> pfd -> charge_pump -> loop_filter --vctrl--+--> vco_tune --vpd--> vco_stage x4 (ring on vddr) --> phase_buffer x8 --> clk_out[7:0]
             ^       cp_code[5:0]    hold, hold_sel         |       ^      ^                  |
             |                                         |  band_bank  vd, vf               +--> phase_buffer --> divider (N) --> div_clk
             |                        vctrl_monitor <--+  band[6:0]   ^
             |                                     sense_amp x2 (trim[3:0], trim_range) <-- supply_sense <-- vddr
             +------------------------------ div_clk                   supply_header (step_up, step_down) <-- vdd
```

The analog top is `pll_core` in `spice/pll_core.spice`. Its leaf cells are xschem schematics in `xschem/`, and the levels above them (`vco_ring`, `vco`, `divider`, `pll_core`) are SPICE subcircuits in `spice/`. The control logic `pll_ctrl` in `rtl/pll_ctrl.sv` sequences start-up, runs the band search, the Kvco count and the gain trim, tracks the band in lock and watches lock. The analog benches do not run the logic yet, so each sets the codes that the logic would set.

## Results

Every figure below comes from the schematic netlists (no block is drawn yet) or from the phase-domain model with parameters measured on them, and each names its bench and run. Each row names its run. A clean run is `.ci/run` on a clean clone with an empty HOME, with the three corners side by side. The loop bench gives each figure from one of two runs. The settling run has the transistor bias, detector, pump, filter and window monitor around an oscillator and divider fitted at that corner to the transistor oscillator's own runs, starts at the target frequency with a 2 ns phase error and runs 3 µs, and its lock error is the largest offset over the last 20 reference cycles once the loop's slow tail, fitted with the model's time constant, is taken away. The transistor run has every block on transistors, starts from a free-running state with the pump code on, runs four reference cycles in step with the divider, then takes a 1 ns phase step, and runs 0.425 µs in all. The model starts from the phase error, frequency and filter voltages measured at the step. Both runs use the pump at the code that the Kvco count gives. The model takes the loop's impedance at vctrl from an .ac run of the core. A row that is not met, or whose bench is not built, stands in `signoff/pending` with its reason.

| Row | Limit | tt | ss | ff | Source and run |
|---|---|---|---|---|---|
| lock_typical, lock_every_corner | at most 100 ps | 18.60 ps | 17.28 ps | 18.90 ps | schematic, loop bench, settling run, tail fitted away, clean run of commit d88d5f2 (at ff the run of commit edf65d6 fitted 51 edges against 50 and read 21.52 ps) |
| static phase offset (not a row) |  | 18.03 ps | 16.98 ps | 18.36 ps | schematic, loop bench, settling run, clean run of commit d88d5f2 |
| lock_typical_count, lock_every_corner_count | 0 cycles | 0 | 0 | 0 | schematic, loop bench, transistor run, clean run of commit d88d5f2 |
| power | at most 14 mW at tt | 6.998 mW | 6.681 mW | 7.522 mW | schematic, loop bench, transistor run, every phase buffer loaded by 100 fF, clean run of commit d88d5f2 |
| agreement_phase_step | at most 20 % | 3.36 % | 8.80 % | 1.02 % | model against the schematic, loop bench, transistor run, clean run of commit d88d5f2 |
| agreement_frequency_step | at most 20 % | 5.03 % | 16.24 % | 2.11 % | model against the schematic, freqstep bench, 0.5 % reference step, clean run of commit d88d5f2 |
| bandwidth_low, bandwidth_high | 1.2 to 2.8 MHz | 1.911 to 2.243 MHz | 1.797 to 1.996 MHz | 1.893 to 2.331 MHz | model with schematic parameters and the core's impedance at vctrl, model bench, every N, count right, off by two, and counted at the far end of the temperature range, clean run of commit d88d5f2 |
| peaking | at most 1.5 dB | 0.904 dB | 1.067 dB | 1.022 dB | as above |
| lock_time | at most 250 µs | 243.06 µs | 241.78 µs | 244.44 µs | pll_ctrl in Icarus around an oscillator model of the model bench's own figures, longer of N = 12 and 16, clean run of commit d88d5f2 |
| jitter (at ss), an estimate | at most 12 ps | 13.21 ps | 10.67 ps | 13.34 ps | model with simulated sensitivities and device noise, model bench, N = 16 alone (N = 12 to 15 are not estimated, pending), clean run of commit d88d5f2 |
| pump_unit_low, pump_unit_high (the project's own) | 0.9 to 1.1 | 0.9972 to 1.0052 | 0.9996 to 1.0057 | 0.9951 to 1.0060 | schematic, pump bench, current per code against a sixteenth of the bias block's icp, clean run of commit d88d5f2 |
| logic_bench | 0 failures | 0 (53 of 53 cases pass) | | | RTL (no corner), logic bench around the oscillator model, clean run of commit d88d5f2 |
| logic_reset | 0 unknown outputs | 0 | | | RTL (no corner), reset test in Icarus, clean run of commit d88d5f2 |
| range_low | at most 600 MHz | 451.4 MHz | 424.7 MHz | 517.6 MHz | schematic, bands bench, lowest coarse band at vctrl 0.5 V, with bias, sensing and loaded buffers, clean run of commit d88d5f2 |
| range_high | at least 800 MHz | 1261.3 MHz | 942.3 MHz | 1634.8 MHz | schematic, bands bench, highest coarse band at vdd - 0.5 V, same run |
| band_overlap | at least 5 % | 12.77 % | 6.45 % | 19.63 % | schematic, bands bench, adjacent coarse bands reaching into 600 to 800 MHz, same run |
| ref_spur | at most -35 dBc | -81.96 dBc | -89.08 dBc | -77.10 dBc | schematic, spur bench, worse of N = 12 and 16, vctrl's reference tone at lock with Kvco from the Kvco count's chord, clean run of commit d88d5f2 |
| ref_spur_mismatch | at most -35 dBc, 10 samples | worst -78.71 dBc over 10 of 10 samples (sample 2) | | | schematic, spur bench, mismatch samples at tt, each with its own band search and Kvco count and the nominal oscillator's free run, clean run of commit d75a5f9 |
| quadrature | at most 3 deg, 30 samples | worst 14.08 deg over 30 of 30 samples (not met) | | | schematic, quad bench, loaded buffer outputs at 800 MHz, mismatch samples at tt, clean run of commit d88d5f2 |
| supply_200k, supply_1m, supply_5m | at most 0.4 %/% after trim | 0.090, 0.093, 0.161 %/% (trim 8) | 0.081, 0.088, 0.121 %/% (trim 5, high range) | 0.198, 0.202, 0.251 %/% (trim 7) | schematic, supply bench, the trim kept as the logic keeps it with its window edges at their worst phases; 200 kHz quasi-static, 1 and 5 MHz from one 1 µs run of the two sines; clean run of commit d75a5f9, which repeats the standalone runs of commit b06b2f0 to the last digit |
| supply_ff_hot_200k, _1m, _5m (the project's own) | at most 0.4 %/% after trim | | | 0.122, 0.125, 0.184 %/% (trim 1) at 1.89 V and 125 °C with the ff corner's low resistors and capacitors | schematic, supply bench, clean run of commit d75a5f9 |
| supply_case_200k, _1m, _5m (the project's own) | at most 0.4 %/% | 0.026, 0.034, 0.136 %/% (one code off, trim 7) | 0.362, 0.378, 0.383 %/% (trim 9, found at −40 °C) | 0.345, 0.347, 0.378 %/% (trim 1, found at 125 °C) | schematic, supply bench's case, clean run of commit d75a5f9 |
| flow | see the specification | not built | | | |

The model bench counts Kvco on transistors at every N as the control logic does and measures the six-bit pump at the counted code. The jitter estimate at N = 16 (model with simulated sensitivities and device noise, clean run of commit 9dafac1) is 10.67 ps at ss, with the tune path (7.39 ps) and the ring (6.87 ps) its largest sources; at tt and ff it is 13.21 and 13.34 ps, over 12 in the stretch row jitter_every_corner. The band bank takes its temperature slope from one falling bandgap current and subtracts nothing, so the bias and bank lines are small at ss. The model bench at ff finishes again: the core runs start the ring below the header's vddr, stop ngspice's transient operating point, and try the detector and then the ring left to the solver (see the design failures). The phase-noise plot in `doc/plots/phase_noise_ss.png` (`make phase-noise-plot`) is from a standalone run of commit d177793 and has not been redrawn for this design.

The spur bench fits vctrl's reference tone at lock for N = 12 and 16 with Kvco from the Kvco count's chord at each lock point, and the quad bench tunes the oscillator with its loaded buffers to 800 MHz for each mismatch sample (see the datasheet). The core runs' working-state check allows vcm within 0.1 V of vdd/2, as the quad bench does, since mismatch of the bias string moves vcm by about 15 mV of sigma. A spur sample searches its band and runs the Kvco count on its own oscillator, and takes the free run that corrects the chord's lock point and starts its spur run from the nominal oscillator. In the clean run of commit d75a5f9 every one of the 10 spur samples at tt gave a figure on the schematic, from -85.96 to -78.71 dBc (-84.37 to -79.44 dBc in the clean run of commit d88d5f2, when each sample made its own free run). The quadrature row misses by a wide margin, mostly from the phase buffers' minimum first inverters, and is pending with a first repair on its branch.

The supply bench (`make supply CORNER=...`) trims the sensing gain as `pll_ctrl` does, from short transistor runs at the header's two step levels turned into the logic's window counts at their worst phases, and then, at the 800 MHz lock point with vctrl on the filter's capacitors, puts 20 mV peak to peak of 1 MHz and 5 MHz together on vdd for 1 µs, beside two runs that hold vdd 10 mV down and 10 mV up. A fit of two tones, a constant and a slope to the ring's instantaneous frequency gives the 1 MHz and 5 MHz sensitivities, and the frequency change between the two held levels gives the 200 kHz one, quasi-static, since a period of 200 kHz would take a 5 µs run (see the datasheet). Beside it, the same bench runs the ripple with the trim one code off at tt and found at the other end of the temperature range at ss and ff (rows supply_case_200k, _1m and _5m, see the datasheet). The sign-off's ff corner is cold, so at ff the bench also runs the ripple at 1.89 V and 125 °C with the same low resistors and capacitors and the trim kept there (rows supply_ff_hot_200k, _1m and _5m), where the ring needs the least compensation gain. Runs that do not depend on each other, such as the band searches and trims at the two temperatures and the ripple runs, go side by side, up to nine at once. The compensation pair's mirror sits on vddr, so the trim's step on vddr sees every path by which supply ripple reaches the tune path.

The window monitor puts at most 10 fF on vctrl, since vctrl drives only the gates of two followers. The loop's runs with the pump on now use a 1 TOhm node shunt: the 1 GOhm shunt of the operating point had held the settling run about 70 ps off its phase through the pump's floating inner nodes (see the design failures). The static phase offset in the settling run is now +15.5 to +20.8 ps, near the pfd_charge block bench's +8 to +12 ps in periodic steady state at tt. The bands bench (`make bands CORNER=...`) searches the bands as the logic does on the oscillator with its bias, sensing and loaded buffers; it gives 457 to 1262 MHz at tt and 613 MHz at the bottom at ff, 1.89 V, 125 °C (standalone run of commit 2446217), where 600 MHz is still out of reach (pending `range_low_ff_hot_high_supply`). Its ring fault, a closure without its crossing, reads 0 MHz at every point and fails range_high.

The single all-transistor settling run (`make loop-transistors CORNER=tt`, commit 94408c2, 2.5 µs from the presets with a 2 ns phase error) ended at 13.05 ps with a count error of 0 and 6.71 mW, within 13.3 % of the model. It took 2,536 CPU seconds for the 2.5 µs alone. It has not been rerun since the band bank, the pump and the window monitor changed. Its lock transient is in `doc/plots/lock_transistors_tt.png`, and the loop bench's two runs at tt of commit d6d84e3 are in `doc/plots/lock_tt.png`. The tuning curves at tt are in `doc/plots/tuning_tt.png` (written by `benches/plot_tuning.py` from the vco_bands block bench at tt, commit 5e53e2f).

The control logic maps to 2,191 sky130_fd_sc_hd cells with no latch (`make synth` on the tt library, clean run of commit 4996983). The trim stamps its count windows on both edges of ref_clk, keeps the nearer of the last two codes, always takes four windows, and chooses one of the amplifiers' two gain ranges from the band that its search keeps. Band tracking steps at most once in 112 µs, five time constants of the band bank's gate filter at its slowest crossing, and all 53 cases of the logic bench pass (see the datasheet).

## Running it

You need ngspice, xschem, Yosys, Icarus Verilog, GNU make, Python 3 with the packages in `requirements.txt`, and the SKY130 PDK under `$PDK_ROOT`. Sign-off uses `signoff`, a tool that this project needs and does not contain. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list.

To run the lock transient at tt on a fresh machine and write its plot to `doc/plots/lock_tt.png`:

```
python3 -m pip install -r requirements.txt && make lock-plot
```

It runs the loop bench at tt on one thread, about 16 minutes with two other corners beside it. `make loop-transistors CORNER=tt` runs the whole transistor loop for 2.5 µs instead, about 50 minutes.

To run the tests (the project's own tests, then `signoff run signoff/pll.toml` whole):

```
python3 -m pip install -r requirements.txt && make check
```

CI runs `.ci/run`, which installs the packages, builds every netlist from its schematic, synthesises the control logic, runs `make check` and prints `signoff/pending`. The sign-off runs the loop, frequency-step, model, spur, quad, bands, supply and pump benches at tt, ss and ff (the spur and quad benches also at their mismatch samples at tt) beside the logic bench, then the four faults. It starts the benches in the order of the specification's rows, so the bands, model and supply benches first and the loop and frequency-step benches last. A deck that another bench of the same pass has run with the same text and the same included files is not run again: the bench waits for that run and takes its output and files, linked from `build/signoff/pll/shared_runs`, or, where that run failed, fails the same way without running. The model bench starts by making the loop bench's presets and runs and the frequency-step bench's run, as its own comparison of the model with the transistors, beside its own band searches, counts, noise and trim runs, and those two benches take them; the spur samples take the nominal oscillator's free run from the spur bench at tt; and the model, spur, loop and frequency-step benches share their band searches, held levels, bias operating point, filter and pump runs. The model bench runs its band search and Kvco count for the five N at once and then its reset, far-temperature count, impedance, pump and free runs side by side, so it may run a dozen simulations at once, and the supply bench up to nine. The supply bench takes its 200 kHz figure from two 200 ns quasi-static runs and its 1 and 5 MHz figures from one 1 µs run. The clean run of commit ff706e1 (2026-12-27, eight cores, empty HOME) gave every figure of the clean run of commit d75a5f9 again to the last digit, took 309 runs from another bench (283 from the model bench) and ended in SIGNOFF OPEN after 118 minutes 3 seconds and 49,742 CPU seconds (user and system), the spec check 6,379 seconds and the faults 655 (4 of 4 caught), against 125 minutes 10 seconds, 52,835 CPU seconds, 6,598 and 863 seconds for commit d75a5f9 on a similar day. In that run the spec check ended with the cores mostly idle: the loop and frequency-step benches at ff repeated the four operating-point attempts that had failed in the model bench (219 and 217 CPU seconds), and the logic bench took 4.8 minutes on two workers. The commits after it take a failed run from the bench that made it, give the logic bench six workers (2.4 minutes in a standalone run of the RTL on commit cd69ffa, the same verdicts) and let the filter fault's band search run ahead (the same figures, caught). No whole CI run covers them: the model, loop and frequency-step benches at ff under `signoff sim` on commit 9874637 gave every figure of the clean run of commit ff706e1 again, with the loop bench taking the model bench's failed runs. This machine's speed varies from day to day: the clean run of commit d88d5f2 took 76 minutes and 30,373 CPU seconds and that of commit edf65d6 192 minutes and 70,078 CPU seconds, and CI stopped the submissions of commits a404506, 709d6b1, cfa75a4 and 930f774 at 120 minutes. The whole run is about five times the 10,800 CPU seconds that a two-core machine could run in CI's 120 minutes (pending `ci_two_cores`), and it has not been run under `taskset -c 0,1`.

To run the loop bench at a crossing outside the sign-off corners, for example slow and cold:

```
make loop-crossing CORNER=ss_cold
```

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells as xschem schematics, with the reason for each device size beside it |
| `spice/` | Upper levels, with estimated wire loads between blocks |
| `benches/blocks/` | Block testbenches, run with `python3 benches/run_deck.py DECK --corner tt` after `make netlist` |
| `benches/core_runs.py` | What the loop, frequency-step, model and noise benches share: settings, deck writing, the reduced core, band search, Kvco count, presets and probes |
| `benches/loop_bench.py`, `benches/freqstep_bench.py`, `benches/model_bench.py`, `benches/transistor_bench.py` | One script for each command bench and for `make loop-transistors` |
| `benches/supply_bench.py` | The supply bench and its cases: the gain trim as the logic runs it, then three tones on vdd |
| `benches/impedance.py` | The .ac run of the core's impedance at vctrl that the loop model takes |
| `benches/noise.py` | The noise sources of the jitter estimate, measured at the corner |
| `benches/standins/` | Behavioural stand-ins, among them the fitted oscillator and divider of the settling run; never part of the IP netlist |
| `rtl/` | The control logic pll_ctrl |
| `benches/logic/`, `benches/logic_bench.py` | The logic bench (cocotb in Icarus) and its reset test |
| `pll/` | Measurement code, the phase-domain model and the logic bench's oscillator model |
| `tests/` | Tests of the measurement code and models, their cases, and the planted faults |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `doc/` | Datasheet, design review, failure notes and plots |

## Notes on the netlists

Every MOS device carries the kit symbol's junction areas and perimeters. The kit has no wire-capacitor device, so the estimated wire loads between blocks are plain capacitors named `cw_NET`, at about 0.1 fF per µm of metal. All designed resistors and capacitors are kit devices.
