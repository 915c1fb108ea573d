loop_q_root: loop gain of the Q path's square_root, opened at its sink's gate

* The Q path as in q_feedback, with its bias from the bias mirror. Each case sets J, the current
* that the signal mirror's J diode copies into the divider's input and output (ij). The root's a
* input is the divider's output diode, its b diode takes I05 (IBQ) and its output is the Ifb diode.
.param i0 = 0.88u
.param i05 = 0.8u
.param i06 = 0.4u
.param ig0 = 1.58u ; the tune at tt for g0 = 5 uS
.param it0 = 2.14u
.param ij = 0.73u

* SUPPLY AND VL
* VL comes from 0.40 V through 30 Ohm, the output impedance of the whole filter's regulator.
vsupply vdd 0 {vdd}
vlref vlref 0 0.4
rvl vlref vl 30

* CONTROLS AND BIAS
ii0 vdd i0 {i0}
ii05 vdd i05 {i05}
ii06 vdd i06 {i06}
iig0 vdd ig0 {ig0}
iit0 vdd it0 {it0}
xbm i0 i05 i06 ig0 it0 pi0 ibq yq ibin ibin2 itk ibj ibp ibk vl vdd 0 bias_mirror
vdump dump 0 1.0 ; unused bias lines end at about their working level
rpi0 pi0 dump 1g
vibin ibin dump 0
vibin2 ibin2 dump 0
vitk itk dump 0
vibj ibj dump 0
vibp ibp dump 0
vibk ibk dump 0

* J LINE, as the signal mirror's J diode and its two copies
iij jsum 0 dc {ij}
xpj jsum jsum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; J diode, as XPJ
xpj1 ja jsum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; J into the divider's input, as XPJ1
xpj2 jb jsum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; J into its output, as XPJ2

* Q PATH, as q_feedback
xq yq ja jb qped qpu vl vdd 0 squarer_divider
xroot jb ibq fb vl vdd 0 square_root

* IFB LINE, as the signal mirror's Ifb diode and the gates it drives
xnf fb fb 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; Ifb diode, as XNF
xnf1 dump fb 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; copy for the PMOS Ifb line, as XNF1
xnf2 dump fb 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; copy out of the state-2 sum, as XNF2

* WIRING OF COMPACT CLUSTERS, 30 fF on each loop node of the root and the divider
cw1 xroot.s 0 30f
cw2 xroot.n2 0 30f
cw3 xroot.n4 0 30f
cw4 ibq 0 30f
cw5 xq.x 0 30f
cw6 qpu 0 30f
cw7 qped 0 30f
cw8 xq.n4 0 30f
cw9 xq.dy 0 30f
cw10 ja 0 30f

* WIRE LOADS BETWEEN BLOCKS, as in the top level
cw11 jb 0 15f
cw12 fb 0 15f
cw13 vl 0 60f

.control
op
.endc
.end
