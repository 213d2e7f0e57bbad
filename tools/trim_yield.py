#!/usr/bin/env python3
import argparse
import datetime
import glob
import math
import os
import random
import re
import shlex
import statistics
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import measure  # noqa: E402
import model  # noqa: E402
from tester import trim  # noqa: E402
from tree import described  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
TEMPS = (0.0, 27.0, 70.0)
SUPPLIES = (1.62, 1.80, 1.98)
FORCE_LOW = 0.830
FORCE_HIGH = 0.910
GAIN_LIMIT_PCT = 5.0
STRETCH_PCT = 2.0
MARGIN_CODES = 4


# SPREAD OF THE SIGN-OFF RUN

def sample_figures(run, bench, corner, name):
    values = []
    for path in sorted(glob.glob(os.path.join(run, "spec", bench, f"{corner}_sample_*", "post.log"))):
        with open(path) as handle:
            found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", handle.read(), re.M)
        if len(found) != 1:
            raise measure.MeasureError(f"{path} prints {name} {len(found)} times, not once")
        values.append(float(found[0]))
    if len(values) < 10:
        raise measure.MeasureError(f"{run} holds {len(values)} {bench} samples of {name} at {corner}, under 10")
    return values


def read_parameters(run, corner):
    path = os.path.join(run, "spec", "model", corner, "parameters.txt")
    if not os.path.isfile(path):
        raise measure.MeasureError(f"no model parameters at {path}")
    parameters = {}
    with open(path) as handle:
        for line in handle:
            name, _, value = line.partition("=")
            parameters[name.strip()] = float(value)
    missing = set(model.PARAMETERS) - set(parameters)
    if missing:
        raise measure.MeasureError(f"{path} lacks {sorted(missing)}")
    return parameters


def spread(run):
    """Offset sigma and the string's relative sigma at each corner."""
    offsets = sample_figures(run, "transfer", "tt", "offset_mv")
    gains = sample_figures(run, "transfer", "tt", "gain")
    track_tt = statistics.stdev(sample_figures(run, "pseudor", "tt", "pr_track_pct"))
    track_cold = statistics.stdev(sample_figures(run, "pseudor", "ss_cold", "pr_track_pct"))
    string_tt = statistics.stdev(gains) / statistics.mean(gains)
    return {
        "offset_sigma_v": statistics.stdev(offsets) * 1e-3,
        "string_sigma": {"tt": string_tt, "ss_cold": string_tt * track_cold / track_tt, "ff_hot": string_tt},
        "samples": len(offsets),
    }


# MODEL DIES

def yield_bench(dies, points):
    """One Icarus bench holding every die, each with its own parameters and trim code."""
    lines = ["module yield_bench;", "    real vin, vforce, vdd, temp_c, v_iout;",
             f"    real vin2 = {model.MIDDLE};", f"    real vref810 = {model.VREF};", "    logic test_mode;",
             "    logic ch = 1'b0;",
             f"    logic [5:0] trim [{len(dies)}];", f"    real iout [{len(dies)}];", ""]
    for number, die in enumerate(dies):
        overrides = ", ".join(f".{name}({die['parameters'][name]!r})" for name in model.PARAMETERS)
        lines.append(f"    orcvi_model #({overrides}) die_{number} (.vin(vin), .vin2(vin2), .vforce(vforce), "
                     f".vref810(vref810), .vdd(vdd), .temp_c(temp_c), .v_iout(v_iout), .trim(trim[{number}]), "
                     f".test_mode(test_mode), .ch(ch), .iout(iout[{number}]));")
    lines += ["", "    initial begin"]
    for number, die in enumerate(dies):
        lines.append(f"        trim[{number}] = 6'd{die['code']};")
    for index, point in enumerate(points):
        lines.append(f"        vin = {point['vin']!r}; vforce = {point['vforce']!r}; vdd = {point['vdd']!r}; "
                     f"temp_c = {point['temp_c']!r}; v_iout = {point['vdd'] - model.LOAD_ROOM!r}; "
                     f"test_mode = 1'b{point['test_mode']};")
        lines.append("        #1;")
        lines.append(f"        for (int k = 0; k < {len(dies)}; k++) "
                     f"$display(\"read {index} %0d %.9e\", k, iout[k]);")
    lines += ["        $finish;", "    end", "endmodule", ""]
    return "\n".join(lines)


def run_dies(folder, dies, points):
    log = model.run_icarus(folder, "yield_bench", yield_bench(dies, points), timeout=1800)
    reads = [[None] * len(dies) for _ in points]
    with open(log) as handle:
        for line in handle:
            found = re.match(r"read (\d+) (\d+) (\S+)$", line.strip())
            if found:
                reads[int(found[1])][int(found[2])] = float(found[3])
    if any(value is None or not math.isfinite(value) for row in reads for value in row):
        raise measure.MeasureError(f"{log} lacks a read or holds one that is not finite")
    return reads


def draw_dies(parameters, offset_sigma, string_sigma, count, seed):
    generator = random.Random(seed)
    dies = []
    for _ in range(count):
        offset = generator.gauss(0.0, offset_sigma)
        string = generator.gauss(0.0, string_sigma)
        die = dict(parameters)
        die["OffsetV"] += offset
        die["ForceOffsetV"] += offset
        die["R32Ohm"] *= 1.0 + string
        dies.append({"parameters": die, "code": 32, "offset_v": offset, "string": string})
    return dies


