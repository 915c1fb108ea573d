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
XP8 IB1 PI0 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=4 nf=1 ; 0.2 unit, centres the integrator DC gain at 1 against the copy errors of the extracted core at tt (the notch at f0 sets it)
XP6 PUS PI0 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ; I0/2 into the squarer's floating source node while the state starts
XSP IPU EN PUS VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=2 nf=1 ; off with the injector, since the node's sink takes that current away in operation

* START-UP
* A state at zero current is an operating point of both loops, in which the input term's square root
* sinks its b current from the state node. The node then gets 1.5 I0 through XSW until the detector
* sees the state unit's twins near their working current. In operation XSW is off, so the injector draws
* no supply current.
XP4 SU PI0 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ; unit, I0/2
XP5 SU PI0 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ; unit
XP7 SU PI0 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ; unit, 1.5 I0 in all, above the b current I0
XSW IST EN SU VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=2 nf=1 ; injector switch, lvt so that it still turns on at ss_cold, L = 2 um keeps its off leakage under 1 % of I0 at ff_hot

* STATE DETECTOR
* Ten units of the state device share the pull-up. While the injector runs they must sink 2.25 I0, which they
* reach near 1.0 V at tt, below the working level; after that they hold DET low down to I0/40 each, near their
* threshold. A state that swings at full signal, or rings after start-up, stays clear of that, so the injector
* never feeds a live state.
XPD DET PI0 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=4 nf=1 ; half unit, I0/4 pull-up in operation
XPH1 DH PI0 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ; unit, four give 2 I0 more pull-up while the injector runs
XPH2 DH PI0 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ; unit
XPH3 DH PI0 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ; unit
XPH4 DH PI0 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ; unit
XSH DET EN DH VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=2 nf=1 ; hysteresis switch, on with the injector
XND1 DET IST VL VL sky130_fd_pr__nfet_01v8_lvt W=3 L=7 nf=1 ; five state units, at the state device's length
XND2 DET IST VL VL sky130_fd_pr__nfet_01v8_lvt W=3 L=7 nf=1 ; five more
XNI EN DET VL VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ; inverter, source on VL so that a live state's DET near VL leaves it off
XPE EN PI0 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ; unit, I0/2 pull-up holds the switches off, no current once EN reaches VDD

* LOSS TERM INVERSION
XN1 T2IN T2IN VL VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ; source on VL, so the sink cannot pull the state node below VL
XN2 T2OUT T2IN VL VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ; takes the loss term out of the state node
.ends
