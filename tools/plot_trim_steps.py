#!/usr/bin/env python3
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import measure  # noqa: E402
from plot_gain_error import PlotError, run_name  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
CODES = 64
BASE_UNITS = 64
RECORD = os.path.join("doc", "records", "trim_codes.rst")
TABLE_TITLE = "Gain at every code"
PNG = os.path.join("doc", "trim_steps.png")


# RESISTANCE STEPS

def resistance_steps(codes, current):
    """Step of R from each code to the next in percent, R(k) / R(k + 1) - 1 with R proportional to 1/ICTRL."""
    pairs = sorted(zip(codes, current))
    if [code for code, _ in pairs] != [float(code) for code in range(CODES)]:
        raise PlotError(f"the DAC data must hold every code from 0 to {CODES - 1} once")
    values = [value for _, value in pairs]
    if min(values) <= 0:
        raise PlotError("a code gave no control current")
    return [(upper / lower - 1) * 100 for lower, upper in zip(values, values[1:])]


def corner_steps(run, corner):
    path = os.path.join(run, "spec", "trimdac", corner, "trimdac.dat")
    try:
        columns = measure.read_table(path)
        return resistance_steps(measure.column(columns, "code"), measure.column(columns, "ictrl"))
    except (measure.MeasureError, PlotError) as error:
        raise PlotError(f"{path}: {error}") from None


# GAIN FROM THE RECORD

def record_gains(path):
    """Each corner's gain over the codes from the record's table; None for a corner that failed."""
    if not os.path.isfile(path):
        raise PlotError(f"no record {path}")
    with open(path) as handle:
        lines = handle.read().splitlines()
    if TABLE_TITLE not in lines:
        raise PlotError(f"{path} has no section {TABLE_TITLE!r}")
    borders = [index for index in range(lines.index(TABLE_TITLE), len(lines))
               if lines[index].startswith("=") and set(lines[index]) <= {"=", " "}]
    if len(borders) < 3:
        raise PlotError(f"{path}: the table under {TABLE_TITLE!r} is not complete")
    border = lines[borders[0]]
    spans = []
    start = 0
    for piece in border.split(" "):
        if piece:
            spans.append((start, start + len(piece)))
        start += len(piece) + 1

    def cells(line):
        return [line[begin:(spans[number + 1][0] if number + 1 < len(spans) else len(line))].strip()
                for number, (begin, _) in enumerate(spans)]

    header = cells(lines[borders[0] + 1])
    rows = [cells(line) for line in lines[borders[1] + 1:borders[2]]]
    if [row[0] for row in rows] != [str(code) for code in range(CODES)]:
        raise PlotError(f"{path}: the table does not hold codes 0 to {CODES - 1} in order")
    gains = {}
    for corner in CORNERS:
        label = f"{corner} gain"
        if label not in header:
            raise PlotError(f"{path}: the table has no column {label!r}")
        texts = [row[header.index(label)] for row in rows]
        if all(text == "failed" for text in texts):
            gains[corner] = None
            continue
        try:
            gains[corner] = [float(text) for text in texts]
        except ValueError:
            raise PlotError(f"{path}: the column {label!r} holds a value that is no number") from None
    return gains


def record_run(path):
    """The command that made the record and when its run ended, from the record's Run section."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    for index, line in enumerate(lines[:-2]):
        match = re.match(r"The run ended on (.+) with::$", line)
        if match and not lines[index + 1].strip() and lines[index + 2].startswith("    "):
            return f"{lines[index + 2].strip()}, ended {match.group(1)}"
    raise PlotError(f"{path} names no command")


# PLOT

def main(argv):
    if len(argv) != 2:
        print("usage: plot_trim_steps.py RUN_FOLDER (for example build/signoff/orcvi)", file=sys.stderr)
        return 2
    run = argv[1]
    try:
        steps = {corner: corner_steps(run, corner) for corner in CORNERS}
        name = run_name(run)
        gains = record_gains(RECORD) if os.path.isfile(RECORD) else None
        command = record_run(RECORD) if gains else None
    except PlotError as error:
        print(f"plot_trim_steps.py: {error}", file=sys.stderr)
        return 1
    rows = 2 if gains else 1
    # Matplotlib is loaded only to draw, so that the readers above run where it is missing.
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, panels = plt.subplots(rows, 1, figsize=(5.0, 2.0 + 1.6 * rows), dpi=100, sharex=True, squeeze=False)
    panels = [axes for (axes,) in panels]
    ideal = [100 / (BASE_UNITS + code) for code in range(CODES - 1)]
    styles = dict(zip(CORNERS, ("-", "--", "-.")))
    for corner in CORNERS:
        panels[0].plot(range(1, CODES), steps[corner], linewidth=1, linestyle=styles[corner], label=corner)
    panels[0].plot(range(1, CODES), ideal, color="grey", linestyle=":", linewidth=1, label="1 nA x (64 + code)")
    panels[0].set_ylabel("R step from code below (%)", fontsize=8)
    panels[0].set_ylim(bottom=0)
    panels[0].legend(fontsize=7)
    caption = f"R steps: trimdac bench of the signoff run of {name}, {run}"
    if gains:
        for corner in CORNERS:
            if gains[corner] is not None:
                panels[1].plot(range(CODES), gains[corner], linewidth=1, linestyle=styles[corner], label=corner)
        panels[1].axhline(1.0, color="grey", linestyle=":", linewidth=1)
        panels[1].set_ylabel("Full-scale gain (uA/V)", fontsize=8)
        failed = [corner for corner in CORNERS if gains[corner] is None]
        caption += f"\ngain: {command}" + (f", no data at {', '.join(failed)}" if failed else "")
    panels[-1].set_xlabel("Trim code", fontsize=8)
    for axes in panels:
        axes.tick_params(labelsize=7)
        axes.grid(True, linewidth=0.3)
    figure.text(0.01, 0.01, caption, fontsize=5.5, color="grey")
    figure.tight_layout(rect=(0, 0.025 * caption.count("\n") + 0.035, 1, 1))
    os.makedirs(os.path.dirname(PNG), exist_ok=True)
    figure.savefig(PNG)
    print(f"wrote {PNG} from {run}" + (f" and {RECORD}" if gains else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
