#!/usr/bin/env python3
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402
import model  # noqa: E402
import trim as trimbench  # noqa: E402

TEMPS = (0.0, 27.0, 70.0)
SUPPLIES = (1.62, 1.80, 1.98)
INPUTS = [round(0.820 + 0.020 * step, 3) for step in range(6)]


def transistor_sweep(folder, header_path, netlist, temp, vdd, code):
    name = f"chain_c{code}_t{int(temp)}_v{int(round(vdd * 100))}"
    header = trimbench.header_text(header_path, temp, vdd)
    analyses = (f"dc VSENSE {INPUTS[0]} {INPUTS[-1]} 0.02\nlet iout = i(VLOAD)\nlet node = v(iout)\n"
                f"wrdata {name}.dat iout node")
    measure.run_deck(name, trimbench.deck(header, netlist, code, False, analyses), folder)
    columns = measure.read_table(os.path.join(folder, name + ".dat"))
    volts = measure.column(columns, "v-sweep")
    if len(volts) != len(INPUTS) or any(abs(v - w) > 1e-6 for v, w in zip(volts, INPUTS)):
        raise measure.MeasureError(f"{name}.dat holds the inputs {volts}, not {INPUTS}")
    return measure.column(columns, "iout"), measure.column(columns, "node")


def compare(rows):
    """Largest and mean distance, and where the largest lies."""
    if not rows:
        raise measure.MeasureError("no point was compared")
    errors = [abs(row["model_na"] - row["transistors_na"]) for row in rows]
    worst = max(range(len(rows)), key=lambda index: errors[index])
    return {"error_na": errors[worst], "error_mean_na": sum(errors) / len(errors),
            "worst_code": rows[worst]["code"], "worst_temp": rows[worst]["temp"], "worst_vdd": rows[worst]["vdd"],
            "worst_vin": rows[worst]["vin"]}


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header_path = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"model_coverage.py: the run's environment is incomplete ({error})", file=sys.stderr)
        return 2
    try:
        parameters = model.fit_parameters(folder, header_path, netlist, model.NOMINAL_TEMP, model.NOMINAL_VDD)
        trimmed, _ = trimbench.tester_code(folder, header_path, netlist)
        codes = sorted(set(model.compared_codes(trimmed)) | {32})
        rows = []
        for code in codes:
            for temp in TEMPS:
                for vdd in SUPPLIES:
                    currents, nodes = transistor_sweep(folder, header_path, netlist, temp, vdd, code)
                    points = [{"vin": vin, "temp_c": temp, "vdd": vdd, "v_iout": node, "trim": code}
                              for vin, node in zip(INPUTS, nodes)]
                    reads = model.model_reads(folder, parameters, points)
                    for vin, current, read in zip(INPUTS, currents, reads):
                        rows.append({"code": code, "temp": temp, "vdd": vdd, "vin": vin,
                                     "transistors_na": current * 1e9, "model_na": read * 1e9})
        with open(os.path.join(folder, "coverage.csv"), "w") as handle:
            handle.write("code,temp_c,vdd_v,vin_v,transistors_na,model_na,error_na\n")
            for row in rows:
                handle.write(f"{row['code']},{row['temp']:g},{row['vdd']:g},{row['vin']:g},"
                             f"{row['transistors_na']:.4f},{row['model_na']:.4f},"
                             f"{row['model_na'] - row['transistors_na']:.4f}\n")
        with open(os.path.join(folder, "trimmed_code.txt"), "w") as handle:
            handle.write(f"{trimmed}\n")
        figures = compare(rows)
        figures["trimmed_code"] = trimmed
    except (measure.MeasureError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"model_coverage.py: {error}", file=sys.stderr)
        return 1
    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
