#!/usr/bin/env python3
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["rtl/orcvi_tap.sv", "rtl/orcvi_model.sv", "benches/logic/orcvi_logic.sv"]
BENCH = "benches/logic/logic_bench.cpp"
TOP = "orcvi_logic"
BUILD_SECONDS = 600
RUN_SECONDS = 300


class BenchError(Exception):
    pass


# SUMMARY
def summary(text):
    """failures and trials from the bench's output; anything missing or malformed raises."""
    figures = {}
    for line in text.splitlines():
        match = re.match(r"\s*(failures|trials)\s*=(.*)$", line)
        if not match:
            continue
        name, value = match.group(1), match.group(2).strip()
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"unreadable figure line: {line.strip()}")
        if name in figures:
            raise BenchError(f"{name} printed twice")
        figures[name] = int(value)
    for name in ("failures", "trials"):
        if name not in figures:
            raise BenchError(f"the bench printed no {name}")
    if figures["trials"] == 0:
        raise BenchError("the bench drove no trials")
    return figures["failures"], figures["trials"]


# BUILD AND RUN
def build(folder):
    objects = os.path.join(folder, "obj")
    command = ["verilator", "--cc", "--exe", "--build", "-j", "1",
               "--top-module", TOP, "-Mdir", objects, "-o", "logic_bench",
               "-CFLAGS", "-I" + os.path.join(ROOT, "benches", "logic")]
    command += [os.path.join(ROOT, path) for path in SOURCES + [BENCH]]
    log = os.path.join(folder, "build.log")
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT,
                                timeout=BUILD_SECONDS)
    if result.returncode != 0:
        with open(log) as handle:
            sys.stderr.write(handle.read()[-4000:])
        raise BenchError(f"the Verilator build failed, log in {log}")
    return os.path.join(objects, "logic_bench")


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    os.makedirs(folder, exist_ok=True)
    try:
        binary = build(folder)
        result = subprocess.run([binary], capture_output=True, text=True, timeout=RUN_SECONDS)
        with open(os.path.join(folder, "logic.log"), "w") as handle:
            handle.write(result.stdout + result.stderr)
        if result.returncode != 0:
            sys.stderr.write(result.stdout[-4000:] + result.stderr[-4000:])
            raise BenchError(f"the bench exited with status {result.returncode}")
        summary(result.stdout)
    except (BenchError, subprocess.TimeoutExpired, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    # Failed checks still exit 0, so that signoff reads the figure and judges its row.
    sys.stdout.write(result.stdout)
    return 0


if __name__ == "__main__":
    sys.exit(main())
