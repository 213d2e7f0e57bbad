#!/usr/bin/env python3
import datetime
import json
import os
import re
import sys
import textwrap
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import codes  # noqa: E402
import measure  # noqa: E402

CONFIG = os.path.join(ROOT, "tests", "longsweep.toml")
RECORD = os.path.join(ROOT, "doc", "records", "trim_codes.rst")
TABLE_TITLE = "Gain at every code"
WIDTH = 96


class RecordError(Exception):
    pass


# CONFIGURATION

def read_config(path=CONFIG):
    """Corners and the limit of each row, in words, from the sweep's configuration."""
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    corners = config.get("corner", [])
    limits = {}
    for row in config.get("spec", []):
        unit = row.get("unit", "")
        unit = unit if unit in ("", "%") else " " + unit
        bounds = [f"at least {row['min']:g}{unit}" if "min" in row else "",
                  f"at most {row['max']:g}{unit}" if "max" in row else ""]
        limits[row["name"]] = ", ".join(bound for bound in bounds if bound)
    if not corners or not limits:
        raise RecordError(f"{path} has no corners or no rows")
    return corners, limits


# RUN DATA

def read_report(run, names):
    path = os.path.join(run, "report.json")
    if not os.path.isfile(path):
        raise RecordError(f"no report.json in {run}, so the run did not finish")
    try:
        with open(path) as handle:
            report = json.load(handle)
        spec = report["checks"]["spec"]
        items = {item["name"]: item for item in spec["items"]}
        verdict = report["verdict"]
    except (ValueError, KeyError, TypeError) as error:
        raise RecordError(f"{path} is not a signoff report ({error})") from None
    missing = sorted(set(names) - set(items))
    if missing:
        raise RecordError(f"{path} has no item for {', '.join(missing)}")
    finished = datetime.datetime.fromtimestamp(os.path.getmtime(path))
    return {"verdict": verdict, "items": items, "notes": spec.get("notes", []),
            "seconds": spec.get("seconds"), "finished": finished}


def corner_gains(run, corner):
    """Gains of one corner from the bench's table, or None when the corner wrote none."""
    path = os.path.join(run, "spec", "codes", corner, codes.TABLE)
    if not os.path.isfile(path):
        return None
    columns = measure.read_table(path)
    if measure.column(columns, "code") != [float(code) for code in range(codes.CODES)]:
        raise RecordError(f"{path} does not hold codes 0 to {codes.CODES - 1} in order")
    return measure.column(columns, "gain_uav")


def last_error(run, corner):
    path = os.path.join(run, "spec", "codes", corner, "command.log")
    if not os.path.isfile(path):
        return "the bench left no log"
    with open(path) as handle:
        lines = [line.strip() for line in handle if line.strip()]
    return lines[-1] if lines else "the bench's log is empty"


def netlist_sources(run, corners):
    """Cells of the bench's netlist, split into those extracted from layout and the rest."""
    for corner in corners:
        path = os.path.join(run, "spec", "codes", corner["name"], "cells.spice")
        if os.path.isfile(path):
            break
    else:
        raise RecordError(f"no corner of {run} kept its cells.spice")
    extracted, schematic = [], []
    with open(path) as handle:
        for line in handle:
            match = re.match(r"\*\s+(orcvi_\w+)(,\s*extracted by \w+)?\s*$", line)
            if match:
                (extracted if match.group(2) else schematic).append(match.group(1))
    if not extracted and not schematic:
        raise RecordError(f"{path} names no cell")
    return extracted, schematic


# TEXT

def number(value, digits):
    return f"{value:.{digits}f}"


def rule_departure(values):
    """Code and percent of the largest departure of the gain from the tester's rule, gain32 x (64 + code)/96."""
    departures = [(values[code] / (values[32] * (64 + code) / 96) - 1) * 100 for code in range(len(values))]
    worst = max(range(len(departures)), key=lambda code: (abs(departures[code]), -code))
    return worst, departures[worst]


def simple_table(header, rows):
    widths = [max(len(cell) for cell in column) for column in zip(header, *rows)]
    border = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return "\n".join([border, line(header), border] + [line(row) for row in rows] + [border])


def list_table(title, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines)


def code_table(names, gains):
    header = ["Code"]
    for name in names:
        header += [f"{name} gain", f"{name} step"]
    rows = []
    for code in range(codes.CODES):
        row = [str(code)]
        for name in names:
            values = gains[name]
            if values is None:
                row += ["failed", "failed"]
            elif code == 0:
                row += [number(values[0], 5), "-"]
            else:
                row += [number(values[code], 5), number(codes.steps(values[code - 1:code + 1])[0], 3)]
        rows.append(row)
    return simple_table(header, rows)


