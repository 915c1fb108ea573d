# Loop budget of square_root

The square_root cell closes one local loop. The sink XMS, driven from N2, sets the floating source node S. S feeds back to N2 on two paths: through the pair M2a/b as a common-gate stage, and through the b diode M3, whose gate B follows S, into the twin pair M4a/b and the mirror XP4/XP2. Both paths pull N2 the same way, so the loop gain is

    T(s) = gm_MS · Z_N2(s) · (gm_2 + gm_4 · H(s)) / gm_2 · 1 / (1 + s/p_S)

where H(s) holds the B and N4 nodes of the mirror path and Z_N2 is the impedance of the compensated node. At low frequency the two paths carry equal shares (gm_2 ≈ gm_4), so the B and N4 poles act on half the gain. S, B and N4 are the uncompensated nodes.

The second cut compensates N2 with a series R-C to ground, XRZ (res_high_po_0p35, L = 29 um, about 30 kOhm) and XCN (cap_mim_m3_1, 22.2 × 22.2 um, 1 pF):

    Z_N2(s) = (1 + s·R·C) / (s·C)      zero at f_z = 1 / (2π·R·C) ≈ 5.3 MHz

Below the zero the loop integrates with a gain-bandwidth of gm_MS·(gm_2 + gm_4)/(gm_2·2π·C). Above it N2 looks like R, the loop gain flattens at gm_MS·R·(gm_2 + gm_4)/gm_2, and the S, B and N4 poles bring it through 0 dB. The phase rule of the plan then reads: at the crossover f_c,

    −90° + atan(f_c/f_z) − (phase of S, B and N4 at f_c) ≥ −120°

so the uncompensated nodes may take 30 degrees plus the zero's lead.

## Nodes

Figures from an ngspice operating point of the loop_gain_root deck (state 2 at rest, 30 fF of wiring on S, N2, N4 and B), read for the gain root, whose sink-to-pair gm ratio is the largest of the instances. C of S counts the pair's gate-source capacitance, C of B its grounded part plus the M3 and M3h gates that S bootstraps (which also give the zero). They were read with the sink at W = 2, L = 1 (the first draft of this cut); the second cut's sink of W = 1, L = 2 changes only its drain junction on S (0.29 against 0.58 um² of junction area), well under 1 fF.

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

The B node is the slowest at every point, and its pole falls to about 4 MHz at the bottom of the I0 range at every corner, because the b diode carries only I0 there and drives four unit gates plus its wiring. The units stay at W = 0.6, L = 7 for matching and noise, so B cannot be made faster.

## Crossover

At the bottom of the I0 range at tt the operating point of the same deck gives the second cut's sink gm_MS = 13.4 uS at 1.03 uA, and gm_2 ≈ gm_4 ≈ 2.9 uS a unit. With R = 30 kOhm the flat loop gain above the zero is gm_MS·R·2 ≈ 0.80, so the loop crosses near the zero, where the S, B and N4 poles have already started to take the gain down. Evaluating T(s) above with the node table (the B zero included, B and N4 on half the gain, N2's own device capacitance left out beside the 1 pF):

| Corner, I0 | f_c, estimate | Lead of the zero | Phase of S, B and N4 | Margin, estimate |
|---|---|---|---|---|
| tt, 0.2 uA | 3.15 MHz | 31 deg | −51 deg | 70 deg |

The uncompensated nodes take 51 degrees, more than the plain rule's 30 but inside the 30 degrees plus the zero's lead that the rule allows with a lead zero. The capacitor sets the low-frequency gain and the resistor the flat gain, so the two are chosen apart: C keeps the loop's gain high up to the zero, R puts the crossover where the poles leave 60 degrees. The other ends and corners were not estimated; the benches below measure them.

## Sizing

