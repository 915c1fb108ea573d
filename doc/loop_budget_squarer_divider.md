# Loop budget of the squarer/divider

The squarer/divider holds I4 − I2 at its input current with one local loop. The sink XMS, driven from X below the blocking diode XMD, takes the floating source node PU. PU moves the pair M2 directly and the divisor diode PED with it, PED drives M4, and the mirror node N4 copies I4 back into IN, where it meets the input and the M2 current. X together with IN is the integrating node, so it carries the compensation. PU, PED and N4 are the uncompensated nodes.

The second cut compensates X with a series R-C to ground, XRX (res_high_po_0p35, L = 44 um, about 45 kOhm) and XCX (cap_mim_m3_1, 27.2 × 27.2 um, 1.5 pF), with its zero at 1/(2π·R·C) ≈ 2.4 MHz. The phase rule with a lead zero reads as for square_root: at the crossover f_c, −90° + atan(f_c/f_z) less the phase of PU, PED and N4 must stay above −120°.

## Loop nodes

The figures for PU, PED and IN come from an ngspice operating point of the loop_divider and loop_divider_q decks of the first cut, with 30 fF of wiring on each loop node as the decks add it; those devices are unchanged. The N4 figures are from an operating point of the second cut's loop_divider deck (case s2_i0_min, gm of XP4 and the cgg of the four PMOS on N4, plus the 30 fF). PED and N4 lie on the I4 path only, which carries 0.65 to 0.70 of the loop transconductance in a state core (0.38 in the Q path), so their phase at the crossover acts on that share.

| Node | Conductance | tt, I0 = 0.2 uA | tt, worst case | ff_hot, I0 = 0.2 uA |
|---|---|---|---|---|
| PU (with PED) | gm of M2 pair | 7.36 uS, 148 fF, 7.9 MHz | 5.65 uS, 146 fF, 6.2 MHz | 5.15 uS, 142 fF, 5.8 MHz |
| PED | gm of M3 pair | 10.7 uS, 116 fF, 14.7 MHz | 9.36 uS, 115 fF, 12.9 MHz | 8.88 uS, 114 fF, 12.4 MHz |
| N4, first cut (W = L = 4) | gm of XP4 | 16.7 uS, 387 fF, 6.9 MHz | 15.0 uS, 380 fF, 6.3 MHz | 13.3 uS, 384 fF, 5.5 MHz |
| N4, second cut (W = L = 3) | gm of XP4 | 14.4 uS, 226 fF, 10.1 MHz | not read | 11.0 uS, 222 fF, 7.9 MHz |
| IN behind XMD | gm of XMD | 19.6 uS, 40 fF, 78 MHz | 12.4 uS, 40 fF, 50 MHz | 11.0 uS, 39 fF, 45 MHz |

