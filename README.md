# DRAM PHY clock PLL on SKY130

This is an integer-N clock PLL for the DRAM PHY of a SKY130 memory controller. It multiplies a 50 MHz reference by N = 12 to 16 and gives eight phases, 45° apart, from 600 to 800 MHz, on a 1.8 V ± 5 % supply from −40 to 125 °C. The loop is a type-II charge-pump PLL around a four-stage pseudo-differential feedforward ring. A supply-noise sensing block and two amplifiers steer the ring's direct-to-feedforward strength ratio against ripple on the ring's supply, so the PHY's clock does not follow the noise of the digital core beside it.

## Block diagram

```
 ref_clk -> pfd -> charge_pump -> loop_filter --vctrl--+--> vco_tune --vpd--> vco_stage x4 (ring on vddr) --> phase_buffer x8 --> clk_out[7:0]
             ^       cp_code[4:0]    hold, vcm         |       ^      ^                  |
             |                                         |  band_bank  vd, vf               +--> phase_buffer --> divider (N) --> div_clk
             |                        vctrl_monitor <--+  band[6:0]   ^
             |                                                 sense_amp x2 (trim[3:0]) <-- supply_sense <-- vddr
             +------------------------------ div_clk                               supply_header (trim_step) <-- vdd
```

The analog top is `pll_core` in `spice/pll_core.spice`. Its leaf cells are xschem schematics in `xschem/`, and the levels above them (`vco_ring`, `vco`, `divider`, `pll_core`) are SPICE subcircuits in `spice/`. The control logic that sequences start-up and runs the calibrations is not built yet, so every bench sets the codes that it would set.

## Results

The figures below come from the schematic netlists (no block is drawn yet). The loop figures are from the `signoff run` of 2026-12-22 at commit 54c3ef0 (loop bench, all transistors, N = 16, 2 ns phase step, 2.5 µs). In that run the ff loop bench did not finish within its limit on a machine shared with five other simulations, and since then the search runs and the probe have been shortened, so a new run starts from slightly different presets. The other figures are from the block benches named in the datasheet. A row that is not met, or whose bench is not built, stands in `signoff/pending` with its reason.

| Row | Limit | Result | Corner | Source and run |
|---|---|---|---|---|
| lock_typical | at most 100 ps | 438 ps, not met | tt | schematic, loop bench |
| lock_typical_count | 0 cycles | 0 | tt | schematic, loop bench |
| lock_every_corner | at most 100 ps | 438 ps (tt), 169 ps (ss), ff not finished, not met | all | schematic, loop bench |
| lock_every_corner_count | 0 cycles | 0 (tt), 0 (ss), ff not finished | all | schematic, loop bench |
| power | at most 14 mW | 6.71 mW | tt | schematic, loop bench, every phase buffer loaded by 100 fF |
| agreement_phase_step | at most 20 % | 67.7 % (tt), 49.6 % (ss), ff not finished, not met | all | model against the schematic, loop bench |
| range_low, range_high, band_overlap | 600 MHz, 800 MHz, 5 % | 406 to 1164 MHz and 11.0 % for the bands in use (tt) | tt, ss, ff | schematic, vco_bands block bench; the bands row bench is not built |
| supply sensitivity, spur, quadrature, jitter, bandwidth, lock time, logic, flow | see the specification | not built | | |

The lock transient at tt, with the model's response for the same presets, is in `doc/plots/lock_tt.png` (written by the loop bench's plot routine from the tt run of that sign-off run). The tuning curves at tt are in `doc/plots/tuning_tt.png` (written by `benches/plot_tuning.py` from the vco_bands block bench).

The transistor loop settles far more slowly than the model predicts and keeps an offset of about 400 ps at tt, so lock_typical is not met yet. `doc/failures.rst` records what was found so far.

## Running it

You need ngspice, xschem, GNU make, Python 3 with the packages in `requirements.txt`, and the SKY130 PDK under `$PDK_ROOT`. Sign-off uses `signoff`, a tool that this project needs and does not contain. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list.

To run the lock transient at tt on a fresh machine and write its plot to `doc/plots/lock_tt.png`:

```
python3 -m pip install -r requirements.txt && make lock-plot
```

It runs the band search, the preset trim and the 2.5 µs loop on one thread, about 75 minutes at tt.

To run the tests (the project's own tests, then `signoff run signoff/pll.toml` whole):

```
python3 -m pip install -r requirements.txt && make check
```

CI runs `.ci/run`, which installs the packages, builds every netlist from its schematic, runs `make check` and prints `signoff/pending`. The sign-off runs the loop bench at tt, ss and ff side by side, which takes about 80 minutes on a machine with three free cores.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells as xschem schematics, with the reason for each device size beside it |
| `spice/` | Upper levels, with estimated wire loads between blocks |
| `benches/blocks/` | Block testbenches, run with `python3 benches/run_deck.py DECK --corner tt` after `make netlist` |
| `benches/pll_bench.py` | The loop bench: band search, presets, the closed transistor loop and its figures |
| `benches/standins/` | Behavioural stand-ins used to close the loop before the transistor blocks existed; never part of the IP netlist |
| `pll/` | Measurement code and the phase-domain model |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `doc/` | Datasheet, design review, failure notes and plots |

## Notes on the netlists

Every MOS device carries the kit symbol's junction areas and perimeters. The kit has no wire-capacitor device, so the estimated wire loads between blocks are plain capacitors named `cw_NET`, at about 0.1 fF per µm of metal. All designed resistors and capacitors are kit devices.
