.subckt orcvi_ota1 VDD VSS INP INN OUT IBIAS
* BIAS
XMB IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 250 nA reference, L=4 for mirror accuracy
XMT1 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same as XMB
XMT2 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same as XMB, tail 500 nA

* INPUT PAIR
XM1 X INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58   $ lvt keeps the tail 0.28 V at ss_cold, 192 um2 a side gives 0.56 mV of VGS mismatch sigma at 250 nA
XM2 Y INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58   $ same as XM1

* LOAD
XM3 X X VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ lvt leaves the pair 0.5 V of drain, long for a low gm against the pair and 120 um2 for matching
XM4 Y X VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ same as XM3

* SECOND STAGE
XM5 OUT Y VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=10 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ 4x the load's W/L at 4x its current, no systematic offset
XMS1 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same as XMB
XMS2 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same as XMB
XMS3 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same as XMB
XMS4 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same as XMB, 1 uA sink

* COMPENSATION
XRZ Y Z VSS sky130_fd_pr__res_high_po w=0.69 l=500   $ 235 kohm, zero near the crossing
XCC Z OUT sky130_fd_pr__cap_mim_m3_1 w=35 l=35   $ 2.4 pF, crossing near 150 kHz at a feedback factor of 0.5, under the input and mirror poles

* WIRE LOAD ESTIMATES
CW1 Y VSS 5f   $ wire load estimate, 40 um of met1
CW2 OUT VSS 5f   $ wire load estimate, 40 um of met1
.ends orcvi_ota1
