# ============================================================================
# test_step_post.py   Step bench post script on synthetic waveforms
# ============================================================================
import importlib.util
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "step_post.py"

spec = importlib.util.spec_from_file_location("step_post", SCRIPT)
step_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(step_post)

FIGURE = re.compile(r"^(\w+) = (\S+)$")

# ----------------------------------------------------------------------------
# Timing of the bench's pulses
# ----------------------------------------------------------------------------
DT      = 0.5e-9
DELAY   = 200e-9
EDGE    = 50e-9
WIDTH   = 3e-6
STARTS  = (DELAY, DELAY + EDGE + WIDTH)
MIDDLES = tuple(start + EDGE / 2 for start in STARTS)
STOP    = DELAY + 2 * EDGE + 2 * WIDTH

# final window of the plateau after each edge, as the script defines it
WINDOWS = ((STARTS[1] - 0.2 * (STARTS[1] - MIDDLES[0]), STARTS[1]),
           (STOP - 0.2 * (STOP - MIDDLES[1]), STOP))

# ----------------------------------------------------------------------------
# Instances of the deck
# ----------------------------------------------------------------------------
# input column, output column, input levels in V, output before the first edge in V, gain
INSTANCES = {
    "follower":   ("v(in50)",   "v(out50)",   (0.6, 0.65),  0.6003, 1.0),
    "capacitive": ("v(in500)",  "v(out500)",  (0.85, 0.35), 0.3501, -1.0),
    "loaded 500": ("v(inr500)", "v(outr500)", (0.85, 0.35), 0.3502, -1.0),
    "loaded 50":  ("v(inr50)",  "v(outr50)",  (0.6, 0.55),  0.6001, -1.0),
}
NAMES = list(INSTANCES)

# narrowest band of each instance, in V
NARROWEST = {"follower": 50e-6, "capacitive": 5e-3, "loaded 500": 5e-3, "loaded 50": 0.5e-3}

# 1 % settling figure of each instance
SETTLING = {"follower": "ts50_ns", "capacitive": "ts500_ns", "loaded 500": "ts500_r100k_ns",
            "loaded 50": "ts50_r100k_ns"}

COLUMNS = [*step_post.HEADER, step_post.V3]


# ----------------------------------------------------------------------------
# Responses, each 0 before the input edge's midpoint and 1 when settled
# ----------------------------------------------------------------------------
def exponential(tau):
    return lambda x: 0.0 if x <= 0 else 1 - math.exp(-x / tau)


def ramp(duration):
    return lambda x: 0.0 if x <= 0 else min(1.0, x / duration)


def ringing(tau, period):
    return lambda x: 0.0 if x <= 0 else 1 - math.exp(-x / tau) * math.cos(2 * math.pi * x / period)


def shelf(error, until, rise=20e-9, close=10e-9):
    """Up to 1 - error over rise, held there until `until`, then to 1 over close."""
    def response(x):
        if x <= 0:
            return 0.0
        if x < rise:
            return (1 - error) * x / rise
        if x < until:
            return 1 - error
        return 1 - error * max(0.0, 1 - (x - until) / close)
    return response


def doublet(amplitude, slow, fast=5e-9):
    """A fast settling with a slow tail of the given share of the step."""
    return lambda x: 0.0 if x <= 0 else 1 - (1 - amplitude) * math.exp(-x / fast) - amplitude * math.exp(-x / slow)


def oscillating(amplitude, period=20e-9, square=False):
    """Settles, then rings on at a fixed amplitude, in units of the step."""
    def response(x):
        if x <= 0:
            return 0.0
        wave = math.sin(2 * math.pi * x / period)
        return 1 + amplitude * (math.copysign(1, wave) if square else wave)
    return response


# rising and falling response of each instance in a clean run
CLEAN = {
    "follower":   (exponential(15e-9), exponential(15e-9)),
    "capacitive": (ramp(80e-9), ramp(80e-9)),
    "loaded 500": (ramp(120e-9), ramp(120e-9)),
    "loaded 50":  (exponential(30e-9), exponential(30e-9)),
}


# ----------------------------------------------------------------------------
# Bench files
# ----------------------------------------------------------------------------
def trapezoid(t, first, second):
    """The deck's pulse source from first to second and back."""
    def share(x):
        return min(1.0, max(0.0, x / EDGE))
    return first + (second - first) * (share(t - STARTS[0]) - share(t - STARTS[1]))


