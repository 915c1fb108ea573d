* port A in
* port B in
* port OUT out
* port VL inout
* port VDD inout
* port VSS inout
.subckt square_root A B OUT VL VDD VSS

* TRANSLINEAR LOOP
XM2a N2 A S S sky130_fd_pr__nfet_01v8_lvt W=0.6 L=7 nf=1 ; unit beta 18 uA/V2 keeps the b overdrive in 0.1 to 0.35 V over the I0 range, L = 7 um for square law at an intrinsic fT near 25 MHz
XM2b N2 A S S sky130_fd_pr__nfet_01v8_lvt W=0.6 L=7 nf=1 ; two units, so the loop runs at the mean overdrive (va + vb)/2
XM3 B B S S sky130_fd_pr__nfet_01v8_lvt W=0.6 L=7 nf=1 ; b diode, unit
XM4a N4 B VL VL sky130_fd_pr__nfet_01v8_lvt W=0.6 L=7 nf=1 ; twin of M2a
XM4b N4 B VL VL sky130_fd_pr__nfet_01v8_lvt W=0.6 L=7 nf=1 ; twin of M2b

* EQUAL CURRENTS IN M2 AND M4
XP4 N4 N4 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ; L = 2 um keeps the mirror pole near 40 MHz
XP2 N2 N4 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ; copies I4 into N2
XMS S N2 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ; sink of the floating source node, for the input and Q-path roots at their fixed bias; the state core's terms use square_root_gain and square_root_loss, sized for the ends of the I0 range
XRZ N2 NZ VSS sky130_fd_pr__res_high_po_0p35 L=29 ; 30 kOhm, its zero near 5 MHz lifts the phase of the S, B and N4 poles, so the input and Q-path roots cross at 2.5 to 8 MHz
XCN NZ VSS sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 ; 1 pF sets the loop's low-frequency gain-bandwidth, which with the zero keeps 60 degrees over the input swing and the J swing

* OUTPUT 2 I4 - Ia - Ib
XP5a OUT N4 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ; copy of I4
XP5b OUT N4 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ; second copy of I4
XM1h OUT A VL VL sky130_fd_pr__nfet_01v8_lvt W=0.6 L=7 nf=1 ; unit at va removes the va squared part
XM3h OUT B S S sky130_fd_pr__nfet_01v8_lvt W=0.6 L=7 nf=1 ; unit at vb removes the vb squared part
.ends
