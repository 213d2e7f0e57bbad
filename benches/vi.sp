orcvi V-to-I stage alone, nonlinearity from VSUB to IOUT at code 32
.include ../spice/orcvi_vi.spice
.include code32.spice

* SUPPLY
VDD vdd 0 {vdd}
VHIGH high 0 {vdd}

* BIAS AND TRIM DAC AT CODE 32
XBIAS vdd 0 lota1 iota2 lsf lref ipr imir idac ivx vmon cy cy bng bng bsu bsu bvcp bvcp orcvi_bias
XLOTA1 lota1 lota1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLSF lsf lsf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLREF lref lref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDAC vdd 0 idac t5 t4 t3 t2 t1 t0 ictrl orcvi_trimdac

* VREFI AND VSUB
* VREFI is held through 1 kOhm, about the reference buffer's output resistance, and VSUB is
* stepped above the held level, as the subtractor sets it.
VREFS vrefs 0 0.709
RREFS vrefs vrefi 1k
VSTEP vsubs vrefs 0.06
RSUB vsubs vsub 1k

* LOAD AT VDD - 0.45 V
VLOAD load 0 {vdd-0.45}
RLOAD iout load 10k

XVI vdd 0 vsub vrefi iout ictrl ivx iota2 ipr imir orcvi_vi

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
dc VSTEP 0.01 0.11 0.005
let iout = i(VLOAD)
wrdata vi.dat iout
.endc
.end
