orcvi pseudo-resistor value, drift, nonlinearity and tracking of the replica from node A to VREFI at code 32, with gate height, servo error and supply current
.include ../spice/orcvi_bias.spice
.include ../spice/orcvi_trimdac.spice
.include ../spice/orcvi_pseudor.spice
.include ../spice/orcvi_vi.spice

.include pseudor_string.spice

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
