#!/usr/bin/env python3
"""Plot the output noise density and the input-referred density at tt from a sign-off run's
noise data (.noise of the whole chain at 870 mV and code 32)."""
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import measure  # noqa: E402
from plot_transfer import commit  # noqa: E402

PNG = os.path.join("doc", "noise.png")


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: plot_noise.py RUN_FOLDER (for example build/signoff/orcvi)")
    run = argv[1]
    columns = measure.read_table(os.path.join(run, "spec", "noise", "tt", "noise.dat"))
    frequency = measure.column(columns, "frequency")
    output = [value * 1e12 for value in measure.column(columns, "onoise_spectrum")]
    given = [value * 1e6 for value in measure.column(columns, "inoise_spectrum")]

    figure, axes = plt.subplots(figsize=(5.0, 3.4), dpi=110)
    axes.loglog(frequency, output, color="C0", label="IOUT (pA/rtHz)")
    axes.loglog(frequency, given, color="C1", linestyle="--", label="input-referred (uV/rtHz)")
    axes.axvspan(0.1, 10, color="grey", alpha=0.15, label="0.1 to 10 Hz")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Noise density")
    axes.set_title("Noise at 870 mV, code 32, tt", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    figure.text(0.01, 0.01, f"signoff run, {run}, at {commit()}", fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    os.makedirs(os.path.dirname(PNG), exist_ok=True)
    figure.savefig(PNG)
    print(f"wrote {PNG} from {run}")


if __name__ == "__main__":
    main(sys.argv)
