orcvi output ripple after 2 nA, 20 ns current kicks into the loops' nodes at 870 mV, code 32
.include ../spice/orcvi_vi.spice
.include ../spice/orcvi.spice
.include pins.spice
.include code32.spice

* SUPPLY AND SOURCES
VDD vdd 0 {vdd}
VSENSE sense 0 0.87
RSENSE sense vin 1k
VSENSE2 sense2 0 0.82
RSENSE2 sense2 vin2 1k
VFORCES forcesrc 0 0.87
RFORCES forcesrc vforce 1k

* NORMAL MODE
RTM 0 tm 50
RCH 0 ch 50
RS1 0 s1 50
RS0 0 s0 50

XDUT vdd 0 vin vin2 ch vref810 vforce iout atest t5 t4 t3 t2 t1 t0 tm s1 s0 orcvi

* KICKS
* One a node, 10 us apart: the follower drain of the main drive at NA1, a main-string gate,
* node A, VSUB, VREFI, ICTRL and the bias core's PMOS gate line.
IKDRIVE 0 xdut.xvi.xpr.da1 pulse(0 2n 5u 1n 1n 20n 1)
IKGATE 0 xdut.xvi.xpr.ga2 pulse(0 2n 15u 1n 1n 20n 1)
IKNODEA 0 xdut.xvi.nodea pulse(0 2n 25u 1n 1n 20n 1)
IKVSUB 0 xdut.vsub pulse(0 2n 35u 1n 1n 20n 1)
IKVREFI 0 xdut.vrefi pulse(0 2n 45u 1n 1n 20n 1)
IKICTRL 0 xdut.ictrl pulse(0 2n 55u 1n 1n 20n 1)
IKBIAS 0 xdut.xbias.pg pulse(0 2n 65u 1n 1n 20n 1)

.control
set num_threads=1

* RUN FROM THE OPERATING POINT
* Steps of 5 ns at most resolve a drive's oscillation near a few MHz, which longer gear steps
* would damp without showing.
tran 1n 80u 0 5n

* EACH KICK LANDED
* A kick into a node name that the netlist lacks charges a node of its own (110 mV in a trial
* with a misspelt gate) and misses the circuit, so each kicked node must rise within 1 us
* of its pulse by more than 1 uV and less than 10 mV. The real nodes rise by 0.01 to 0.1 mV at tt.
let kick_rise_least_mv = 1e9
let kick_rise_most_mv = 0
meas tran before_drive find v(xdut.xvi.xpr.da1) at=5u
meas tran peak_drive max v(xdut.xvi.xpr.da1) from=5u to=6u
let rise = (peak_drive - before_drive) * 1000
let kick_rise_least_mv = (rise lt kick_rise_least_mv) * rise + (rise ge kick_rise_least_mv) * kick_rise_least_mv
let kick_rise_most_mv = (rise gt kick_rise_most_mv) * rise + (rise le kick_rise_most_mv) * kick_rise_most_mv
meas tran before_gate find v(xdut.xvi.xpr.ga2) at=15u
meas tran peak_gate max v(xdut.xvi.xpr.ga2) from=15u to=16u
let rise = (peak_gate - before_gate) * 1000
let kick_rise_least_mv = (rise lt kick_rise_least_mv) * rise + (rise ge kick_rise_least_mv) * kick_rise_least_mv
let kick_rise_most_mv = (rise gt kick_rise_most_mv) * rise + (rise le kick_rise_most_mv) * kick_rise_most_mv
meas tran before_nodea find v(xdut.xvi.nodea) at=25u
meas tran peak_nodea max v(xdut.xvi.nodea) from=25u to=26u
let rise = (peak_nodea - before_nodea) * 1000
let kick_rise_least_mv = (rise lt kick_rise_least_mv) * rise + (rise ge kick_rise_least_mv) * kick_rise_least_mv
let kick_rise_most_mv = (rise gt kick_rise_most_mv) * rise + (rise le kick_rise_most_mv) * kick_rise_most_mv
meas tran before_vsub find v(xdut.vsub) at=35u
meas tran peak_vsub max v(xdut.vsub) from=35u to=36u
let rise = (peak_vsub - before_vsub) * 1000
let kick_rise_least_mv = (rise lt kick_rise_least_mv) * rise + (rise ge kick_rise_least_mv) * kick_rise_least_mv
let kick_rise_most_mv = (rise gt kick_rise_most_mv) * rise + (rise le kick_rise_most_mv) * kick_rise_most_mv
meas tran before_vrefi find v(xdut.vrefi) at=45u
meas tran peak_vrefi max v(xdut.vrefi) from=45u to=46u
let rise = (peak_vrefi - before_vrefi) * 1000
let kick_rise_least_mv = (rise lt kick_rise_least_mv) * rise + (rise ge kick_rise_least_mv) * kick_rise_least_mv
let kick_rise_most_mv = (rise gt kick_rise_most_mv) * rise + (rise le kick_rise_most_mv) * kick_rise_most_mv
meas tran before_ictrl find v(xdut.ictrl) at=55u
meas tran peak_ictrl max v(xdut.ictrl) from=55u to=56u
let rise = (peak_ictrl - before_ictrl) * 1000
let kick_rise_least_mv = (rise lt kick_rise_least_mv) * rise + (rise ge kick_rise_least_mv) * kick_rise_least_mv
let kick_rise_most_mv = (rise gt kick_rise_most_mv) * rise + (rise le kick_rise_most_mv) * kick_rise_most_mv
meas tran before_bias find v(xdut.xbias.pg) at=65u
meas tran peak_bias max v(xdut.xbias.pg) from=65u to=66u
let rise = (peak_bias - before_bias) * 1000
let kick_rise_least_mv = (rise lt kick_rise_least_mv) * rise + (rise ge kick_rise_least_mv) * kick_rise_least_mv
let kick_rise_most_mv = (rise gt kick_rise_most_mv) * rise + (rise le kick_rise_most_mv) * kick_rise_most_mv
let kicks_landed = (kick_rise_least_mv gt 0.001) * (kick_rise_most_mv lt 10)
print kick_rise_least_mv kick_rise_most_mv kicks_landed

* RIPPLE OVER THE LAST 5 US
* A dead chain would read no ripple, so the figures need the output to be live.
meas tran iout_top max i(VLOAD) from=75u to=80u
meas tran iout_bottom min i(VLOAD) from=75u to=80u
let drive_ripple_mv = 0
foreach drive da0 da1 da2 da3 dr0 dr1 dr2 dr3
  meas tran top_{$drive} max v(xdut.xvi.xpr.{$drive}) from=75u to=80u
  meas tran bottom_{$drive} min v(xdut.xvi.xpr.{$drive}) from=75u to=80u
  let swing = (top_{$drive} - bottom_{$drive}) * 1000
  let drive_ripple_mv = (swing gt drive_ripple_mv) * swing + (swing le drive_ripple_mv) * drive_ripple_mv
end
if iout_bottom gt 5e-9
  let iout_ripple_na = (iout_top - iout_bottom) * 1e9
  print iout_ripple_na drive_ripple_mv
else
  echo the output is under 5 nA after the kicks, so the chain is not converting
end

* LARGEST EXCURSION AFTER ANY KICK
meas tran iout_peak max i(VLOAD) from=4u to=80u
meas tran iout_dip min i(VLOAD) from=4u to=80u
let kick_excursion_na = (iout_peak - iout_dip) * 1e9
print kick_excursion_na
.endc
.end