def summary_rows(names, gains):
    rows = []
    for name in names:
        values = gains[name]
        if values is None:
            rows.append([name] + ["failed"] * 7)
            continue
        rises = codes.steps(values)
        largest = max(range(len(rises)), key=lambda index: (abs(rises[index]), -index))
        unity = codes.nearest_unity(values)
        worst, departure = rule_departure(values)
        rows.append([name, number(values[0], 4), number(values[32], 4), number(values[-1], 4),
                     f"{rises[largest]:.3f} (code {largest} to {largest + 1})",
                     f"{min(rises):.3f} (code {rises.index(min(rises))} to {rises.index(min(rises)) + 1})",
                     f"{unity} ({values[unity]:.4f} uA/V)", f"{departure:.3f} (code {worst})"])
    return rows


def cells_text(cells, what):
    if not cells:
        return f"no cell ran from {what}"
    return f"{', '.join(cells)} ran from {'its' if len(cells) == 1 else 'their'} {what}"


def record_text(run, command, corners, limits, report, gains, extracted, schematic):
    names = [corner["name"] for corner in corners]
    failed = [name for name in names if gains[name] is None]
    finished = report["finished"].strftime("%Y-%m-%d at %H:%M")
    seconds = report["seconds"]
    duration = f", and its spec check took {seconds / 60:.1f} minutes" if isinstance(seconds, (int, float)) else ""
    lines = [
        f".. Written by tools/record_trim_codes.py from {run}; rerun make trim-codes to change it.",
        "",
        "Full-scale gain at every trim code",
        "==================================",
        "",
        "The whole macro was run at each of the 64 trim codes in normal mode on nominal devices. IOUT",
        "was read at 820, 870 and 920 mV with its node at VDD - 0.45 V. The full-scale gain of a code",
        "is the output change from 820 to 920 mV over 100 mV, and its step is its gain against the",
        "gain of the code below it, in percent. The trim rule is the tester's, which takes the gain",
        "at a code to be the gain at code 32 times (64 + code)/96.",
        "",
        list_table("Corners", ["Name", "Devices", "Supply", "Temperature", "Resistors and capacitors"],
                   [[corner["name"], corner["process"], f"{corner['vdd']:.2f} V", f"{corner['temp']:g} C",
                     corner.get("res", "nominal")] for corner in corners]),
        "",
        "Run",
        "---",
        "",
        f"The run ended on {finished} with::",
        "",
        f"    {command}",
        "",
        textwrap.fill(f"Its verdict was SIGNOFF {report['verdict'].upper()}{duration}. "
                      f"{cells_text(extracted, 'netlists extracted by Magic')}, and "
                      f"{cells_text(schematic, 'schematics')}.", WIDTH),
    ]
    for name in failed:
        lines += ["", textwrap.fill(f"No gains were written at {name}, so its columns read failed. "
                                    f"The bench's log ends with: {last_error(run, name)}", WIDTH)]
    lines += ["", "The run printed these notes on its spec check:", ""]
    lines += [f"* {note}" for note in report["notes"]] or ["* none"]
    rows = [[name, limit, report["items"][name]["status"], report["items"][name]["text"]]
            for name, limit in limits.items()]
    lines += ["", list_table("Rows", ["Row", "Limit", "Status", "Result"], rows), ""]
    lines += ["Results", "-------", "",
              list_table("Gains in uA/V and steps in percent",
                         ["Corner", "Code 0", "Code 32", "Code 63", "Largest step", "Smallest step",
                          "Nearest 1 uA/V", "Off the trim rule"], summary_rows(names, gains)),
              "", TABLE_TITLE, "-" * len(TABLE_TITLE), "",
              "Gains are in uA/V and steps in percent.", "", code_table(names, gains), ""]
    return "\n".join(lines)


def main(argv):
    if len(argv) != 3:
        print("usage: record_trim_codes.py RUN_FOLDER COMMAND", file=sys.stderr)
        return 2
    run, command = argv[1], argv[2]
    try:
        corners, limits = read_config()
        report = read_report(run, limits)
        gains = {corner["name"]: corner_gains(run, corner["name"]) for corner in corners}
        extracted, schematic = netlist_sources(run, corners)
    except (RecordError, measure.MeasureError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"record_trim_codes.py: {error}", file=sys.stderr)
        return 1
    text = record_text(run, command, corners, limits, report, gains, extracted, schematic)
    os.makedirs(os.path.dirname(RECORD), exist_ok=True)
    with open(RECORD, "w") as handle:
        handle.write(text)
    print(f"wrote {os.path.relpath(RECORD, ROOT)} from {run}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
