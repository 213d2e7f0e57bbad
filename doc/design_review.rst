Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, and again later
from the specification and the plan alone. Each row below is a failing case that held for the
plan, the fix we took, and the test or run that covers it now. A state of "open" means the
covering run exists but the figure is not met yet, and the row stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 14 30 25 25

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by, state
   * - DR1
     - blocks nonlinearity
     - One pseudo-resistor pair with its gate at the average of its terminals runs in weak
       inversion, and its current grows as a sinh over 110 mV (2 to 5 nA from the best-fit
       line at ss, 0 C).
     - A string of cells of nfet_01v8_lvt in deep n-well, each with its own gate-average drive,
       in moderate inversion, gates at most 1.40 V at ss_cold.
     - ``pseudor`` bench at 0, 27 and 70 C (row ``pseudor_nonlinearity``) and the locked
       ``nonlinearity`` row through the ``trim`` bench.
   * - DR2
     - blocks trim range and gain error
     - With R following ICTRL to an unknown power, a two-point trim read at code 32 lands 6 to
       9% off on a die far from nominal.
     - A servo holds a replica string at Vx = IVX x Rx while it carries ICTRL, so
       R = Vx/ICTRL exactly, with K0 = 64.
     - ``trimdac`` bench (``trim_step``), ``trim`` bench at each corner (``trim_range``,
       ``gain_error``) and the pytest cases of dies at both ends of the code range.
   * - DR3
     - blocks gain error
     - Trimmed at 27 C and read at 70 C, the resistor follows res_high_po (+2.4%) or mobility.
     - Only Rx's +514 ppm/K is left by the servo, and a CTAT share of IVX cancels it.
     - ``pseudor`` bench at 0 and 70 C against 27 C (row ``pseudor_drift``) and the locked
       ``gain_error`` row.
   * - DR4
     - blocks every row
     - VSUB on OTA2's + input with node A on its - input gives positive feedback through the
       inverting pass device, which latches.
     - Node A on OTA2's + input and VSUB on its - input, written at the instance in
       ``orcvi_vi``.
     - ``transfer`` bench at tt (``function_typical``). The ``stability`` bench refuses a loop
       gain that is negative at low frequency and prints the closed-loop VSUB and node A.
   * - DR5
     - blocks offset_sigma
     - One OTA cell at 1.5 mV for both loops gives 3.4 mV at the input, because OTA1's offset
       reaches the input doubled.
     - Two OTA cells, OTA1 sized for its own share of the input-referred budget.
     - ``offset_sigma`` row, 50 fixed-seed samples of the ``transfer`` bench at tt.
   * - DR6
     - costs margin
     - NMOS input pairs of OTA2 and the reference buffer at 0.709 V, ss, 0 C, leave their
       tails only 0.13 V.
     - nfet_01v8_lvt input pairs.
     - ``transfer`` and ``stability`` rows at ss_cold.
   * - DR7
     - costs yield, bench blind
     - Small input dividers give 0.25 nA sigma between modes while the nominal match row reads
       zero, and a mux that never switches also reads zero when VIN equals VFORCE.
     - Divider legs of 3500 um2 of res_high_po in four separate segments; VIN held at the other
       end of the range from VFORCE in test mode; entry read from IOUT following VFORCE.
     - ``testmode`` bench (``testmode_entry``, ``testmode_match``) and the project row
       ``testmode_match_mismatch`` with 20 fixed-seed samples.
   * - DR8
     - blocks never entering from glitched clocks
     - A doubled 17th edge after a 16-bit key, or a wrapping counter, enters test mode.
     - Entry on exactly the key's edges with no select field, a 2-edge select frame accepted
       only in test mode, a saturating counter.
     - ``tests/run_tap.sh`` (directed Icarus test), and the ``logic`` bench in Verilator
       (``logic_bench``, ``logic_trials``), with the fault ``tests/faults/tap_count_wrap.patch``.
       State: met: 0 failures in 3,282 trials, and the wrapping counter gives 19 failures
       (``.ci/run`` on a clean clone of commit 8423ee4).
   * - DR9
     - check that cannot fail
     - With the start-up device open the ramp still starts the core, and settling against the
       run's own end value tells no wrong point from the right one.
     - Settling from the end of the ramp against the DC working point, a start from the
       zero-current state at full supply, and a planted fault that opens the start-up device.
     - ``startup`` and ``startup_zero`` rows and the fault ``tests/faults/startup_open.patch``.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 14 30 25 25

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by, state
   * - DR10
     - blocks conversion when a pin is grounded
     - A grounded VFORCE pin, or an unpowered sensor in test mode, draws about 0.7 uA out of
       VREFI through its divider, while the plan asked the reference buffer only to sink.
     - The buffer's PMOS output sources the current of a grounded divider with margin and its
       NMOS sink carries the return current.
     - Project rows ``vforce_grounded`` (``transfer`` bench with VFORCE at 0 V) and
       ``vin_grounded`` (``testmode`` bench with VIN at 0 V).
   * - DR11
     - bench blind
     - The test-mode match row has no samples, so two nominal dividers read zero whatever their
       area.
     - A fixed-seed mismatch run of the test-to-normal difference at 920 mV, held at 0.5 nA at
       3 sigma.
     - Project row ``testmode_match_mismatch``.
   * - DR12
     - blocks never entering from glitched clocks
     - An even-length alternating key has one end bit equal to the idle level, so a 15-bit
       wrong frame plus a ringing edge that samples the idle low completes a 16-bit key.
     - A 17-bit alternating key 1_0101_0101_0101_0101 and a frame refused unless test_data
       is low at the last edge before it and at the deciding edge.
     - ``tests/run_tap.sh``: truncated keys with an extra edge at either end, data high at
       the deciding edge, data high before the frame.


