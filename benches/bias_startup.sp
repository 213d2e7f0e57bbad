orcvi_bias settling of every output from a zero-current core at full supply, real loads
.include ../spice/orcvi_trimdac.spice

* SUPPLY
VDD vdd 0 {vdd}
VHIGH high 0 {vdd}

* The loop probe pins are tied pairwise, as the parent ties them.
XDUT vdd 0 iota1 iota2 isf iref ipr imir idac ivx vmon cy cy ng ng s s vcp vcp orcvi_bias

* OTA1, IBIAS DIODE
VIOTA1 iota1 lota1 0
XLOTA1 lota1 lota1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OTA2, FIVE IBIAS DIODE UNITS
VIOTA2 iota2 lota2 0
XLOTA2A lota2 lota2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.29 as=0.29 pd=2.29 ps=2.29
XLOTA2B lota2 lota2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.29 as=0.29 pd=2.29 ps=2.29
XLOTA2C lota2 lota2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.29 as=0.29 pd=2.29 ps=2.29
XLOTA2D lota2 lota2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.29 as=0.29 pd=2.29 ps=2.29
XLOTA2E lota2 lota2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.29 as=0.29 pd=2.29 ps=2.29

* FOLLOWER, REFERENCE BUFFER, PSEUDO-RESISTOR AND MIRROR, IBIAS DIODES
VISF isf lsf 0
XLSF lsf lsf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
VIREF iref lref 0
XLREF lref lref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
VIPR ipr lpr 0
XLPR lpr lpr 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
VIMIR imir lmir 0
XLMIR lmir lmir 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.29 pd=4.58 ps=2.29

* TRIM DAC AT CODE 32, ITS REFERENCE DIODE ON IDAC
RT5 high t5 50
RT4 0 t4 50
RT3 0 t3 50
RT2 0 t2 50
RT1 0 t1 50
RT0 0 t0 50
VIDAC ldac idac 0
* ICTRL sits at the replica string's level and impedance, as in the trim DAC bench.
XDAC vdd 0 ldac t5 t4 t3 t2 t1 t0 ictrl orcvi_trimdac
RCTRL ictrl ctrlsrc 5.1k
VCTRL ctrlsrc 0 0.8

* RX OF THE PSEUDO-RESISTOR, TO VREFI THROUGH 1 KOHM
VIVX ivx lvx 0
XRX1 lvx rx1 0 sky130_fd_pr__res_high_po w=0.69 l=529.7
XRX2 rx1 vrefi 0 sky130_fd_pr__res_high_po w=0.69 l=529.7
RREFI vrefi vrefs 1k
VREFS vrefs 0 0.709

* MONITOR ON THE MUX'S ATEST GATE, OFF IN NORMAL MODE
XMTMN vmon 0 atesti 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMTMP vmon vdd atesti vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRISO atesti atest 0 sky130_fd_pr__res_high_po w=0.35 l=197.6
RATEST atest 0 1k

* The nodeset finds the working point for the DC reference. The initial conditions hold the
* core at zero current for the transient's own operating point.
.nodeset v(ng)=0.6 v(xdut.pg)={vdd-1.0}
.ic v(ng)=0 v(xdut.pg)={vdd}

.control
set num_threads=1
define worse(a, b) (a + b + abs(a - b)) / 2
define drift(now, dc) abs(now / dc - 1)

* CHECK OF THE WORST-OF FUNCTION
let check_ok = 1
if worse(0.3, 0.1) ne 0.3
  let check_ok = 0
end
if worse(0.1, 0.3) ne 0.3
  let check_ok = 0
end
if abs(drift(-99e-9, -100e-9) - 0.01) gt 1e-9
  let check_ok = 0
end

* DC WORKING POINT
op
let dc_ota1 = i(VIOTA1)
let dc_ota2 = i(VIOTA2)
let dc_sf = i(VISF)
let dc_ref = i(VIREF)
let dc_pr = i(VIPR)
let dc_mir = i(VIMIR)
let dc_dac = i(VIDAC)
let dc_vx = i(VIVX)
set text_ota1 = "$&dc_ota1"
set text_ota2 = "$&dc_ota2"
set text_sf = "$&dc_sf"
set text_ref = "$&dc_ref"
set text_pr = "$&dc_pr"
set text_mir = "$&dc_mir"
set text_dac = "$&dc_dac"
set text_vx = "$&dc_vx"
let running = abs(dc_ota1) gt 100e-9
set text_running = "$&running"
set text_check = "$&check_ok"

* RELEASE AND SETTLING
tran 0.5u 1.2m 0 1u
let error = drift(i(VIOTA1), $text_ota1)
let error = worse(error, drift(i(VIOTA2), $text_ota2))
let error = worse(error, drift(i(VISF), $text_sf))
let error = worse(error, drift(i(VIREF), $text_ref))
let error = worse(error, drift(i(VIPR), $text_pr))
let error = worse(error, drift(i(VIMIR), $text_mir))
let error = worse(error, drift(i(VIDAC), $text_dac))
let error = worse(error, drift(i(VIVX), $text_vx))
let start_ota1 = abs(i(VIOTA1)[0] / $text_ota1)
let error_end = error[length(error) - 1]

* A running point sources about 250 nA on IOTA1, a held core under 1% of that.
if $text_check = 0
  echo the worst-of check failed and no figure is printed
else
  if $text_running = 0
    echo the DC reference is not the running point
  else
    let op_ota1_na = $text_ota1 * 1e9
    let op_dac_na = $text_dac * 1e9
    let op_vx_na = $text_vx * 1e9
    print op_ota1_na op_dac_na op_vx_na
    if start_ota1 gt 0.01
      echo the initial conditions left the core running
    else
      if error_end lt 0.01
        meas tran t_settled when error=0.01 cross=last
        let settle_us = t_settled * 1e6
        print settle_us
      else
        echo an output never settled within 1% of its DC value
      end
    end
  end
end
.endc
.end
