# orcvi datasheet

orcvi is a voltage-to-current converter hard macro in SKY130 on the 1.8 V devices. It turns a
body-temperature sensor's 820 to 920 mV into 10 to 110 nA at 1 uA/V for a PPG current front end,

    IOUT = 1 uA/V x (VIN - VREF810),    VREF810 = 810 mV,

so the 10 nA pedestal keeps the output off zero at an untrimmed negative offset. A second
sensor on VIN2 is converted in turn with the first, chosen by the static pin CH, with the same
transfer. It runs on one supply of 1.62 to 1.98 V from 0 to 70 C. The gain is trimmed once on the tester through a 6-bit
code, and a serial key opens a test mode in which the tester forces the input and reads internal
nodes.

## Block diagram

```
 VIN ----[R2a/R4a]--+                          VREF810 --[R1]--+
 VIN2 ---[R2c/R4c]--+  CH, test mode                           |
 VFORCE -[R2b/R4b]--+--mux--(+)OTA1--SF--+-- VSUB --(-)OTA2    |
                            (-)----------+--[R3]---------------+
                                           node A --(+)OTA2--> pass and IOUT devices --> IOUT
                    VREFI (refbuf, 7/8 of VREF810) <-- pseudo-resistor <-- node A <-- pass device
                    servo: replica string, Vx, ICTRL <-- trim DAC <-- PTAT-shaped bias
 ATEST <-mux- VSUB, VREFI, bias monitor      TRIM[5:0], rst_n/test_clk/test_en/test_data -> orcvi_tap
```

A unity-gain difference amplifier subtracts VREF810 above an internal level VREFI (709 mV), so
VSUB = VIN - VREF810 + VREFI. OTA2 forces VSUB onto node A through a PMOS pass device, across a
pseudo-resistor of 1 MOhm made of three cells of nfet_01v8_lvt in deep n-well. A servo holds a
replica string at Vx while it carries ICTRL, so R = Vx/ICTRL, and the trim DAC sets
ICTRL = Iu (64 + code). Each string node has its own gate drive, a flipped voltage follower
compensated by a MOS capacitor on its drain. A wide-swing cascode mirror copies the pass current
to IOUT, 1:1.

VIN, VIN2 and VFORCE each have their own R2/R4 divider to VREFI, and the mux passes one divider
node to OTA1's gate, where no current flows. CH low selects VIN and CH high VIN2. In test mode
the VFORCE gate is on and both sensor gates are off, whatever CH says. Each gate's enable waits
until the other two gates are off, so two dividers are never joined. Everything behind the
input choice is shared, so the channels differ only by their dividers' ratio error, and one
trim made through VFORCE serves both.

Every leaf is drawn, 78,647 um2 in all: the pseudo-resistor in 27,773 um2, the dividers in
19,890, the bias in 10,354, the trim DAC in 5,929, the reference buffer in 5,455, OTA1 in 4,036,
OTA2 in 3,601, the mirror in 650, the mux in 572 and the follower in 387. The pseudo-resistor
stays about nine times the area of a plain 1 MOhm res_high_po (about 3,000 um2): its replica
string and servo are what make its value Vx/ICTRL exactly, so that the tester's trim law holds,
and what hold it within 0.5% over 0 to 70 C. The macro with its routes, ring and pins is not
assembled yet.

## Pins

| Pin | Direction | Range | Notes |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | one supply |
| VIN | analog in | 0.82 to 0.92 V | sensor output, draws at most 0.18 uA |
| VREF810 | analog in | 0.810 V | must source up to 0.31 uA |
| VFORCE | analog in | 0.82 to 0.92 V in test mode | may be grounded in the product |
| VIN2 | analog in | 0.82 to 0.92 V | second sensor, draws at most 0.18 uA, may be grounded while channel 1 converts |
| CH | digital in | 1.8 V CMOS, static between readings | 0 converts VIN, 1 converts VIN2 |
| IOUT | current out | 10 to 110 nA | into a node 0.3 to 0.6 V below VDD |
| ATEST | analog out | selected node | for the tester's meter |
| TRIM5 to TRIM0 | digital in | static | trim code, from the chip's fuses or registers |
| rst_n, test_clk, test_en, test_data | digital in | 1.8 V CMOS | test access (orcvi_tap) |
| test_mode, atest_sel[1:0] | digital out of orcvi_tap | 1.8 V CMOS | drive the macro's mux |

