.subckt orcvi_vi VDD VSS VSUB VREFI IOUT ICTRL IVX IOTA2 IPR IMIR
* Node A goes to OTA2's + input and VSUB to its - input, because the pass device inverts.
XOTA2 VDD VSS NODEA VSUB GATE IOTA2 orcvi_ota2
XPR VDD VSS NODEA VREFI ICTRL IVX IPR VC VC orcvi_pseudor
XMIR VDD VSS GATE NODEA IOUT IMIR orcvi_mirror

* WIRE LOAD ESTIMATES
* The drawn leaves carry their own wiring. These are the routes between them and to the pins,
* which no drawing holds yet.
CW1 GATE VSS 10f   $ wire load estimate, 80 um of met1 from OTA2 to the mirror
CW2 NODEA VSS 10f   $ wire load estimate, 80 um of met1 joining the three leaves
CW3 IOUT VSS 20f   $ wire load estimate, 150 um of met1 to the macro pin
.ends orcvi_vi
