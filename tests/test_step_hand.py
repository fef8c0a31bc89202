# ============================================================================
# test_step_hand.py   Step figures against hand calculation and linear model
# ============================================================================
import importlib.util
import re
import subprocess
import sys
from pathlib import Path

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
def step(tmp_path_factory):
    """The step bench at tt, with its post script's figures."""
    folder = tmp_path_factory.mktemp("step")
    text = linear.run_bench("step", NETLIST, folder)
    found = {key: float(value) for key, value in FIGURE.findall(text)}
    post = subprocess.run([sys.executable, str(POST), str(folder)], capture_output=True, text=True)
    assert post.returncode == 0, post.stderr
    found.update((key, float(value)) for key, value in FIGURE.findall(post.stdout))
    return found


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
# 1.52 pF, I_tail/CC is 6.6 V/us and meets the measured slew, which the output path below explains
# better, because I_tail/CC is the slew of V3, not OUT.
def test_slew_against_tail_current_into_cc(step, slew_limits):
    expected = min(slew_limits["v3"], slew_limits["sink"])
    assert abs(step["sr_v_per_us"] * 1e6 / expected - 1) <= 0.25


def test_slew_against_auxiliary_path(step, slew_limits):
    # The pair never fully switches, because the 10 V/us input ramp is barely
    # faster than the 8.7 V/us limit, so the figure reads 24 % under it at tt.
    expected = min(slew_limits["output"], slew_limits["sink"], slew_limits["ramp"])
    assert expected == slew_limits["output"]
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
    edges = step_post.measure(data, *step_post.SMALL, (step_post.BAND, step_post.FINE_BAND))
    assert sorted(edge["sense"] for edge in edges) == ["falling", "rising"]
    return {band: max(edge["settle"][band] for edge in edges) * 1e9 for band in (step_post.BAND, step_post.FINE_BAND)}


def test_ts50_against_linear_model(step, linear_settling):
    assert abs(step["ts50_ns"] / linear_settling[step_post.BAND] - 1) < 0.2


def test_ts50_fine_against_linear_model(step, linear_settling):
    assert abs(step["ts50_fine_ns"] / linear_settling[step_post.FINE_BAND] - 1) < 0.2
