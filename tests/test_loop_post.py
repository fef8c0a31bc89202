# ============================================================================
# test_loop_post.py   Loop bench post script and probe formula
# ============================================================================
import cmath
import importlib.util
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from segnest.spice import runner
from segnest.units import spice_number

ROOT   = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "loop_post.py"
CASES  = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("loop_post", SCRIPT)
loop_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop_post)

FIGURE = re.compile(r"^(\w+) = (\S+)$")


# ----------------------------------------------------------------------------
# Loop models
# ----------------------------------------------------------------------------
# Each factor gives its value and a continuous phase in degrees, so the
# reference crossings below need no unwrapping.
def gain(value):
    return lambda f: (value, 0.0)


def integrator(unity_hz):
    return lambda f: (unity_hz / (1j * f), -90.0)


def pole(hz):
    return lambda f: (1 / (1 + 1j * f / hz), -math.degrees(math.atan(f / hz)))


def zero(hz):
    return lambda f: (1 + 1j * f / hz, math.degrees(math.atan(f / hz)))


def rhp_pole(hz):
    return lambda f: (1 / (1 - 1j * f / hz), math.degrees(math.atan(f / hz)))


# Right-half-plane zero over a pole at the same frequency, -180 deg at unit magnitude
def allpass(hz):
    return lambda f: ((1 - 1j * f / hz) / (1 + 1j * f / hz), -2 * math.degrees(math.atan(f / hz)))


def pole_pair(hz, damping):
    def factor(f):
        x = f / hz
        return 1 / (1 - x * x + 2j * damping * x), -math.degrees(math.atan2(2 * damping * x, 1 - x * x))
    return factor


def zero_pair(hz, damping):
    def factor(f):
        x = f / hz
        return 1 - x * x + 2j * damping * x, math.degrees(math.atan2(2 * damping * x, 1 - x * x))
    return factor


def evaluate(factors, f):
    value, phase = 1, 0.0
    for factor in factors:
        part, angle = factor(f)
        value *= part
        phase += angle
    return value, phase


INVERSION_LEVELS = range(-1260, 1261, 360)


def frequencies(per_decade=100, start=1.0, stop=10e9):
    count = round(per_decade * math.log10(stop / start))
    return [start * (stop / start) ** (n / count) for n in range(count + 1)]


def reference_margins(factors):
    """Crossings found by bisection on the model itself, as (f, PM) and (f, GM) lists.

    The GM list holds every crossing of -180 deg modulo 360, in order of frequency."""
    def magnitude(f):
        return 20 * math.log10(abs(evaluate(factors, f)[0]))

    def phase(f):
        return evaluate(factors, f)[1]

    def bisect(function, low, high):
        for _ in range(80):
            middle = math.sqrt(low * high)
            if (function(middle) >= 0) == (function(low) >= 0):
                low = middle
            else:
                high = middle
        return math.sqrt(low * high)

    grid = frequencies(2000)
    points = [(magnitude(f), phase(f)) for f in grid]
    unity, inverted = [], []
    for n in range(len(grid) - 1):
        low, high = grid[n], grid[n + 1]
        if (points[n][0] >= 0) != (points[n + 1][0] >= 0):
            f = bisect(magnitude, low, high)
            unity.append((f, phase(f) + 180))
        bottom, top = sorted((points[n][1], points[n + 1][1]))
        for level in INVERSION_LEVELS:
            if bottom < level <= top:
                f = bisect(lambda f, level=level: phase(f) - level, low, high)
                inverted.append((f, -magnitude(f)))
    return unity, inverted


