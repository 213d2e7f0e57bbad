.subckt orcvi_vi VDD VSS VSUB VREFI IOUT ICTRL IVX IOTA2 IPR IMIR
* Node A goes to OTA2's + input and VSUB to its - input, because the pass device inverts.
XOTA2 VDD VSS NODEA VSUB GATE IOTA2 orcvi_ota2
XPR VDD VSS NODEA VREFI ICTRL IVX IPR VC VC SA0 SA0 SA1 SA1 SA2 SA2 SA3 SA3 SR0 SR0 SR1 SR1 SR2 SR2 SR3 SR3 MA1 MA2 MA3 MR1 MR2 MR3 orcvi_pseudor
XMIR VDD VSS GATE NODEA IOUT IMIR orcvi_mirror

* ISLAND JUNCTIONS
* LVS refuses a junction that the layout does not draw, and the extraction holds none, so the
* pseudo-resistor's islands get theirs here, on its pins, in the extracted runs too.
XWELLS VDD MA1 MA2 MA3 MR1 MR2 MR3 SA0 SA1 SA2 SA3 SR0 SR1 SR2 SR3 orcvi_wells

* WIRE LOAD ESTIMATES
* The drawn leaves carry their own wiring. These are the routes between them and to the pins,
* which no drawing holds yet.
CW1 GATE VSS 10f   $ wire load estimate, 80 um of met1 from OTA2 to the mirror
CW2 NODEA VSS 10f   $ wire load estimate, 80 um of met1 joining the three leaves
CW3 IOUT VSS 20f   $ wire load estimate, 150 um of met1 to the macro pin
.ends orcvi_vi

.subckt orcvi_wells DNW MA1 MA2 MA3 MR1 MR2 MR3 SA0 SA1 SA2 SA3 SR0 SR1 SR2 SR3
* The p-well of every island of the pseudo-resistor against its deep n-well, with the figures of
* the kit's sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor
XWA1 MA1 DNW orcvi_pw2dn area=237 pj=83.4   $ cell island as drawn
XWA2 MA2 DNW orcvi_pw2dn area=237 pj=83.4   $ same as XWA1
XWA3 MA3 DNW orcvi_pw2dn area=237 pj=83.4   $ same as XWA1
XWR1 MR1 DNW orcvi_pw2dn area=237 pj=83.4   $ same as XWA1
XWR2 MR2 DNW orcvi_pw2dn area=237 pj=83.4   $ same as XWA1
XWR3 MR3 DNW orcvi_pw2dn area=237 pj=83.4   $ same as XWA1
XWA0D SA0 DNW orcvi_pw2dn area=241 pj=84.6   $ drive island as drawn
XWA1D SA1 DNW orcvi_pw2dn area=241 pj=84.6   $ same as XWA0D
XWA2D SA2 DNW orcvi_pw2dn area=241 pj=84.6   $ same as XWA0D
XWA3D SA3 DNW orcvi_pw2dn area=241 pj=84.6   $ same as XWA0D
XWR0D SR0 DNW orcvi_pw2dn area=241 pj=84.6   $ same as XWA0D
XWR1D SR1 DNW orcvi_pw2dn area=241 pj=84.6   $ same as XWA0D
XWR2D SR2 DNW orcvi_pw2dn area=241 pj=84.6   $ same as XWA0D
XWR3D SR3 DNW orcvi_pw2dn area=241 pj=84.6   $ same as XWA0D
.ends orcvi_wells

.subckt orcvi_pw2dn PW DNW area=1 pj=1
* The kit's subcircuit divides a series resistance of 900e-12 by the area in um2, and ngspice
* then quantises the current to 30 uA. This card copies the junction of the kit's model without
* that resistance, sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor, with the kit's corner
* scaling. The resistor does nothing at nanoamperes.
D1 PW DNW pw2dn area={area} pj={pj}
.model pw2dn d level=3 tlevc=1 cj={sw_pw_dnw_cj*1e-12} mj=0.33982 pb=0.58758
+ cjsw={3.743e-16*sw_func_pw_dnw_cj} mjsw=0.23357 php=0.5348 cta=0.0016157 ctp=0.0008
+ tpb=0.0025003 tphp=0.001675 js=1.4693e-17 jsw=7.41e-18 n=1.0791 bv=16.38 ibv=0.00106
+ eg=1.17 xti=3 tref=30
.ends orcvi_pw2dn
