#!/usr/bin/env python3
# ============================================================================
# step_post.py   Slew, settling and overshoot from the step bench
# ============================================================================
import argparse
import math
import os
import sys
from pathlib import Path
from typing import NamedTuple

# The post scripts run from any folder under signoff's python3, so the shared reader
# is found beside this file.
sys.path.insert(0, str(Path(__file__).resolve().parent))
from wavedata import MeasurementError, read_table  # noqa: E402

# ----------------------------------------------------------------------------
# Bench contract
# ----------------------------------------------------------------------------
STEP_RUN  = "step_tran.dat"
HEADER    = ["time", "v(in50)", "v(out50)", "v(in500)", "v(out500)",
             "v(inr500)", "v(outr500)", "v(inr50)", "v(outr50)"]
V3_RUN    = "step_v3.dat"
V3_HEADER = ["time", "v(xinv.v3)"]
V3        = "v(xinv.v3)"

# inner nodes that a run may declare absent
OPTIONAL  = ("v3",)


class Instance(NamedTuple):
    name: str
    source: str
    output: str
    nominal: float
    gain: float


# name, input column, output column, nominal input step in V, closed-loop gain
FOLLOWER     = Instance("follower",    "v(in50)",   "v(out50)",   0.05,  1.0)
CAPACITIVE   = Instance("capacitive",  "v(in500)",  "v(out500)",  0.5,  -1.0)
LOADED       = Instance("loaded 500",  "v(inr500)", "v(outr500)", 0.5,  -1.0)
LOADED_SMALL = Instance("loaded 50",   "v(inr50)",  "v(outr50)",  0.05, -1.0)

# run and input checks
MAX_TIME_STEP   = 1.0e-9
STEP_TOLERANCE  = 0.02
LEVEL_TOLERANCE = 1e-3
GAIN_TOLERANCE  = 0.1

# settling bands and plateaus
BAND            = 0.01
FINE_BAND       = 0.001
FINAL_SHARE     = 0.2
FINAL_POINTS    = 10
HOLD_SHARE      = 0.1

# slew
SLEW_LOW        = 0.2
SLEW_HIGH       = 0.8


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------
def read_run(folder, absent=()):
    rows = read_table(Path(folder) / STEP_RUN, HEADER)
    if len(rows) < 2:
        raise MeasurementError(f"{STEP_RUN}: {len(rows)} points")
    time = [row[0] for row in rows]
    widest = max(b - a for a, b in zip(time, time[1:]))
    if widest > MAX_TIME_STEP * (1 + 1e-6):
        raise MeasurementError(f"{STEP_RUN}: time step reaches {widest * 1e9:.3g} ns, "
                               f"more than {MAX_TIME_STEP * 1e9:g} ns")
    data = {name: [row[index] for row in rows] for index, name in enumerate(HEADER)}

    # No figure is taken from V3, but the damping study reads it from this run, so its
    # file must be there and hold the same time points.
    if "v3" not in absent:
        inner = read_table(Path(folder) / V3_RUN, V3_HEADER)
        if [row[0] for row in inner] != time:
            raise MeasurementError(f"{V3_RUN}: time points differ from {STEP_RUN}, so the two are not one run")
        data[V3] = [row[1] for row in inner]
    return data


# ----------------------------------------------------------------------------
# Edges and plateaus
# ----------------------------------------------------------------------------
def crossing(time, wave, level, start, stop):
    """First time in [start, stop] where wave reaches level, interpolated, or None."""
    for n in range(len(time) - 1):
        if time[n + 1] < start or time[n] > stop:
            continue
        a, b = wave[n] - level, wave[n + 1] - level
        if a == b or (a > 0 and b > 0) or (a < 0 and b < 0):
            continue
        found = time[n] + a / (a - b) * (time[n + 1] - time[n])
        if start <= found <= stop:
            return found
    return None


def edges(time, source, nominal, name):
    """(start, midpoint) of the two edges of the input pulse."""
    low, high = min(source), max(source)
    if abs((high - low) / nominal - 1) > STEP_TOLERANCE:
        raise MeasurementError(f"{name} steps {(high - low) * 1e3:.4g} mV, expected {nominal * 1e3:g} mV")
    middle = (low + high) / 2
    found = [n for n in range(len(time) - 1) if (source[n] < middle) != (source[n + 1] < middle)]
    if len(found) != 2:
        raise MeasurementError(f"{name} crosses its midpoint {len(found)} times, expected 2 (one pulse)")

    # An edge starts at the last sample still on the level it leaves.
    result = []
    for n in found:
        level = low if source[n] < middle else high
        start = n
        while start > 0 and abs(source[start] - level) > LEVEL_TOLERANCE * (high - low):
            start -= 1
        if abs(source[start] - level) > LEVEL_TOLERANCE * (high - low):
            raise MeasurementError(f"{name} has no plateau before its edge at {time[n] * 1e9:.1f} ns")
        a, b = source[n] - middle, source[n + 1] - middle
        result.append((time[start], time[n] + a / (a - b) * (time[n + 1] - time[n])))
    return result


def plateaus(time, edge_list):
    """(begin, end) of the plateau before, between and after the edges.

    A plateau begins at the midpoint of the input edge before it and ends where
    the next input edge starts, or at the end of the run."""
    begins = [time[0]] + [middle for _, middle in edge_list]
    ends = [start for start, _ in edge_list] + [time[-1]]
    return list(zip(begins, ends))


def final_window(begin, end):
    return end - FINAL_SHARE * (end - begin)


