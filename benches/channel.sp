orcvi crosstalk between the channels, grounded inputs and the CH switch at trim code 32
.include ../spice/orcvi_vi.spice
.include ../spice/orcvi.spice
.include pins.spice
.include code32.spice

* SUPPLY AND SOURCES
VDD vdd 0 {vdd}
VSENSE sense 0 0.87
RSENSE sense vin 1k
VSENSE2 sense2 0 0.87
RSENSE2 sense2 vin2 1k
VFORCES forcesrc 0 0.87
RFORCES forcesrc vforce 1k

* NORMAL MODE
* CH takes its dc value in the DC runs and in the transient's operating point. The transient
* raises it at 5 us and lowers it at 405 us.
RTM 0 tm 50
VCH chsrc 0 dc 0 pwl(0 0 5u 0 5.002u {vdd} 405u {vdd} 405.002u 0)
RCH chsrc ch 50
RS1 0 s1 50
RS0 0 s0 50

* STEP LIMIT AT THE CH EDGES
* Pulse trains on nodes of their own set breakpoints, which the gear steps would otherwise pass
* over: one every 30 ps for 8 ns from 1 ns before each edge, so that the break-before-make of the
* gate drives is resolved, and one every 20 ns for 5 us, so that any ringing of the loops is seen.
VFINE1 fine1 0 pulse(0 1 4.999u 30p 30p 30p 120p 67)
VFINE2 fine2 0 pulse(0 1 404.999u 30p 30p 30p 120p 67)
VSTEP1 step1 0 pulse(0 1 4.95u 20n 20n 20n 80n 63)
VSTEP2 step2 0 pulse(0 1 404.95u 20n 20n 20n 80n 63)

XDUT vdd 0 vin vin2 ch vref810 vforce iout atest t5 t4 t3 t2 t1 t0 tm s1 s0 orcvi

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save vload#branch vdd ch xdut.xmux.gin xdut.xmux.gin2

* CROSSTALK INTO CHANNEL 1
* VIN2 at 870 mV is the reference point of the grounded run below, with VFORCE at 870 mV too.
dc VSENSE2 0.82 0.92 0.05
let iout = i(VLOAD)
wrdata channel_ch1.dat iout
let supply = v(vdd)
let ch_high = supply[0]
set logic_high = $&ch_high

* CHANNEL 1 WITH VIN2 AND VFORCE GROUNDED
* A one-point sweep, so that the point is written like the others.
alter VFORCES dc=0
dc VSENSE2 0 0 0.1
let iout = i(VLOAD)
wrdata channel_ch1_grounded.dat iout
alter VFORCES dc=0.87
alter VSENSE2 dc=0.87

* CROSSTALK INTO CHANNEL 2
alter VCH dc=$logic_high
dc VSENSE 0.82 0.92 0.05
let iout = i(VLOAD)
wrdata channel_ch2.dat iout

* CHANNEL 2 WITH VIN AND VFORCE GROUNDED
alter VFORCES dc=0
dc VSENSE 0 0 0.1
let iout = i(VLOAD)
wrdata channel_ch2_grounded.dat iout
alter VFORCES dc=0.87
alter VCH dc=0

* CHANNEL SWITCH
* VIN at 820 mV and VIN2 at 920 mV, so the output steps by about 100 nA at each CH edge. Each
* channel is held for 400 us, about four times the slowest settling (falling to 10 nA at
* ss_cold), so that the output is seen to stand still over the last quarter.
alter VSENSE dc=0.82
alter VSENSE2 dc=0.92
tran 1n 805u 0 0.5u
let iout = i(VLOAD)
let ch_pin = v(ch)
let gate_in = v(xdut.xmux.gin)
let gate_in2 = v(xdut.xmux.gin2)
let supply = v(vdd)
wrdata channel_switch.dat iout ch_pin gate_in gate_in2 supply
.endc
.end
