pole: state_core lossy integrator, state current against input current at both ends of the I0 range and every capacitor code

.param sel0 = 0
.param sel1 = 0

* SUPPLY AND VL
* VL comes from 0.40 V through 30 Ohm, the output impedance of the whole filter's regulator.
vsupply vdd 0 {vdd}
vlref vlref 0 0.4
rvl vlref vl 30

* CORE
xdut c ina inb pi0 csel0 csel1 vl vdd 0 state_core
vcsel0 csel0 0 {sel0 * vdd}
vcsel1 csel1 0 {sel1 * vdd}

* I0 LINE AS IN BIAS_MIRROR
ii0 vdd i0pin dc 0.2u
xn01 i0pin i0pin 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; input diode, as XN01
xn02 pi0 i0pin 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; copy, as XN02
xp01 pi0 pi0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; two units, so a unit in the core carries I0/2
xp02 pi0 pi0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; second unit

* INPUT AS IN THE STATE-2 SUM
* The quiescent input is IT0/4 = 0.535 uA, the quiescent state current that the tune sets with the
* typical unit beta, and it stays there over the whole I0 range as it does in the filter.
iin vdd in dc 0.535u ac 1
xns in in 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; sum diode, as XNS
xns1 ina in 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; three copies into INA, a = 3
xns2 ina in 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; unit
xns3 ina in 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; unit
xns4 inb in 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; three copies into INB
xns5 inb in 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; unit
xns6 inb in 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; unit

* STATE CURRENT
xtwin sense c vl vl sky130_fd_pr__nfet_01v8_lvt w=0.6 l=7 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; state twin, as XT1
vsense line sense 0
xpx line line vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; PMOS line, as XPX1

* STATE HOLD
* At tt and I0 = 0.2 uA the core alone has two stable states (C at 1.14 and 1.44 V) with an unstable
* one between them, and a free operating point lands on any of the three. So vhold is swept to find
* the lowest stable state and then set there, and lhold pins C only at DC (it is 630 GOhm at 100 Hz).
vhold hold 0 dc 1.1
lhold hold c 1g

.control
set num_threads=1
save vsense#branch vhold#branch

* WORKING STATE
* The DC state does not depend on the code, so it is found once for each end of the I0 range, by a
* coarse sweep and a fine one about its first stable crossing.
foreach current 0.2e-6 2e-6
  set end = high
  if $current < 1e-6
    set end = low
  end
  alter ii0 dc = $current
  dc vhold 0.8 1.6 0.04
  let least = vecmin(vhold#branch)
  if least > 0
    echo Error: pole: no stable state of C from 0.8 to 1.6 V at the $end end of the I0 range because the net current into C stays above $&least A
    quit
  end
  meas dc vcoarse when vhold#branch=0 fall=1
  let from = vcoarse - 0.04
  let to = vcoarse + 0.04
  dc vhold $&from $&to 0.004
  meas dc vwork when vhold#branch=0 fall=1
  if $current < 1e-6
    set vwork_low = $&vwork
  else
    set vwork_high = $&vwork
  end
  alter vhold dc = $&vwork
  op
  let state = vsense#branch / 0.535e-6
  echo state_{$end} = $&state
  if state < 0.25 or state > 4
    echo Error: pole: the state current is $&state of its input at the $end end of the I0 range
    quit
  end
end

* POLE OF EVERY CODE
* Vectors belong to the plot of their analysis, so results are carried between runs as variables.
set ratio = 1e9
foreach s1 0 1
  foreach s0 0 1
    alterparam sel1 = $s1
    alterparam sel0 = $s0
    reset
    foreach current 0.2e-6 2e-6
      set end = high
      if $current < 1e-6
        set end = low
      end
      alter ii0 dc = $current
      if $current < 1e-6
        alter vhold dc = $vwork_low
      else
        alter vhold dc = $vwork_high
      end
      ac dec 20 100 20meg
      let h = mag(vsense#branch)
      meas ac gain find h at=100
      let edge = gain / sqrt(2)
      meas ac pole when h=$&edge fall=1
      let pole_khz = pole / 1e3
      echo pole_khz_{$end}_$s1$s0 = $&pole_khz
      if $current < 1e-6
        set bottom = $&pole
      else
        let span = pole / $bottom
        echo span_$s1$s0 = $&span
        if span < $ratio
          set ratio = $&span
        end
      end
    end
  end
end

echo f_ratio = $ratio
.endc
.end