Third review
------------

A reviewer read the netlists, benches and run outputs of the whole chain on the schematic and
ran short simulations of their own.

.. list-table::
   :header-rows: 1
   :widths: 6 14 30 25 25

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by, state
   * - DR13
     - blocks trim range and gain error on real dies
     - The main string did not track the replica: each gate drive ran its follower on the
       difference of a 200 nA sink and the servo's source, so small-device mismatch was
       multiplied about six times; 10 samples at ss_cold spread R from 0.88 to 1.31 MOhm.
     - Flipped voltage followers on fixed pfet_01v8 sources, with a shunt for the servo's
       current; cells of 64 um2; followers of 64 um2; pfet_01v8 sources of 80 um2 (servo-set)
       and 32 um2 (fixed); a servo pair of 64 um2.
     - Project rows ``pseudor_tracking`` (sigma of 20 samples at tt and ss_cold),
       ``trim_range_mismatch`` and ``gain_error_mismatch`` (10 samples at ss_cold and ff_hot,
       every sample); the trim bench prints one device's threshold from each of its two decks.
       State: met: sigma 1.21% at tt and 1.45% at ss_cold; at least 11 codes left and at most 1.08% of gain error over the 20 samples (``signoff run signoff/orcvi.toml`` at the circuits of commit 8b7c3f0, three drawn leaves extracted).
   * - DR14
     - costs the 2% stretch, binds the 5% row with mismatch
     - R followed the supply at 8.7%/V, because the copies that set ICTRL and IVX had drain
       voltages that moved with VDD.
     - Cascoded core, DAC units and DAC sink.
     - Project row ``supply_gain_change`` (trim bench, gain change between 1.62 and 1.98 V at
       27 C after the 1.80 V trim). State: met: 0.21% at most, at ff_hot (``signoff run signoff/orcvi.toml`` at the circuits of commit 8b7c3f0, three drawn leaves extracted).
   * - DR15
     - a figure made by the simulator
     - The startup_zero tail was trapezoidal integration, not the circuit.
     - ``method=gear`` in the spice options of every configuration.
     - ``startup`` and ``startup_zero`` rows. State: met: startup_zero settles in 391 us at most, at ss_cold, and startup in 504 us (``signoff run signoff/orcvi.toml`` at the circuits of commit 8b7c3f0, three drawn leaves extracted).
   * - DR16
     - costs offset margin
     - OTA2 carried most of the 2.51 mV offset sigma, and the comments beside the pairs stated
       areas and sigmas that the sizes did not give.
     - OTA2's pair of four 5/5 fingers a side and loads of two 2/20 fingers a side, in
       common centroid; comments give what each size yields.
     - ``offset_sigma`` row, 50 samples at tt, held by this review to 2.1 mV. State: met: 1.81 mV (``signoff run signoff/orcvi.toml`` at the circuits of commit 8b7c3f0, three drawn leaves extracted).
   * - DR17
     - loops never measured
     - The stability bench selected ATEST on VSUB only, and the CTAT follower loop inside the
       bias core had no loop-gain run.
     - The bench also runs with ATEST on VREFI and on the bias monitor, and opens the CTAT loop
       at the pin CYG; the worst of each loop is printed.
     - ``stability`` bench, rows ``phase_margin_*`` and the project row ``phase_margin_ctat``
       (55 degrees). State: met: CTAT loop 66.1 degrees at worst, every other loop 63.4 degrees or more (``signoff run signoff/orcvi.toml`` at the circuits of commit 8b7c3f0, three drawn leaves extracted).
   * - DR18
     - unmodelled load
     - Each cell's p-well sits in a deep n-well island, a junction that the netlist did not
       hold.
     - The junction on the kit's figures in the schematic while the margins were checked; LVS
       refuses it in the drawn cell, so the design notes say how it is counted.
     - Stability bench on the schematic with the junctions at three corners (design notes,
       The p-well junctions of the islands). State: checked on the schematic with the junctions; the drawn cell cannot hold them (see the design notes).
   * - DR19
     - enters test mode at power-up
     - orcvi_tap has no power-on reset of its own, so test_mode can start set if rst_n is not
       held low while VDD rises.
     - rst_n from the chip's power-on reset, as an integration requirement in the datasheet; a
       reset test that shows every output known after reset.
     - ``logic_reset`` bench in Icarus (``logic_reset``, ``logic_reset_outputs``) and the
       datasheet's integration requirements. State: met: 0 unknown of 3 output bits after reset,
       with all 3 unknown before it (``.ci/run`` on a clean clone of commit 8423ee4); the
       datasheet asks for rst_n from the chip's power-on reset.