def output(t, low, step, rising, falling):
    return low + step * (rising(t - MIDDLES[0]) - falling(t - MIDDLES[1]))


def rows(responses=None, v3=exponential(100e-9), drift=None, dt=DT, stop=STOP, steps=None, gains=None,
         inputs=None):
    """One run of the bench. responses maps an instance to the responses of its rising and
    falling output edges, steps to the size of its input step, gains to its gain and inputs
    to its whole input wave. drift maps a column to (volts, edge): a ramp by that much over
    the final window after the edge, held to the end of the run."""
    responses = {**CLEAN, **(responses or {})}
    found = []
    for n in range(round(stop / dt) + 1):
        t = n * dt
        row = [t]
        for name, (_, _, (first, second), low, gain) in INSTANCES.items():
            nominal = second - first
            step = math.copysign((steps or {}).get(name, abs(nominal)), nominal)
            wave = (inputs or {}).get(name)
            row.append(wave(t) if wave else trapezoid(t, first, first + step))
            row.append(output(t, low, (gains or {}).get(name, gain) * nominal, *responses[name]))
        row.append(output(t, 0.82, 0.43 - 0.82, v3, v3))
        for column, (volts, edge) in (drift or {}).items():
            begin, end = WINDOWS[edge]
            row[COLUMNS.index(column)] += volts * min(1.0, max(0.0, (t - begin) / (end - begin)))
        found.append(row)
    return found


