loop_divider: loop gain of the state core's squarer/divider, opened at its sink's gate

* Each case sets I0 and the input, which arrives either as x2 through state twins (i1, state 1)
* or as the state-2 sum through the sum diode's copies (isum, state 2). With xs = 0 the state node
* is held where the net current into it falls through zero, at the crossing whose state current is
* nearest the input (the dead state near 0.85 V is another such crossing). If no crossing has a
* state current within a factor of two of the input, as at ff_hot with I0 at 0.2 uA, the state is
* held where a state twin carries the input. With xs set, it is held where a twin carries xs, as at
* a peak of the tone.
.param i0 = 0.88u
.param xs = 0
.param i1 = 0
.param isum = 0.5u
.csparam xs = {xs}
.csparam i1 = {i1}
.csparam isum = {isum}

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
cw1 xdut.xdivider.x 0 30f
cw2 xdut.pu 0 30f
cw3 xdut.ped 0 30f
cw4 xdut.xdivider.n4 0 30f
cw5 ina 0 30f

* STATE HOLD
* The state node is held at DC through 1 GH and at AC by 1 uF. Left free, it closes a second loop
* through the gain root and the divisor copies whose return ratio is negative below a few hundred
* kHz, which the margin reading cannot take.
vhold hold 0 dc 1.1
lhold hold c 1g
chold c 0 1u
vtwin twin 0 1.0
vstate twin tw 0
xtw tw hold vl vl sky130_fd_pr__nfet_01v8_lvt w=0.6 l=7 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; state twin that reads the held state current

.control
if xs > 0
  dc vhold 0.6 1.6 0.002
  meas dc vwork when i(vstate)=$&xs
else
  dc vhold 0.6 1.6 0.005
  let inet = vhold#branch
  let vsweep = v(hold)
  let twin = i(vstate)
  let ideal = $&i1 + $&isum
  let vwork = vsweep[0]
  let least = abs(twin[0] - ideal)
  let k = 1
  while k < length(inet)
    if abs(twin[k] - ideal) < least
      let least = abs(twin[k] - ideal)
      let vwork = vsweep[k]
    end
    let k = k + 1
  end
  let nearest = ln(2)
  let k = 1
  while k < length(inet)
    if inet[k - 1] >= 0 & inet[k] < 0
      let share = inet[k - 1] / (inet[k - 1] - inet[k])
      let ratio = (twin[k - 1] + (twin[k] - twin[k - 1]) * share) / ideal
      if ratio > 0
        let away = abs(ln(ratio))
        if away < nearest
          let nearest = away
          let vwork = vsweep[k - 1] + (vsweep[k] - vsweep[k - 1]) * share
        end
      end
    end
    let k = k + 1
  end
end
alter vhold dc = $&vwork
op
.endc
.end