## Operating conditions

| Condition | Min | Typ | Max |
|---|---|---|---|
| VDD | 1.62 V | 1.80 V | 1.98 V |
| Temperature | 0 C | 27 C | 70 C |
| VIN, VIN2 | 0.82 V | | 0.92 V |
| VREF810 | | 0.810 V | |
| IOUT node | VDD - 0.6 V | VDD - 0.45 V | VDD - 0.3 V |
| test_clk | | 1 MHz | 10 MHz (timing closed at 100 ns) |

## Integration requirements

- rst_n must be held low by the chip's power-on reset until VDD is up. orcvi_tap has no reset of
  its own, so without it test_mode can start set and route the VFORCE divider into OTA1.
- VREF810 must source up to 0.31 uA (ff_hot, VIN at 820 mV) with the 810 mV held. Its error
  enters the output at 1 nA/mV.
- VFORCE may be left grounded in the product. Its divider then draws up to 0.62 uA out of the
  pin, which the reference buffer supplies, and the output moves by less than 0.001 nA.
- CH must be static while the front end reads. After a CH change the output is within 0.5 nA
  of its final value in 97 us at worst (ss_cold), so the front end should wait 200 us.
- The unselected sensor may be grounded or unpowered. Its divider then draws up to 0.62 uA out
  of VREFI, and with VFORCE grounded as well the output moves by less than 0.001 nA.
- The front end must hold IOUT's node between VDD - 0.6 V and VDD - 0.3 V.
- The supply's ripple must stay under 14 mV at 1 kHz, 1.96 mV at 10 kHz and 1.36 mV at
  100 kHz to keep the output within 0.1 nA (worst of the three corners, from the rejection
  below). The macro holds no regulator, and every figure assumes IOUT's node moves with VDD.
- A 50 mV supply step with 1 us edges moves the output by about 3.3 nA, and it is back within
  0.1 nA after 53 us at worst (ss_cold).
- The trim code must be static while the macro is in use. A change settles like a start-up.
- The pin currents above are the transfer bench's vref810_ua, vin_ua, vin2_ua and
  vforce_grounded_ua of the sign-off run named under Electrical characteristics, worst of the
  three corners.
- VIN, VIN2, VREF810 and VFORCE were simulated through 1 kOhm of source impedance, VFORCE and
  ATEST with 100 pF more, and the logic pins (CH among them) through 50 Ohm with 2 ns edges.

## Electrical characteristics

