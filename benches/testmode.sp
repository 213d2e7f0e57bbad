orcvi test mode entered by the serial key at CH low and high, and its output against normal mode at 920 mV
.include ../spice/orcvi_vi.spice
.include ../spice/orcvi.spice
.include pins.spice
.include code32.spice

* SUPPLY AND SOURCES
* Two passes of 460 us, CH low and then CH high. The sensors and VFORCE sit at opposite ends of
* the range, so each read shows which input IOUT follows. The sensors are grounded late in test
* mode, as an unpowered sensor would be, and after the exit frame only the selected one is high.
VDD vdd 0 {vdd}
VSENSE sense 0 PWL(0 0.92 230u 0.92 231u 0.82 340u 0.82 341u 0 395u 0 396u 0.92
+ 690u 0.92 691u 0.82 800u 0.82 801u 0 855u 0 856u 0.82)
RSENSE sense vin 1k
VSENSE2 sense2 0 PWL(0 0.92 230u 0.92 231u 0.82 340u 0.82 341u 0 395u 0 396u 0.82
+ 460u 0.82 461u 0.92 690u 0.92 691u 0.82 800u 0.82 801u 0 855u 0 856u 0.92)
RSENSE2 sense2 vin2 1k
VFORCES forcesrc 0 PWL(0 0.82 60u 0.82 61u 0.83 230u 0.83 231u 0.91 290u 0.91 291u 0.92 395u 0.92 396u 0.82
+ 520u 0.82 521u 0.83 690u 0.83 691u 0.91 750u 0.91 751u 0.92 855u 0.92 856u 0.82)
RFORCES forcesrc vforce 1k

* CHANNEL SELECT
* CH rises at 460 us, in normal mode, after the first pass has left test mode.
VCH chsrc 0 PWL(0 0 460u 0 460.002u {vdd})
RCH chsrc ch 50

* TESTER AT 1 MHZ
* Inputs change on the falling test_clk edge. The clock is four bursts in series, one for each
* frame, which keeps the run free of edges between frames. Each key frame sends
* 1_0101_0101_0101_0101 on the 17 rising edges after its first, as nine data pulses, and is
* decided on the 19th edge (at 79 and 539 us). Each exit frame is three edges with test_data
* low, decided at 394 and 854 us.
VRST rst_source 0 PWL(0 0 0.5u 0 0.502u {vdd})
VCLKKEY1 clk_a 0 PULSE(0 {vdd} 61u 2n 2n 0.498u 1u 19)
VCLKEXIT1 clk_b clk_a PULSE(0 {vdd} 390u 2n 2n 0.498u 1u 5)
VCLKKEY2 clk_c clk_b PULSE(0 {vdd} 521u 2n 2n 0.498u 1u 19)
VCLKEXIT2 clk_source clk_c PULSE(0 {vdd} 850u 2n 2n 0.498u 1u 5)
VEN en_source 0 PWL(0 0 61.5u 0 61.502u {vdd} 78.5u {vdd} 78.502u 0
+ 390.5u 0 390.502u {vdd} 393.5u {vdd} 393.502u 0
+ 521.5u 0 521.502u {vdd} 538.5u {vdd} 538.502u 0
+ 850.5u 0 850.502u {vdd} 853.5u {vdd} 853.502u 0)
VDATAKEY1 data_a 0 PULSE(0 {vdd} 61.5u 2n 2n 0.998u 2u 9)
VDATAKEY2 data_source data_a PULSE(0 {vdd} 521.5u 2n 2n 0.998u 2u 9)
RRST rst_source rst_n 50
RCLK clk_source test_clk 50
REN en_source test_en 50
RDATA data_source test_data 50

* TEST ACCESS LOGIC
AIN [rst_n test_clk test_en test_data] [rst_d clk_d en_d data_d] tap_in
.model tap_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
ATAP [rst_d clk_d en_d data_d] [mode_d sel1_d sel0_d] tap_logic
.model tap_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/tap/orcvi_tap.vvp"] delay=10p
AOUT [mode_d sel1_d sel0_d] [mode_source sel1_source sel0_source] tap_out
.model tap_out dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n
RMODE mode_source tm 50
RSEL1 sel1_source s1 50
RSEL0 sel0_source s0 50

