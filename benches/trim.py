#!/usr/bin/env python3
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402
from tester import trim  # noqa: E402

TRIM_TEMP = 27.0
TRIM_VDD = 1.80
FORCE_LOW = 0.830
FORCE_HIGH = 0.910
SUPPLY_LOW = 1.62
SUPPLY_HIGH = 1.98

# A core unit of the bias, whose working point neither the code nor the input moves. Its
# threshold, read at 27 C and 1.80 V in both decks, shows that they drew the same mismatch. An
# extracted bias names its devices by number, so the unit is looked up in the run's netlist.
WITNESS_CELL = "orcvi_bias"
WITNESS_PATH = "xdut.xbias"
WITNESS_MODEL = "sky130_fd_pr__nfet_01v8"
WITNESS_SIZE = {"w": 2.0, "l": 8.0}
WITNESS_TOLERANCE_MV = 0.01
LIMITS = os.path.join(ROOT, "signoff", "orcvi.limits.toml")


# DECK TEXT

def header_text(path, temp, vdd):
    """The corner's model header with its temperature and supply replaced."""
    lines = []
    seen = set()
    with open(path) as handle:
        for line in handle:
            if re.match(r"\s*\.temp\b", line, re.I):
                lines.append(f".temp {temp}\n")
                seen.add("temp")
            elif re.match(r"\s*\.param\s+vdd\s*=", line, re.I):
                lines.append(f".param vdd={vdd}\n")
                seen.add("vdd")
            else:
                lines.append(line)
    if seen != {"temp", "vdd"}:
        raise measure.MeasureError(f"{path} sets no .temp or no vdd parameter")
    return "".join(lines)


def code_sources(code):
    bits = [(code >> bit) & 1 for bit in range(5, -1, -1)]
    lines = []
    for number, bit in zip(range(5, -1, -1), bits):
        node = "high" if bit else "0"
        lines.append(f"RT{number} {node} t{number} 50")
    return "\n".join(lines)


def deck(header, netlist, code, test_mode, analyses):
    mode = "high" if test_mode else "0"
    return f"""orcvi trim bench at code {code}
{header}
.include {netlist}
.include {ROOT}/spice/orcvi_vi.spice
.include {ROOT}/spice/orcvi.spice
.include {ROOT}/benches/pins.spice

* SUPPLY AND SOURCES
VDD vdd 0 {{vdd}}
VSENSE sense 0 0.87
RSENSE sense vin 1k
VSENSE2 sense2 0 0.82
RSENSE2 sense2 vin2 1k
VFORCES forcesrc 0 0.87
RFORCES forcesrc vforce 1k

* TRIM CODE AND MODE
{code_sources(code)}
RTM {mode} tm 50
VCH chsrc 0 0
RCH chsrc ch 50
RS1 0 s1 50
RS0 0 s0 50

XDUT vdd 0 vin vin2 ch vref810 vforce iout atest t5 t4 t3 t2 t1 t0 tm s1 s0 orcvi

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
{analyses}
quit
.endc
.end
"""


def witness_name(netlist):
    """Threshold of the first core unit of the bias in the netlist, as ngspice names it."""
    if not os.path.isfile(netlist):
        raise measure.MeasureError(f"no netlist {netlist}")
    inside = False
    with open(netlist) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            if fields[0].lower() == ".subckt":
                inside = len(fields) > 1 and fields[1] == WITNESS_CELL
            elif fields[0].lower() == ".ends":
                inside = False
            elif inside and fields[0][0] in "xX" and WITNESS_MODEL in fields:
                sizes = dict(field.lower().split("=", 1) for field in fields if "=" in field)
                try:
                    if all(abs(float(sizes[key]) - value) < 1e-9 for key, value in WITNESS_SIZE.items()):
                        return f"@m.{WITNESS_PATH}.{fields[0].lower()}.m{WITNESS_MODEL}[vth]"
                except (KeyError, ValueError):
                    raise measure.MeasureError(f"{netlist}: no size on {fields[0]}") from None
    raise measure.MeasureError(f"{netlist} has no {WITNESS_MODEL} w=2 l=8 in {WITNESS_CELL}")


def witness_line(netlist):
    return f"op\nlet witness_mv = {witness_name(netlist)} * 1000\nprint witness_mv"


def read_witness(folder, name):
    with open(os.path.join(folder, name + ".log")) as handle:
        values = re.findall(r"^witness_mv\s*=\s*(\S+)", handle.read(), re.M)
    if len(values) != 1:
        raise measure.MeasureError(f"{name}.log holds {len(values)} witness thresholds, not 1")
    return float(values[0])


# TRIM AND MEASUREMENT

def tester_code(folder, header_path, netlist):
    header = header_text(header_path, TRIM_TEMP, TRIM_VDD)
    analyses = (f"dc VFORCES {FORCE_LOW} {FORCE_HIGH} {FORCE_HIGH - FORCE_LOW:.3f}\n"
                "let iout = i(VLOAD)\nwrdata trimread.dat iout\n" + witness_line(netlist))
    measure.run_deck("trimread", deck(header, netlist, 32, True, analyses), folder)
    columns = measure.read_table(os.path.join(folder, "trimread.dat"))
    volts = measure.column(columns, "v-sweep")
    amps = measure.column(columns, "iout")
    if len(volts) != 2:
        raise measure.MeasureError(f"the trim read gave {len(volts)} points, not 2")
    return trim.trim_code(list(zip(volts, amps))), read_witness(folder, "trimread")