Review of the signed-off design
-------------------------------

A reviewer read the signed-off netlists, benches, layout scripts and model, and ran a loop-gain
run and a transient of their own on the pseudo-resistor with its bias and trim DAC.

.. list-table::
   :header-rows: 1
   :widths: 6 14 30 25 25

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by, state
   * - DR20
     - blocks every row on silicon
     - Each of the eight gate drives of the pseudo-resistor, a flipped voltage follower with no
       compensation, had a negative phase margin, and a 2 nA kick into one drive started a
       limit cycle that moved the main string's current while the servo, which watches the
       replica, stayed put.
     - A MOS capacitor of 192 um2 of gate from each follower's drain to VSS; the servo and
       V-to-I margins read again with the drives stable.
     - Stability bench, a probe in every drive, main and replica (project row
       ``phase_margin_drive``, 55 degrees); kick bench (project rows ``kick_ripple`` and
       ``kick_drive_swing``). State: met: worst drive margin 70.6 degrees (ss_cold), and after the kicks IOUT ripples by 0.0021 nA and no drive moves by 0.001 mV at any corner (``.ci/run`` on a clean clone of commit df47c73, three drawn leaves extracted). Before the fix the same probes read -22.4 degrees at tt and the kick bench found a 617 mV limit cycle (design notes, Gate drives that oscillated).
   * - DR21
     - bench blind
     - The stability bench had no probe inside the drives, every transient started from a clean
       operating point with gear steps of 0.1 to 2 us, and the drive islands' p-well junction
       was in neither schematic nor extraction.
     - A probe pair in every local loop (drives, the bias core's own loop, its cascode and its
       start-up) with the peak gain judged where no crossing exists; a kick transient of the
       whole chain with 5 ns steps; every island's p-well a pin of the cell, with the kit's
       junction in orcvi_vi.
     - Stability bench (rows ``phase_margin_drive``, ``loop_gain_bias_core``,
       ``loop_gain_startup``, ``loop_gain_cascode``), kick bench (rows ``kick_landed``, ``kick_ripple``, ``kick_drive_swing``), and the table of
       loops in the design notes. State: met: every loop of the macro is opened (design notes, Loops of the macro); with the drives stable and the junctions in, the servo has 66.2 and the V-to-I loop 65.3 degrees at worst, and the bias core's loop peaks at -9.0 dB, the start-up loop at -90.6 dB and the cascode loop at -33.0 dB (``.ci/run`` on a clean clone of commit df47c73, three drawn leaves extracted).
   * - DR22
     - row checks the fit point only
     - The model was compared with the transistors at code 32 alone, so the trim law on which
       the tester and the yield record rest was never checked at another code.
     - The model bench also runs the tester's trim on the transistors and compares at codes 0
       and 63 and at the trimmed code, at 870 mV.
     - Project row ``model_codes`` (1.5 nA, every corner) and the model coverage record over
       codes 0, 32, 63 and the trimmed code. State: met: 0.156 nA at worst (ss_cold) (``.ci/run`` on a clean clone of commit df47c73, three drawn leaves extracted).
   * - DR23
     - figure that cannot fail
     - The DAC never ran with mismatch, so its largest step read 1/64 by construction.
     - The trim DAC bench with 20 fixed-seed mismatch samples at tt and ss_cold.
     - Project rows ``trim_step_mismatch`` (3% in every sample) and
       ``trim_monotonic_mismatch`` (every sample). State: met: largest step 1.77% (ss_cold, sample 2), every one of the 20 samples monotonic at tt and ss_cold (``.ci/run`` on a clean clone of commit df47c73, three drawn leaves extracted).
   * - DR24
     - costs area, against the design's purpose
     - The drawn pseudo-resistor was 75,138 um2, most of it 12.5 MOhm of 0.69 um poly and a
       16.2 pF MIM beside it.
     - Averaging resistors on 0.35 um res_high_po, the servo's MIM over the resistor field,
       the islands packed in two dimensions; OTA2's MIM over its devices.
     - Goals ``orcvi_pseudor.area_um2`` (30,000) and ``orcvi_ota2.area_um2`` (4,000) in
       signoff/orcvi_vi.toml. State: met: pseudo-resistor 27,773 um2, OTA2 3,601 um2 (``signoff run signoff/orcvi_vi.toml`` in the same ``.ci/run``, SIGNOFF OPEN with ``vi_nonlinearity`` its only pending row).
   * - DR27
     - costs a re-floorplan
     - The rows of cells, drives, sources and servo alone took 22,200 um2 in two long rows.
     - Islands packed in two dimensions.
     - Goal ``orcvi_pseudor.area_um2``. State: met: 27,773 um2 with the islands in eight rows of two, as for DR24.

