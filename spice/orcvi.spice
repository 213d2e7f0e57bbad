.subckt orcvi VDD VSS VIN VIN2 CH VREF810 VFORCE IOUT ATEST TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TEST_MODE SEL1 SEL0
* BIAS AND TRIM
XBIAS VDD VSS IOTA1 IOTA2 ISF IREF IPR IMIR IDAC IVX VMON CY CY NG NG SU SU VCP VCP orcvi_bias
XDAC VDD VSS IDAC TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ICTRL orcvi_trimdac

* REFERENCE LEVEL
XREF VDD VSS VREF810 IREF VREFI VREFI orcvi_refbuf

* SUBTRACTOR
XNET VSS VIN VFORCE VIN2 VREF810 VREFI VSUB DIVIN DIVFORCE DIVIN2 NINV orcvi_rnet
XMUX VDD VSS DIVIN DIVFORCE DIVIN2 OTAIN VSUB VREFI VMON ATEST TEST_MODE CH SEL1 SEL0 orcvi_mux
XOTA1 VDD VSS OTAIN NINV SFIN IOTA1 orcvi_ota1
XSF VDD VSS SFIN VSUB ISF orcvi_sf

* V-TO-I STAGE
XVI VDD VSS VSUB VREFI IOUT ICTRL IVX IOTA2 IPR IMIR orcvi_vi
.ends orcvi
