# orcvi

orcvi is a voltage-to-current converter hard macro in SKY130 on the 1.8 V devices. It reads a
body-temperature sensor at 820 to 920 mV and sources 10 to 110 nA at 1 uA/V into a PPG current
front end, so that Iout = 1 uA/V x (Vin - 810 mV). It runs on one supply of 1.62 to 1.98 V from
0 to 70 C, and a test mode lets the production tester trim the gain of every die.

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

A unity-gain difference amplifier (OTA1 with a source follower and res_high_po feedback)
subtracts the 810 mV reference above an internal level VREFI. OTA2 forces the result onto node A
through a PMOS pass device, across a current-controlled pseudo-resistor of 1 MOhm made of three
cells of nfet_01v8_lvt, each with its own compensated gate-average drive. A servo holds a
replica string at Vx = IVX x Rx while it carries ICTRL, so R = Vx/ICTRL, and the 6-bit trim DAC
sets ICTRL = 1 nA x (64 + code) at tt. A wide-swing cascode mirror copies the pass current to
IOUT.

A second sensor on VIN2 is converted in turn with the first. The static pin CH picks the
channel, and everything behind the input choice is shared: each input has its own R2/R4
divider, and the mux passes one divider node to OTA1's gate. The mux's gate enables are
break-before-make, and in test mode only the VFORCE gate is on, whatever CH says. One trim made
through VFORCE serves both channels, which differ by their dividers' ratio error alone.

## Results

Figures from `.ci/run` on a clean clone of commit 4af6805 on 2026-12-26 (26 minutes on 8 cores,
with an empty HOME). Its run of signoff/orcvi.toml met every one of the 64 rows and caught 3 of
its 4 planted faults, so it ended SIGNOFF FAIL and `.ci/run` failed. The VIN2 decode fault still
patched the mux's schematic alone, which the chain no longer simulates now that the mux is
drawn. The fault now patches the mux's layout too and rebuilds it, and its own run in
`signoff run signoff/orcvi.toml --only faults` missed test-mode entry at tt, ss_cold and ff_hot
(that run was stopped before its clean pass ended). The commits since change only the fault and
the documents, and `.ci/run` on a clean clone of commit c1131e3 gave the same table line for
line. Every leaf ran from its extracted
layout (capacitance only), with the pseudo-resistor's island junctions and the wire-load
estimates of the routes between the V-to-I core's leaves, which stand until the macro is
assembled. Corners are tt (1.80 V, 27 C), ss_cold (1.62 V, 0 C) and ff_hot (1.98 V, 70 C), with
the temperature and supply points that each row names. Channel 1 is VIN (CH low) and channel 2
VIN2 (CH high); a row that names no channel is channel 1's.

