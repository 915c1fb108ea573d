* square_root_gain: square_root for the state core's gain term, whose sink carries 6.5 uA at the top of
* the I0 range. Only the sink and its compensation differ from square_root; keep the rest identical.
* port A in
* port B in
* port OUT out
* port VL inout
* port VDD inout
* port VSS inout
.subckt square_root_gain A B OUT VL VDD VSS

* TRANSLINEAR LOOP
XM2a N2 A S S sky130_fd_pr__nfet_01v8_lvt W=0.6 L=7 nf=1 ; unit beta 18 uA/V2 keeps the b overdrive in 0.1 to 0.35 V over the I0 range, L = 7 um for square law at an intrinsic fT near 25 MHz
XM2b N2 A S S sky130_fd_pr__nfet_01v8_lvt W=0.6 L=7 nf=1 ; two units, so the loop runs at the mean overdrive (va + vb)/2
XM3 B B S S sky130_fd_pr__nfet_01v8_lvt W=0.6 L=7 nf=1 ; b diode, unit
XM4a N4 B VL VL sky130_fd_pr__nfet_01v8_lvt W=0.6 L=7 nf=1 ; twin of M2a
XM4b N4 B VL VL sky130_fd_pr__nfet_01v8_lvt W=0.6 L=7 nf=1 ; twin of M2b

* EQUAL CURRENTS IN M2 AND M4
XP4 N4 N4 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ; L = 2 um keeps the mirror pole near 40 MHz
XP2 N2 N4 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ; copies I4 into N2
XMS S N2 VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=2 nf=1 ; sink of the floating source node, three times square_root's: at the top of the I0 range it carries 6.5 uA with S near 0.24 V, and W/L = 1.5 keeps its VDSAT near 0.17 V
XRZ N2 NZ VSS sky130_fd_pr__res_high_po_0p35 L=29 ; 30 kOhm, its zero near 3.5 MHz lifts the phase of the S, B and N4 poles
XCN NZ VSS sky130_fd_pr__cap_mim_m3_1 W=27.2 L=27.2 ; 1.5 pF against the wider sink's gm keeps the loop's low-frequency gain-bandwidth near square_root's

* OUTPUT 2 I4 - Ia - Ib
XP5a OUT N4 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ; copy of I4
XP5b OUT N4 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ; second copy of I4
XM1h OUT A VL VL sky130_fd_pr__nfet_01v8_lvt W=0.6 L=7 nf=1 ; unit at va removes the va squared part
XM3h OUT B S S sky130_fd_pr__nfet_01v8_lvt W=0.6 L=7 nf=1 ; unit at vb removes the vb squared part
.ends