The lesser points of the same review: the comment beside OTA1's pair now gives 192 um2 a side
and 0.56 mV of VGS mismatch sigma at 250 nA (40 fixed-seed samples of the pair alone at tt), and
the averaging resistors' comment gives their 11 nA at full scale, a fifth of the drive diodes'
current at ss_cold and 0 C (an operating point of the pseudor bench's deck). OTA2's pair now has L=5 dummies at both ends, and each load row L=20 dummies at both ends.

The same review found that noise had no bench: the datasheet said that no .noise run existed,
because the benches use KLU, yet the chain holds no clock, so a .noise analysis at its operating
point gives its noise in full. The noise bench now runs the whole chain at 870 mV and code 32 on
the Sparse solver, and the project row ``noise_out`` holds the output noise over 0.1 to 10 Hz to
100 pA at every corner. State: met: 20.2, 19.1 and 21.5 pA at tt, ss_cold and ff_hot, 9.4 uV/rtHz
at the input at 1 Hz at tt, with each block's share in the design notes (``.ci/run`` on a clean
clone of commit 50452c3, the bias, DAC and reference buffer extracted).

Review of the second channel and the area budget
------------------------------------------------

A reviewer read the plan for the second sensor channel and the area table against the
specification and the netlists, by hand. Cases that held on hand figures: the reference buffer
sourcing two grounded dividers, an unselected pin above the supply, a CH step settling in about
110 us at ss_cold, and the off gate beside a grounded divider.

