orcvi idle supply current from a transient at 870 mV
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

.control
set num_threads=1
tran 0.1u 100u
meas tran idd_avg avg i(VDD) from=80u to=100u
meas tran iout_avg avg i(VLOAD) from=80u to=100u

* A macro that does not convert draws little, so its current is no figure.
if (iout_avg gt 40n) and (iout_avg lt 80n)
  let idd_ua = -idd_avg * 1e6
  print idd_ua
else
  echo the output is not converting at 870 mV, so no supply current is printed
end
.endc
.end
