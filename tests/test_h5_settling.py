# ============================================================================
# test_h5_settling.py   Targets, doublet and variants of the settling study
# ============================================================================
import dataclasses
import math
from pathlib import Path

import numpy
import pytest

from segnest import compensation, linear
from segnest.block import CL_F
from segnest.spice import batch

ROOT    = Path(__file__).resolve().parent.parent
CASES   = ROOT / "tests" / "cases"
NETLIST = (ROOT / "netlists" / "amp3.spice").read_text()

# Targets of the study, kept apart from the module's constants so that a changed one is caught
TS50_MAX_NS   = 93
TS500_MAX_NS  = 297
MARGIN_MIN_MV = 50
MARGINS       = [f"{device}_{level}_mv" for level in ("lo", "mid", "hi") for device in ("m9", "m12")]


def step_rows(ts50=40.0, ts500=250.0, corner="ss_hot"):
    """Step figures at two corners, the given values at corner and smaller ones at tt."""
    return {"tt": {"ts50_ns": 30.0, "ts500_ns": 70.0}, corner: {"ts50_ns": ts50, "ts500_ns": ts500}}


def margin_rows(least=200.0, where="seed 1012", figure="m9_lo_mv"):
    rows = {"tt": dict.fromkeys(MARGINS, 300.0), "seed 1012": dict.fromkeys(MARGINS, 250.0)}
    rows.setdefault(where, dict.fromkeys(MARGINS, 300.0))[figure] = least
    return rows


# ----------------------------------------------------------------------------
# Targets
# ----------------------------------------------------------------------------

def test_module_targets_are_the_study_targets():
    assert (compensation.TS50_MAX_NS, compensation.TS500_MAX_NS, compensation.MARGIN_MIN_MV) == \
        (TS50_MAX_NS, TS500_MAX_NS, MARGIN_MIN_MV)
    assert sorted(compensation.MARGIN_FIGURES) == sorted(MARGINS)


@pytest.mark.parametrize("key, value, met", [
    ("ts50", TS50_MAX_NS - 0.01, True), ("ts50", TS50_MAX_NS, True), ("ts50", TS50_MAX_NS + 0.01, False),
    ("ts500", TS500_MAX_NS - 0.01, True), ("ts500", TS500_MAX_NS, True), ("ts500", TS500_MAX_NS + 0.01, False),
])
def test_settling_targets_at_and_past_their_limits(key, value, met):
    found = compensation.targets(step_rows(**{key: value}), margin_rows())
    assert found[key] == (value, "ss_hot", f"{key}_ns", met)
    assert all(found[other][3] for other in found if other != key)


@pytest.mark.parametrize("value, met", [(MARGIN_MIN_MV + 0.01, True), (MARGIN_MIN_MV, True),
                                        (MARGIN_MIN_MV - 0.01, False), (-20.0, False)])
def test_margin_target_at_and_past_its_limit(value, met):
    found = compensation.targets(step_rows(), margin_rows(value, "seed 1021", "m12_hi_mv"))
    assert found["margin"] == (value, "seed 1021", "m12_hi_mv", met)


@pytest.mark.parametrize("order", [1, -1])
def test_greatest_settling_and_least_margin_in_both_orders(order):
    steps = dict(list({"tt": {"ts50_ns": 36.0, "ts500_ns": 74.0}, "ff_hot": {"ts50_ns": 39.5, "ts500_ns": 255.7},
                       "ss_hot": {"ts50_ns": 41.0, "ts500_ns": 100.1}}.items())[::order])
    margins = dict(list({"ff_hot": {**dict.fromkeys(MARGINS, 400.0), "m9_lo_mv": 218.0},
                         "seed 1012": {**dict.fromkeys(MARGINS, 400.0), "m12_hi_mv": 224.6}}.items())[::order])
    found = compensation.targets(steps, margins)
    assert found["ts50"][:2] == (41.0, "ss_hot")
    assert found["ts500"][:2] == (255.7, "ff_hot")
    assert found["margin"][:3] == (218.0, "ff_hot", "m9_lo_mv")


