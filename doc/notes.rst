Design notes
============

Each entry is a failure we met while bringing up the chain, with its cause and the fix.

Subtractor loop margin
----------------------

OTA1's input pair was enlarged to 24/8 to bring the input-referred offset under 3 mV, and the
subtractor loop's phase margin fell to 42 degrees at tt. The larger gate loads the inverting
node, which sees about 290 kOhm from R1 and R3, and the load mirror's pole sat near the
crossing. We raised Cc from 1.2 to 2 pF and the nulling resistor from 120 to 235 kOhm, which
puts the zero near the crossing. The margin is now 68 degrees at tt, and it stands at 70 degrees
with the larger dividers and Cc of 2.4 pF described below.

Offset of OTA1's loads
----------------------

With 6/10 loads the offset sigma of the chain was 2.6 mV, close to the 3 mV limit. The loads
run in weak inversion and their threshold mismatch enters at nearly the full gm ratio. Loads of
6/20 have twice the area and a lower gm against the pair. With the larger dividers described
below, the sigma of 50 samples is 2.5 mV in the signoff run.

Systematic offset of OTA1
-------------------------

After the loads were lengthened, the second-stage device still had the old W/L, so its current
density no longer matched the loads' and VSUB moved by 0.9 mV. The second-stage device is now
exactly 4 times the load's W/L at 4 times its current.

Matched copies across model bins
--------------------------------

A 5 um PMOS copy mirrored from an 8 um device lost 5% over 0 to 70 C. The kit's models change
parameters at widths of 1, 3, 5 and 7 um, so copies in different bins track poorly with
temperature. Every PMOS copy in the bias is 3.7 to 4.1 um wide and every NMOS copy is one 2 um
unit.

Residual drift of Vx over ICTRL
-------------------------------

The CTAT share in IVX cancels the linear term of Rx's temperature coefficient, but Vx/IDAC still
bends up by about 0.3% at both 0 and 70 C against 27 C. About half comes from the resistor's
second-order coefficient and half from the CTAT part divided by a PTAT current. With the share
sized at tt (XMCO 3.31 um), the pseudo-resistor moved 0.71% between 0 and 27 C at ss_cold, and
after the cascoded copies and the new gate drives 0.82% at tt and 0.92% at ss_cold (pseudor
bench, schematic). The curve is a bend plus a tilt, so the share was set for equal errors at 0
and 70 C instead of for zero slope at 27 C. Three widths were run: XMCO 2.67 um gave 0.59% at
0 C and 0.06% at 70 C at tt; 2.03 um gave 0.29% and 0.46% at tt but 0.53% at 70 C at ff_hot;
2.2 um, with the PTAT units widened to 3.94 um to keep 1 MOhm at code 32, gives 0.36 and 0.37%
at tt, 0.42 and 0.32% at ss_cold and 0.28 and 0.45% at ff_hot (0 and 70 C, nominal devices).

Pseudo-resistor inversion level
-------------------------------

With the first gate drives, cells of W/L 1, nearer an inversion coefficient of 1, gave 0.85 nA
of nonlinearity at ss_cold, and W/L 3 balanced the cold and hot bends under 0.3 nA. Those cells
were 12 um2 and did not match the replica. The cells are now W/L 1/4 and 64 um2, sized for the
2% tracking sigma, on the flipped-follower drives described below; the string reads 0.17 nA at
most (ss_cold, 0 C, ``signoff run signoff/orcvi.toml`` at the circuits of commit 8b7c3f0). The
inversion level was not swept again for linearity at this size.

Loops closed inside a cell
--------------------------

The reference buffer and the pseudo-resistor servo closed their loops inside the cell, so the
stability bench had no place to insert its probe. The buffer's inverting input is now the pin
VFB, and the servo's output (SERVO) and the drive sources' gates (VC) are two pins. The parents
tie them together.

Start-up on a slow ramp at ss_cold
----------------------------------

With a 1 ms supply ramp at ss, 0 C and 1.62 V, the output settled 1,358 us after the end of the
ramp, against 1,000 us allowed. The start-up sense node was pulled up by two PMOS diodes, which
left it too low to turn on the start-up device until long after the ramp, and the core crept
out of a low-current state. The pull-up is now a stack of four long PMOS that is always on, and
a sense device of 8 times a core unit's W/L pulls the node to VSS once the core runs. The worst
settling time is now 401 us, and the start-up costs about 130 nA at tt.

Reference buffer margin
-----------------------

The reference buffer's loop had 55.8 degrees at ff_hot, and a larger Cc made it worse at
ss_cold. Its 47 kOhm nulling resistor was close to the output device's 1/gm at the low currents
of ss_cold, so the zero moved far away. A 118 kOhm resistor keeps the zero in the left
half-plane near the crossing at every corner.

Margin of the test-mode match
-----------------------------

With input divider legs of 855 um2, 20 mismatch samples gave 0.48 nA at 3 sigma between test
and normal mode, against 0.5 nA. The legs are now four segments of 874 um2 each, which halves
the ratio mismatch. The dividers' larger capacitance cost the subtractor loop 4 degrees at
ff_hot, which we took back with 2.4 pF of Cc in OTA1.

A third divider at that size would have made orcvi_rnet about 38,000 um2 of rows, so each leg is
now four segments of 1.0 x 500 um, 2,000 um2 in all, and R1 and R3 are one 0.35 x 590 um segment
each, since their ratio error moves VSUB by under 0.1 mV at 1 sigma and the rest is a gain error
that the trim removes. With the test-mode match now taken at both CH levels, 20 samples at tt
read -0.30 to 0.24 nA at 3 sigma about the mean (``signoff sim signoff/orcvi.toml testmode
--corner tt --samples 20`` at commit 32a44cc), against 0.5 nA.

Co-simulation time step
-----------------------

orcvi_tap under d_cosim never updated its outputs when compiled with Icarus' default time scale
of 1 s, because the co-simulation takes its step from the Verilog time precision. The build
script compiles with a 1 ns / 1 ps time scale. The vvp must also come from the Icarus 13 on the
PATH, which matches ngspice's library.

Slow tail after the zero-current start
--------------------------------------

