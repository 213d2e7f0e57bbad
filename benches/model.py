#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402
import trim as trimbench  # noqa: E402

VREF = 0.810
VREFI = 0.709
MIDDLE = 0.870
LOW = 0.820
HIGH = 0.920
MID_STEP = 0.060
NOMINAL_TEMP = 27.0
NOMINAL_VDD = 1.80
SUPPLY_LOW = 1.62
SUPPLY_HIGH = 1.98
TEMPS = (0.0, 27.0, 70.0)
LOAD_ROOM = 0.45
ROOM_STEPS = [0.60, 0.55, 0.50, 0.45, 0.40, 0.35, 0.30, 0.25, 0.20, 0.15, 0.10, 0.05]
HEADROOM_SHARE = 0.9
LEAST_OUTPUT = 5e-9  # a live chain gives about 60 nA at 870 mV before trim
SELECTION_TOLERANCE = 5e-9  # a tenth of the 50 nA that a wrong channel moves the output

BIAS_LOADS = """XLOTA1 lota1 lota1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLSF lsf lsf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLREF lref lref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58"""


# FITS

def temperature_fit(temps, values):
    """R32 at 27 C with its slope and curvature, through three temperatures."""
    points = sorted(zip(temps, values))
    if len(points) != 3 or len({t for t, _ in points}) != 3:
        raise measure.MeasureError(f"the temperature fit needs three distinct temperatures, not {temps}")
    for _, value in points:
        if not (math.isfinite(value) and value > 0):
            raise measure.MeasureError(f"a resistance of {value} ohm is no resistance")
    (t0, r0), (t1, r1), (t2, r2) = [(t - NOMINAL_TEMP, r) for t, r in points]
    # Quadratic r(d) = a + b d + c d^2 through the three points
    c = ((r2 - r1) / (t2 - t1) - (r1 - r0) / (t1 - t0)) / (t2 - t0)
    b = (r1 - r0) / (t1 - t0) - c * (t0 + t1)
    a = r0 - b * t0 - c * t0 * t0
    return {"r32_ohm": a, "slope_per_k": b / a, "curve_per_k2": c / a}


def supply_fit(r_low, r_high, r_nominal, low=SUPPLY_LOW, high=SUPPLY_HIGH):
    for value in (r_low, r_high, r_nominal):
        if not (math.isfinite(value) and value > 0):
            raise measure.MeasureError(f"a resistance of {value} ohm is no resistance")
    return (r_high - r_low) / (high - low) / r_nominal


def subtract_fit(inputs, outputs, reference=VREF):
    """Gain and input-referred offset of VSUB - VREFI against the selected input."""
    if len(inputs) < 2 or len(inputs) != len(outputs):
        raise measure.MeasureError("the subtractor fit needs two or more matched points")
    slope, intercept = measure.line_fit(inputs, outputs)
    if slope <= 0:
        raise measure.MeasureError(f"the subtractor output falls with its input (gain {slope:g})")
    # outputs = gain (input - reference + offset)
    return {"gain": slope, "offset_v": intercept / slope + reference}


def k0_fit(current_0, current_63):
    """Fixed units under the code, from ICTRL = Iu (K0 + code) at codes 0 and 63."""
    if not (current_0 > 0 and current_63 > current_0):
        raise measure.MeasureError(f"ICTRL of {current_0:g} A at code 0 and {current_63:g} A at code 63 "
                                   "do not rise with the code")
    return 63.0 * current_0 / (current_63 - current_0)


