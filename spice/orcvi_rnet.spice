.subckt orcvi_rnet VSS VIN VFORCE VIN2 VREF810 VREFI VSUB DIVIN DIVFORCE DIVIN2 NINV
* Each divider leg is four segments of 1.0 x 500 um, 159 kohm and 500 um2 each, so a leg holds
* 2000 um2 and two dividers' ratios match to about 0.08 % at 1 sigma. The segments are separate
* instances so that each draws its own mismatch.

* R2A VIN TO DIVIN
XR2A1 VIN R2A1 VSS sky130_fd_pr__res_high_po w=1 l=500
XR2A2 R2A1 R2A2 VSS sky130_fd_pr__res_high_po w=1 l=500
XR2A3 R2A2 R2A3 VSS sky130_fd_pr__res_high_po w=1 l=500
XR2A4 R2A3 DIVIN VSS sky130_fd_pr__res_high_po w=1 l=500

* R4A DIVIN TO VREFI
XR4A1 DIVIN R4A1 VSS sky130_fd_pr__res_high_po w=1 l=500
XR4A2 R4A1 R4A2 VSS sky130_fd_pr__res_high_po w=1 l=500
XR4A3 R4A2 R4A3 VSS sky130_fd_pr__res_high_po w=1 l=500
XR4A4 R4A3 VREFI VSS sky130_fd_pr__res_high_po w=1 l=500

* R2B VFORCE TO DIVFORCE
XR2B1 VFORCE R2B1 VSS sky130_fd_pr__res_high_po w=1 l=500
XR2B2 R2B1 R2B2 VSS sky130_fd_pr__res_high_po w=1 l=500
XR2B3 R2B2 R2B3 VSS sky130_fd_pr__res_high_po w=1 l=500
XR2B4 R2B3 DIVFORCE VSS sky130_fd_pr__res_high_po w=1 l=500

* R4B DIVFORCE TO VREFI
XR4B1 DIVFORCE R4B1 VSS sky130_fd_pr__res_high_po w=1 l=500
XR4B2 R4B1 R4B2 VSS sky130_fd_pr__res_high_po w=1 l=500
XR4B3 R4B2 R4B3 VSS sky130_fd_pr__res_high_po w=1 l=500
XR4B4 R4B3 VREFI VSS sky130_fd_pr__res_high_po w=1 l=500

* R2C VIN2 TO DIVIN2
XR2C1 VIN2 R2C1 VSS sky130_fd_pr__res_high_po w=1 l=500
XR2C2 R2C1 R2C2 VSS sky130_fd_pr__res_high_po w=1 l=500
XR2C3 R2C2 R2C3 VSS sky130_fd_pr__res_high_po w=1 l=500
XR2C4 R2C3 DIVIN2 VSS sky130_fd_pr__res_high_po w=1 l=500

* R4C DIVIN2 TO VREFI
XR4C1 DIVIN2 R4C1 VSS sky130_fd_pr__res_high_po w=1 l=500
XR4C2 R4C1 R4C2 VSS sky130_fd_pr__res_high_po w=1 l=500
XR4C3 R4C2 R4C3 VSS sky130_fd_pr__res_high_po w=1 l=500
XR4C4 R4C3 VREFI VSS sky130_fd_pr__res_high_po w=1 l=500

* FEEDBACK
* R1 and R3 set only the subtractor's own gain, whose error the trim removes, so they are small:
* a ratio error of 0.35 % at 1 sigma moves VSUB by under 0.1 mV.
XR1 VREF810 NINV VSS sky130_fd_pr__res_high_po w=0.35 l=590   $ 575 kohm, so R1 || R3 with OTA1's gate stays a pole far above the loop's crossing
XR3 VSUB NINV VSS sky130_fd_pr__res_high_po w=0.35 l=590   $ same as XR1

* WIRE LOAD ESTIMATES
CW1 DIVIN VSS 10f   $ wire load estimate, 80 um of met1 to the mux
CW2 DIVFORCE VSS 10f   $ wire load estimate, 80 um of met1 to the mux
CW3 DIVIN2 VSS 10f   $ wire load estimate, 80 um of met1 to the mux
CW4 NINV VSS 5f   $ wire load estimate, 40 um of met1 to OTA1
.ends orcvi_rnet
