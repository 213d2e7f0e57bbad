#!/usr/bin/env python3
import csv
import datetime
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMIT_NA = 1.5


def main(argv):
    run = argv[1] if len(argv) > 1 else os.path.join(ROOT, "build", "signoff", "coverage")
    target = argv[2] if len(argv) > 2 else os.path.join(ROOT, "doc", "records", "model_coverage.rst")
    table = os.path.join(run, "spec", "coverage", "tt", "coverage.csv")
    if not os.path.isfile(table):
        print(f"record_coverage.py: no table at {table}", file=sys.stderr)
        return 1
    with open(table) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        print(f"record_coverage.py: {table} holds no rows", file=sys.stderr)
        return 1
    trimmed_path = os.path.join(os.path.dirname(table), "trimmed_code.txt")
    try:
        with open(trimmed_path) as handle:
            trimmed = int(handle.read().strip())
    except (OSError, ValueError):
        print(f"record_coverage.py: no trimmed code in {trimmed_path}", file=sys.stderr)
        return 1
    # The tree is the one the run started on, written beside the run by make model-coverage.
    stamp = os.path.join(os.path.dirname(run), os.path.basename(run) + ".tree")
    if not os.path.isfile(stamp):
        print(f"record_coverage.py: no {stamp}, so the run's tree is unknown", file=sys.stderr)
        return 1
    with open(stamp) as handle:
        tree = handle.read().strip()
    worst = max(rows, key=lambda row: abs(float(row["error_na"])))
    codes = sorted({int(row["code"]) for row in rows})
    ends = ", ".join(str(code) for code in codes[:-1]) + f" and {codes[-1]}"
    misses = [row for row in rows if abs(float(row["error_na"])) > LIMIT_NA]
    lines = [".. Written by tools/record_coverage.py; rerun make model-coverage to change it.", "",
             "Model coverage at tt", "====================", "",
             f"Command: ``make model-coverage``, run on {datetime.date.today().isoformat()} {tree}.", "",
             "The model bench's block runs at tt (27 C, 1.80 V) set the model's parameters. The whole chain on "
             "transistors then runs at the trim codes 0 and 63, at code 32 and at the code that the tester's "
             "two-point trim gives at tt, each over 820 to 920 mV in 20 mV steps, at 0, 27 and 70 C and 1.62, "
             "1.80 and 1.98 V, with IOUT's node 0.45 V below VDD through 10 kOhm. The model is read at each "
             "point with the node voltage that the transistors gave. The three drawn leaves ran from their "
             "extracted layouts, the other leaves from their schematics.", "",
             f"The tester's trim gives code {trimmed} at tt, so the codes compared are {ends}. "
             f"The largest distance is {abs(float(worst['error_na'])):.3f} nA, at code {worst['code']}, "
             f"{worst['temp_c']} C, {worst['vdd_v']} V and {worst['vin_v']} V input. "
             + (f"{len(misses)} of {len(rows)} points are more than {LIMIT_NA} nA apart."
                if misses else f"No point of the {len(rows)} is more than {LIMIT_NA} nA apart."), "",
             ".. csv-table:: Model against transistors",
             '   :header: "Code", "Temperature (C)", "VDD (V)", "VIN (V)", "Transistors (nA)", "Model (nA)", '
             '"Model less transistors (nA)"', ""]
    for row in rows:
        lines.append(f"   {row['code']}, {row['temp_c']}, {row['vdd_v']}, {row['vin_v']}, {row['transistors_na']}, "
                     f"{row['model_na']}, {row['error_na']}")
    os.makedirs(os.path.dirname(target), exist_ok=True)
    with open(target, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
