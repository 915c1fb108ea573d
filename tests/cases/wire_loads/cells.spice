* made-up leaf cells for the wire load tests
.subckt loop A B OUT VSS
XM1 N1 A S S nfet W=1 L=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ ps='2 * (W + 0.29)'
XM2 B B S S nfet W=1 L=1 ; diode
XM3 OUT N1 VSS VSS nfet W = 1 L = 1
.ends loop

.subckt div Y IN OUT VSS
XM1 P Y IN VSS nfet W=1 L=1
XM2 OUT P VSS VSS nfet W=1 L=1
CP P VSS 1f
.ends
