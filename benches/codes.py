#!/usr/bin/env python3
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402

CODES = 64
LOW = 0.820
MIDDLE = 0.870
HIGH = 0.920
TARGET_GAIN_UAV = 1.0
DATA = "codes.dat"
TABLE = "gains.dat"
COLUMNS = ("iout820", "iout870", "iout920")


# DECK TEXT

def code_loop(count):
    """Control lines that step the code sources through every code and read IOUT at three inputs."""
    lines = [
        "op",
        "set dataplot = $curplot",
        "let vhigh = v(vdd)",
        f"let code = vector({count})",
    ]
    lines += [f"let {name} = vector({count})" for name in COLUMNS]
    lines += [
        "",
        "* ONE THREE-POINT SWEEP A CODE",
        "* Every dc opens a plot of its own, so the currents are carried back to the data plot as text.",
        "let k = 0",
        f"while k < {count}",
        "  let rest = k",
    ]
    for bit in range(5, 0, -1):
        weight = 1 << bit
        lines += [f"  let level{bit} = floor(rest / {weight}) * vhigh",
                  f"  let rest = rest - {weight} * floor(rest / {weight})"]
    lines.append("  let level0 = rest * vhigh")
    lines += [f"  alter VT{bit} dc = $&level{bit}" for bit in range(5, -1, -1)]
    lines.append(f"  dc VSENSE {LOW:.3f} {HIGH:.3f} {MIDDLE - LOW:.3f}")
    for point, name in enumerate(COLUMNS):
        lines += [f"  let reading = i(VLOAD)[{point}]", f"  set {name}text = \"$&reading\""]
    lines += ["  set codeplot = $curplot", "  setplot $dataplot", "  destroy $codeplot"]
    lines += [f"  let {name}[k] = ${name}text" for name in COLUMNS]
    lines += ["  let k = k + 1", "end", "", "setscale code", f"wrdata {DATA} {' '.join(COLUMNS)}"]
    return "\n".join(lines)


def deck(header, netlist):
    sources = "\n".join(f"VT{bit} t{bit}src 0 0\nRT{bit} t{bit}src t{bit} 50" for bit in range(5, -1, -1))
    return f"""orcvi full-scale gain at every trim code
.include {header}
.include {netlist}
.include {ROOT}/spice/orcvi_vi.spice
.include {ROOT}/spice/orcvi.spice
.include {ROOT}/benches/pins.spice

* SUPPLY AND SOURCES
VDD vdd 0 {{vdd}}
VSENSE sense 0 {MIDDLE}
RSENSE sense vin 1k
VSENSE2 sense2 0 0.82
RSENSE2 sense2 vin2 1k
VFORCES forcesrc 0 {MIDDLE}
RFORCES forcesrc vforce 1k

* TRIM CODE AND NORMAL MODE
{sources}
RTM 0 tm 50
RCH 0 ch 50
RS1 0 s1 50
RS0 0 s0 50

XDUT vdd 0 vin vin2 ch vref810 vforce iout atest t5 t4 t3 t2 t1 t0 tm s1 s0 orcvi

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
{code_loop(CODES)}
quit
.endc
.end
"""


# FIGURES

def gains(low, high):
    """Full-scale gain of each code in uA/V, from IOUT at 820 and 920 mV in A."""
    if len(low) != len(high) or not low:
        raise measure.MeasureError("the gain needs paired readings at both ends of the range")
    return [(top - bottom) / (HIGH - LOW) * 1e6 for bottom, top in zip(low, high)]


def steps(values):
    """Step of each code against the code below it, in percent of the lower code's gain."""
    if len(values) < 2:
        raise measure.MeasureError("a step needs two or more codes")
    if min(values) <= 0:
        raise measure.MeasureError("a code's full-scale gain is not positive")
    return [(upper / lower - 1) * 100 for lower, upper in zip(values, values[1:])]


def nearest_unity(values, target=TARGET_GAIN_UAV):
    return min(range(len(values)), key=lambda code: (abs(values[code] - target), code))


def code_figures(codes, low, middle, high):
    if [round(code) for code in codes] != list(range(CODES)) or any(abs(c - round(c)) > 1e-9 for c in codes):
        raise measure.MeasureError(f"the data must hold every code from 0 to {CODES - 1} once, in order")
    if not len(low) == len(middle) == len(high) == CODES:
        raise measure.MeasureError("each code needs a reading at 820, 870 and 920 mV")
    values = gains(low, high)
    rises = steps(values)
    largest = max(range(len(rises)), key=lambda index: (abs(rises[index]), -index))
    unity = nearest_unity(values)
    return {
        "gain_code0_uav": values[0],
        "gain_code32_uav": values[32],
        "gain_code63_uav": values[-1],
        "iout_mid_code32_na": middle[32] * 1e9,
        "max_gain_step_pct": abs(rises[largest]),
        "max_gain_step_code": largest + 1,
        "min_gain_step_pct": min(rises),
        "monotonic": 1 if min(rises) > 0 else 0,
        "unity_code": unity,
        "unity_gain_uav": values[unity],
        "unity_margin": min(unity, CODES - 1 - unity),
    }


def write_table(path, codes, low, middle, high):
    values = gains(low, high)
    with open(path, "w") as handle:
        handle.write("code iout820_na iout870_na iout920_na gain_uav\n")
        for code, bottom, centre, top, gain in zip(codes, low, middle, high, values):
            handle.write(f"{round(code)} {bottom * 1e9:.5f} {centre * 1e9:.5f} {top * 1e9:.5f} {gain:.6f}\n")


def folder_figures(folder):
    columns = measure.read_table(os.path.join(folder, DATA))
    codes = measure.column(columns, "code")
    readings = [measure.column(columns, name) for name in COLUMNS]
    figures = code_figures(codes, *readings)
    write_table(os.path.join(folder, TABLE), codes, *readings)
    return figures


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"codes.py: the run's environment is incomplete ({error})", file=sys.stderr)
        return 2
    try:
        measure.run_deck("codes", deck(header, netlist), folder)
        figures = folder_figures(folder)
    except measure.MeasureError as error:
        print(f"codes.py: {error}", file=sys.stderr)
        return 1
    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
