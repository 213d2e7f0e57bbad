#!/usr/bin/env python3
import cmath
import math
import os
import re
import subprocess
import sys


class MeasureError(Exception):
    pass


# TABLE READING

def read_table(path):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale, by name."""
    if not os.path.isfile(path):
        raise MeasureError(f"no data file {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path} holds no data rows")
    names = lines[0]
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path} line {number}: {len(fields)} fields for {len(names)} names")
        for name, text in zip(names, fields):
            try:
                value = float(text)
            except ValueError:
                raise MeasureError(f"{path} line {number}: {text!r} is no number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path} line {number}: {text} is not finite")
            columns[name].append(value)
    return columns


def column(columns, name):
    if name not in columns:
        raise MeasureError(f"no column {name} among {sorted(columns)}")
    return columns[name]


# DECK RUNS

# A run stops on the deck's own iteration and step counts, never on the clock: a limit in
# seconds passes on one machine and fails the same deck on a slower one.
DECK_FAILURES = re.compile(r"^\s*Error|Transient op finished|no convergence|singular matrix|Timestep too small"
                           r"|is not available", re.I | re.M)


def deck_failed(returncode, log_text):
    """True when ngspice exited with an error or its log shows an unconverged or failed analysis."""
    return returncode != 0 or DECK_FAILURES.search(log_text) is not None


def run_deck(name, text, folder):
    """Write NAME.sp in FOLDER, run it in ngspice batch mode into NAME.log, and fail unless it ran clean."""
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    log = os.path.join(folder, name + ".log")
    try:
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=handle,
                                    stderr=subprocess.STDOUT)
    except OSError as error:
        raise MeasureError(f"ngspice could not run {path}: {error}") from None
    with open(log) as handle:
        words = handle.read()
    if deck_failed(result.returncode, words):
        raise MeasureError(f"ngspice failed on {path}, see {log}")


# LINE FIT

def line_fit(x, y):
    """Least-squares slope and intercept."""
    if len(x) != len(y) or len(x) < 3:
        raise MeasureError("a line fit needs three or more paired points")
    count = len(x)
    mean_x = sum(x) / count
    mean_y = sum(y) / count
    sxx = sum((a - mean_x) ** 2 for a in x)
    if sxx == 0:
        raise MeasureError("every x is the same")
    sxy = sum((a - mean_x) * (b - mean_y) for a, b in zip(x, y))
    slope = sxy / sxx
    return slope, mean_y - slope * mean_x


def nonlinearity(x, y):
    """Largest distance of y from its best-fit line."""
    slope, intercept = line_fit(x, y)
    return max(abs(b - (slope * a + intercept)) for a, b in zip(x, y))


def value_at(x, y, where):
    """y at x = where, interpolated linearly between the neighbouring points."""
    points = sorted(zip(x, y))
    slack = 1e-9 * max(abs(points[0][0]), abs(points[-1][0]))
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 - slack <= where <= x1 + slack and x1 > x0:
            return y0 + (y1 - y0) * (where - x0) / (x1 - x0)
    raise MeasureError(f"x = {where} lies outside {points[0][0]} to {points[-1][0]}")


def rising(x, y):
    """True when y grows at every step of increasing x."""
    points = sorted(zip(x, y))
    return all(b1 > b0 for (_, b0), (_, b1) in zip(points, points[1:]))


# FIGURES

def transfer_figures(vin, iout, reference=0.810, middle=0.870, low=0.820):
    slope, intercept = line_fit(vin, iout)
    if slope <= 0:
        raise MeasureError(f"the output falls with the input (slope {slope:g} A/V)")
    return {
        "iout_mid_na": value_at(vin, iout, middle) * 1e9,
        "iout_low_na": value_at(vin, iout, low) * 1e9,
        "gain": slope * 1e6,
        "offset_mv": (-intercept / slope - reference) * 1e3,
        "inl": nonlinearity(vin, iout) * 1e9,
        "rising": 1 if rising(vin, iout) else 0,
    }


def mismatch_sample(folder):
    """True when the deck's two equal probe resistors drew different values, which only a
    mismatch sample does."""
    ratios = column(read_table(os.path.join(folder, "transfer_probe.dat")), "probe_ratio")
    if len(ratios) != 1 or ratios[0] <= 0:
        raise MeasureError(f"the mismatch probe gave {ratios}, not one positive ratio")
    return abs(ratios[0] - 1) > 1e-9


def transfer_files(folder):
    """Transfer figures of both channels, the second's named ch2_, the output with VIN2
    selected less that with VIN selected, both at 920 mV, and, at a corner, the output's shift
    at 870 mV with VFORCE grounded."""
    columns = read_table(os.path.join(folder, "transfer.dat"))
    vin, iout = column(columns, "v-sweep"), column(columns, "iout")
    figures = transfer_figures(vin, iout)
    second = read_table(os.path.join(folder, "transfer2.dat"))
    vin2, iout2 = column(second, "v-sweep"), column(second, "iout")
    figures.update({"ch2_" + name: value for name, value in transfer_figures(vin2, iout2).items()})
    figures["channel_delta_na"] = (value_at(vin2, iout2, 0.920) - value_at(vin, iout, 0.920)) * 1e9
    if mismatch_sample(folder):
        return figures
    grounded = read_table(os.path.join(folder, "transfer_grounded.dat"))
    middle = value_at(column(grounded, "v-sweep"), column(grounded, "iout"), 0.870) * 1e9
    figures["grounded_iout_mid_na"] = middle
    figures["grounded_shift_na"] = middle - figures["iout_mid_na"]
    return figures


def trimdac_figures(codes, current):
    pairs = sorted(zip(codes, current))
    if [code for code, _ in pairs] != list(range(64)):
        raise MeasureError("the DAC data must hold every code from 0 to 63 once")
    values = [value for _, value in pairs]
    if min(values) <= 0:
        raise MeasureError("a code gave no output current")
    steps = [abs(high / low - 1) * 100 for low, high in zip(values, values[1:])]
    return {
        "max_step_pct": max(steps),
        "range": values[-1] / values[0],
        "monotonic": 1 if all(high > low for low, high in zip(values, values[1:])) else 0,
    }


def trim_gain_figures(vin, iout, low=0.820, high=0.920, middle=0.870, gain=1e-6):
    """Full-scale gain error and mid-scale output of a trimmed die."""
    span = value_at(vin, iout, high) - value_at(vin, iout, low)
    if span <= 0:
        raise MeasureError(f"the output falls over the input range ({span:g} A)")
    return {
        "iout_mid_na": value_at(vin, iout, middle) * 1e9,
        "gain_error_pct": abs(span / (gain * (high - low)) - 1) * 100,
    }


def trim_figures(vin, iout, iload, low=0.820, high=0.920, middle=0.870, gain=1e-6):
    """Figures of a trimmed die: full-scale gain error, nonlinearity, output and compliance."""
    figures = trim_gain_figures(vin, iout, low, high, middle, gain)
    if len(iload) < 2:
        raise MeasureError("the load sweep needs two or more points")
    figures["inl_na"] = nonlinearity(vin, iout) * 1e9
    figures["compliance_na"] = (max(iload) - min(iload)) * 1e9
    return figures


def supply_change(vin_low, iout_low, vin_high, iout_high, low=0.820, high=0.920, gain=1e-6):
    """Full-scale gain change between two supplies, in percent of the nominal gain."""
    spans = []
    for vin, iout in ((vin_low, iout_low), (vin_high, iout_high)):
        span = value_at(vin, iout, high) - value_at(vin, iout, low)
        if span <= 0:
            raise MeasureError(f"the output falls over the input range ({span:g} A)")
        spans.append(span)
    return abs(spans[1] - spans[0]) / (gain * (high - low)) * 100


def resistor_figures(volts, current):
    slope, _ = line_fit(volts, current)
    if slope <= 0:
        raise MeasureError(f"the resistor's current falls with its voltage (slope {slope:g} A/V)")
    return {
        "pr_r_mohm": 1 / slope / 1e6,
        "pr_inl_na": nonlinearity(volts, current) * 1e9,
    }


def replica_value(volts, current):
    """Replica string's value in MOhm, from its voltage and current over the sweep."""
    if len(volts) != len(current) or not volts:
        raise MeasureError("the replica needs paired voltage and current readings")
    if min(current) <= 0 or min(volts) <= 0:
        raise MeasureError("the replica carries no current or has no voltage")
    return sum(volts) / sum(current) / 1e6


