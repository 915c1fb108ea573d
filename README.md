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

The leaf cells (converter, square_root with its state-core variants square_root_gain and square_root_loss, squarer_divider, capacitor_bank, state_bias, bias_mirror, vl_regulator, signal_mirror, output_mirror) are xschem schematics typed out by `xschem/make_schematic.py` from hand-written SPICE in `xschem/src/`, and netlisted at build time. state_core, q_feedback and the obetra top level are hand-written SPICE. state_core is drawn by `layout/state_core.tcl` from its flattened netlist (`layout/flatten.py`). The datasheet is `doc/datasheet.md`.

## Results

The figures below come from `signoff run signoff/obetra.toml` (through `make check`) on this landing's schematics, with the second cut of the local loops (the state core's gain and loss roots as square_root_gain and square_root_loss) and an estimated 30 fF of wiring on each loop node of every square_root and squarer_divider (`benches/wire_loads.py`), as a compact cluster layout would give them. The core is drawn, but today's layout routes every net in channels and loads its loop nodes with 100 to 230 fF, so its extraction still rings (local_loop_settling below) and the whole filter is simulated from the schematic; the model is not built. tt is 1.8 V and 27 C, ss_cold 1.62 V and −40 C, ff_hot 1.98 V and 85 C, ss_hot 1.62 V and 85 C, ff_cold 1.98 V and −40 C. Each bench tunes the filter at its corner first (capacitor code and I0 for 80 kHz, IG0 and IT0 from the beta fitted there). f0 in every row is the frequency of the band-pass peak, and Q is f0 over the band-pass −3 dB width. On these transistors the low-pass output's −90 degree point, which for an ideal biquad is f0 too, lies below the band-pass peak at the top of the I0 range. Every figure is from the schematic.

The filter fails at −40 C and 1.62 V on slow, typical and fast transistors. On slow ones the tune finds no biquad, so the ss_cold column has no value, and on typical ones the filter does not start from a supply ramp. The low-pass THD also exceeds 2 % at 85 C and 1.62 V on typical and fast transistors, as at ss_hot. No sign-off corner runs typical or fast transistors at 1.62 V, so these failures have no figures here, and `signoff/pending` names the rows that fail there.

| Row | Limit | tt | ss_hot | ff_hot | ff_cold | ss_cold | Status |
|---|---|---|---|---|---|---|---|
| f0_bottom | at most 50 kHz | 36.3 kHz | 39.0 kHz | no value | 31.5 kHz | no value | pending |
| f0_top | at least 100 kHz | 147.6 kHz | 154.3 kHz | no value | 126.9 kHz | no value | pending |
| f0_top_stretch | at least 150 kHz (stretch) | 147.6 kHz | 154.3 kHz | no value | 126.9 kHz | no value | stretch, not met |
| q | 0.8 to 1.25 | 0.861 | 0.778 | 0.824 | 0.884 | no value | pending |
| g0, low-pass output at f0/100 | 3.5 to 6.5 uS | 5.37 uS | 4.35 uS | 6.17 uS | 5.58 uS | no value | pending |
| thd | at most 2 % | 1.90 % | 5.68 % | 7.65 % | 1.82 % | no value | pending |
| function | 5 of 5 outputs | 5 | 0 | 0 | 5 | no value | pending |
| function_typical | 5 of 5 outputs, tt only | 5 | | | | | met |
| stability | at most 50 us | 12.3 us | 12.8 us | 12.0 us | 11.6 us | no value | pending |
| startup | at most 500 us | 105 us | 105 us | 89 us | 109 us | no value | pending |
| power | at most 200 uW, tt only | 188.8 uW | | | | | met |
| mismatch | at least 0.95 of 40 samples at ss_cold | | | | | no value | pending |
| dynamic_range | at least 48 dB | fails on the transistors' quiescent noise alone | | | | | pending, model not built |
| dynamic_range_stretch | at least 56 dB (stretch) | fails, as dynamic_range | | | | | stretch, not met |
| model_agreement | at most 1 dB | | | | | | not built |

At ff_hot f0range has no biquad at the bottom of the I0 range at any code (the state runs away there), so its f0 rows have no value; the top of the range reads 99.6 kHz.

The g0 row is met at ff_hot, but the high-pass output there exceeds 6.5 uS at 4·f0, on its way to the peaking in the next table.

The dynamic_range entry is not from the sign-off run but from .noise of the whole filter at its quiescent point at tt, which no bench of the project runs yet and which leaves out the signal-dependent noise.

The project adds rows of its own to the same run:

