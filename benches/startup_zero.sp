orcvi settling from a zero-current bias state at full supply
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

* The nodeset finds the working point of the bias core for the DC reference. The initial
* conditions hold the core at zero current for the transient's own operating point.
.nodeset v(xdut.ng)=0.6 v(xdut.xbias.pg)={vdd-1.0}
.ic v(xdut.ng)=0 v(xdut.xbias.pg)={vdd}

XDUT vdd 0 vin vin2 ch vref810 vforce iout atest t5 t4 t3 t2 t1 t0 tm s1 s0 orcvi

.control
set num_threads=1

* DC WORKING POINT
op
let iout_op = i(VLOAD)
set working = $&iout_op

* RELEASE AND SETTLING
tran 0.5u 1.5m 0 2u
let error = abs(i(VLOAD) - $working)
let error_start = error[0]
let error_end = error[length(error) - 1]
if error_start < 1e-9
  echo the initial conditions left the output at its working point
else
  if error_end < 1e-9
    meas tran t_settled when error=1e-9 cross=last
    let settle_us = t_settled * 1e6
    print settle_us
  else
    echo the output never settled within 1 nA of the DC working point
  end
end
.endc
.end
