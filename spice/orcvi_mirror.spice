.subckt orcvi_mirror VDD VSS GATE NODEA IOUT IBIAS
* CASCODE BIAS
XMB IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.29 pd=4.58 ps=2.29   $ 250 nA reference
XMN VCAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.29 pd=4.58 ps=2.29   $ same as XMB
XMPB VCAS VCAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=6 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ narrow and long, so the mirror devices keep about 0.15 V at 110 nA

* PASS DEVICE
* Each device is two fingers of w=2, as drawn, because the models bin on the finger width.
XMP1A N1 GATE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.29 as=0.29 pd=2.29 ps=2.29   $ 2 x w=2, L=8 for matching with XMP2
XMP1B N1 GATE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.29 as=0.29 pd=2.29 ps=2.29   $ same as XMP1A
XMC1A NODEA VCAS N1 VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=1.16 as=0.29 pd=9.16 ps=2.29   $ 2 x w=2, wide, so its VSG stays low; ad and pd include the end dummies on NODEA
XMC1B NODEA VCAS N1 VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=1.16 as=0.29 pd=9.16 ps=2.29   $ same as XMC1A

* OUTPUT DEVICE
XMP2A N2 GATE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.29 as=0.29 pd=2.29 ps=2.29   $ same as XMP1A, 1:1
XMP2B N2 GATE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.29 as=0.29 pd=2.29 ps=2.29   $ same as XMP1A
XMC2A IOUT VCAS N2 VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.29 pd=2.29 ps=2.29   $ same as XMC1A
XMC2B IOUT VCAS N2 VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.29 pd=2.29 ps=2.29   $ same as XMC1A
.ends orcvi_mirror
