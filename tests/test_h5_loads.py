# ============================================================================
# test_h5_loads.py   Operating point at an OUT level and settling on a load
# ============================================================================
import math
from pathlib import Path

import numpy
import pytest

from segnest import compensation, linear
from segnest.block import CL_F

ROOT    = Path(__file__).resolve().parent.parent
CASES   = ROOT / "tests" / "cases"
NETLIST = (ROOT / "netlists" / "amp3.spice").read_text()
TT      = linear.corners()["tt"]


# ----------------------------------------------------------------------------
# Deck of the operating point
# ----------------------------------------------------------------------------

def deck_of(monkeypatch, tmp_path, **offset):
    """The deck that operating_point hands to ngspice, without running it."""
    seen = []

    def captured(deck, folder, name):
        seen.append(deck)
        raise linear.LinearError("stopped before ngspice")

    monkeypatch.setattr(linear, "run_ngspice", captured)
    with pytest.raises(linear.LinearError, match="stopped before ngspice"):
        linear.operating_point((CASES / "h5_op_cell.spice").read_text(), linear.corners()["ss_hot"], tmp_path, **offset)
    return seen[0]


@pytest.mark.parametrize("offset", [{}, {"offset": 0}, {"offset": 0.0}])
def test_deck_without_an_offset_is_the_deck_before_it(monkeypatch, tmp_path, offset):
    before = (CASES / "h5_op_deck_ss_hot.sp").read_text().split("\n", 1)[1]
    assert deck_of(monkeypatch, tmp_path, **offset) == before


@pytest.mark.parametrize("offset, text", [(0.25, "0.25"), (-0.25, "-0.25")])
def test_deck_with_an_offset_drives_inn_from_out(monkeypatch, tmp_path, offset, text):
    lines = deck_of(monkeypatch, tmp_path, offset=offset).splitlines()
    before = (CASES / "h5_op_deck_ss_hot.sp").read_text().splitlines()[1:]
    assert [line for line in lines if line not in before] == ["xdut  vdd   0     inp   inn   out   ibias amp3",
                                                               f"voff  inn   out   {text}"]
    assert [line for line in before if line not in lines] == ["xdut  vdd   0     inp   out   out   ibias amp3"]


@pytest.mark.parametrize("offset", [math.nan, math.inf, "0.25", True, None])
def test_garbled_offset_fails(offset, tmp_path):
    with pytest.raises(linear.LinearError, match="not a finite number"):
        linear.operating_point(NETLIST, TT, tmp_path, offset=offset)


# ----------------------------------------------------------------------------
# OUT at 0.35 V and 0.85 V at tt
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("offset, out", [(0.25, 0.35), (-0.25, 0.85)])
def test_offset_sets_the_output_level(offset, out, tmp_path):
    _, devices, op = linear.operating_point(NETLIST, TT, tmp_path, offset=offset)
    assert op["nodes"]["out"] == pytest.approx(out, abs=5e-3)
    found = compensation.output_level(devices, op)
    values = op["devices"]
    assert found["out"] == op["nodes"]["out"]
    assert found["ratio"] == pytest.approx(found["r3"] / found["ro"])
    assert found["ro"] == pytest.approx(1 / (values["xm7"]["gds"] + values["xm8"]["gds"]))
    assert found["loaded_hz"] - found["pole_hz"] == pytest.approx(1 / (2 * math.pi * 100e3 * CL_F))

    # The DC path lowers R3 below the two drains alone
    assert 0 < found["r3"] < 1 / (values["xm9"]["gds"] + values["xm12"]["gds"])


# ----------------------------------------------------------------------------
# The loaded stage with two 1 Mohm at tt, against a numpy reading of its wave
# ----------------------------------------------------------------------------

def settling_of(time, source, output, band=0.01):
    """Greatest 1 % settling over the edges of the input, timed from each edge's midpoint."""
    middle = (source.min() + source.max()) / 2
    crossings = numpy.nonzero(numpy.diff(numpy.sign(source - middle)))[0]
    midpoints = [time[n] + (middle - source[n]) / (source[n + 1] - source[n]) * (time[n + 1] - time[n])
                 for n in crossings]
    assert len(midpoints) == 2
    ends = [*(point - 50e-9 for point in midpoints[1:]), time[-1]]
    levels = [output[(time > midpoints[0] - 200e-9) & (time < midpoints[0] - 50e-9)].mean()]
    levels += [output[(time > end - 200e-9) & (time <= end)].mean() for end in ends]
    times = []
    for start, end, before, after in zip(midpoints, ends, levels, levels[1:]):
        inside = (time >= start) & (time <= end)
        away = numpy.abs(output[inside] - after) > band * abs(after - before)
        last = numpy.nonzero(away)[0][-1]
        times.append(time[inside][last] - start)
    return max(times)


@pytest.fixture(scope="module")
def megohm(tmp_path_factory):
    folder = tmp_path_factory.mktemp("loads")
    (folder / "amp3.spice").write_text(NETLIST)
    figures = compensation.load_settling(folder / "amp3.spice", folder, ["tt"], jobs_at_once=1, loads=(1e6,))
    return folder / "rnet_1000000" / "tt" / "step", figures[1e6, "tt"]


def test_copy_runs_with_both_resistors_at_one_megohm(megohm):
    folder, _ = megohm
    assert ".param rnet=1e+06" in (folder.parent / "step.sp").read_text().splitlines()


def test_loaded_settling_at_one_megohm_against_numpy(megohm):
    folder, figures = megohm
    data = numpy.loadtxt(folder / "step_tran.dat", skiprows=1)
    header = (folder / "step_tran.dat").read_text().split("\n", 1)[0].split()
    time, source, output = (data[:, header.index(name)] for name in ("time", "v(inr500)", "v(outr500)"))
    assert settling_of(time, source, output) * 1e9 == pytest.approx(figures["ts500_r100k_ns"], rel=0.1)
