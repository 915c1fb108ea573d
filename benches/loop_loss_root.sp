loop_loss_root: loop gain of the state core's loss square_root, opened at its sink's gate

* The loss root's a input is the state node, so each case sets its bias directly as I0 and the state
* current xs, which a state twin reads. The rest cases hold 0.75 uA, within about 10% of where the net
* current into the state node falls through zero at tt. That search is not used, because at the bottom
* of the I0 range it also finds the dead state near 0.85 V. The input arrives either as x2 through state
* twins (i1, state 1) or as the state-2 sum through the sum diode's copies (isum, state 2).
.param i0 = 0.88u
.param xs = 0.75u
.param i1 = 0
.param isum = 0.535u
.csparam xs = {xs}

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

* STATE-1 INPUT, x2 twins as in the signal mirror
ii1 vdd g1 dc {i1}
xt1 g1 g1 vl vl sky130_fd_pr__nfet_01v8_lvt w=0.6 l=7 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; twin diode, off at i1 = 0
xa1 ina g1 vl vl sky130_fd_pr__nfet_01v8_lvt w=0.6 l=7 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; three twins into INA, as XA1
xa2 ina g1 vl vl sky130_fd_pr__nfet_01v8_lvt w=0.6 l=7 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; unit
xa3 ina g1 vl vl sky130_fd_pr__nfet_01v8_lvt w=0.6 l=7 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; unit
xa4 inb g1 vl vl sky130_fd_pr__nfet_01v8_lvt w=0.6 l=7 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; three twins into INB
xa5 inb g1 vl vl sky130_fd_pr__nfet_01v8_lvt w=0.6 l=7 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; unit
xa6 inb g1 vl vl sky130_fd_pr__nfet_01v8_lvt w=0.6 l=7 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; unit

* STATE-2 INPUT, the sum diode's copies as in the signal mirror
iin vdd sum dc {isum}
xns sum sum 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; sum diode, as XNS, off at isum = 0
xns1 ina sum 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; three copies into INA
xns2 ina sum 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; unit
xns3 ina sum 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; unit
xns4 inb sum 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; three copies into INB
xns5 inb sum 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; unit
xns6 inb sum 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; unit

* WIRING OF A COMPACT CLUSTER, 30 fF on each loop node
cw1 xdut.xloss.s 0 30f
cw2 xdut.xloss.n2 0 30f
cw3 xdut.xloss.n4 0 30f
cw4 xdut.ib2 0 30f

* WIRE LOADS BETWEEN BLOCKS, as in the top level
cw5 pi0 0 30f
cw6 vl 0 60f
cw7 ina 0 15f
cw8 inb 0 15f

* STATE HOLD
* The state node is held at DC through 1 GH and at AC by 1 uF, as for the squarer/divider. The loss
* term returns into it through the inversion, so left free it would close the integrator's own loss
* loop through the break.
vhold hold 0 dc 1.1
lhold hold c 1g
chold c 0 1u
vtwin twin 0 1.0
vstate twin tw 0
xtw tw hold vl vl sky130_fd_pr__nfet_01v8_lvt w=0.6 l=7 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; state twin that reads the held state current

.control
dc vhold 0.8 1.6 0.005
meas dc vwork when i(vstate)=$&xs
alter vhold dc = $&vwork
op
print i(vstate)
.endc
.end
