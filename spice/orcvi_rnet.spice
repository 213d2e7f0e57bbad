.subckt orcvi_rnet VSS VIN VFORCE VIN2 VREF810 VREFI VSUB DIVIN DIVFORCE DIVIN2 NINV
* Each divider leg is sixteen segments of 1.0 x 124.1 um in series, 636 kohm and 1,986 um2, so
* two dividers' ratios match to about 0.08 % at 1 sigma. The leg had four 1.0 x 500 um segments
* of the same resistance: the shorter rows keep the drawn array square, and the twelve extra heads
* are paid for by 0.7 % less body. The segments are separate instances so that each draws its own
* mismatch. 1.0 um is no PCell width of the kit; both DRC decks take it, and Magic extracts the
* generic device at that width, so it was kept.

* R2A VIN TO DIVIN
XR2A_1 VIN R2A_1 VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ 39.8 kohm
XR2A_2 R2A_1 R2A_2 VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ same as XR2A_1
XR2A_3 R2A_2 R2A_3 VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ same as XR2A_1
XR2A_4 R2A_3 R2A_4 VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ same as XR2A_1
XR2A_5 R2A_4 R2A_5 VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ same as XR2A_1
XR2A_6 R2A_5 R2A_6 VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ same as XR2A_1
XR2A_7 R2A_6 R2A_7 VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ same as XR2A_1
XR2A_8 R2A_7 R2A_8 VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ same as XR2A_1
XR2A_9 R2A_8 R2A_9 VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ same as XR2A_1
XR2A_10 R2A_9 R2A_10 VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ same as XR2A_1
XR2A_11 R2A_10 R2A_11 VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ same as XR2A_1
XR2A_12 R2A_11 R2A_12 VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ same as XR2A_1
XR2A_13 R2A_12 R2A_13 VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ same as XR2A_1
XR2A_14 R2A_13 R2A_14 VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ same as XR2A_1
XR2A_15 R2A_14 R2A_15 VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ same as XR2A_1
XR2A_16 R2A_15 DIVIN VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ same as XR2A_1

* R4A DIVIN TO VREFI
XR4A_1 DIVIN R4A_1 VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ 39.8 kohm
XR4A_2 R4A_1 R4A_2 VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ same as XR4A_1
XR4A_3 R4A_2 R4A_3 VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ same as XR4A_1
XR4A_4 R4A_3 R4A_4 VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ same as XR4A_1
XR4A_5 R4A_4 R4A_5 VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ same as XR4A_1
XR4A_6 R4A_5 R4A_6 VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ same as XR4A_1
XR4A_7 R4A_6 R4A_7 VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ same as XR4A_1
XR4A_8 R4A_7 R4A_8 VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ same as XR4A_1
XR4A_9 R4A_8 R4A_9 VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ same as XR4A_1
XR4A_10 R4A_9 R4A_10 VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ same as XR4A_1
XR4A_11 R4A_10 R4A_11 VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ same as XR4A_1
XR4A_12 R4A_11 R4A_12 VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ same as XR4A_1
XR4A_13 R4A_12 R4A_13 VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ same as XR4A_1
XR4A_14 R4A_13 R4A_14 VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ same as XR4A_1
XR4A_15 R4A_14 R4A_15 VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ same as XR4A_1
XR4A_16 R4A_15 VREFI VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ same as XR4A_1

* R2B VFORCE TO DIVFORCE
XR2B_1 VFORCE R2B_1 VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ 39.8 kohm
XR2B_2 R2B_1 R2B_2 VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ same as XR2B_1
XR2B_3 R2B_2 R2B_3 VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ same as XR2B_1
XR2B_4 R2B_3 R2B_4 VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ same as XR2B_1
XR2B_5 R2B_4 R2B_5 VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ same as XR2B_1
XR2B_6 R2B_5 R2B_6 VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ same as XR2B_1
XR2B_7 R2B_6 R2B_7 VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ same as XR2B_1
XR2B_8 R2B_7 R2B_8 VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ same as XR2B_1
XR2B_9 R2B_8 R2B_9 VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ same as XR2B_1
XR2B_10 R2B_9 R2B_10 VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ same as XR2B_1
XR2B_11 R2B_10 R2B_11 VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ same as XR2B_1
XR2B_12 R2B_11 R2B_12 VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ same as XR2B_1
XR2B_13 R2B_12 R2B_13 VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ same as XR2B_1
XR2B_14 R2B_13 R2B_14 VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ same as XR2B_1
XR2B_15 R2B_14 R2B_15 VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ same as XR2B_1
XR2B_16 R2B_15 DIVFORCE VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ same as XR2B_1

* R4B DIVFORCE TO VREFI
XR4B_1 DIVFORCE R4B_1 VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ 39.8 kohm
XR4B_2 R4B_1 R4B_2 VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ same as XR4B_1
XR4B_3 R4B_2 R4B_3 VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ same as XR4B_1
XR4B_4 R4B_3 R4B_4 VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ same as XR4B_1
XR4B_5 R4B_4 R4B_5 VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ same as XR4B_1
XR4B_6 R4B_5 R4B_6 VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ same as XR4B_1
XR4B_7 R4B_6 R4B_7 VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ same as XR4B_1
XR4B_8 R4B_7 R4B_8 VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ same as XR4B_1
XR4B_9 R4B_8 R4B_9 VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ same as XR4B_1
XR4B_10 R4B_9 R4B_10 VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ same as XR4B_1
XR4B_11 R4B_10 R4B_11 VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ same as XR4B_1
XR4B_12 R4B_11 R4B_12 VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ same as XR4B_1
XR4B_13 R4B_12 R4B_13 VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ same as XR4B_1
XR4B_14 R4B_13 R4B_14 VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ same as XR4B_1
XR4B_15 R4B_14 R4B_15 VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ same as XR4B_1
XR4B_16 R4B_15 VREFI VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ same as XR4B_1

