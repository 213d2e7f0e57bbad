#!/usr/bin/env python3
"""Plot the output's change per volt of supply ripple at tt from a sign-off run's supply-rejection
data (.ac from VDD to IOUT at 870 mV and code 32), and the supply step."""
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import measure  # noqa: E402
from plot_transfer import commit  # noqa: E402

PNG = os.path.join("doc", "psrr.png")


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: plot_psrr.py RUN_FOLDER (for example build/signoff/orcvi)")
    run = argv[1]
    folder = os.path.join(run, "spec", "psrr", "tt")
    frequency, currents = measure.ripple_file(os.path.join(folder, "psrr.dat"))
    rejection = [abs(value) * 1e9 for value in currents]
    step = measure.read_table(os.path.join(folder, "psrr_step.dat"))
    time = [value * 1e6 for value in measure.column(step, "time")]
    iout = [value * 1e9 for value in measure.column(step, "iout")]

    figure, (sweep, transient) = plt.subplots(1, 2, figsize=(8.0, 3.4), dpi=110)
    sweep.loglog(frequency, rejection, color="C0")
    sweep.plot([1e3], [10], color="C3", marker="v", linestyle="none", label="limit at 1 kHz, 10 nA/V")
    sweep.set_xlabel("Ripple frequency (Hz)")
    sweep.set_ylabel("IOUT change (nA/V)")
    sweep.set_title("Supply to IOUT, 870 mV, code 32, tt", fontsize=10)
    sweep.grid(True, which="both", linewidth=0.3)
    sweep.legend(fontsize=7)
    transient.plot(time, iout, color="C0")
    transient.set_xlabel("Time (us)")
    transient.set_ylabel("IOUT (nA)")
    transient.set_title("50 mV supply step, 1 us edges, tt", fontsize=10)
    transient.grid(True, linewidth=0.3)
    figure.text(0.01, 0.01, f"signoff run, {run}, at {commit()}", fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    os.makedirs(os.path.dirname(PNG), exist_ok=True)
    figure.savefig(PNG)
    print(f"wrote {PNG} from {run}")


if __name__ == "__main__":
    main(sys.argv)
