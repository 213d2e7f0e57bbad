.subckt orcvi_bias VDD VSS IOTA1 IOTA2 ISF IREF IPR IMIR IDAC IVX VMON CY CYG NG NGC S SG VCP VCPG
* CORE
* The loops of the core, its cascode and its start-up each pass a pair of pins that the parent
* ties (NG and NGC at the ratioed devices' gates, VCP and VCPG at the cascode's gate, S and SG
* at the start-up device's gate), so that each can be opened for a loop-gain run.
XM1A NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 64 nA a unit, L=8 for matching
XM1B NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same as XM1A
XM1C NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same as XM1A
XM1D NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same as XM1A
XM2_1 PG NGC RS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 8x XM1 in units of XM1, delta-VGS of n VT ln 8
XM2_2 PG NGC RS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same as XM1A
XM2_3 PG NGC RS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same as XM1A
XM2_4 PG NGC RS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same as XM1A
XM2_5 PG NGC RS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same as XM1A
XM2_6 PG NGC RS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same as XM1A
XM2_7 PG NGC RS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same as XM1A
XM2_8 PG NGC RS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same as XM1A
XM2_9 PG NGC RS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same as XM1A
XM2_10 PG NGC RS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same as XM1A
XM2_11 PG NGC RS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same as XM1A
XM2_12 PG NGC RS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same as XM1A
XM2_13 PG NGC RS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same as XM1A
XM2_14 PG NGC RS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same as XM1A
XM2_15 PG NGC RS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same as XM1A
XM2_16 PG NGC RS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same as XM1A
XM2_17 PG NGC RS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same as XM1A
XM2_18 PG NGC RS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same as XM1A
XM2_19 PG NGC RS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same as XM1A
XM2_20 PG NGC RS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same as XM1A
XM2_21 PG NGC RS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same as XM1A
XM2_22 PG NGC RS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same as XM1A
XM2_23 PG NGC RS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same as XM1A
XM2_24 PG NGC RS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same as XM1A
XM2_25 PG NGC RS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same as XM1A
XM2_26 PG NGC RS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same as XM1A
XM2_27 PG NGC RS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same as XM1A
XM2_28 PG NGC RS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same as XM1A
XM2_29 PG NGC RS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same as XM1A
XM2_30 PG NGC RS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same as XM1A
XM2_31 PG NGC RS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same as XM1A
XM2_32 PG NGC RS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same as XM1A
XRCORE RS VSS VSS sky130_fd_pr__res_high_po w=0.69 l=628   $ sets 256 nA in each core branch
XM3A NGP PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 85 nA a unit, every PMOS copy stays in the 3 to 5 um width bin
XM3B NGP PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ same as XM3A
XM3C NGP PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ same as XM3A
XC3 NG VCPG NGP VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ cascode holds XM3's VSD, so the NG branch does not follow VDD
XM4A PG PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ same as XM3A
XM4B PG PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ same as XM3A
XM4C PG PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ same as XM3A

* CASCODE BIASES
XCPD VCP VCP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ W/L 1/20 at 128 nA sits above a core unit's VSG, leaving XM3 about 0.2 V
XCPN1 VCP NG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same as XM1A
XCPN2 VCP NG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same as XM1A
XCNP VCN PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ same as XM3A
XCND VCN VCN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ W/L 1/20, so XMIDAC keeps about 0.25 V under its lvt cascode

* START-UP
* The pull-up is always on and the sense device sinks far more than it once the core runs, so
* S sits at VSS and XSTART is off. Two diodes would leave S too low to start the core at
* ss, 0 C on a slow supply ramp.
XSU1 S VSS SU1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ four long devices in series limit the pull-up to about 100 nA at ff_hot
XSU2 SU1 VSS SU2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ same as XSU1
XSU3 SU2 VSS SU3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ same as XSU1
XSU4 SU3 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ same as XSU1
XSS S NG VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ 32 times the W/L of a core unit, so it holds S low against the pull-up at ss, 0 C and 1.98 V
XSTART PG SG NG VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ injects from PG into NG while S is high

* OUTPUTS
XMIOTA1A IOTA1 PG VDD VDD sky130_fd_pr__pfet_01v8 w=3.98 l=8 ad=1.154 as=1.154 pd=8.54 ps=8.54   $ 250 nA over three units, 3.98/4 of XM4A
XMIOTA1B IOTA1 PG VDD VDD sky130_fd_pr__pfet_01v8 w=3.98 l=8 ad=1.154 as=1.154 pd=8.54 ps=8.54   $ same as XMIOTA1A
XMIOTA1C IOTA1 PG VDD VDD sky130_fd_pr__pfet_01v8 w=3.98 l=8 ad=1.154 as=1.154 pd=8.54 ps=8.54   $ same as XMIOTA1A
XMIOTA2A IOTA2 PG VDD VDD sky130_fd_pr__pfet_01v8 w=3.98 l=8 ad=1.154 as=1.154 pd=8.54 ps=8.54   $ same as XMIOTA1A
XMIOTA2B IOTA2 PG VDD VDD sky130_fd_pr__pfet_01v8 w=3.98 l=8 ad=1.154 as=1.154 pd=8.54 ps=8.54   $ same as XMIOTA1A
XMIOTA2C IOTA2 PG VDD VDD sky130_fd_pr__pfet_01v8 w=3.98 l=8 ad=1.154 as=1.154 pd=8.54 ps=8.54   $ same as XMIOTA1A
XMISFA ISF PG VDD VDD sky130_fd_pr__pfet_01v8 w=3.98 l=8 ad=1.154 as=1.154 pd=8.54 ps=8.54   $ same as XMIOTA1A
XMISFB ISF PG VDD VDD sky130_fd_pr__pfet_01v8 w=3.98 l=8 ad=1.154 as=1.154 pd=8.54 ps=8.54   $ same as XMIOTA1A
XMISFC ISF PG VDD VDD sky130_fd_pr__pfet_01v8 w=3.98 l=8 ad=1.154 as=1.154 pd=8.54 ps=8.54   $ same as XMIOTA1A
XMIREFA IREF PG VDD VDD sky130_fd_pr__pfet_01v8 w=3.98 l=8 ad=1.154 as=1.154 pd=8.54 ps=8.54   $ same as XMIOTA1A
XMIREFB IREF PG VDD VDD sky130_fd_pr__pfet_01v8 w=3.98 l=8 ad=1.154 as=1.154 pd=8.54 ps=8.54   $ same as XMIOTA1A
XMIREFC IREF PG VDD VDD sky130_fd_pr__pfet_01v8 w=3.98 l=8 ad=1.154 as=1.154 pd=8.54 ps=8.54   $ same as XMIOTA1A
XMIPRA IPR PG VDD VDD sky130_fd_pr__pfet_01v8 w=3.98 l=8 ad=1.154 as=1.154 pd=8.54 ps=8.54   $ same as XMIOTA1A
XMIPRB IPR PG VDD VDD sky130_fd_pr__pfet_01v8 w=3.98 l=8 ad=1.154 as=1.154 pd=8.54 ps=8.54   $ same as XMIOTA1A
XMIPRC IPR PG VDD VDD sky130_fd_pr__pfet_01v8 w=3.98 l=8 ad=1.154 as=1.154 pd=8.54 ps=8.54   $ same as XMIOTA1A
XMIMIRA IMIR PG VDD VDD sky130_fd_pr__pfet_01v8 w=3.98 l=8 ad=1.154 as=1.154 pd=8.54 ps=8.54   $ same as XMIOTA1A
XMIMIRB IMIR PG VDD VDD sky130_fd_pr__pfet_01v8 w=3.98 l=8 ad=1.154 as=1.154 pd=8.54 ps=8.54   $ same as XMIOTA1A
XMIMIRC IMIR PG VDD VDD sky130_fd_pr__pfet_01v8 w=3.98 l=8 ad=1.154 as=1.154 pd=8.54 ps=8.54   $ same as XMIOTA1A
XMIDAC IDN NG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same as XM1A, 64 nA sunk from the DAC
XMIDACC IDAC VCN IDN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ cascode, so the DAC's current does not follow VDD, lvt for headroom under the DAC's diodes at 1.62 V

* VX CURRENT, PTAT PART
XMVXA IVX PG VDD VDD sky130_fd_pr__pfet_01v8 w=3.94 l=8 ad=1.1426 as=1.1426 pd=8.46 ps=8.46   $ two units, width sets 1 MOhm at code 32 at tt
XMVXB IVX PG VDD VDD sky130_fd_pr__pfet_01v8 w=3.94 l=8 ad=1.1426 as=1.1426 pd=8.46 ps=8.46   $ same as XMVXA

* VX CURRENT, CTAT PART
* The follower's gate is the pin CYG, which the parent ties to CY, so the loop can be opened
* there for a loop-gain run.
XMCA CY PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ same as XM3A, biases XMCB
XMCB CY CX VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same as XM1A, its VGS is the CTAT voltage
XMCF CZ CYG CX VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ follower, holds CX at XMCB's VGS
XRCTAT CX VSS VSS sky130_fd_pr__res_high_po w=0.69 l=6000   $ XMCB's VGS over this carries about 200 nA
XMCZA CZ CZ VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ lvt keeps CZ above CX at ss_cold, 8 units carry the resistor current
XMCZB CZ CZ VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ same as XMCZA
XMCZC CZ CZ VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ same as XMCZA
XMCZD CZ CZ VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ same as XMCZA
XMCZE CZ CZ VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ same as XMCZA
XMCZF CZ CZ VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ same as XMCZA
XMCZG CZ CZ VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ same as XMCZA
XMCZH CZ CZ VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ same as XMCZA
XMCO IVX CZ VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.2 l=8 ad=0.638 as=0.638 pd=4.98 ps=4.98   $ sets the CTAT share of IVX, width from runs at 0, 27 and 70 C
XCCY CY VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ 200 fF, dominant pole of the XMCB-XMCF loop

* MONITOR
XMMONP VMON PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ same as XM3A
XMMONN VMON VMON VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same as XM1A, a copy of NG, so the ATEST load never reaches the core
.ends orcvi_bias