| Row | Limit | tt | ss_hot | ff_hot | ff_cold | ss_cold | Status |
|---|---|---|---|---|---|---|---|
| vl_level | 0.38 to 0.42 V | 0.402 V | 0.390 V | 0.412 V | 0.411 V | 0.398 V | met |
| vl_phase_margin (locked) | at least 45 deg | 60.3 deg | 64.5 deg | 56.8 deg | 55.7 deg | 65.3 deg | met |
| loop_pm_divider | at least 60 deg | 63.1 deg | | 65.8 deg | | 66.9 deg | met |
| loop_pm_q_divider | at least 60 deg | 97.5 deg | | 91.2 deg | | 101.7 deg | met |
| loop_pm_gain_root | at least 60 deg | 76.1 deg | | 73.0 deg | | 63.0 deg | met |
| loop_pm_loss_root | at least 60 deg | 77.8 deg | | 72.1 deg | | 84.2 deg | met |
| loop_pm_input_root | at least 60 deg | 69.6 deg | | 63.4 deg | | 74.7 deg | met |
| loop_pm_q_root | at least 60 deg | 66.3 deg | | 61.8 deg | | 69.2 deg | met |
| headroom, at the 80 kHz tune | at least 50 mV | 62.9 mV | 21.4 mV | −31.7 mV | 114.9 mV | no value | pending |
| headroom_bottom, I0 = 0.2 uA | at least 50 mV | 52.6 mV | 21.6 mV | −918 mV | 74.1 mV | no value | pending |
| headroom_top, I0 = 2 uA | at least 50 mV | 50.3 mV | −32.4 mV | −32.2 mV | 114.8 mV | no value | pending |
| peaking above 4·f0 | at most 1.2 g0 | 2.22 | 2.57 | 1.97 | 2.00 | no value | pending |
| state_crossings_c1 | exactly 1 | 3 | 3 | 1 | 1 | 3 | pending |
| state_crossings_c2 | exactly 1 | 1 | 1 | 1 | 1 | 3 | pending |

Each loop row is the least phase margin of one local loop, opened at its sink's gate and read by double injection, over both ends of the I0 range and the states held at the tone's peaks (the loop budgets of square_root and the squarer/divider in `doc/`). The headroom figure is the smallest VDS − VDSAT of every device meant to be saturated, the peaking figure each output's largest magnitude above 4·f0 against g0, and the state crossings count the zero crossings of the net current into a state node forced from 0 V to the supply. The ac bench also prints the band-pass at f0/100 and the high-pass at f0/10 against g0 (0.033 and 0.034 at tt), and f0range prints Q at both ends of the I0 range at every code (at tt 0.93 to 0.95 at the bottom, 0.83 to 0.98 at the top) and the gain root's b and sink overdrive at both ends.

The ac bench prints the supply current of each block from the operating point. At tt (the same run):

| Block | Supply current |
|---|---|
| state_core, state 1 | 24.1 uA |
| state_core, state 2 | 21.8 uA |
| output_mirror | 21.3 uA |
| signal_mirror | 10.3 uA |
| bias_mirror | 6.3 uA |
| control currents | 5.6 uA |
| q_feedback | 5.5 uA |
| converter | 3.1 uA |
| input square_roots | 2 × 2.5 uA |
| vl_regulator | 1.9 uA |
| total, from the supply source | 104.9 uA |

The power row (188.8 uW) comes from the startup bench's supply at the end of its run, with the control currents.

The 40 fixed mismatch seeds were also run at tt as a record, since ss_cold has no biquad: 12 of 40 pass, two without a biquad (`doc/mismatch_tt.md`, from `make mc MC_CORNER=tt` and `make mc-record`).

The drawn core has its own configuration, signoff/state_core.toml (kind analog, tt, ss_cold and ff_hot). Its run passes DRC (0 errors) and LVS (a match), with an area of 62,361 um² (231.5 × 269.3 um), and catches its planted layout fault. Its two rows are on the extracted core. tuning_ratio (the pole bench) reads 3.84 at tt, 3.50 at ss_cold and 4.48 at ff_hot, met at all three. local_loop_settling (the settle bench: a 50 nA kick into the squarer/divider's input node, the ringing from 3 to 4 us over that in the first microsecond, at most 0.1) reads 0.42 at tt, 0.0029 at ss_cold and 2.23 at ff_hot: the second cut's loops are budgeted for 30 fF a node, and this layout's channel routing gives them 100 to 230 fF. The compact redraw is the next issue. So that run ends SIGNOFF OPEN too.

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
| `make sim CORNER=ss VDD=1.62 TEMP=-40` | runs every bench at the corner of that process, supply and temperature, and tags each figure schematic or extracted; it exits 1 and names the benches when a row is missed or a run fails there; `signoff/pending` lists the rows known to miss |
| `make tune F0=80k Q=1 G0=5u` | prints the capacitor code (csel1, csel0), I0, I05, I06, Ig0 and IT0, and the state unit's and the converter's beta fitted at CORNER (default tt); `VERBOSE=1` adds each code's capacitance and the first pass before the AC correction |
| `make mc` | runs the fixed-seed mismatch set of 40 samples at ss_cold, the mismatch row's corner; `MC_CORNER=tt` runs it at tt |
| `make mc-record` | writes `doc/mismatch_CORNER.md` from the sample logs of the last `make mc` run |
| `make converter-sweep` | sweeps the converter and input square_roots at ss_cold, ff_cold and ff_hot and rewrites `doc/converter_sweep.md` |
| `make model` | fits the error and noise model and prints dynamic range (not built yet) |
| `make layout` | flattens state_core and draws it in Magic into `build/layout/state_core.gds`; `signoff run signoff/state_core.toml` checks it |
| `make layout-png` | draws `doc/state_core_layout.png` from the layout |
| `make crossings` | runs each block's shortest bench at the range crossings in `benches/crossings.toml` and rewrites `doc/crossings.md` |
| `make check` | runs `signoff run` on every configuration in `signoff/` |

When VDD and TEMP match no corner of the process, `make sim` runs the nearest corner of that process at the given supply and temperature. CI runs `bash .ci/run`, which installs its packages, runs `make tune` on the clean checkout, builds the netlists, runs the tests and then `make check`.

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
