# Loop budget of square_root

The square_root cell closes one local loop. The sink XMS, driven from N2, sets the floating source node S. S feeds back to N2 on two paths: through the pair M2a/b as a common-gate stage, and through the b diode M3, whose gate B follows S, into the twin pair M4a/b and the mirror XP4/XP2. Both paths pull N2 the same way, so the loop gain is

    T(s) = gm_MS · (gm_2 + gm_4 · H(s)) / (gm_2 · s · C_N2) · 1 / (1 + s/p_S)

where H(s) holds the B and N4 nodes of the mirror path. At low frequency the two paths carry equal shares (gm_2 ≈ gm_4), so the B and N4 poles act on half the gain. N2 is the compensated node. S, B and N4 are the uncompensated nodes, and the plan gives them at most 30 degrees together at the crossover.

## Nodes

Figures from an ngspice operating point of the loop_gain_root deck (state 2 at rest, 30 fF of wiring on S, N2, N4 and B), read for the gain root, whose sink-to-pair gm ratio is the largest of the instances. C of S counts the pair's gate-source capacitance, C of B its grounded part plus the M3 and M3h gates that S bootstraps (which also give the zero).

| Corner, I0 | Node | gm | C | Pole |
|---|---|---|---|---|
| tt, 0.2 uA | S | 2.5 uS | 64 fF | 6.1 MHz |
| | B | 2.7 uS | 71 + 36 fF | 4.0 MHz (zero 11.9 MHz) |
| | N4 | 2.0 uS | 77 fF | 4.1 MHz |
| tt, 0.9 uA | S | 8.9 uS | 70 fF | 20.3 MHz |
| | B | 5.8 uS | 76 + 40 fF | 8.0 MHz (zero 23.2 MHz) |
| | N4 | 9.4 uS | 108 fF | 13.9 MHz |
| tt, 2 uA | S | 11.7 uS | 72 fF | 25.9 MHz |
| | B | 8.6 uS | 77 + 42 fF | 11.5 MHz (zero 32.7 MHz) |
| | N4 | 13.4 uS | 116 fF | 18.3 MHz |
| ff_hot, 0.2 uA | S | 5.0 uS | 63 fF | 12.5 MHz |
| | B | 2.6 uS | 73 + 36 fF | 3.8 MHz (zero 11.7 MHz) |
| | N4 | 4.7 uS | 97 fF | 7.7 MHz |
| ff_hot, 2 uA | S | 11.0 uS | 72 fF | 24.1 MHz |
| | B | 7.9 uS | 76 + 42 fF | 10.6 MHz (zero 30.0 MHz) |
| | N4 | 11.8 uS | 117 fF | 16.0 MHz |

The B node is the slowest at every point, and its pole falls to about 4 MHz at the bottom of the I0 range at every corner, because the b diode carries only I0 there and drives four unit gates plus its wiring. The units stay at W = 0.6, L = 7 for matching, so B cannot be made faster, and the crossover has to sit near a quarter of it.

## Crossover

In the first cut, 0.1 pF on N2 and a sink of W = 1, L = 2 (25 uS at 0.9 uA) put the crossover near 15 MHz, above every uncompensated pole, so the gain root had −9 degrees of margin with the wiring (loop_gain_root at tt). The crossover is gm_MS · (gm_2 + gm_4) / (gm_2 · 2π · C_N2). For the phase rule it must stay near 1 MHz at the bottom of the range and near 3.5 MHz at 0.9 uA, which needs about 4 pF on N2 with the sink of the second cut.

| Corner, I0 | gm_MS | C_N2 | Crossover, estimate | Phase of S, B and N4 at it |
|---|---|---|---|---|
| tt, 0.2 uA | 12.7 uS | 3.9 pF | 1.0 MHz | −20 deg |
| tt, 0.9 uA | 46 uS | 4.2 pF | 3.5 MHz | −24 deg |
| tt, 2 uA | 70 uS | 4.3 pF | 5.1 MHz | −26 deg |
| ff_hot, 0.2 uA | 17.8 uS | 3.9 pF | 1.5 MHz | −19 deg |
| ff_hot, 2 uA | 63 uS | 4.3 pF | 4.7 MHz | −25 deg |
| ss_cold, 0.2 uA | 20.2 uS | 4.2 pF | 1.5 MHz | −16 deg |
| ss_cold, 2 uA | 82 uS | 4.4 pF | 5.9 MHz | −25 deg |

## Sizing

- XCNa and XCNb, two nfet_01v8 gate capacitors of 600 um² each (about 3.9 pF), replace the 0.1 pF MIM unit. A MIM capacitor of that size would take four times the area. N2 sits at 0.9 to 1.3 V, so the gates stay inverted over the I0 range.
- XMS goes from W = 1, L = 2 to W = 2, L = 1. At the top of the range it carries 6.5 uA (the pair's current and both b currents) with S near 0.24 V, and the first cut left it in triode there. The wider sink raises gm_MS by about 1.8, which the capacitor above already counts.
- No device is added to the loop path, and no cascode.
- A series resistor in N2's capacitor (a lead zero) gave more margin at 0.9 and 2 uA but less at 0.2 uA, where the poles have moved down and the zero has not, so it was left out.

## Measured

Each loop bench opens the sink's gate and reads the return ratio by double injection, with 30 fF on every loop node and the state held at DC and AC where a state twin carries the case's current (`signoff sim signoff/obetra.toml BENCH --corner CORNER --samples 0`, one run a bench and corner on this landing's schematic). The worst case of each bench, phase margin and crossover:

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| loop_gain_root | 73.3 deg at 1.73 MHz (ff_high) | 71.6 deg at 0.67 MHz (ff_high) | 73.1 deg at 1.63 MHz (ff_high) |
| loop_loss_root | 72.3 deg at 1.67 MHz (I0 = 2 uA) | 72.7 deg at 1.83 MHz (I0 = 2 uA) | 72.1 deg at 1.55 MHz (I0 = 2 uA) |
| loop_input_root | 75.7 deg at 0.78 MHz (+150 mV) | 76.9 deg at 0.86 MHz (+150 mV) | 74.7 deg at 0.66 MHz (+150 mV) |
| loop_q_root | 73.4 deg at 1.28 MHz (J = 0.45 uA) | 72.9 deg at 1.39 MHz (J = 0.45 uA) | 73.5 deg at 1.22 MHz (J = 0.45 uA) |

The gain root at rest reads 76.7, 73.4 and 75.5 degrees at 0.69, 1.53 and 1.92 MHz at tt for I0 of 0.2, 0.9 and 2 uA, against the estimates of 1.0, 3.5 and 5.1 MHz above. The estimate takes the a input as held, while in the core it is the squarer/divider's output diode, which the pair's gate capacitance drags along with S, so the measured crossovers sit at 40 to 70% of the estimates and the margins about 12 degrees above the rule's 60. The uncompensated nodes took 13 to 18 degrees at the crossovers, inside the 30 that the rule allows, which leaves room for the extracted wiring.

The first cut's sink of W = 1, L = 2 and 0.1 pF gave −8.8 degrees at 15.5 MHz at tt on the same kind of deck with the state free at AC.