The worst tt case is s2_ss_i2_min, the state-2 trough of the tone, where M2 carries least. The ff_hot case holds the state where a twin carries the input, because that corner has no rest crossing at the bottom of the I0 range. The N4 rows of the two cuts were read at different operating points of the same case (the first cut's with its own sizes), so their gm differs a little.

## Why a lead zero

A plain capacitor on X has to bring the crossover near 1.5 MHz to meet the 30 degree rule against the PU and N4 poles, about 7 pF (the first-draft tables below). But the capacitor draws jωC·ΔV(X) from the input sum, so at f0 it is an error current in the divider's output, which is a small difference of large currents: 1 pF on X already cost the whole filter an output, 2 pF all but one. The R-C lead separates the two jobs. At f0 the network is its capacitor, and only C moves f0 and Q. Above the zero X looks like R, the loop gain flattens at gm_MS·R·(gm2 + gm4)/gm2, and R sets where it crosses, at 5 to 13 MHz, past the PU and N4 poles, with the zero's lead paying for them.

## Sizing

- XCX 1.5 pF: with it the whole filter keeps its five outputs at tt (q 0.904, g0 5.60 uS). With the first draft's N4 mirror and blocking diode, 1.5 pF and 40 kOhm had left the filter 3 outputs (a scratch run). 1.85 pF gave 68.7 degrees at ff_hot in a scratch run of the loop bench and was not tried in the filter.
- XRX 45 kOhm: at ff_hot, with the first draft's 1.2 pF and N4 mirror, 25, 35, 45, 55 and 65 kOhm gave 43.0, 49.3, 53.2, 55.2 and 55.6 degrees in the worst case (s2_i0_min); the resistor alone saturates under 60.
- The N4 mirror (XP4, XP2, XP5a, XP5b) at W = L = 3 instead of 4: N4 carries four of these gates, and its pole moves from 5.5 to 7.9 MHz at ff_hot. The copy's mismatch sigma grows by 4/3 (9 against 16 um²). The d mirror (XPD, XPB) stays at W = L = 4.
- XMD, the blocking diode, at W = 12 instead of 4: its smaller drop gives XP2 more drain room at 1.62 V.
- XMS stays at W = 1, L = 2. At L = 3 or 4 the loop gained 2 to 5 degrees, but the taller sink lifts X and IN, and in the whole filter XP2 then left saturation (−107 mV at tt, no biquad), or with XMD at W = 12 the divider's output balance moved (g0 6.24 uS, q 1.09, 2 outputs), because the N4 copies no longer see matched drain voltages.
- No device is added to the loop path, and no cascode.

## Measured

Each loop bench opens the sink's gate and reads the return ratio by double injection, with 30 fF on every loop node (the sign-off run of this landing, `make check`, on the second cut's schematic with the state core's own root cells; before those cells `signoff sim` gave 63.2, 66.9 and 63.6 degrees, at 5.54 MHz in s2_i0_min at ff_hot). Worst case, phase margin and crossover:

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| loop_divider | 63.1 deg at 12.9 MHz (s1_ff_i2_min) | 66.9 deg at 10.0 MHz (s2_ss_i2_min) | 65.8 deg at 8.48 MHz (s2_ff_i2_min) |
| loop_divider_q | 97.5 deg at 3.78 MHz (q_j_min) | 101.7 deg at 4.68 MHz (q_j_min) | 91.2 deg at 3.42 MHz (q_j_min) |

The first R-C draft (1.2 pF, 45 kOhm, N4 at W = L = 4, XMD at W = 4) gave 60.4, 65.5 and 53.2 degrees for loop_divider in the same benches, the first cut 3.8, 8.1 degrees and a refused ff_hot run.

The whole filter at tt with this divider (`signoff sim signoff/obetra.toml ac --corner tt --samples 0`, before the state core's roots got their own cells): I0 0.661 uA, f0 79.53 kHz, q 0.904, g0 5.602 uS, 5 outputs, headroom 62.9 mV, band-pass floor 0.075 of g0, high-pass at f0/10 0.028 of g0, peaking 2.29 (the high-pass at 3.7 MHz, design failure notes). The first R-C draft gave q 0.920, g0 5.712 uS, 5 outputs, floor 0.089 and peaking 3.23 in the same bench. The README gives the final run.

## What the whole filter allows (plain capacitor, first draft)

The budget above is not the binding limit. X has to swing by the sink's signal current over gm(XMS), and the compensation capacitor draws jωC·ΔV(X) from the input sum. To first order this error is (f/GBW)·ΔI(XMS)·(gm2 + gm4)/(gm2 + G) at the signal frequency, whatever mixture of capacitance and gm gives the gain-bandwidth. At the operating point of the ac bench the sink's signal current is 3.9 uA per volt of input in state 1 and 5.3 uA in state 2, of which the divisor d gives 2.7 and 3.5 uA. The divider's output is a small difference of large currents, so an error of a few percent at IN moves f0 and Q by tens of percent.

We measured this with the whole filter at tt (`signoff sim signoff/obetra.toml ac --corner tt --samples 0`), changing only the capacitor on X and removing XCI.

| Capacitor on X | I0 from the tune | f0 | q | g0 | Outputs | Peaking |
|---|---|---|---|---|---|---|
| 0.1 pF and XCI (today) | 0.870 uA | 79.91 kHz | 0.916 | 5.688 uS | 5 | 13.83 |
| 0.1 pF | 0.902 uA | 79.71 kHz | 0.909 | 5.685 uS | 5 | 6.29 |
| 0.4 pF | 0.844 uA | 80.02 kHz | 0.917 | 5.690 uS | 5 | 8.10 |
| 1 pF | 0.736 uA | 80.11 kHz | 0.938 | 5.706 uS | 4 | 2.62 |
| 2 pF | 0.566 uA | 77.93 kHz | 0.989 | 5.760 uS | 1 | 1.68 |

With 2 pF on the state dividers only, at the fixed I0 of 0.87 uA, f0 rose to 97.4 kHz and Q to 0.996. With 2 pF on the Q-path divider only, f0 was 82.0 kHz and Q 0.897. The state dividers are the sensitive ones, and the tune hides their f0 shift by lowering I0, which takes the bottom of the I0 range.

A loop that meets the 60 degree rows has its gain-bandwidth near 1.5 to 2.5 MHz, 15 to 20 times below today's. Even with the divisor's share of the sink current cancelled (attempt 2), that error equals several picofarads on today's X, well past the 1 pF where the filter already loses an output, so the two requirements cannot both be met inside this cell at today's Iin/d.

## Attempts with a plain capacitor (first draft)

Each attempt was run with loop_gain.py on the decks and netlist that `signoff sim` builds, at tt, then ss_cold and ff_hot. The Q path was run through `signoff sim ... loop_divider_q`.

| Attempt | Change | loop_divider tt / ss_cold / ff_hot | loop_divider_q tt / ss_cold / ff_hot | ac at tt |
|---|---|---|---|---|
| today | | 3.8° at 8.75 MHz / 8.1° at 9.2 MHz / not measurable | 42.4° / 41.9° / not measurable | q 0.916, 5 outputs |
| 1 | XCI removed, 2 pF on X, 200 kOhm from PU to VL | 58.3° at 2.65 MHz / 65.5° at 2.43 MHz / not measurable | 75.0° / 77.3° / 73.0° | no working point |
| 2 | XCI removed, 2 pF on X, two triode units at PU, XMS L = 4, XMD W = 12 | 70.9° at 1.50 MHz / 77.0° at 1.18 MHz / 68.5° at 1.17 MHz, one case refused | 81.8° / 84.3° / 79.9° | q 1.315, 0 outputs |
| 3 | as 2 with 1 pF on X | 57.1° at 2.63 MHz / not run / not run | 74.2° / not run / not run | q 1.007, 0 outputs |

- Attempt 1 lifted the PU pole with a resistor from PU to VL (5 uS). It met 60 degrees at ss_cold but not at tt. At ff_hot, s2_ff_i2_min showed a loop gain of −310 at DC. The drain of M2 was only 7 mV above its saturation voltage there, and its output conductance closed a positive inner loop through PU and M4. In the whole filter the resistor clamps PU to within I0/2·R of VL when a divider has collapsed, so the pull-up can no longer restart it, and the ac bench's operating point fell into the dead state of state 2.
- Attempt 2 took the conductance from two units at Y with their drains on PU, in triode at about 0.1 V. Their conductance follows the divisor, their current never exceeds d, so XMS stays on, and they are off in a dead state, so the restart keeps working. They also cancel the divisor's share of the sink's signal current under the square law. XMS at L = 4 and XMD at W = 12 gave M2 70 mV of margin at ff_hot and XP2 85 mV at ss_cold. The loop met every measured case at all three corners. At ff_hot the case s1_i0_min was refused by loop_gain.py: its dominant pole is at 3 Hz, so the phase at the 10 kHz start of the sweep is −90.1 degrees and the sign test fails, while a sweep from 1 Hz shows 103 dB and about 75 degrees at 1.2 MHz. The whole filter lost its response (the f0 and Q shift of the table, worse because the crossover fell to 1.5 MHz), and the headroom row counts the triode units as saturated devices (−273 mV).
- Attempt 3 halved the capacitor to speed the loop up again, fell below 60 degrees at tt, and still left the filter at q 1.007 with no output within its tolerance.

At ff_hot today's loop_divider is not measurable either, because s1_i0_min shows a loop gain of −86 at 10 kHz (the same M2 inner loop), and loop_divider_q's q_j_min one of −665.

## What the first draft pointed to

- The state dividers can be slowed only together with the filter's own compensation. A trial with 2 pF on the state dividers and the lead resistor at L = 14 instead of 7 gave Q 0.890 at a fixed I0 (f0 94.9 kHz, which the tune would take back through I0). With attempt 2 the lead resistor had to go to L = 21 for Q 1.003, and the tune then no longer reached 80 kHz.
- A larger Iin/d lowers the leverage of the input error on the output and is the fix the architecture already names.
- A loop whose error at f0 falls faster than 1/f (a gain stage between X and the sink with its capacitor and zero on its own node) would take the compensation current off the input sum, at the cost of a bias current and one more node.
- loop_gain.py should judge the sign of the loop gain from the phase near −90 degrees as well, so that a loop with a dominant pole below 10 kHz is not refused, and the headroom check needs a class for devices that are meant to run in triode if that conductance is used.