def tracking(main_mohm, replica_mohm):
    """Main string against the replica, in percent."""
    if main_mohm <= 0 or replica_mohm <= 0:
        raise MeasureError("a string value is not positive")
    return (main_mohm / replica_mohm - 1) * 100


def resistor_files(folder):
    """Resistor figures at the run's temperature, tracking of the replica and the drift against 27 C."""
    columns = read_table(os.path.join(folder, "pseudor.dat"))
    figures = resistor_figures(column(columns, "vab"), column(columns, "iab"))
    replica = replica_value(column(columns, "vrep"), column(columns, "irep"))
    figures["pr_replica_mohm"] = replica
    figures["pr_track_pct"] = tracking(figures["pr_r_mohm"], replica)
    reference = read_table(os.path.join(folder, "pseudor_27.dat"))
    value_27 = resistor_figures(column(reference, "vab"), column(reference, "iab"))["pr_r_mohm"]
    figures["pr_drift_pct"] = abs(figures["pr_r_mohm"] / value_27 - 1) * 100
    return figures


def tracking_files(folder):
    """Main string against its replica at the run's temperature, from the tracking bench."""
    columns = read_table(os.path.join(folder, "pseudor_track.dat"))
    main = resistor_figures(column(columns, "vab"), column(columns, "iab"))["pr_r_mohm"]
    replica = replica_value(column(columns, "vrep"), column(columns, "irep"))
    return {"pr_r_mohm": main, "pr_replica_mohm": replica, "pr_track_pct": tracking(main, replica)}


# LOOP GAIN

