settle: state_core local loops, ringing on the divider's output after a current kick into its input node

* The squarer/divider and the two square roots each hold a floating source node with a sink driven
* from the loop device's drain. A short kick into the divider's input node excites all three loops,
* which cross over at several MHz, so a stable core has rung down well within 3 us.
* The state node is held at its working level at DC through a 1 GH inductor, so it is free at the
* loops' frequencies and they see their real loads.

* SUPPLY AND VL
* VL comes from 0.40 V through 30 Ohm, the output impedance of the whole filter's regulator.
vsupply vdd 0 {vdd}
vlref vlref 0 0.4
rvl vlref vl 30

* CORE, code 00
xdut c ina inb pi0 csel0 csel1 vl vdd 0 state_core
vcsel0 csel0 0 0
vcsel1 csel1 0 0

* I0 LINE, as in the bias mirror, at 1 uA in the middle of the I0 range
ii0 vdd i0pin dc 1u
xn01 i0pin i0pin 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; input diode, as XN01
xn02 pi0 i0pin 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; copy, as XN02
xp01 pi0 pi0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; two units, so a unit in the core carries I0/2
xp02 pi0 pi0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; second unit

* INPUT SUMS, as the signal mirror feeds them
iin vdd in dc 0.6u
xns in in 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; sum diode, as XNS
xns1 ina in 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; three copies into INA
xns2 ina in 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; unit
xns3 ina in 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; unit
xns4 inb in 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; three copies into INB
xns5 inb in 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; unit
xns6 inb in 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; unit

* STATE HOLD AND KICK
vhold hold 0 dc 1.1
lhold hold c 1g
ikick 0 ina pulse(0 50n 0.2u 10n 10n 0.1u 1) ; 50 nA for 0.1 us, a few percent of the node's current

.control
set num_threads=1
save vhold#branch c ina inb

* working state: the lowest state voltage at which the net current into C falls through zero
dc vhold 0.8 1.6 0.01
meas dc vwork when vhold#branch=0 fall=1
alter vhold dc = $&vwork

tran 2n 4u
meas tran early pp v(inb) from=0.3u to=1u
meas tran late pp v(inb) from=3u to=4u
let ratio = late / early
echo settle_ratio = $&ratio
.endc
.end
