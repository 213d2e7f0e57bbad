.subckt orcvi_refbuf VDD VSS VREF810 IBIAS VREFI VFB
* DIVIDER, 7/8 OF VREF810
XRD1 VREF810 TAP VSS sky130_fd_pr__res_high_po w=0.69 l=1060   $ 500 kohm, 0.2 uA from the reference pin
XRD2 TAP RD2 VSS sky130_fd_pr__res_high_po w=0.69 l=1060   $ same as XRD1
XRD3 RD2 RD3 VSS sky130_fd_pr__res_high_po w=0.69 l=1060   $ same as XRD1
XRD4 RD3 RD4 VSS sky130_fd_pr__res_high_po w=0.69 l=1060   $ same as XRD1
XRD5 RD4 RD5 VSS sky130_fd_pr__res_high_po w=0.69 l=1060   $ same as XRD1
XRD6 RD5 RD6 VSS sky130_fd_pr__res_high_po w=0.69 l=1060   $ same as XRD1
XRD7 RD6 RD7 VSS sky130_fd_pr__res_high_po w=0.69 l=1060   $ same as XRD1
XRD8 RD7 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=1060   $ same as XRD1

* BIAS
XMB IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 250 nA reference
XMT1 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same as XMB
XMT2 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same as XMB, tail 500 nA

* INPUT PAIR
* The inverting input is a pin, so the loop is closed at the pseudo-resistor's return and can
* be opened there for a loop-gain run.
XM1 X VFB TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ lvt for the 0.709 V common mode at ss_cold
XM2 Y TAP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ same as XM1

* LOAD
XM3 X X VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 Y X VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ same as XM3

* OUTPUT STAGE
XM5 VREFI Y VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58   $ sources the 2 uA sink and two grounded dividers (VFORCE and the unselected sensor), 1.1 uA
XMS1 VREFI IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same as XMB
XMS2 VREFI IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same as XMB
XMS3 VREFI IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same as XMB
XMS4 VREFI IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same as XMB
XMS5 VREFI IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same as XMB
XMS6 VREFI IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same as XMB
XMS7 VREFI IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same as XMB
XMS8 VREFI IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same as XMB, 2 uA sink for the return current

* COMPENSATION
XRZ Y Z VSS sky130_fd_pr__res_high_po w=0.69 l=250   $ 118 kohm, well above the output device's 1/gm, so the zero is in the left half-plane and near the crossing
XCC Z VREFI sky130_fd_pr__cap_mim_m3_1 w=20 l=20   $ 0.8 pF

* WIRE LOAD ESTIMATES
CW1 VREFI VSS 20f   $ wire load estimate, 150 um of met1 to the dividers and the pseudo-resistor
.ends orcvi_refbuf
