# ============================================================================
# test_step_hand.py   Step figures against hand calculation and linear model
# ============================================================================
import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from segnest import linear, spice
from segnest.block import CL_F
from segnest.units import spice_number

ROOT    = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "netlists" / "amp3.spice"
DECK    = ROOT / "benches" / "step.sp"
POST    = ROOT / "benches" / "step_post.py"

spec = importlib.util.spec_from_file_location("step_post", POST)
step_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(step_post)

FIGURE = re.compile(r"(?m)^(\w+) = (\S+)$")


def deck_line(pattern):
    match = re.search(pattern, DECK.read_text(), re.MULTILINE)
    assert match, f"step.sp has no line matching {pattern!r}"
    return match


def deck_value(text):
    """A number of the deck, or a parameter of it plus or minus one, as in {vcm+0.25}."""
    if not text.startswith("{"):
        return spice_number(text)
    match = re.fullmatch(r"\{([a-z]\w*)(?:([-+])([^}]+))?\}", text)
    assert match, f"step.sp: {text} is not a parameter plus or minus a number"
    value = spice_number(deck_line(rf"^\.param {match[1]}=(\S+)$")[1])
    if match[2]:
        value += spice_number(match[3]) * (1 if match[2] == "+" else -1)
    return value


def pulse(source):
    """Levels and edge time of a source's pulse in the deck."""
    match = deck_line(rf"^{source}\s.*pulse\((\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)\)")
    return [deck_value(value) for value in match.groups()]


@pytest.fixture(scope="module")
def step_run(tmp_path_factory):
    """The step bench at tt: its run folder and its post script's figures."""
    folder = tmp_path_factory.mktemp("step")
    text = linear.run_bench("step", NETLIST, folder)
    found = {key: float(value) for key, value in FIGURE.findall(text)}
    post = subprocess.run([sys.executable, str(POST), str(folder)], capture_output=True, text=True)
    assert post.returncode == 0, post.stderr
    found.update((key, float(value)) for key, value in FIGURE.findall(post.stdout))
    return folder, found


@pytest.fixture(scope="module")
def step(step_run):
    return step_run[1]


@pytest.fixture(scope="module")
def point(tmp_path_factory):
    """Operating point of the follower at tt, and the linear model's subcircuit."""
    folder = tmp_path_factory.mktemp("op")
    ports, devices, op = linear.operating_point(NETLIST.read_text(), linear.corners()["tt"], folder)
    return op, linear.linear_subckt(ports, linear.linear_elements(devices, op))


# ----------------------------------------------------------------------------
# Slew against the currents of the operating point
# ----------------------------------------------------------------------------
# In slew the input pair steers the tail current into V1, and CC passes it on
# to V3, which moves at I_tail/CC. The auxiliary loop holds V1 still by moving
# M10's current, which must also charge CD, and M8 copies that current n times
# into CL, so OUT moves at n (1 + CD/CC) I_tail/CL. On a falling edge OUT can
# fall no faster than M7 sinks, I7/CL, and it can never outrun the input ramp.
@pytest.fixture(scope="module")
def slew_limits(point):
    op, _ = point
    device = op["devices"]
    tail = abs(device["xm0"]["ids"])
    cc, cd = device["xcc"]["c"], device["xcd"]["c"]
    ratio = abs(device["xm8"]["ids"] / device["xm10"]["ids"])
    low, high, _, rise, fall, _, _ = pulse("vin500")
    return {
        "v3":     tail / cc,
        "output": ratio * (1 + cd / cc) * tail / CL_F,
        "sink":   abs(device["xm7"]["ids"]) / CL_F,
        "ramp":   abs(high - low) / max(rise, fall),
    }


# With the first sizing (CC 1.95 pF) this missed by 29 % and stood as a listed miss. With CC at
# 1.52 pF, I_tail/CC was 6.6 V/us and met the measured slew. I_tail/CC is the slew of V3, not OUT,
# and at commit 5a8f171 (CC 2.8 pF, tail 15 uA) it reads 5.35 V/us against 8.25 V/us measured.
@pytest.mark.xfail(strict=True, reason="I_tail/CC is the slew of V3, not of OUT: 5.35 V/us at tt "
                                       "against 8.25 V/us measured on the capacitive stage at 5a8f171")
def test_slew_against_tail_current_into_cc(step, slew_limits):
    expected = min(slew_limits["v3"], slew_limits["sink"])
    assert abs(step["sr_v_per_us"] * 1e6 / expected - 1) <= 0.25


def test_slew_against_auxiliary_path(step, slew_limits):
    # With the tail at 15 uA the output path allows about 12 V/us, so the 10 V/us input ramp
    # is the least limit, and the capacitive stage reads about 18 % under it at tt.
    expected = min(slew_limits["output"], slew_limits["sink"], slew_limits["ramp"])
    assert expected == slew_limits["ramp"] < slew_limits["output"]
    assert 0.75 <= step["sr_v_per_us"] * 1e6 / expected <= 1.02


