#!/usr/bin/env python3
# ============================================================================
# loop_post.py   Loop-gain figures from the loop bench data
# ============================================================================
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

# The post scripts run from any folder under signoff's python3, so the shared reader
# is found beside this file.
sys.path.insert(0, str(Path(__file__).resolve().parent))
from wavedata import MeasurementError, read_table  # noqa: E402

# ----------------------------------------------------------------------------
# Bench contract
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Follower:
    """One follower of the deck: tag of its files and figures, its nodes and OUT less INP."""
    tag:    str
    about:  str
    source: str
    fb:     str
    out:    str
    probe:  str
    shift:  float

    @property
    def name(self):
        return f"{self.tag or 'vcm'} follower ({self.about})"

    def file(self, run):
        return f"loop_{self.tag}_{run}.dat" if self.tag else f"loop_{run}.dat"

    @property
    def ac_header(self):
        return ["frequency", f"v({self.fb})", f"v({self.fb})", f"i({self.probe})", f"i({self.probe})"]

    @property
    def step_header(self):
        return ["time", f"v({self.source})", f"v({self.out})"]


MIDDLE    = Follower("",   "OUT at VCM",          "inp",    "fb",    "out",    "vprobe",     0.0)
LOW       = Follower("lo", "OUT at VCM - 0.25 V", "inp_lo", "fb_lo", "out_lo", "vprobe_lo", -0.25)
HIGH      = Follower("hi", "OUT at VCM + 0.25 V", "inp_hi", "fb_hi", "out_hi", "vprobe_hi",  0.25)
FOLLOWERS = (MIDDLE, LOW, HIGH)

VOLTAGE_RUN = MIDDLE.file("ac_v")
CURRENT_RUN = MIDDLE.file("ac_i")
STEP_RUN    = MIDDLE.file("tran")

AC_HEADER   = MIDDLE.ac_header
STEP_HEADER = MIDDLE.step_header

F_START           = 1.0
F_STOP            = 10e9
POINTS_PER_DECADE = 50
MIN_SETTLE_S      = 1e-6
DECAY_LIMIT       = 0.1
LEVEL_TOLERANCE_V = 0.01
START_PHASE_MIN   = -135.0
START_PHASE_MAX   = 45.0
PHASE_STEP_MAX    = 120.0


def named(figure, tag):
    """Figure name of a follower, such as pm_lo_deg for pm_deg of the lo follower."""
    if not tag:
        return figure
    head, _, unit = figure.rpartition("_")
    return f"{head}_{tag}_{unit}"


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------
def read_sweep(path, header=AC_HEADER):
    rows = read_table(path, header)
    if len(rows) < 2:
        raise MeasurementError(f"{path.name}: {len(rows)} points")
    first, last = rows[0][0], rows[-1][0]
    if first > F_START * (1 + 1e-9) or last < F_STOP * (1 - 1e-9):
        raise MeasurementError(f"{path.name}: sweep {first:g} Hz to {last:g} Hz, expected {F_START:g} Hz to {F_STOP:g} Hz")
    if len(rows) - 1 < POINTS_PER_DECADE * math.log10(last / first) * (1 - 1e-9):
        raise MeasurementError(f"{path.name}: {len(rows)} points, fewer than {POINTS_PER_DECADE} per decade")
    freq = [row[0] for row in rows]
    voltage = [complex(row[1], row[2]) for row in rows]
    current = [complex(row[3], row[4]) for row in rows]
    return freq, voltage, current


# ----------------------------------------------------------------------------
# Tian's loop gain
# ----------------------------------------------------------------------------
# Run 1 drives vprobe with 1 V, run 2 drives iprobe with 1 A into fb. V is v(fb) and
# I is i(vprobe). The formula needs iprobe and V on the + node of vprobe, as here, and
# gives T positive at DC for negative feedback.
def tian(v1, i1, v2, i2):
    d = 2 * (i1 * v2 - v1 * i2) + v1 + i2
    return -1 / (1 - 1 / d)


