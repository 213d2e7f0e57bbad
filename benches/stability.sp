orcvi loop gain of the subtractor, V-to-I, reference and servo loops by double injection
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

* MODE AND SELECT
VTM tmsrc 0 0
RTM tmsrc tm 50
VS1 s1src 0 0
RS1 s1src s1 50
VS0 s0src 0 0
RS0 s0src s0 50
VCH chsrc 0 0
RCH chsrc ch 50

* MACRO, WIRED AS IN ORCVI.SPICE WITH A PROBE IN EACH LOOP
* Each probe is a zero-volt source from the driving side (x) to the driven side (y) and a
* current source into its x side. Both are zero except during their own AC run. ref_x is
* VREFI and ref_y the buffer's sense input, ctat_x the bias core's CY and ctat_y its
* follower's gate. Each gate drive of the pseudo-resistor is opened between its shunt's drain
* (x) and its follower's source (y), main drives da0 to da3 and replica drives dr0 to dr3.
* Inside the bias core, core_x is NG and core_y the ratioed devices' gates, start_x the
* start-up sense node and start_y the start-up device's gate, casc_x the cascode bias and
* casc_y the cascode's gate.
XBIAS vdd 0 iota1 iota2 isf iref ipr imir idac ivx vmon ctat_x ctat_y core_x core_y start_x start_y casc_x casc_y orcvi_bias
XDAC vdd 0 idac t5 t4 t3 t2 t1 t0 ictrl orcvi_trimdac
XREF vdd 0 vref810 iref ref_x ref_y orcvi_refbuf
XNET 0 vin vforce vin2 vref810 ref_x vsub divin divforce divin2 ninv orcvi_rnet
XMUX vdd 0 divin divforce divin2 otain vsub ref_x vmon atest tm ch s1 s0 orcvi_mux
XOTA1 vdd 0 otain ninv sub_x iota1 orcvi_ota1
XSF vdd 0 sub_y vsub isf orcvi_sf
XOTA2 vdd 0 nodea vsub vi_x iota2 orcvi_ota2
XPR vdd 0 nodea ref_x ictrl ivx ipr servo_x servo_y
+ da0_x da0_y da1_x da1_y da2_x da2_y da3_x da3_y dr0_x dr0_y dr1_x dr1_y dr2_x dr2_y dr3_x dr3_y
+ ma1 ma2 ma3 mr1 mr2 mr3 orcvi_pseudor
XMIR vdd 0 vi_y nodea iout imir orcvi_mirror

* WIRE LOAD ESTIMATES, AS IN ORCVI_VI.SPICE
CWGATE vi_y 0 10f
CWNODEA nodea 0 10f
CWIOUT iout 0 20f

XWELLS vdd ma1 ma2 ma3 mr1 mr2 mr3 da0_y da1_y da2_y da3_y dr0_y dr1_y dr2_y dr3_y orcvi_wells

VZSUB sub_y sub_x dc 0 ac 0
IZSUB 0 sub_x dc 0 ac 0
VZVI vi_y vi_x dc 0 ac 0
IZVI 0 vi_x dc 0 ac 0
VZREF ref_y ref_x dc 0 ac 0
IZREF 0 ref_x dc 0 ac 0
VZSERVO servo_y servo_x dc 0 ac 0
IZSERVO 0 servo_x dc 0 ac 0
VZCTAT ctat_y ctat_x dc 0 ac 0
IZCTAT 0 ctat_x dc 0 ac 0
VZCORE core_y core_x dc 0 ac 0
IZCORE 0 core_x dc 0 ac 0
VZSTART start_y start_x dc 0 ac 0
IZSTART 0 start_x dc 0 ac 0
VZCASC casc_y casc_x dc 0 ac 0
IZCASC 0 casc_x dc 0 ac 0
VZDA0 da0_y da0_x dc 0 ac 0
IZDA0 0 da0_x dc 0 ac 0
VZDA1 da1_y da1_x dc 0 ac 0
IZDA1 0 da1_x dc 0 ac 0
VZDA2 da2_y da2_x dc 0 ac 0
IZDA2 0 da2_x dc 0 ac 0
VZDA3 da3_y da3_x dc 0 ac 0
IZDA3 0 da3_x dc 0 ac 0
VZDR0 dr0_y dr0_x dc 0 ac 0
IZDR0 0 dr0_x dc 0 ac 0
VZDR1 dr1_y dr1_x dc 0 ac 0
IZDR1 0 dr1_x dc 0 ac 0
VZDR2 dr2_y dr2_x dc 0 ac 0
IZDR2 0 dr2_x dc 0 ac 0
VZDR3 dr3_y dr3_x dc 0 ac 0
IZDR3 0 dr3_x dc 0 ac 0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* CLOSED-LOOP OPERATING POINT AT 870 MV
op
let vsub_mv = v(vsub) * 1000
let nodea_mv = v(nodea) * 1000
print vsub_mv nodea_mv
let supply = v(vdd)
set high = $&supply

* LOOP GAINS
* Normal mode from VIN and from VIN2, then test mode from VFORCE with ATEST on VSUB, on VREFI
* and on the bias monitor. The tester's 100 pF on ATEST loads the selected node through its
* gate, so each selection probes the loops that it loads.
foreach selection 0 4 1 2 3
  if $selection = 0
    set mode = normal
    set loops = ( sub vi ref servo ctat core start casc da0 da1 da2 da3 dr0 dr1 dr2 dr3 )
  end
  if $selection = 4
    set mode = ch2
    set loops = ( sub )
    alter VCH dc=$high
  end
  if $selection = 1
    set mode = vsub
    set loops = ( sub vi ref servo )
    alter VCH dc=0
    alter VTM dc=$high
    alter VS1 dc=0
    alter VS0 dc=$high
  end
  if $selection = 2
    set mode = vrefi
    set loops = ( ref )
    alter VS1 dc=$high
    alter VS0 dc=0
  end
  if $selection = 3
    set mode = mon
    set loops = ( sub ctat )
    alter VS1 dc=$high
    alter VS0 dc=$high
  end
  foreach point 820 870 920
    let volts = $point / 1000
    if $selection = 0
      alter VSENSE dc=$&volts
    end
    if $selection = 4
      alter VSENSE2 dc=$&volts
      alter VSENSE dc=0.87
    end
    if $selection > 0 and $selection < 4
      alter VFORCES dc=$&volts
      if $point = 870
        alter VSENSE dc=0.82
      else
        alter VSENSE dc=0.87
      end
    end
    * Each AC plot holds every node of the extracted leaves, so it is dropped once written.
    foreach loop $loops
      alter VZ$loop acmag=1
      ac dec 20 0.1 1g
      let xr = real(v({$loop}_x))
      let xi = imag(v({$loop}_x))
      let yr = real(v({$loop}_y))
      let yi = imag(v({$loop}_y))
      wrdata stability_{$loop}_{$mode}_{$point}_v.dat xr xi yr yi
      destroy all
      alter VZ$loop acmag=0
      alter IZ$loop acmag=1
      ac dec 20 0.1 1g
      let ir = -real(i(VZ$loop))
      let ii = -imag(i(VZ$loop))
      wrdata stability_{$loop}_{$mode}_{$point}_i.dat ir ii
      destroy all
      alter IZ$loop acmag=0
    end
  end
end
.endc
.end