def loop_gain(xv, yv, iy):
    """Return ratio from the two injections of a probe with x on the driving side.

    xv and yv are the node voltages of the voltage run, iy is the current from x into y of
    the current run, for a unit injection each. T = (Tv Ti - 1) / (Tv + Ti + 2), after
    Middlebrook and Tian.
    """
    gains = []
    for x, y, current in zip(xv, yv, iy):
        if y == 0 or current == 0:
            raise MeasureError("a probe reads zero, so the loop is open or the probe is misplaced")
        voltage_ratio = -x / y
        current_ratio = (1 - current) / current
        gains.append((voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2))
    return gains


def phase_margin(frequency, gains):
    """180 degrees plus the phase of T where its magnitude falls through 1."""
    if len(frequency) != len(gains) or len(frequency) < 2:
        raise MeasureError("a loop gain needs two or more frequencies")
    if abs(gains[0]) <= 1:
        raise MeasureError(f"the loop gain is {abs(gains[0]):.3g} at the lowest frequency, no crossing")
    if gains[0].real <= 0:
        raise MeasureError("the loop gain is negative at the lowest frequency, so the feedback is positive")
    phase = [0.0]
    for previous, present in zip(gains, gains[1:]):
        step = cmath.phase(present / previous)
        phase.append(phase[-1] + math.degrees(step))
    phase = [p + math.degrees(cmath.phase(gains[0])) for p in phase]
    for index in range(1, len(gains)):
        high, low = abs(gains[index - 1]), abs(gains[index])
        if high > 1 >= low:
            share = math.log(high) / (math.log(high) - math.log(low))
            crossing = phase[index - 1] + share * (phase[index] - phase[index - 1])
            return 180 + crossing
    raise MeasureError("the loop gain never falls through 1 within the sweep")


# Each loop with the modes that load it: normal on either channel, and test mode with ATEST on
# VSUB, VREFI or the bias monitor. The CTAT loop inside the bias core is run with the monitor
# loading it.
LOOPS = {
    "sub": ("pm_sub_deg", ("normal", "ch2", "vsub", "mon")),
    "vi": ("pm_vi_deg", ("normal", "vsub")),
    "ref": ("pm_ref_deg", ("normal", "vsub", "vrefi")),
    "servo": ("pm_servo_deg", ("normal", "vsub")),
    "ctat": ("pm_ctat_deg", ("normal", "mon")),
}
# Every gate drive of the pseudo-resistor, main and replica, shares one worst figure.
LOOPS.update({f"d{string}{node}": ("pm_drive_deg", ("normal",)) for string in "ar" for node in range(4)})
POINTS = (820, 870, 920)

# Loops of the bias core whose gain stays under one at its working point: the core's own
# positive loop, the start-up loop and the cascode's bias loop. Each is judged by the peak of
# its loop gain, since no crossing exists to read a phase margin at.
PEAK_LOOPS = {
    "core": "core_gain_db",
    "start": "start_gain_db",
    "casc": "cascode_gain_db",
}


def peak_gain_db(gains):
    """Largest magnitude of the loop gain, in dB."""
    if not gains:
        raise MeasureError("a loop gain needs one or more frequencies")
    peak = max(abs(value) for value in gains)
    if peak == 0:
        raise MeasureError("the loop gain is zero at every frequency, so the probe is misplaced")
    return 20 * math.log10(peak)


def probe_gains(folder, loop, mode, point):
    """Frequencies and loop gain of one probe's pair of runs."""
    stem = os.path.join(folder, f"stability_{loop}_{mode}_{point}")
    voltages = read_table(stem + "_v.dat")
    currents = read_table(stem + "_i.dat")
    frequency = column(voltages, "frequency")
    if column(currents, "frequency") != frequency:
        raise MeasureError(f"{stem}: the two runs have different frequencies")
    xv = [complex(a, b) for a, b in zip(column(voltages, "xr"), column(voltages, "xi"))]
    yv = [complex(a, b) for a, b in zip(column(voltages, "yr"), column(voltages, "yi"))]
    iy = [complex(a, b) for a, b in zip(column(currents, "ir"), column(currents, "ii"))]
    try:
        return frequency, loop_gain(xv, yv, iy)
    except MeasureError as error:
        raise MeasureError(f"{stem}: {error}") from None


def stability_figures(folder, loops=LOOPS, peak_loops=PEAK_LOOPS):
    figures = {}
    for loop, (name, modes) in loops.items():
        margins = []
        for mode in modes:
            for point in POINTS:
                frequency, gains = probe_gains(folder, loop, mode, point)
                try:
                    margins.append(phase_margin(frequency, gains))
                except MeasureError as error:
                    raise MeasureError(f"stability_{loop}_{mode}_{point}: {error}") from None
        figures[name] = min(margins + [figures.get(name, math.inf)])
    for loop, name in peak_loops.items():
        figures[name] = max(peak_gain_db(probe_gains(folder, loop, "normal", point)[1]) for point in POINTS)
    return figures


# REFERENCE BUFFER ALONE