def supply_sweeps():
    """Full-scale reads at 27 C and either end of the supply, in the trimmed deck."""
    lines = []
    for name, volts in (("supply_low", SUPPLY_LOW), ("supply_high", SUPPLY_HIGH)):
        lines += [f"alterparam vdd={volts}", "reset", f"option temp={TRIM_TEMP:g}",
                  "dc VSENSE 0.82 0.92 0.1", "let iout = i(VLOAD)", f"wrdata {name}.dat iout"]
    return "\n".join(lines)


def corner_point(name, limits=LIMITS):
    """Temperature and supply of a corner as the limits define it, or None for another corner."""
    with open(limits, "rb") as handle:
        corners = tomllib.load(handle).get("corner", [])
    for corner in corners:
        if corner.get("name") == name:
            return float(corner["temp"]), float(corner["vdd"])
    return None


def full_measurement(header_path, corner, temp, vdd, limits=LIMITS):
    """Nonlinearity and compliance are rows at each corner's own temperature and supply, on
    nominal devices. Elsewhere on the gain-error grid, and on mismatch samples, only the gain
    error and the code are judged, so those runs read the output at 820, 870 and 920 mV alone."""
    if mismatch_on(header_path):
        return False
    point = corner_point(corner, limits)
    if point is None:
        return True
    return abs(temp - point[0]) < 1e-9 and abs(vdd - point[1]) < 1e-9


def mismatch_on(path):
    """True where the corner's header switches the kit's device mismatch on."""
    with open(path) as handle:
        return re.search(r"^\s*\.param\s+MC_MM_SWITCH\s*=\s*1\b", handle.read(), re.I | re.M) is not None


def sweep_analyses(source, stem, vdd, full):
    """The input sweep of one channel, and at full measurement its load sweep at 920 mV."""
    if not full:
        return f"dc {source} 0.82 0.92 0.05\nlet iout = i(VLOAD)\nwrdata {stem}sweep.dat iout\n"
    return (f"dc {source} 0.82 0.92 0.005\nlet iout = i(VLOAD)\nwrdata {stem}sweep.dat iout\n"
            f"alter {source} dc=0.92\n"
            f"dc VLOAD {vdd - 0.6:.4f} {vdd - 0.3:.4f} 0.01\nlet iout = i(VLOAD)\nwrdata {stem}load.dat iout\n"
            f"alter {source} dc=0.87\n")


def channel_figures(folder, stem, full):
    sweep = measure.read_table(os.path.join(folder, stem + "sweep.dat"))
    vin, iout = measure.column(sweep, "v-sweep"), measure.column(sweep, "iout")
    if not full:
        return measure.trim_gain_figures(vin, iout)
    load = measure.read_table(os.path.join(folder, stem + "load.dat"))
    return measure.trim_figures(vin, iout, measure.column(load, "iout"))


def second_channel_analyses(vdd, full):
    """Channel 2 from the same trim, its unselected input at the bottom of the range."""
    return (f"alter VCH dc={vdd}\nalter VSENSE2 dc=0.87\nalter VSENSE dc=0.82\n"
            + sweep_analyses("VSENSE2", "ch2_", vdd, full)
            + "alter VCH dc=0\nalter VSENSE2 dc=0.82\nalter VSENSE dc=0.87\n")


def trimmed_figures(folder, header_path, netlist, code, temp, vdd, supply=False, full=True, second=True):
    header = header_text(header_path, temp, vdd)
    analyses = sweep_analyses("VSENSE", "", vdd, full)
    if second:
        analyses += second_channel_analyses(vdd, full)
    if supply:
        analyses += supply_sweeps() + "\n"
    analyses += (f"alterparam vdd={TRIM_VDD}\nreset\noption temp={TRIM_TEMP:g}\n" + witness_line(netlist))
    measure.run_deck("trimmed", deck(header, netlist, code, False, analyses), folder)
    figures = channel_figures(folder, "", full)
    if second:
        figures.update({"ch2_" + name: value for name, value in channel_figures(folder, "ch2_", full).items()})
    if supply:
        reads = []
        for name in ("supply_low", "supply_high"):
            columns = measure.read_table(os.path.join(folder, name + ".dat"))
            reads.append((measure.column(columns, "v-sweep"), measure.column(columns, "iout")))
        figures["supply_change_pct"] = measure.supply_change(*reads[0], *reads[1])
    figures["code"] = code
    figures["code_margin"] = min(code, 63 - code)
    return figures, read_witness(folder, "trimmed")


def same_draw(first, second):
    """Both decks of one sample must show one threshold for the witness device."""
    if abs(first - second) > WITNESS_TOLERANCE_MV:
        raise measure.MeasureError(f"the two decks drew different mismatch: the witness threshold is "
                                   f"{first:.4f} mV in the trim read and {second:.4f} mV after trim")


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header_path = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
        temp = float(os.environ["SIGNOFF_TEMP"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"trim.py: the run's environment is incomplete ({error})", file=sys.stderr)
        return 2
    try:
        code, witness_read = tester_code(folder, header_path, netlist)
        supply = abs(temp - TRIM_TEMP) < 1e-9 and abs(vdd - TRIM_VDD) < 1e-9
        # Channel 2 has no mismatch rows, so sampled dies read channel 1 alone.
        figures, witness_trimmed = trimmed_figures(folder, header_path, netlist, code, temp, vdd, supply,
                                                    full=full_measurement(header_path, corner, temp, vdd),
                                                    second=not mismatch_on(header_path))
        same_draw(witness_read, witness_trimmed)
        figures["witness_read_mv"] = witness_read
        figures["witness_trimmed_mv"] = witness_trimmed
    except (measure.MeasureError, ValueError) as error:
        print(f"trim.py: {error}", file=sys.stderr)
        return 1
    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