* R2C VIN2 TO DIVIN2
XR2C_1 VIN2 R2C_1 VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ 39.8 kohm
XR2C_2 R2C_1 R2C_2 VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ same as XR2C_1
XR2C_3 R2C_2 R2C_3 VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ same as XR2C_1
XR2C_4 R2C_3 R2C_4 VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ same as XR2C_1
XR2C_5 R2C_4 R2C_5 VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ same as XR2C_1
XR2C_6 R2C_5 R2C_6 VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ same as XR2C_1
XR2C_7 R2C_6 R2C_7 VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ same as XR2C_1
XR2C_8 R2C_7 R2C_8 VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ same as XR2C_1
XR2C_9 R2C_8 R2C_9 VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ same as XR2C_1
XR2C_10 R2C_9 R2C_10 VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ same as XR2C_1
XR2C_11 R2C_10 R2C_11 VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ same as XR2C_1
XR2C_12 R2C_11 R2C_12 VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ same as XR2C_1
XR2C_13 R2C_12 R2C_13 VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ same as XR2C_1
XR2C_14 R2C_13 R2C_14 VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ same as XR2C_1
XR2C_15 R2C_14 R2C_15 VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ same as XR2C_1
XR2C_16 R2C_15 DIVIN2 VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ same as XR2C_1

* R4C DIVIN2 TO VREFI
XR4C_1 DIVIN2 R4C_1 VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ 39.8 kohm
XR4C_2 R4C_1 R4C_2 VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ same as XR4C_1
XR4C_3 R4C_2 R4C_3 VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ same as XR4C_1
XR4C_4 R4C_3 R4C_4 VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ same as XR4C_1
XR4C_5 R4C_4 R4C_5 VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ same as XR4C_1
XR4C_6 R4C_5 R4C_6 VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ same as XR4C_1
XR4C_7 R4C_6 R4C_7 VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ same as XR4C_1
XR4C_8 R4C_7 R4C_8 VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ same as XR4C_1
XR4C_9 R4C_8 R4C_9 VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ same as XR4C_1
XR4C_10 R4C_9 R4C_10 VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ same as XR4C_1
XR4C_11 R4C_10 R4C_11 VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ same as XR4C_1
XR4C_12 R4C_11 R4C_12 VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ same as XR4C_1
XR4C_13 R4C_12 R4C_13 VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ same as XR4C_1
XR4C_14 R4C_13 R4C_14 VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ same as XR4C_1
XR4C_15 R4C_14 R4C_15 VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ same as XR4C_1
XR4C_16 R4C_15 VREFI VSS sky130_fd_pr__res_high_po w=1 l=124.1   $ same as XR4C_1

* FEEDBACK
* R1 and R3 set only the subtractor's own gain, whose error the trim removes, so they are small:
* a ratio error of 0.35 % at 1 sigma moves VSUB by under 0.1 mV. Each is six segments of
* 0.35 x 97.5 um, the resistance of one 590 um segment, drawn in common centroid.
XR1_1 VREF810 R1_1 VSS sky130_fd_pr__res_high_po w=0.35 l=97.5   $ 575 kohm in all, so R1 || R3 with OTA1's gate stays a pole far above the loop's crossing
XR1_2 R1_1 R1_2 VSS sky130_fd_pr__res_high_po w=0.35 l=97.5   $ same as XR1_1
XR1_3 R1_2 R1_3 VSS sky130_fd_pr__res_high_po w=0.35 l=97.5   $ same as XR1_1
XR1_4 R1_3 R1_4 VSS sky130_fd_pr__res_high_po w=0.35 l=97.5   $ same as XR1_1
XR1_5 R1_4 R1_5 VSS sky130_fd_pr__res_high_po w=0.35 l=97.5   $ same as XR1_1
XR1_6 R1_5 NINV VSS sky130_fd_pr__res_high_po w=0.35 l=97.5   $ same as XR1_1
XR3_1 VSUB R3_1 VSS sky130_fd_pr__res_high_po w=0.35 l=97.5   $ same as XR1_1
XR3_2 R3_1 R3_2 VSS sky130_fd_pr__res_high_po w=0.35 l=97.5   $ same as XR1_1
XR3_3 R3_2 R3_3 VSS sky130_fd_pr__res_high_po w=0.35 l=97.5   $ same as XR1_1
XR3_4 R3_3 R3_4 VSS sky130_fd_pr__res_high_po w=0.35 l=97.5   $ same as XR1_1
XR3_5 R3_4 R3_5 VSS sky130_fd_pr__res_high_po w=0.35 l=97.5   $ same as XR1_1
XR3_6 R3_5 NINV VSS sky130_fd_pr__res_high_po w=0.35 l=97.5   $ same as XR1_1
.ends orcvi_rnet
