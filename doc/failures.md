# Design failures

Each entry is a failure met on transistors while the first cut was brought up at tt, with its cause and the fix that is now in the design. The runs named are `signoff sim signoff/obetra.toml BENCH --corner tt --samples 0` unless an entry says otherwise.

## Converter: a shared-source split leaves even-order distortion

The plan split the input across two devices so that each saw half of it. With the two devices sharing a source node and a fixed tail, the source follows the input only to first order: the overdrive of the pair shrinks as sqrt(VOV0² − vd²/4), and a single output device then carries an error of vd²/(8·VOV0). At the 150 mV peak that is 13 mV against a 75 mV swing, an estimated 8% of second harmonic.

Fix: the converter is a differential pair with its tail at IG0, each side copied into a twin diode, and each twin drives its own input square_root. Ik = ITK + (KP − KM)/2, and the overdrive of the pair cancels in the difference, so the transfer is linear under the square law at any VOV0. βc drops out of g0, which becomes sqrt(βu·IG0) with βu the state unit's beta, and IT0 sets the quiescent state current directly (X = IT0/4).

## Zero-current states solve the DC equations

The first operating points had both state nodes at or below VL (C1 = 0.016 V). A square_root whose a input diode carries no current loses its loop: its floating source node falls to VSS, and its b copy then sinks the b current from the output. In the input term that output is the state node, so a state at zero current pulls itself down. A 13 nA start-up current could not lift it.

Fix: each state node gets 1.5·I0 from a start-up branch until it is within about 0.15 V of its working level, where a shunt from the state node's gate takes that current to VL. 1.5·I0 exceeds the b current I0 that a collapsed square_root can sink.

## Squarer/divider latches off

Even with the state node lifted, the squarer/divider of state 2 stayed off: its input node collapsed, M2 then conducted backwards from its source node into the input node, which held the source node and so the divisor diode low, and I4 stayed at zero. A 12 nA pedestal on the divisor diode and a pull-up on the source node did not break the latch, because the backward current through M2 took the pull-up.

Fix: a blocking diode (nfet_01v8_lvt W = 4, L = 0.5) in the drain of M2, with the source-node sink driven from below it. A collapsed input node now turns the sink off, the pull-up of I0/2 lifts the source node, and I4 restarts the loop. A first try drove the sink from above the diode through a weak device (W = 0.42, L = 8), which could not sink the loop current at a large state current and latched the cell high instead.

## VL driver oscillated

A flipped voltage follower held VL at 0.32 V. A 5 uA, 100 ns kick into VL from the operating point left a limit cycle of ±40 mV on VL and on both state nodes, and a 100 us start-up took ten minutes at 1 ns steps. Its two high-impedance nodes put two poles within a factor of two of each other under a loop gain near 3000, and a 1 pF Miller capacitor did not settle it.

Fix: VL is four nfet_01v8_lvt diodes (W = 25, L = 0.5) in weak inversion, at about 0.49 V at tt. A common move of VL cancels around every loop and across the state capacitors, which return to VL.

## Square-root and squarer/divider loops rang during start-up

After VL was fixed, start-up still ran at 2 ns steps. The Q-path square_root (its a and b inputs moved 25 mV from one step to the next) and the input square_roots rang while their inputs were small.

Fix: 0.1 pF of cap_mim_m3_1 on the gate of each loop's source-node sink. The loop now crosses near 8 MHz, well above the filter band, and a 30 us start-up takes 2 s instead of 61 s.

## Integrator gain, Q-path gain and excess phase

With the nominal unit ratios the filter worked, but the AC bench showed the integrator DC gain near 0.87, the Q-path gain k = 1.11 instead of 1, and about 0.075 rad of excess phase per integrator, so Q was 1.31, the band-pass peak 19% over g0 and the notch 16 dB deep. The gains are set by small differences of large currents, which the channel-length modulation of the copies moves by several percent. The excess phase comes from the loop nodes and the 0.1 pF compensation.

Fix:

- a 0.3-unit copy added to IB1 (2.3 units of I0/2) centres the integrator gain;
- a 0.46-unit copy added to the Q-path divisor (I06 into 2.46 units) centres k;
- a res_high_po_0p35 resistor of L = 7 um (about 9 kOhm) in series with each state capacitor gives a lead zero that cancels the excess phase;
- the output mirror and the signal lines were cut from W = 2, L = 4 to W = 1, L = 2, which took the output delay from about 0.45 us to under 0.3 us.

These are ratios centred at tt. Whether they hold at the other corners is what the q and function rows show.

## The operating point solver finds other states

Even with the fixes above, the operating point at some bias settings converged to a state in which J = x1 − x2 + IB was negative, the Q path carried nothing and x2 was twice its working value. The benches that start from an operating point therefore give the solver the expected state node voltages and VL through `.nodeset`. The startup bench starts every case from zero with `uic`, and fails when a case ends anywhere other than the operating point of the AC bench at the same corner and code.

## Open: the filter does not work at ss_cold, ss_hot and ff_hot

The sign-off run of the datasheet finds the biquad at tt and ff_cold only. These are the causes found so far, each from an operating point or a start-up run at that corner.

- ss_cold (1.62 V, −40 C). VL sits at 0.51 V. In the state-2 squarer/divider, M4 needs about 0.3 V of VDS under a PMOS diode that drops 0.91 V at 2 uA, which is 1.72 V against a 1.62 V supply. I4 then cannot reach the input current, the input node collapses and the cell latches off. A start-up run ends there.
- ss_hot (1.62 V, 85 C). The state nodes sit at their working level, but the integrators are out of their range: the low-pass gain at DC is 0.78 uS against 5 uS, so some copy or loop is out of saturation. Not yet traced to a device.
- ff_hot (1.98 V, 85 C). State 1 runs away to 1.78 V, with the input node of its squarer/divider at 1.6 V, so its P2 copy has left saturation and the cell's output is no longer Iin²/8d.

Tried and not kept, each because it broke tt or did not cure the corner:

- a 16 nA pedestal on the squarer/divider's divisor diode, a 16 nA pull-down on its sink gate, a wider sink (W = 2, L = 1) and a wider blocking diode (W = 8). The latch at ss_cold moved to a state in which M2 conducts backwards into the sink gate, and at tt the sink's lower gate voltage left M2 in triode (Q of 0.53, g0 of 2.3 uS);
- the squarer/divider PMOS at W/L = 3 (W = 9, L = 3) and the square_root PMOS at W/L = 3. This fixed the M4 headroom at ss_cold, but not the latch. With only these and the 16 nA pedestal, tt kept 5 of 5 outputs (Q = 0.87) and ss_hot gave a biquad (Q = 0.68, g0 = 2.8 uS), but ss_cold settled with state 2 high and M4 in triode, and ff_hot lost its biquad, so the change was not kept;
- the flipped follower for VL again, now with 0.1 pF on its sink's gate. VL fell to 0.27 V at ss_cold, but at tt VL rang at 0.16 V peak to peak after start-up;
- a flipped follower whose gain node is loaded by a diode (loop gain near 50) with 5 pF of decoupling on VL. The operating point at tt then landed in a state with both state nodes near 1.3 V and VL at 0.58 V, and the node guesses no longer reached the working state;
- an operating point taken from the end of a 150 us supply ramp instead of from node guesses. At tt with I0 = 0.71 uA that ramp ends in a limit cycle of about ±12 mV on the state nodes, so the state nodes are guessed again and the startup bench checks the ramp's end point against them.

The next step is a VL driver that holds about 0.3 V and stays stable with the loops that return on it, which gives every stack at ss_cold its 0.2 V back, and a large-signal check of every loop at each corner from a kick, as the squarer/divider's was checked at tt.

## Integrator balance: the squarer/divider amplifies its own law error

With VL held at 0.40 V by an ideal source (a diagnosis only, in a scratch copy), every device of the filter was saturated at the operating point at ss_cold with at least 100 mV of VDS − VDSAT, yet the ac bench found no biquad there. The operating currents of each squarer/divider, read from the ac bench's own decks, show why. Its output I2 + I4 − 2d is Iin²/(8d), which at the quiescent ratio Iin/d = 1.5 is only 5 to 12 % of the currents it is taken from, so an error ε in the loop's sum of square roots moves the output by about 14ε. The output over its ideal value Iin²/(8d) was:

| Corner | state 1 | state 2 | Q path |
|---|---|---|---|
| tt | 1.02 | 1.15 | 1.39 |
| ss_cold | 0.73 | 1.02 | 1.23 |
| ss_hot | 0.77 | 0.86 | 1.27 |
| ff_hot | 1.26 | 1.53 | 1.52 |
| ff_cold | 1.28 | 1.56 | 1.54 |

At ss_cold the loop law alone gave 0.53 of the ideal (I2 runs at about 0.55 uA, in moderate inversion) and the copies added the rest. Each integrator's DC gain goes as the square root of that ratio, so it moves by ±25 % from corner to corner, which no fixed centring copy can hold.

Tried (not kept yet): the loss term's square_root fed from a replica squarer/divider of the same state, whose input is three state twins of its own state, with both square_roots at the same b current (two I0/2 units, no 0.3-unit trim). At DC both squarer/dividers then work at the same Iin/d, so their law errors cancel in the state equation and only ω0, which the tune trims, depends on them. With the ideal VL at 0.40 V and the nodeset guess at that level, the ac bench gave a biquad at all five corners for the first time (q 0.82 tt, 1.51 ss_cold, 0.77 ff_hot, 0.85 ss_hot, 0.81 ff_cold; outputs_ok 3, 1, 3, 2, 4), and the band-pass floor at tt fell from 0.25 uS to 0.013 uS at 100 Hz. Not kept, because it ran with an ideal VL, it adds about 12 uA a state at tt against the power limit, Q sits about 0.8 where the lead resistor and the Q-path trim were centred for the old loss term, and at ss_cold the tune's first operating point landed in a state with the state-2 squarer/divider off, which made the tune's I0 correction wrong.

## Drawing the core: kit procedures and spacing

Three faults were met while the core was first drawn, each found by signoff's DRC or LVS of the core's configuration.

- The kit's via and deep n-well drawing procedures read the box in internal units, so under `units microns` they drew nothing and LVS found 269 nets. The script switches to internal units around those calls.
- The 7 um MIM units of the passives row were 0.3 um apart, against 1.34 um from capm to unrelated metal3. They now get a 1.5 um gap.
- Dummies with every terminal on one net put two via2 about 0.14 um apart on one track. Stubs of one net closer than 0.5 um now share one via2, joined by metal2.

## Start-up injector in operation

The start-up branch of each state feeds 1.5·I0 into a shunt to VL for as long as the filter runs, 2.6 uA of supply current at tt, and with the VL regulator in place the startup bench read 201.3 uW at tt against the 200 uW limit. A 0.2-unit centring copy in place of the 0.3-unit one (XP8, chosen for the notch at f0) brings it to 199.9 uW, which meets the row with almost no margin.

An injector that draws nothing in operation was built and tried: the 1.5·I0 reached the state node through a pfet_01v8_lvt switch, which a detector of state-device twins against a pull-up opened through an inverter with its source on VL, and the squarer/divider's source-node pull-up was switched with it.

- With four twins tripping at I0/8 each and no hysteresis, the startup ramp at tt ended with both states near 0.93 V and the supply current jumping between 60 and 125 uA: the injector fired at each trough of a ringing state and kept it going.
- With a 2·I0 hysteresis pull-up switched on with the injector, a quarter-I0 standing pull-up and ten state units as twins, the startup bench settled at tt in 138.6 us at 193.4 uW on the schematic. But the detector is a latch, and the operating point at the bottom of the I0 range at tt then landed in the state with both state nodes high (C1 1.32 V, C2 1.38 V), although the working state (1.147 V and 1.106 V, where forcing both nodes left under 2 nA) still solved the DC equations. Node guesses on the detector, stronger guesses on the state nodes and source stepping did not bring the solver back, and the state sweep found five zero crossings on C1 at tt against three. So the f0range bench lost tt, and the injector was not kept.

## The drawn core makes the filter oscillate