# ----------------------------------------------------------------------------
# Bench files
# ----------------------------------------------------------------------------
def write_rows(path, header, rows):
    lines = [" " + " ".join(f"{name:<22}" for name in header)]
    lines += [" " + " ".join(f"{value: .15e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


FOLLOWERS = loop_post.FOLLOWERS
ENDS      = (loop_post.LOW, loop_post.HIGH)


def write_sweep(folder, freq, loop, followers=FOLLOWERS):
    # Probe readings of a unilateral break with equal unit admittances on both
    # sides and forward admittance 2T, which the probe formula turns back into T.
    voltage_rows, current_rows = [], []
    for f, t in zip(freq, loop):
        u = 1 / (2 + 2 * t)
        voltage_rows.append([f, u.real, u.imag, -u.real, -u.imag])
        current_rows.append([f, u.real, u.imag, 1 - u.real, -u.imag])
    for follower in followers:
        write_rows(folder / follower.file("ac_v"), follower.ac_header, voltage_rows)
        write_rows(folder / follower.file("ac_i"), follower.ac_header, current_rows)


def write_model(folder, factors, per_decade=100, followers=FOLLOWERS):
    freq = frequencies(per_decade)
    write_sweep(folder, freq, [evaluate(factors, f)[0] for f in freq], followers)
    return freq


# OUT of an end follower sits its own shift away from INP, so the rows are moved by it.
def write_step(folder, rows, followers=FOLLOWERS):
    for follower in followers:
        write_rows(folder / follower.file("tran"), follower.step_header,
                   [[t, source, out + follower.shift] for t, source, out in rows])


def settled_step(t_stop=1.5e-6, t_step=50e-9, step=3e-3, tau=10e-9, dt=0.2e-9):
    rows = []
    for n in range(round(t_stop / dt) + 1):
        t = n * dt
        rising = t >= t_step
        rows.append([t, 0.6 + (step if rising else 0.0),
                     0.6 + (step * (1 - math.exp(-(t - t_step) / tau)) if rising else 0.0)])
    return rows


def ringing(envelope, step=3e-3, dt=0.1e-9, period=10e-9, edge_sample=500, t_stop=1.3e-6):
    """OUT rings about the step with amplitude envelope(x), x the share of the time after the step."""
    count = round(t_stop / dt) + 1
    edge = (edge_sample - 0.5) * dt
    span = (count - 1) * dt - edge
    rows = []
    for n in range(count):
        t = n * dt
        if n < edge_sample:
            rows.append([t, 0.6, 0.6])
            continue
        swing = envelope((t - edge) / span) * math.sin(2 * math.pi * (n - edge_sample) * dt / period)
        rows.append([t, 0.6 + step, 0.6 + step + swing])
    return rows


def ringing_step(ratio, early=1e-3, switch=0.5, **timing):
    """OUT rings at `early` amplitude up to `switch` of the time after the step and at ratio * early after."""
    return ringing(lambda x: early if x < switch else ratio * early, **timing)


def pulse_step(fall, t_stop=1.5e-6, t_step=50e-9, step=3e-3, tau=10e-9, dt=0.2e-9):
    """OUT follows a pulse at INP with a single time constant."""
    rows, out = [], 0.6
    for n in range(round(t_stop / dt) + 1):
        t = n * dt
        source = 0.6 + (step if t_step <= t < fall else 0.0)
        rows.append([t, source, out])
        out += (source - out) * (1 - math.exp(-dt / tau))
    return rows


def run_post(*arguments, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, env=env, cwd=ROOT)


def figures(result):
    found = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def notes(result):
    return [line for line in result.stdout.splitlines() if line.startswith("note:")]


def notes_of(result, follower):
    """Notes of one follower, without the name that leads each."""
    lead = f"note: {follower.name}: "
    return [line[len(lead):] for line in notes(result) if line.startswith(lead)]


def assert_failed(result, words):
    assert result.returncode != 0
    assert result.stdout == ""
    assert words in result.stderr


def bench(tmp_path, factors, per_decade=100, step=None):
    write_model(tmp_path, factors, per_decade)
    write_step(tmp_path, step or settled_step())
    return run_post(tmp_path)


# ----------------------------------------------------------------------------
# Loops of the tests
# ----------------------------------------------------------------------------
# Inner resonance lifting |T| above 0 dB again, least margin at the third crossing
RESONANCE_LAST = [integrator(80e6), pole(8e6), zero(20e6), zero_pair(150e6, 0.7), pole_pair(150e6, 0.06)]

# Same shape with a lag doublet at the first crossing and lead at the resonance
RESONANCE_FIRST = [integrator(80e6), pole(8e6), zero(40e6), zero_pair(150e6, 0.7), pole_pair(150e6, 0.1),
                   zero(100e6), pole(2e9)]

# Phase below -180 deg between two crossings, the second one on a right-half-plane pair
def inverted_twice(damping):
    return [integrator(10e6), pole(40e6), pole(80e6), pole_pair(150e6, damping)]

TWO_POLE = [gain(1e4), pole(1e3), pole(50e6)]

# A lead zero holds |T| near -18 dB while three right-half-plane zeros take the phase
# past -180 deg near 80 MHz and past -540 deg between 1 and 3 GHz. A peak at 2 GHz
# lifts |T| at the second crossing, and a pole at 500 MHz lowers it.
def past_540(top_pole_hz, *extra):
    return [integrator(10e6), zero(80e6), allpass(100e6), allpass(300e6), allpass(300e6), pole(top_pole_hz), *extra]

LEAST_AT_540 = past_540(5e9, zero_pair(2e9, 0.5), pole_pair(2e9, 0.1))
LEAST_AT_180 = past_540(0.5e9)

# Right-half-plane poles lift the phase from -90 deg past +180 deg near 170 MHz
PAST_PLUS_180 = [integrator(10e6), rhp_pole(20e6), rhp_pole(40e6), rhp_pole(80e6), rhp_pole(160e6)]

# Review case 1: inner pair in the right half plane
CASE_ONE = [integrator(12.4e6), pole_pair(158e6, -0.1), pole(400e6), pole(400e6)]

# Phase above -180 deg throughout. DIP_BELOW has its least phase (-169 deg at 10 kHz)
# three decades below the UGF, DIP_ABOVE (-145 deg at 316 MHz) between UGF and top.
DIP_BELOW = [integrator(1e9), pole(1e3), zero(1e5), pole(5e9)]
DIP_ABOVE = [integrator(10e6), pole(100e6), zero(1e9)]

# Least phase -164 deg at 141 MHz, turned by the tests to just above or below -180 deg
NEAR_INVERSION = [integrator(10e6), pole(20e6), zero(1e9)]


def rotate(factors, degrees):
    turn = cmath.exp(1j * math.radians(degrees))
    return factors + [lambda f: (turn, degrees)]


def fallback_reference(factors):
    """Frequency of the least phase above the UGF and -|T| there, on a dense grid."""
    unity, _ = reference_margins(factors)
    grid = [f for f in frequencies(2000) if f > unity[-1][0]]
    worst = min(grid, key=lambda f: evaluate(factors, f)[1])
    return worst, -20 * math.log10(abs(evaluate(factors, worst)[0]))


# ----------------------------------------------------------------------------
# Phase margin over every 0 dB crossing
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("factors, least", [(RESONANCE_LAST, 2), (RESONANCE_FIRST, 0)],
                         ids=["least-last", "least-first"])
def test_three_unity_crossings(tmp_path, factors, least):
    unity, _ = reference_margins(factors)
    margins = [pm for _, pm in unity]
    assert len(unity) == 3
    assert margins.index(min(margins)) == least
    assert sorted(margins)[1] - min(margins) > 10

    result = bench(tmp_path, factors)
    assert result.returncode == 0, result.stderr
    found = figures(result)
    assert found["pm_deg"] == pytest.approx(min(margins), abs=0.3)
    assert found["ugf_mhz"] == pytest.approx(unity[-1][0] / 1e6, rel=5e-3)
    assert any("crosses 0 dB 3 times" in line for line in notes(result))


# ----------------------------------------------------------------------------
# Gain margin over every -180 deg crossing modulo 360
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("factors, levels, least", [
    (LEAST_AT_540, [-180, -540], 1),
    (LEAST_AT_180, [-180, -540], 0),
    (PAST_PLUS_180, [180], 0),
], ids=["least-at-540", "least-at-180", "past-plus-180"])
def test_inversions_modulo_360(tmp_path, factors, levels, least):
    unity, inverted = reference_margins(factors)
    margins = [gm for _, gm in inverted]
    assert len(unity) == 1
    assert [round(evaluate(factors, f)[1], 6) for f, _ in inverted] == levels
    assert margins.index(min(margins)) == least
    assert len(margins) == 1 or abs(margins[0] - margins[1]) > 5

    result = bench(tmp_path, factors)
    assert result.returncode == 0, result.stderr
    assert figures(result)["gm_db"] == pytest.approx(min(margins), abs=0.2)
    assert not any("-180" in line for line in notes(result))


@pytest.mark.parametrize("phase, count", [
    ([-170.0, -180.0, -190.0], 1),
    ([-170.0, -180.0, -170.0], 1),
    ([-190.0, -180.0, -190.0], 1),
    ([-180.0, -170.0, -160.0], 1),
    ([-160.0, -170.0, -180.0], 1),
    ([-170.0, -179.9, -170.0], 0),
    ([-190.0, -180.1, -190.0], 0),
    ([-170.0, -190.0, -170.0], 2),
    ([-530.0, -550.0, -560.0], 1),
    ([170.0, 190.0, 200.0], 1),
    ([179.9, 170.0, 179.9], 0),
    ([-100.0, -210.0, -330.0, -450.0, -570.0], 2),
], ids=["through-point", "touch-above", "touch-below", "first-point", "last-point", "short-above",
        "short-below", "down-and-up", "at-540", "at-plus-180", "short-plus-180", "-180-and-540"])
def test_inversion_count(phase, count):
    freq = [10.0 ** n for n in range(len(phase))]
    magnitude = [-10.0 * n for n in range(len(phase))]
    assert len(loop_post.inversions(freq, phase, magnitude)) == count


def test_inversion_place():
    freq, magnitude = [1e6, 1e7, 1e8, 1e9], [0.0, -10.0, -20.0, -30.0]
    found = loop_post.inversions(freq, [-170.0, -190.0, -530.0, -550.0], magnitude)
    assert len(found) == 2
    assert found[0] == pytest.approx((10 ** 6.5, -5.0))
    assert found[1] == pytest.approx((10 ** 8.5, -25.0))

    touched = loop_post.inversions([1e6, 1e8, 1e10], [-170.0, -180.0, -170.0], [0.0, -20.0, -40.0])
    assert touched == [(1e8, -20.0)]


# The least phase of the model is turned onto exactly -180 deg at one bench point,
# which lies above the UGF for NEAR_INVERSION and three decades below it for DIP_BELOW.
@pytest.mark.parametrize("factors", [NEAR_INVERSION, DIP_BELOW], ids=["above-ugf", "below-ugf"])
def test_phase_touching_180(factors):
    freq = frequencies(100)
    points = [evaluate(factors, f) for f in freq]
    lowest = min(range(len(freq)), key=lambda n: points[n][1])
    turn = -180 - points[lowest][1]
    loop = [abs(value) * cmath.exp(1j * math.radians(phase + turn)) for value, phase in points]
    loop[lowest] = complex(-abs(points[lowest][0]), 0.0)

    found, remarks = loop_post.margins(freq, loop)
    assert found["gm_db"] == -20 * math.log10(abs(loop[lowest]))
    assert not any("-180" in remark for remark in remarks)


@pytest.mark.parametrize("damping, least", [(-0.1, 0), (-0.01, 1)], ids=["least-first", "least-second"])
def test_two_phase_crossings(tmp_path, damping, least):
    factors = inverted_twice(damping)
    _, inverted = reference_margins(factors)
    margins = [gm for _, gm in inverted]
    assert len(inverted) == 2
    assert margins.index(min(margins)) == least
    assert abs(margins[0] - margins[1]) > 5

    # The resonance at damping 0.01 is 2 % wide, so this sweep is denser than the bench's.
    result = bench(tmp_path, factors, per_decade=1000)
    assert result.returncode == 0, result.stderr
    assert figures(result)["gm_db"] == pytest.approx(min(margins), abs=0.2)
    assert not any("-180" in line for line in notes(result))


def test_two_pole_fallback(tmp_path):
    unity, inverted = reference_margins(TWO_POLE)
    assert len(unity) == 1 and not inverted

    result = bench(tmp_path, TWO_POLE)
    assert result.returncode == 0, result.stderr
    top = evaluate(TWO_POLE, 10e9)[0]
    assert figures(result)["gm_db"] == pytest.approx(-20 * math.log10(abs(top)), abs=1e-3)
    assert figures(result)["gm_db"] > 60
    assert len(notes(result)) == 3
    for follower in FOLLOWERS:
        assert len(notes_of(result, follower)) == 1
        assert notes_of(result, follower)[0].startswith(
            f"phase never reaches -180 deg, so {loop_post.named('gm_db', follower.tag)} is")


@pytest.mark.parametrize("factors, place", [(DIP_BELOW, "below"), (DIP_ABOVE, "between")],
                         ids=["dip-below-ugf", "dip-above-ugf"])
def test_fallback_least_phase_above_ugf(tmp_path, factors, place):
    unity, inverted = reference_margins(factors)
    assert len(unity) == 1 and not inverted
    ugf = unity[0][0]
    worst, gm = fallback_reference(factors)
    least = min(frequencies(2000), key=lambda f: evaluate(factors, f)[1])
    if place == "below":
        assert least < ugf / 100
        assert evaluate(factors, least)[1] < evaluate(factors, worst)[1] - 10
    else:
        assert least == worst and ugf * 10 < worst < 1e9

    result = bench(tmp_path, factors)
    assert result.returncode == 0, result.stderr
    assert figures(result)["gm_db"] == pytest.approx(gm, abs=0.2)
    assert notes_of(result, loop_post.MIDDLE)[0].startswith("phase never reaches -180 deg")


@pytest.mark.parametrize("clearance", [0.1, -0.1], ids=["above-180", "below-180"])
def test_least_phase_near_180(tmp_path, clearance):
    least = min(evaluate(NEAR_INVERSION, f)[1] for f in frequencies(2000))
    factors = rotate(NEAR_INVERSION, -180 + clearance - least)
    _, inverted = reference_margins(factors)
    assert len(inverted) == (0 if clearance > 0 else 2)

    result = bench(tmp_path, factors)
    assert result.returncode == 0, result.stderr
    fallback = any("phase never reaches -180 deg" in line for line in notes(result))
    if clearance > 0:
        assert fallback
        expected = fallback_reference(factors)[1]
    else:
        assert not fallback
        expected = min(gm for _, gm in inverted)
    assert figures(result)["gm_db"] == pytest.approx(expected, abs=0.2)


def test_never_below_0db(tmp_path):
    result = bench(tmp_path, [gain(1e5), pole(1e6)])
    assert_failed(result, "never falls below 0 dB")


def test_never_reaches_0db(tmp_path):
    result = bench(tmp_path, [gain(0.5), pole(1e6)])
    assert_failed(result, "never reaches 0 dB")


@pytest.mark.parametrize("top_db, passes", [(0.01, False), (-0.01, True)])
def test_0db_at_top_of_sweep(tmp_path, top_db, passes):
    scale = 10 ** (top_db / 20) / abs(evaluate([pole(1e3)], 10e9)[0])
    factors = [gain(scale), pole(1e3)]
    result = bench(tmp_path, factors)
    if passes:
        assert result.returncode == 0, result.stderr
        assert figures(result)["ugf_mhz"] == pytest.approx(reference_margins(factors)[0][-1][0] / 1e6, rel=5e-3)
    else:
        assert_failed(result, "never falls below 0 dB")


@pytest.mark.parametrize("bottom_db, passes", [(-0.01, False), (0.01, True)])
def test_0db_at_bottom_of_sweep(tmp_path, bottom_db, passes):
    scale = 10 ** (bottom_db / 20) / abs(evaluate([pole(1e6)], 1.0)[0])
    factors = [gain(scale), pole(1e6)]
    result = bench(tmp_path, factors)
    if passes:
        assert result.returncode == 0, result.stderr
        assert figures(result)["ugf_mhz"] == pytest.approx(reference_margins(factors)[0][-1][0] / 1e6, rel=5e-3)
    else:
        assert_failed(result, "never reaches 0 dB")


# ----------------------------------------------------------------------------
# Phase steps between bench points
# ----------------------------------------------------------------------------
# The phase of an integrator turns by `degrees` from one point to the next at 100 MHz.
@pytest.mark.parametrize("degrees, passes", [(119.9, True), (120.1, False), (-119.9, True), (-120.1, False)])
def test_phase_step_limit(tmp_path, degrees, passes):
    freq = frequencies(100)
    turn = cmath.exp(1j * math.radians(degrees))
    write_sweep(tmp_path, freq, [evaluate([integrator(1e6)], f)[0] * (turn if f > 1e8 else 1) for f in freq])
    write_step(tmp_path, settled_step())
    result = run_post(tmp_path)
    if passes:
        assert result.returncode == 0, result.stderr
    else:
        assert_failed(result, "cannot be unwrapped")


@pytest.mark.parametrize("point", [1, 450, 800, 1000])
def test_phase_flipped_at_one_point(tmp_path, point):
    freq = frequencies(100)
    loop = [evaluate(TWO_POLE, f)[0] for f in freq]
    loop[point] = -loop[point]
    write_sweep(tmp_path, freq, loop)
    write_step(tmp_path, settled_step())
    assert_failed(run_post(tmp_path), "cannot be unwrapped")


# ----------------------------------------------------------------------------
# Sign of the loop at the lowest frequency
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("start, passes", [(-134.0, True), (-136.0, False), (44.0, True), (46.0, False)])
def test_start_phase(tmp_path, start, passes):
    rotation = start - evaluate(TWO_POLE, 1.0)[1]
    turn = cmath.exp(1j * math.radians(rotation))
    factors = TWO_POLE + [lambda f: (turn, rotation)]
    result = bench(tmp_path, factors)
    if passes:
        assert result.returncode == 0, result.stderr
    else:
        assert_failed(result, "not negative feedback")


# ----------------------------------------------------------------------------
# Sweep limits
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("per_decade, start, stop, passes", [
    (50, 1.0, 10e9, True),
    (49, 1.0, 10e9, False),
    (100, 1.0, 9.9e9, False),
    (100, 1.02, 10e9, False),
], ids=["50-per-decade", "49-per-decade", "stops-early", "starts-late"])
def test_sweep_limits(tmp_path, per_decade, start, stop, passes):
    freq = frequencies(per_decade, start, stop)
    write_sweep(tmp_path, freq, [evaluate(TWO_POLE, f)[0] for f in freq])
    write_step(tmp_path, settled_step())
    result = run_post(tmp_path)
    if passes:
        assert result.returncode == 0, result.stderr
    else:
        assert_failed(result, "loop_ac_v.dat")


# ----------------------------------------------------------------------------
# Broken input
# ----------------------------------------------------------------------------
def spoil(path, line, replacement):
    lines = path.read_text().splitlines()
    lines[line] = replacement(lines[line])
    path.write_text("\n".join(lines) + "\n")


def swap_rows(path, first, second):
    lines = path.read_text().splitlines()
    lines[first], lines[second] = lines[second], lines[first]
    path.write_text("\n".join(lines) + "\n")


def repeat_row(path, line):
    lines = path.read_text().splitlines()
    lines[line + 1] = lines[line]
    path.write_text("\n".join(lines) + "\n")


def truncate(path, keep):
    path.write_text("\n".join(path.read_text().splitlines()[:keep]) + "\n")


BROKEN = {
    "voltage-run-missing": (lambda d: (d / "loop_ac_v.dat").unlink(), "loop_ac_v.dat is missing"),
    "current-run-missing": (lambda d: (d / "loop_ac_i.dat").unlink(), "loop_ac_i.dat is missing"),
    "step-missing":        (lambda d: (d / "loop_tran.dat").unlink(), "loop_tran.dat is missing"),
    "empty":               (lambda d: (d / "loop_ac_i.dat").write_text(""), "loop_ac_i.dat is empty"),
    "header-only":         (lambda d: truncate(d / "loop_ac_v.dat", 1), "loop_ac_v.dat: 0 points"),
    "short":               (lambda d: truncate(d / "loop_ac_v.dat", 901), "loop_ac_v.dat: sweep"),
    "garbled":             (lambda d: spoil(d / "loop_ac_v.dat", 300, lambda s: s[:30] + "#x!" + s[33:]),
                            "not a number"),
    "text":                (lambda d: spoil(d / "loop_ac_i.dat", 5, lambda s: "Error: simulation interrupted"),
                            "columns"),
    "column-missing":      (lambda d: spoil(d / "loop_ac_i.dat", 7, lambda s: s.rsplit(None, 1)[0]), "4 columns"),
    "nan":                 (lambda d: spoil(d / "loop_ac_v.dat", 400, lambda s: s.replace(s.split()[1], "nan")),
                            "not finite"),
    "inf":                 (lambda d: spoil(d / "loop_tran.dat", 40, lambda s: s.replace(s.split()[2], "inf")),
                            "not finite"),
    "not-rising":          (lambda d: swap_rows(d / "loop_ac_i.dat", 200, 201), "frequency does not rise"),
    "repeated":            (lambda d: repeat_row(d / "loop_ac_v.dat", 200), "frequency does not rise"),
    "time-not-rising":     (lambda d: swap_rows(d / "loop_tran.dat", 100, 101), "time does not rise"),
    "header":              (lambda d: spoil(d / "loop_ac_v.dat", 0, lambda s: s.replace("v(fb)", "v(out)")),
                            "header"),
    "grids-differ":        (lambda d: spoil(d / "loop_ac_i.dat", 300, lambda s: s.replace(s.split()[0],
                                            f"{float(s.split()[0]) * 1.001:.15e}")), "different frequency grids"),
}


@pytest.mark.parametrize("name", BROKEN)
def test_broken_input(tmp_path, name):
    write_model(tmp_path, TWO_POLE)
    write_step(tmp_path, settled_step())
    assert run_post(tmp_path).returncode == 0

    damage, words = BROKEN[name]
    damage(tmp_path)
    assert_failed(run_post(tmp_path), words)


def test_folder_missing(tmp_path):
    assert_failed(run_post(tmp_path / "absent"), "is missing")


def test_no_folder_given():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = run_post(env=environment)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_DIR" in result.stderr


def test_folder_from_environment(tmp_path):
    write_model(tmp_path, TWO_POLE)
    write_step(tmp_path, settled_step())
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = run_post(env=environment)
    assert result.returncode == 0, result.stderr
    assert set(figures(result)) == {"a0_db", "ugf_mhz", "pm_deg", "gm_db", "a0_lo_db", "ugf_lo_mhz", "pm_lo_deg",
                                    "gm_lo_db", "a0_hi_db", "ugf_hi_mhz", "pm_hi_deg", "gm_hi_db"}


# ----------------------------------------------------------------------------
# Decay of the ringing at OUT
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("ratio", [0.099, 0.101])
def test_decay_ratio_exact(ratio):
    rows = ringing_step(ratio)
    time, source, output = zip(*rows)
    assert loop_post.decay_ratio(time, source, output) == pytest.approx(ratio, rel=1e-9)


# The late swing is taken about the middle of its own band, so the value of the last
# sample must not matter.
@pytest.mark.parametrize("ratio", [0.099, 0.101])
@pytest.mark.parametrize("tail", [2.5e-9, 7.5e-9], ids=["ends-on-crest", "ends-on-trough"])
def test_decay_reference_mid_band(ratio, tail):
    rows = ringing_step(ratio, t_stop=1.3e-6 + tail)
    assert abs(rows[-1][2] - rows[-1][1]) == pytest.approx(ratio * 1e-3, rel=1e-6)
    time, source, output = zip(*rows)
    assert loop_post.decay_ratio(time, source, output) == pytest.approx(ratio, rel=1e-9)


@pytest.mark.parametrize("switch, ratio", [(0.74, 0.05), (0.76, 1.0)])
def test_late_window_is_last_quarter(switch, ratio):
    time, source, output = zip(*ringing_step(0.05, switch=switch))
    assert loop_post.decay_ratio(time, source, output) == pytest.approx(ratio, rel=1e-9)


# Ringing swells from 1 mV to 2 mV at `swell` and falls to 0.15 mV at half the time
# after the step. Only the first quarter counts as early.
@pytest.mark.parametrize("swell, ratio", [(0.24, 0.075), (0.26, 0.15)])
def test_early_window_is_first_quarter(swell, ratio):
    rows = ringing(lambda x: 1e-3 if x < swell else 2e-3 if x < 0.5 else 0.15e-3)
    time, source, output = zip(*rows)
    assert loop_post.decay_ratio(time, source, output) == pytest.approx(ratio, rel=1e-9)


# INP falls back 700 ns before the end, too late to time the settling from.
def test_decay_window_from_first_edge(tmp_path):
    rows = pulse_step(fall=0.8e-6)
    assert sum(1 for before, after in zip(rows, rows[1:]) if before[1] != after[1]) == 2

    result = bench(tmp_path, TWO_POLE, step=rows)
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("ratio, passes", [(0.099, True), (0.101, False)])
def test_decay_limit(tmp_path, ratio, passes):
    result = bench(tmp_path, TWO_POLE, step=ringing_step(ratio))
    if passes:
        assert result.returncode == 0, result.stderr
        assert "pm_deg" in figures(result)
    else:
        assert_failed(result, "does not decay")


@pytest.mark.parametrize("t_stop, passes", [(50e-9 + 1.01e-6, True), (50e-9 + 0.99e-6, False)])
def test_settling_length(tmp_path, t_stop, passes):
    result = bench(tmp_path, TWO_POLE, step=settled_step(t_stop=t_stop))
    if passes:
        assert result.returncode == 0, result.stderr
    else:
        assert_failed(result, "ns after the step")


def test_no_step_at_input(tmp_path):
    rows = [[t, 0.6, out] for t, _, out in settled_step()]
    assert_failed(bench(tmp_path, TWO_POLE, step=rows), "no step at INP")


def test_output_does_not_move(tmp_path):
    rows = [[t, source, 0.6] for t, source, _ in settled_step()]
    assert_failed(bench(tmp_path, TWO_POLE, step=rows), "does not move")


# ----------------------------------------------------------------------------
# Followers at the ends of the output range
# ----------------------------------------------------------------------------
def test_figure_names():
    assert [loop_post.named("ugf_mhz", tag) for tag in ("", "lo", "hi")] == ["ugf_mhz", "ugf_lo_mhz", "ugf_hi_mhz"]
    assert loop_post.named("a0_db", "lo") == "a0_lo_db"


def ends_bench(tmp_path, factors, follower, per_decade=100):
    """TWO_POLE for every follower but one, which gets factors."""
    others = [other for other in FOLLOWERS if other != follower]
    write_model(tmp_path, TWO_POLE, followers=others)
    write_model(tmp_path, factors, per_decade, followers=[follower])
    write_step(tmp_path, settled_step())
    return run_post(tmp_path)


@pytest.mark.parametrize("ratio, passes", [(0.099, True), (0.101, False)])
@pytest.mark.parametrize("follower", FOLLOWERS, ids=lambda follower: follower.tag or "vcm")
def test_decay_of_one_follower(tmp_path, follower, ratio, passes):
    write_model(tmp_path, TWO_POLE)
    write_step(tmp_path, settled_step())
    write_step(tmp_path, ringing_step(ratio), followers=[follower])
    result = run_post(tmp_path)
    if passes:
        assert result.returncode == 0, result.stderr
        assert len(figures(result)) == 12
    else:
        assert_failed(result, f"{follower.name}: ringing at OUT does not decay")


@pytest.mark.parametrize("factors, least", [(RESONANCE_LAST, 2), (RESONANCE_FIRST, 0)],
                         ids=["least-last", "least-first"])
@pytest.mark.parametrize("follower", ENDS, ids=lambda follower: follower.tag)
def test_least_pm_of_end_follower(tmp_path, follower, factors, least):
    unity, _ = reference_margins(factors)
    margins = [pm for _, pm in unity]
    assert margins.index(min(margins)) == least

    result = ends_bench(tmp_path, factors, follower)
    assert result.returncode == 0, result.stderr
    found = figures(result)
    assert found[loop_post.named("pm_deg", follower.tag)] == pytest.approx(min(margins), abs=0.3)
    assert found[loop_post.named("ugf_mhz", follower.tag)] == pytest.approx(unity[-1][0] / 1e6, rel=5e-3)
    assert found["pm_deg"] == pytest.approx(reference_margins(TWO_POLE)[0][0][1], abs=0.3)
    assert notes_of(result, follower)[0] == (f"|T| crosses 0 dB 3 times, ugf_{follower.tag}_mhz is the last crossing"
                                             f" and pm_{follower.tag}_deg the least margin")
    assert sum("crosses 0 dB" in line for line in notes(result)) == 1


@pytest.mark.parametrize("damping, least", [(-0.1, 0), (-0.01, 1)], ids=["least-first", "least-second"])
@pytest.mark.parametrize("follower", ENDS, ids=lambda follower: follower.tag)
def test_least_gm_of_end_follower(tmp_path, follower, damping, least):
    factors = inverted_twice(damping)
    _, inverted = reference_margins(factors)
    margins = [gm for _, gm in inverted]
    assert margins.index(min(margins)) == least

    # The resonance at damping 0.01 is 2 % wide, so this sweep is denser than the bench's.
    result = ends_bench(tmp_path, factors, follower, per_decade=1000)
    assert result.returncode == 0, result.stderr
    found = figures(result)
    assert found[loop_post.named("gm_db", follower.tag)] == pytest.approx(min(margins), abs=0.2)
    assert notes_of(result, follower) == []
    assert found["gm_db"] == pytest.approx(-20 * math.log10(abs(evaluate(TWO_POLE, 10e9)[0])), abs=1e-3)


# Three loops of one unity crossing each. The vcm and lo loops cross -180 deg once, the hi
# loop never does, so its GM comes from the fallback and only it carries a note.
SEPARATE = {
    "":   [gain(1e4), pole(1e3), pole(20e6), pole(200e6)],
    "lo": [gain(3e3), pole(2e3), pole(30e6), pole(300e6)],
    "hi": [gain(2e4), pole(1e3), pole(60e6)],
}


def separate_reference(tag):
    factors = SEPARATE[tag]
    unity, inverted = reference_margins(factors)
    assert len(unity) == 1
    gm = min(value for _, value in inverted) if inverted else fallback_reference(factors)[1]
    return {"a0_db": 20 * math.log10(abs(evaluate(factors, 1.0)[0])), "ugf_mhz": unity[0][0] / 1e6,
            "pm_deg": unity[0][1], "gm_db": gm}


def test_each_follower_has_its_own_figures(tmp_path):
    for follower in FOLLOWERS:
        write_model(tmp_path, SEPARATE[follower.tag], followers=[follower])
    write_step(tmp_path, settled_step())
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result)
    assert len(found) == 12

    expected = {tag: separate_reference(tag) for tag in SEPARATE}
    tolerance = {"a0_db": 0.01, "ugf_mhz": 0.05, "pm_deg": 0.3, "gm_db": 0.2}
    for name, limit in tolerance.items():
        values = sorted(reference[name] for reference in expected.values())
        assert min(b - a for a, b in zip(values, values[1:])) > 10 * limit, name
        for tag, reference in expected.items():
            assert found[loop_post.named(name, tag)] == pytest.approx(reference[name], abs=limit), (name, tag)

    assert notes_of(result, loop_post.MIDDLE) == [] and notes_of(result, loop_post.LOW) == []
    assert len(notes(result)) == 1
    assert notes_of(result, loop_post.HIGH)[0].startswith("phase never reaches -180 deg, so gm_hi_db is")


def drop_column(path, line):
    spoil(path, line, lambda s: s.rsplit(None, 1)[0])


def garble(path, line):
    spoil(path, line, lambda s: s.replace(s.split()[1], s.split()[1][:5] + "#x!", 1))


# Each damage takes the follower and the folder, and names the words of the failure.
END_BROKEN = {
    "voltage-column-missing": (lambda f, d: drop_column(d / f.file("ac_v"), 300), "4 columns"),
    "current-column-missing": (lambda f, d: drop_column(d / f.file("ac_i"), 7), "4 columns"),
    "step-column-missing":    (lambda f, d: drop_column(d / f.file("tran"), 100), "2 columns"),
    "voltage-garbled":        (lambda f, d: garble(d / f.file("ac_v"), 300), "not a number"),
    "current-garbled":        (lambda f, d: garble(d / f.file("ac_i"), 900), "not a number"),
    "step-garbled":           (lambda f, d: garble(d / f.file("tran"), 40), "not a number"),
    "voltage-run-missing":    (lambda f, d: (d / f.file("ac_v")).unlink(), "_ac_v.dat is missing"),
    "step-missing":           (lambda f, d: (d / f.file("tran")).unlink(), "_tran.dat is missing"),
    "header-of-vcm":          (lambda f, d: spoil(d / f.file("ac_i"), 0, lambda s: s.replace(f.fb, "fb")), "header"),
    "step-header-of-vcm":     (lambda f, d: spoil(d / f.file("tran"), 0, lambda s: s.replace(f.out, "out")),
                               "header"),
    "nan":                    (lambda f, d: spoil(d / f.file("ac_v"), 400,
                                                  lambda s: s.replace(s.split()[3], "nan")), "not finite"),
}


@pytest.mark.parametrize("name", END_BROKEN)
@pytest.mark.parametrize("follower", ENDS, ids=lambda follower: follower.tag)
def test_broken_input_of_end_follower(tmp_path, follower, name):
    write_model(tmp_path, TWO_POLE)
    write_step(tmp_path, settled_step())
    assert run_post(tmp_path).returncode == 0

    damage, words = END_BROKEN[name]
    damage(follower, tmp_path)
    result = run_post(tmp_path)
    assert_failed(result, words)
    assert f"{follower.name}: loop_{follower.tag}_" in result.stderr


# OUT must sit at INP plus the follower's shift within 10 mV before the step.
@pytest.mark.parametrize("error, passes", [(9.9e-3, True), (10.1e-3, False), (-9.9e-3, True), (-10.1e-3, False)])
@pytest.mark.parametrize("follower", FOLLOWERS, ids=lambda follower: follower.tag or "vcm")
def test_output_level(tmp_path, follower, error, passes):
    write_model(tmp_path, TWO_POLE)
    write_step(tmp_path, settled_step())
    write_step(tmp_path, [[t, source, out + error] for t, source, out in settled_step()], followers=[follower])
    result = run_post(tmp_path)
    if passes:
        assert result.returncode == 0, result.stderr
    else:
        assert_failed(result, f"{follower.name}: OUT sits at")


# The lo follower's files hold the hi follower's level, as from a probe source of the wrong sign.
def test_output_level_of_the_other_end(tmp_path):
    write_model(tmp_path, TWO_POLE)
    write_step(tmp_path, settled_step())
    low, high = loop_post.LOW, loop_post.HIGH
    write_rows(tmp_path / low.file("tran"), low.step_header,
               [[t, source, out + high.shift] for t, source, out in settled_step()])
    assert_failed(run_post(tmp_path), f"{low.name}: OUT sits at 0.85 V before the step, expected 0.35 V")


# ----------------------------------------------------------------------------
# Review case 1: good AC margins, growing transient
# ----------------------------------------------------------------------------
def follower_step(unity_hz, natural_hz, damping, real_hz,
                  t_stop=1.2e-6, t_step=50e-9, step=3e-3, rail=0.6, dt=20e-12, every=10):
    """Unity-gain follower around the case-1 loop, integrated by RK4 with voltages clipped at the rails."""
    unity, natural, real = (2 * math.pi * value for value in (unity_hz, natural_hz, real_hz))

    def source(t):
        return 0.0 if t < t_step else step * min(1.0, (t - t_step) / 0.1e-9)

    def slope(x, u):
        integral, inner, inner_rate, first, out = x
        return (unity * (u - out),
                inner_rate,
                natural * natural * (integral - inner) - 2 * damping * natural * inner_rate,
                real * (inner - first),
                real * (first - out))

    state, rows = [0.0] * 5, []
    for n in range(round(t_stop / dt) + 1):
        t = n * dt
        if n % every == 0:
            rows.append([t, 0.6 + source(t), 0.6 + state[4]])
        k1 = slope(state, source(t))
        k2 = slope([a + dt / 2 * b for a, b in zip(state, k1)], source(t + dt / 2))
        k3 = slope([a + dt / 2 * b for a, b in zip(state, k2)], source(t + dt / 2))
        k4 = slope([a + dt * b for a, b in zip(state, k3)], source(t + dt))
        state = [a + dt / 6 * (b + 2 * c + 2 * d + e) for a, b, c, d, e in zip(state, k1, k2, k3, k4)]
        state = [value if n == 2 else max(-rail, min(rail, value)) for n, value in enumerate(state)]
    return rows


def limits():
    table = tomllib.loads((ROOT / "signoff" / "amp3.limits.toml").read_text())
    return {row["figure"]: row["min"] for row in table["spec"] if "min" in row and not row.get("stretch")}


def test_case_one_margins_alone():
    freq = frequencies(100)
    found, remarks = loop_post.margins(freq, [evaluate(CASE_ONE, f)[0] for f in freq])
    assert found["pm_deg"] == pytest.approx(87, abs=1)
    assert found["gm_db"] == pytest.approx(14, abs=1)
    assert any(remark.startswith("phase never reaches -180 deg") for remark in remarks)
    assert found["pm_deg"] >= limits()["loop.pm_deg"]
    assert found["gm_db"] >= limits()["loop.gm_db"]


def test_case_one_stopped_by_decay(tmp_path):
    rows = follower_step(12.4e6, 158e6, -0.1, 400e6)
    assert max(abs(out - 0.603) for _, _, out in rows[len(rows) // 2:]) > 100 * 3e-3

    result = bench(tmp_path, CASE_ONE, step=rows)
    assert_failed(result, "does not decay")


def test_case_one_damped_passes(tmp_path):
    rows = follower_step(12.4e6, 158e6, 0.5, 400e6)
    result = bench(tmp_path, CASE_ONE, step=rows)
    assert result.returncode == 0, result.stderr
    assert figures(result)["pm_deg"] == pytest.approx(87, abs=1)


# ----------------------------------------------------------------------------
# Probe formula on a loop of known gain
# ----------------------------------------------------------------------------
def deck_parameters(text):
    found = {}
    for name, value in re.findall(r"(\w+)=(\S+)", "\n".join(
            line for line in text.lower().splitlines() if line.startswith(".param"))):
        found[name] = spice_number(value)
    return found


def known_factors(p, tag=""):
    r3 = 1 / (1 / p["r3"] + 1 / p["rb"])
    gm3 = p[f"gm3_{tag}" if tag else "gm3"]
    return [gain(p["gm1"] * p["r1"] * p["gm2"] * p["r2"] * gm3 * r3),
            pole(1 / (2 * math.pi * p["r1"] * p["c1"])),
            pole(1 / (2 * math.pi * p["r2"] * p["c2"])),
            pole(1 / (2 * math.pi * r3 * (p["c3"] + p["cb"])))]


def test_probe_on_known_loop(tmp_path):
    deck = CASES / "loop_known.sp"
    runner.run(deck.read_text(), tmp_path, "loop_known")

    factors = known_factors(deck_parameters(deck.read_text()))
    freq, loop = loop_post.loop_gain(tmp_path)
    assert len(freq) == 1001
    for f, t in zip(freq, loop):
        assert abs(t / evaluate(factors, f)[0] - 1) < 1e-6, f"{f:g} Hz"

    # The voltage ratio alone reads 6 dB high here, because OUT drives a finite load.
    _, v1, _ = loop_post.read_sweep(tmp_path / loop_post.VOLTAGE_RUN)
    voltage_only = -(v1[0] - 1) / v1[0]
    assert abs(20 * math.log10(abs(voltage_only / loop[0]))) > 5


# Three loops that differ in gm3, one per follower, each probed with the DC value of its follower.
def test_probe_on_three_known_loops(tmp_path):
    deck = CASES / "h2_loop_known.sp"
    runner.run(deck.read_text(), tmp_path, "h2_loop_known")
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result)
    assert len(found) == 12

    for follower in FOLLOWERS:
        factors = known_factors(deck_parameters(deck.read_text()), follower.tag)
        freq, loop = loop_post.loop_gain(tmp_path, follower)
        for f, t in zip(freq, loop):
            assert abs(t / evaluate(factors, f)[0] - 1) < 1e-6, f"{follower.name} at {f:g} Hz"

        unity, inverted = reference_margins(factors)
        assert len(unity) == 1 and len(inverted) == 1
        assert found[loop_post.named("a0_db", follower.tag)] == pytest.approx(
            20 * math.log10(abs(evaluate(factors, 1.0)[0])), abs=0.01)
        assert found[loop_post.named("ugf_mhz", follower.tag)] == pytest.approx(unity[-1][0] / 1e6, rel=5e-3)
        assert found[loop_post.named("pm_deg", follower.tag)] == pytest.approx(unity[-1][1], abs=0.3)
        assert found[loop_post.named("gm_db", follower.tag)] == pytest.approx(inverted[0][1], abs=0.2)

    # The loops lie far enough apart that a follower read from another's files would show.
    margins = sorted(found[loop_post.named("pm_deg", follower.tag)] for follower in FOLLOWERS)
    assert min(b - a for a, b in zip(margins, margins[1:])) > 5