def trim_dies(folder, dies):
    """The tester's two forced points at code 32, 27 C and 1.80 V, then its code."""
    points = [{"vin": model.MIDDLE, "vforce": volts, "vdd": 1.80, "temp_c": 27.0, "test_mode": 1}
              for volts in (FORCE_LOW, FORCE_HIGH)]
    low, high = run_dies(folder, dies, points)
    for die, current_low, current_high in zip(dies, low, high):
        try:
            die["code"] = trim.trim_code([[FORCE_LOW, current_low], [FORCE_HIGH, current_high]])
            die["in_range"] = True
        except ValueError:
            die["code"] = 63 if current_high - current_low < 1e-6 * (FORCE_HIGH - FORCE_LOW) else 0
            die["in_range"] = False


def gain_errors(folder, dies):
    points = []
    for temp in TEMPS:
        for vdd in SUPPLIES:
            points += [{"vin": volts, "vforce": model.MIDDLE, "vdd": vdd, "temp_c": temp, "test_mode": 0}
                       for volts in (model.LOW, model.HIGH)]
    reads = run_dies(folder, dies, points)
    for number, die in enumerate(dies):
        errors = []
        for pair in range(0, len(points), 2):
            span = reads[pair + 1][number] - reads[pair][number]
            errors.append(abs(span / (1e-6 * (model.HIGH - model.LOW)) - 1) * 100)
        die["gain_error_pct"] = max(errors)


def summary(dies):
    if not dies:
        raise measure.MeasureError("no die was drawn")
    passed = [d for d in dies if d["in_range"] and min(d["code"], 63 - d["code"]) >= MARGIN_CODES
              and d["gain_error_pct"] <= GAIN_LIMIT_PCT]
    stretch = [d for d in passed if d["gain_error_pct"] <= STRETCH_PCT]
    return {"dies": len(dies), "yield_pct": 100.0 * len(passed) / len(dies),
            "stretch_yield_pct": 100.0 * len(stretch) / len(dies),
            "worst_gain_error_pct": max(d["gain_error_pct"] for d in dies),
            "least_margin": min(min(d["code"], 63 - d["code"]) for d in dies),
            "codes": (min(d["code"] for d in dies), max(d["code"] for d in dies))}


# RECORD

def record(run, spreads, results, count, seed, command, about=None):
    tree = described()
    source = about or f"the sign-off run in {os.path.relpath(run, ROOT)}"
    lines = [".. Written by tools/trim_yield.py; rerun make trim-yield to change it.", "",
             "Trim yield of model dies", "========================", "",
             f"Command: ``{command}``, run on {datetime.date.today().isoformat()} {tree}.", "",
             f"We drew {count} dies at each corner (seed {seed}) on the real-number model, with its parameters "
             f"from the model bench of {source}. Each die takes an "
             "input-referred offset and a string resistance from Gaussians whose sigmas are those of that run's "
             f"mismatch samples: offset {spreads['offset_sigma_v'] * 1e3:.3f} mV from {spreads['samples']} "
             "transfer samples at tt, and the string from the spread of their gain, scaled at ss_cold by "
             "the pseudor samples' tracking sigma there against tt. The tester's trim is then run on each die "
             "(830 and 910 mV forced at code 32, 27 C and 1.80 V), and the full-scale gain error is read at "
             "0, 27 and 70 C and 1.62, 1.80 and 1.98 V. A die passes with 4 codes left at either end and 5% "
             "of gain error at every point. Offset and string are drawn independently, the test-mode divider "
             "is taken as equal to the normal one, and the mismatch's own drift with temperature is not drawn.",
             "", ".. csv-table:: Trim yield of model dies",
             '   :header: "Corner", "Dies", "Yield", "Yield at 2%", "Worst gain error", "Least margin", "Codes"',
             ""]
    for corner in CORNERS:
        r = results[corner]
        lines.append(f"   {corner}, {r['dies']}, {r['yield_pct']:.1f}%, {r['stretch_yield_pct']:.1f}%, "
                     f"{r['worst_gain_error_pct']:.2f}%, {r['least_margin']}, {r['codes'][0]} to {r['codes'][1]}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="a sign-off run folder of signoff/orcvi.toml")
    parser.add_argument("--dies", type=int, default=1000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--work", default=os.path.join(ROOT, "build", "yield"))
    parser.add_argument("--record", default=os.path.join(ROOT, "doc", "records", "trim_yield.rst"))
    parser.add_argument("--about", help="words for the sign-off run in the record")
    args = parser.parse_args(argv)
    try:
        spreads = spread(args.run)
        results = {}
        for corner in CORNERS:
            folder = os.path.join(args.work, corner)
            os.makedirs(folder, exist_ok=True)
            dies = draw_dies(read_parameters(args.run, corner), spreads["offset_sigma_v"],
                             spreads["string_sigma"][corner], args.dies, args.seed)
            trim_dies(folder, dies)
            gain_errors(folder, dies)
            results[corner] = summary(dies)
    except (measure.MeasureError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        print(f"trim_yield.py: {error}", file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(args.record), exist_ok=True)
    command = " ".join(["python3", "tools/trim_yield.py"] + [shlex.quote(arg) for arg in (argv or sys.argv[1:])])
    with open(args.record, "w") as handle:
        handle.write(record(args.run, spreads, results, args.dies, args.seed, command, args.about))
    for corner in CORNERS:
        print(corner, results[corner])
    return 0


if __name__ == "__main__":
    sys.exit(main())