def mirror_fit(rooms, iout, inode, room=LOAD_ROOM, share=HEADROOM_SHARE):
    """Ratio at the nominal room, its slope, and the headroom of the linear collapse."""
    if not (len(rooms) == len(iout) == len(inode)) or len(rooms) < 3:
        raise measure.MeasureError("the mirror fit needs three or more matched points")
    points = sorted(zip(rooms, iout, inode))
    rooms = [p[0] for p in points]
    ratios = []
    for _, out, node in points:
        if node <= 0:
            raise measure.MeasureError(f"node A carries {node:g} A, no current to mirror")
        ratios.append(out / node)
    if not rooms[0] < room < rooms[-1]:
        raise measure.MeasureError(f"the sweep from {rooms[0]} to {rooms[-1]} V misses {room} V")
    ratio = measure.value_at(rooms, ratios, room)
    top = [(r, q) for r, q in zip(rooms, ratios) if r >= room]
    slope = (top[-1][1] - top[0][1]) / (top[-1][0] - top[0][0]) / ratio
    # Headroom: the largest room at which the ratio has fallen to share of its nominal value,
    # so that a linear collapse below it passes through that point.
    knee = None
    for (r0, q0), (r1, q1) in zip(zip(rooms, ratios), zip(rooms[1:], ratios[1:])):
        if r1 > room:
            break
        if (q0 - share * ratio) * (q1 - share * ratio) <= 0 and q0 != q1:
            knee = r0 + (share * ratio - q0) * (r1 - r0) / (q1 - q0)
    if knee is None:
        if ratios[0] >= share * ratio:
            knee = rooms[0]
        else:
            raise measure.MeasureError("the mirror ratio never crosses its headroom share")
    return {"ratio": ratio, "slope_per_v": slope, "headroom_v": knee / share}


# DECKS

# The pseudo-resistor's drive pins tied and its island junctions, as orcvi_vi has them
DRIVES = [f"{string}{node}" for string in "ar" for node in range(4)]
STRING_PINS = " ".join(f"s{drive} s{drive}" for drive in DRIVES) + " " + " ".join(
    f"m{string}{cell}" for string in "ar" for cell in range(1, 4))


def string_junctions(supply):
    wells = " ".join(f"m{string}{cell}" for string in "ar" for cell in range(1, 4))
    return f"XWELLS {supply} {wells} " + " ".join(f"s{drive}" for drive in DRIVES) + " orcvi_wells"


def block_deck(title, header, netlist, circuit, analyses):
    return f"""{title}
{header}
.include {netlist}
.include {ROOT}/spice/orcvi_vi.spice

{circuit}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
{analyses}
quit
.endc
.end
"""


def code_sources(code):
    lines = ["VHIGH high 0 {vdd}"]
    for bit in range(5, -1, -1):
        node = "high" if (code >> bit) & 1 else "0"
        lines.append(f"RT{bit} {node} t{bit} 50")
    return "\n".join(lines)


PSEUDOR_CIRCUIT = f"""* SUPPLY AND BIAS
VDD vdd 0 {{vdd}}
XBIAS vdd 0 lota1 lota2 lsf lref ibias lmir idac ivx vmon cy cy bng bng bsu bsu bvcp bvcp orcvi_bias
{BIAS_LOADS}
XLOTA2 lota2 lota2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLMIR lmir lmir 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TRIM DAC AT CODE 32
{code_sources(32)}
XDAC vdd 0 idac t5 t4 t3 t2 t1 t0 ictrl orcvi_trimdac

* STRING AT MID-SCALE
VREFI b 0 {VREFI}
VNODEA a 0 {VREFI + MID_STEP}
XDUT vdd 0 a b ictrl ivx ibias vc vc {STRING_PINS} orcvi_pseudor
{string_junctions("vdd")}"""


def pseudor_analyses():
    lines = []
    points = [(f"t{int(t)}", t, NOMINAL_VDD) for t in TEMPS]
    points += [("vlow", NOMINAL_TEMP, SUPPLY_LOW), ("vhigh", NOMINAL_TEMP, SUPPLY_HIGH)]
    for name, temp, vdd in points:
        lines += [f"alterparam vdd={vdd}", "reset", f"option temp={temp:g}", "op",
                  f"let r_{name} = (v(a) - v(b)) / (-i(VNODEA))", f"print r_{name}"]
    return "\n".join(lines)


