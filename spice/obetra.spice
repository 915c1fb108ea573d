* obetra: square-root-domain trans-admittance universal biquad
.subckt obetra VIN VREF I0 I05 I06 IG0 IT0 CSEL0 CSEL1 ILP IBP IHP INOTCH IAP VDD VSS

* BIAS AND VL
XBM I0 I05 I06 IG0 IT0 PI0 IBQ YQ IBIN IBIN2 ITK JSUM PBP S2SUM VL VDD VSS bias_mirror
XVL VL VL VDD VSS vl_regulator

* INPUT PATH
XCV VIN VREF IG0 UP UM VL VDD VSS converter
XRP UP IBIN KP VL VDD VSS square_root
XRM UM IBIN2 KM VL VDD VSS square_root

* STATES AND Q PATH
XS1 C1 S1A S1B PI0 CSEL0 CSEL1 VL VDD VSS state_core
XS2 C2 S2A S2B PI0 CSEL0 CSEL1 VL VDD VSS state_core
XQ JA JB YQ IBQ FB VL VDD VSS q_feedback

* SUMS AND OUTPUTS
XSM C1 C2 ITK FB S1A S1B S2A S2B S2SUM JSUM JA JB PX1 PIK PBP NBP KP KM VL VDD VSS signal_mirror
XOM PX1 PIK ITK PBP NBP ILP IBP IHP INOTCH IAP VDD VSS output_mirror

* WIRE LOADS
* Estimated at 0.1 fF/um of metal 2 plus 5 fF for each via stack: about 100 um between
* neighbouring blocks and 400 um across the array to the output mirror.
CW1 C1 VSS 45f
CW2 C2 VSS 45f
CW3 S1A VSS 15f
CW4 S1B VSS 15f
CW5 S2A VSS 15f
CW6 S2B VSS 15f
CW7 UP VSS 15f
CW8 UM VSS 15f
CW9 KP VSS 15f
CW10 KM VSS 15f
CW11 ITK VSS 15f
CW12 FB VSS 15f
CW13 JA VSS 15f
CW14 JB VSS 15f
CW15 PX1 VSS 45f
CW16 PIK VSS 45f
CW17 PBP VSS 45f
CW18 NBP VSS 45f
CW19 PI0 VSS 30f
CW20 VL VSS 60f
.ends