With the extraction of the drawn core in place of its schematic, the startup bench at tt ended with C1 at 1.00 V against the 1.13 V working level, and a transient started from the ac bench's own operating point left it within 1 us: a growing oscillation near 5 MHz on the squarer/dividers' input and output nodes, the square roots' source nodes and the dividers' source nodes, ending in a limit cycle in which the dividers' inputs swing from rail to rail. The working point that the ac bench linearises is therefore not a stable one on the extracted core, so its AC figures there mean nothing.

The core alone shows the same. The settle bench of the core's configuration (benches/settle.sp: the core at I0 = 1 uA with its state node held at DC through 1 GH, a 50 nA, 0.1 us kick into the divider's input node) rings down more than 700-fold from the first microsecond to the fourth on the schematic at its three corners (settle_ratio 0.0013 to 0.0014), and grows into a limit cycle of 0.5 to 1.2 V on the extraction (settle_ratio 1.15 at tt, 2.21 at ss_cold, 1.23 at ff_hot, from signoff run signoff/state_core.toml; the row is local_loop_settling).

What was run to find the loop, in a scratch copy at tt:

- Each local loop was opened at its sink's gate (1 GH in series, the drive through 1 F) in the core alone, the state node held by 1 uF for the divider's. On the schematic (the divider's with the roots' 0.5 pF below), the gain root's loop crossed 0 dB at 24 MHz with 4 degrees of phase margin, the loss root's at 22 MHz with 25 and the squarer/divider's at 13 MHz with 19. On the extraction the two roots had 38 and 44 degrees, because the wiring loads their sinks' gates, but the divider's phase fell through -180 degrees near 3 MHz with 25 dB of loop gain left.
- Every wiring capacitance of the extraction scaled by one factor: the core alone still oscillates at a tenth of them and settles at three hundredths. No single net's wiring starts it: leaving out the wiring of any one of 16 inner nets left the oscillation.
- The divider's loop runs through two paths from its source node PU to its sink's gate X: directly through its M2 pair, and through the divisor diodes, M4, the W = 4, L = 4 PMOS mirror and the input node. The mirror path carries about twice the direct path's gain (M4 pair 13 uS against the M2 pair's 6.8 uS at tt) and has the slow poles, and the sink's 24 uS against the 6.8 uS at PU puts the source node's pole close to the crossover once the wiring loads PU. This reading is an estimate from the operating point; the runs below did not single out one pole.