def loop_gain(folder, follower=MIDDLE):
    voltage_run, current_run = follower.file("ac_v"), follower.file("ac_i")
    freq, v1, i1 = read_sweep(Path(folder) / voltage_run, follower.ac_header)
    freq2, v2, i2 = read_sweep(Path(folder) / current_run, follower.ac_header)
    if len(freq) != len(freq2) or any(abs(a - b) > 1e-9 * a for a, b in zip(freq, freq2)):
        raise MeasurementError(f"{voltage_run} and {current_run} have different frequency grids")
    gain = []
    for f, a, b, c, d in zip(freq, v1, i1, v2, i2):
        try:
            gain.append(tian(a, b, c, d))
        except ZeroDivisionError:
            raise MeasurementError(f"probe data is singular at {f:g} Hz") from None
    return freq, gain


# ----------------------------------------------------------------------------
# Margins
# ----------------------------------------------------------------------------
# A phase step of more than PHASE_STEP_MAX between two points is refused. Near 180 deg
# the step unwraps either way, and every crossing of -180 deg after it would be a guess.
def unwrap_degrees(freq, values):
    phase = [math.degrees(math.atan2(value.imag, value.real)) for value in values]
    for n in range(1, len(phase)):
        step = phase[n] - phase[n - 1]
        phase[n] -= 360 * round(step / 360)
        step = phase[n] - phase[n - 1]
        if abs(step) > PHASE_STEP_MAX:
            raise MeasurementError(f"phase moves {step:+.1f} deg between {freq[n - 1]:g} Hz and {freq[n]:g} Hz, "
                                   f"more than {PHASE_STEP_MAX:g} deg, so it cannot be unwrapped")
    return phase


def between(freq, other, n, x):
    """Frequency at share x of the way from point n to n + 1 in log f, with other there."""
    logf = math.log10(freq[n]) + x * (math.log10(freq[n + 1]) - math.log10(freq[n]))
    return 10 ** logf, other[n] + x * (other[n + 1] - other[n])


def crossings(freq, curve, level, other):
    """Points where curve passes level, interpolated in log f, with other at the same place."""
    found = []
    for n in range(len(curve) - 1):
        a, b = curve[n] - level, curve[n + 1] - level
        if (a >= 0) == (b >= 0):
            continue
        found.append(between(freq, other, n, a / (a - b)))
    return found


def inversions(freq, phase, magnitude):
    """Points where the phase reaches -180 deg modulo 360, with the magnitude there.

    A point that lies exactly on such a level counts once, also where the phase only
    touches it."""
    found = []
    for n in range(len(phase)):
        if (phase[n] + 180) % 360 == 0:
            found.append((freq[n], magnitude[n]))
        if n + 1 == len(phase):
            continue
        low, high = sorted(phase[n:n + 2])
        for turn in range(math.floor((low + 180) / 360) + 1, math.ceil((high + 180) / 360)):
            level = 360 * turn - 180
            a, b = phase[n] - level, phase[n + 1] - level
            found.append(between(freq, magnitude, n, a / (a - b)))
    return found


def margins(freq, gain, tag=""):
    """Figures and notes of one loop gain, named for the follower of tag; raises MeasurementError on a failed
    measurement."""
    if any(value == 0 for value in gain):
        raise MeasurementError("loop gain is zero at some frequency")
    magnitude = [20 * math.log10(abs(value)) for value in gain]
    phase = unwrap_degrees(freq, gain)

    # A negative-feedback loop starts near 0 deg, or near -90 deg with its dominant
    # pole below the sweep. Near +90 or 180 deg the sign is wrong and PM would read high.
    if not START_PHASE_MIN <= phase[0] <= START_PHASE_MAX:
        raise MeasurementError(f"loop gain at {freq[0]:g} Hz has phase {phase[0]:.1f} deg, "
                               f"outside {START_PHASE_MIN:g} to {START_PHASE_MAX:g} deg, so the loop is not negative feedback")
    if magnitude[-1] >= 0:
        raise MeasurementError(f"loop gain never falls below 0 dB (|T| = {magnitude[-1]:.1f} dB at {freq[-1]:g} Hz)")

    unity = crossings(freq, magnitude, 0.0, phase)
    if not unity:
        raise MeasurementError(f"loop gain never reaches 0 dB (|T| = {magnitude[0]:.1f} dB at {freq[0]:g} Hz)")
    ugf = unity[-1][0]
    notes = []
    if len(unity) > 1:
        notes.append(f"|T| crosses 0 dB {len(unity)} times, {named('ugf_mhz', tag)} is the last crossing"
                     f" and {named('pm_deg', tag)} the least margin")

    inverted = inversions(freq, phase, magnitude)
    if inverted:
        gm = min(-level for _, level in inverted)
    else:
        above = [n for n in range(len(freq)) if freq[n] > ugf]
        worst = min(above, key=lambda n: phase[n])
        gm = -magnitude[worst]
        notes.append(f"phase never reaches -180 deg, so {named('gm_db', tag)} is -|T| at the most negative phase"
                     f" above the UGF ({phase[worst]:.1f} deg at {freq[worst] / 1e6:.4g} MHz)")

    figures = {
        named("a0_db", tag):   magnitude[0],
        named("ugf_mhz", tag): ugf / 1e6,
        named("pm_deg", tag):  min(180 + angle for _, angle in unity),
        named("gm_db", tag):   gm,
    }
    return figures, notes