def mean_over(time, wave, begin, end, name):
    values = [v for t, v in zip(time, wave) if begin <= t <= end]
    if len(values) < FINAL_POINTS:
        raise MeasurementError(f"{name}: {len(values)} points from {begin * 1e9:.1f} to {end * 1e9:.1f} ns, "
                               f"fewer than {FINAL_POINTS}")
    return sum(values) / len(values)


# ----------------------------------------------------------------------------
# Settling, overshoot and slew
# ----------------------------------------------------------------------------
# The final value of a plateau is the mean of the output over its last
# FINAL_SHARE. Over that window the output must hold within HOLD_SHARE of the
# band about the final value, or the plateau is too short for the tail and the
# measurement fails. A tail much slower than the plateau can still hide there.
def settling(time, wave, middle, window, end, final, band, label):
    """Time from the input edge's midpoint until wave stays within band of final."""
    held = max(abs(v - final) for t, v in zip(time, wave) if window <= t <= end)
    if held > HOLD_SHARE * band:
        raise MeasurementError(f"{label}: output strays {held / band:.3g} of its band from the final value over "
                               f"the final window from {window * 1e9:.1f} ns (limit {HOLD_SHARE:g}), "
                               f"so it does not settle on the plateau")
    outside = [n for n in range(len(time)) if middle <= time[n] <= end and abs(wave[n] - final) > band]
    if not outside:
        raise MeasurementError(f"{label}: output is already inside its band at the input edge's midpoint")
    last = outside[-1]
    a, b = wave[last] - final, wave[last + 1] - final
    edge = math.copysign(band, a)
    return time[last] + (a - edge) / (a - b) * (time[last + 1] - time[last]) - middle


def measure(data, instance, bands):
    """Each output edge of one instance, with its settling time at each band."""
    time, source, output = data["time"], data[instance.source], data[instance.output]
    source_label = f"{instance.name}: {instance.source}"
    output_label = f"{instance.name}: {instance.output}"
    edge_list = edges(time, source, instance.nominal, source_label)
    spans = plateaus(time, edge_list)
    finals = [mean_over(time, output, final_window(*span), span[1], output_label) for span in spans]
    inputs = [mean_over(time, source, final_window(*span), span[1], source_label) for span in spans]

    steps = []
    for k, (start, middle) in enumerate(edge_list):
        before, after = finals[k], finals[k + 1]
        step, moved = after - before, inputs[k + 1] - inputs[k]
        if moved == 0 or not abs(step / (instance.gain * moved) - 1) <= GAIN_TOLERANCE:
            raise MeasurementError(f"{output_label} moves {step * 1e3:.4g} mV for {moved * 1e3:.4g} mV at "
                                   f"{instance.source}, not a gain of {instance.gain:g}")
        sense = "rising" if step > 0 else "falling"
        window, end = final_window(*spans[k + 1]), spans[k + 1][1]
        settle = {band: settling(time, output, middle, window, end, after, band * abs(step),
                                 f"{output_label} {sense} at {band:.1%}") for band in bands}
        beyond = max((v - after) * math.copysign(1, step) for t, v in zip(time, output) if middle <= t <= end)
        steps.append({"sense": sense, "start": start, "middle": middle, "before": before, "step": step,
                      "settle": settle, "overshoot": max(0.0, beyond / abs(step)), "window": window, "end": end})
    return steps


def slew(time, output, step, name):
    """Mean slope from SLEW_LOW to SLEW_HIGH of the step, first crossings after the input edge starts."""
    low = step["before"] + SLEW_LOW * step["step"]
    high = step["before"] + SLEW_HIGH * step["step"]
    first = crossing(time, output, low, step["start"], step["end"])
    second = crossing(time, output, high, first, step["end"]) if first is not None else None
    if first is None or second is None or second <= first:
        raise MeasurementError(f"{name}: {step['sense']} step never passes {SLEW_LOW:.0%} and then {SLEW_HIGH:.0%}")
    return (SLEW_HIGH - SLEW_LOW) * abs(step["step"]) / (second - first)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def slowest(steps, band):
    return max(step["settle"][band] for step in steps) * 1e9


def figures(folder, absent=()):
    data = read_run(folder, absent)
    follower = measure(data, FOLLOWER, (BAND, FINE_BAND))
    capacitive = measure(data, CAPACITIVE, (BAND,))
    loaded = measure(data, LOADED, (BAND,))
    loaded_small = measure(data, LOADED_SMALL, (BAND,))
    output = data[CAPACITIVE.output]

    return {
        "sr_v_per_us":         min(slew(data["time"], output, step, CAPACITIVE.name) for step in capacitive) / 1e6,
        "ts50_ns":             slowest(follower, BAND),
        "ts500_ns":            slowest(capacitive, BAND),
        "ts50_fine_ns":        slowest(follower, FINE_BAND),
        "overshoot_pct":       max(step["overshoot"] for step in follower + capacitive) * 100,
        "ts500_r100k_ns":      slowest(loaded, BAND),
        "ts50_r100k_ns":       slowest(loaded_small, BAND),
        "overshoot_r100k_pct": max(step["overshoot"] for step in loaded + loaded_small) * 100,
    }


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def main(argv):
    parser = argparse.ArgumentParser(prog="step_post", description="Figures of the step bench from its run folder.")
    parser.add_argument("folder", nargs="?", help="run folder (default: SIGNOFF_DIR)")
    parser.add_argument("--absent", action="append", default=[], choices=OPTIONAL,
                        help="an inner node that the topology lacks, so its file is not read")
    arguments = parser.parse_args(argv[1:])
    folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("step_post: give the run folder as argument or in SIGNOFF_DIR", file=sys.stderr)
        return 2

    try:
        found = figures(folder, set(arguments.absent))
    except MeasurementError as error:
        print(f"step_post: {error}", file=sys.stderr)
        return 1

    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