| Figure | Limit | Result (extracted) | Worst at |
|---|---|---|---|
| Output at 870 mV, code 32, before trim | 54 to 66 nA | 59.59 nA | tt |
| Output at 870 mV after trim at 27 C | 54 to 66 nA | 60.00 to 60.20 nA | tt |
| Full-scale gain error after trim, 0 to 70 C and supply | at most 5% | 0.42% | tt, 0 C, 1.80 V |
| Gain error after trim (stretch) | at most 2% | 0.42% | tt, 0 C, 1.80 V |
| Nonlinearity over 820 to 920 mV | at most 1 nA | 0.12 nA | ss_cold |
| Output change for a load 0.3 to 0.6 V below VDD | at most 1 nA | 0.11 nA | ff_hot |
| Trim codes left at either end | at least 4 | 18 | ss_cold |
| Largest resistance step between codes | at most 3% | 1.56% | ff_hot |
| Largest step, every one of 20 mismatch samples | at most 3% | 1.81% | ss_cold |
| DAC monotonic, every one of 20 mismatch samples | every sample | every sample | tt and ss_cold |
| Input-referred offset before trim, sigma of 50 samples | at most 3 mV | 1.81 mV | tt |
| Supply current | at most 30 uA | 11.8 uA | tt |
| Phase margin, subtractor (both channels) / V-to-I / reference / servo | at least 55 deg | 67.4 / 65.3 / 59.4 / 63.7 (code 32) deg | ff_hot, ss_cold, ff_hot, ss_cold |
| Phase margin of the CTAT follower loop in the bias core | at least 55 deg | 73.7 deg | ff_hot |
| Phase margin of the worst pseudo-resistor gate drive | at least 55 deg | 70.6 deg | ss_cold |
| Peak loop gain of the bias core / start-up / core cascode | at most -6 dB | -9.0 / -85.8 / -30.3 dB | ss_cold, ff_hot, ss_cold |
| Every kicked node rose by 1 uV to 10 mV | 1 | 1 | every corner |
| IOUT ripple 5 us after seven 2 nA, 20 ns kicks | at most 0.05 nA | 0.0020 nA | ff_hot |
| Swing of the worst gate drive after the kicks | at most 1 mV | 0.0007 mV | ss_cold |
| Settling after a 10 us or 1 ms supply ramp | at most 1000 us | 522 us | ss_cold, 10 us ramp |
| Settling from the zero-current bias state | at most 1000 us | 484 us | ss_cold |
| Pseudo-resistor string nonlinearity at 0, 27 and 70 C | at most 0.5 nA | 0.17 nA | ss_cold, 0 C |
| Pseudo-resistor drift against 27 C at code 32 | at most 0.5% | 0.43% | ss_cold, 0 C |
| Main string against replica, sigma of 20 samples | at most 2% | 1.78% | ss_cold |
| Trim codes left, every one of 10 samples | at least 4 | 10 | ss_cold |
| Gain error after trim, every one of 10 samples | at most 5% | 1.36% | ff_hot |
| Gain change from 1.62 to 1.98 V after the 1.80 V trim, 27 C | at most 0.5% | 0.14% | ff_hot |
| Output change with VFORCE grounded, normal mode | at most 0.5 nA | -0.0004 nA | ss_cold |
| Test mode against normal mode, worst of CH low and high | at most 0.5 nA | -0.0002 nA | ss_cold |
| Same at 920 mV, mean ± 3 sigma of 20 mismatch samples | at most 0.5 nA | -0.36 to 0.40 nA | tt |
| Test mode entered by the key, trimmed through VFORCE and left, at CH low and high | 1 | 1 | every corner |
| Output change with both sensors grounded, test mode | at most 0.5 nA | -0.0025 nA | ss_cold |
| Channel 2 output at 870 mV, code 32, before trim | 54 to 66 nA | 59.59 nA | tt |
| Channel 2 output at 870 mV after the trim through VFORCE | 54 to 66 nA | 60.00 to 60.20 nA | tt |
| Channel 2 gain error after trim, 0 to 70 C and supply | at most 5% | 0.42% | tt, 0 C, 1.80 V |
| Channel 2 nonlinearity over 820 to 920 mV | at most 1 nA | 0.12 nA | ss_cold |
| Channel 2 output change for a load 0.3 to 0.6 V below VDD | at most 1 nA | 0.11 nA | ff_hot |
| Channel 2 offset before trim, sigma of 50 samples | at most 3 mV | 1.81 mV | tt |
| Channel 2 less channel 1 at 920 mV, mean ± 3 sigma of 20 samples | within ± 0.5 nA | -0.24 to 0.25 nA | tt |
| Output change while the unselected input sweeps 820 to 920 mV, CH low and high | at most 0.05 nA | 0.00006 nA | ss_cold |
| Settling within 0.5 nA after a CH edge (VIN 820, VIN2 920 mV) | at most 200 us | 97 us | ss_cold |
| Time the VIN and VIN2 gates are both on across the CH edges | 0 ns | 0 ns | every corner |
| Channel 1 change with VIN2 and VFORCE grounded | within ± 0.5 nA | -0.0007 nA | ss_cold |
| Channel 2 change with VIN and VFORCE grounded | within ± 0.5 nA | -0.0007 nA | ss_cold |
| Model against transistors at 870 mV, code 32 | at most 1.5 nA | 0.041 nA | ff_hot |
| Model against transistors at 870 mV, channel 2 | at most 1.5 nA | 0.041 nA | ff_hot |
| Model against transistors at codes 0, 63 and the trimmed code | at most 1.5 nA | 0.16 nA | ss_cold |
| Model output at 870 mV, code 32 | 54 to 66 nA | 59.59 nA | tt |
| Failed checks of the Verilator bench of orcvi_tap | 0 | 0 in 3,282 trials | |
| Output bits unknown after reset in Icarus | 0 of at least 3 | 0 of 3 | |
| Setup / hold slack of the routed orcvi_tap, slow corner, 5% derate | at least 0 ns | 68.05 / 0.92 ns | ss_100C_1v60, max RC |
| Setup / hold slack, fast corner | at least 0 ns | 69.34 / 0.28 ns | ff_n40C_1v95, min RC |
| Routing violations of orcvi_tap | 0 | 0 | |
| Derate applied by the timing | at least 5% | 5.0% | |
| Output noise over 0.1 to 10 Hz, 870 mV, code 32 | at most 100 pA rms | 21.7 pA | ff_hot |
| Output change per volt of supply ripple at 1 kHz, 870 mV, code 32 | at most 10 nA/V | 7.1 nA/V | ss_cold |