# The buffer's own bench runs normal mode and test mode with ATEST on VREFI, each at the three
# input levels. The pass device's current into node A is 1 nA for each mV above 810 mV, and it
# returns into VREFI through the pseudo-resistor of about 1 Mohm.
REFBUF_LOOPS = {"ref": ("pm_deg", ("normal", "vrefi"))}
REFBUF_RATIO = 7 / 8
REFBUF_TOLERANCE_V = 0.010
REFBUF_STRING_OHM = (0.5e6, 2e6)


def refbuf_figures(folder):
    """Worst margin of the buffer's loop over its load cases, once every case shows VREFI at 7/8
    of VREF810 and the pseudo-resistor carrying the pass current."""
    for mode in REFBUF_LOOPS["ref"][1]:
        for point in POINTS:
            path = os.path.join(folder, f"refbuf_op_{mode}_{point}.dat")
            columns = read_table(path)
            vrefi, vref, nodea = (column(columns, name) for name in ("vrefi", "vref", "nodea"))
            if len(vrefi) != 1 or len(vref) != 1 or len(nodea) != 1:
                raise MeasureError(f"{path}: one operating point expected")
            error = vrefi[0] - REFBUF_RATIO * vref[0]
            if abs(error) > REFBUF_TOLERANCE_V:
                raise MeasureError(f"{path}: VREFI is {error * 1000:.1f} mV off 7/8 of VREF810, so the "
                                   "buffer does not follow its divider")
            string = (nodea[0] - vrefi[0]) / ((point - 810) * 1e-9)
            low, high = REFBUF_STRING_OHM
            if not low <= string <= high:
                raise MeasureError(f"{path}: node A over VREFI reads {string / 1e6:.3g} Mohm, so the "
                                   "pseudo-resistor does not carry the pass current")
    return stability_figures(folder, REFBUF_LOOPS, {})


# SUBTRACTOR ALONE

# The subtractor's own bench runs normal mode from VIN and from VIN2, and test mode from VFORCE
# with ATEST off and on VSUB, each at the three input levels. With R1 = R3 and R2 = R4 the loop
# holds VSUB at the selected input less VREF810 plus VREFI.
SUB_LOOPS = {"sub": ("pm_deg", ("normal", "ch2", "force", "vsub"))}
SUB_TOLERANCE_V = 0.005


def sub_figures(folder):
    """Worst margin of the subtractor's loop over its cases, once every case shows VSUB at the
    selected input less VREF810 plus VREFI."""
    for mode in SUB_LOOPS["sub"][1]:
        for point in POINTS:
            path = os.path.join(folder, f"sub_op_{mode}_{point}.dat")
            columns = read_table(path)
            vsel, vsub, vref, vrefi = (column(columns, name) for name in ("vsel", "vsub", "vref", "vrefi"))
            if any(len(values) != 1 for values in (vsel, vsub, vref, vrefi)):
                raise MeasureError(f"{path}: one operating point expected")
            if abs(vsel[0] - point / 1000) > SUB_TOLERANCE_V:
                raise MeasureError(f"{path}: the selected input reads {vsel[0] * 1000:.1f} mV, not {point} mV")
            error = vsub[0] - (vsel[0] - vref[0] + vrefi[0])
            if abs(error) > SUB_TOLERANCE_V:
                raise MeasureError(f"{path}: VSUB is {error * 1000:.1f} mV off the input less VREF810 plus "
                                   "VREFI, so the subtractor does not follow its input")
    return stability_figures(folder, SUB_LOOPS, {})


# CHANNELS

class NoFigure(Exception):
    """The data are sound but do not show what the figure needs, so the figure is withheld."""


SWEEP_POINTS = (0.820, 0.870, 0.920)
LIVE_NA = (30.0, 90.0)    # the selected channel at 870 mV reads about 60 nA
SWITCH_LEAST_NA = 50.0
SETTLE_BAND_NA = 0.5
DRIVE_RESOLUTION_NS = 0.02


def live(values_na, what):
    low, high = LIVE_NA
    for value in values_na:
        if not low <= value <= high:
            raise NoFigure(f"{what} reads {value:.4g} nA, outside {low:g} to {high:g} nA, so the macro "
                           "is not converting")


def sweep_outputs(vin, iout, points=SWEEP_POINTS):
    """Output in nA at each point of the unselected input's sweep."""
    outputs = []
    for point in points:
        found = [b for a, b in zip(vin, iout) if abs(a - point) < 1e-6]
        if len(found) != 1:
            raise MeasureError(f"the sweep holds {len(found)} points at {point} V, not one")
        outputs.append(found[0] * 1e9)
    return outputs


def crosstalk(vin, iout):
    """Largest less smallest output in nA while the unselected input takes every point."""
    outputs = sweep_outputs(vin, iout)
    live(outputs, "the output in the crosstalk sweep")
    return max(outputs) - min(outputs)