def test_first_row_wins_a_tie():
    assert compensation.extreme({"tt": {"a": 1.0}, "ss_hot": {"a": 1.0}}, ("a",)) == (1.0, "tt", "a")
    assert compensation.extreme({"tt": {"a": 1.0, "b": 1.0}}, ("b", "a"), greatest=False) == (1.0, "tt", "b")


@pytest.mark.parametrize("figures", [{}, {"ts50_ns": math.nan, "ts500_ns": 1.0}, {"ts50_ns": "41", "ts500_ns": 1.0},
                                     {"ts50_ns": True, "ts500_ns": 1.0}, {"ts50_ns": None, "ts500_ns": 1.0},
                                     {"ts50_ns": math.inf, "ts500_ns": 1.0}, None])
def test_missing_or_garbled_step_figure_fails(figures):
    steps = {**step_rows(), "ff_hot": figures}
    with pytest.raises(linear.LinearError):
        compensation.targets(steps, margin_rows())


def test_missing_margin_figure_fails():
    margins = margin_rows()
    del margins["seed 1012"]["m12_mid_mv"]
    with pytest.raises(linear.LinearError, match="seed 1012: no m12_mid_mv"):
        compensation.targets(step_rows(), margins)


def test_no_rows_fail():
    with pytest.raises(linear.LinearError):
        compensation.targets({}, margin_rows())
    with pytest.raises(linear.LinearError):
        compensation.worst_corner({}, "ts500_r100k_ns")


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_corner_of_the_loaded_step_in_both_orders(order):
    rows = dict(list({"tt": {"ts500_r100k_ns": 138.4}, "ss_hot": {"ts500_r100k_ns": 296.9},
                      "ss_cold": {"ts500_r100k_ns": 257.1}}.items())[::order])
    assert compensation.worst_corner(rows, "ts500_r100k_ns") == "ss_hot"


def test_verdict_text_names_what_is_met_and_missed():
    found = compensation.targets(step_rows(ts50=130.2, ts500=336.9, corner="ff_hot"), margin_rows(218.0, "ff_hot"))
    text = compensation.verdict_text(2, found)
    assert text.startswith("Variant 2 meets the margin target with a least margin of 218 mV (m9_lo_mv at ff_hot), ")
    assert text.endswith("misses ts50 and ts500 with ts50 of 130.2 ns at ff_hot and ts500 of 336.9 ns at ff_hot.")
    assert "meets every target" in compensation.verdict_text(0, compensation.targets(step_rows(), margin_rows()))
    missed = compensation.targets(step_rows(ts50=94.0, ts500=298.0), margin_rows(49.0))
    assert compensation.verdict_text(1, missed).startswith("Variant 1 misses every target")


# ----------------------------------------------------------------------------
# R3 and the slow pole on hand networks
# ----------------------------------------------------------------------------
# The model always holds OUT with CL, so every hand network gives OUT a resistance to ground.
R1, R2, RX, GM = 100e3, 300e3, 50e3, 40e-6
OUT = [("R", "ro", ("OUT", "0"), 20e3)]


def test_inner_resistance_of_a_hand_network():
    # A current GM V3 into X, which has RX to ground and R2 back to V3: the DC path and its feedback
    elements = [*OUT, ("R", "r1", ("v3", "0"), R1), ("R", "r2", ("v3", "x"), R2), ("R", "rx", ("x", "0"), RX),
                ("G", "g1", ("x", "0", "v3", "0"), GM)]
    x_over_v3 = (1 / R2 - GM) / (1 / R2 + 1 / RX)
    expected = 1 / (1 / R1 + (1 - x_over_v3) / R2)
    assert compensation.inner_resistance(elements) == pytest.approx(expected, rel=1e-12)


def test_inner_resistance_holds_v2_and_inn():
    elements = [*OUT, ("R", "r1", ("v3", "0"), R1), ("R", "r2", ("v3", "v2"), R2), ("R", "r3", ("v3", "INN"), R2)]
    assert compensation.inner_resistance(elements) == pytest.approx(1 / (1 / R1 + 2 / R2), rel=1e-12)


