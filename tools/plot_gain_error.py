#!/usr/bin/env python3
import csv
import json
import math
import os
import sys

CORNERS = ("tt", "ss_cold", "ff_hot")
TEMPERATURES = (0.0, 27.0, 70.0)
SUPPLIES = (1.62, 1.80, 1.98)
ROW = "gain_error"
PNG = os.path.join("doc", "gain_error.png")


class PlotError(Exception):
    pass


# RUN DATA

def parse_where(text):
    """Corner, temperature and supply of a values.csv place such as "ss_cold temp=0 vdd=1.98"."""
    fields = text.split()
    if len(fields) != 3:
        raise PlotError(f"{text!r} is not a corner with temp and vdd")
    settings = {}
    for field in fields[1:]:
        key, equals, value = field.partition("=")
        if not equals or key in settings:
            raise PlotError(f"{text!r} is not a corner with temp and vdd")
        try:
            settings[key] = float(value)
        except ValueError:
            raise PlotError(f"{text!r} holds {value!r}, which is no number") from None
    if set(settings) != {"temp", "vdd"}:
        raise PlotError(f"{text!r} is not a corner with temp and vdd")
    return fields[0], settings["temp"], settings["vdd"]


def read_gain_errors(path, row=ROW):
    """Gain error in percent at each corner, temperature and supply, from a run's spec/values.csv."""
    if not os.path.isfile(path):
        raise PlotError(f"no values file {path}")
    points = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if not {"row", "where", "value", "unit"} <= set(reader.fieldnames or []):
            raise PlotError(f"{path} has no row, where, value and unit columns")
        for line in reader:
            if line["row"] != row:
                continue
            if line["unit"] != "%":
                raise PlotError(f"{path}: {row} at {line['where']} is in {line['unit']!r}, not %")
            corner, temperature, supply = parse_where(line["where"])
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise PlotError(f"{path}: {row} at {line['where']} reads {line['value']!r}") from None
            if not math.isfinite(value):
                raise PlotError(f"{path}: {row} at {line['where']} reads {line['value']}")
            key = (corner, round(temperature, 3), round(supply, 3))
            if key in points:
                raise PlotError(f"{path}: {row} at {line['where']} appears twice")
            points[key] = value
    missing = [f"{corner} temp={temperature:g} vdd={supply:g}" for corner in CORNERS
               for temperature in TEMPERATURES for supply in SUPPLIES
               if (corner, temperature, supply) not in points]
    if missing:
        raise PlotError(f"{path} has no {row} at {', '.join(missing)}")
    return points


def run_name(run):
    path = os.path.join(run, "report.json")
    try:
        with open(path) as handle:
            return json.load(handle)["name"]
    except (OSError, ValueError, KeyError, TypeError):
        raise PlotError(f"{path} is missing or names no configuration") from None


# PLOT

def main(argv):
    if len(argv) != 2:
        print("usage: plot_gain_error.py RUN_FOLDER (for example build/signoff/orcvi)", file=sys.stderr)
        return 2
    run = argv[1]
    try:
        points = read_gain_errors(os.path.join(run, "spec", "values.csv"))
        name = run_name(run)
    except PlotError as error:
        print(f"plot_gain_error.py: {error}", file=sys.stderr)
        return 1
    # Matplotlib is loaded only to draw, so that the readers above run where it is missing.
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, panels = plt.subplots(1, len(CORNERS), figsize=(6.4, 2.7), dpi=100, sharey=True)
    for axes, corner in zip(panels, CORNERS):
        for supply in SUPPLIES:
            values = [points[(corner, temperature, supply)] for temperature in TEMPERATURES]
            axes.plot(TEMPERATURES, values, marker="o", markersize=3, label=f"{supply:.2f} V")
        axes.set_title(corner, fontsize=9)
        axes.set_xlabel("Temperature (C)", fontsize=8)
        axes.set_xticks(TEMPERATURES)
        axes.tick_params(labelsize=7)
        axes.grid(True, linewidth=0.3)
    panels[0].set_ylabel("Gain error after trim (%)", fontsize=8)
    panels[0].set_ylim(bottom=0)
    panels[-1].legend(fontsize=7, title="VDD", title_fontsize=7)
    figure.text(0.01, 0.01, f"signoff run of {name}, {run}, rows {ROW} of spec/values.csv; trim at 27 C, 1.80 V",
                fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    os.makedirs(os.path.dirname(PNG), exist_ok=True)
    figure.savefig(PNG)
    print(f"wrote {PNG} from {run}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
