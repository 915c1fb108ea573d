* port VL inout
* port SENSE in
* port VDD inout
* port VSS inout
.subckt vl_regulator VL SENSE VDD VSS

* REFERENCE
XRA1 VDD RA1 VSS sky130_fd_pr__res_high_po_0p35 L=100 mult=1 ; 1.0 MOhm in ten segments feeds about 0.9 uA into the diode and divider; the pull from VDD lets the ss corners (1.62 V, high res) run the diode at less current than the ff corners, which offsets their higher threshold
XRA2 RA1 RA2 VSS sky130_fd_pr__res_high_po_0p35 L=100 mult=1 ; segment, as XRA1
XRA3 RA2 RA3 VSS sky130_fd_pr__res_high_po_0p35 L=100 mult=1 ; segment, as XRA1
XRA4 RA3 RA4 VSS sky130_fd_pr__res_high_po_0p35 L=100 mult=1 ; segment, as XRA1
XRA5 RA4 RA5 VSS sky130_fd_pr__res_high_po_0p35 L=100 mult=1 ; segment, as XRA1
XRA6 RA5 RA6 VSS sky130_fd_pr__res_high_po_0p35 L=100 mult=1 ; segment, as XRA1
XRA7 RA6 RA7 VSS sky130_fd_pr__res_high_po_0p35 L=100 mult=1 ; segment, as XRA1
XRA8 RA7 RA8 VSS sky130_fd_pr__res_high_po_0p35 L=100 mult=1 ; segment, as XRA1
XRA9 RA8 RA9 VSS sky130_fd_pr__res_high_po_0p35 L=100 mult=1 ; segment, as XRA1
XRA10 RA9 REF VSS sky130_fd_pr__res_high_po_0p35 L=100 mult=1 ; segment, as XRA1
XNR REF REF VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ; about 0.64 uA at tt, near its zero-temperature-coefficient density (0.7 uA), so REF sits near 0.89 V from -40 to 85 C
XRD1 REF RD1 VSS sky130_fd_pr__res_high_po_0p35 L=89.5 mult=1 ; divider of 38 equal units, 17 below TAP, takes 0.447 of REF for a VL centred on 0.40 V over the corners; 3.4 MOhm keeps its 0.26 uA a small share of the feed
XRD2 RD1 RD2 VSS sky130_fd_pr__res_high_po_0p35 L=89.5 mult=1 ; unit, as XRD1
XRD3 RD2 RD3 VSS sky130_fd_pr__res_high_po_0p35 L=89.5 mult=1 ; unit, as XRD1
XRD4 RD3 RD4 VSS sky130_fd_pr__res_high_po_0p35 L=89.5 mult=1 ; unit, as XRD1
XRD5 RD4 RD5 VSS sky130_fd_pr__res_high_po_0p35 L=89.5 mult=1 ; unit, as XRD1
XRD6 RD5 RD6 VSS sky130_fd_pr__res_high_po_0p35 L=89.5 mult=1 ; unit, as XRD1
XRD7 RD6 RD7 VSS sky130_fd_pr__res_high_po_0p35 L=89.5 mult=1 ; unit, as XRD1
XRD8 RD7 RD8 VSS sky130_fd_pr__res_high_po_0p35 L=89.5 mult=1 ; unit, as XRD1
XRD9 RD8 RD9 VSS sky130_fd_pr__res_high_po_0p35 L=89.5 mult=1 ; unit, as XRD1
XRD10 RD9 RD10 VSS sky130_fd_pr__res_high_po_0p35 L=89.5 mult=1 ; unit, as XRD1
XRD11 RD10 RD11 VSS sky130_fd_pr__res_high_po_0p35 L=89.5 mult=1 ; unit, as XRD1
XRD12 RD11 RD12 VSS sky130_fd_pr__res_high_po_0p35 L=89.5 mult=1 ; unit, as XRD1
XRD13 RD12 RD13 VSS sky130_fd_pr__res_high_po_0p35 L=89.5 mult=1 ; unit, as XRD1
XRD14 RD13 RD14 VSS sky130_fd_pr__res_high_po_0p35 L=89.5 mult=1 ; unit, as XRD1
XRD15 RD14 RD15 VSS sky130_fd_pr__res_high_po_0p35 L=89.5 mult=1 ; unit, as XRD1
XRD16 RD15 RD16 VSS sky130_fd_pr__res_high_po_0p35 L=89.5 mult=1 ; unit, as XRD1
XRD17 RD16 RD17 VSS sky130_fd_pr__res_high_po_0p35 L=89.5 mult=1 ; unit, as XRD1
XRD18 RD17 RD18 VSS sky130_fd_pr__res_high_po_0p35 L=89.5 mult=1 ; unit, as XRD1
XRD19 RD18 RD19 VSS sky130_fd_pr__res_high_po_0p35 L=89.5 mult=1 ; unit, as XRD1
XRD20 RD19 RD20 VSS sky130_fd_pr__res_high_po_0p35 L=89.5 mult=1 ; unit, as XRD1
XRD21 RD20 TAP VSS sky130_fd_pr__res_high_po_0p35 L=89.5 mult=1 ; unit, as XRD1
XRD22 TAP RB1 VSS sky130_fd_pr__res_high_po_0p35 L=89.5 mult=1 ; unit, as XRD1
XRD23 RB1 RB2 VSS sky130_fd_pr__res_high_po_0p35 L=89.5 mult=1 ; unit, as XRD1
XRD24 RB2 RB3 VSS sky130_fd_pr__res_high_po_0p35 L=89.5 mult=1 ; unit, as XRD1
XRD25 RB3 RB4 VSS sky130_fd_pr__res_high_po_0p35 L=89.5 mult=1 ; unit, as XRD1
XRD26 RB4 RB5 VSS sky130_fd_pr__res_high_po_0p35 L=89.5 mult=1 ; unit, as XRD1
XRD27 RB5 RB6 VSS sky130_fd_pr__res_high_po_0p35 L=89.5 mult=1 ; unit, as XRD1
XRD28 RB6 RB7 VSS sky130_fd_pr__res_high_po_0p35 L=89.5 mult=1 ; unit, as XRD1
XRD29 RB7 RB8 VSS sky130_fd_pr__res_high_po_0p35 L=89.5 mult=1 ; unit, as XRD1
XRD30 RB8 RB9 VSS sky130_fd_pr__res_high_po_0p35 L=89.5 mult=1 ; unit, as XRD1
XRD31 RB9 RB10 VSS sky130_fd_pr__res_high_po_0p35 L=89.5 mult=1 ; unit, as XRD1
XRD32 RB10 RB11 VSS sky130_fd_pr__res_high_po_0p35 L=89.5 mult=1 ; unit, as XRD1
XRD33 RB11 RB12 VSS sky130_fd_pr__res_high_po_0p35 L=89.5 mult=1 ; unit, as XRD1
XRD34 RB12 RB13 VSS sky130_fd_pr__res_high_po_0p35 L=89.5 mult=1 ; unit, as XRD1
XRD35 RB13 RB14 VSS sky130_fd_pr__res_high_po_0p35 L=89.5 mult=1 ; unit, as XRD1
XRD36 RB14 RB15 VSS sky130_fd_pr__res_high_po_0p35 L=89.5 mult=1 ; unit, as XRD1
XRD37 RB15 RB16 VSS sky130_fd_pr__res_high_po_0p35 L=89.5 mult=1 ; unit, as XRD1
XRD38 RB16 VSS VSS sky130_fd_pr__res_high_po_0p35 L=89.5 mult=1 ; unit, as XRD1