def grounded_shift(vin, iout, grounded_vin, grounded_iout, middle=0.870):
    """Output with the other inputs grounded less the output with them at 870 mV, in nA."""
    if len(grounded_vin) != 1 or abs(grounded_vin[0]) > 1e-6:
        raise MeasureError("the grounded run must be one point with its input at 0 V")
    reference = sweep_outputs(vin, iout, (middle,))[0]
    grounded = grounded_iout[0] * 1e9
    live([reference, grounded], "the output in the grounded run")
    return grounded - reference


def crossings(time, values, level):
    """Interpolated times at which values pass level, each with +1 rising or -1 falling, and the
    spacing of the two samples around it."""
    found = []
    for t0, t1, v0, v1 in zip(time, time[1:], values, values[1:]):
        if (v0 > level) != (v1 > level):
            at = t0 + (level - v0) / (v1 - v0) * (t1 - t0)
            found.append((at, 1 if v1 > level else -1, t1 - t0))
    return found


def high_spans(time, values, level):
    """Intervals over which values stay above level."""
    spans = []
    start = time[0] if values[0] > level else None
    for at, direction, _ in crossings(time, values, level):
        if direction > 0:
            start = at
        elif start is not None:
            spans.append((start, at))
            start = None
    if start is not None:
        spans.append((start, time[-1]))
    return spans


def overlap(first, second):
    return sum(max(0.0, min(a1, b1) - max(a0, b0)) for a0, a1 in first for b0, b1 in second)


def sample_at(time, values, at):
    """Last sample at or before the time at."""
    index = max(k for k, t in enumerate(time) if t <= at)
    return values[index]


def ch_edges(time, ch, level):
    edges = crossings(time, ch, level)
    if [direction for _, direction, _ in edges] != [1, -1]:
        raise MeasureError(f"CH must rise once and then fall once, and it crossed {len(edges)} times")
    return edges[0][0], edges[1][0]


def settle_time(time, iout, edge, end):
    """Time from edge until iout stays within the band of its value at end, and the step."""
    window = [(t, i) for t, i in zip(time, iout) if edge < t <= end]
    if len(window) < 8:
        raise MeasureError(f"only {len(window)} samples between the edge at {edge:g} s and {end:g} s")
    before = sample_at(time, iout, edge) * 1e9
    final = window[-1][1] * 1e9
    step = final - before
    if abs(step) < SWITCH_LEAST_NA:
        raise NoFigure(f"the output moved by {step:.4g} nA at the edge at {edge * 1e6:.4g} us, "
                       "which is no switch")
    errors = [(t, i * 1e9 - final) for t, i in window]

    # The output must stay within a tenth of the band over the last quarter, or the value at the
    # end is not yet the final one.
    tail_start = edge + 0.75 * (end - edge)
    tail = max(abs(e) for t, e in errors if t >= tail_start)
    if tail > SETTLE_BAND_NA / 10:
        raise NoFigure(f"the output still moved by {tail:.3g} nA over the last quarter after the edge "
                       f"at {edge * 1e6:.4g} us, so it never settled")
    outside = [k for k, (_, e) in enumerate(errors) if abs(e) > SETTLE_BAND_NA]
    if not outside:
        return 0.0, step
    k = outside[-1]
    (t0, e0), (t1, e1) = errors[k], errors[k + 1]
    limit = math.copysign(SETTLE_BAND_NA, e0)
    at = t0 + (e0 - limit) / (e0 - e1) * (t1 - t0)
    if at >= tail_start:
        raise NoFigure(f"the output reached its band only in the last quarter after the edge at "
                       f"{edge * 1e6:.4g} us")
    return (at - edge) * 1e6, step


def gate_gap(time, leaving, entering, edge, end, level):
    """Time from the leaving drive's last fall through level to the entering drive's first rise,
    in ns, after one CH edge."""
    if not (sample_at(time, leaving, edge) > level >= sample_at(time, entering, edge)):
        raise NoFigure(f"the gate drives were not in the state before the edge at {edge * 1e6:.4g} us")
    if not (sample_at(time, entering, end) > level >= sample_at(time, leaving, end)):
        raise NoFigure(f"the gate drives did not switch at the edge at {edge * 1e6:.4g} us")
    falls = [c for c in crossings(time, leaving, level) if edge < c[0] <= end and c[1] < 0]
    rises = [c for c in crossings(time, entering, level) if edge < c[0] <= end and c[1] > 0]
    if not falls or not rises:
        raise NoFigure(f"the gate drives did not cross {level:.3g} V after the edge at {edge * 1e6:.4g} us")
    fall, rise = falls[-1], rises[0]
    coarse = max(fall[2], rise[2]) * 1e9
    if coarse > DRIVE_RESOLUTION_NS:
        raise NoFigure(f"the drives cross between samples {coarse:.3g} ns apart after the edge at "
                       f"{edge * 1e6:.4g} us, coarser than {DRIVE_RESOLUTION_NS:g} ns")
    return (rise[0] - fall[0]) * 1e9