# ----------------------------------------------------------------------------
# Ringing at OUT
# ----------------------------------------------------------------------------
def decay_ratio(time, source, output):
    low, high = min(source), max(source)
    if high <= low:
        raise MeasurementError("no step at INP in the transient")
    edges = crossings(time, source, (low + high) / 2, time)
    if not edges:
        raise MeasurementError("no step at INP in the transient")
    edge = edges[0][0]
    span = time[-1] - edge
    if span < MIN_SETTLE_S:
        raise MeasurementError(f"transient ends {span * 1e9:.0f} ns after the step, less than {MIN_SETTLE_S * 1e9:.0f} ns")

    early = [v for t, v in zip(time, output) if edge <= t <= edge + span / 4]
    late = [v for t, v in zip(time, output) if t >= time[-1] - span / 4]
    if len(early) < 2 or len(late) < 2:
        raise MeasurementError("too few transient points after the step")
    final = (max(late) + min(late)) / 2
    excursion = max(abs(v - final) for v in early)
    if excursion == 0:
        raise MeasurementError("OUT does not move after the step at INP")
    return (max(late) - min(late)) / 2 / excursion


def check_level(source, output, shift):
    """OUT before the step must sit at INP plus the follower's shift, or the probe source is not in its place."""
    level = source[0] + shift
    if not abs(output[0] - level) <= LEVEL_TOLERANCE_V:
        raise MeasurementError(f"OUT sits at {output[0]:.4g} V before the step, expected {level:.4g} V "
                               f"within {LEVEL_TOLERANCE_V * 1e3:g} mV")


def check_decay(folder, follower=MIDDLE):
    step_run = follower.file("tran")
    rows = read_table(Path(folder) / step_run, follower.step_header)
    if len(rows) < 2:
        raise MeasurementError(f"{step_run}: {len(rows)} points")
    time = [row[0] for row in rows]
    source = [row[1] for row in rows]
    output = [row[2] for row in rows]
    check_level(source, output, follower.shift)

    # Ringing decays when OUT's half peak-to-peak over the last quarter after the step is
    # at most DECAY_LIMIT times its largest distance from that midpoint over the first quarter.
    ratio = decay_ratio(time, source, output)
    if not ratio <= DECAY_LIMIT:
        raise MeasurementError(f"ringing at OUT does not decay: late swing is {ratio:.3g} of the early "
                               f"excursion (limit {DECAY_LIMIT}), so the AC margins are not printed")
    return ratio


def measure(folder):
    """Figures and notes of every follower; the first failure of any follower is raised, naming it."""
    figures, notes = {}, []
    for follower in FOLLOWERS:
        try:
            check_decay(folder, follower)
        except MeasurementError as error:
            raise MeasurementError(f"{follower.name}: {error}") from None
    for follower in FOLLOWERS:
        try:
            found, remarks = margins(*loop_gain(folder, follower), follower.tag)
        except MeasurementError as error:
            raise MeasurementError(f"{follower.name}: {error}") from None
        figures.update(found)
        notes += [f"{follower.name}: {remark}" for remark in remarks]
    return figures, notes


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def main(argv):
    if len(argv) > 1:
        folder = argv[1]
    elif os.environ.get("SIGNOFF_DIR"):
        folder = os.environ["SIGNOFF_DIR"]
    else:
        print("loop_post: give the run folder as argument or in SIGNOFF_DIR", file=sys.stderr)
        return 2

    try:
        figures, notes = measure(folder)
    except MeasurementError as error:
        print(f"loop_post: {error}", file=sys.stderr)
        return 1

    for note in notes:
        print(f"note: {note}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
