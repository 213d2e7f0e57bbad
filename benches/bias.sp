orcvi_bias output currents, own supply current, monitor and Vx over IDAC drift against 27 C
.include ../spice/orcvi_bias.spice
.include ../spice/orcvi_trimdac.spice

* SUPPLIES
VDD vdd 0 {vdd}
VBIAS vdd vddbias 0
XDUT vddbias 0 iota1 iota2 isf iref ipr imir idac ivx vmon cy cy bng bng bsu bsu bvcp bvcp orcvi_bias

* NFET DIODE LOADS ON THE 250 NA OUTPUTS
VOTA1 iota1 lota1 0
VOTA2 iota2 lota2 0
VSF isf lsf 0
VREF iref lref 0
VPR ipr lpr 0
VMIR imir lmir 0
XLOTA1 lota1 lota1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLOTA2 lota2 lota2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLSF lsf lsf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLREF lref lref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPR lpr lpr 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLMIR lmir lmir 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TRIM DAC AT CODE 32 ON IDAC
VHIGH high 0 {vdd}
RT5 high t5 50
RT4 0 t4 50
RT3 0 t3 50
RT2 0 t2 50
RT1 0 t1 50
RT0 0 t0 50
VIDAC iin idac 0
XDAC vdd 0 iin t5 t4 t3 t2 t1 t0 ictrl orcvi_trimdac
VCTRL ictrl 0 0.8

* RX OF THE PSEUDO-RESISTOR
VIVX ivx rx 0
XRX rx vxref 0 sky130_fd_pr__res_high_po w=0.69 l=1060
VXREF vxref 0 0.709

* 10 MOHM ON THE MONITOR
RMON vmon 0 10Meg

.control
set num_threads=1
op
let i_ota1_na = i(VOTA1) * 1e9
let i_ota2_na = i(VOTA2) * 1e9
let i_sf_na = i(VSF) * 1e9
let i_ref_na = i(VREF) * 1e9
let i_pr_na = i(VPR) * 1e9
let i_mir_na = i(VMIR) * 1e9
let idac_na = i(VIDAC) * 1e9
let ivx_na = i(VIVX) * 1e9
let ictrl_na = i(VCTRL) * 1e9
let sourced = i(VOTA1) + i(VOTA2) + i(VSF) + i(VREF) + i(VPR) + i(VMIR) + i(VIVX)
let idd_ua = (i(VBIAS) - sourced) * 1e6
let vmon_v = v(vmon)
let vx_over_idac_mohm = (v(rx) - 0.709) / i(VIDAC) / 1e6
let r_code32_mohm = (v(rx) - 0.709) / i(VCTRL) / 1e6
let load_v = v(lota1)
print i_ota1_na i_ota2_na i_sf_na i_ref_na i_pr_na i_mir_na idac_na ivx_na ictrl_na
print idd_ua vmon_v vx_over_idac_mohm r_code32_mohm load_v
set ratiotext = "$&vx_over_idac_mohm"
set ota1text = "$&i_ota1_na"

* MONITOR UNLOADED
alter RMON 1e12
op
let mon_upset_pct = (i(VOTA1) * 1e9 / $ota1text - 1) * 100
print mon_upset_pct
alter RMON 10Meg

* OUTPUT COMPLIANCE, LOAD NODE 0.4 TO 0.9 V
dc VMIR -0.2 0.3 0.05
let node_low = v(imir)[0]
let node_high = v(imir)[10]
let current_low = i(VMIR)[0]
let current_high = i(VMIR)[10]
let i_mir_swing_pct = abs(current_high / current_low - 1) * 100
print node_low node_high i_mir_swing_pct

* DRIFT AGAINST 27 C
* The 27 C reference comes from a second op in the same run.
option temp=27
op
let ratio27 = (v(rx) - 0.709) / i(VIDAC) / 1e6
let rvx_drift_pct = ($ratiotext / ratio27 - 1) * 100
print ratio27 rvx_drift_pct
.endc
.end