SUBTRACTOR_CIRCUIT = f"""* SUPPLY AND BIAS
VDD vdd 0 {{vdd}}
XBIAS vdd 0 iota1 lota2 isf iref lpr lmir ldac livx vmon cy cy bng bng bsu bsu bvcp bvcp orcvi_bias
XLOTA2 lota2 lota2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPR lpr lpr 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLMIR lmir lmir 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLDAC ldac ldac 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRX livx vxref 0 sky130_fd_pr__res_high_po w=0.69 l=1060
VXREF vxref 0 0.709

* PINS
VSENSE sense 0 {MIDDLE}
RSENSE sense vin 1k
VSENSE2 sense2 0 {MIDDLE}
RSENSE2 sense2 vin2 1k
VFORCES forcesrc 0 {MIDDLE}
RFORCES forcesrc vforce 1k
VREFS refsrc 0 {VREF}
RREFS refsrc vref810 1k
CFORCE vforce 0 100p
CATEST atest 0 100p
RATEST atest 0 1G
VMODE modesrc 0 0
RMODE modesrc tm 50
VCH chsrc 0 0
RCH chsrc ch 50
RS1 0 s1 50
RS0 0 s0 50

* SUBTRACTOR
XREF vdd 0 vref810 iref vrefi vrefi orcvi_refbuf
XNET 0 vin vforce vin2 vref810 vrefi vsub divin divforce divin2 ninv orcvi_rnet
XMUX vdd 0 divin divforce divin2 otain vsub vrefi vmon atest tm ch s1 s0 orcvi_mux
XOTA1 vdd 0 otain ninv sfin iota1 orcvi_ota1
XSF vdd 0 sfin vsub isf orcvi_sf"""


# Name, TEST_MODE, CH, the selected input's source and the model's gain and offset
SUBTRACTOR_RUNS = (("m0", 0, 0, "VSENSE", "SubtractGain", "OffsetV"),
                   ("m1", 1, 0, "VFORCES", "ForceGain", "ForceOffsetV"),
                   ("ch2", 0, 1, "VSENSE2", "SubtractGain2", "Offset2V"))
SUBTRACTOR_INPUTS = (LOW, MIDDLE, HIGH)


def subtractor_names(run):
    return [f"d_{run}_{int(round(volts * 1000))}" for volts in SUBTRACTOR_INPUTS]


def subtractor_analyses(vdd):
    lines = []
    for run, mode, channel, source, _, _ in SUBTRACTOR_RUNS:
        lines += [f"alter VMODE dc={vdd if mode else 0}", f"alter VCH dc={vdd if channel else 0}"]
        for volts, name in zip(SUBTRACTOR_INPUTS, subtractor_names(run)):
            lines.append(f"alter {source} dc={volts}")
            # VIN sits at the other end of the range, so that VIN passed in place of VIN2 turns
            # the gain negative and fails the fit.
            if channel:
                lines.append(f"alter VSENSE dc={LOW + HIGH - volts:.3f}")
            lines += ["op", f"let {name} = v(vsub) - v(vrefi)", f"print {name}"]
        lines.append(f"alter {source} dc={MIDDLE}")
        if channel:
            lines.append(f"alter VSENSE dc={MIDDLE}")
    return "\n".join(lines)


def subtractor_parameters(log):
    """Gain and offset of each input path, from the subtractor's log."""
    parameters = {}
    for run, _, _, _, gain, offset in SUBTRACTOR_RUNS:
        names = subtractor_names(run)
        values = read_values(log, names)
        fit = subtract_fit(list(SUBTRACTOR_INPUTS), [values[name] for name in names])
        parameters[gain] = fit["gain"]
        parameters[offset] = fit["offset_v"]
    return parameters


STAGE_CIRCUIT = f"""* SUPPLY AND BIAS
VDD vdd 0 {{vdd}}
XBIAS vdd 0 lota1 iota2 lsf lref ipr imir idac ivx vmon cy cy bng bng bsu bsu bvcp bvcp orcvi_bias
{BIAS_LOADS}

* TRIM DAC AT CODE 32
{code_sources(32)}
XDAC vdd 0 idac t5 t4 t3 t2 t1 t0 ictrl orcvi_trimdac

* VREFI AND VSUB AT MID-SCALE
VREFS vrefs 0 {VREFI}
RREFS vrefs vrefi 1k
VSTEP vsubs vrefs {MID_STEP}
RSUB vsubs vsub 1k

* V-TO-I STAGE FROM ITS LEAVES
* VAMP reads the pass device's current into node A, which orcvi_vi keeps inside.
XOTA2 vdd 0 nodea vsub gate iota2 orcvi_ota2
XPR vdd 0 nodea vrefi ictrl ivx ipr vc vc {STRING_PINS} orcvi_pseudor
{string_junctions("vdd")}
VAMP nodea pass 0
XMIR vdd 0 gate pass iout imir orcvi_mirror
CW1 gate 0 10f
CW2 nodea 0 10f
CW3 iout 0 20f

* LOAD SWEPT BELOW VDD
VLOAD load 0 {{vdd-0.45}}
RLOAD iout load 10k"""


