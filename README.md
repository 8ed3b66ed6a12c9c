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

RESULTS_TABLE

Every figure above comes from the schematic (no block is drawn yet). Rows that are not built or not met stand in `signoff/pending`, which CI prints, each with its reason.

## Running it

You need ngspice, xschem, GNU make, Python 3 with the packages in `requirements.txt`, and the SKY130 PDK under `$PDK_ROOT`. Sign-off uses `signoff`, a tool that this project needs and does not contain. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list.

To run the lock transient at tt on a fresh machine and write its plot to `doc/plots/lock_tt.png`:

```
python3 -m pip install -r requirements.txt && make lock-plot
```

To run the tests (the project's own tests, then `signoff run signoff/pll.toml` whole):

```
python3 -m pip install -r requirements.txt && make check
```

CI runs `.ci/run`, which installs the packages, builds every netlist from its schematic, runs `make check` and prints `signoff/pending`.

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
