.subckt orcvi_ota2 VDD VSS INP INN OUT IBIAS
* BIAS
XMB1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.29 as=0.29 pd=2.29 ps=2.29   $ 250 nA over five units, L=4 for mirror accuracy
XMB2 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.29 as=0.29 pd=2.29 ps=2.29   $ same as XMB1
XMB3 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.29 as=0.29 pd=2.29 ps=2.29   $ same as XMB1
XMB4 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.29 as=0.29 pd=2.29 ps=2.29   $ same as XMB1
XMB5 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.29 as=0.29 pd=2.29 ps=2.29   $ same as XMB1
XMT TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.29 as=0.29 pd=2.29 ps=2.29   $ 50 nA tail keeps gm low, so the loop crosses under node A's pole

* INPUT PAIR
XM1A X INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=0.725 as=0.725 pd=5.29 ps=5.29   $ lvt for the 0.709 V common mode at ss_cold; four 5/5 fingers a side (100 um2) give 0.55 mV of VT sigma and a common centroid
XM1B X INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=0.725 as=0.725 pd=5.29 ps=5.29   $ same as XM1A
XM1C X INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=0.725 as=0.725 pd=5.29 ps=5.29   $ same as XM1A
XM1D X INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=0.725 as=0.725 pd=5.29 ps=5.29   $ same as XM1A
XM2A Y INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=0.725 as=0.725 pd=5.29 ps=5.29   $ same as XM1A
XM2B Y INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=0.725 as=0.725 pd=5.29 ps=5.29   $ same as XM1A
XM2C Y INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=0.725 as=0.725 pd=5.29 ps=5.29   $ same as XM1A
XM2D Y INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=0.725 as=0.725 pd=5.29 ps=5.29   $ same as XM1A

* LOAD
XM3A X X VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.29 as=0.29 pd=2.29 ps=2.29   $ pfet_01v8 for its lower mismatch; two 2/20 fingers a side (80 um2) at a gm 0.6 of the pair's give 0.55 mV at the input
XM3B X X VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.29 as=0.29 pd=2.29 ps=2.29   $ same as XM3A
XM4A Y X VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.29 as=0.29 pd=2.29 ps=2.29   $ same as XM3A
XM4B Y X VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.29 as=0.29 pd=2.29 ps=2.29   $ same as XM3A
XMD1 X VDD X VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.29 as=0.58 pd=2.29 ps=4.58   $ dummy at a load row's end, off on VDD so it adds no channel to X; LVS keeps it since its gate is not on its drain
XMD2 X VDD X VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.29 as=0.58 pd=2.29 ps=4.58   $ same as XMD1
XMD3 Y VDD Y VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.29 as=0.58 pd=2.29 ps=4.58   $ same as XMD1, on Y
XMD4 Y VDD Y VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.29 as=0.58 pd=2.29 ps=4.58   $ same as XMD3

* SECOND STAGE
XM5A OUT Y VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=0.58 as=1.16 pd=4.29 ps=8.58   $ four 4/4 fingers, 20x the load's W/L at 20x its current, so Y sits at X
XM5B OUT Y VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=0.58 as=0.58 pd=4.29 ps=4.29   $ same as XM5A, inner finger
XM5C OUT Y VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=0.58 as=0.58 pd=4.29 ps=4.29   $ same as XM5B
XM5D OUT Y VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=0.58 as=1.16 pd=4.29 ps=8.58   $ same as XM5A
XMS1 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.29 as=0.29 pd=2.29 ps=2.29   $ same as XMB1
XMS2 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.29 as=0.29 pd=2.29 ps=2.29   $ same as XMB1
XMS3 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.29 as=0.29 pd=2.29 ps=2.29   $ same as XMB1
XMS4 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.29 as=0.29 pd=2.29 ps=2.29   $ same as XMB1
XMS5 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.29 as=0.29 pd=2.29 ps=2.29   $ same as XMB1
XMS6 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.29 as=0.29 pd=2.29 ps=2.29   $ same as XMB1
XMS7 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.29 as=0.29 pd=2.29 ps=2.29   $ same as XMB1
XMS8 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.29 as=0.29 pd=2.29 ps=2.29   $ same as XMB1
XMS9 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.29 as=0.29 pd=2.29 ps=2.29   $ same as XMB1
XMS10 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.29 as=0.29 pd=2.29 ps=2.29   $ same as XMB1, 500 nA sink

* COMPENSATION
XRZ Y Z VSS sky130_fd_pr__res_high_po w=0.69 l=250   $ 120 kohm nulling resistor
XCC Z OUT sky130_fd_pr__cap_mim_m3_1 w=42.4 l=42.4   $ 3.6 pF, crossing under the pole of node A with the string's gate loads at 110 nA
.ends orcvi_ota2
