.subckt orcvi_ota1 VDD VSS INP INN OUT IBIAS
* BIAS
* Four tail and eight sink units put the crossing near 300 kHz. Below the crossing OTA1 passes
* supply ripple to VSUB in inverse proportion to its gain, and at 150 kHz that was 6 nA/V at 1 kHz.
XMB IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.29 as=0.29 pd=2.29 ps=2.29   $ 250 nA reference, L=4 for mirror accuracy
XMT1 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.29 as=0.29 pd=2.29 ps=2.29   $ same as XMB
XMT2 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.29 as=0.29 pd=2.29 ps=2.29   $ same as XMB
XMT3 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.29 as=0.29 pd=2.29 ps=2.29   $ same as XMB
XMT4 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.29 as=0.29 pd=2.29 ps=2.29   $ same as XMB, tail 1 uA

* INPUT PAIR
* Drawn as four 6/8 fingers a side in common centroid, A A B B B B A A, between dummies on TAIL.
XM1 X INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=8 ad=3.48 as=3.48 pd=25.16 ps=25.16   $ lvt keeps the tail 0.28 V at ss_cold, 192 um2 a side gives 0.56 mV of VGS mismatch sigma
XM2 Y INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=8 ad=3.48 as=3.48 pd=25.16 ps=25.16   $ same as XM1

* LOAD
* Drawn as two 3/20 fingers a side in two crossed rows, XM3 XM4 over XM4 XM3.
XM3 X X VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ lvt leaves the pair 0.5 V of drain, long for a low gm against the pair and 120 um2 for matching
XM4 Y X VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ same as XM3
XMD1 X VDD X VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=20 ad=0.435 as=0.87 pd=3.29 ps=6.58   $ dummy at a load row's end, off on VDD so it adds no channel to X; LVS keeps it since its gate is not on its drain
XMD2 X VDD X VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=20 ad=0.435 as=0.87 pd=3.29 ps=6.58   $ same as XMD1
XMD3 Y VDD Y VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=20 ad=0.435 as=0.87 pd=3.29 ps=6.58   $ same as XMD1, on Y
XMD4 Y VDD Y VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=20 ad=0.435 as=0.87 pd=3.29 ps=6.58   $ same as XMD3

* SECOND STAGE
* XM5 is drawn as four 3/10 fingers.
XM5 OUT Y VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=10 ad=1.74 as=2.61 pd=13.16 ps=15.32   $ 4x the load's W/L at 4x its current, no systematic offset
XMS1 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.29 as=0.29 pd=2.29 ps=2.29   $ same as XMB
XMS2 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.29 as=0.29 pd=2.29 ps=2.29   $ same as XMB
XMS3 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.29 as=0.29 pd=2.29 ps=2.29   $ same as XMB
XMS4 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.29 as=0.29 pd=2.29 ps=2.29   $ same as XMB
XMS5 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.29 as=0.29 pd=2.29 ps=2.29   $ same as XMB
XMS6 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.29 as=0.29 pd=2.29 ps=2.29   $ same as XMB
XMS7 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.29 as=0.29 pd=2.29 ps=2.29   $ same as XMB
XMS8 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.29 as=0.29 pd=2.29 ps=2.29   $ same as XMB, 2 uA sink

* COMPENSATION
XRZ Y Z VSS sky130_fd_pr__res_high_po w=0.69 l=500   $ 235 kohm for a zero near the crossing, drawn as eight 62.5 um segments
XCC Z OUT sky130_fd_pr__cap_mim_m3_1 w=35 l=35   $ 2.4 pF, crossing near 300 kHz at a feedback factor of 0.5, under the input and mirror poles
.ends orcvi_ota1