def stage_analyses(vdd):
    lines = []
    for number, room in enumerate(ROOM_STEPS):
        lines += [f"alter VLOAD dc={vdd - room:.4f}", "op",
                  f"let room_{number} = v(vdd) - v(iout)", f"let out_{number} = i(VLOAD)",
                  f"let node_{number} = -i(VAMP)", f"let stage_{number} = v(nodea) - v(vsub)",
                  f"print room_{number} out_{number} node_{number} stage_{number}"]
    return "\n".join(lines)


TRIMDAC_CIRCUIT = f"""* SUPPLY AND BIAS
VDD vdd 0 {{vdd}}
XBIAS vdd 0 lota1 lota2 lsf lref lpr lmir idac livx vmon cy cy bng bng bsu bsu bvcp bvcp orcvi_bias
{BIAS_LOADS}
XLOTA2 lota2 lota2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPR lpr lpr 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLMIR lmir lmir 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRX livx vxref 0 sky130_fd_pr__res_high_po w=0.69 l=1060
VXREF vxref 0 0.709

* CODE PINS
VT5 t5src 0 0
VT4 t4src 0 0
VT3 t3src 0 0
VT2 t2src 0 0
VT1 t1src 0 0
VT0 t0src 0 0
RT5 t5src t5 50
RT4 t4src t4 50
RT3 t3src t3 50
RT2 t2src t2 50
RT1 t1src t1 50
RT0 t0src t0 50

* DAC INTO THE CONTROL PIN
XDUT vdd 0 idac t5 t4 t3 t2 t1 t0 ictrl orcvi_trimdac
VCTRL ictrl 0 0.8"""


def trimdac_analyses(vdd):
    lines = ["op", "let ictrl_0 = i(VCTRL)", "print ictrl_0"]
    for bit in range(6):
        lines.append(f"alter VT{bit} dc={vdd}")
    lines += ["op", "let ictrl_63 = i(VCTRL)", "print ictrl_63"]
    return "\n".join(lines)


def chain_analyses(vdd):
    # Channel 2 is read with the inputs crossed, so that a channel chosen wrongly moves one of
    # the two reads by 50 nA.
    return "\n".join([
        f"alter VSENSE dc={MIDDLE}", f"alter VSENSE2 dc={LOW}", "op",
        "let iout_chain = i(VLOAD)", "let node_chain = v(iout)", "print iout_chain node_chain",
        f"alter VCH dc={vdd}", f"alter VSENSE dc={LOW}", f"alter VSENSE2 dc={MIDDLE}", "op",
        "let iout_ch2 = i(VLOAD)", "let node_ch2 = v(iout)", "print iout_ch2 node_ch2"])


# LOG READING

def read_values(path, names):
    """Each named value printed once in an ngspice log."""
    if not os.path.isfile(path):
        raise measure.MeasureError(f"no log {path}")
    with open(path) as handle:
        text = handle.read()
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise measure.MeasureError(f"{path} prints {name} {len(found)} times, not once")
        try:
            value = float(found[0])
        except ValueError:
            raise measure.MeasureError(f"{path}: {name} = {found[0]!r} is no number") from None
        if not math.isfinite(value):
            raise measure.MeasureError(f"{path}: {name} = {found[0]} is not finite")
        values[name] = value
    return values


# MODEL RUN

PARAMETERS = ["SubtractGain", "OffsetV", "SubtractGain2", "Offset2V", "ForceGain", "ForceOffsetV", "StageOffsetV",
              "R32Ohm", "RSlopePerK", "RCurvePerK2", "RSupplyPerV", "K0", "MirrorRatio", "MirrorSlopePerV", "HeadroomV"]


