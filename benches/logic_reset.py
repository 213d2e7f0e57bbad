#!/usr/bin/env python3
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["rtl/orcvi_tap.sv", "benches/logic_reset_tb.sv"]
RUN_SECONDS = 120


class BenchError(Exception):
    pass


# SUMMARY
def summary(text):
    """unknown_outputs and outputs_checked; raises unless the test saw unknowns before reset."""
    figures = {}
    before = None
    for line in text.splitlines():
        line = line.strip()
        match = re.match(r"before reset:(.*)$", line)
        if match:
            words = re.fullmatch(r"(\d+) of (\d+) output bits unknown", match.group(1).strip())
            if not words or before is not None:
                raise BenchError(f"unreadable power-up line: {line}")
            before = (int(words.group(1)), int(words.group(2)))
            continue
        match = re.match(r"(unknown_outputs|outputs_checked)\s*=(.*)$", line)
        if not match:
            continue
        name, value = match.group(1), match.group(2).strip()
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"unreadable figure line: {line}")
        if name in figures:
            raise BenchError(f"{name} printed twice")
        figures[name] = int(value)

    for name in ("unknown_outputs", "outputs_checked"):
        if name not in figures:
            raise BenchError(f"the test printed no {name}")
    checked = figures["outputs_checked"]
    if checked == 0:
        raise BenchError("the test checked no output")
    if figures["unknown_outputs"] > checked:
        raise BenchError("more unknown outputs than outputs checked")

    # Registers that were already known at power-up would let a missing reset pass unseen.
    if before is None:
        raise BenchError("the test printed no power-up line")
    if before[0] == 0 or before[0] > before[1]:
        raise BenchError(f"{before[0]} of {before[1]} output bits unknown before reset, "
                         "so the test cannot tell an unknown output")
    return figures["unknown_outputs"], checked


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    os.makedirs(folder, exist_ok=True)
    image = os.path.join(folder, "logic_reset.vvp")
    try:
        compiled = subprocess.run(["iverilog", "-g2012", "-s", "logic_reset_tb", "-o", image]
                                  + [os.path.join(ROOT, path) for path in SOURCES],
                                  capture_output=True, text=True, timeout=RUN_SECONDS)
        if compiled.returncode != 0:
            sys.stderr.write(compiled.stdout + compiled.stderr)
            raise BenchError("iverilog failed")
        result = subprocess.run(["vvp", "-n", image], capture_output=True, text=True,
                                timeout=RUN_SECONDS)
        with open(os.path.join(folder, "logic_reset.log"), "w") as handle:
            handle.write(result.stdout + result.stderr)
        if result.returncode != 0:
            sys.stderr.write(result.stdout + result.stderr)
            raise BenchError(f"vvp exited with status {result.returncode}")
        summary(result.stdout)
    except (BenchError, subprocess.TimeoutExpired, OSError) as error:
        print(f"logic_reset: {error}", file=sys.stderr)
        return 1

    sys.stdout.write(result.stdout)
    return 0


if __name__ == "__main__":
    sys.exit(main())
