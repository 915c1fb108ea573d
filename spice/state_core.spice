* state_core: one state of the biquad
.subckt state_core C INA INB PI0 CSEL0 CSEL1 VL VDD VSS
xdivider C INA INB PED PU VL VDD VSS squarer_divider
xgain INB IB1 C VL VDD VSS square_root_gain
xloss C IB2 T2 VL VDD VSS square_root_loss
xbias PI0 IB1 IB2 C PU T2 C VL VDD VSS state_bias
xlead C CT VSS sky130_fd_pr__res_high_po_0p35 L=7 mult=1
xcap CT VL CSEL0 CSEL1 VSS capacitor_bank
.ends