def model_bench(parameters, points):
    """A testbench that applies each point's pins in turn and prints the model's IOUT."""
    overrides = ",\n        ".join(f".{name}({parameters[name]!r})" for name in PARAMETERS)
    steps = []
    for number, point in enumerate(points):
        pins = dict(PIN_DEFAULTS, **point)
        unknown = set(pins) - set(PIN_DEFAULTS)
        if unknown:
            raise measure.MeasureError(f"the model has no pins {sorted(unknown)}")
        steps.append(f"        vin = {pins['vin']!r}; vin2 = {pins['vin2']!r}; vforce = {pins['vforce']!r}; "
                     f"vdd = {pins['vdd']!r}; temp_c = {pins['temp_c']!r}; v_iout = {pins['v_iout']!r};\n"
                     f"        trim = 6'd{int(pins['trim'])}; test_mode = 1'b{int(pins['test_mode'])}; "
                     f"ch = 1'b{int(pins['ch'])};\n"
                     f"        #1 $display(\"read_{number} = %.9e\", iout);")
    body = "\n".join(steps)
    return f"""module model_bench;
    real vin, vin2, vforce, vdd, temp_c, v_iout, iout;
    real vref810 = {VREF};
    logic [5:0] trim;
    logic test_mode, ch;

    orcvi_model #(
        {overrides}
    ) dut (.vin(vin), .vin2(vin2), .vforce(vforce), .vref810(vref810), .vdd(vdd), .temp_c(temp_c),
           .v_iout(v_iout), .trim(trim), .test_mode(test_mode), .ch(ch), .iout(iout));

    initial begin
{body}
        $finish;
    end
endmodule
"""


PIN_DEFAULTS = {"vin": MIDDLE, "vin2": MIDDLE, "vforce": MIDDLE, "vdd": NOMINAL_VDD, "temp_c": NOMINAL_TEMP,
                "v_iout": NOMINAL_VDD - LOAD_ROOM, "trim": 32, "test_mode": 0, "ch": 0}


def run_icarus(folder, name, text, timeout=120):
    """Builds a testbench around the model in Icarus and runs it; gives the log's path."""
    bench = os.path.join(folder, name + ".sv")
    with open(bench, "w") as handle:
        handle.write(text)
    binary = os.path.join(folder, name + ".vvp")
    log = os.path.join(folder, name + ".log")
    with open(log, "w") as handle:
        for command in (["iverilog", "-g2012", "-o", binary, os.path.join(ROOT, "rtl", "orcvi_model.sv"), bench],
                        ["vvp", "-n", binary]):
            if subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, timeout=timeout).returncode != 0:
                raise measure.MeasureError(f"{command[0]} failed on the model, see {log}")
    return log


def model_reads(folder, parameters, points, name="model_bench"):
    """The model's IOUT at each point, from one Icarus run."""
    log = run_icarus(folder, name, model_bench(parameters, points))
    names = [f"read_{number}" for number in range(len(points))]
    values = read_values(log, names)
    return [values[name] for name in names]


def run_model(folder, parameters, temp, vdd, v_iout, **pins):
    """The model at 820, 870 and 920 mV on the run's corner."""
    points = [dict(pins, vin=volts, temp_c=temp, vdd=vdd, v_iout=v_iout) for volts in (LOW, MIDDLE, HIGH)]
    low, middle, high = model_reads(folder, parameters, points)
    return {"model_low": low, "model_mid": middle, "model_high": high}


# BLOCK RUNS

