loop_gain_root: loop gain of the state core's gain square_root, opened at its sink's gate

.param i0 = 1u
.param iin = 0.535u

* SUPPLY AND VL
* VL comes from 0.40 V through 30 Ohm, the output impedance of the whole filter's regulator.
vsupply vdd 0 {vdd}
vlref vlref 0 0.4
rvl vlref vl 30

* CORE, code 10
xdut c ina inb pi0 csel0 csel1 vl vdd 0 state_core
vcsel0 csel0 0 0
vcsel1 csel1 0 {vdd}

* I0 LINE, as in the bias mirror
ii0 vdd i0pin dc {i0}
xn01 i0pin i0pin 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; input diode, as XN01
xn02 pi0 i0pin 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; copy, as XN02
xp01 pi0 pi0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; two units, so a unit in the core carries I0/2
xp02 pi0 pi0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; second unit

* INPUT SUMS, as the signal mirror feeds state 2
iin vdd in dc {iin}
xns in in 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; sum diode, as XNS
xns1 ina in 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; three copies into INA
xns2 ina in 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; unit
xns3 ina in 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; unit
xns4 inb in 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; three copies into INB
xns5 inb in 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; unit
xns6 inb in 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; unit

* WIRING OF COMPACT CLUSTERS, an estimate of 30 fF on each loop node
cw1 xdut.xgain.s 0 30f
cw2 xdut.xgain.n2 0 30f
cw3 xdut.xgain.n4 0 30f
cw4 xdut.ib1 0 30f

* STATE HOLD
* The state node is held at its working level at DC through 1 GH, so it is free at the loop's frequencies.
vhold hold 0 dc 1.1
lhold hold c 1g

.control
dc vhold 0.8 1.6 0.005
meas dc vwork when vhold#branch=0 fall=1
alter vhold dc = $&vwork
op
.endc
.end
