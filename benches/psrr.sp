orcvi output change per volt of supply at 870 mV and code 32, each block's share, and a supply step
.include ../spice/orcvi_bias.spice
.include ../spice/orcvi_trimdac.spice
.include ../spice/orcvi_refbuf.spice
.include ../spice/orcvi_rnet.spice
.include ../spice/orcvi_mux.spice
.include ../spice/orcvi_ota1.spice
.include ../spice/orcvi_ota2.spice
.include ../spice/orcvi_sf.spice
.include ../spice/orcvi_pseudor.spice
.include ../spice/orcvi_mirror.spice
.include ../spice/orcvi_vi.spice
.include code32.spice

* SUPPLY
* One supply, reaching each block through a zero-volt source of its own, so that the ripple
* can be put on one block's VDD alone. The step rises at 50 us and falls at 450 us.
VDD vdd 0 dc {vdd} ac 0 pwl(0 {vdd} 50u {vdd} 51u {vdd+0.05} 450u {vdd+0.05} 451u {vdd})
VBIAS vdd_bias vdd dc 0 ac 0
VDAC vdd_dac vdd dc 0 ac 0
VREF vdd_ref vdd dc 0 ac 0
VMUX vdd_mux vdd dc 0 ac 0
VOTA1 vdd_ota1 vdd dc 0 ac 0
VSF vdd_sf vdd dc 0 ac 0
VOTA2 vdd_ota2 vdd dc 0 ac 0
VPR vdd_pr vdd dc 0 ac 0
VWELLS vdd_wells vdd dc 0 ac 0
VMIR vdd_mir vdd dc 0 ac 0
VLD vdd_load vdd dc 0 ac 0
VHIGH high 0 {vdd}

* PINS
VSENSE sense 0 0.87
RSENSE sense vin 1k
VSENSE2 sense2 0 0.82
RSENSE2 sense2 vin2 1k
VFORCES forcesrc 0 0.87
RFORCES forcesrc vforce 1k
CFORCE vforce 0 100p
VREFS refsrc 0 0.81
RREFS refsrc vref810 1k
CATEST atest 0 100p
RATEST atest 0 1G
RTM 0 tm 50
RCH 0 ch 50
RS1 0 s1 50
RS0 0 s0 50

* LOAD
* The front end holds IOUT's node 0.45 V under its own supply, which is the macro's.
VLOAD vdd_load load dc 0.45
RLOAD iout load 10k

* MACRO, WIRED AS IN ORCVI.SPICE AND ORCVI_VI.SPICE
XBIAS vdd_bias 0 iota1 iota2 isf iref ipr imir idac ivx vmon cy cy ng ng su su vcp vcp orcvi_bias
XDAC vdd_dac 0 idac t5 t4 t3 t2 t1 t0 ictrl orcvi_trimdac
XREF vdd_ref 0 vref810 iref vrefi vrefi orcvi_refbuf
XNET 0 vin vforce vin2 vref810 vrefi vsub divin divforce divin2 ninv orcvi_rnet
XMUX vdd_mux 0 divin divforce divin2 otain vsub vrefi vmon atest tm ch s1 s0 orcvi_mux
XOTA1 vdd_ota1 0 otain ninv sfin iota1 orcvi_ota1
XSF vdd_sf 0 sfin vsub isf orcvi_sf
XOTA2 vdd_ota2 0 nodea vsub gate iota2 orcvi_ota2
XPR vdd_pr 0 nodea vrefi ictrl ivx ipr vc vc sa0 sa0 sa1 sa1 sa2 sa2 sa3 sa3 sr0 sr0 sr1 sr1 sr2 sr2 sr3 sr3
+ ma1 ma2 ma3 mr1 mr2 mr3 orcvi_pseudor
XMIR vdd_mir 0 gate nodea iout imir orcvi_mirror
XWELLS vdd_wells ma1 ma2 ma3 mr1 mr2 mr3 sa0 sa1 sa2 sa3 sr0 sr1 sr2 sr3 orcvi_wells
CWGATE gate 0 10f   $ wire load estimate, as in orcvi_vi
CWNODEA nodea 0 10f   $ wire load estimate, as in orcvi_vi
CWIOUT iout 0 20f   $ wire load estimate, as in orcvi_vi

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op
let iout_op = -i(VLOAD)
wrdata psrr_op.dat iout_op
destroy all

* RIPPLE ON THE WHOLE SUPPLY
alter VDD acmag=1
ac dec 20 1 10meg
let ir = -real(i(VLOAD))
let ii = -imag(i(VLOAD))
wrdata psrr.dat ir ii
destroy all
ac lin 1 10k 10k
let ir = -real(i(VLOAD))
let ii = -imag(i(VLOAD))
wrdata psrr_share_all.dat ir ii
destroy all
alter VDD acmag=0

* EACH BLOCK'S SHARE AT 10 KHZ
foreach block bias dac ref mux ota1 sf ota2 pr wells mir ld
  alter V$block acmag=1
  ac lin 1 10k 10k
  let ir = -real(i(VLOAD))
  let ii = -imag(i(VLOAD))
  wrdata psrr_share_{$block}.dat ir ii
  destroy all
  alter V$block acmag=0
end

* SUPPLY STEP
tran 0.2u 850u 0 1u
let iout = -i(VLOAD)
let supply = v(vdd)
wrdata psrr_step.dat iout supply
.endc
.end
