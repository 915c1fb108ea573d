* port Y in
* port IN inout
* port OUT inout
* port PED inout
* port PU inout
* port VL inout
* port VDD inout
* port VSS inout
.subckt squarer_divider Y IN OUT PED PU VL VDD VSS

* DIVISOR d AT GATE Y
XM1a DY Y VL VL sky130_fd_pr__nfet_01v8_lvt W=0.6 L=7 nf=1 ; unit as in square_root, so that Y may be a state node
XM1b DY Y VL VL sky130_fd_pr__nfet_01v8_lvt W=0.6 L=7 nf=1 ; two units: d is twice the unit state current, so the input can reach 3.2 d
XPD DY DY VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ; L = 4 um for copy accuracy, the output is a small difference of large currents
XPB PED DY VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ; copies d into the second divisor diode

* TRANSLINEAR LOOP
XM3a PED PED PU PU sky130_fd_pr__nfet_01v8_lvt W=0.6 L=7 nf=1 ; divisor diode, twin of M1a
XM3b PED PED PU PU sky130_fd_pr__nfet_01v8_lvt W=0.6 L=7 nf=1 ; twin of M1b
XM2a X Y PU PU sky130_fd_pr__nfet_01v8_lvt W=0.6 L=7 nf=1 ; unit
XM2b X Y PU PU sky130_fd_pr__nfet_01v8_lvt W=0.6 L=7 nf=1 ; unit
XMD IN IN X X sky130_fd_pr__nfet_01v8_lvt W=12 L=0.5 nf=1 ; blocks reverse current from PU into a collapsed IN, which would latch the cell off with I4 = 0; W = 12 um keeps its drop small, so XP2 keeps its drain room at 1.62 V
XM4a N4 PED VL VL sky130_fd_pr__nfet_01v8_lvt W=0.6 L=7 nf=1 ; twin of M2a
XM4b N4 PED VL VL sky130_fd_pr__nfet_01v8_lvt W=0.6 L=7 nf=1 ; twin of M2b

* I2 - I4 EQUALS THE INPUT
XP4 N4 N4 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=3 nf=1 ; 9 um2, not XPD's 16: N4 carries four of these gates, and at W = L = 4 its pole (5.5 MHz at ff_hot) sat at the loop's crossover; the copy's sigma grows by 4/3
XP2 IN N4 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=3 nf=1 ; copies I4 into IN, where the input current is summed
XRX X XZ VSS sky130_fd_pr__res_high_po_0p35 L=44 ; 45 kOhm, its zero near 2.4 MHz lets the loop cross at 5 to 10 MHz past the PU and N4 poles
XCX XZ VSS sky130_fd_pr__cap_mim_m3_1 W=27.2 L=27.2 ; 1.5 pF, the loop's one compensated node; a larger one draws its charging current from the input sum and moves f0 and Q
XMS PU X VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ; sink of the floating source node, driven from below the blocking diode, so a collapsed IN turns it off and the pull-up at PU restarts the loop

* OUTPUT I2 + I4 - 2d INTO A UNIT DIODE
XP5a OUT N4 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=3 nf=1 ; copy of I4
XP5b OUT N4 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=3 nf=1 ; second copy; the second input copy arrives at OUT
XMya OUT Y VL VL sky130_fd_pr__nfet_01v8_lvt W=0.6 L=7 nf=1 ; four units at Y remove 2d
XMyb OUT Y VL VL sky130_fd_pr__nfet_01v8_lvt W=0.6 L=7 nf=1 ; unit
XMyc OUT Y VL VL sky130_fd_pr__nfet_01v8_lvt W=0.6 L=7 nf=1 ; unit
XMyd OUT Y VL VL sky130_fd_pr__nfet_01v8_lvt W=0.6 L=7 nf=1 ; unit
XMo OUT OUT VL VL sky130_fd_pr__nfet_01v8_lvt W=0.6 L=7 nf=1 ; output diode, its overdrive drives the next square_root
.ends