def test_v3_without_a_dc_path_fails():
    elements = [*OUT, ("C", "cc", ("v1", "v3"), 1e-12), ("R", "r1", ("v1", "0"), R1), ("C", "cd", ("v3", "0"), 1e-12)]
    with pytest.raises(linear.LinearError, match="no DC path"):
        compensation.inner_resistance(elements)


def test_other_node_without_a_dc_path_fails():
    elements = [*OUT, ("R", "r1", ("v3", "0"), R1), ("C", "cx", ("v3", "x"), 1e-12)]
    with pytest.raises(linear.LinearError, match="another node has no DC path"):
        compensation.inner_resistance(elements)


def test_network_without_v3_fails():
    with pytest.raises(linear.LinearError, match="no node v3"):
        compensation.inner_resistance([*OUT, ("R", "r1", ("v1", "0"), R1)])


def test_v3_held_only_by_a_negative_resistance_fails():
    with pytest.raises(linear.LinearError, match="not a resistance"):
        compensation.inner_resistance([*OUT, ("R", "r1", ("v3", "0"), R1),
                                       ("G", "g1", ("v3", "0", "v3", "0"), -2 / R1)])


# One-pole transconductor of G into R and CL at OUT, driven by INP - INN
G_SLOW, R_SLOW, R_FEEDBACK = 1e-4, 1e6, 1e5
ONE_POLE = [("G", "g1", ("OUT", "0", "INN", "INP"), G_SLOW), ("R", "r1", ("OUT", "0"), R_SLOW)]


def test_slow_pole_of_a_one_pole_follower():
    pole, share = compensation.slow_pole(ONE_POLE, 1.0)
    assert pole == pytest.approx((G_SLOW + 1 / R_SLOW) / (2 * math.pi * CL_F), rel=1e-9)
    assert share == pytest.approx(-1.0, rel=1e-6)


def test_slow_pole_of_a_one_pole_gain_minus_one_stage():
    pole, share = compensation.loaded_slow_pole(ONE_POLE, R_FEEDBACK)
    expected = (G_SLOW / 2 + 1 / R_SLOW + 1 / (2 * R_FEEDBACK)) / (2 * math.pi * CL_F)
    assert pole == pytest.approx(expected, rel=1e-9)
    assert share == pytest.approx(-1.0, rel=1e-6)
    assert compensation.loaded_pair(ONE_POLE, R_FEEDBACK) is None


def test_loop_without_a_slow_pole_fails():
    with pytest.raises(linear.LinearError, match="no pole under 3 MHz"):
        compensation.slow_pole([("G", "g1", ("OUT", "0", "INN", "INP"), 1e-2), ("R", "r1", ("OUT", "0"), 1e6)], 1.0)


def test_pair_of_the_loaded_stage_with_a_capacitance_at_inn():
    capacitance = 2e-12
    network = [*ONE_POLE, ("C", "ci", ("INN", "0"), capacitance)]
    a, b = 1 / R_SLOW + 1 / R_FEEDBACK, 2 / R_FEEDBACK
    roots = numpy.roots([CL_F * capacitance, a * capacitance + b * CL_F, a * b + (G_SLOW - 1 / R_FEEDBACK) / R_FEEDBACK])
    upper = [root for root in roots if root.imag > 0]
    assert len(upper) == 1
    frequency, zeta = compensation.loaded_pair(network, R_FEEDBACK)
    assert frequency == pytest.approx(abs(upper[0]) / (2 * math.pi), rel=1e-9)
    assert zeta == pytest.approx(-upper[0].real / abs(upper[0]), rel=1e-9)


# ----------------------------------------------------------------------------
# Variants, areas and the copies of the step bench
# ----------------------------------------------------------------------------

def size(text, name, key):
    return compensation.size_of(text, name, key)


