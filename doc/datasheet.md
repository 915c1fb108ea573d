# obetra datasheet

obetra is a square-root-domain trans-admittance universal biquad for SKY130 at 1.8 V. A voltage between VIN and VREF gives five output currents, low-pass, band-pass, high-pass, notch and all-pass, each with a trans-admittance of g0 = 5 uS in its pass band. f0 is set by the control current I0 and a two-bit capacitor code, Q by the ratio of I05 to I06, and g0 by IG0.

This is a first cut on transistors. At the typical corner it meets every row of the specification that has a bench, and it finds its working state at ss_hot, ff_hot and ff_cold, with rows still missed there. It does not work at −40 C and 1.62 V on slow, typical or fast transistors, and at 85 C and 1.62 V its low-pass THD exceeds 2 % on all three. The core is drawn, but with its extraction in place the filter oscillates near 5 MHz (the squarer/divider's local loop, design failure notes), so every figure here is from the schematic. The results table in the README holds every row of the specification with the run that made it, and `signoff/pending` lists what is not met or not built. The model is not built, and dynamic range, which it is to estimate, already fails at the typical corner on the transistors' quiescent noise alone.

## Pins

| Pin | Direction | Range | Notes |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | VSS is the substrate |
| VIN | input | VREF ± 150 mV | gate input |
| VREF | input | 1.0 V | gate input |
| I0 | current in | 0.2 to 2.0 uA | sets f0, f0 = sqrt(βu·I0)/(π·C) |
| I05, I06 | current in | 0.8 and 0.4 uA for Q = 1 | k = sqrt(I05/(2·I06)), Q = 1/(2 − k) |
| IG0 | current in | 1.58 uA for 5 uS | g0 = sqrt(βu·IG0) |
| IT0 | current in | 2·βu·(0.26 V)², 2.14 uA at tt | quiescent state current IT0/4, set from the βu of the corner |
| CSEL0, CSEL1 | static input | VSS or VDD | capacitor code, 10, 13.3, 16.7 or 20 pF |
| ILP, IBP, IHP, INOTCH, IAP | current out | signal ±1 uA | sourced current positive, into a converter input held at VDD/2 |

The control pins sink their current into input diodes. βu is the square-law beta of the state unit, nfet_01v8_lvt W = 0.6 um, L = 7 um, with its body on its source.

## Operating point at tt

From `make tune` (the tune bench at tt, F0 = 80k, Q = 1, G0 = 5u):

| Quantity | Value |
|---|---|
| βu, state unit | 15.84 uA/V² |
| βc, converter pair device | 27.08 uA/V² |
| code | 01 (13.34 pF by AC at 80 kHz) |
| I0 after the AC correction | 0.664 uA |
| I05, I06 | 0.8, 0.4 uA |
| IG0 | 1.58 uA |
| IT0 | 2.14 uA |
| converter pair overdrive VOV0 | 0.241 V |
| margins at 50 and 100 kHz | 1.18 and 1.34 (tune estimate) |

IG0 and IT0 are computed from the βu fitted at each corner, while I05 and I06 keep their nominal values, so Q is not trimmed. The sign-off run of the README (schematic, second cut of the loops, 30 fF of wiring on each loop node) gives at tt: f0 = 79.6 kHz at the band-pass peak, Q = 0.861, g0 = 5.37 uS on the low-pass output, band-pass peak 5.09 uS, all five outputs within 2 dB and 30 degrees of the ideal biquad at f0/4, f0/2, f0, 2·f0 and 4·f0 (with the notch 20 dB down at f0 and the high-pass 20 dB down at f0/4), LP THD 1.90 % at 150 mV and 10 kHz, settling 12.3 us after a 100 mV step, start-up within 105 us over the three start-up cases, and 188.8 uW from the supply, control currents included. Above 4·f0 the outputs rise to 2.22 g0 (the high-pass near 3.7 MHz), against the project's 1.2 (design failure notes). At ff_hot the high-pass output already exceeds 6.5 uS at 4·f0.

The two plots are written by `python3 doc/plots.py` from the sign-off run's folder, build/signoff/obetra.

![AC response of the five outputs at tt](ac_response.png)

The band-pass output keeps a floor of 0.17 uS at 100 Hz and the high-pass one of 0.12 uS, because the integrator DC gains are centred to within a few percent only. The notch at f0 is 21.4 dB below g0 at tt.

![State nodes during a supply ramp at tt](startup.png)

![The drawn state core, from `make layout-png`](state_core_layout.png)

## What changed for SKY130, and why

- The square law holds only in strong inversion at long L, so every translinear and state device is an nfet_01v8_lvt unit of W = 0.6 um, L = 7 um, at 0.1 to 0.35 V of overdrive (doc/devices.md gives VT, β and flicker noise of the units at three corners).
- Body effect and headroom break stacked loops, so each loop device is an nfet_01v8_lvt with its body on its source, in deep n-well, and every loop is in up-down form. The grounded side of the loops sits on VL, a shared node that a regulator holds near 0.40 V at low impedance, not on VSS, so that the floating source node of each loop has room for its sink.
- The capacitors are cap_mim_m3_1, twelve 1.67 pF units per state, six fixed, two switched by CSEL0 and four by CSEL1, to recentre f0 against the β and MIM spread. A res_high_po_0p35 resistor of about 8 kOhm in series with each bank cancels the excess phase of the loops at f0.
- One converter device cannot take ±150 mV within the square-law window, so the converter is a differential pair whose two sides drive two input square-root cells. Their difference is linear under the square law, and βc drops out of g0.
- A state at zero current is an operating point of the loops on SKY130 as in any companding filter, so each state has a start-up branch and each squarer/divider a blocking diode and a pull-up that keep it from latching off at the four sign-off corners where the filter has a biquad. They do not do so at −40 C and 1.62 V, where on typical transistors the start-up feed stops lifting state 1 during a supply ramp and on fast ones a start with both states at VL stays off.

## Power at tt

The startup bench measures 188.8 uW at tt, against 200 uW, with the VL regulator's 1.9 uA included. The README gives the supply current of each block. The output pins carry their quiescent currents (about 22 uA from the supply), because the replicas that would take them out are not built yet.

## Open items

The rows missed away from the typical corner, and at it the project's peaking and state_crossings_c1 rows, the converter's overdrive window at the cold corners, the drawn core in the whole filter, the model, the circuit fault that moves a model figure, the output cascodes and the replica Q path are open. `signoff/pending` gives each, with its figure where a run of the project's benches gives one, and the design failure notes give the causes found so far.