Fixes tried on the extraction (each with the settle bench or the whole filter's transient, then the ac bench at tt on the schematic for what it costs):

- Dominant pole on the roots' sink gates, 0.5 to 5 pF in all. The roots' margins rose (0.5 pF gives 44 and 49 degrees on the schematic) and the ac bench's figures at the four working corners hardly moved (tt q 0.90, 5 outputs), but it does not stop the oscillation, which is the divider's. On the schematic the whole filter's startup bench at tt then ended in a limit cycle after the supply ramp, 40 to 70 mV on the state nodes near 14 MHz with 0.5 pF (the sign-off run of that copy) and near 6.6 MHz with 1 pF, where 0.1 pF settles; so CN stays at 0.1 pF, and the roots keep their 4 and 25 degrees on the schematic.
- Capacitance on the divider's sink gate (up to 3 pF), its output node (0.2 to 10 pF), its divisor node PED (0.2 to 1 pF), its mirror gate (0.5 to 1 pF) and its input node (0.5 to 1.9 pF), alone and in pairs. A pair that settles on the extraction (2 pF on X with 0.5 pF on the output, or 1 pF on PED) slows the divider, which is in the signal path: at tt only 1 of 5 outputs passed (q 0.95 to 1.21), and with 1 pF on PED ss_hot lost its biquad.
- Miller capacitors of 0.2 and 0.5 pF from each sink's gate to its source node: the oscillation grew faster.
- A weaker divider sink (W = 0.5 at L = 2 or 4, W = 0.42 at L = 6, or 40 to 150 kOhm of source degeneration) rings down only where the core's working state has moved: 1.46 and 1.48 V at L = 4 and 6, 1.45 V with 40 kOhm. The sink's gate rises (1.18 V with 40 kOhm) and the input node sits a blocking-diode drop above it, which leaves its PMOS feed little room (not traced further). At W = 0.5, L = 2 it still oscillates.
- The divider's six W = 4, L = 4 PMOS at W/L of 4/2, 2/2, 2/1 and 1/1 in the extraction, its wiring kept, for a faster mirror: still oscillates (settle_ratio 1.12 to 1.19).
- A resistor of 50 to 200 kOhm from PU to VL, to lift the source node's pole: a dead state near 0.84 V appears, and the working state still oscillates.

So the divider's loop has too little phase margin for any wiring (19 degrees on the schematic), and no added capacitance fixes it without slowing the signal path. It needs a new loop arrangement, with a direct path that dominates or more current where the power row leaves none, or wiring under a few hundredths of today's. Until then the filter's benches simulate the core's schematic, `-D core_layout=build/layout/state_core.gds` runs them on the extraction, and local_loop_settling is listed unmet.

## Attempts at the corners

Each was run with the ac bench on the extracted core (`signoff sim signoff/obetra.toml ac --corner C --samples 0`) in a scratch copy, before the oscillation above was found, so the tt figures are of an operating point that is not stable; they still show the direction of each change.

- Squarer/divider PMOS at W = 12, L = 4 (from W = 4, L = 4). ss_cold gave a biquad for the first time (q 1.247, g0 4.69 uS, 2 outputs, smallest VDS − VDSAT +44.5 mV), but at tt the mirrors' pole fell near 700 kHz, I0 rose to 1.18 uA, the responses took 38 degrees of excess phase at 4·f0 and 2 outputs held.
- The same at W = 6, L = 2. tt: I0 1.42 uA, q 0.84, 4 outputs; ss_cold q 1.22, 1 output. The L = 2 copies move the divider's output balance with their drain voltages.
- Every square_root sink at W = 0.5, L = 4. The sinks themselves left saturation at tt (−167 mV).
- The loss root alone with that weak sink. tt 5 outputs (q 0.90), but ff_hot 1 output and ss_hot none, with the weak sink in triode at their larger I0.

None is kept. Together with the replica loss term above they are the three recorded attempts at the rows still missed at ss_cold, ss_hot and ff_hot.

## The state core alone at the ends of the I0 range

The pole bench drives one extracted core at both ends of the I0 range.

- At tt and I0 = 0.2 uA the core has three DC states (C at 1.14 V stable, 1.32 V unstable, 1.44 V stable), and a free operating point landed on the unstable one at code 11. The bench holds C at the lowest stable state at DC through a 1 GH inductor; the circuit fix is a net state current that crosses zero once.
- At ff_hot and I0 = 0.2 uA there is no working state: the loss root's XM2 pair leaves saturation as C rises (−74 to −214 mV of VDS − VDSAT from 1.1 to 1.3 V), so the loss term falls where it should rise. A working state first appears between 0.25 and 0.30 uA.
- At ss_cold and I0 = 2 uA the squarer/divider's XM4 pair (−26 mV) and XP2 (−14 mV) run out of room, which compresses the code-00 pole to 65 kHz against 137 kHz at tt; the row still holds there at 2.42.

## Corner IG0 and the converter window

The benches now apply the IG0 and IT0 that the tune computes from the beta fitted at each corner. That moved g0 at ff_cold from 8.11 to 5.88 uS and gave ss_hot a biquad (q 0.896, g0 5.18 uS, 4 outputs), but the converter pair's overdrive goes as sqrt(IG0/βc), so it falls to 0.062 V at ss_cold and 0.032 V at ff_cold against the 0.12 V floor (make converter-sweep). The pair's βc must be sized for the highest βu. g0 at ff_hot reads 6.74 uS against 6.5 uS, which comes from the low-pass DC gain error of the integrators there, not from IG0.


## Second cut of the loops

The second cut re-sized the loops of square_root and squarer_divider by a phase budget, on the schematic with 30 fF of wiring on every loop node (loop budgets of square_root and of the squarer/divider). What failed on the way:

- Loop benches that left the state free at AC read the first cut's gain root at −8.8 degrees and moved with whatever the state did. The benches now hold the state at DC and AC where a twin carries the case's current.
- loop_gain.py refused most root cases: with the sink's gate held, N2 has a negative conductance, so the opened circuit has a right-half-plane pole and the return ratio starts in the third quadrant above 0 dB. Such a loop circles −1 once counter-clockwise and is stable if it crosses 0 dB with margin; loop_gain.py now reads it so, with tests of the rule.
- Plain capacitors. 3.9 pF of nfet_01v8 gate capacitance on each root's N2 and a sink of W = 2, L = 1 met 72 to 77 degrees in every root bench, but the crossovers fell to 0.7 to 1.9 MHz and the whole filter then resonated at 2.5 to 4 MHz: the state sums, the lead resistors and the Q path close loops around the slow local loops. The same on the divider (attempts 1 to 3 of its budget) cost the filter its response, because X's capacitor draws its current from the input sum. Fix: a series R-C on each compensated node. The capacitor sets the loop's gain at low frequency, the resistor the flat gain above the zero, and the loops cross at 2.5 to 13 MHz with 60 degrees or more.
- The shared sink. A square_root sink of W = 2, L = 1 kept the gain root's sink saturated at the top of the I0 range, but it lowers N2 in every instance, and the loss root's pair then had −8 to +10 mV of drain room at the bottom of the range, with a right-half-plane pole in its opened loop. The sink went back to W = 1, L = 2. Fix: the state core's two roots became cells of their own with only the sink (and the gain root's capacitor) changed, square_root_gain with a W = 3, L = 2 sink and 1.5 pF, square_root_loss with a W = 1, L = 3.75 sink. Scratch runs of the tt ac deck at I0 of 0.2 and 2 uA set the sizes: the loss sink trades its own room at the top (61, 50 and 40 mV at L = 3.5, 3.75 and 4) against its pair's at the bottom (48, 54 and 60 mV), and a long sink in every square_root took the Q path's root sink to 48 mV at the tune point, so the input and Q roots keep square_root's. At tt headroom_bottom reads 52.7 mV and headroom_top 50.3 mV.
- The divider at ff_hot. The first R-C draft (1.2 pF, 45 kOhm) gave 60.4 and 65.5 degrees at tt and ss_cold but 53.2 at ff_hot (s2_i0_min, 4.9 MHz): the N4 pole (5.5 MHz there, four W = L = 4 PMOS gates) sat at the crossover. Scratch runs of the bench at ff_hot: the resistor alone from 25 to 65 kOhm gave 43 to 55.6 degrees; a sink of L = 3 or 4 gave 56 to 58.5, and with the N4 mirror at W = L = 3, 60.2 to 62. In the whole filter the L = 4 sink lifted X and IN until XP2 left saturation (−107 mV at tt, no biquad), and with a W = 12 blocking diode the filter ran but at g0 6.24 uS, q 1.09 and 2 outputs, as the N4 copies' drain voltages no longer matched. Fix: sink back at L = 2, N4 mirror at W = L = 3, blocking diode at W = 12, 1.5 pF with 45 kOhm: 63.2, 66.9 and 63.6 degrees, and at tt q 0.904, g0 5.60 uS and 5 outputs.

