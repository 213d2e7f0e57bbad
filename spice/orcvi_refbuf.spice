.subckt orcvi_refbuf VDD VSS VREF810 IBIAS VREFI VFB
* DIVIDER, 7/8 OF VREF810
* VREFI feeds both the subtractor and the pseudo-resistor, so its absolute level cancels and
* the resistors' size is free: 0.35 um res_high_po holds the same 3.9 Mohm in half the poly of
* 0.69 um. Each unit is drawn as eight 61.8 um segments, XRD1's spread through the others' rows.
XRD1 VREF810 TAP VSS sky130_fd_pr__res_high_po w=0.35 l=494.4   $ 488 kohm as drawn, 0.2 uA from the reference pin
XRD2 TAP RD2 VSS sky130_fd_pr__res_high_po w=0.35 l=494.4   $ same as XRD1
XRD3 RD2 RD3 VSS sky130_fd_pr__res_high_po w=0.35 l=494.4   $ same as XRD1
XRD4 RD3 RD4 VSS sky130_fd_pr__res_high_po w=0.35 l=494.4   $ same as XRD1
XRD5 RD4 RD5 VSS sky130_fd_pr__res_high_po w=0.35 l=494.4   $ same as XRD1
XRD6 RD5 RD6 VSS sky130_fd_pr__res_high_po w=0.35 l=494.4   $ same as XRD1
XRD7 RD6 RD7 VSS sky130_fd_pr__res_high_po w=0.35 l=494.4   $ same as XRD1
XRD8 RD7 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=494.4   $ same as XRD1

* BIAS
XMB IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.29 as=0.29 pd=2.29 ps=2.29   $ 250 nA reference
XMT1 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.29 as=0.29 pd=2.29 ps=2.29   $ same as XMB
XMT2 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.29 as=0.29 pd=2.29 ps=2.29   $ same as XMB, tail 500 nA

* INPUT PAIR
* Drawn as four 2/2 fingers a side in common centroid, with the fingers' junctions.
* The inverting input is a pin, so the loop is closed at the pseudo-resistor's return and can
* be opened there for a loop-gain run.
XM1 X VFB TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=1.16 as=1.16 pd=9.16 ps=9.16   $ lvt for the 0.709 V common mode at ss_cold
XM2 Y TAP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=1.16 as=1.16 pd=9.16 ps=9.16   $ same as XM1

* LOAD
* Drawn as four 1/4 fingers a side in common centroid
XM3 X X VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16
XM4 Y X VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16   $ same as XM3

* OUTPUT STAGE
* XM5 is drawn as eight 4/4 fingers.
XM5 VREFI Y VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=4.64 as=5.8 pd=34.32 ps=42.9   $ sources the 2 uA sink and two grounded dividers (VFORCE and the unselected sensor), 1.1 uA
XMS1 VREFI IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.29 as=0.29 pd=2.29 ps=2.29   $ same as XMB
XMS2 VREFI IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.29 as=0.29 pd=2.29 ps=2.29   $ same as XMB
XMS3 VREFI IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.29 as=0.29 pd=2.29 ps=2.29   $ same as XMB
XMS4 VREFI IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.29 as=0.29 pd=2.29 ps=2.29   $ same as XMB
XMS5 VREFI IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.29 as=0.29 pd=2.29 ps=2.29   $ same as XMB
XMS6 VREFI IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.29 as=0.29 pd=2.29 ps=2.29   $ same as XMB
XMS7 VREFI IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.29 as=0.29 pd=2.29 ps=2.29   $ same as XMB
XMS8 VREFI IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.29 as=0.29 pd=2.29 ps=2.29   $ same as XMB, 2 uA sink for the return current

* COMPENSATION
XRZ Y Z VSS sky130_fd_pr__res_high_po w=0.69 l=250   $ 118 kohm, well above the output device's 1/gm, so the zero is in the left half-plane and near the crossing
XCC Z VREFI sky130_fd_pr__cap_mim_m3_1 w=20 l=20   $ 0.8 pF
.ends orcvi_refbuf
