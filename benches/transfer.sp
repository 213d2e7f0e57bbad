orcvi transfer from VIN and from VIN2 to IOUT at trim code 32
.include ../spice/orcvi_vi.spice
.include ../spice/orcvi.spice
.include pins.spice
.include code32.spice

* SUPPLY AND SOURCES
VDD vdd 0 {vdd}
VSENSE sense 0 0.87
RSENSE sense vin 1k
VSENSE2 sense2 0 0.92
RSENSE2 sense2 vin2 1k
VFORCES forcesrc 0 0.87
RFORCES forcesrc vforce 1k

* NORMAL MODE
RTM 0 tm 50
VCH chsrc 0 0
RCH chsrc ch 50
RS1 0 s1 50
RS0 0 s0 50

XDUT vdd 0 vin vin2 ch vref810 vforce iout atest t5 t4 t3 t2 t1 t0 tm s1 s0 orcvi

* MISMATCH PROBE
* Two equal resistors carry equal currents unless the run draws mismatch, so the deck can tell
* a mismatch sample, whose rows need only the two fits, from a run at a corner.
VPROBE1 probe1 0 1
VPROBE2 probe2 0 1
XPROBE1 probe1 0 0 sky130_fd_pr__res_high_po w=0.35 l=10
XPROBE2 probe2 0 0 sky130_fd_pr__res_high_po w=0.35 l=10

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op
let probe_ratio = i(VPROBE1) / i(VPROBE2)
wrdata transfer_probe.dat probe_ratio
let sample = abs(probe_ratio - 1) gt 1e-9
set sample_text = "$&sample"

* Every point steps gmin, so a mismatch sample sweeps in 10 mV steps, which still hold the
* 870 and 920 mV points.
if $sample_text = 1
  dc VSENSE 0.82 0.92 0.01
else
  dc VSENSE 0.82 0.92 0.005
end
let iout = i(VLOAD)
wrdata transfer.dat iout
meas dc vsub_870_mv find v(xdut.vsub) at=0.87
meas dc nodea_870_mv find v(xdut.xvi.nodea) at=0.87
let vsub_mv = vsub_870_mv * 1000
let nodea_mv = nodea_870_mv * 1000
print vsub_mv nodea_mv

* PIN CURRENTS
let vref810_ua = vecmax(-i(VREFS)) * 1e6
let vin_ua = vecmax(-i(VSENSE)) * 1e6
let vforce_ua = vecmax(-i(VFORCES)) * 1e6
print vref810_ua vin_ua vforce_ua

* CHANNEL 2
* The unselected input sits at 920 mV in both sweeps, so their last points are the two channels
* with both inputs at 920 mV.
let supply = v(vdd)
let ch_high = supply[0]
alter VCH dc=$&ch_high
alter VSENSE dc=0.92
dc VSENSE2 0.82 0.92 0.01
let iout = i(VLOAD)
wrdata transfer2.dat iout
let vin2_ua = vecmax(-i(VSENSE2)) * 1e6
print vin2_ua
alter VCH dc=0
alter VSENSE2 dc=0.92

* VFORCE GROUNDED
* No tester drives VFORCE in the product, so the pin may be grounded. Its divider then draws
* 0.6 uA out of VREFI, which the reference buffer must source. Only the 870 mV point is read,
* and only at the corners.
if $sample_text = 0
  alter VFORCES dc=0
  dc VSENSE 0.87 0.88 0.01
  let iout = i(VLOAD)
  wrdata transfer_grounded.dat iout
  let vforce_grounded_ua = vecmax(i(VFORCES)) * 1e6
  print vforce_grounded_ua
end
.endc
.end