def switch_figures(columns):
    """Settling after both CH edges, and the overlap and break of the two sensor gates' drives."""
    time = column(columns, "time")
    iout = column(columns, "iout")
    ch = column(columns, "ch_pin")
    gate_in = column(columns, "gate_in")
    gate_in2 = column(columns, "gate_in2")
    level = column(columns, "supply")[0] / 2
    rise, fall = ch_edges(time, ch, level)
    figures, reasons = {}, []

    # SETTLING
    settles = {}
    for name, edge, end in (("rise", rise, fall), ("fall", fall, time[-1])):
        try:
            settles[name], figures[f"switch_step_{name}_na"] = settle_time(time, iout, edge, end)
            figures[f"switch_settle_{name}_us"] = settles[name]
        except NoFigure as reason:
            reasons.append(str(reason))
    if len(settles) == 2:
        figures["switch_settle_us"] = max(settles.values())

    # BREAK BEFORE MAKE
    try:
        gaps = [gate_gap(time, gate_in, gate_in2, rise, fall, level),
                gate_gap(time, gate_in2, gate_in, fall, time[-1], level)]
        figures["break_rise_ns"], figures["break_fall_ns"] = gaps
        figures["break_ns"] = min(gaps)
        both = overlap(high_spans(time, gate_in, level), high_spans(time, gate_in2, level))
        figures["gate_overlap_ns"] = both * 1e9
    except NoFigure as reason:
        reasons.append(str(reason))
    return figures, reasons


def channel_files(folder):
    """Crosstalk, grounded-input shifts and the channel switch, with the reasons for any figure
    withheld."""
    def sweep(name):
        columns = read_table(os.path.join(folder, name))
        return column(columns, "v-sweep"), column(columns, "iout")

    first, second = sweep("channel_ch1.dat"), sweep("channel_ch2.dat")
    first_grounded, second_grounded = sweep("channel_ch1_grounded.dat"), sweep("channel_ch2_grounded.dat")
    switch = read_table(os.path.join(folder, "channel_switch.dat"))
    figures, reasons = {}, []
    try:
        figures["crosstalk_ch1_na"] = crosstalk(*first)
        figures["crosstalk_ch2_na"] = crosstalk(*second)
        figures["crosstalk_na"] = max(figures["crosstalk_ch1_na"], figures["crosstalk_ch2_na"])
    except NoFigure as reason:
        reasons.append(str(reason))
    for name, (vin, iout), grounded in (("vin2_grounded_shift_na", first, first_grounded),
                                         ("vin_grounded_shift_na", second, second_grounded)):
        try:
            figures[name] = grounded_shift(vin, iout, *grounded)
        except NoFigure as reason:
            reasons.append(str(reason))
    switched, why = switch_figures(switch)
    figures.update(switched)
    return figures, reasons + why


# SUPPLY REJECTION

# Output current per volt of supply ripple, in nA/V, at the frequencies the datasheet gives, and
# each block's share at 10 kHz from its own supply alone. The shares add up, as complex values,
# to the whole supply's figure, so a block left out of the deck shows as a gap.
PSRR_POINTS = {"psr_1khz": 1e3, "psr_10khz": 1e4, "psr_100khz": 1e5}
PSRR_BLOCKS = ("bias", "dac", "ref", "mux", "ota1", "sf", "ota2", "pr", "wells", "mir", "ld")
PSRR_SHARE_TOLERANCE = 0.02
STEP_BAND_NA = 0.1
STEP_FLAT_NA = 0.02       # the last tenth of each window, so that its mean is a final value
STEP_EDGE_V = 0.025       # half the 50 mV step
STEP_EDGE_S = 1e-6        # the supply's edge, kept out of the window before it


def ripple_at(frequency, currents, where):
    """The complex current at one frequency of the sweep, which must hold that point."""
    for value, current in zip(frequency, currents):
        if abs(value - where) <= 1e-6 * where:
            return current
    raise MeasureError(f"the sweep holds no point at {where:g} Hz")


def ripple_file(path):
    columns = read_table(path)
    frequency = column(columns, "frequency")
    currents = [complex(a, b) for a, b in zip(column(columns, "ir"), column(columns, "ii"))]
    return frequency, currents


def psrr_sweep(frequency, currents):
    """nA/V at each listed frequency and at the sweep's peak, and the supply ripple in mV that
    keeps the output within 0.1 nA at each listed frequency."""
    if len(frequency) < 2:
        raise MeasureError("a supply sweep needs two or more frequencies")
    figures = {name: abs(ripple_at(frequency, currents, where)) * 1e9 for name, where in PSRR_POINTS.items()}
    for name in PSRR_POINTS:
        figures[name.replace("psr_", "ripple_") + "_mv"] = STEP_BAND_NA / figures[name] * 1e3
    peak = max(range(len(currents)), key=lambda index: abs(currents[index]))
    figures["psr_peak"] = abs(currents[peak]) * 1e9
    figures["psr_peak_hz"] = frequency[peak]
    return figures


def psrr_shares(whole, shares):
    """Each block's share in nA/V, once the shares add up to the whole supply's figure."""
    total = sum(shares.values())
    if abs(whole) == 0:
        raise MeasureError("the whole supply moves no output at 10 kHz, so the sense is misplaced")
    if abs(total - whole) > PSRR_SHARE_TOLERANCE * abs(whole):
        raise MeasureError(f"the shares add up to {abs(total) * 1e9:.3g} nA/V against {abs(whole) * 1e9:.3g} "
                           "for the whole supply, so a block's supply is missing")
    return {f"share_{block}_10khz": abs(value) * 1e9 for block, value in shares.items()}