def test_settling_variants_are_the_drawn_netlist_with_text_edits():
    variants = dict(enumerate(text for _, text in compensation.settling_variants(NETLIST)))
    assert variants[0] == NETLIST
    for number in (1, 3):
        assert "xrb" not in variants[number] and ".param rb" not in variants[number]
        assert (size(variants[number], "cc", "w"), size(variants[number], "cd", "l")) == pytest.approx((31.75, 28.22))
    for number in (0, 2):
        assert variants[number].count("\nxrb") == 6
        assert size(variants[number], "cc", "w") == pytest.approx(43.19)
    for number, pair in ((0, (12, 30, 6)), (1, (8, 20, 4)), (2, (8, 20, 4)), (3, (12, 30, 6))):
        assert (size(variants[number], "m0", "w"), size(variants[number], "m1", "w"), size(variants[number], "m4", "w")) \
            == pytest.approx(pair)
    assert [size(variants[number], "m9", "w") for number in range(4)] == pytest.approx([10.45, 11.0, 10.45, 10.45])
    assert "m0_ng=2 " in variants[1].replace("\n", " ") and "m2_ng=4 " in variants[2].replace("\n", " ")


def test_areas_of_the_drawn_passives():
    found = compensation.areas(NETLIST)
    assert found["compensation"] == pytest.approx(43.19 ** 2 + 35.70 ** 2 + 1 * 11)
    assert found["dc_path"] == pytest.approx(6 * 0.5 * 95)
    assert compensation.areas(compensation.without(NETLIST, *compensation.DC_PATH))["dc_path"] == 0


def test_passive_without_a_drawn_size_fails():
    with pytest.raises(linear.LinearError, match="no drawn size"):
        compensation.areas(NETLIST.replace("rd_w=1u", "rd_w=1q"))


def test_copy_of_the_step_bench_changes_only_the_resistance(tmp_path):
    bench = compensation.load_bench(tmp_path, 1e6)
    copy, source = bench.path.read_text().splitlines(), batch.STEP.path.read_text().splitlines()
    assert [line for line in copy if line not in source] == [".param rnet=1e+06"]
    assert [line for line in source if line not in copy] == [".param rnet=100k"]
    assert len(copy) == len(source)
    assert dataclasses.replace(bench, deck=None) == batch.STEP


@pytest.mark.parametrize("case", ["h5_step_no_rnet.sp", "h5_step_two_rnet.sp"])
def test_step_bench_without_one_rnet_line_fails(case, monkeypatch, tmp_path):
    monkeypatch.setattr(batch, "STEP", dataclasses.replace(batch.STEP, deck=CASES / case))
    with pytest.raises(linear.LinearError, match="rnet lines, expected one"):
        compensation.load_bench(tmp_path, 1e6)


LOADED = {"ts500_r100k_ns": 296.9, "ts50_r100k_ns": 254.2, "overshoot_r100k_pct": 3.6}


def test_copy_that_gives_the_bench_figures_passes():
    compensation.copied({(100e3, "ss_hot"): dict(LOADED), (1e6, "ss_hot"): {"ts500_r100k_ns": 832.7}},
                        {"ss_hot": {**LOADED, "ts500_ns": 100.1}})


@pytest.mark.parametrize("figure, value", [("ts500_r100k_ns", 297.3), ("ts50_r100k_ns", 253.8),
                                           ("overshoot_r100k_pct", 3.7)])
def test_copy_that_differs_from_the_bench_fails(figure, value):
    with pytest.raises(linear.LinearError, match=f"gives {figure}"):
        compensation.copied({(100e3, "ss_hot"): {**LOADED, figure: value}}, {"ss_hot": dict(LOADED)})


def test_text_helpers():
    assert compensation.joined(["a"]) == "a"
    assert compensation.joined(["a", "b", "c"]) == "a, b and c"
    assert [compensation.ohms(value) for value in (10e3, 300e3, 1e6)] == ["10 kohm", "300 kohm", "1 Mohm"]
    assert compensation.table("a", "bc") == ["| a | bc |", "|---|----|"]