def fit_parameters(folder, header_path, netlist, temp, vdd):
    header = trimbench.header_text(header_path, temp, vdd)

    measure.run_deck("pseudor", block_deck("orcvi model: pseudo-resistor at code 32 at mid-scale", header,
                                           netlist, PSEUDOR_CIRCUIT, pseudor_analyses()), folder)
    names = [f"r_t{int(t)}" for t in TEMPS] + ["r_vlow", "r_vhigh"]
    r = read_values(os.path.join(folder, "pseudor.log"), names)
    parameters = {}
    string = temperature_fit(list(TEMPS), [r[f"r_t{int(t)}"] for t in TEMPS])
    parameters["R32Ohm"] = string["r32_ohm"]
    parameters["RSlopePerK"] = string["slope_per_k"]
    parameters["RCurvePerK2"] = string["curve_per_k2"]
    parameters["RSupplyPerV"] = supply_fit(r["r_vlow"], r["r_vhigh"], r["r_t27"])

    measure.run_deck("subtractor", block_deck("orcvi model: subtractor in both modes and on both channels",
                                              header, netlist, SUBTRACTOR_CIRCUIT, subtractor_analyses(vdd)),
                     folder)
    parameters.update(subtractor_parameters(os.path.join(folder, "subtractor.log")))

    measure.run_deck("trimdac", block_deck("orcvi model: trim DAC at codes 0 and 63", header, netlist,
                                           TRIMDAC_CIRCUIT, trimdac_analyses(vdd)), folder)
    d = read_values(os.path.join(folder, "trimdac.log"), ["ictrl_0", "ictrl_63"])
    parameters["K0"] = k0_fit(d["ictrl_0"], d["ictrl_63"])

    measure.run_deck("mirror", block_deck("orcvi model: mirror against its node voltage", header, netlist,
                                          STAGE_CIRCUIT, stage_analyses(vdd)), folder)
    names = []
    for number in range(len(ROOM_STEPS)):
        names += [f"room_{number}", f"out_{number}", f"node_{number}", f"stage_{number}"]
    d = read_values(os.path.join(folder, "mirror.log"), names)
    count = len(ROOM_STEPS)
    mirror = mirror_fit([d[f"room_{n}"] for n in range(count)], [d[f"out_{n}"] for n in range(count)],
                        [d[f"node_{n}"] for n in range(count)])
    parameters["MirrorRatio"] = mirror["ratio"]
    parameters["MirrorSlopePerV"] = mirror["slope_per_v"]
    parameters["HeadroomV"] = mirror["headroom_v"]
    parameters["StageOffsetV"] = d[f"stage_{ROOM_STEPS.index(LOAD_ROOM)}"]
    return parameters


def chain_at_middle(folder, header_path, netlist, temp, vdd):
    """IOUT and its node at 870 mV and code 32, on channel 1 and on channel 2."""
    header = trimbench.header_text(header_path, temp, vdd)
    measure.run_deck("chain", trimbench.deck(header, netlist, 32, False, chain_analyses(vdd)), folder)
    values = read_values(os.path.join(folder, "chain.log"), ["iout_chain", "node_chain", "iout_ch2", "node_ch2"])
    check_alive(values["iout_chain"])
    check_alive(values["iout_ch2"])
    check_selected(values["iout_chain"], values["iout_ch2"])
    return values


def check_alive(iout, least=LEAST_OUTPUT):
    """A chain that sources next to nothing at mid-scale is dead, and the model is not compared."""
    if not iout > least:
        raise measure.MeasureError(f"the chain sources {iout * 1e9:.3g} nA at {MIDDLE * 1000:.0f} mV, "
                                   f"under {least * 1e9:.3g} nA: no working circuit to compare")


def check_selected(channel1, channel2, tolerance=SELECTION_TOLERANCE):
    """Both channels read at 870 mV with the other input at 820 mV must agree, or CH chose wrongly."""
    if not (math.isfinite(channel1) and math.isfinite(channel2)):
        raise measure.MeasureError(f"the channels read {channel1:g} A and {channel2:g} A")
    if abs(channel2 - channel1) > tolerance:
        raise measure.MeasureError(f"channel 1 sources {channel1 * 1e9:.3f} nA and channel 2 {channel2 * 1e9:.3f} nA "
                                   f"at {MIDDLE * 1000:.0f} mV, more than {tolerance * 1e9:.3g} nA apart: "
                                   "CH did not choose the input")


# CHANNEL 2 AGAINST THE TRANSISTORS

def point_error(model, chain):
    """Distance between model and transistors at one point, in nA."""
    if not (math.isfinite(model) and math.isfinite(chain)):
        raise measure.MeasureError(f"the model gives {model:g} A and the transistors {chain:g} A")
    return abs(model - chain) * 1e9


def compare_channel2(folder, parameters, temp, vdd, chain):
    """The model on channel 2 at the chain's point: VIN2 at 870 mV, VIN at 820 mV, code 32."""
    point = {"vin": LOW, "vin2": MIDDLE, "ch": 1, "temp_c": temp, "vdd": vdd, "v_iout": chain["node_ch2"],
             "trim": 32}
    (read,) = model_reads(folder, parameters, [point], name="model_ch2")
    return {"model": read, "error_na": point_error(read, chain["iout_ch2"])}


# CODES AGAINST THE TRANSISTORS

CODE_ENDS = (0, 63)