def step_settle_us(time, iout, supply):
    """Longest time from a supply edge's midpoint until the output stays within the band of its
    value at the end of that edge's window."""
    edges = crossings(time, supply, supply[0] + STEP_EDGE_V)
    if [direction for _, direction, _ in edges] != [1, -1]:
        raise MeasureError(f"the supply crosses its step's midpoint {len(edges)} times, not once up and once down")
    starts = [at for at, _, _ in edges]
    before = [value for t, value in zip(time, iout) if t < starts[0]]
    if not before:
        raise MeasureError("no output before the supply step")
    live([before[-1] * 1e9], "the output before the supply step")
    worst = 0.0
    for start, stop in zip(starts, [at - STEP_EDGE_S for at in starts[1:]] + [time[-1]]):
        window = [(t, value * 1e9) for t, value in zip(time, iout) if start <= t <= stop]
        tail = [value for t, value in window if t >= stop - 0.1 * (stop - start)]
        if len(tail) < 3:
            raise MeasureError(f"too few points after the edge at {start * 1e6:.1f} us")
        if max(tail) - min(tail) > STEP_FLAT_NA:
            raise NoFigure(f"the output still moves by {max(tail) - min(tail):.3g} nA at the end of the "
                           f"window after the edge at {start * 1e6:.1f} us")
        final = sum(tail) / len(tail)
        outside = [t for t, value in window if abs(value - final) > STEP_BAND_NA]
        settle = (max(outside) - start) if outside else 0.0
        worst = max(worst, settle * 1e6)
    return worst


def psrr_files(folder):
    """The sweep, the shares and the step, with the reason for a step figure withheld."""
    iout_op = column(read_table(os.path.join(folder, "psrr_op.dat")), "iout_op")
    if len(iout_op) != 1:
        raise MeasureError("psrr_op.dat: one operating point expected")
    try:
        live([iout_op[0] * 1e9], "the output at 870 mV")
    except NoFigure as reason:
        raise MeasureError(str(reason)) from None
    figures = psrr_sweep(*ripple_file(os.path.join(folder, "psrr.dat")))
    whole = ripple_at(*ripple_file(os.path.join(folder, "psrr_share_all.dat")), 1e4)
    shares = {block: ripple_at(*ripple_file(os.path.join(folder, f"psrr_share_{block}.dat")), 1e4)
              for block in PSRR_BLOCKS}
    figures.update(psrr_shares(whole, shares))
    step = read_table(os.path.join(folder, "psrr_step.dat"))
    reasons = []
    try:
        figures["step_settle_us"] = step_settle_us(column(step, "time"), column(step, "iout"), column(step, "supply"))
    except NoFigure as reason:
        reasons.append(str(reason))
    return figures, reasons


# COMMAND LINE

def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def vi_figures(step, iout):
    """The V-to-I stage alone: nonlinearity and gain over the step across the pseudo-resistor."""
    if not rising(step, iout):
        raise MeasureError("the stage's output does not rise at every step")
    slope, _ = line_fit(step, iout)
    return {"inl_na": nonlinearity(step, iout) * 1e9, "gain": slope * 1e6}


BENCHES = {
    "trimdac": ("trimdac.dat", "code", "ictrl", trimdac_figures),
    "vi": ("vi.dat", "v-sweep", "iout", vi_figures),
}


# NOISE SHARES

NOISE_BLOCKS = [
    ("ota1", "xdut.xota1."),
    ("ota2", "xdut.xvi.xota2."),
    ("pseudor", "xdut.xvi.xpr."),
    ("mirror", "xdut.xvi.xmir."),
    ("wells", "xdut.xvi.xwells."),
    ("bias_dac", "xdut.xbias."),
    ("bias_dac", "xdut.xdac."),
    ("refbuf", "xdut.xref."),
    ("follower", "xdut.xsf."),
    ("mux", "xdut.xmux."),
    ("dividers", "xdut.xnet."),
]
DRIVE_NET = re.compile(r"^([dtuhs][ar]\d|pb)$")
SERVO_NETS = {"sx", "stail", "servo"}


def read_noise_totals(path):
    """Each device's output noise over the band, from ngspice's 'print all' of the integrated
    plot, as a dictionary of device paths, and the total."""
    if not os.path.isfile(path):
        raise MeasureError(f"no noise file {path}")
    devices, total = {}, None
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            if not line.strip():
                continue
            match = re.fullmatch(r"(\S+) = (\S+)", line.strip())
            if not match:
                raise MeasureError(f"{path} line {number}: no 'name = number'")
            name, text = match.groups()
            try:
                value = float(text)
            except ValueError:
                raise MeasureError(f"{path} line {number}: {text!r} is no number") from None
            if not math.isfinite(value) or value < 0:
                raise MeasureError(f"{path} line {number}: {text} is no noise")
            if name == "onoise_total":
                total = value
                continue
            part = re.fullmatch(r"onoise_total[._](\S+)", name)
            if not part:
                continue
            device = noise_device(part.group(1))
            if device:
                devices[device] = devices.get(device, 0.0) + value ** 2
    if total is None:
        raise MeasureError(f"{path} holds no onoise_total")
    if not devices:
        raise MeasureError(f"{path} holds no device's noise")
    return {name: math.sqrt(power) for name, power in devices.items()}, total


