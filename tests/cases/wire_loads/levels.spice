* made-up levels above the leaf cells
.subckt core C IN OUT VSS
xd C IN MID VSS div
xr MID IN OUT VSS loop
.ends core

.subckt chip IN1 OUT1 VSS
xc1 C1 IN1 OUT1 VSS core
xc2 C2 IN1 X2 VSS core
xl X2 BIAS OUTL VSS loop
xres X2 VSS kit_resistor l=7
.ends chip

* a second definition, which ngspice ignores
.subckt loop A B OUT VSS
XM1 Q A B VSS nfet W=1 L=1
.ends