.. list-table::
   :header-rows: 1
   :widths: 6 14 30 25 25

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by, state
   * - DR25
     - blocks the area goals
     - A third divider at the legs of the time (four segments of 1.41 x 620 um each) makes
       orcvi_rnet about 38,400 um2 of rows, and the leaves as netlisted came to about
       107,000 um2 against an area table that summed to 75,000.
     - Divider legs of 2,000 um2 (four segments of 1.0 x 500 um), R1 and R3 one 0.35 x 590 um
       segment each, since their ratio error is a small offset and a trimmed gain error; the
       sampled mode and channel rows kept with 30% margin.
     - Project rows ``testmode_match_mismatch`` and ``channel_match`` (0.5 nA at 3 sigma of 20
       samples) and ``offset_sigma_ch2``; goals on each leaf's area come with its layout.
       State: met: test mode against normal mode -0.35 to 0.30 nA and channel 2 less channel 1 -0.33 to 0.30 nA at 3 sigma about the mean, offset sigma 1.60 mV on both channels (``.ci/run`` on a clean clone of commit 50452c3, the bias, DAC and reference buffer extracted). Goals met: trim DAC 5,929 um2 (6,000), reference buffer 5,455 um2 (8,000, its divider on 0.35 um poly). Open: the bias at 10,354 um2 against 10,000 after four drawn attempts, in ``signoff/pending``. Goals met in ``signoff run signoff/orcvi_sub.toml`` (``.ci/run`` on a clean clone of commit 4af6805): dividers 19,890 um2 (24,000), OTA1 4,036 um2 (5,000), follower 387 um2 (700), mux 572 um2 (700). On every leaf's extraction in the same run, test mode against normal mode -0.36 to 0.40 nA, channel 2 less channel 1 -0.24 to 0.25 nA, offset sigma 1.81 mV.
   * - DR26
     - a decode slip breaks the trim on the tester
     - Nothing checked test mode with CH high. A VIN2 gate enabled by CH alone joins the
       VFORCE and VIN2 dividers in test mode (or, with the gates' interlock, leaves VIN2
       selected), so the tester's force step no longer moves IOUT by 80 nA and the trim asks
       for a code that does not exist.
     - Test mode turns both sensor gates off whatever CH says; the test-mode bench enters,
       reads 830 and 910 mV and leaves at CH low and at CH high, with VIN and VIN2 at the other
       end of the range from VFORCE.
     - Locked rows ``testmode_entry`` and ``testmode_match`` at both CH levels, row
       ``crosstalk`` at both levels, and the planted fault ``tests/faults/vin2_decode.patch``,
       which drops the test-mode term from the VIN2 gate's decode. State: met: test mode entered, read at 830 and 910 mV and left at both CH levels at every corner, worst test-mode difference -0.00016 nA, crosstalk 0.00007 nA at worst, and the fault caught at every corner (``.ci/run`` on a clean clone of commit f4e33c4).

Review of the stable drives and the cut core
--------------------------------------------

A reviewer read the compensated drives, the kick bench and the redrawn pseudo-resistor and OTA2,
and ran decks of its own on the same netlists with kicks ten times the kick bench's. Every drive
settled, which closed DR20. The same decks found that the supply had never been driven with a
signal.

.. list-table::
   :header-rows: 1
   :widths: 6 14 30 25 25

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by, state
   * - DR28
     - datasheet blind
     - No bench drove the supply with a signal and the datasheet gave no supply rejection, so a
       chip designer could not budget the supply that feeds the macro. A review .ac run read
       5.3 nA/V at 1 kHz and 48 nA/V at 10 kHz at tt, and a 50 mV step with a 1 ns edge threw
       the output by 270 nA.
     - The psrr bench: an .ac from VDD to IOUT over 1 Hz to 10 MHz at 870 mV and code 32 with
       IOUT's node at VDD - 0.45 V, each block's share at 10 kHz, and a 50 mV supply step with
       1 us edges. OTA1 runs at twice its first current, which halved its share (design notes,
       Supply ripple through OTA1). The datasheet gives the curve, the rejection at 1, 10 and
       100 kHz and the ripple that keeps the output within 0.1 nA.
     - Project row ``psr_1khz`` (10 nA/V at every corner). State: met: 6.1, 7.1 and 5.3 nA/V at
       tt, ss_cold and ff_hot, the step settled within 0.1 nA in 52.6 us at worst (ss_cold)
       (``.ci/run`` on a clean clone of commit 4af6805, every leaf extracted).

The lesser point of the same review: the island junctions' card in orcvi_wells carried the kit's
figures without naming their source. Its comment now names the kit's model
sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor, the same junction without the series
resistance.

Servo margin over the trim codes
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 14 30 25 25

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by, state
   * - DR29
     - documents overclaim
     - The servo margin, claimed for every code, was run at code 32 alone; low codes fall
       under 55 degrees.
     - The documents name code 32 and the failing codes.
     - Row ``phase_margin_servo``. State: met at code 32 only.