* OTA BIAS
XNB PB REF VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=16 nf=1 ; twice the diode length, so about half its current into the bias diode
XPB PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ; bias diode
XPT1 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ; tail, two units of the bias diode for about 0.6 uA
XPT2 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ; second tail unit

* OTA
XPS MD SENSE TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=20 L=2 nf=1 ; sense input on the diode side, so a rise of VL raises GATE; lvt with its body on TAIL keeps the pair saturated at 0.4 V of input, and W = 20 brings the mismatch sigma of VL to 3.1 mV (4.8 mV at W = 5)
XPR GATE TAP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=20 L=2 nf=1 ; reference input, twin of XPS
XNM1 MD MD VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=4 nf=1 ; load diode, lvt so that MD sits at 0.41 to 0.51 V, 0.24 V under the pair's source at ff_hot; a longer one puts the mirror pole near the crossover
XNM2 GATE MD VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=4 nf=1 ; load copy, twin of XNM1

* SINK
XNS1 VL GATE VSS VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=0.18 nf=1 ; six units of W = 5 sink the 43 uA of loop current at 0.51 to 0.67 V of gate; minimum length keeps the gate small, so the VL pole stays above the crossover
XNS2 VL GATE VSS VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=0.18 nf=1 ; unit, as XNS1
XNS3 VL GATE VSS VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=0.18 nf=1 ; unit, as XNS1
XNS4 VL GATE VSS VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=0.18 nf=1 ; unit, as XNS1
XNS5 VL GATE VSS VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=0.18 nf=1 ; unit, as XNS1
XNS6 VL GATE VSS VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=0.18 nf=1 ; unit, as XNS1
XCC GATE VL sky130_fd_pr__cap_mim_m3_1 W=12 L=12 ; 295 fF Miller capacitor sets the crossover at 1.5 to 3.8 MHz with 55 degrees or more of phase margin
.ends