def noise_device(name):
    """Path of the device for a device total, None for a part of one (its flicker, thermal or
    channel term)."""
    fields = name.split(".")
    if fields[0] == "m" and len(fields) > 2 and fields[-1].startswith("msky130"):
        return "m:" + ".".join(fields[1:-1])
    if fields[0] == "r" and len(fields) > 2 and fields[-1] in ("rbody", "rhead"):
        return "r:" + ".".join(fields[1:-1])
    if fields[0] == "d" and len(fields) > 2 and fields[-1] == "d1":
        return "d:" + ".".join(fields[1:-1])
    if len(fields) == 1 and re.fullmatch(r"[rd][a-z0-9_]+", name) and not re.search(
            r"_(thermal|1overf|id|rs)$", name):
        return name[0] + ":" + name
    return None


def subcircuit_nets(path, name):
    """Instance name to its nets, lower case, for one subcircuit of a netlist."""
    if not os.path.isfile(path):
        raise MeasureError(f"no netlist {path}")
    nets, inside = {}, False
    with open(path) as handle:
        for line in handle:
            fields = line.lower().split()
            if not fields:
                continue
            if fields[0] == ".subckt":
                inside = len(fields) > 1 and fields[1] == name
            elif fields[0] == ".ends":
                inside = False
            elif inside and fields[0][0] in "xmrcd":
                nets[fields[0]] = [field for field in fields[1:] if "=" not in field][:-1]
    if not nets:
        raise MeasureError(f"{path} has no subcircuit {name}")
    return nets


def noise_shares(devices, total, pseudor_nets):
    """Output noise over the band of each block in pA rms. Poly resistors are one share of
    their own, and the pseudo-resistor splits into its gate drives, its servo and its cells."""
    powers = {}
    for device, value in devices.items():
        kind, path = device.split(":", 1)
        if not path.startswith("xdut."):
            block = "bench"
        elif kind == "r":
            block = "resistors"
        else:
            block = next((name for name, prefix in NOISE_BLOCKS if path.startswith(prefix)), None)
            if block is None:
                raise MeasureError(f"device {path} lies in no block")
            if block == "pseudor":
                instance = path[len("xdut.xvi.xpr."):].split(".")[0]
                if instance not in pseudor_nets:
                    raise MeasureError(f"no instance {instance} in the pseudo-resistor's netlist")
                nets = set(pseudor_nets[instance])
                if any(DRIVE_NET.match(net) for net in nets):
                    block = "drives"
                elif nets & SERVO_NETS:
                    block = "servo"
                else:
                    block = "cells"
        powers[block] = powers.get(block, 0.0) + value ** 2
    summed = math.sqrt(sum(powers.values()))
    if total <= 0 or abs(summed / total - 1) > 0.01:
        raise MeasureError(f"the devices' noise adds to {summed:g}, not to the total {total:g}")
    return {f"share_{block}_pa": math.sqrt(power) * 1e12 for block, power in powers.items()}


def noise_files(folder):
    devices, total = read_noise_totals(os.path.join(folder, "noise_shares.txt"))
    nets = subcircuit_nets(os.path.join(folder, "cells.spice"), "orcvi_pseudor")
    return noise_shares(devices, total, nets)


def main(argv):
    commands = ["transfer", "stability", "refbuf", "sub", "psrr", "pseudor", "pseudor_track", "channel", "noise"] + list(BENCHES)
    if len(argv) != 2 or argv[1] not in commands:
        print(f"usage: measure.py {{{'|'.join(commands)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    reasons = []
    try:
        if argv[1] == "transfer":
            result = transfer_files(folder)
        elif argv[1] == "stability":
            result = stability_figures(folder)
        elif argv[1] == "refbuf":
            result = refbuf_figures(folder)
        elif argv[1] == "sub":
            result = sub_figures(folder)
        elif argv[1] == "pseudor":
            result = resistor_files(folder)
        elif argv[1] == "pseudor_track":
            result = tracking_files(folder)
        elif argv[1] == "noise":
            result = noise_files(folder)
        elif argv[1] == "channel":
            result, reasons = channel_files(folder)
        elif argv[1] == "psrr":
            result, reasons = psrr_files(folder)
        else:
            filename, xname, yname, figures = BENCHES[argv[1]]
            columns = read_table(os.path.join(folder, filename))
            result = figures(column(columns, xname), column(columns, yname))
    except MeasureError as error:
        print(f"measure.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    print_figures(result)
    for reason in reasons:
        print(f"measure.py {argv[1]}: no figure, {reason}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
