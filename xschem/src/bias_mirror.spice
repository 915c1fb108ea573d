* port I0 in
* port I05 in
* port I06 in
* port IG0 in
* port IT0 in
* port PI0 out
* port IBQ out
* port YQ out
* port IBIN out
* port IBIN2 out
* port ITK out
* port IBJ inout
* port IBP inout
* port IBK out
* port VL inout
* port VDD inout
* port VSS inout
.subckt bias_mirror I0 I05 I06 IG0 IT0 PI0 IBQ YQ IBIN IBIN2 ITK IBJ IBP IBK VL VDD VSS

* I0 TO THE STATE LINE
XN01 I0 I0 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ; input diode, unit nfet for all control pins
XN02 PI0 I0 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ; copy of I0
XP01 PI0 PI0 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ; two units carry I0, so a unit on PI0 is I0/2
XP02 PI0 PI0 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ; second unit

* I05 INTO THE Q PATH
XN51 I05 I05 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ; input diode
XN52 P5 I05 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ; copy
XP51 P5 P5 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ; turnaround
XP52 IBQ P5 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ; I05 into the b diode of the Q square_root

* I06 DIVISOR AND OFFSET IB
XN61 I06 I06 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ; input diode, two units so a unit is I06/2
XN62 I06 I06 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ; second unit
XN63 P6 I06 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ; I06/2
XN64 P6 I06 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ; I06/2
XP61 P6 P6 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ; turnaround, two units
XP62 P6 P6 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ; second unit
XP63 YQ P6 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ; I06 into the divisor diode
XP64 YQ P6 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ; second unit
XP6y YQ P6 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.92 L=4 nf=1 ; 0.46 unit, centres the Q-path gain at k = 1 against the copy errors that the tt AC run showed (k = 1.11 with 2 units)
XMY1 YQ YQ VL VL sky130_fd_pr__nfet_01v8_lvt W=0.6 L=7 nf=1 ; divisor diode, twin of the squarer_divider units
XMY2 YQ YQ VL VL sky130_fd_pr__nfet_01v8_lvt W=0.6 L=7 nf=1 ; second unit, as the divisor pair
XN65 IBJ I06 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ; IB = 1.5 I06 sunk from the J sum
XN66 IBJ I06 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ; unit
XN67 IBJ I06 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ; unit
XN68 IBP I06 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ; 2 IB sunk from the band-pass sum
XN69 IBP I06 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ; unit
XN6a IBP I06 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ; unit
XN6b IBP I06 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ; unit
XN6c IBP I06 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ; unit
XN6d IBP I06 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ; unit
XP65 IBK P6 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ; IB returned into the state-2 sum, exact at k = 1 only
XP66 IBK P6 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ; unit
XP67 IBK P6 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ; unit

* IG0 INTO THE INPUT SQUARE ROOT
XNG1 IG0 IG0 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ; input diode, four units
XNG2 IG0 IG0 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ; unit
XNG3 IG0 IG0 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ; unit
XNG4 IG0 IG0 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ; unit
XNG5 PG IG0 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ; IG0/4
XPG1 PG PG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ; turnaround, two units
XPG2 PG PG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ; unit
XPG3 IBIN PG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ; IG0/8 into the b diode of the VIN side square_root
XPG4 IBIN2 PG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ; IG0/8 into the b diode of the VREF side square_root

* IT0 INTO THE INPUT SUM
XNT1 IT0 IT0 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ; input diode, two units
XNT2 IT0 IT0 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ; unit
XNT3 PT IT0 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ; IT0/2
XPT1 PT PT VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ; turnaround, two units
XPT2 PT PT VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ; unit
XPT3 ITK PT VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ; IT0/4 into the Ik node
.ends