In the startup_zero bench at tt every node was within a few microvolts of the DC working point
by 330 us, yet IOUT stayed about 1 nA above the DC value for several milliseconds, and the
figure read 945 us against 1,000 us. The tail was trapezoidal ringing of the integrator on the
high-impedance nodes, not a circuit state: with ``method=gear`` in every configuration's spice
options the same deck settles with the nodes.

Pseudo-resistor drives on a difference of currents
--------------------------------------------------

Each gate drive ran its follower on the difference of a 200 nA sink and the servo's source, so
small-device mismatch was multiplied about six times in the follower's VGS; ten samples at
ss_cold spread R from 0.88 to 1.31 MOhm. A first redesign made each drive a pfet_01v8 source
follower on a fixed current. A pfet's VSG at that current is near 0.9 V, far more than the
0.5 V that the cells need above their terminals, so the string's resistance stayed too high
even with no servo current, the servo latched its output at VDD, and at 1.62 V the follower had
no headroom. The drives are now flipped voltage followers: an nfet_01v8_lvt follower whose
drain current is a fixed pfet source, with a shunt that takes the servo's current, and two
nfet_01v8_lvt diodes on the servo's current above the follower's source. The gate sits one
lvt VGS above the string node and tracks the cells.

Averaging current against the drive diodes
------------------------------------------

With diodes of W/L 1/8 on 20 nA of servo current, each drive node had about 3.4 MOhm of
impedance, while the averaging resistors between neighbouring drives carry up to 9 nA over
110 mV. The drive nodes then followed the string nodes with a gain well under one, and the
string's nonlinearity rose to 1.09 nA at tt, 27 C. Diodes of W/L 1/2 with sources four times as
wide carry about 80 nA and bring it to 0.06 to 0.18 nA at tt, ss_cold and ff_hot (pseudor
bench, schematic, 0, 27 and 70 C). The follower currents were lowered from 125 to 83 nA to keep
the drives near the 3 uA budget.

The kit's p-well to deep n-well diode in ngspice
------------------------------------------------

With the kit's subcircuit for the junction on each cell island, the pseudor bench gave a string
interior near 0 V carrying 90 nA into VDD, and a lone diode's DC sweep gave currents in steps
of 30 uA. The subcircuit divides a series resistance of 900e-12 by the area in um2, so about
1e-12 ohm is left, and the solver loses the current in rounding. The islands use the kit's
junction figures (saturation currents, capacitances and their corner scaling) on a card
without the series resistor, inside the pseudo-resistor's netlist; at nanoamperes the resistor
has no effect.

The p-well junctions of the islands
-----------------------------------

Each cell of the pseudo-resistor has its p-well in its own deep n-well island on VDD. The
junction was first in the cell's schematic on the kit's figures, sized for islands of 500.9 um2
and 107.5 um, about twice the drawn islands (237 um2 and 83.4 um). With it, the stability bench
on the schematic gave a V-to-I margin of 65.6, 65.9 and 66.1 degrees and a servo margin of 62.7,
65.0 and 67.9 degrees at ss_cold, tt and ff_hot (OTA2 with 3.6 pF of compensation). At tt the
junctions cost the V-to-I loop about 4 degrees (51.2 degrees without them, 46.9 with them, both
with the earlier 1.8 pF). The kit's card gives 0.79 pA of leakage per drawn island at 70 C and
1 V of reverse bias, so six islands take 5 pA, 0.05% of the 10 nA floor.

