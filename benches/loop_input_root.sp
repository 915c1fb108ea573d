loop_input_root: loop gain of the top level's input square_root, opened at its sink's gate

* The input path as the top level wires it: the converter drives the VIN side root's a input (UP)
* and the bias mirror its b diode (IBIN, IG0/8). Each case sets the input vd = VIN - VREF.
.param i0 = 0.88u
.param i05 = 0.8u
.param i06 = 0.4u
.param ig0 = 1.58u ; the tune at tt for g0 = 5 uS
.param it0 = 2.14u
.param vd = 0

* SUPPLY AND VL
* VL comes from 0.40 V through 30 Ohm, the output impedance of the whole filter's regulator.
vsupply vdd 0 {vdd}
vlref vlref 0 0.4
rvl vlref vl 30

* INPUT, through the bench's 1 kOhm source resistors
vsignal sig 0 {1.0 + vd}
rin sig vin 1k
vreference ref 0 1.0
rref ref vref 1k

* CONTROLS AND BIAS
ii0 vdd i0 {i0}
ii05 vdd i05 {i05}
ii06 vdd i06 {i06}
iig0 vdd ig0 {ig0}
iit0 vdd it0 {it0}
xbm i0 i05 i06 ig0 it0 pi0 ibq yq ibin ibin2 itk ibj ibp ibk vl vdd 0 bias_mirror
vdump dump 0 1.0 ; unused bias lines end at about their working level
rpi0 pi0 dump 1g
vibq ibq dump 0
vitk itk dump 0
vibj ibj dump 0
vibp ibp dump 0
vibk ibk dump 0

* INPUT PATH, as the top level
xcv vin vref ig0 up um vl vdd 0 converter
xrp up ibin kp vl vdd 0 square_root
xrm um ibin2 km vl vdd 0 square_root

* KP AND KM DIODES, as the signal mirror's input difference
xdp1 kp kp 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; VIN side diode, as XDP1
xdp2 kp kp 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; unit, as XDP2
xdp3 dump kp 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; KP/2 copy, as XDP3
xdm1 km km 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; VREF side diode, as XDM1
xdm2 km km 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; unit, as XDM2
xdm3 dump km 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; KM/2 copy, as XDM3

* WIRING OF A COMPACT CLUSTER, 30 fF on each loop node of both roots
cw1 xrp.s 0 30f
cw2 xrp.n2 0 30f
cw3 xrp.n4 0 30f
cw4 ibin 0 30f
cw5 xrm.s 0 30f
cw6 xrm.n2 0 30f
cw7 xrm.n4 0 30f
cw8 ibin2 0 30f

* WIRE LOADS BETWEEN BLOCKS, as in the top level
cw9 up 0 15f
cw10 um 0 15f
cw11 kp 0 15f
cw12 km 0 15f
cw13 vl 0 60f

.control
op
.endc
.end
