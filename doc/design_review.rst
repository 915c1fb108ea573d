Design review
=============

The plan was reviewed before any design work by readers who had no part in it. They worked concrete cases through it by hand from the kit's model cards and ran no simulation, so the THD, noise and threshold figures in the failing cases are estimates. R1 to R11 come from the first reading and S1 to S5 from a second reading of the fixed plan. C1 to C10 come from a reading of the first cut on transistors, whose figures come from the ac bench's own decks and from probe runs in a scratch copy. L1 comes from simulating the drawn core's extraction in place of its schematic. The fix column says what the design now does, which in several rows differs from the plan's fix because the transistors showed the plan's number to be wrong (see the design failure notes).

Status says whether the test or run exists and what it showed in the sign-off run of the datasheet, whether it comes later with its circuit, or whether the case is still open.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 29 20 10

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
     - Status
   * - R1
     - A single converter device carrying the whole ±150 mV swung Iu 49:1 against a 12:1 square-law window, which gave an estimated LP THD of 1.7 to 4.3 % and a dynamic range of 45 to 47 dB.
     - serious
     - The converter is a differential pair with its tail at IG0, so each device sees about ±75 mV. Each side drives a twin diode and its own input square_root, and Ik = ITK + (KP − KM)/2, in which the pair's overdrive cancels.
     - ``make converter-sweep`` at ss_cold, ff_cold and ff_hot (worst overdrive, smallest VDS − VDSAT, Ik linearity), recorded in the converter sweep note. The thd row at every corner.
     - sweep run: Ik linear within 0.16 %, but the pair leaves its 0.12 V window at both cold corners (0.077 V at ff_cold), listed. thd row: 1.95 % at tt, 3.89 % at ff_cold, no value at the other three corners, listed.
   * - R2
     - With VREF at VDD/2 (0.81 V at ss_cold) the converter's threshold-cancelling node sat at 0.10 V under a sink that needs 0.2 V, and it followed the input below ground.
     - serious
     - VREF is fixed at 1.0 V by the bench, as by the system. The pair's tail node sits at 1.0 − VGS over four long tail units.
     - The converter sweep at ss_cold and ff_hot printing the smallest VDS − VDSAT. The g0 and thd rows at ss_cold.
     - sweep run: smallest margin 0.089 V (XMA at +150 mV, ss_cold), saturated. The rows give no value at ss_cold, where the filter does not work yet, listed.
   * - R3
     - The tune used the state transistor's beta and VT in the input equations, so at tt with G0 = 5u it set g0 to 3.1 uS and moved the state current to the edge of its window.
     - serious
     - In this converter βc cancels out of g0, which is sqrt(βu·IG0) with βu the state unit's beta. The tune fits both betas at the corner, sets IG0 = G0²/βu and IT0 = 2·βu·VX², and prints the pair's overdrive sqrt(IG0/βc). No VT enters.
     - Unit tests of the tune with known answers, one of which fails when βu and βc are swapped or a factor of 2 is lost. The g0 row at every corner.
     - unit tests exist and pass. g0 row: 5.32 uS at tt, 7.76 uS at ff_cold (over), no value at three corners, listed.
   * - R4
     - Centring 80 kHz with the drawn capacitance picked 10 pF at ff_hot, which the low capacitor corner makes 8.9 pF, so f0 at the bottom of the I0 range was 55 kHz.
     - serious
     - The tune takes each code's capacitance from an AC run of capacitor_bank at the corner, picks the code with the best smaller margin at both ends of the I0 range, and corrects I0 once from an AC run of the filter.
     - The f0_bottom and f0_top rows at every corner. f0_khz of the ac bench. Unit tests of the code choice with unequal margins in both orders.
     - unit tests exist and pass. f0 rows met at tt (40.1 to 128.2 kHz) and ff_cold, no value at three corners, listed. f0_khz reads 80.9 kHz at tt and 80.3 kHz at ff_cold.
   * - R5
     - Loop nodes of 0.25 to 0.55 pF at 10 to 20 uS give about 0.05 rad of excess phase per integrator, so Q reaches 1.09 to 1.14 and the notch only 19 to 21 dB at tt.
     - serious
     - The case held on transistors: about 0.075 rad per integrator, Q of 1.31 at tt. A res_high_po_0p35 resistor in series with each state capacitor gives a lead zero that cancels it.
     - The q and function rows at every corner, bp_peak of the ac bench, and the mismatch row.
     - q met at tt (0.94) and ff_cold (1.01), function met at tt, 4 at ff_cold, no value at three corners, listed.
   * - R6
     - The noise budget left out the large flicker noise of nfet_01v8_lvt and the gain of about 2.9 from a capacitor-current error to the state, giving about 2 nA and 45 dB.
     - serious
     - A device-by-device budget from the kit's noise parameters over 10 Hz to 200 kHz, in the model.
     - The dynamic_range row from .noise at several bias points, and a table of the largest contributors at tt in the datasheet.
     - not yet run: the model is not built.
   * - R7
     - The largest swing is the state-2 input, not x2, and at ff_cold with Q = 1.25 it exceeds the quiescent state current. The Q path squares its own swing and needs a large offset.
     - moderate
     - The internal state current is X = IT0/4, about 0.54 uA at tt, with the outputs scaled by 4. The Q-path offset IB is 1.5·I06.
     - A 150 mV tone at f0 at ff_cold and ss_cold.
     - comes later.
   * - R8
     - Start-up from zero was never exercised. Controls at full current from t = 0 pre-bias the loops, the divider output at x = 0 was undefined, and a code change at −40 C pulls both state nodes below VT.
     - moderate
     - The case held, and more: a state at zero current is an operating point of the loops. Each state node gets 1.5·I0 from a start-up branch that a shunt turns off near its working level, and each squarer/divider has a blocking diode, a pull-up on its source node and compensation so that it cannot latch off. Control sources ramp with the supply.
     - The startup row over all three cases at every corner, each ending at the ac bench's operating point.
     - met at tt (128 us) and ff_cold (127 us), no value at three corners, listed.
   * - R9
     - At f0/4 HP is a difference of nearly equal currents, so a 2 % gain difference between the LP and N paths moves it by more than 2 dB and the function row drops to 4.
     - moderate
     - HP counts at f0/4 when it is 20 dB below g0 and is held to the ideal from f0/2 up. The output copies are not cascoded yet.
     - The function row at every corner.
     - met at tt. Cascodes are listed as not built.
   * - R10
     - signoff neither strips cell definitions from a command bench's deck nor renames extracted nets in it, so a deck that loads state_core before the netlist would judge the extracted rows on the schematic.
     - moderate
     - Each command bench lists every leaf cell and state_core in cell, loads the header and the netlist, then only the obetra and q_feedback levels, and probes only state_core ports (C1, C2).
     - Once the core is drawn, the f0 rows must change when its layout key is set.
     - comes later, with the drawn core.
   * - R11
     - Magic's MIM generator stops at 30 um a side, so a 3.33 pF unit cannot be one device.
     - moderate
     - Twelve 1.67 pF units (28.72 um a side) per state capacitor.
     - DRC and LVS of the drawn core.
     - the core is drawn with twelve 28.72 um units in a 3 × 4 common-centroid array; DRC and LVS pass in signoff/state_core.toml.
   * - S1
     - The ac bench compares magnitudes only, so a plain copy of the input current passes as the all-pass output.
     - serious
     - Each output's complex response is compared with the ideal biquad of its type at f0/4 to 4·f0, in magnitude (2 dB) and phase (30 deg), so AP must be near −g0 at f0. The tone bench also checks the AP phase against the input.
     - The function and function_typical rows, unit tests in which a copy of the input fails as AP and an inverted LP or BP output fails, and the planted fault all_pass_sign, which turns AP into 4·Ik.
     - tests exist and pass. Rows met at tt. The fault is caught by function_typical: AP is 177 deg off at f0 while its amplitude is within 5 %.
   * - S2
     - The startup row passes when the filter settles into a wrong state, since it only asks that the capacitor voltages stop moving.
     - serious
     - The startup bench fails when a case ends more than 5 mV away from the state node voltages of the ac bench's operating point at the same corner and code.
     - The startup row at every corner over all three cases.
     - met at tt.
   * - S3
     - No block produces k·IB, so any Q other than 1 shifts the state bias.
     - moderate
     - Not built yet. The state-2 sum returns a fixed 1.5·I06, which equals k·IB only at k = 1.
     - A replica Q path and a Q = 2 point printing Q and the quiescent state current.
     - not built yet, listed.
   * - S4
     - With the grounded loop devices at VSS, the up-down loops leave no voltage for the sink under their floating source node.
     - serious
     - The grounded loop devices and state-current copies sit on VL. A flipped follower at 0.32 V oscillated, so VL is an lvt diode at about 0.49 V (0.51 V at ss_cold), which leaves the squarer/divider's M4 and PMOS diode little headroom at ss_cold.
     - The power row at tt with VL included, and each row at ss_cold.
     - power met at tt (194 uW). At ss_cold the diode VL leaves the squarer/divider too little headroom and the filter does not work, listed.
   * - S5
     - Output copies gated by a capacitor node are nfet_01v8 while the state transistor is nfet_01v8_lvt, so the threshold difference gives a gain of about 0.61 and 2.4 % second harmonic.
     - serious
     - Every copy gated by a state node is an nfet_01v8_lvt twin of the state unit (W = 0.6, L = 7), with its source on VL. The output noise allowance with lvt flicker noise is not recomputed yet.
     - The g0, thd and function rows at every corner, and the dynamic_range row.
     - twins built. Noise allowance comes with the model.

   * - C1
     - At ss_cold the operating point had VL at 0.549 V and state 2's squarer/divider M4 at 0.14 V of VDS, in triode, under a PMOS diode of 0.93 V. A lower diode VL alone left the sinks under the floating source nodes without room.
     - serious
     - VL comes from vl_regulator near 0.40 V at every corner, with its loop shown by the vl_loop bench. The squarer/divider PMOS were widened in a test (W = 12, L = 4 and W = 6, L = 2), which gave ss_cold a biquad but moved tt; not kept.
     - The headroom rows (ac.headroom_mv, and at both ends of the I0 range in f0range), the vl_level and vl_phase_margin rows, and every row at ss_cold and ss_hot.
     - VL 0.390 to 0.412 V with 55.7 deg or more at every corner, met. headroom 62.8 mV at tt, 21.2 mV at ss_hot, −97.8 mV at ff_hot, no value at ss_cold, listed.
   * - C2
     - The 1.5·I0 start-up current reached the state node through an nfet_01v8 whose body effect stopped it near 0.64 V at ss_cold, below the level where the state wakes, and its shunt's threshold lay above the state's trough at full signal.
     - serious
     - Not fixed yet. A switched injector with a hysteresis detector started tt cleanly at 193 uW but made the operating point land in a high state at the bottom of the I0 range, so it was not kept (design failure notes).
     - The startup row at every corner and the state_sweep bench. The injector's current during the 150 mV tone is not printed yet.
     - startup met at four corners, no value at ss_cold; the state sweep finds a dead state near 0.85 V at tt and ss_hot, listed.
   * - C3
     - At the top of the I0 range at ss_cold the gain root's stack needed about 1.73 V and its b device ran at 0.47 V of overdrive.
     - serious
     - Not fixed yet. The headroom figure at the top of the I0 range now shows it.
     - The headroom_top row and the f0 rows at every corner.
     - headroom_top −83.2 mV at tt, −236.4 mV at ss_hot, −173.7 mV at ff_hot (the gain root's sink), 44.4 mV at ff_cold; f0_top 82.2 kHz at ff_hot, listed.
   * - C4
     - g0 read 7.76 uS at ff_cold because the benches applied IG0 and IT0 from the typical beta at every corner.
     - serious
     - The benches apply the corner's IG0 = G0²/βu and IT0 = 2·βu·VX² from the beta fitted there; I05 and I06 stay nominal. The converter pair's βc is not resized yet, so its overdrive leaves the 0.12 V floor at both cold corners.
     - The g0 row at every corner and make converter-sweep.
     - g0 5.69 uS at tt, 5.75 uS at ff_cold, 4.99 uS at ss_hot, 6.57 uS at ff_hot (over), listed. The converter pair's overdrive falls to 0.062 V at ss_cold and 0.032 V at ff_cold, listed.
   * - C5
     - Power was 194 uW at tt against 200 uW, and the VL regulator added 3.5 uW.
     - serious
     - The ac bench prints the supply current of each block. A 0.2-unit centring copy keeps the power row met with the VL regulator in place; the 180 uW aim is not reached.
     - The power row, and the supply_ua figures of the ac bench.
     - power met at 199.9 uW at tt, 0.05 % under the limit; the 180 uW aim is listed.
   * - C6
     - At ff_hot a second stable state (C1 at 1.78 V) existed because the loss cell's current fell as the state rose.
     - serious
     - Not fixed yet. A loss root with a weaker sink gave tt 5 outputs but lost ff_hot and ss_hot in a test, not kept.
     - The state_sweep bench (state_crossings_c1 and _c2 rows) at every corner.
     - state_crossings_c1 is 1 at ff_hot and ff_cold (the ff_hot high state is gone with the corner's IT0), 3 at tt and ss_hot, listed.
   * - C7
     - The output mirrors are not cascoded; the notch at ff_cold was 15.9 dB deep against 20 dB.
     - moderate
     - Not fixed yet.
     - The function row at every corner.
     - function 5 at tt, 4 at ff_hot and ff_cold, 3 at ss_hot, listed.
   * - C8
     - The band-pass output stayed 26 dB under g0 from 100 Hz down instead of falling.
     - moderate
     - Comes with the replica Q path and the cascoded lines.
     - A band-pass floor figure of the ac bench.
     - comes later.
   * - C9
     - The translinear devices that feed a local sink sat at the edge of saturation at tt and out of it at ss_hot.
     - serious
     - Not fixed yet. The headroom figure names the device with the least room.
     - The headroom rows.
     - headroom_bottom 5.0 mV at tt and −11.6 mV at ss_hot (the loss root's XM2), listed.
   * - C10
     - The thd bench at tt gave 1.952 % against 2 %, mostly second harmonic from the input difference and VL's swing.
     - serious
     - VL is regulated at low impedance; the input copies are not lengthened or cascoded yet.
     - The thd row at every corner.
     - thd 1.41 % at tt and 1.72 % at ff_cold, met; 4.14 % at ss_hot and 11.9 % at ff_hot, listed.
   * - L1
     - With the drawn core's extraction in place, the whole filter and the core alone leave their working point in a growing oscillation (near 5 MHz in the whole filter). The squarer/divider's local loop has 19 degrees of phase margin on the schematic, and a tenth of the extracted wiring capacitance is enough to start it.
     - serious
     - Not fixed. Capacitance on the divider's nodes that settles it slows the signal path until the function row fails; a weaker sink moves the working state; both are in the design failure notes. The whole filter's rows stay on the schematic.
     - The settle bench of the core's configuration: a 50 nA kick into the divider's input node, whose ringing from 3 to 4 us must stay under a tenth of that from 0.3 to 1 us (local_loop_settling).
     - settle_ratio 0.0013 to 0.0014 on the schematic and 1.15 (tt), 2.21 (ss_cold) and 1.23 (ff_hot) on the extraction, listed.
   * - D1
     - The extracted core oscillates (settle_ratio 1.15 at tt, 2.21 at ss_cold, 1.23 at ff_hot against 0.0013 on the schematic). On the schematic the divider's loop had 19 degrees, the gain root's 4 and the loss root's 25, and the extraction adds 97 to 166 fF on each loop node.
     - serious
     - Second cut of square_root and squarer_divider by a phase budget, with a series R-C on each compensated node (30 kOhm and 1 pF on the roots' N2; 45 kOhm and 1.5 pF on the divider's X), the divider's N4 mirror at W = L = 3 and its blocking diode at W = 12 (loop budgets of both cells). No device added to a loop path.
     - Six loop benches by double injection with 30 fF on every loop node, each with a row of at least 60 degrees at tt, ss_cold and ff_hot. The kick bench on the extraction comes with the redrawn core.
     - Loop rows met at all three corners: worst 63.1 (divider), 91.2 (Q divider), 63.0 (gain root), 72.1 (loss root), 63.4 (input root) and 61.8 degrees (Q root). The extraction of today's layout still rings (local_loop_settling 0.42 at tt, 2.23 at ff_hot, met at ss_cold), listed; tuning_ratio is now met at all three corners on it.
   * - D2
     - The layout script routes every net on its own metal3 track in each channel, so loop nodes run 100 to 230 um and the translinear quads are split over three rows.
     - serious
     - Comes with the redrawn core: one compact cluster per loop.
     - A table of the loop nodes' capacitance from the extraction, generated, and the kick bench.
     - comes later (the next issue); listed as drawn_core.
   * - D3
     - At tt the band-pass output was 8.3 % of g0 at 100 Hz, because the integrators' DC gains do not balance; the function row looks only from f0/4 up.
     - serious
     - The replica loss term comes later. The second cut's divider lowered the floor at tt.
     - The ac bench prints the band-pass at f0/100 and the high-pass at f0/10 against g0 at every corner (bp_floor, hp_f0_10), figures now, rows with the replica.
     - bp_floor 0.033 at tt, 0.119 at ss_hot, 0.025 at ff_hot, 0.110 at ff_cold; hp_f0_10 0.034 at tt.
   * - D4
     - Headroom at the top of the I0 range is −83 mV at tt, −236 mV at ss_hot and −174 mV at ff_hot (the gain root's sink), and narrowing the range recovers only 40 to 90 mV.
     - serious
     - The state core's roots are cells of their own: square_root_gain with a W = 3, L = 2 sink (1.5 pF), square_root_loss with a W = 1, L = 3.75 sink. A shared square_root sink of W = 2, L = 1 had fixed the top but took the loss root's pair out of saturation at the bottom (design failure notes).
     - headroom_top and headroom_bottom, with the gain root's b and sink overdrive at both ends printed by f0range.
     - headroom_top met at tt (50.3 mV) and ff_cold (114.8 mV), −32.4 mV at ss_hot and −32.2 mV at ff_hot (from −236.6 and −174.8); headroom_bottom met at tt (52.6 mV) and ff_cold, 21.6 mV at ss_hot, −918 mV at ff_hot (the state runs away); listed.
   * - D5
     - Power was 199.9 uW at tt, 0.05 % under the limit.
     - moderate
     - The second cut's dividers draw less at the tune point (I0 0.664 uA against 0.87 uA). The 180 uW aim and the replica's share (E4) are open.
     - The power row and the ac bench's supply table by block.
     - power met at 188.8 uW at tt; the aim is listed.
   * - D6
     - The mismatch row has given no value in two runs.
     - moderate
     - The 40 fixed seeds run at tt as a record while ss_cold has no biquad.
     - ``make mc MC_CORNER=tt`` then ``make mc-record``, recorded in the mismatch note at tt.
     - 12 of 40 samples pass at tt (Q 0.54 to 1.16, median f0 shift 10.5 %), far from 38; two samples have no biquad. Listed under the mismatch row.
   * - D7
     - make tune printed 21 figures with "_first" twins.
     - moderate
     - make tune prints the code pins, I0, I05, I06, IG0, IT0 and the fitted betas; VERBOSE=1 adds each code's capacitance and the first pass.
     - A test of the default and verbose output of the tune report.
     - done.
   * - D8
     - The wire loads of obetra.spice are three to ten times below what the extraction gives.
     - moderate
     - Every whole-filter bench adds 30 fF to each loop node of every square_root and squarer_divider that is not extracted. Per-net figures from the redrawn core's extraction come next.
     - The loop benches and the whole-filter benches with those loads.
     - 30 fF loads in place; per-net figures come later.
   * - D9
     - A dead state near 0.85 V at tt (three state crossings).
     - moderate
     - Not fixed yet (carried from C2 and C6).
     - The state_sweep rows.
     - state_crossings_c1 3 at tt, ss_hot and ss_cold; state_crossings_c2 met at tt, 3 at ss_cold; listed.
   * - D10
     - On a fresh clone make sim and make tune failed at every bench, because state_core's schematic was the flattened netlist that only make layout writes.
     - serious
     - state_core's schematic is spice/state_core.spice, so every user target builds what it simulates from the netlists.
     - .ci/run runs make tune first on its clean checkout.
     - done; the CI run of this landing starts with make tune.
   * - E1
     - A rule of every other node at three times the crossover leaves about 41 degrees in the divider, and about 30 on the extraction.
     - serious
     - A phase budget: the uncompensated nodes take at most 30 degrees at the crossover, plus the lead of the compensation's zero where there is one (loop budgets).
     - The per-loop phase margin rows on the schematic with 30 fF a node; the extraction's kick overshoot with the redrawn core.
     - schematic rows met (D1); extraction comes later.
   * - E2
     - A 2 MHz crossover floor does not fit units sized for mismatch and noise.
     - serious
     - The translinear units stay at W = 0.6, L = 7; the crossover follows from each node's gm and C, and the lead zero carries the delay.
     - Q at both ends of the I0 range and at every code, printed by f0range at every corner.
     - at tt Q 0.94 at the bottom and 0.87 at the top of the I0 range (0.93 to 0.95 and 0.83 to 0.98 over the codes); 1.12 at the bottom at ff_cold, 0.77 at ss_hot; no biquad at the bottom at ff_hot and none at ss_cold.
   * - E3
     - Cascoded mirrors in a loop free no capacitance and do not fit at 1.62 V.
     - serious
     - No cascode in any loop path.
     - The headroom rows at 1.62 V and the loop rows.
     - no cascode added; headroom 21.4 mV at ss_hot, no value at ss_cold; listed.
   * - E4
     - The replica loss term at today's currents would take the supply to about 243 uW.
     - serious
     - Not done yet: the dividers are not re-biased at a larger Iin/d, and the replica comes with the corners.
     - The power row and the supply table.
     - power 188.8 uW at tt without the replica; open.
   * - E5
     - Narrowing the I0 range cannot give the top headroom; the range stays near 9:1.
     - serious
     - The gain root's sink is sized for the top in its own cell, square_root_gain, and the loss root's for the bottom in square_root_loss; the range stays near 9:1. The gain root's b diode, fed 1.1·I0, still runs at 0.50 V of overdrive at the top at tt.
     - headroom_top and headroom_bottom with the overdrives at both ends.
     - as D4; the b overdrive at the top is printed (500.8 mV at tt), listed.
   * - E6
     - At the tone's troughs the devices of the state-2 input keep 0.40 to 0.63 of their gm.
     - moderate
     - The loop benches hold the states at the tone's peaks at ss_cold and ff_cold.
     - The cases ff_* and ss_* of the divider and state-core root benches.
     - included in the loop rows (D1); the worst case of the divider at tt, ss_cold and ff_hot and of the gain root at every corner is such a case.
   * - E7
     - A 1 GH break at a high-impedance node misreads the crossover by up to 1.5 to 2 times.
     - moderate
     - Double injection at the sink's gate (loop_gain.py).
     - The loop benches, with tests of loop_gain.py.
     - done.
   * - F1
     - At −40 C and 1.62 V typical and fast transistors fail q, g0, thd, function, f0_top and startup.
     - serious
     - None yet.
     - None: no corner or crossing runs them.
     - open, listed.