def write_rows(path, table, header):
    lines = [" " + " ".join(f"{name:<22}" for name in header)]
    lines += [" " + " ".join(f"{value: .15e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")


def write_run(folder, table, header=None, v3_header=None, v3=True):
    """The two files of one run, the waves and, unless v3 is False, V3 on the same time points."""
    outer = len(step_post.HEADER)
    write_rows(folder / step_post.STEP_RUN, [row[:outer] for row in table], header or step_post.HEADER)
    if v3:
        write_rows(folder / step_post.V3_RUN, [[row[0], *row[outer:]] for row in table],
                   v3_header or step_post.V3_HEADER)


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


def bench(folder, **options):
    write_run(folder, rows(**options))
    result = run_post(folder)
    assert result.returncode == 0, result.stderr
    return figures(result)


def assert_failed(result, words):
    assert result.returncode != 0
    assert result.stdout == ""
    assert words in result.stderr


def failed(folder, *words, **options):
    write_run(folder, rows(**options))
    result = run_post(folder)
    for each in words:
        assert_failed(result, each)


def output_of(name):
    return INSTANCES[name][1]


# ----------------------------------------------------------------------------
# Contract with the deck
# ----------------------------------------------------------------------------
def test_instances_match_the_script():
    script = {instance.name: (instance.source, instance.output, instance.gain) for instance in
              (step_post.FOLLOWER, step_post.CAPACITIVE, step_post.LOADED, step_post.LOADED_SMALL)}
    assert script == {name: (source, out, gain) for name, (source, out, _, _, gain) in INSTANCES.items()}
    assert step_post.HEADER == ["time", *[column for source, out, *_ in INSTANCES.values() for column in (source, out)]]


# ----------------------------------------------------------------------------
# Clean run against the responses' own figures
# ----------------------------------------------------------------------------
def test_clean_run(tmp_path):
    found = bench(tmp_path)
    assert list(found) == ["sr_v_per_us", "ts50_ns", "ts500_ns", "ts50_fine_ns", "overshoot_pct",
                           "ts500_r100k_ns", "ts50_r100k_ns", "overshoot_r100k_pct"]
    assert found["sr_v_per_us"] == pytest.approx(0.5 / 80e-9 / 1e6, rel=1e-4)
    assert found["ts50_ns"] == pytest.approx(15 * math.log(100), abs=0.05)
    assert found["ts50_fine_ns"] == pytest.approx(15 * math.log(1000), abs=0.05)
    assert found["ts500_ns"] == pytest.approx(80 * 0.99, abs=0.05)
    assert found["ts500_r100k_ns"] == pytest.approx(120 * 0.99, abs=0.05)
    assert found["ts50_r100k_ns"] == pytest.approx(30 * math.log(100), abs=0.05)
    assert abs(found["overshoot_pct"]) < 1e-9
    assert abs(found["overshoot_r100k_pct"]) < 1e-9


def test_run_folder_from_signoff_dir(tmp_path):
    write_run(tmp_path, rows())
    result = run_post(env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode == 0, result.stderr
    assert figures(result)["ts500_ns"] == pytest.approx(80 * 0.99, abs=0.05)


def test_no_run_folder():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = run_post(env=environment)
    assert result.returncode == 2
    assert result.stdout == ""


def test_loaded_stages_do_not_reach_the_goal_figures(tmp_path):
    for name in ("clean", "slow"):
        (tmp_path / name).mkdir()
    clean = bench(tmp_path / "clean")
    slow = bench(tmp_path / "slow", responses={"loaded 500": (ramp(400e-9), ramp(400e-9)),
                                               "loaded 50": (exponential(90e-9), exponential(90e-9))})
    for name in ("sr_v_per_us", "ts50_ns", "ts500_ns", "ts50_fine_ns", "overshoot_pct"):
        assert slow[name] == clean[name]
    assert slow["ts500_r100k_ns"] == pytest.approx(400 * 0.99, abs=0.05)
    assert slow["ts50_r100k_ns"] == pytest.approx(90 * math.log(100), abs=0.05)


# ----------------------------------------------------------------------------
# Worst edge, in both orders
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("rising, falling", [(100e-9, 70e-9), (70e-9, 100e-9)], ids=["rise-slower", "fall-slower"])
def test_slew_takes_slower_edge(tmp_path, rising, falling):
    found = bench(tmp_path, responses={"capacitive": (ramp(rising), ramp(falling))})
    assert found["sr_v_per_us"] == pytest.approx(0.5 / max(rising, falling) / 1e6, rel=1e-4)
    assert found["ts500_ns"] == pytest.approx(0.99 * max(rising, falling) * 1e9, abs=0.05)


def test_slew_between_20_and_80_percent(tmp_path):
    # An exponential edge has a different mean slope over every pair of levels.
    found = bench(tmp_path, responses={"capacitive": (exponential(60e-9), exponential(60e-9))})
    assert found["sr_v_per_us"] == pytest.approx(0.6 * 0.5 / (60e-9 * math.log(4)) / 1e6, rel=1e-4)


def test_slew_is_taken_on_the_capacitive_stage(tmp_path):
    found = bench(tmp_path, responses={"loaded 500": (ramp(300e-9), ramp(300e-9))})
    assert found["sr_v_per_us"] == pytest.approx(0.5 / 80e-9 / 1e6, rel=1e-4)


@pytest.mark.parametrize("rising, falling", [(25e-9, 15e-9), (15e-9, 25e-9)], ids=["rise-slower", "fall-slower"])
def test_small_settling_takes_slower_edge(tmp_path, rising, falling):
    found = bench(tmp_path, responses={"follower": (exponential(rising), exponential(falling))})
    slower = max(rising, falling) * 1e9
    assert found["ts50_ns"] == pytest.approx(slower * math.log(100), abs=0.05)
    assert found["ts50_fine_ns"] == pytest.approx(slower * math.log(1000), abs=0.05)


@pytest.mark.parametrize("name", ["capacitive", "loaded 500", "loaded 50"])
@pytest.mark.parametrize("rising, falling", [(120e-9, 30e-9), (30e-9, 120e-9)], ids=["rise-slower", "fall-slower"])
def test_settling_takes_slower_edge(tmp_path, name, rising, falling):
    found = bench(tmp_path, responses={name: (exponential(rising), exponential(falling))})
    assert found[SETTLING[name]] == pytest.approx(max(rising, falling) * 1e9 * math.log(100), abs=0.05)


def peak_overshoot(response):
    """Greatest overshoot in % on the rows' time grid, which starts on the midpoint."""
    return max(response(n * DT) - 1 for n in range(1, 2000)) * 100


GENTLE, SHARP = ringing(20e-9, 100e-9), ringing(40e-9, 60e-9)
EDGES = [(name, sense) for name in NAMES for sense in (0, 1)]


def test_sharp_ringing_overshoots_more():
    assert peak_overshoot(SHARP) > 2 * peak_overshoot(GENTLE) > 1


@pytest.mark.parametrize("edge", range(8), ids=[f"{name}-{('rise', 'fall')[sense]}" for name, sense in EDGES])
def test_overshoot_takes_greatest_edge_of_its_group(tmp_path, edge):
    responses = {name: [GENTLE, GENTLE] for name in NAMES}
    name, sense = EDGES[edge]
    responses[name][sense] = SHARP
    found = bench(tmp_path, responses={key: tuple(value) for key, value in responses.items()})
    own, other = ("overshoot_pct", "overshoot_r100k_pct") if edge < 4 else ("overshoot_r100k_pct", "overshoot_pct")
    assert found[own] == pytest.approx(peak_overshoot(SHARP), rel=1e-5)
    assert found[other] == pytest.approx(peak_overshoot(GENTLE), rel=1e-5)


# ----------------------------------------------------------------------------
# Band edges
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("name", ["capacitive", "loaded 500", "loaded 50"])
@pytest.mark.parametrize("error, inside", [(0.0099, True), (0.0101, False)], ids=["just-inside", "just-outside"])
def test_edge_at_the_band(tmp_path, name, error, inside):
    found = bench(tmp_path, responses={name: (shelf(error, 300e-9), ramp(10e-9))})
    if inside:
        expected = 20 * (1 - 0.01) / (1 - error)
        assert expected > 10 * (1 - 0.01)
    else:
        expected = 300 + 10 * (error - 0.01) / error
    assert found[SETTLING[name]] == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("error, inside", [(0.00099, True), (0.00101, False)], ids=["just-inside", "just-outside"])
def test_fine_band_edge(tmp_path, error, inside):
    found = bench(tmp_path, responses={"follower": (exponential(2e-9), shelf(error, 400e-9))})
    if inside:
        expected = 20 * (1 - 0.001) / (1 - error)
        assert expected > 2 * math.log(1000)
    else:
        expected = 400 + 10 * (error - 0.001) / error
    assert found["ts50_fine_ns"] == pytest.approx(expected, abs=0.05)
    assert found["ts50_ns"] == pytest.approx(20 * (1 - 0.01) / (1 - error), abs=0.05)


@pytest.mark.parametrize("error, inside", [(0.0099, True), (0.0101, False)], ids=["just-inside", "just-outside"])
def test_follower_edge_at_the_band(tmp_path, error, inside):
    # The shelf stays outside the 0.1 % band, so only the 1 % figure tells the two apart.
    found = bench(tmp_path, responses={"follower": (shelf(error, 300e-9), exponential(2e-9))})
    expected = 20 * (1 - 0.01) / (1 - error) if inside else 300 + 10 * (error - 0.01) / error
    assert found["ts50_ns"] == pytest.approx(expected, abs=0.05)


# ----------------------------------------------------------------------------
# Outputs that never settle
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("name", NAMES)
def test_output_never_enters_band(tmp_path, name):
    failed(tmp_path, f"{name}: {output_of(name)} falling at 1.0%: output strays",
           responses={name: (CLEAN[name][0], oscillating(0.02, square=True))})


@pytest.mark.parametrize("name", NAMES)
def test_output_ringing_through_band(tmp_path, name):
    failed(tmp_path, f"{name}: {output_of(name)} rising at 1.0%: output strays",
           responses={name: (oscillating(0.02), CLEAN[name][1])})


@pytest.mark.parametrize("name", NAMES)
def test_output_still_moving(tmp_path, name):
    failed(tmp_path, f"{name}: {output_of(name)} falling at 1.0%: output strays",
           responses={name: (CLEAN[name][0], doublet(0.2, 1.5e-6))})


def test_plateau_too_short(tmp_path):
    # The tail is 1.8 % of the step where the last plateau's final window starts, 100 ns after the midpoint.
    fast = {name: (exponential(5e-9), exponential(5e-9)) for name in NAMES}
    failed(tmp_path, "capacitive: v(out500) falling at 1.0%: output strays", stop=STARTS[1] + 150e-9,
           responses={**fast, "capacitive": (ramp(80e-9), doublet(0.05, 100e-9))})


@pytest.mark.parametrize("name, band", NARROWEST.items(), ids=NAMES)
@pytest.mark.parametrize("share, passes", [(0.19, True), (0.21, False)], ids=["0.19", "0.21"])
def test_hold_over_final_window(tmp_path, name, band, share, passes):
    # A ramp over the window strays half its height from its own mean at either end.
    options = dict(drift={output_of(name): (share * band, 1)})
    if passes:
        bench(tmp_path, **options)
    else:
        failed(tmp_path, f"{name}: {output_of(name)} falling at", **options)


@pytest.mark.parametrize("length, passes", [(43e-9, False), (48e-9, True)], ids=["9-points", "10-points"])
def test_final_window_points(tmp_path, length, passes):
    # The last plateau ends the run, and a fifth of it at 1 ns per point holds 9 or 10 points.
    fast = {name: (exponential(15e-9), exponential(1e-9)) for name in NAMES}
    options = dict(dt=1e-9, stop=MIDDLES[1] + length, v3=exponential(1e-9),
                   responses={**fast, "capacitive": (ramp(80e-9), ramp(5e-9))})
    if passes:
        bench(tmp_path, **options)
    else:
        failed(tmp_path, "fewer than 10", **options)


@pytest.mark.parametrize("name", NAMES)
def test_output_already_inside_band(tmp_path, name):
    failed(tmp_path, f"{name}: {output_of(name)} rising at 1.0%: output is already inside its band",
           responses={name: (lambda x: 1.0 if x > -20e-9 else 0.0, CLEAN[name][1])})


# ----------------------------------------------------------------------------
# Limits of the bench contract
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("name", NAMES)
@pytest.mark.parametrize("share, passes", [(0.91, True), (0.89, False), (1.09, True), (1.11, False), (-1.0, False)],
                         ids=["0.91", "0.89", "1.09", "1.11", "wrong-sense"])
def test_gain(tmp_path, name, share, passes):
    gain = INSTANCES[name][4]
    options = dict(gains={name: share * gain})
    if passes:
        bench(tmp_path, **options)
    else:
        failed(tmp_path, f"{name}: {output_of(name)} moves", f"not a gain of {gain:g}", **options)


@pytest.mark.parametrize("name", NAMES)
@pytest.mark.parametrize("share, passes", [(1.018, True), (1.022, False), (0.982, True), (0.978, False)],
                         ids=["1.8%-high", "2.2%-high", "1.8%-low", "2.2%-low"])
def test_input_step_size(tmp_path, name, share, passes):
    _, _, (first, second), _, _ = INSTANCES[name]
    options = dict(steps={name: share * abs(second - first)})
    if passes:
        bench(tmp_path, **options)
    else:
        failed(tmp_path, f"{name}: {INSTANCES[name][0]} steps", f"expected {abs(second - first) * 1e3:g} mV",
               **options)


@pytest.mark.parametrize("name", NAMES)
def test_input_two_pulses(tmp_path, name):
    _, _, (first, second), _, _ = INSTANCES[name]

    def twice(t):
        return trapezoid(t, first, second) + ((first - second) if 1.0e-6 < t < 1.2e-6 else 0.0)
    failed(tmp_path, f"{name}: {INSTANCES[name][0]} crosses its midpoint 4 times", inputs={name: twice})


@pytest.mark.parametrize("name", NAMES)
def test_run_starts_on_an_edge(tmp_path, name):
    _, _, (first, second), _, _ = INSTANCES[name]
    failed(tmp_path, f"{name}: {INSTANCES[name][0]} has no plateau before its edge",
           inputs={name: lambda t: trapezoid(t + 210e-9, first, second)})


@pytest.mark.parametrize("dt, passes", [(1e-9, True), (1.01e-9, False)], ids=["1ns", "1.01ns"])
def test_time_step(tmp_path, dt, passes):
    if passes:
        bench(tmp_path, dt=dt)
    else:
        failed(tmp_path, "time step reaches", dt=dt)


def test_v3_is_no_figure(tmp_path):
    steady = bench(tmp_path)
    (tmp_path / "drift").mkdir()
    assert bench(tmp_path / "drift", drift={step_post.V3: (0.2, 0)}) == steady


# ----------------------------------------------------------------------------
# Missing and garbled files
# ----------------------------------------------------------------------------
def test_missing_file(tmp_path):
    assert_failed(run_post(tmp_path), "step_tran.dat is missing")


def test_empty_file(tmp_path):
    (tmp_path / step_post.STEP_RUN).write_text("")
    assert_failed(run_post(tmp_path), "is empty")


def test_header_only(tmp_path):
    write_run(tmp_path, [])
    assert_failed(run_post(tmp_path), "0 points")


def test_wrong_header(tmp_path):
    header = [*step_post.HEADER[:-1], "v(xdut.outr50)"]
    write_run(tmp_path, rows(), header)
    assert_failed(run_post(tmp_path), "step_tran.dat: header is")


@pytest.mark.parametrize("column", step_post.HEADER[1:])
def test_missing_column(tmp_path, column):
    index = step_post.HEADER.index(column)
    table = [[value for number, value in enumerate(row) if number != index] for row in rows()]
    header = [name for name in step_post.HEADER if name != column]
    write_rows(tmp_path / step_post.STEP_RUN, [row[:len(header)] for row in table], header)
    write_rows(tmp_path / step_post.V3_RUN, [[row[0], row[-1]] for row in table], step_post.V3_HEADER)
    assert_failed(run_post(tmp_path), "step_tran.dat: header is")


def test_wrong_v3_header(tmp_path):
    write_run(tmp_path, rows(), v3_header=["time", "v(xdut.v3)"])
    assert_failed(run_post(tmp_path), "step_v3.dat: header is")


@pytest.mark.parametrize("damage, words", [
    (lambda line: line.replace("e-", "x-", 1), "not a number"),
    (lambda line: line.rsplit(" ", 1)[0], "columns, expected 9"),
    (lambda line: " ".join([*line.split()[:3], "nan", *line.split()[4:]]), "not finite"),
], ids=["not-a-number", "short-line", "nan"])
def test_garbled_line(tmp_path, damage, words):
    path = tmp_path / step_post.STEP_RUN
    write_run(tmp_path, rows())
    lines = path.read_text().splitlines()
    lines[3000] = damage(lines[3000])
    path.write_text("\n".join(lines) + "\n")
    assert_failed(run_post(tmp_path), words)


@pytest.mark.parametrize("column", step_post.HEADER[1:])
def test_garbled_value(tmp_path, column):
    path = tmp_path / step_post.STEP_RUN
    write_run(tmp_path, rows())
    lines = path.read_text().splitlines()
    fields = lines[3000].split()
    fields[step_post.HEADER.index(column)] = "0.6x"
    lines[3000] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    assert_failed(run_post(tmp_path), "step_tran.dat line 3001: not a number")


def test_time_not_rising(tmp_path):
    table = rows()
    table[3000][0] = table[2999][0]
    write_run(tmp_path, table)
    assert_failed(run_post(tmp_path), "time does not rise")


def test_truncated_file(tmp_path):
    path = tmp_path / step_post.STEP_RUN
    write_run(tmp_path, rows())
    path.write_text(path.read_text()[:len(path.read_text()) // 3])
    result = run_post(tmp_path)
    assert result.returncode != 0 and result.stdout == ""


# ----------------------------------------------------------------------------
# Topologies without V3
# ----------------------------------------------------------------------------
def test_declared_absent_v3_gives_the_same_figures(tmp_path):
    for name in ("with", "without"):
        (tmp_path / name).mkdir()
    with_v3 = bench(tmp_path / "with")
    write_run(tmp_path / "without", rows(), v3=False)
    result = run_post(tmp_path / "without", "--absent", "v3")
    assert result.returncode == 0, result.stderr
    assert figures(result) == with_v3


def test_missing_v3_file_without_declaration_fails(tmp_path):
    write_run(tmp_path, rows(), v3=False)
    assert_failed(run_post(tmp_path), "step_v3.dat is missing")


def test_missing_v3_file_under_signoff_fails(tmp_path):
    write_run(tmp_path, rows(), v3=False)
    assert_failed(run_post(env=dict(os.environ, SIGNOFF_DIR=str(tmp_path))), "step_v3.dat is missing")


def test_garbled_v3_file_fails(tmp_path):
    write_run(tmp_path, rows())
    path = tmp_path / step_post.V3_RUN
    lines = path.read_text().splitlines()
    lines[2000] = lines[2000].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    assert_failed(run_post(tmp_path), "step_v3.dat line 2001: not a number")


def test_v3_file_of_another_run_fails(tmp_path):
    write_run(tmp_path, rows())
    write_rows(tmp_path / step_post.V3_RUN, [[row[0], row[-1]] for row in rows(dt=0.8e-9)], step_post.V3_HEADER)
    assert_failed(run_post(tmp_path), "time points differ")


def test_v3_file_one_point_short_fails(tmp_path):
    table = rows()
    write_run(tmp_path, table)
    write_rows(tmp_path / step_post.V3_RUN, [[row[0], row[-1]] for row in table[:-1]], step_post.V3_HEADER)
    assert_failed(run_post(tmp_path), "time points differ")


@pytest.mark.parametrize("node", ["tail", "v1", ""])
def test_other_absent_node_is_refused(tmp_path, node):
    write_run(tmp_path, rows())
    result = run_post(tmp_path, "--absent", node)
    assert result.returncode == 2 and result.stdout == ""
    assert "--absent" in result.stderr