XDUT vdd 0 vin vin2 ch vref810 vforce iout atest t5 t4 t3 t2 t1 t0 tm s1 s0 orcvi

.control
set num_threads=1
tran 0.1u 920u 0 1u
let iout = i(VLOAD)
let supply = v(vdd)
let high = supply[0] / 2

* CH LOW
* The 830 mV read ends 151 us after the key because the fall to 20 nA settles slowest, to
* 0.0015 nA of its final value at ss_cold.
meas tran normal_ch1 avg iout from=50u to=60u
meas tran mode_before_ch1 find v(tm) at=60u
meas tran i830_ch1 avg iout from=220u to=230u
meas tran i910_ch1 avg iout from=280u to=290u
meas tran test_ch1 avg iout from=330u to=340u
meas tran grounded_ch1 avg iout from=380u to=390u
meas tran mode_test_ch1 find v(tm) at=389u
meas tran left_ch1 avg iout from=450u to=460u
meas tran mode_after_ch1 find v(tm) at=459u

* CH HIGH
meas tran normal_ch2 avg iout from=510u to=520u
meas tran mode_before_ch2 find v(tm) at=520u
meas tran i830_ch2 avg iout from=680u to=690u
meas tran i910_ch2 avg iout from=740u to=750u
meas tran test_ch2 avg iout from=790u to=800u
meas tran grounded_ch2 avg iout from=840u to=850u
meas tran mode_test_ch2 find v(tm) at=849u
meas tran left_ch2 avg iout from=910u to=920u
meas tran mode_after_ch2 find v(tm) at=919u

* ENTRY AND EXIT
* At each level IOUT must follow VFORCE from its low to its high end while the sensors do the
* opposite, and after the exit frame it must follow the selected sensor at 920 mV while the
* other sensor and VFORCE sit at 820 mV.
let entered_ch1 = (mode_before_ch1 lt high) and (mode_test_ch1 gt high) and (mode_after_ch1 lt high) and (i830_ch1 lt 35n) and (i910_ch1 gt 85n) and (left_ch1 gt 85n)
let entered_ch2 = (mode_before_ch2 lt high) and (mode_test_ch2 gt high) and (mode_after_ch2 lt high) and (i830_ch2 lt 35n) and (i910_ch2 gt 85n) and (left_ch2 gt 85n)
* An avg whose window lies past the end of the run reads 0 without an error, so the run must
* also have reached its end.
let run_end = time[length(time) - 1]
let entered = entered_ch1 and entered_ch2 and (run_end ge 919.99u)
let i830_ch1_na = i830_ch1 * 1e9
let i910_ch1_na = i910_ch1 * 1e9
let i830_ch2_na = i830_ch2 * 1e9
let i910_ch2_na = i910_ch2 * 1e9
print entered_ch1 entered_ch2 entered
print i830_ch1_na i910_ch1_na i830_ch2_na i910_ch2_na

* DIFFERENCES
* They mean nothing unless both levels entered and left test mode, so they are printed only then.
if entered
  let delta_ch1_na = (test_ch1 - normal_ch1) * 1e9
  let delta_ch2_na = (test_ch2 - normal_ch2) * 1e9
  let vin_grounded_ch1_na = (grounded_ch1 - test_ch1) * 1e9
  let vin_grounded_ch2_na = (grounded_ch2 - test_ch2) * 1e9
  print delta_ch1_na delta_ch2_na vin_grounded_ch1_na vin_grounded_ch2_na

  * Larger magnitude, sign kept
  let delta_na = delta_ch1_na
  if abs(delta_ch2_na) gt abs(delta_ch1_na)
    let delta_na = delta_ch2_na
  end
  let vin_grounded_shift_na = vin_grounded_ch1_na
  if abs(vin_grounded_ch2_na) gt abs(vin_grounded_ch1_na)
    let vin_grounded_shift_na = vin_grounded_ch2_na
  end
  print delta_na vin_grounded_shift_na
else
  echo no difference is printed because test mode was not entered and left at both CH levels
end
.endc
.end
