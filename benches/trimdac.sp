orcvi_trimdac output current at every trim code
.include ../spice/orcvi_bias.spice
.include ../spice/orcvi_trimdac.spice

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
XBIAS vdd 0 iota1 iota2 isf iref ipr imir idac ivx vmon cy cy bng bng bsu bsu bvcp bvcp orcvi_bias
XLOTA1 iota1 iota1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLOTA2 iota2 iota2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLSF isf isf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLREF iref iref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPR ipr ipr 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLMIR imir imir 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRX ivx vxref 0 sky130_fd_pr__res_high_po w=0.69 l=1060
VXREF vxref 0 0.709

* TRIM PINS
VT5 t5src 0 0
VT4 t4src 0 0
VT3 t3src 0 0
VT2 t2src 0 0
VT1 t1src 0 0
VT0 t0src 0 0
RT5 t5src t5 50
RT4 t4src t4 50
RT3 t3src t3 50
RT2 t2src t2 50
RT1 t1src t1 50
RT0 t0src t0 50

* DAC INTO THE PSEUDO-RESISTOR'S CONTROL PIN
* In the macro ICTRL is the top of the replica string, held by the servo. An operating point of
* the whole chain on its schematics at 870 mV and code 32, with 2 nA swept either way into
* ICTRL, gave 798 mV and 4.8 kOhm at tt, 790 mV and 5.6 kOhm at ss_cold and 810 mV and 4.8 kOhm
* at ff_hot. The 20 mV spread is far inside the DAC's compliance, so one level and one
* resistance serve every corner.
XDUT vdd 0 idac t5 t4 t3 t2 t1 t0 ictrl orcvi_trimdac
RCTRL ictrl ctrlsrc 5.1k
VCTRL ctrlsrc 0 0.8

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op
set dataplot = $curplot
let vhigh = v(vdd)
let code = vector(64)
let ictrl = vector(64)

* ONE OPERATING POINT A CODE
* Every op opens a plot of its own, so the current is carried back to the data plot as text.
let k = 0
while k < 64
  let rest = k
  let level5 = floor(rest / 32) * vhigh
  let rest = rest - 32 * floor(rest / 32)
  let level4 = floor(rest / 16) * vhigh
  let rest = rest - 16 * floor(rest / 16)
  let level3 = floor(rest / 8) * vhigh
  let rest = rest - 8 * floor(rest / 8)
  let level2 = floor(rest / 4) * vhigh
  let rest = rest - 4 * floor(rest / 4)
  let level1 = floor(rest / 2) * vhigh
  let level0 = (rest - 2 * floor(rest / 2)) * vhigh
  alter VT5 dc = $&level5
  alter VT4 dc = $&level4
  alter VT3 dc = $&level3
  alter VT2 dc = $&level2
  alter VT1 dc = $&level1
  alter VT0 dc = $&level0
  op
  let current = i(VCTRL)
  set currenttext = "$&current"
  set codeplot = $curplot
  setplot $dataplot
  destroy $codeplot
  let ictrl[k] = $currenttext
  let k = k + 1
end

setscale code
wrdata trimdac.dat ictrl
let ictrl32_na = ictrl[32] * 1e9
print ictrl32_na

* COMPLIANCE AT CODE 63, ICTRL NODE 0.7 TO 0.9 V
dc VCTRL 0.7 0.9 0.1
let ictrl_swing_pct = abs(i(VCTRL)[2] / i(VCTRL)[0] - 1) * 100
print ictrl_swing_pct
.endc
.end