- XRZ and XCN, 30 kOhm and 1 pF (493 um² of MIM), replace the first cut's 0.1 pF MIM unit. A plain capacitor that meets the rule at the bottom of the range (about 4 pF, tried as two nfet_01v8 gate capacitors in the first draft of this cut) put the crossovers at 0.7 to 1.9 MHz, and the whole filter then resonated at 2.5 to 4 MHz (design failure notes). The R-C lead lets the loops cross at 2.5 to 8 MHz with equal margin.
- XMS stays at W = 1, L = 2 in square_root, which the input roots and the Q path's root use at their fixed bias. The state core's two roots have cells of their own, identical but for the sink: square_root_gain has a W = 3, L = 2 sink, whose VDSAT stays near 0.17 V at the 6.5 uA it carries at the top of the I0 range, and 1.5 pF for its larger gm; square_root_loss has a W = 1, L = 3.75 sink, whose larger VGS lifts N2 for the loss pair at the bottom of the range (its a input is the state node). A sink of W = 2, L = 1 in every square_root had kept the gain root's sink saturated at the top, but lowered N2 in every instance, and the loss root's pair then had −8 to +10 mV of drain room at the bottom and its opened loop a right-half-plane pole.
- No device is added to the loop path, and no cascode.

## Measured

Each loop bench opens the sink's gate and reads the return ratio by double injection, with 30 fF on every loop node and the state held at DC and AC where a state twin carries the case's current. From the sign-off run of this landing (`make check`), one run a bench and corner on the second cut's schematic. Worst case, phase margin and crossover:

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| loop_gain_root (square_root_gain) | 76.1 deg at 10.1 MHz (ff_low) | 63.0 deg at 2.93 MHz (ff_high) | 73.0 deg at 6.50 MHz (ss_low) |
| loop_loss_root (square_root_loss) | 77.8 deg at 2.21 MHz (I0 = 0.2 uA) | 84.2 deg at 2.29 MHz (I0 = 0.2 uA) | 72.1 deg at 2.16 MHz (I0 = 0.2 uA) |
| loop_input_root | 69.6 deg at 2.58 MHz (−150 mV) | 74.7 deg at 2.57 MHz (−150 mV) | 63.4 deg at 2.67 MHz (−150 mV) |
| loop_q_root | 66.3 deg at 5.15 MHz (J = 0.45 uA) | 69.2 deg at 5.68 MHz (J = 0.45 uA) | 61.8 deg at 5.15 MHz (J = 0.45 uA) |

With square_root's own sink the gain root at rest read 73.2, 78.2 and 97.7 degrees at 3.05, 6.73 and 4.26 MHz at tt for I0 of 0.2, 0.9 and 2 uA, against the estimate of 3.15 MHz and 70 degrees at the bottom; with square_root_gain it reads 82.3, 78.9 and 76.3 degrees at 3.25, 10.3 and 16.2 MHz. Before the state core's roots got their own cells, the same benches gave 71.9, 78.8 and 66.5 degrees for the gain root and 79.4, 87.0 and 73.1 for the loss root at tt, ss_cold and ff_hot. Most cases open in the third quadrant: with the sink's gate held, N2 has a negative conductance (the pair and the mirror path pull it the same way), so the opened circuit has one right-half-plane pole, and the loop is stable when it crosses 0 dB with margin (tests of loop_gain.py).

The first cut's sink of W = 1, L = 2 with 0.1 pF gave −8.8 degrees at 15.5 MHz at tt on the same kind of deck with the state free at AC, and the first draft of this cut (3.9 pF of gate capacitance, sink W = 2, L = 1) 72 to 77 degrees at 0.67 to 1.83 MHz.

## Inside the whole filter

The benches hold the states; in the whole filter the root's a input and output are not held. A scratch run at tt, with the squarer/divider of the first R-C draft (1.2 pF, 45 kOhm, N4 mirror at W = L = 4), opened each sink's gate inside the ac bench's deck (loop_gain.py's double injection on the whole filter at the tuned I0) and gave 62 degrees at 5.9 MHz for state 2's gain root, 86 degrees at 5.8 MHz for state 1's, 85 degrees at 4.3 to 4.6 MHz for the loss roots and about 40 degrees near 5.6 MHz for the Q path's root, whose return ratio shows a bump near 4 MHz. That bump and the outputs' peaking above 4·f0 come from the way the root forms its output (design failure notes, the peaking of the second cut).
