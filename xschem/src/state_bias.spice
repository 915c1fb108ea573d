* port PI0 in
* port IB1 out
* port IB2 out
* port IST out
* port IPU out
* port T2IN inout
* port T2OUT inout
* port VL inout
* port VDD inout
* port VSS inout
.subckt state_bias PI0 IB1 IB2 IST IPU T2IN T2OUT VL VDD VSS

* I0 COPIES
XP1 IB2 PI0 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ; unit of the I0 line, I0/2 into the b diode of the loss term
XP2 IB1 PI0 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ; two units into the b diode of the input term
XP3 IB1 PI0 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ; second unit, repeated rather than widened to match XP1
XP8 IB1 PI0 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=4 nf=1 ; 0.2 unit, centres the integrator DC gain at 1 against the copy errors at tt (the notch at f0 sets it)
XP6 IPU PI0 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ; I0/2 into the squarer's floating source node, which its sink takes away in normal operation

* START-UP
* A state at zero current is an operating point of both loops, in which the input term's square root
* sinks its b current from the state node. The node therefore gets 1.5 I0 until it is within about
* 0.15 V of its normal level, where the shunt takes that current to VL.
XP4 SU PI0 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ; unit, I0/2
XP5 SU PI0 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ; unit
XP7 SU PI0 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ; unit, 1.5 I0 in all, above the b current I0
XNU1 SU SU IST VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ; feeds the state node while the shunt is off, reverse biased once it is on
XNU2 SU IST VL VSS sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=1 ; shunt, takes 3 uA at 0.05 V over its threshold, VL + 0.57 V

* LOSS TERM INVERSION
XN1 T2IN T2IN VL VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ; source on VL, so the sink cannot pull the state node below VL
XN2 T2OUT T2IN VL VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ; takes the loss term out of the state node
.ends
