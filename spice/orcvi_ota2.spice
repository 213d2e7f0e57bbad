.subckt orcvi_ota2 VDD VSS INP INN OUT IBIAS
* BIAS
XMB1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 250 nA over five units, L=4 for mirror accuracy
XMB2 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same as XMB1
XMB3 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same as XMB1
XMB4 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same as XMB1
XMB5 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same as XMB1
XMT TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 50 nA tail keeps gm low, so the loop crosses under node A's pole

* INPUT PAIR
XM1 X INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ lvt for the 0.709 V common mode at ss_cold, 100 um2 gives 0.55 mV of VT sigma a device
XM2 Y INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ same as XM1

* LOAD
XM3 X X VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ pfet_01v8 for its lower mismatch, 80 um2 and a gm 0.6 of the pair's give 0.55 mV at the input
XM4 Y X VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ same as XM3

* SECOND STAGE
XM5 OUT Y VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ 20x the load's W/L at 20x its current, so Y sits at X
XMS1 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same as XMB1
XMS2 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same as XMB1
XMS3 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same as XMB1
XMS4 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same as XMB1
XMS5 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same as XMB1
XMS6 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same as XMB1
XMS7 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same as XMB1
XMS8 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same as XMB1
XMS9 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same as XMB1
XMS10 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same as XMB1, 500 nA sink

* COMPENSATION
XRZ Y Z VSS sky130_fd_pr__res_high_po w=0.69 l=250   $ 120 kohm nulling resistor
XCC Z OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.8 pF, crossing well under node A's pole at 110 nA

* WIRE LOAD ESTIMATES
CW1 Y VSS 5f   $ wire load estimate, 40 um of met1
CW2 OUT VSS 10f   $ wire load estimate, 80 um of met1 to the mirror
.ends orcvi_ota2