## Peaking of the second cut

The ac bench reads each output's largest magnitude above 4·f0 against g0 (peaking, at most 1.2). With the second cut it reads 2.22 at tt (the high-pass near 3.7 MHz; 2.29 before the state core's roots got their own cells, 3.23 with the first R-C draft). What was found, in scratch runs of the tt ac deck at its tuned I0 with parts added or changed:

- The input current Ik itself rises: KP and KM, the input roots' outputs, are 2.1 times their low-frequency value at 3 MHz, and the high-pass, notch and all-pass carry Ik straight to their pins. A square_root forms its output as 2·I4 − Ia − Ib = 2·sqrt(Ia·Ib). Above its loop's crossover the sink's current holds, so S follows A, B follows S and I4 follows at once, while the loop has not yet corrected N2: the output then moves by 2β(va + 2vb) per volt of A against 2β·vb at low frequency, 2 + va/vb times more (an estimate from the square law). The rise is the cell's, not a loop's resonance, and every root in the signal path has it.
- State 2 and the Q path add a response near 5 MHz (S2B 9.5 times, FB 20 times their low-frequency value). Opened inside the whole filter, state 2's divider loop has about 45 degrees and the Q path's root about 40 degrees, against 60 or more in their benches, where the states are held.

Attempts, each measured on the whole filter at tt:

1. The R-C lead of the first draft against the plain-capacitor draft: peaking from resonances at 2.5 to 4 MHz to 3.23 at 5.2 MHz, 5 outputs.
2. A smaller state lead resistor (L = 3.5 and 1.75 um against 7): peaking 2.4 and 2.1, but Q rose and the filter lost outputs (the lead sets Q).
3. A bypass capacitor on the I0 line (PI0): no change.
4. 1.2 pF on the Ik diode, a pole near 1 MHz ahead of every output: peaking 1.115, met. But the pole adds 17 degrees at 4·f0, and the low-pass and band-pass were already 18 and 29 degrees behind the ideal biquad there (the local loops' delay, which the lead resistor corrects only at f0), so they fell outside the function check's 30 degrees (35 and 46) and the function row read 3 of 5. Not kept.
5. An R-C low-pass on the gate of the root's output unit XM1h (poles at 0.5 to 2.1 MHz, ideal parts): peaking 1.9 to 2.7, Q fell. Not kept.
6. Capacitors of 0.3 to 2 pF on FB, JB, JA, S1B, S2B, S2A, C1 and C2 (ideal parts, fixed I0): each moved the 5 MHz response or lowered the band-pass part (0.3 pF on S2B: band-pass 0.39 g0), but the high-pass stayed at 2.1 to 2.3 g0 from Ik's rise.

The row needs either roots whose output does not rise above their loop's crossover (both output terms through the loop), or outputs with less delay at 4·f0, so that a pole on Ik fits in the function check's phase allowance. peaking stays listed with its figure of 2.22 at tt.

## Mismatch at tt

The 40 fixed seeds of the mismatch row, run at tt as a record while ss_cold has no biquad (`make mc MC_CORNER=tt`, doc/mismatch_tt.md), pass 12 of 40 against the 38 the row asks for: Q spreads from 0.54 to 1.16 and f0 moves by a median of 10.5 %, two samples have no biquad (11 of 40 before the state core's roots got their own sinks). The squarer/divider's output is a small difference of large currents (I2 + I4 − 2d), so each unit's mismatch is multiplied in it, as its law error is at the corners (integrator balance above). The second cut's N4 mirror at W = L = 3 has 4/3 of the first cut's copy sigma; no mismatch run was made with the first cut's mirror, so its share is not known. The fix the plan names, a larger quiescent Iin/d that lowers this leverage, is not built yet.

## Low supply on typical and fast transistors

The sign-off corners pair 1.62 V only with slow transistors, and `make crossings`, which was not rerun with the second cut, runs slow ones at −40 C and fast ones at 85 C there without the thd bench. So no bench ran typical transistors at 1.62 V, fast ones at 1.62 V and −40 C, or the thd bench at 1.62 V on either. Runs of the whole filter as `make tune` sets it, outside the benches, found these failures:

- At −40 C and 1.62 V on typical transistors the startup bench's ramp and late-currents cases end with state 1 off. At the operating point the low-pass g0 exceeds 6.5 uS, the THD exceeds 2 %, most outputs miss, and the top of the I0 range does not reach 80 kHz.
- At −40 C and 1.62 V on fast transistors Q lies far above 1.25, and a start with both states at VL stays off.
- At 85 C and 1.62 V the low-pass THD exceeds 2 % on typical and fast transistors, as at ss_hot.

At −40 C and 1.62 V the state-1 squarer/divider's M4 pair and P2 copy fall below 50 mV of VDS − VDSAT (M4 leaves saturation on typical transistors), the stack that limits ss_cold above, and the start-up feed stops lifting state 1 below its working level (startup_injector). The THD at 85 C and 1.62 V is not traced to a device. Not fixed; `signoff/pending` gives each failing row these conditions.

## Dynamic range on the quiescent noise

.noise of the whole filter at its quiescent point at tt, outside the benches, gives more low-pass output noise, integrated to 200 kHz and mostly flicker noise, than 48 dB of dynamic range below the output at 1 % THD allows, and that is before the signal-dependent noise that the model must add. The device-by-device noise budget that design review row R6 asks for comes with the model and is not built. Not fixed; the dynamic_range row is listed with this failure.