At low trim codes the servo's margin is under 55 deg: it fails at code 0 at tt, ss_cold and
ff_hot, at code 4 at tt and ss_cold, and at code 8 at ss_cold.

Rows from the pseudo-resistor string to the VIN-grounded row, the gate-drive, loop-gain and kick
rows, every channel 2 row, the channel rows, the model's code and output rows, the two DAC
mismatch rows, the noise row and the supply-rejection row are the project's own. Every
transistor-level result ran on the extracted leaves; the orcvi_tap rows come from its RTL and
its routed flow. The planted faults caught in that run: the bias's start-up opened in schematic
and layout alike by startup_zero, bits 5 and 4 of the DAC's inputs exchanged in generator and
layout alike by the model's output row, the wrapping edge counter by the logic bench, the
pseudo-resistor island out of its deep n-well by LVS, a DAC netlist of 48 base units by the
DAC's LVS, and the follower drawn without its lvt implant by LVS. The VIN2 gate's decode without
its test-mode term, now in the mux's schematic and layout alike, is caught by the test-mode entry
at CH high. Every gate drive of the pseudo-resistor oscillated before its
compensation was added, at -22.4 degrees of margin at tt, while every other row passed; the
design notes give the cause, the fix and a table of every loop of the macro with its probe. The
transfer of both channels after trim at the three corners, from the trim bench's data of that
run (`python3 tools/plot_transfer.py RUN`, where RUN is the run's folder, build/signoff/orcvi):

![Transfer after trim](doc/transfer.png)

The output noise over 0.1 to 10 Hz is 20.3, 19.2 and 21.7 pA rms at tt, ss_cold and ff_hot, and
the input-referred density at 1 Hz is 9.4, 10.0 and 8.7 uV/rtHz. It is flicker noise, led by
the bias and trim DAC's share (14.7 pA at tt) and the mirror's (8.6 pA); the design notes give
every block's share. The densities at tt (`python3 tools/plot_noise.py RUN`):

![Noise at tt](doc/noise.png)

A volt of supply ripple moves the output by 6.1, 7.1 and 5.3 nA at 1 kHz at tt, ss_cold and
ff_hot, by 51 nA at most at 10 kHz and 74 nA at 100 kHz, with IOUT's node held 0.45 V under the
rippled supply. The output stays within 0.1 nA for a ripple under 14 mV at 1 kHz, 1.96 mV at
10 kHz and 1.36 mV at 100 kHz. A 50 mV supply step with 1 us edges moves it by about 3.3 nA,
and it is back within 0.1 nA after 53 us at worst. OTA1 runs at twice its first current for
this (design notes, Supply ripple through OTA1), and the notes give each block's share. The
curve and the step at tt (`python3 tools/plot_psrr.py RUN`):

![Supply rejection at tt](doc/psrr.png)

## Drawn leaves

Every one of the ten analog leaves is drawn, each by a klayout.db script of its own in layout/,
and signed off in its own configuration in the same `.ci/run`: DRC in KLayout's deck and
Magic's rules, LVS, extraction, the area goal and the configuration's own row on its extraction
at tt, ss_cold and ff_hot. The areas are each report's.

| Cell | Area (um2) | Goal (um2) | Configuration | Own row | Result | Verdict |
|---|---|---|---|---|---|---|
| orcvi_pseudor | 27,773 | 30,000 | signoff/orcvi_vi.toml | V-to-I nonlinearity, at most 1 nA, 0 to 70 C | 0.144 nA (ss_cold, 0 C) | SIGNOFF PASS |
| orcvi_ota2 | 3,601 | 4,000 | signoff/orcvi_vi.toml | same | | |
| orcvi_mirror | 650 | - | signoff/orcvi_vi.toml | same | | |
| orcvi_rnet | 19,890 | 24,000 | signoff/orcvi_sub.toml | subtractor's loop margin, at least 55 deg | 68.0 deg (ff_hot) | SIGNOFF PASS |
| orcvi_ota1 | 4,036 | 5,000 | signoff/orcvi_sub.toml | same | | |
| orcvi_mux | 572 | 700 | signoff/orcvi_sub.toml | same | | |
| orcvi_sf | 387 | 700 | signoff/orcvi_sub.toml | same | | |
| orcvi_bias | 10,354 | 10,000, missed | signoff/orcvi_bias.toml | start from a zero-current core, at most 1000 us | 34.0 us (ss_cold) | SIGNOFF OPEN |
| orcvi_trimdac | 5,929 | 6,000 | signoff/orcvi_trimdac.toml | largest step, at most 3% | 1.56% (ff_hot) | SIGNOFF PASS |
| orcvi_refbuf | 5,455 | 8,000 | signoff/orcvi_refbuf.toml | loop margin, at least 55 deg | 64.9 deg (ff_hot) | SIGNOFF PASS |

The leaves add up to 78,647 um2. The mirror, the follower and the mux share a budget of
2,000 um2 and take 1,609. The bias misses its area goal after four drawn attempts: its two
resistors alone take about 6,420 um2 of 0.69 um poly at the minimum pitch (design notes, Area of
the bias). That goal and the assembly of the macro are the open items of the project, and both
stand in `signoff/pending`. `signoff run --release signoff/orcvi_sub.toml` passed on the same
clean clone after `.ci/run`. A release run of orcvi_bias.toml fails on its open goal alone, as a
release run fails on every open item.
The picture of the ten leaves is rendered from `make layout` by `layout/render.py`:

![Drawn leaves](doc/orcvi_leaves.png)

The datasheet (doc/datasheet.md) gives the pins, the integration requirements, the
characteristics and the tester procedure. The records of the long sweeps are in doc/records/:
every trim code at three corners, the model against the transistors over the input,
temperature, supply and trim code at tt, and the trim yield of 1,000 model dies. The trim-code
and model-coverage records were made before the second channel and were not rerun since; the
trim yield was made on the run of commit f4e33c4, before the bias, DAC and reference buffer were
drawn, and covers channel 1. Rows that are
not met yet are listed in `signoff/pending` with their reasons. The document Crossings of the
ranges gives each block's shortest bench at the crossings of supply, temperature and passives.

## Pins

| Pin | Direction | Range |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VIN | analog in | 0.82 to 0.92 V from the sensor |
| VREF810 | analog in | 0.810 V from the chip's reference |
| VFORCE | analog in | tester force, 0.82 to 0.92 V, may be grounded in the product |
| VIN2 | analog in | 0.82 to 0.92 V from a second sensor |
| CH | digital in | channel, static between readings: 0 converts VIN, 1 converts VIN2 |
| IOUT | current out | 10 to 110 nA into a node 0.3 to 0.6 V below VDD |
| ATEST | analog out | node selected in test mode |
| TRIM5 to TRIM0 | digital in | trim code, static |
| rst_n, test_clk, test_en, test_data | digital in | test access, 1.8 V CMOS (orcvi_tap) |

## Test access

A frame is test_en high, with test_data shifted in MSB first on each rising test_clk edge. The
block decides on the first rising edge with test_en low. A frame is refused, in either mode,
unless test_data is low at the last edge before it and at the deciding edge. In normal mode
exactly 17 edges equal to the key 1_0101_0101_0101_0101 enter test mode. In test mode a 2-edge
frame selects the ATEST node (0 none, 1 VSUB, 2 VREFI, 3 bias monitor), the key again keeps test
mode with ATEST off, and any other frame, a refused one included, leaves test mode. rst_n clears
the block.

## Trim procedure

In test mode the tester forces 830 and 910 mV on VFORCE at code 32 and reads IOUT with its node
at VDD - 0.45 V. `python3 -m tester.trim V1 I1 V2 I2` gives the code whose gain is nearest
1 uA/V by R = R32 x (64 + 32)/(64 + code). The tester writes the code and reads once more to
confirm.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file, hand-written; orcvi_trimdac and orcvi_pseudor are typed out by their scripts in tools/ |
| layout/ | the klayout.db script of each of the ten leaves, devices.py with the primitives they share, leaves.py, which writes their GDS and a sheet of all of them, and the script that renders the sheet |
| rtl/ | orcvi_tap, the test-access logic, and orcvi_model, the real-number model of the macro |
| benches/ | ngspice benches, the model, logic and flow benches, and the scripts that read their data |
| flow/ | the OpenROAD flow configuration, constraints and per-corner timing script of orcvi_tap |
| tester/ | the two-point gain-trim calculation |
| tests/ | the Icarus test of orcvi_tap, pytest cases, the planted faults, and the configurations run outside CI (crossings, every trim code, model coverage) |
| tools/ | netlist scripts, plots and the writers of the records |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | datasheet, design review, design notes, crossings, records of the long sweeps, pictures |

## Running

The project needs `signoff`, ngspice 45 with its XSPICE co-simulation library, Icarus Verilog 13,
Verilator 5, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, Python 3 with pytest (and
matplotlib for the plots), KLayout's Python module (`$PYTHON_EXE`), Magic and Netgen, and the
SKY130 kit under `$PDK_ROOT`. `signoff` is the project's sign-off: only a run that ends in SIGNOFF PASS
is signed off, and SIGNOFF OPEN means that every failure is on the pending list.

```
make test       # Icarus test of orcvi_tap and the pytest cases
make sim        # builds the co-simulated logic and the layout, then signoff run signoff/orcvi.toml
make layout     # writes one GDS for each drawn leaf and build/gds/orcvi_leaves.gds with all of them
make flow       # the OpenROAD flow of orcvi_tap alone, in build/flow
make crossings  # outside CI: each block's shortest bench at the crossings of the ranges
make trim-codes      # outside CI: every trim code at three corners, doc/records/trim_codes.rst
make model-coverage  # outside CI: model against transistors at tt, doc/records/model_coverage.rst
make trim-yield      # outside CI, after make sim: 1,000 model dies trimmed, doc/records/trim_yield.rst
```

`signoff run signoff/orcvi_vi.toml` signs off the drawn V-to-I core alone: DRC, LVS and
extraction of its three leaves, the V-to-I bench and the layout fault. signoff/orcvi_bias.toml,
orcvi_trimdac.toml and orcvi_refbuf.toml sign off the bias, the trim DAC and the reference buffer
each alone, on its own bench, and signoff/orcvi_sub.toml the subtractor's four leaves (OTA1, the
follower, the dividers and the mux) on the sub bench, with its layout fault. `.ci/run` runs
these five side by side, then the chain's. The GDS is
built from the scripts and is never committed.
