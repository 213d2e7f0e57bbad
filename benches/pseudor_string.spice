* SUPPLY AND SOURCES
VDD vdd 0 {vdd}
VIDD vdd vddb 0
VREFI b 0 0.709
VNODEA a 0 0.709

* BIAS AND TRIM DAC AT CODE 32
XBIAS vdd 0 lota1 lota2 lsf lref ibias lmir idac ivx vmon cy cy bng bng bsu bsu bvcp bvcp orcvi_bias
XLOTA1 lota1 lota1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLOTA2 lota2 lota2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLSF lsf lsf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLREF lref lref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLMIR lmir lmir 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
VHIGH high 0 {vdd}
RT5 high t5 50
RT4 0 t4 50
RT3 0 t3 50
RT2 0 t2 50
RT1 0 t1 50
RT0 0 t0 50
XDAC vdd 0 idac t5 t4 t3 t2 t1 t0 ictrlsrc orcvi_trimdac
VREP ictrlsrc ictrl 0

XDUT vddb 0 a b ictrl ivx ibias vc vc
+ sa0 sa0 sa1 sa1 sa2 sa2 sa3 sa3 sr0 sr0 sr1 sr1 sr2 sr2 sr3 sr3 ma1 ma2 ma3 mr1 mr2 mr3 orcvi_pseudor

XWELLS vddb ma1 ma2 ma3 mr1 mr2 mr3 sa0 sa1 sa2 sa3 sr0 sr1 sr2 sr3 orcvi_wells