# ----------------------------------------------------------------------------
# Settling against the linear model of the same operating point
# ----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def linear_settling(point, tmp_path_factory):
    """Settling times of the linear model in the follower, on the deck's own 50 mV pulse and time step."""
    _, subckt = point
    folder = tmp_path_factory.mktemp("linear")
    low, high, *timing = pulse("vin50")
    source = f"vin50 in50 0 dc 0 pulse(0 {high - low:g} {' '.join(f'{value:g}' for value in timing)})"
    tran = deck_line(r"^tran .*$")[0]
    deck = "\n".join([
        "* linear model of amp3 in the follower, 50 mV step",
        subckt,
        "xdut  0     0     in50  out50 out50 ibias amp3_lin",
        f"cl    out50 0     {CL_F:g}",
        "rib   ibias 0     1e12",
        source,
        # Gear integration, because the trapezoidal rule stalls near 1.7 us on the linear model of
        # the resized compensation (its transcapacitance sources) and never finishes.
        ".option method=gear",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=15",
        tran,
        "wrdata linear_tran.dat v(in50) v(out50)",
        ".endc",
        ".end", ""])
    spice.run(deck, folder, "linear_step")

    header = ["time", "v(in50)", "v(out50)"]
    rows = step_post.read_table(folder / "linear_tran.dat", header)
    data = {name: [row[index] for row in rows] for index, name in enumerate(header)}
    edges = step_post.measure(data, step_post.FOLLOWER, (step_post.BAND, step_post.FINE_BAND))
    assert sorted(edge["sense"] for edge in edges) == ["falling", "rising"]
    return {band: max(edge["settle"][band] for edge in edges) * 1e9 for band in (step_post.BAND, step_post.FINE_BAND)}


def test_ts50_against_linear_model(step, linear_settling):
    assert abs(step["ts50_ns"] / linear_settling[step_post.BAND] - 1) < 0.2


def test_ts50_fine_against_linear_model(step, linear_settling):
    assert abs(step["ts50_fine_ns"] / linear_settling[step_post.FINE_BAND] - 1) < 0.2


# ----------------------------------------------------------------------------
# Settling read again from the written waves
# ----------------------------------------------------------------------------
# The plateau's last sample stands for its final value here, where the post
# script takes a mean over the last fifth, and the band crossing is taken at
# the sample, without interpolation.
def band_exit_ns(folder, source, output):
    """Greatest time from an input edge's midpoint to the output's last sample outside 1 % of its step."""
    with open(folder / step_post.STEP_RUN) as text:
        header = text.readline().split()
    table = np.loadtxt(folder / step_post.STEP_RUN, skiprows=1)
    assert table.shape[1] == len(header)
    time, wave, out = table[:, 0], table[:, header.index(source)], table[:, header.index(output)]

    middle = (wave.max() + wave.min()) / 2
    above = wave > middle
    crossings = np.flatnonzero(above[1:] != above[:-1])
    assert len(crossings) == 2
    midpoints = [time[n] + (middle - wave[n]) / (wave[n + 1] - wave[n]) * (time[n + 1] - time[n])
                 for n in crossings]

    # A plateau ends at its last sample on the input's level, before the next edge leaves it.
    tolerance = 1e-6 * (wave.max() - wave.min())
    levels = [wave[0], wave[(crossings[0] + crossings[1]) // 2]]
    ends = [np.flatnonzero(np.abs(wave[:n] - level) < tolerance)[-1] for n, level in zip(crossings, levels)]
    ends.append(len(time) - 1)
    finals = out[ends]

    found = []
    for k, midpoint in enumerate(midpoints):
        band = 0.01 * abs(finals[k + 1] - finals[k])
        span = (time >= midpoint) & (np.arange(len(time)) <= ends[k + 1])
        outside = np.flatnonzero(span & (np.abs(out - finals[k + 1]) > band))
        assert len(outside) and outside[-1] < ends[k + 1]
        found.append((time[outside[-1] + 1] - midpoint) * 1e9)
    return max(found)


@pytest.fixture(scope="module")
def numpy_settling(step_run):
    folder, found = step_run
    again = {"ts50_ns": band_exit_ns(folder, "v(in50)", "v(out50)"),
             "ts500_ns": band_exit_ns(folder, "v(in500)", "v(out500)")}
    print()
    for name in ("ts50_ns", "ts500_ns", "ts500_r100k_ns", "ts50_r100k_ns", "ts50_fine_ns", "sr_v_per_us",
                 "overshoot_pct", "overshoot_r100k_pct", "tail_min_v"):
        print(f"tt {name:<20} {found[name]:.6g}" + (f"   numpy {again[name]:.6g}" if name in again else ""))
    return again


@pytest.mark.parametrize("name", ["ts50_ns", "ts500_ns"])
def test_settling_against_numpy(step, numpy_settling, name):
    assert abs(step[name] / numpy_settling[name] - 1) <= 0.1


def test_loaded_stage_settles_no_faster(step):
    # The resistors on OUT add the detuned doublet to the capacitive stage's settling.
    assert step["ts500_r100k_ns"] >= 0.95 * step["ts500_ns"]
