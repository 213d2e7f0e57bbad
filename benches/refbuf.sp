orcvi_refbuf loop gain by double injection, with the loads that VREFI carries in the macro
.include ../spice/orcvi_bias.spice
.include ../spice/orcvi_trimdac.spice
.include ../spice/orcvi_refbuf.spice
.include ../spice/orcvi_rnet.spice
.include ../spice/orcvi_pseudor.spice
.include ../spice/orcvi_vi.spice

* SUPPLY AND PINS
VDD vdd 0 {vdd}
VREFS refsrc 0 0.81
RREFS refsrc vref810 1k
VSENSE sense 0 0.87
RSENSE sense vin 1k
VSENSE2 sense2 0 0.87
RSENSE2 sense2 vin2 1k
VFORCES forcesrc 0 0
RFORCES forcesrc vforce 1k
CFORCE vforce 0 100p

* BIAS
* IREF feeds the buffer; IPR, IVX and the DAC feed the pseudo-resistor, and the other outputs
* go into nfet diodes as in the bias bench.
XBIAS vdd 0 iota1 iota2 isf iref ipr imir idac ivx vmon cy cy bng bng bsu bsu bvcp bvcp orcvi_bias
XLOTA1 iota1 iota1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLOTA2 iota2 iota2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLSF isf isf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLMIR imir imir 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
VHIGH high 0 {vdd}
RT5 high t5 50
RT4 0 t4 50
RT3 0 t3 50
RT2 0 t2 50
RT1 0 t1 50
RT0 0 t0 50
XDAC vdd 0 idac t5 t4 t3 t2 t1 t0 ictrl orcvi_trimdac
RMON vmon 0 10Meg

* BUFFER, OPENED AT VFB
* ref_x is VREFI, the driving side, and ref_y the buffer's sense input.
XREF vdd 0 vref810 iref ref_x ref_y orcvi_refbuf
VZREF ref_y ref_x dc 0 ac 0
IZREF 0 ref_x dc 0 ac 0

* THE DIVIDERS ON VREFI
* VSUB is left open here, so R1 and R3 carry no current.
XNET 0 vin vforce vin2 vref810 ref_x nsub divin divforce divin2 ninv orcvi_rnet

* PSEUDO-RESISTOR, WIRED AS IN ORCVI_VI.SPICE
* Its main string, replica and Rx all return their currents into VREFI. The pass device feeds
* node A from its drain, a current source of 1 nA for each mV of input above 810 mV.
XPR vdd 0 nodea ref_x ictrl ivx ipr vc vc sa0 sa0 sa1 sa1 sa2 sa2 sa3 sa3 sr0 sr0 sr1 sr1 sr2 sr2 sr3 sr3
+ ma1 ma2 ma3 mr1 mr2 mr3 orcvi_pseudor
XWELLS vdd ma1 ma2 ma3 mr1 mr2 mr3 sa0 sa1 sa2 sa3 sr0 sr1 sr2 sr3 orcvi_wells
IPASS 0 nodea dc 60n

* ATEST GATE ONTO VREFI AND THE TESTER, AS IN ORCVI_MUX.SPICE AND PINS.SPICE
VEN ensrc 0 0
REN ensrc enref 50
VENB enbsrc 0 {vdd}
RENB enbsrc enrefb 50
XMTRN ref_x enref atesti 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMTRP ref_x enrefb atesti vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRISO atesti atest 0 sky130_fd_pr__res_high_po w=0.35 l=197.6
CATEST atest 0 100p
RATEST atest 0 1G

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op
let supply = v(vdd)
set high = $&supply

* LOOP GAIN FOR EACH LOAD CASE
* Normal mode: the selected sensor at the input level, VFORCE grounded, the ATEST gate off.
* Test mode with ATEST on VREFI: the tester forces VFORCE, the sensors sit at 870 mV.
foreach selection 0 1
  set mode = normal
  if $selection = 1
    set mode = vrefi
    alter VEN dc=$high
    alter VENB dc=0
    alter VSENSE dc=0.87
  end
  foreach point 820 870 920
    let volts = $point / 1000
    let current = ($point - 810) * 1e-9
    alter IPASS dc=$&current
    if $selection = 0
      alter VSENSE dc=$&volts
    else
      alter VFORCES dc=$&volts
    end
    op
    let vrefi = v(ref_x)
    let vref = v(vref810)
    let nodea = v(nodea)
    wrdata refbuf_op_{$mode}_{$point}.dat vrefi vref nodea
    alter VZREF acmag=1
    ac dec 20 0.1 1g
    let xr = real(v(ref_x))
    let xi = imag(v(ref_x))
    let yr = real(v(ref_y))
    let yi = imag(v(ref_y))
    wrdata stability_ref_{$mode}_{$point}_v.dat xr xi yr yi
    alter VZREF acmag=0
    alter IZREF acmag=1
    ac dec 20 0.1 1g
    let ir = -real(i(VZREF))
    let ii = -imag(i(VZREF))
    wrdata stability_ref_{$mode}_{$point}_i.dat ir ii
    alter IZREF acmag=0
  end
end
.endc
.end