Figures are from `signoff run signoff/orcvi.toml` in `.ci/run` on a clean clone of commit 4af6805
on 2026-12-26, except where the row names another run. Every leaf ran from its extracted layout
(capacitance only), with the pseudo-resistor's island junctions and the wire-load estimates of
the routes between the V-to-I core's leaves, which stand until the macro is assembled. Every
row of that run was met. Its one planted fault that was not caught, the VIN2 decode fault that
patched the mux's schematic alone, now patches and rebuilds its layout too, and test-mode entry
misses under it at every corner (design notes, Drawing the subtractor's leaves). The corners are tt
(1.80 V, 27 C), ss_cold (ss, 1.62 V, 0 C, high resistors and capacitors) and ff_hot (ff, 1.98 V,
70 C, low resistors and capacitors). "After trim" means the tester's trim at 27 C and 1.80 V,
then the figure at the row's temperature and supply. A row that names no channel is channel 1's
(VIN, CH low); the trim is made through VFORCE and serves both channels.

| Parameter | Limit | Typical (tt) | Worst | Worst at |
|---|---|---|---|---|
| Output at 870 mV, code 32, before trim | 54 to 66 nA | 59.59 nA | 59.59 nA | tt |
| Output at 870 mV after trim | 54 to 66 nA | 60.20 nA | 60.20 nA | tt |
| Full-scale gain error after trim, 0 to 70 C and supply | 5% (2% stretch) | | 0.42% | tt, 0 C, 1.80 V |
| Gain error after trim, every one of 10 mismatch samples | 5% | | 1.36% | ff_hot |
| Gain change from 1.62 to 1.98 V after trim, 27 C | 0.5% | 0.08% | 0.14% | ff_hot |
| Nonlinearity against the best-fit line, 820 to 920 mV | 1 nA | 0.03 nA | 0.12 nA | ss_cold |
| Output change for a node from VDD - 0.6 to VDD - 0.3 V | 1 nA | 0.03 nA | 0.11 nA | ff_hot |
| Trim codes left at either end | 4 | 30 | 18 | ss_cold |
| Trim codes left, every one of 10 mismatch samples | 4 | | 10 | ss_cold |
| Largest resistance step between neighbouring codes (extracted) | 3% | 1.56% | 1.56% | ff_hot |
| Largest DAC step, every one of 20 mismatch samples (extracted) | 3% | | 1.81% | ss_cold |
| DAC monotonic, every one of 20 mismatch samples (extracted) | every sample | | every sample | tt and ss_cold |
| Input-referred offset before trim, sigma of 50 samples | 3 mV | 1.81 mV | | tt |
| Supply current | 30 uA | 11.8 uA | | tt |
| Phase margin, subtractor loop, either channel | 55 deg | 75.0 deg | 67.4 deg | ff_hot |
| Phase margin, V-to-I loop | 55 deg | | 65.3 deg | ss_cold |
| Phase margin, reference buffer loop | 55 deg | | 59.4 deg | ff_hot |
| Phase margin, pseudo-resistor servo loop, code 32 | 55 deg | | 63.7 deg | ss_cold |
| Phase margin, CTAT follower loop of the bias | 55 deg | | 73.7 deg | ff_hot |
| Phase margin, worst pseudo-resistor gate drive | 55 deg | | 70.6 deg | ss_cold |
| Peak loop gain, bias core / start-up / core cascode | -6 dB | | -9.0 / -85.8 / -30.3 dB | ss_cold, ff_hot, ss_cold |
| IOUT ripple 5 us after seven 2 nA, 20 ns kicks | 0.05 nA | 0.0020 nA | 0.0020 nA | ff_hot |
| Every kicked node rose by 1 uV to 10 mV | 1 | | 1 | every corner |
| Settling after a 10 us or 1 ms supply ramp | 1000 us | | 522 us | ss_cold, 10 us ramp |
| Settling from a zero-current bias state | 1000 us | 332 us | 484 us | ss_cold |
| Test mode against normal mode, same input, CH low and high | 0.5 nA | -0.0001 nA | -0.0002 nA | ss_cold |
| Same at 920 mV, mean ± 3 sigma of 20 mismatch samples, CH low and high | 0.5 nA | -0.36 to 0.40 nA | | tt |
| Test mode entered, trimmed through VFORCE and left, CH low and high | every corner | entered | entered | every corner |
| Output change with VFORCE grounded, normal mode | 0.5 nA | -0.0001 nA | -0.0004 nA | ss_cold |
| Output change with both sensors grounded, test mode | 0.5 nA | -0.0013 nA | -0.0025 nA | ss_cold |
| Channel 2 output at 870 mV, code 32, before trim | 54 to 66 nA | 59.59 nA | 59.59 nA | tt |
| Channel 2 output at 870 mV after trim | 54 to 66 nA | 60.20 nA | 60.20 nA | tt |
| Channel 2 full-scale gain error after trim, 0 to 70 C and supply | 5% | | 0.42% | tt, 0 C, 1.80 V |
| Channel 2 nonlinearity, 820 to 920 mV | 1 nA | 0.03 nA | 0.12 nA | ss_cold |
| Channel 2 output change for a node from VDD - 0.6 to VDD - 0.3 V | 1 nA | 0.03 nA | 0.11 nA | ff_hot |
| Channel 2 offset before trim, sigma of 50 samples | 3 mV | 1.81 mV | | tt |
| Channel 2 less channel 1 at 920 mV, mean ± 3 sigma of 20 mismatch samples | ± 0.5 nA | -0.24 to 0.25 nA | | tt |
| Output change while the unselected input sweeps 820 to 920 mV, CH low and high | 0.05 nA | 0.00001 nA | 0.00006 nA | ss_cold |
| Settling within 0.5 nA after a CH edge, VIN at 820 and VIN2 at 920 mV | 200 us | 85 us | 97 us | ss_cold |
| Time the VIN and VIN2 gates are both on across the CH edges | 0 ns | 0 ns | 0 ns | every corner |
| Channel 1 change at 870 mV with VIN2 and VFORCE grounded | ± 0.5 nA | -0.0002 nA | -0.0007 nA | ss_cold |
| Channel 2 change at 870 mV with VIN and VFORCE grounded | ± 0.5 nA | -0.0002 nA | -0.0007 nA | ss_cold |
| Model against transistors at 870 mV, code 32 | 1.5 nA | 0.0007 nA | 0.041 nA | ff_hot |
| Model against transistors at 870 mV, channel 2 | 1.5 nA | 0.0007 nA | 0.041 nA | ff_hot |
| Model against transistors at 870 mV, codes 0 and 63 and the trimmed code | 1.5 nA | 0.13 nA | 0.16 nA | ss_cold |
| Model against transistors, 820 to 920 mV, 0 to 70 C, supply, codes 0, 32, 33 (trimmed) and 63 | 1.5 nA | | 0.34 nA | tt, code 0, 0 C, 1.80 V |
| Trim yield of 1,000 model dies, 5% after trim | | 100% | 100% | every corner |
| Output noise over 0.1 to 10 Hz, 870 mV, code 32 | 100 pA rms | 20.3 pA | 21.7 pA | ff_hot (19.2 pA at ss_cold) |
| Input-referred noise density at 1 Hz | | 9.4 uV/rtHz | 10.0 uV/rtHz | ss_cold (8.7 at ff_hot) |
| V-to-I stage alone, nonlinearity at 0, 27 and 70 C (extracted, signoff/orcvi_vi.toml) | 1 nA | 0.03 nA | 0.14 nA | ss_cold, 0 C |
| Bias alone, start from a zero-current core (extracted, signoff/orcvi_bias.toml) | 1000 us | 24.1 us | 34.0 us | ss_cold |
| Trim DAC alone on its bias, largest step (extracted, signoff/orcvi_trimdac.toml) | 3% | 1.56% | 1.56% | ff_hot |
| Reference buffer alone, loop margin with its loads (extracted, signoff/orcvi_refbuf.toml) | 55 deg | 70.2 deg | 64.9 deg | ff_hot |
| Subtractor alone, loop margin with its loads (extracted, signoff/orcvi_sub.toml) | 55 deg | 75.6 deg | 68.0 deg | ff_hot |
| Output change per volt of supply ripple at 1 kHz, 870 mV, code 32 | 10 nA/V | 6.1 nA/V | 7.1 nA/V | ss_cold |
| Same at 10 kHz | | 47.3 nA/V | 51.1 nA/V | ss_cold |
| Same at 100 kHz | | 66.8 nA/V | 73.5 nA/V | ff_hot |
| Largest over 1 Hz to 10 MHz, at 10 MHz | | 1.78 uA/V | 1.78 uA/V | tt |
| Supply ripple that keeps the output within 0.1 nA, at 1 / 10 / 100 kHz | | 16.3 / 2.12 / 1.50 mV | 14.0 / 1.96 / 1.36 mV | ss_cold, ss_cold, ff_hot |
| Time to within 0.1 nA after a 50 mV supply step, 1 us edges | | 46.7 us | 52.6 us | ss_cold |

At low trim codes the servo's margin is under 55 deg: it fails at code 0 at tt, ss_cold and
ff_hot, at code 4 at tt and ss_cold, and at code 8 at ss_cold.

The first three model rows are the model bench of the same run. The fourth comes from the model
coverage record (`make model-coverage`, model parameters from tt, run before the second channel
was added and not rerun since) and the fifth from the trim yield record (`make trim-yield`, on
the model parameters and the mismatch spread of the run of commit f4e33c4, before the bias, DAC
and reference buffer were drawn), both in doc/records/. The noise rows are the noise bench of the
same run. The five rows of a block alone are the drawn leaves' own configurations, each run by
the same `.ci/run` (`signoff run CONFIG`). The supply-rejection rows are the psrr bench of the
same run, with IOUT's node held 0.45 V under VDD so that it moves with the ripple. Above
1 MHz the output follows the ripple through IOUT's node capacitance into the bench's 10 kOhm
load, so the 10 MHz figure depends on the front end's input impedance. The untrimmed output at ss_cold and ff_hot (53.1 and 68.5 nA at
code 32, from the model bench's transistor run) lies outside 54 to 66 nA before trim, which is
what the trim is for; the tester's trim gives codes 45 and 20 there, and 33 at tt. The test-access logic closes timing with 68.05
and 0.92 ns of setup and hold slack at the slow corner and 69.34 and 0.28 ns at the fast corner,
with a 5% derate and no routing violation.

## Curves

Transfer of both channels after the one trim through VFORCE at the three corners, from the trim
bench's data (`python3 tools/plot_transfer.py RUN` on the run folder of the same sign-off). On
nominal devices the two channels' curves lie on each other:

![Transfer after trim](transfer.png)

Gain error after the 27 C trim against temperature and supply (`python3 tools/plot_gain_error.py RUN` on the
run folder of the same sign-off):

![Gain error after trim](gain_error.png)

Resistance steps over the 64 trim codes, from the trim DAC bench (`python3
tools/plot_trim_steps.py RUN` on the run folder of the same sign-off):

![Trim steps](trim_steps.png)

Output noise density and the input-referred density at 870 mV and code 32 at tt, from the noise
bench's data (`python3 tools/plot_noise.py RUN` on the run folder of the same sign-off):

![Noise at tt](noise.png)

Output change per volt of supply ripple from 1 Hz to 10 MHz, and the output through a 50 mV
supply step with 1 us edges, at 870 mV and code 32 at tt, from the psrr bench's data (`python3
tools/plot_psrr.py RUN` on the run folder of the same sign-off):

![Supply rejection at tt](psrr.png)

The ten drawn leaves (OTA2, pseudo-resistor, mirror, bias, trim DAC, reference buffer,
follower, OTA1, mux and dividers, left to right), rendered from `make layout` by
`layout/render.py`:

![Drawn leaves](orcvi_leaves.png)

## Test access

orcvi_tap decodes frames. A frame is test_en high. Each rising test_clk edge inside it shifts
test_data in, MSB first. The block decides on the first rising edge with test_en low. A frame is
refused, in either mode, unless test_data is low at the last edge before it and at the deciding
edge. A refused frame counts as "any other frame" below.

| Mode | Frame | Effect |
|---|---|---|
| normal | exactly 17 edges equal to the key 1_0101_0101_0101_0101 | enters test mode, ATEST on no node |
| normal | any other frame | nothing |
| test | exactly 2 edges, bits S1 S0 | atest_sel = S1 S0 |
| test | the key again | stays in test mode, ATEST on no node |
| test | any other frame | leaves test mode |
| any | rst_n low | normal mode, ATEST on no node |

| atest_sel | ATEST |
|---|---|
| 0 | no node |
| 1 | VSUB |
| 2 | VREFI |
| 3 | bias monitor (diagnosis only, never read during a trim) |

In test mode the VFORCE divider drives OTA1 in place of the VIN divider. VSUB and VREFI are
loop-driven, so the tester's meter on ATEST moves no output.

## Tester procedure

1. Power up with rst_n low, raise VDD to 1.80 V at 27 C, then release rst_n. Set TRIM to 32
   (100000) and hold IOUT's node at VDD - 0.45 V.
2. Shift in the key frame at 1 MHz, inputs changing on the falling test_clk edge: test_data low
   for at least one edge with test_en low, then test_en high for 17 rising edges with test_data
   1, 0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0, 1, then test_en low with test_data low for the
   deciding edge. Levels are 0 and VDD.
3. Check entry: with VIN and VIN2 at either end of their range, force VFORCE to the other end
   and see IOUT follow VFORCE. CH may be at either level, since test mode turns both sensor
   gates off.
4. Optionally send a select frame (2 edges, 01 for VSUB or 10 for VREFI) and read ATEST. VSUB less
   VREFI should be VFORCE less 810 mV within a few mV. Send 00 to release ATEST.
5. Force VFORCE to 830 mV and then 910 mV, and read IOUT at each after it settles (allow 1 ms).
6. Compute the code: `python3 -m tester.trim 0.830 I1 0.910 I2`, with the currents in amperes.
   It prints `code = N` and refuses readings that are not two numeric pairs, equal voltages, a
   gain that is not positive, or a code outside 0 to 63. It picks the code whose gain,
   G(code) = G(32) (64 + code)/96, is nearest 1 uA/V.
7. Write the code to TRIM (fuses or register), force 830 and 910 mV again, and read IOUT.
8. Leave test mode with any frame other than the key and a select frame (for example a single
   edge), or with rst_n.
9. Where the tester drives VIN and VIN2, read each channel in normal mode: with CH low, VIN at
   830 and 910 mV and VIN2 at the other end of the range, then the same with CH high on VIN2.
   Allow 200 us after each CH change.

One trim serves both channels. Channel 2's divider is not in the trim path, so its gain after
trim differs from channel 1's by the ratio error of the two dividers, which the channel match
row of the characteristics bounds. A tester that cannot drive VIN2 (the pin bonded to its sensor
alone) skips step 9 for channel 2, which is then held by that row and not screened.

Screening limits, each a reason to reject the die:

| Step | Limit |
|---|---|
| 3 | IOUT follows VFORCE (test mode entered) |
| 6 | tester.trim returns a code, and the code is 4 to 59 (4 codes left at either end) |
| 7 | gain (I2 - I1)/80 mV within 1 uA/V ± 2% |
| 7 | IOUT at 870 mV, interpolated from the two reads, within 54 to 66 nA |
| 9 | each channel's gain within 1 uA/V ± 2%, and the two channels' reads at 910 mV within 0.5 nA of each other |

The ± 2% screen leaves the rest of the 5% for temperature, supply and the string's drift after
trim, whose simulated worst case is 1.08% over the mismatch samples.

## What was not run

- Noise was run as a .noise analysis at 870 mV and code 32 only. ngspice's devices are silent in
  transient, so no transient bench carries noise.
- The macro is not assembled yet. Every leaf ran from its extraction, but the routes between
  the leaves are not drawn: the V-to-I core keeps three wire-load estimates for its routes, and
  the other routes carry none. The supply shares assume every block's VDD is one node, and OTA2
  and the mirror move the output by about 320 nA/V each when either alone sees the ripple
  (design notes, Supply rejection).
- Supply rejection was run at 870 mV and code 32 only, from VDD alone (the inputs, VREF810 and
  the logic pins clean), with one 50 mV step.
- The subtractor's own configuration takes VREFI and its bias from the schematics of the
  reference buffer and the bias, which it does not list.
- The bias misses its area goal (10,354 um2 against 10,000, four drawn attempts, design notes,
  Area of the bias); the row stands in signoff/pending, so signoff/orcvi_bias.toml ends SIGNOFF
  OPEN and its release run fails on that goal alone.
- The p-well to deep n-well junctions of the pseudo-resistor's islands are not in its extracted
  netlist, because Magic's extraction holds none and LVS refuses an undrawn one. They are the
  kit's junction on the islands' pins in orcvi_vi, sized from the drawn p-wells, so every run
  carries them.
- Mismatch ran at the corners that each row names (offset at tt, string tracking at tt and
  ss_cold, trim at ss_cold and ff_hot), with fixed seeds, not at every corner.
- The crossings of the ranges (fast and hot at low supply, slow and cold at high supply, passives
  against transistors, sf and fs) ran once outside CI on nominal devices (Crossings of the
  ranges).
- Antennas, the voltage across each device and electromigration are not checked.
- The trim yield over model dies (`make trim-yield`) draws offset and string spread only, on
  channel 1. The model coverage and every-trim-code records were made before the second channel
  was added and were not rerun.
- Channel 2's mismatch ran at tt only (its offset and the channel match); its trimmed gain error
  was not sampled, because it differs from channel 1's by the channel match alone.
- orcvi_tap was run as RTL (Verilator bench, Icarus reset test) and taken through the stock
  OpenROAD flow to routing, timed at ss_100C_1v60 and ff_n40C_1v95, which lie outside the
  macro's own supply and temperature range. The flow stops after routing: no GDS of the logic,
  no LVS (the flow's own fails as installed) and no antenna check. The transistor benches run the
  logic through ngspice's co-simulation of the Icarus build.
