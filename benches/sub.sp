orcvi subtractor loop gain by double injection, with the loads that VSUB carries in the macro
.include ../spice/orcvi_bias.spice
.include ../spice/orcvi_refbuf.spice
.include ../spice/orcvi_rnet.spice
.include ../spice/orcvi_mux.spice
.include ../spice/orcvi_ota1.spice
.include ../spice/orcvi_sf.spice
.include pins.spice

* SUPPLY AND SOURCES
VDD vdd 0 {vdd}
VSENSE sense 0 0.87
RSENSE sense vin 1k
VSENSE2 sense2 0 0.87
RSENSE2 sense2 vin2 1k
VFORCES forcesrc 0 0.87
RFORCES forcesrc vforce 1k

* MODE AND SELECT
VTM tmsrc 0 0
RTM tmsrc tm 50
VS1 s1src 0 0
RS1 s1src s1 50
VS0 s0src 0 0
RS0 s0src s0 50
VCH chsrc 0 0
RCH chsrc ch 50

* BIAS
* IOTA1, ISF and IREF feed the subtractor and the buffer, IOTA2 the load below; the other
* outputs go into nfet diodes as in the bias bench.
XBIAS vdd 0 iota1 iota2 isf iref ipr imir idac ivx vmon cy cy bng bng bsu bsu bvcp bvcp orcvi_bias
XLPR ipr ipr 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLMIR imir imir 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLDAC idac idac 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLVX ivx ivx 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
RMON vmon 0 10Meg

* SUBTRACTOR, OPENED AT OTA1'S OUTPUT
* sub_x is OTA1's output, the driving side, and sub_y the follower's gate.
XREF vdd 0 vref810 iref vrefi vrefi orcvi_refbuf
XNET 0 vin vforce vin2 vref810 vrefi vsub divin divforce divin2 ninv orcvi_rnet
XMUX vdd 0 divin divforce divin2 otain vsub vrefi vmon atest tm ch s1 s0 orcvi_mux
XOTA1 vdd 0 otain ninv sub_x iota1 orcvi_ota1
XSF vdd 0 sub_y vsub isf orcvi_sf
VZSUB sub_y sub_x dc 0 ac 0
IZSUB 0 sub_x dc 0 ac 0

* OTA2'S INPUT DEVICE ON VSUB
* The four fingers of OTA2's inverting input, on a drain of their own with OTA2's load
* fingers above it. Ten units on IOTA2 give one unit 25 nA, one side's share of OTA2's tail.
XL2A l2x vsub l2tail 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=0.725 as=0.725 pd=5.29 ps=5.29
XL2B l2x vsub l2tail 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=0.725 as=0.725 pd=5.29 ps=5.29
XL2C l2x vsub l2tail 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=0.725 as=0.725 pd=5.29 ps=5.29
XL2D l2x vsub l2tail 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=0.725 as=0.725 pd=5.29 ps=5.29
XL3A l2x l2x vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.29 as=0.29 pd=2.29 ps=2.29
XL3B l2x l2x vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.29 as=0.29 pd=2.29 ps=2.29
XLT l2tail iota2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.29 as=0.29 pd=2.29 ps=2.29
XLB iota2 iota2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 m=10 ad=0.29 as=0.29 pd=2.29 ps=2.29

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op
let supply = v(vdd)
set high = $&supply

* LOOP GAIN FOR EACH INPUT AND ATEST STATE
* Normal mode from VIN and from VIN2, then test mode from VFORCE with ATEST off and on VSUB.
* The inputs that are not selected sit at the other end of the range.
foreach selection 0 1 2 3
  if $selection = 0
    set mode = normal
  end
  if $selection = 1
    set mode = ch2
    alter VCH dc=$high
  end
  if $selection = 2
    set mode = force
    alter VCH dc=0
    alter VTM dc=$high
  end
  if $selection = 3
    set mode = vsub
    alter VS0 dc=$high
  end
  foreach point 820 870 920
    let volts = $point / 1000
    if $point < 870
      let other = 0.92
    else
      let other = 0.82
    end
    alter VSENSE dc=$&other
    alter VSENSE2 dc=$&other
    alter VFORCES dc=$&other
    if $selection = 0
      alter VSENSE dc=$&volts
    end
    if $selection = 1
      alter VSENSE2 dc=$&volts
    end
    if $selection > 1
      alter VFORCES dc=$&volts
    end
    op
    if $selection = 0
      let vsel = v(vin)
    end
    if $selection = 1
      let vsel = v(vin2)
    end
    if $selection > 1
      let vsel = v(vforce)
    end
    let vsub = v(vsub)
    let vref = v(vref810)
    let vrefi = v(vrefi)
    wrdata sub_op_{$mode}_{$point}.dat vsel vsub vref vrefi
    destroy all
    alter VZSUB acmag=1
    ac dec 20 0.1 1g
    let xr = real(v(sub_x))
    let xi = imag(v(sub_x))
    let yr = real(v(sub_y))
    let yi = imag(v(sub_y))
    wrdata stability_sub_{$mode}_{$point}_v.dat xr xi yr yi
    destroy all
    alter VZSUB acmag=0
    alter IZSUB acmag=1
    ac dec 20 0.1 1g
    let ir = -real(i(VZSUB))
    let ii = -imag(i(VZSUB))
    wrdata stability_sub_{$mode}_{$point}_i.dat ir ii
    destroy all
    alter IZSUB acmag=0
  end
end
.endc
.end