def compared_codes(trimmed):
    """Codes 0 and 63 and the tester's code, each once."""
    if isinstance(trimmed, bool) or not isinstance(trimmed, int) or not 0 <= trimmed <= 63:
        raise measure.MeasureError(f"the trim gave code {trimmed!r}, not one of 0 to 63")
    return sorted(set(CODE_ENDS) | {trimmed})


def codes_error(model, chain):
    """Largest distance between model and transistors over the codes, in nA, and its code."""
    if not model or sorted(model) != sorted(chain):
        raise measure.MeasureError(f"the model was read at codes {sorted(model)} and the transistors at "
                                   f"{sorted(chain)}")
    errors = {}
    for code in model:
        if not (math.isfinite(model[code]) and math.isfinite(chain[code])):
            raise measure.MeasureError(f"code {code} has no finite current to compare")
        errors[code] = abs(model[code] - chain[code]) * 1e9
    worst = max(errors, key=lambda code: errors[code])
    return {"error_na": errors[worst], "worst_code": worst}


def chain_at_code(folder, header_path, netlist, temp, vdd, code):
    header = trimbench.header_text(header_path, temp, vdd)
    name = f"chain_code{code}"
    analyses = (f"alter VSENSE dc={MIDDLE}\nop\nlet iout_code{code} = i(VLOAD)\nlet node_code{code} = v(iout)\n"
                f"print iout_code{code} node_code{code}")
    measure.run_deck(name, trimbench.deck(header, netlist, code, False, analyses), folder)
    values = read_values(os.path.join(folder, name + ".log"), [f"iout_code{code}", f"node_code{code}"])
    check_alive(values[f"iout_code{code}"])
    return values[f"iout_code{code}"], values[f"node_code{code}"]


def compare_codes(folder, header_path, netlist, temp, vdd, parameters, known):
    """The model against the chain at 870 mV at either end of the trim and at the tester's code.
    known holds the chain's (IOUT, node) already read at some code, which is not run again."""
    trimmed, _ = trimbench.tester_code(folder, header_path, netlist)
    codes = compared_codes(trimmed)
    chain = {code: known[code] if code in known else chain_at_code(folder, header_path, netlist, temp, vdd, code)
             for code in codes}
    points = [{"vin": MIDDLE, "temp_c": temp, "vdd": vdd, "v_iout": chain[code][1], "trim": code}
              for code in codes]
    reads = model_reads(folder, parameters, points, name="model_codes")
    result = codes_error(dict(zip(codes, reads)), {code: chain[code][0] for code in codes})
    result["trimmed_code"] = trimmed
    return result


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header_path = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        temp = float(os.environ["SIGNOFF_TEMP"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"model.py: the run's environment is incomplete ({error})", file=sys.stderr)
        return 2
    try:
        parameters = fit_parameters(folder, header_path, netlist, temp, vdd)
        chain = chain_at_middle(folder, header_path, netlist, temp, vdd)
        with open(os.path.join(folder, "parameters.txt"), "w") as handle:
            for name in PARAMETERS:
                handle.write(f"{name} = {parameters[name]!r}\n")
        model = run_model(folder, parameters, temp, vdd, chain["node_chain"])
        channel2 = compare_channel2(folder, parameters, temp, vdd, chain)
        codes = compare_codes(folder, header_path, netlist, temp, vdd, parameters,
                              {32: (chain["iout_chain"], chain["node_chain"])})
    except (measure.MeasureError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1
    figures = {
        "error_na": abs(model["model_mid"] - chain["iout_chain"]) * 1e9,
        "iout_mid_na": model["model_mid"] * 1e9,
        "gain": (model["model_high"] - model["model_low"]) / (HIGH - LOW) * 1e6,
        "chain_iout_mid_na": chain["iout_chain"] * 1e9,
        "offset_mv": parameters["OffsetV"] * 1e3,
        "r32_mohm": parameters["R32Ohm"] * 1e-6,
        "k0": parameters["K0"],
        "mirror_ratio": parameters["MirrorRatio"],
        "codes_error_na": codes["error_na"],
        "codes_worst_code": codes["worst_code"],
        "trimmed_code": codes["trimmed_code"],
        "ch2_error_na": channel2["error_na"],
        "ch2_iout_mid_na": channel2["model"] * 1e9,
        "ch2_chain_iout_mid_na": chain["iout_ch2"] * 1e9,
        "ch2_offset_mv": parameters["Offset2V"] * 1e3,
    }
    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