The junction cannot stay in the drawn cell: LVS refuses an element that the layout does not
draw, and Magic's extraction for the kit has no p-well to deep n-well diode. For a while the
drawn cell's netlist held no junction, and the drive islands' junctions were in neither the
schematic nor the extraction. The cell now brings each island's p-well out as a pin (the cells'
common nodes MA1 to MR3 and the drives' follower sources SA0 to SR3), and orcvi_vi hangs the
kit's junction on each in its subcircuit orcvi_wells, sized from the drawn p-wells (237 um2 and
83.4 um for a cell island, 241 um2 and 84.6 um for a drive island). The junctions so reach every run, the
extracted ones included. Benches that wire the pseudo-resistor themselves (pseudor, stability
and the model's block runs) instantiate orcvi_wells the same way.

V-to-I margin with the string's gate loads
------------------------------------------

After the pseudo-resistor was redesigned, the V-to-I loop had 46.9 degrees at tt at 920 mV,
where it crosses at 100 kHz. Each cell is now 64 um2 for matching, and its gate sits behind
0.5 MOhm of averaging resistors, so the string's impedance at node A changes near the crossing.
Halving the averaging resistors gave 47.6 degrees; doubling OTA2's compensation capacitor to
3.6 pF gave 65.9 degrees at tt and 65.6 and 66.1 degrees at ss_cold and ff_hot.

Gate drives that oscillated
---------------------------

Every sign-off row passed while each of the eight gate drives of the pseudo-resistor oscillated.
A drive is a flipped voltage follower: the follower's drain D sits on a fixed pfet source and
drives the shunt, whose drain takes the diodes' current at the follower's source S. That loop
had no compensation, so its only slow node was D with about 60 dB of gain behind it. No bench
could see it. The stability bench had no probe inside the drives, so the servo and V-to-I
margins were read about an unstable point, and every transient bench starts from a clean
operating point with gear steps of 0.1 to 2 us, which damp a MHz oscillation without resolving
it. The servo watches only the replica, so it never corrects the main string.

Each drive now brings its shunt's drain (H) and its follower's source (S) out as two pins, which
the parent ties, and the stability bench opens every drive there, main and replica, at 820, 870
and 920 mV. On the cell as it was (schematic, island junctions in, ``signoff sim`` of the
stability bench on 2026-12-25) the worst drive margin was -22.4 degrees at tt, -21.9 at ss_cold
and -22.9 at ff_hot. The new kick bench (seven 2 nA, 20 ns kicks with 5 ns steps, the first into
the drive of node NA1 at 5 us) found every drive in a limit cycle of 617 mV peak to peak on D
and IOUT swinging by 3.49 nA over 75 to 80 us at tt.

We put a MOS capacitor (nfet_01v8, gate on D, 192 um2) from each drive's D to VSS. Its gate
sits at the shunt's VGS, 0.65 to 0.68 V over the three corners in the kick bench. With 100 um2 the drives had 60.4,
59.2 and 61.7 degrees (tt, ss_cold, ff_hot), too close to 55 for the extracted cell; with
192 um2 they have 70.9, 69.7 and 72.1 degrees, and after the seven kicks IOUT ripples by
0.002 nA and no drive moves by 0.001 mV (schematic, ``signoff sim`` of the stability and kick
benches on 2026-12-25). The V-to-I and servo margins, read again with the drives stable and the
junctions in, are in the table of loops below.

OTA2's load dummies
-------------------

When OTA2 was redrawn at 3,601 um2 with L=20 dummies at both ends of each load row, the dummies
first had their gates tied to their drains, as the old end dummies had, and the V-to-I margin
at tt fell from 67.3 to 65.6 degrees on the extracted cell. The extra gate area sits on X and Y.
The dummies are now held off with their gates on VDD, which brought the margin back to 67.2
degrees (``signoff sim`` of the stability bench at tt). LVS then keeps them as devices, so they
are in the schematic as XMD1 to XMD4.

Kicks that could miss
---------------------

The kick bench names the nodes it kicks inside the macro. A misspelt name makes a node of its
own, and in a trial with the main-string gate's name misspelt that node rose by 110 mV, which no
node of the macro does. The bench now reads how far each kicked node rises within 1 us of its
kick and prints kicks_landed only when every rise lies between 1 uV and 10 mV (the real nodes
rise by 0.01 to 0.11 mV at the three corners), and it gives the ripple figures only while the
output stays above 5 nA, so a dead chain gives no ripple figure rather than a zero.

Figures far below their unit
----------------------------

The first clean-clone run with the kick bench failed two rows that were met: signoff took the
kick bench's drive swing (0.0005 mV against 1 mV) and the test-mode difference at ss_cold
(1e-5 nA, the solver's last digit, against 0.5 nA) for figures printed without their unit's
prefix. Both are printed in the row's unit, so the two benches now list them under as_printed,
which leaves the limits as they are.

Area of the pseudo-resistor
---------------------------

The first drawn pseudo-resistor took 75,138 um2, about 25 times a plain 1 MOhm res_high_po. Its
twelve 1 MOhm averaging resistors were 2120 um of 0.69 um poly each on a 1.2 um pitch, the
servo's 16.2 pF MIM stood beside them, and the islands of cells, drives and sources ran in two
rows 354 um wide. The averaging resistors are now 1003 um of 0.35 um res_high_po each, the same
1 MOhm in half the length, on a 0.6 um pitch, so the field is about a quarter of the old one. The
MIM sits over that field, whose wiring keeps to li, met1 and met2. The islands stand in eight
rows of two, each cell beside its replica with a dummy at either end, every drive island beside
a cell island. Each follower is two 4/8 fingers on the diodes' strip, so a drive island is as
tall as a cell island. The cell is now 27,773 um2 (``signoff run signoff/orcvi_vi.toml --only
drc,lvs,goals`` on 2026-12-25). With the narrower resistors the string's nonlinearity, drift and
tracking stay where they were on the schematic (0.18 nA, 0.45% and 0.17% at worst over the three
corners and 0, 27 and 70 C, nominal devices, ``signoff sim`` of the pseudor bench).

Loops of the macro
------------------

Every feedback loop of the macro is opened by a probe pair in the stability bench (Tian's double
injection, a zero-volt source from x to y and a current source into x), and its nodes are kicked
in the kick bench. Loops of the bias core that have no unity crossing at their working point are
judged by the peak of their loop gain, held to -6 dB. Figures from the stability bench at the
three corners in ``signoff run signoff/orcvi.toml`` (``.ci/run`` on a clean clone of commit
50452c3, OTA2, the pseudo-resistor, the mirror, the bias, the trim DAC and the reference buffer
extracted), worst over 820, 870 and 920 mV and over the ATEST selections that load the loop. The kick bench puts a 2 nA, 20 ns pulse into a
main drive's follower drain, a main-string gate, node A, VSUB, VREFI, ICTRL and the bias core's
PMOS gate line in turn, and reads IOUT and every drive over the last 5 us.

.. list-table::
   :header-rows: 1
   :widths: 24 32 16 14 14

   * - Loop
     - Probe (x to y)
     - Figure
     - Worst
     - Corner
   * - Subtractor: OTA1, follower, R1 to R4
     - OTA1's output to the follower's gate; normal mode on VIN and on VIN2, and ATEST on VSUB
       and on the monitor
     - pm_sub_deg
     - 67.2 deg
     - ff_hot
   * - V-to-I: OTA2, pass device, string
     - OTA2's output to the pass and IOUT gates; normal mode and ATEST on VSUB
     - pm_vi_deg
     - 65.3 deg
     - ss_cold
   * - Reference buffer
     - VREFI to the buffer's sense input; normal mode and ATEST on VSUB and on VREFI
     - pm_ref_deg
     - 60.1 deg
     - ff_hot
   * - Pseudo-resistor servo, code 32
     - SERVO to VC; normal mode and ATEST on VSUB
     - pm_servo_deg
     - 63.7 deg
     - ss_cold
   * - CTAT follower of the bias core
     - CY to CYG; normal mode and ATEST on the monitor
     - pm_ctat_deg
     - 73.7 deg
     - ff_hot
   * - Gate drives, eight (main A0 to A3, replica R0 to R3)
     - each shunt's drain H to its follower's source S
     - pm_drive_deg
     - 70.6 deg
     - ss_cold
   * - Bias core's own positive loop
     - NG to the ratioed devices' gates NGC
     - core_gain_db
     - -9.0 dB
     - ss_cold
   * - Start-up
     - the sense node S to the start-up device's gate SG
     - start_gain_db
     - -85.8 dB
     - ff_hot
   * - Core cascode bias
     - VCP to the cascode's gate VCPG
     - cascode_gain_db
     - -30.3 dB
     - ss_cold

At low trim codes the servo's margin is under 55 deg: it fails at code 0 at tt, ss_cold and
ff_hot, at code 4 at tt and ss_cold, and at code 8 at ss_cold.

The mux's gate interlock is a loop of logic: each enable watches the other two gates' drives.
At any static CH and TEST_MODE two of the three NOR gates have a decode input high, which holds
their outputs low whatever the loop does, so its gain is zero at every operating point. The
channel bench steps CH with breakpoints every 30 ps around each edge and reads how the drives
cross, and the test-mode bench enters and leaves test mode at both CH levels.

Two diode-connected stacks have no probe. The mirror's cascode bias is a plain diode on a fixed
current, and the trim DAC's reference is a self-cascoded diode whose inner node is the low
impedance of its cascode's source, so each has one slow node and nothing to ring against. The
Miller loop of each OTA is part of the amplifier loop listed for it and is not opened on its
own.

Sign-off time and DC sweeps
---------------------------

A whole run of the chain's configuration took 53 minutes on 8 cores (``signoff run
signoff/orcvi.toml -j 8``, 04:45 to 05:38 on 2026-12-25), and `.ci/run` on a clean clone of
commit 845d98b took 54, against the half hour that CI is meant to take. Most of it was in the
trim, transfer and pseudor benches with their mismatch samples. Under the HSPICE compatibility
mode in which signoff runs ngspice, every point of a DC sweep is a fresh operating point found by
dynamic gmin stepping (the trim bench's second deck logged 57 gmin runs for its 57 points), and
each took about 1,400 Newton iterations on the macro. The mode is signoff's and was left alone.
Raising itl1 or itl2 did not remove the gmin steps.

We cut the cost of each operating point instead, in the [spice] options of every configuration.
KLU in place of Sparse solves each iteration in about half the time. noopiter skips the direct
Newton attempt from the junction guess, which failed on the trim deck even with itl1=1000 and
cost itl1 (100) iterations a point. itl2=12 makes a gmin step that stalls give up sooner and retry with a smaller
factor, which took one operating point from 1,385 to 944 iterations. Below 8 the count rose to
17,592 (itl2=6). The tolerances are unchanged. On a three-point sweep of the trim deck at tt the
output currents agreed with those of Sparse and the default limits within 1e-16 A. KLU breaks
.noise, so the noise bench selects Sparse in its own deck.

The whole configuration then took 17 minutes (``signoff run signoff/orcvi.toml``, 996 s on
2026-12-25, SIGNOFF OPEN). Against the 54-minute run every figure agreed within 0.5% or 0.001 nA,
except the start-up time after a 1 ms ramp at tt (105.8 against 107.2 us, limit 1000 us).

The same work then ran at two speeds on this machine: the transfer bench's runs averaged 31 s in
that run and 60 s in `.ci/run` on a clean clone of commit 0023529, which took 29.6 minutes with
the model, logic and flow benches added. To keep CI inside the half hour on the slower days we
cut operating points that no row reads. The trim bench reads the nonlinearity and the load sweep
only at each corner's own temperature and supply on nominal devices, where those rows are judged.
At the other points of the gain-error grid and on mismatch samples it reads the output at 820,
870 and 920 mV, which is all that the gain error, the mid-scale output and the code need, so 44 of
its 50 runs drop from about 60 operating points to 10. The pseudor bench takes its first sweep as
the 27 C reference when the run is at 27 C, which a temperature probe in the deck tells. A trim
run at ff_hot and the pseudor runs at tt gave the same figures to the last printed digit as the
clean-clone run (``signoff sim`` on 2026-12-25).
`.ci/run` on a clean clone of commit 8423ee4 then took 21 minutes (1,263 s; the chain's
configuration 1,145 s of simulation), with every figure equal to that of the run of commit
0324f19. With the drive probes, the bias core's probes, the kick bench, the model at four codes
and the DAC's mismatch samples added, `.ci/run` on a clean clone of commit df47c73 took 16
minutes (963 s, the chain's specification rows 850 s).

With the bias, the DAC and the reference buffer extracted, `.ci/run` on a clean clone of commit
a257cef took 31 min 45 s, the chain's rows 1,683 s. Their extractions carry about 130 more resistor
segments and the DAC's dummies, and every operating point took about 1.5 times as long (the
transfer bench's runs 86 s against 56 s). We cut work that no row reads. The transfer deck tells
a mismatch sample from a run at a corner by two equal probe resistors, which differ only when
the run draws mismatch: a sample sweeps VIN in 10 mV steps, which still hold the 870 and 920 mV
points and the fits of both channels, and skips the grounded-VFORCE sweep, whose row is judged
at the corners alone; the post reads the probe and asks for the grounded sweep at a corner. The
string's tracking, the only pseudor row with samples, runs in a bench of its own that sweeps
once at the run's temperature, so the ss_cold samples no longer sweep a 27 C reference. The
leaves' own configurations run side by side before the chain's. `.ci/run` on a clean clone of
commit 50452c3 then took 27 min 25 s, the chain's rows 1,446 s, and on a clean clone of commit
c3a1426 25 min 32 s.

`.ci/run` on a clean clone of commit babd35d, which changed documents alone, took 79 minutes on a
machine of 2.0 GHz Xeon cores (the chain's rows 4,155 s) and failed: the trim bench stopped at
ss_cold and at 0 C and 1.62 V, so nine rows had no value. Each of that bench's ngspice runs had
a limit of 900 s, and its trimmed deck at ss_cold, run again alone on the idle machine, took
1,038 s and ran clean. A limit in seconds judged the machine, not the deck. The trim, model and
trim-code benches now run ngspice through one runner in measure.py with no clock limit: a run
ends on the deck's own counts (itl2 and the gmin and source steps), and fails on a nonzero exit,
an error, an unconverged or failed analysis, or a vector that is not available, which the two
runners it replaced did not look for. The Icarus runs of the model and logic benches and the
routed flow still stop on limits in seconds.

Model without the V-to-I stage's offset
---------------------------------------

The first cut of the real-number model took the subtractor's offset and the pseudo-resistor's
value from their block runs and read 0.178 nA from the transistors at 870 mV at tt (``signoff
sim`` of the model bench on 2026-12-25). The transfer bench had node A 0.18 mV above VSUB, which
is OTA2's own offset. The model now carries it as a term of its own, read from the mirror run as
node A less VSUB, and the same run reads 0.0004 nA.

Derate of sub-picosecond nets
-----------------------------

The flow bench measures the derate that OpenSTA applied by reporting one register-to-output
path with and without it. Its first run read 4.996% on the nets at the slow corner while the
cells read 5.000%. The net delays on this block are 0.2 to 1.3 ps, and the report takes each
one as a difference of arrivals near 1 ns, so their derate is resolved only to a few hundredths
of a percent. The figure is now given to 0.1%. With the net derate left out of a copy of the
SDC, the nets read -0.006 and 0.0% (late and early), so the figure still shows a missing derate.

Path objects in OpenROAD's Tcl
------------------------------

Reading the endpoint_clock_pin property of a path to an output port, and reading path points
after set_cmd_units, both ended OpenROAD with signal 11. The timing script therefore reads only
the text of report_worst_slack, check_setup and report_checks, and the bench parses that text.

Idle level of frames in test mode
---------------------------------

The description of the test access attaches the rule that test_data must be low before the
frame and at the deciding edge to entry alone, while orcvi_tap refuses every frame that test_data
does not bracket low, and in test mode a refused frame leaves test mode. A reference with the rule
on entry alone gave 73 failed cases of 4,700 in the logic bench on the unpatched RTL, all of them
keys and select frames sent from test mode with test_data high before or after. We kept the RTL's
rule, which is the DR12 fix and fails safe, and the bench's reference follows it.

Second sensor channel
---------------------

VIN2 has its own R2c/R4c divider, equal to the other two, and a third transmission gate onto
OTA1's + input, so the channels share everything behind the input choice and differ by their
dividers' ratio error alone. Each gate's enable is a NOR of its decode terms and of the other two
gates' NMOS drives (ENIN = NOR(TM, CH, GIN2, GFORCE), ENIN2 = NOR(TM, CHB, GIN, GFORCE),
ENFORCE = NOR(TMB, GIN, GIN2)). The drivers turn the PMOS on first and off first, so the NMOS
drive that the other enables watch is the last to go, and no gate turns on before the others
are off. Test mode holds both sensor gates off whatever CH says, since a VIN2 gate enabled by
CH alone would stay on after the key at CH high, hold the VFORCE gate off through the
interlock, and leave the tester reading VIN2.

The sensor's divider draws 0.16 uA at 920 mV and a grounded divider 0.54 uA out of VREFI at tt
(``signoff sim signoff/orcvi.toml transfer --corner tt --samples 0`` at commit fa2b7a9), so with
VFORCE and the unselected sensor both grounded the reference buffer sources 1.1 uA more than its
2 uA sink. The channel bench reads the output's change then at 0.0009 nA at worst (ss_cold).

Against the run of commit df47c73, three figures moved in ``.ci/run`` on a clean clone of commit
f4e33c4. The subtractor's margin at ff_hot rose from 63.4 to 67.2 degrees, with less resistor
capacitance on OTA1's inputs. The offset sigma of 50 samples fell from 1.96 to 1.57 or 1.58 mV:
the netlist now holds 26 resistor segments in place of 24 and 40 more devices in the mux, so the
same seeds draw a different set of values, and a sigma from 50 samples has a standard error of
about 10%. The start
from zero current at ss_cold took 360 us in place of 343 us.

Reads past the end of a transient
---------------------------------

An ``avg`` measure whose window lies beyond the end of a transient reads 0 in ngspice and raises
no error, so a test-mode run cut short would have printed a test-mode difference of a full
output. The test-mode bench counts a level as entered only when the run reached its last read.

Operating point of a PWL source
-------------------------------

ngspice takes a transient's operating point from a source's dc value, not from its PWL value at
time zero. The channel bench drives CH from one source for its DC points and its transient, so
the source's dc value is set back to 0 before the transient starts from channel 1.

What the gate overlap sees
--------------------------

With the interlock terms removed from ENIN and ENIN2 in a scratch copy at ss_cold, the channel
bench still read no overlap of the VIN and VIN2 gates, and the gap between one drive falling and
the other rising fell from 0.35 to 0.066 ns. The decode is break-before-make on its own gate
delays at a CH edge, so the row gate_overlap holds the decode's order, and the interlock is
what keeps the order when the gates' delays differ (a slow driver, a test-mode edge at the
same time). No row is set on the gap itself.

Drawing the bias, the trim DAC and the reference buffer
-------------------------------------------------------

Each of the three leaves is drawn by its own script in layout/ and signed off in a configuration
of its own (signoff/orcvi_bias.toml, orcvi_trimdac.toml and orcvi_refbuf.toml), and the chain and
the V-to-I core now run on their extractions.

- Bias, 95.8 x 108.1 um. RCTAT (67 segments) and RCORE (7 segments) lie at the bottom as 74 rows
  of 0.69 um res_high_po on a 0.9 um pitch, under the 200 fF MIM. The core is four rows of
  dummy, four XM2, XM1, four XM2, dummy, so XM1 sits on the centroid of the 32 units of XM2.
  The PMOS copies on PG stand in one array of four rows of ten, every source on the left, each
  column holding one output's three units, with three fillers on VDD. The NG copies (XCPN1,
  XCPN2, XMIDAC, XMMONN) share one row under the core with the CTAT pair, outside the common
  centroid. The pull-up and XCPD stand upright at the right of the PMOS array.
- Drawn as seven segments, RCORE reads 1.07% above the single 628 um device, because each
  segment adds its end contacts. Every bias output fell by 1.1% (IOTA1 from 246.9 to 244.2 nA
  at tt), and IVX and IDAC fell alike, so IVX/IDAC, which sets R at code 32, held within 0.01%.
- Extraction puts 177 fF on PG (20 fF estimated), 44 fF on NG (10 fF) and 32 fF on IVX (5 fF).
  The bias alone starts from a zero-current core in 24.1 us at tt and 34.0 us at ss_cold,
  against 21.5 and 30.6 us on its schematic (``signoff sim signoff/orcvi_bias.toml
  bias_startup``).
- Trim DAC, 5,929 um2. Its 191 units stand in one array of 16 rows of 12 between a dummy row
  above and below, each row ending in a dummy that is off. The upper half is the lower half
  turned about the centre, so every net's units have their centroid there. Neighbouring units
  share a drain, so the units of bits 4 to 0 sit mostly at the row ends beside the off dummies,
  and bit 0's single unit is off the centre, faced by a spare unit on VDD. The gate lines are
  cut above the tenth row for an n-tap strip: without it the middle rows' sources lay more
  than 15 um from an n-tap, which Magic's latch-up rule LU.3 refused.
- Extraction puts 272 fF on ICTRL, 133 fF of it to IIN from the drain tracks over the unit
  gates, against the 15 fF estimate. The DAC's largest step reads 1.56% at every corner, as on
  its schematic (``signoff sim signoff/orcvi_trimdac.toml trimdac``).
- Reference buffer, 5,455 um2. The divider is now 0.35 um res_high_po, eight units of 494.4 um
  (488 kohm each, 3.9 Mohm in all), each drawn as eight segments of 61.8 um, one a row on a
  0.6 um pitch, with XRD1's segments spread through the others' rows so that its centroid is
  the array's. VREFI feeds both the subtractor and the pseudo-resistor, so its absolute level
  cancels and the narrower poly costs nothing. The pair and the loads are in common centroid
  (A A B B B B A A) with dummies, and the MIM lies over them and XM5.
- The buffer's own bench first loaded VREFI with a bare current source for the pseudo-resistor's
  return and read 82 degrees at tt. The string's capacitance on VREFI takes 12 degrees of that,
  so the bench now hangs the real orcvi_pseudor on VREFI with a current into node A. On the
  extracted buffer it reads 69.8 degrees at tt (71.1 on the schematic, about 280 fF of wiring,
  most of it the MIM's edge to VREFI).

The trim DAC bench held ICTRL with an ideal 0.8 V source. It now holds ICTRL at the replica
string's level through the string's own resistance, 0.80 V and 5.1 kOhm, from an operating point
of the chain at 870 mV and code 32 with 2 nA swept into ICTRL either way (798, 790 and 810 mV,
4.8, 5.6 and 4.8 kOhm at tt, ss_cold and ff_hot, schematic). The bias's start-up bench holds it
the same way.

Area of the bias
----------------

The bias misses its area goal of 10,000 um2. It took 11,312 um2 as first drawn, 10,862 with
the core's row pairs sharing one poly band and tighter rings, 10,756 with the resistor margins
at the poly rule and 10,354 with the pull-up and XCPD stood upright (``signoff run
signoff/orcvi_bias.toml``). RCORE and RCTAT alone take about 6,420 um2 of 0.69 um res_high_po at
the minimum pitch, and the other bands are at rule spacing. A narrower RCTAT would halve its area
but would no longer track Rx, which is 0.69 um res_high_po too, so the CTAT share of Vx would
take the difference of the two widths' temperature coefficients. The goal stands in
signoff/pending with its best figure.

Plots that filled the memory
----------------------------

The first clean-clone run with the three leaves extracted lost the stability bench at ff_hot:
the kernel killed its ngspice at 8.9 GB. The bench runs about 150 AC sweeps, and ngspice kept
every sweep's plot, each holding every node of the extracted leaves at 201 frequencies. The
bench now destroys each plot once its probe data are written; the same run at ff_hot then
peaked at 0.8 GB and took 3 min 43 s (``signoff sim`` of the stability bench).

A witness that lost its name
----------------------------

The trim bench proves that its two decks drew the same mismatch by printing the threshold of
one core unit of the bias from each. It named the unit XM1A, and the extracted bias names its
devices by number, so the same run failed every trim and model read. The bench now looks up the
first w=2 l=8 nfet_01v8 of orcvi_bias in the netlist that the run simulates.

Faults in drawn leaves
----------------------

The start-up fault and the 48-unit DAC fault patched the schematics of the bias and the DAC. Once
those leaves were drawn, the chain simulated their extractions, which the patches never reached,
so neither fault could turn its row. The start-up fault now opens XSTART's drain in the schematic
and in the layout alike, so LVS still matches and startup_zero sees a core that never starts. The
48-unit slip in the netlist generator is now caught by LVS of the drawn DAC in its own
configuration. The model's output row gets a fault of its own that reaches the extraction: bits 5
and 4 of the DAC's input pins exchanged in the generator and the layout alike, which reads
49.74 nA at 870 mV and code 32 at tt (``signoff sim`` of the model bench on the patched copy).

Noise
-----

The chain holds no clock, so a .noise analysis at its operating point gives its noise in full.
The noise bench runs the whole macro at 870 mV and code 32 with IOUT into its load at
VDD - 0.45 V, and senses the load's current through a current-controlled source, which adds no
noise of its own. KLU refuses .noise, so the deck selects the Sparse solver. One analysis from
10 mHz to 1 MHz gives the densities (doc/noise.png) and the input-referred density at 1 Hz; a
second, from 0.1 to 10 Hz with a summary point, gives the integrated output and every device's
own share of it, which the post groups by block.

Figures from ``signoff run signoff/orcvi.toml`` in ``.ci/run`` on a clean clone of commit
50452c3 (OTA2, the pseudo-resistor, the mirror, the bias, the DAC and the reference buffer
extracted):

.. list-table::
   :header-rows: 1

   * - Corner
     - Output, 0.1 to 10 Hz
     - Input density at 1 Hz
   * - tt
     - 20.2 pA rms
     - 9.38 uV/rtHz
   * - ss_cold
     - 19.1 pA rms
     - 10.0 uV/rtHz
   * - ff_hot
     - 21.5 pA rms
     - 8.68 uV/rtHz

Each block's share at tt, in pA rms over 0.1 to 10 Hz (shares add in power to the total):

.. list-table::
   :header-rows: 1

   * - Block
     - Share
   * - Bias and trim DAC
     - 14.7
   * - Mirror (pass and IOUT devices, cascodes)
     - 8.6
   * - OTA1
     - 6.1
   * - Pseudo-resistor servo
     - 5.2
   * - OTA2
     - 4.8
   * - Pseudo-resistor gate drives
     - 4.5
   * - Pseudo-resistor cells and bias
     - 3.0
   * - Poly resistors (every res_high_po of the macro)
     - 0.68
   * - Mux, follower, reference buffer, island junctions, bench sources
     - under 0.2 together

The noise is flicker noise of the transistors: the output density falls as 1/f from 93 pA/rtHz
at 10 mHz to 9.3 pA/rtHz at 1 Hz and 0.66 pA/rtHz at 1 kHz, and falls further above the loops'
crossings. The largest single device is XMIDAC, the one
w=2 l=8 nfet that sinks the DAC's reference current from the bias core's NG line, at 12 pA; its
noise moves ICTRL and so R. The mirror's pass and IOUT devices follow at 4.3 pA each.

The res_high_po resistors make noise in ngspice. Every one of them appears in the integrated plot
with its body's and heads' thermal terms and a zero flicker term, and their share is 0.68 pA. A
.noise deck of one 1.0 x 500 um divider segment alone, run by hand at tt and not part of the
sign-off, read 51.9 nV/rtHz, against 51.3 nV/rtHz for 4kTR at its nominal 159 kohm. They add little because the dividers' thermal
noise is white and small against the flicker noise of the devices over the band.

Figures that moved with the drawn bias, DAC and reference buffer
----------------------------------------------------------------

Between the clean-clone runs of commit f4e33c4 (only OTA2, the pseudo-resistor and the mirror
extracted) and of commit 50452c3 (the bias, the DAC and the reference buffer extracted as well),
these figures of ``signoff run signoff/orcvi.toml`` moved by more than a tenth of their margin:

.. list-table::
   :header-rows: 1

   * - Row
     - Before
     - After
     - Limit
     - Cause
   * - Start from a zero-current bias (ss_cold)
     - 360 us
     - 485 us
     - 1000 us
     - 177 fF on the bias's PG line against the 20 fF estimated, which the start-up must charge
   * - Servo margin (ss_cold)
     - 66.2 deg
     - 63.7 deg
     - 55 deg
     - 272 fF on ICTRL, the replica string's top, against 15 fF
   * - Reference buffer margin (ff_hot)
     - 61.6 deg
     - 60.1 deg
     - 55 deg
     - the buffer's own wiring, about 280 fF, most of it the MIM's edge on VREFI
   * - CTAT follower margin (ff_hot)
     - 66.1 deg
     - 73.7 deg
     - 55 deg
     - more capacitance on CY, its dominant node
   * - Test mode against normal mode, 3 sigma of 20 samples
     - -0.30 to 0.24 nA
     - -0.35 to 0.30 nA
     - 0.5 nA
     - a new draw, see below
   * - Channel 2 less channel 1, 3 sigma of 20 samples
     - -0.26 to 0.24 nA
     - -0.33 to 0.30 nA
     - 0.5 nA
     - a new draw
   * - String against replica, sigma of 20 samples (ss_cold)
     - 1.46%
     - 1.78%
     - 2%
     - a new draw

The sampled rows moved because a mismatch sample draws its numbers device by device in the
netlist's order, so a netlist with other devices gives every device a new draw. The string's
tracking shows how far 20 samples scatter: the tracking bench with the schematic bias and DAC
read 1.98% at ss_cold (``signoff sim`` of the pseudor_track bench, 20 samples, on a scratch copy
of commit 50452c3), against 1.78% with them extracted and 1.46% in the pseudor bench of the
earlier run. A sigma from 20 samples carries about 16% of its own value as its 1 sigma error, so
the row's margin of 0.2 to 0.5% is of the order of the draw's scatter. The row stands met in
every run so far.

Every other row moved by less than a tenth of its margin. The supply current fell from 10.5 to
10.3 uA with the bias's outputs.

Drawing the subtractor's leaves
-------------------------------

OTA1, the follower, the divider network and the mux are drawn by their own scripts in layout/
and signed off together in signoff/orcvi_sub.toml, so every leaf of the chain now runs from its
extraction. The orcvi_vi parent keeps its three wire-load estimates for the routes between its
leaves, which no drawing holds until the macro is assembled.

- OTA1, 85.4 x 47.3 um. The pair is four 6/8 fingers a side in one row (A A B B B B A A) between
  L=8 dummies on TAIL, since two fingers a side cannot share drains in a common centroid. The
  loads are two crossed rows of 3/20 fingers with L=20 dummies held off on VDD, which LVS keeps,
  so they are in the schematic. XRZ is eight 62.5 um segments, and the 35 x 35 um MIM lies over
  the resistor, the bias row and the left of the pair. Extraction puts 38 fF on Y and 63 fF on
  OUT (5 fF each estimated), and 106 fF of plate fringe between Z and OUT beside XCC.
- Follower, 387 um2. The four 5/1 lvt fingers stand beside the bias row, each row between
  dummies of its own length whose gates join their diffusions, so LVS drops them.
- Dividers, 19,890 um2. Each leg is sixteen 1.0 x 124.1 um segments (636 kohm, 1,986 um2) in
  place of four of 500 um, so the array is near square. The shorter body pays for the twelve
  extra heads. The 96 rows stand in eight mirrored blocks of twelve (R2A R2B R2C R4C R4B R4A and
  back), four of them reversed, which cancels linear, quadratic and cubic gradients in every
  divider's ratio, with a dummy row at each end. R1 and R3 are six 0.35 x 97.5 um rows each in
  common centroid above the array. 1.0 um is no PCell width of the kit, but both DRC decks take
  it and Magic extracts the generic device at that width.
- Mux, 572 um2. The ATEST gates and the input gates sit at the two ends of one row with the
  logic between them at a 0.46 um gate pitch, so no logic net runs over OTAIN, VSUB or VREFI.
  XRISO is now 0.35 um res_high_po, eight 24.7 um segments (200 kohm as drawn), since only its
  value matters. The 0.69 um original would have taken about 300 um2 of poly alone. The gate
  drives' wiring widened the break-before-make gap between the input gates from 0.21 to
  0.39 ns at tt, and the gates still never overlap.

The subtractor alone (``signoff run signoff/orcvi_sub.toml``, bench sub: VREFI from the
reference buffer's schematic, VSUB loaded by OTA2's four input fingers on a drain of their own
and by the mux's ATEST gate with the tester's 100 pF behind 200 kohm) has 75.6, 80.8 and 68.0
degrees of margin at tt, ss_cold and ff_hot, worst over 820, 870 and 920 mV, VIN, VIN2, VFORCE
in test mode and ATEST off and on VSUB. Its planted fault draws the follower without its lvt
implant, which LVS catches.

The VIN2 decode fault patched the mux's schematic only, and once the mux was drawn the chain
simulated its extraction, so the fault went uncaught (``.ci/run`` on a clean clone of commit
4af6805, SIGNOFF FAIL on that fault alone). It now takes the first input of the VIN2 enable
from CHB in schematic and layout alike, which drops the test-mode term in both, and its entry
rebuilds the layout (``build = "make layout"``), without which the copy kept the clean GDS and
the fault went uncaught once more (``.ci/run`` on a clean clone of commit c1131e3). The patched
mux has one poly spacing error beside the doubled CHB contact, which no check of the fault's
run reads.

Supply ripple through OTA1
--------------------------

With OTA1 extracted, the supply-rejection bench read 10.05 nA/V at 1 kHz at ss_cold against the
row's 10 nA/V (``signoff sim signoff/orcvi.toml psrr``, every leaf but the dividers extracted).
Each block's share at 1 kHz, from a copy of the deck that puts the ripple on one block's supply
at a time at 1 kHz, was 6.4 nA/V through OTA1 and 4.3 through the DAC, both leading the ripple by
90 degrees, so they add, and a few tenths from each of the rest. OTA1's share comes through its
Miller capacitor: above its dominant pole XCC holds XM5's gate to the output while VDD moves
its source, so the output follows VDD, and the loop corrects that only by its gain at the
ripple's frequency. The share therefore falls as OTA1's crossing rises. On the schematics at
ss_cold, with the subtractor bench's margin at ff_hot beside it:

.. list-table::
   :header-rows: 1

   * - OTA1
     - OTA1's share at 1 kHz
     - Subtractor margin, ff_hot
   * - as drawn, 500 nA tail, 1 uA sink, XCC 2.4 pF
     - 6.1 nA/V
     - 67.7 deg
   * - XCC halved
     - 3.1 nA/V
     - 45.1 deg
   * - tail and sink doubled, XRZ halved
     - 3.3 nA/V
     - 48.6 deg
   * - tail and sink doubled, XRZ kept
     - 3.3 nA/V
     - 68.4 deg

We took the last: four tail and eight sink units, 1.5 uA more supply current (11.8 uA at tt).
Doubling both stages' currents moves the crossing and the output pole together, and XRZ's zero
then sits below the output pole where it adds phase. The bias row grew inside the pair's width,
so the leaf kept its 4,036 um2. The rejection at 1 kHz is now 6.1, 7.1 and 5.3 nA/V at tt,
ss_cold and ff_hot (``.ci/run`` on a clean clone of commit 4af6805).

Supply rejection
----------------

The output is a PMOS current from VDD, so the ripple reaches it wherever a gate and its source
see the supply through different paths. The psrr bench feeds every block from the supply
through a zero-volt source of its own and puts the ripple on one block at a time at 10 kHz. The
shares add up, as complex values, to the whole supply's figure, and the post refuses a set that
does not. At tt (``.ci/run`` on a clean clone of commit 4af6805), against 47.3 nA/V in all:

.. list-table::
   :header-rows: 1

   * - Block alone on the rippled supply
     - nA/V at 10 kHz
   * - OTA2
     - 324.9
   * - Mirror
     - 322.6
   * - Trim DAC
     - 33.9
   * - OTA1
     - 29.4
   * - Bias
     - 5.8
   * - Pseudo-resistor's island junctions
     - 4.7
   * - Pseudo-resistor
     - 1.7
   * - IOUT's node (the front end)
     - 1.4
   * - Reference buffer, follower, mux
     - 0.6, 0.3, 0.2

- OTA2 and the mirror each move the output by about 320 nA/V alone and cancel to a few nA/V
  together: OTA2's output stage carries VDD onto the pass and IOUT devices' gate, and the
  mirror's sources sit on VDD, so only their difference reaches VSG. In the assembled macro
  OTA2 and the mirror must take VDD from one point, since a ripple between the two enters
  at the full 320 nA/V.
- The DAC's share enters at ICTRL, which sets R. Its drawn drain tracks run over the unit
  gates and put 133 fF between ICTRL and IIN, which follows VDD. With that capacitance removed
  from the DAC's extraction in a scratch run at ss_cold, the DAC's share at 1 kHz fell from 4.3
  to 2.8 nA/V. The schematic DAC gave 0.6.
- OTA1's share is its Miller path, as above. Every share grows with frequency, since each comes
  through a capacitance or a loop whose gain falls, and near 10 MHz the output follows the
  ripple at 1.8 uA/V through IOUT's node capacitance into the bench's 10 kohm load.
- A 50 mV supply step with 1 us edges moves the output by about 3.2 nA and back within 0.1 nA in
  46.7, 52.6 and 41.4 us at tt, ss_cold and ff_hot.

Figures that moved with the subtractor drawn
--------------------------------------------

Against ``.ci/run`` on a clean clone of commit 50452c3, ``.ci/run`` on a clean clone of commit
4af6805 ran every leaf from its extraction and OTA1 at twice its current. These figures moved by
more than a tenth of their margin:

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
     - Limit
     - Cause
   * - Offset sigma of 50 samples, both channels
     - 1.60 mV
     - 1.81 mV
     - 3 mV
     - a new draw (the netlist changed), and OTA1's loads and XM5 at twice the current
   * - Reference buffer margin (ff_hot)
     - 60.1 deg
     - 59.4 deg
     - 55 deg
     - the divider array's wiring on VREFI, about 106 fF to VSS along the legs
   * - Test mode against normal mode, 3 sigma of 20 samples
     - -0.35 to 0.30 nA
     - -0.36 to 0.40 nA
     - 0.5 nA
     - a new draw, with sixteen segments in each divider leg
   * - Channel 2 less channel 1, 3 sigma of 20 samples
     - -0.33 to 0.30 nA
     - -0.24 to 0.25 nA
     - 0.5 nA
     - a new draw
   * - Trim codes left, every one of 10 samples
     - 12
     - 10
     - 4
     - a new draw
   * - Gain change from 1.62 to 1.98 V after trim (ff_hot)
     - 0.20%
     - 0.14%
     - 0.5%
     - OTA1's supply rejection
   * - Supply current (tt)
     - 10.3 uA
     - 11.8 uA
     - 30 uA
     - OTA1's tail and sink doubled

The sampled test-mode row keeps 0.10 nA of margin at its upper edge. The testmode bench with 20
samples on the schematic mux and the other leaves as they then stood read 0.42 nA there
(``signoff sim`` on a scratch configuration), so the draw moved it, not the mux's drawing. Every other row moved by less than a tenth of its margin.
