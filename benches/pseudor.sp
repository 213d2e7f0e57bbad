orcvi pseudo-resistor value, drift, nonlinearity and tracking of the replica from node A to VREFI at code 32, with gate height, servo error and supply current
.include ../spice/orcvi_bias.spice
.include ../spice/orcvi_trimdac.spice
.include ../spice/orcvi_pseudor.spice
.include ../spice/orcvi_vi.spice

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


* TEMPERATURE PROBE
* Reads 1 V at 27 C, so that a run at 27 C takes its first sweep as the 27 C reference.
ITEMP 0 tprobe 1m
RTEMP tprobe 0 1k tc1=0.01

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
dc VNODEA 0.709 0.819 0.005
let vab = v(a) - v(b)
let iab = -i(VNODEA)
let vrep = v(ictrl) - v(b)
let irep = i(VREP)
wrdata pseudor.dat vab iab vrep irep

let gate_max_v = vecmax(v(xdut.ga1))
foreach gate xdut.ga2 xdut.ga3 xdut.gr1 xdut.gr2 xdut.gr3
  let height = vecmax(v($gate))
  let gate_max_v = (height gt gate_max_v) * height + (height le gate_max_v) * gate_max_v
end
let source_vsd_min_v = vecmin(v(vddb) - v(xdut.ta0))
foreach drive xdut.ta1 xdut.ta2 xdut.ta3 xdut.tr0 xdut.tr1 xdut.tr2 xdut.tr3
  let room = vecmin(v(vddb) - v($drive))
  let source_vsd_min_v = (room lt source_vsd_min_v) * room + (room ge source_vsd_min_v) * source_vsd_min_v
end
let servo_error_mv = mean(v(ictrl) - v(ivx)) * 1000
let idd_ua = vecmax(i(VIDD)) * 1e6
print gate_max_v source_vsd_min_v servo_error_mv idd_ua

* 27 C REFERENCE FOR THE DRIFT
let probe_v = v(tprobe)[0]
if abs(probe_v - 1) lt 1e-6
  wrdata pseudor_27.dat vab iab vrep irep
else
  option temp=27
  dc VNODEA 0.709 0.819 0.005
  let vab = v(a) - v(b)
  let iab = -i(VNODEA)
  let vrep = v(ictrl) - v(b)
  let irep = i(VREP)
  wrdata pseudor_27.dat vab iab vrep irep
end
.endc
.end
