#!/usr/bin/env python3
"""Plot the trimmed transfer of both channels at tt, ss_cold and ff_hot from a sign-off run's
trim data.

The trim bench reads each corner's code at 27 C through VFORCE and sweeps VIN, then VIN2, at
the trimmed code, at the corner's own temperature and supply.
"""
import os
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import measure  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
PNG = os.path.join("doc", "transfer.png")


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    return result.stdout.strip() or "no commit"


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: plot_transfer.py RUN_FOLDER (for example build/signoff/orcvi)")
    run = argv[1]
    figure, axes = plt.subplots(figsize=(5.0, 3.4), dpi=110)
    for corner, colour in zip(CORNERS, ("C0", "C1", "C2")):
        for stem, style, channel in (("", "-", "VIN"), ("ch2_", "--", "VIN2")):
            path = os.path.join(run, "spec", "trim", corner, stem + "sweep.dat")
            columns = measure.read_table(path)
            vin = [v * 1e3 for v in measure.column(columns, "v-sweep")]
            iout = [i * 1e9 for i in measure.column(columns, "iout")]
            axes.plot(vin, iout, color=colour, linestyle=style, label=f"{corner}, {channel}")
    axes.plot([820, 920], [10, 110], color="grey", linestyle=":", label="1 uA/V from 810 mV")
    axes.set_xlabel("VIN or VIN2 (mV)")
    axes.set_ylabel("IOUT (nA)")
    axes.set_title("Transfer after trim", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    figure.text(0.01, 0.01, f"signoff run, {run}, at {commit()}", fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    os.makedirs(os.path.dirname(PNG), exist_ok=True)
    figure.savefig(PNG)
    print(f"wrote {PNG} from {run}")


if __name__ == "__main__":
    main(sys.argv)
