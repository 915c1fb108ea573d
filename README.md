# obetra

obetra is a square-root-domain trans-admittance universal biquad on SKY130 at 1.8 V. It is the vibration channel of an industrial condition-monitoring chip. It takes one voltage input and delivers low-pass, band-pass, high-pass, notch and all-pass currents into a current-input converter. Its natural frequency f0 tunes from 50 to 100 kHz with a bias current, and Q is set by a ratio of two control currents.

We follow the state-space synthesis of Square-Root-Domain Second-Order Trans-Admittance Type Universal Filter Design (section 2). The two state equations are mapped through the MOS square law into currents, so f0 grows as the square root of I0 and Q = 1/(2 - k). The published design ran on a 3 V long-channel process. On SKY130 the translinear devices are long nfet_01v8_lvt in deep n-well with bodies tied to their sources, the loops are in up-down form with their grounded sources on a shared reference VL, which a regulator holds near 0.40 V, and each state capacitor is a bank of cap_mim_m3_1 units that two static pins set to 10, 13.3, 16.7 or 20 pF to recentre f0 against the spread of beta.

## Block diagram

```
 VIN, VREF --> converter --UP--> square_root --KP--+
 (pair, tail IG0)       --UM--> square_root --KM--+--> signal_mirror: Ik = IT0/4 + (KP - KM)/2
                                                                      |
                        +------ Ik + IB - Ifb (state-2 input) <-------+
                        v
                 state_core C2 --x2--> state_core C1 --x1--+
                        ^                                   |
                        +---- Ifb ---- q_feedback <-- x1 - x2 + IB    (I05, I06)
 x1, x2, Ik, Ifb lines --> output_mirror --> ILP, IBP, IHP, INOTCH, IAP
 I0, I05, I06, IG0, IT0 --> bias_mirror (input diodes, unit copies) --> every block
 vl_regulator --> VL of every loop and state capacitor
```

The leaf cells (converter, square_root, squarer_divider, capacitor_bank, state_bias, bias_mirror, vl_regulator, signal_mirror, output_mirror) are xschem schematics typed out by `xschem/make_schematic.py` from hand-written SPICE in `xschem/src/`, and netlisted at build time. state_core, q_feedback and the obetra top level are hand-written SPICE. state_core is drawn by `layout/state_core.tcl` from its flattened netlist (`layout/flatten.py`). The datasheet is `doc/datasheet.md`.

## Results

The figures below come from `signoff run signoff/obetra.toml`, which CI runs on every landing, on the schematics (the core is drawn, but signoff/obetra.toml does not give it a layout key yet, so nothing in the whole filter is extracted, and the model is not built). tt is 1.8 V and 27 C, ss_cold 1.62 V and −40 C, ff_hot 1.98 V and 85 C, ss_hot 1.62 V and 85 C, ff_cold 1.98 V and −40 C. Each bench tunes the filter at its corner first (capacitor code and I0 for 80 kHz). At ss_cold, ss_hot and ff_hot the filter finds no working operating point yet, so those corners give no value; the design failure notes say why.

| Row | Limit | tt | ff_cold | ss_cold, ss_hot, ff_hot | Source | Status |
|---|---|---|---|---|---|---|
| f0_bottom | at most 50 kHz | 40.1 kHz | 36.5 kHz | no value | schematic (the row asks for extracted) | pending |
| f0_top | at least 100 kHz | 128.2 kHz | 125.2 kHz | no value | schematic (the row asks for extracted) | pending |
| f0_top_stretch | at least 150 kHz (stretch) | 128.2 kHz | 125.2 kHz | no value | schematic | stretch, not met |
| q | 0.8 to 1.25 | 0.94 | 1.01 | no value | schematic | pending |
| g0 | 3.5 to 6.5 uS | 5.32 uS | 7.76 uS | no value | schematic | pending |
| thd | at most 2 % | 1.95 % | 3.89 % | no value | schematic | pending |
| function | 5 of 5 outputs | 5 | 4 | no value | schematic | pending |
| function_typical | 5 of 5 outputs, tt only | 5 | | | schematic | met |
| stability | at most 50 us | 11.9 us | 16.2 us | no value | schematic | pending |
| startup | at most 500 us | 128 us | 127 us | no value | schematic | pending |
| power | at most 200 uW, tt only | 194 uW | | | schematic | met |
| mismatch | at least 0.95 of 40 samples at ss_cold | | | no value | schematic | pending |
| dynamic_range | at least 48 dB | | | | model (estimate) | not built |
| dynamic_range_stretch | at least 56 dB (stretch) | | | | model (estimate) | not built |
| model_agreement | at most 1 dB | | | | model against schematic | not built |

The drawn core has its own configuration, signoff/state_core.toml (kind analog, tt, ss_cold and ff_hot). Its CI run passes DRC (0 errors) and LVS (a match), with an area of 51,571 um² (231.5 × 222.7 um). Its one row, tuning_ratio, has no figure yet, because the pole bench is not written, so that run ends SIGNOFF OPEN too.

Stretch rows are printed and gate nothing. Every row that is not met, and every part not built yet, is listed with its reason in `signoff/pending`, so the run ends SIGNOFF OPEN, which is not a sign-off.

## Set-up

The main job, every bench at the typical corner:

```
make sim
```

The tests:

```
make test
```

| Target | Does |
|---|---|
| `make netlist` | checks that each `xschem/*.sch` and `.sym` is what `xschem/make_schematic.py` writes from its source, then netlists them into `build/netlist/` |
| `make sim CORNER=ss VDD=1.62 TEMP=-40` | runs every bench at the corner of that process, supply and temperature, and tags each figure schematic or extracted |
| `make tune F0=80k Q=1 G0=5u` | prints the capacitor code and I0, I05, I06, Ig0 and IT0 fitted at CORNER (default tt) |
| `make mc VDD=1.62` | runs the fixed-seed mismatch set of 40 samples at ss_cold |
| `make converter-sweep` | sweeps the converter and input square_roots at ss_cold, ff_cold and ff_hot and rewrites `doc/converter_sweep.md` |
| `make model` | fits the error and noise model and prints dynamic range (not built yet) |
| `make layout` | flattens state_core and draws it in Magic into `build/layout/state_core.gds`; `signoff run signoff/state_core.toml` checks it |
| `make check` | runs `signoff run` on every configuration in `signoff/` |

When VDD and TEMP match no corner of the process, `make sim` runs the nearest corner of that process at the given supply and temperature. CI runs `bash .ci/run`, which installs its packages, builds the netlists, runs the tests and then `make check`.

The project needs:

- ngspice, xschem, Magic, netgen and KLayout;
- the SKY130 PDK (sky130A) under `PDK_ROOT`;
- Python 3.11 or later with numpy, scipy, matplotlib and pytest;
- `signoff`, the sign-off command.

Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in `signoff/pending`.

## Repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cell sources in `src/`, generated schematics and symbols, and their generator |
| `spice/` | state_core, q_feedback and obetra levels |
| `benches/` | ngspice decks and the command benches |
| `model/` | equations, tune, fits, noise and dynamic range |
| `layout/` | Magic Tcl script for the core |
| `signoff/` | configurations, the locked limits copy and the pending list |
| `tests/` | pytest for the tune, the measurement code and the converter sweep, and `faults/` with the planted faults |
| `doc/` | datasheet, design review table, design failure notes and plots |
| `.ci/` | the CI script |
| `build/` | netlists and sign-off runs, never committed |
