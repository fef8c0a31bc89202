# ============================================================================
# test_compensation.py   Verdict, limits and poles of the damping study
# ============================================================================
import math
from pathlib import Path

import pytest

from segnest import compensation, linear

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
NETLIST = (ROOT / "netlists" / "amp3.spice").read_text()

# Study rules, kept apart from the module's constants so that a changed one is caught
DAMPING_MIN = 0.5
BELOW_HZ    = 1e9
AGREEMENT   = 1e-3

RING_MAX = {"ring_v1_mv": 1.0, "ring_v2_mv": 1.0}


def pair(frequency, zeta):
    return complex(-zeta * frequency, frequency * math.sqrt(1 - zeta * zeta))


def both(*poles):
    return [*poles, *(pole.conjugate() for pole in poles)]


def drawn(**changes):
    """Figures of a well-damped circuit at one corner, with some replaced."""
    figures = {"open_pair": (2.22e8, 0.84), "closed_poles": [complex(-6.25e5, 0), *both(pair(2.15e8, 0.87))],
               "agreement": 3.1e-6, "ring_v1_mv": 2.0e-7, "ring_v2_mv": 6.2e-6}
    figures.update(changes)
    return figures


def judge(ring_max=RING_MAX, **changes):
    """Verdict with the changes at ss_cold and the other corners as drawn."""
    figures = {name: drawn() for name in compensation.CORNERS}
    figures["ss_cold"] = drawn(**changes)
    return compensation.verdict(figures, ring_max)


def fails(reasons, word):
    return len(reasons) == 1 and reasons[0].startswith("ss_cold: ") and word in reasons[0]


# ----------------------------------------------------------------------------
# Verdict
# ----------------------------------------------------------------------------

def test_drawn_figures_pass():
    assert judge() == (True, [])


def test_pair_at_the_damping_limit_passes():
    assert judge(open_pair=(2.98e8, DAMPING_MIN)) == (True, [])


def test_no_pair_passes():
    assert judge(open_pair=None) == (True, [])


def test_pair_just_under_the_damping_limit_fails():
    passed, reasons = judge(open_pair=(2.98e8, DAMPING_MIN - 1e-4))
    assert not passed
    assert fails(reasons, "damped at 0.4999")


def test_growing_pair_fails():
    passed, reasons = judge(open_pair=(2.93e8, -0.10))
    assert not passed
    assert fails(reasons, "damped")


@pytest.mark.parametrize("real", [1.0, 0.0, math.nan])
def test_closed_pole_on_or_right_of_the_axis_fails(real):
    passed, reasons = judge(closed_poles=[complex(-6.25e5, 0), *both(complex(real, 2.89e8))])
    assert not passed
    assert fails(reasons, "unstable")


def test_closed_pole_just_left_of_the_axis_passes():
    assert judge(closed_poles=[complex(-6.25e5, 0), *both(complex(-1.0, 2.89e8))]) == (True, [])


def test_no_closed_poles_fails():
    passed, reasons = judge(closed_poles=[])
    assert not passed
    assert fails(reasons, "no closed-loop poles")


def test_agreement_just_under_its_limit_passes():
    assert judge(agreement=AGREEMENT * 0.999) == (True, [])


@pytest.mark.parametrize("value", [AGREEMENT, AGREEMENT * 1.001, 0.9, math.nan])
def test_agreement_at_or_past_its_limit_fails(value):
    passed, reasons = judge(agreement=value)
    assert not passed
    assert fails(reasons, "eigenvalues differ")


@pytest.mark.parametrize("figure", ["ring_v1_mv", "ring_v2_mv"])
def test_ringing_at_the_limit_passes(figure):
    assert judge(**{figure: 1.0}) == (True, [])


@pytest.mark.parametrize("figure", ["ring_v1_mv", "ring_v2_mv"])
@pytest.mark.parametrize("value", [1.001, math.nan])
def test_ringing_just_past_the_limit_fails(figure, value):
    passed, reasons = judge(**{figure: value})
    assert not passed
    assert fails(reasons, figure)


@pytest.mark.parametrize("order", [1, -1])
def test_each_ring_figure_has_its_own_limit(order):
    figures = list(RING_MAX)[::order]
    limits = {figures[0]: 1.0, figures[1]: 2.0}
    assert judge(limits, **{figures[1]: 1.5}) == (True, [])
    passed, reasons = judge(limits, **{figures[0]: 1.5})
    assert not passed
    assert fails(reasons, figures[0])


def test_every_miss_is_given_at_every_corner():
    figures = {name: drawn() for name in compensation.CORNERS}
    figures["tt"] = drawn(open_pair=(2.0e8, 0.3), ring_v2_mv=5.0)
    figures["ff_hot"] = drawn(agreement=0.5)
    passed, reasons = compensation.verdict(figures, RING_MAX)
    assert not passed
    assert [reason.split(":")[0] for reason in reasons] == ["tt", "tt", "ff_hot"]


def test_missing_corner_fails():
    figures = {name: drawn() for name in compensation.CORNERS if name != "ff_hot"}
    passed, reasons = compensation.verdict(figures, RING_MAX)
    assert not passed
    assert reasons == ["ff_hot: not run"]


def test_missing_ring_limit_fails():
    passed, reasons = judge({"ring_v1_mv": 1.0})
    assert not passed
    assert len(reasons) == len(compensation.CORNERS)
    assert all("no limit for ring_v2_mv" in reason for reason in reasons)


@pytest.mark.parametrize("key", ["open_pair", "closed_poles", "agreement", "ring_v1_mv", "ring_v2_mv"])
def test_missing_figure_fails(key):
    figures = {name: drawn() for name in compensation.CORNERS}
    del figures["ss_cold"][key]
    passed, reasons = compensation.verdict(figures, RING_MAX)
    assert not passed
    assert fails(reasons, "unreadable")


@pytest.mark.parametrize("changes", [
    {"open_pair": (2.22e8, "0.84")},
    {"open_pair": (2.22e8,)},
    {"closed_poles": None},
    {"agreement": None},
    {"agreement": True},
    {"ring_v1_mv": "0.2"},
])
def test_garbled_figure_fails(changes):
    passed, reasons = judge(**changes)
    assert not passed
    assert fails(reasons, "unreadable")


# ----------------------------------------------------------------------------
# Ring limits from the sign-off configuration
# ----------------------------------------------------------------------------

def test_ring_limits_are_read_by_row_name():
    assert compensation.ring_limits(CASES / "compensation_ring_good.toml") == {"ring_v1_mv": 0.75, "ring_v2_mv": 1.25}


def test_signoff_configuration_gives_both_ring_limits():
    limits = compensation.ring_limits()
    assert sorted(limits) == ["ring_v1_mv", "ring_v2_mv"]
    assert all(value > 0 for value in limits.values())


@pytest.mark.parametrize("case", ["missing", "twice", "no_max", "text_max", "bool_max", "nan_max", "inf_max",
                                  "zero_max", "negative_max", "wrong_figure", "wrong_unit", "garbled"])
def test_missing_or_garbled_ring_limit_fails(case):
    with pytest.raises(linear.LinearError):
        compensation.ring_limits(CASES / f"compensation_ring_{case}.toml")


def test_missing_signoff_configuration_fails(tmp_path):
    with pytest.raises(linear.LinearError):
        compensation.ring_limits(tmp_path / "amp3.toml")


# ----------------------------------------------------------------------------
# Pairs and agreement
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_least_damped_pair_in_both_orders(order):
    poles = both(pair(2e8, 0.8), pair(3e8, 0.45), complex(-1e6, 0))[::order]
    frequency, zeta = compensation.least_damped(poles)
    assert frequency == pytest.approx(3e8)
    assert zeta == pytest.approx(0.45)


def test_pair_just_under_the_frequency_limit_is_judged():
    frequency, zeta = compensation.least_damped(both(pair(BELOW_HZ * 0.999, 0.1)))
    assert frequency == pytest.approx(BELOW_HZ * 0.999)
    assert zeta == pytest.approx(0.1)


@pytest.mark.parametrize("frequency", [1e9, 1.001e9, 1.5e9])
def test_pairs_at_or_past_the_frequency_limit_and_real_poles_are_left_out(frequency):
    assert compensation.least_damped([complex(-1e6, 0), *both(pair(frequency, 0.1))]) is None


@pytest.mark.parametrize("order", [1, -1])
def test_agreement_is_the_worst_pole_in_both_orders(order):
    reference = [complex(-1e6, 0), complex(-1e8, 0)][::order]
    shifted = [complex(-1e6 * 1.0001, 0), complex(-1e8 * 1.01, 0)]
    assert compensation.agreement(reference, shifted) == pytest.approx(0.01)


def test_agreement_is_zero_for_equal_sets_and_large_for_a_dropped_pair():
    poles = [complex(-1e6, 0), *both(pair(3e8, 0.3))]
    assert compensation.agreement(poles, poles) == 0.0
    assert compensation.agreement(poles[:1], poles) == 0.0
    assert compensation.agreement(poles, poles[:1]) > 0.5
    assert compensation.agreement(poles, []) == math.inf


@pytest.mark.parametrize("dropped_by", ["pz", "eigen"])
def test_pair_that_either_method_drops_is_a_disagreement(dropped_by):
    whole = [complex(-1e6, 0), *both(pair(3e8, 0.3))]
    pz, eigen = (whole[:1], whole) if dropped_by == "pz" else (whole, whole[:1])
    assert compensation.disagreement(pz, eigen) > 0.5


def test_pair_dropped_under_the_frequency_limit_counts_and_past_it_does_not():
    kept = [complex(-1e6, 0)]
    assert compensation.disagreement(kept, [*kept, *both(pair(BELOW_HZ * 0.999, 0.3))]) > 0.5
    assert compensation.disagreement(kept, [*kept, *both(pair(BELOW_HZ, 0.3))]) == 0.0


# ----------------------------------------------------------------------------
# The drawn circuit at tt
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    return compensation.study(NETLIST, linear.corners()["tt"], tmp_path_factory.mktemp("study"))


@pytest.mark.parametrize("loop", ["open", "closed"])
def test_pz_and_eigenvalues_agree_on_the_drawn_circuit(typical, loop):
    assert typical[f"{loop}_agreement"] < AGREEMENT


def test_closing_the_loop_moves_the_poles(typical):
    assert compensation.agreement(typical["closed_eigen"], typical["open_eigen"]) > 0.1


DC_PATH = [f"RB{number}" for number in range(1, 7)]


def test_study_gives_v3_and_the_passives(typical):
    assert typical["v3"] == typical["op"]["nodes"]["v3"]
    assert sorted(typical["passives"]) == ["CC", "CD", *DC_PATH, "RD"]
    assert typical["passives"]["CC"] == typical["op"]["devices"]["xcc"]["c"]
    assert typical["passives"]["RD"] == typical["op"]["devices"]["xrd"]["r"]
    for segment in DC_PATH:
        assert typical["passives"][segment] == typical["op"]["devices"][f"x{segment.lower()}"]["r"]

    # Six equal segments of 300 kohm in all, drawn at 0.5 um by 95 um each
    assert len({typical["passives"][segment] for segment in DC_PATH}) == 1
    assert 250e3 < sum(typical["passives"][segment] for segment in DC_PATH) < 350e3


def test_loop_figures_that_cannot_be_measured_fail(monkeypatch, tmp_path):
    post = linear.loop_post()

    def margins(frequencies, gain):
        raise post.MeasurementError("loop gain never falls below 0 dB")

    monkeypatch.setattr(post, "margins", margins)
    monkeypatch.setattr(linear, "loop_post", lambda: post)
    with pytest.raises(linear.LinearError, match="never falls below 0 dB"):
        compensation.study(NETLIST, linear.corners()["tt"], tmp_path)


# ----------------------------------------------------------------------------
# Variants and the ring bench
# ----------------------------------------------------------------------------

def test_variant_of_a_missing_device_fails():
    with pytest.raises(linear.LinearError):
        compensation.resized(NETLIST, "m99", w="1u")
    with pytest.raises(linear.LinearError):
        compensation.without(NETLIST, "m99")


@pytest.mark.parametrize("printed", [
    "v3_closed_v = 0.621\nring_v1_mv = 2.0e-07\n",
    "v3_closed_v = 0.621\nring_v1_mv = 2.0e-07\nring_v2_mv = 6.2e-06.1\n",
    "v3_closed_v = 0.621\nring_v1_mv = nan\nring_v2_mv = 6.2e-06\n",
])
def test_missing_or_garbled_ring_figure_fails(printed, monkeypatch, tmp_path):
    monkeypatch.setattr(linear, "run_bench", lambda name, netlist, folder, corner=None: printed)
    with pytest.raises(linear.LinearError):
        compensation.ring(ROOT / "netlists" / "amp3.spice", linear.corners()["tt"], tmp_path)


# ----------------------------------------------------------------------------
# Report and progress, with every ngspice run stood in for
# ----------------------------------------------------------------------------
RUN_LINE = "Run at commit 0123456789ab with ngspice-45, Python 3.12.3, numpy 2.1.0."


def canned_study(text, corner, folder):
    devices = [linear.Device("xm1", ["v1", "inp", "tail", "0"], "sg13_lv_nmos"),
               linear.Device("xcc", ["v1", "v3"], "cap_cmim")]
    op = {"nodes": {"v3": 0.62}, "idd": 1.5e-4,
          "devices": {"xm1": {"ids": 1e-5, "gm": 2e-4, "gds": 1e-6, "vgs": 0.5, "vds": 0.4, "vdss": 0.1},
                      "xcc": {"c": 1e-12}}}
    poles = [complex(-1e3, 0), *both(pair(2e8, 0.8))]
    return {"v3": 0.62, "idd_ua": 150.0, "devices": devices, "op": op,
            "passives": {"CC": 1e-12, "CD": 2e-12, "RD": 1e4, **{f"RB{number}": 5e4 for number in range(1, 7)}},
            "open_poles": poles, "open_eigen": poles, "open_agreement": 0.0,
            "closed_poles": poles, "closed_eigen": poles, "closed_agreement": 0.0,
            "figures": {"a0_db": 85.0, "ugf_mhz": 12.0, "pm_deg": 70.0, "gm_db": 15.0}}


STEP_FIGURES = {"tail_min_v": 0.3, "sr_v_per_us": 8.0, "ts50_ns": 40.0, "ts50_fine_ns": 60.0,
                "overshoot_pct": 0.5, "ts50_r100k_ns": 120.0, "overshoot_r100k_pct": 6.0}
MARGIN_FIGURES = {**{f"{device}_{level}_mv": 200.0 for device in ("m9", "m12") for level in ("lo", "mid", "hi")},
                  "v3_lo_v": 0.74, "v3_mid_v": 0.60, "v3_hi_v": 0.47, "out_lo_v": 0.35, "out_mid_v": 0.6,
                  "out_hi_v": 0.85}


def canned_figures(job, slowest):
    """Figures of a stood-in bench run, the loaded step slowest at the corner named slowest."""
    if job.bench.name == "margins":
        return {"margins": dict(MARGIN_FIGURES)}
    loaded = 290.0 if job.corner.name == slowest else 150.0
    return {"step": {**STEP_FIGURES, "ts500_ns": 250.0, "ts500_r100k_ns": loaded}}


def canned_samples(netlist, cell, count, folder, jobs=None, progress=None, conditions=None, corner=None, keep=False,
                   bench=None):
    samples = []
    for index in range(1, count + 1):
        samples.append(compensation.montecarlo.Sample(index, compensation.montecarlo.seed(index), Path(folder),
                                                      {**MARGIN_FIGURES, "v3_lo_v": 0.74 + index * 1e-3}, 1))
        progress(index, count, samples[-1])
    return samples


def canned_level(devices, op, load=100e3):
    return {"pole_hz": 8.2e5, "zero_hz": 8.1e5, "r3": 41e3, "ro": 19e3, "total_pf": 4.7, "out": 0.35, "v3": 0.72,
            "ratio": 2.2, "gds78": 5e-5, "gds12": 1e-5, "loaded_hz": 9.8e5, "inverting": (8e5, -0.002),
            "loaded": (8e5, -0.02)}


@pytest.fixture
def stood_in(monkeypatch):
    """Every ngspice run of the study stood in for, the loaded step slowest at ss_hot unless changed."""
    slowest = {"corner": "ss_hot"}

    def canned_run_all(jobs, jobs_at_once=None, progress=None):
        results = []
        for done, job in enumerate(jobs, 1):
            results.append(compensation.batch.Result(job, canned_figures(job, slowest["corner"]), 1, {}))
            progress(done, len(jobs), results[-1])
        return results

    monkeypatch.setattr(compensation, "study", canned_study)
    monkeypatch.setattr(compensation, "ring", lambda netlist, corner, folder: {
        "ring_v1_mv": 2e-7, "ring_v2_mv": 6e-6, "v3_closed_v": 0.62})
    monkeypatch.setattr(compensation, "doublet", lambda result: {
        "pole_hz": 1e6, "zero_hz": 1e6, "r3": 1e6, "ro": 1e5, "total_pf": 3.0,
        "follower": (1e6, 0.001), "inverting": (1e6, 0.002)})
    monkeypatch.setattr(compensation.batch, "run_all", canned_run_all)
    monkeypatch.setattr(compensation.montecarlo, "run_samples", canned_samples)
    monkeypatch.setattr(compensation, "transient_v3", lambda path: (0.48, 0.72))
    monkeypatch.setattr(compensation.linear, "operating_point",
                        lambda text, corner, folder, cell="amp3", offset=0.0: ([], [], {}))
    monkeypatch.setattr(compensation, "output_level", canned_level)
    monkeypatch.setattr(compensation, "loaded_pair", lambda elements, resistance: (1e7, 0.5))
    monkeypatch.setattr(compensation.linear, "linear_elements", lambda devices, op: [])
    return slowest


def test_report_names_its_run_once(stood_in, tmp_path):
    text, passed, reasons = compensation.report(ROOT / "netlists" / "amp3.spice", tmp_path, RUN_LINE)
    lines = text.splitlines()
    assert lines[4] == RUN_LINE
    assert [line for line in lines if line.startswith("Run at commit")] == [RUN_LINE]
    assert compensation.provenance.without_run(text) == "\n".join(lines[:4] + lines[5:]) + "\n"


# Drawn and damping variants, rings, crossings, attempts, then the settling variants with their samples
BEFORE_LOADS = 7 + 4 * 3 + 2 * 3 + 8 + 3 * 7 + (3 * 4 - 1) * 7 + 4 * 30


@pytest.mark.parametrize("slowest, load_corners", [("ss_hot", 2), ("tt", 1)])
def test_every_step_of_the_study_prints_one_line(stood_in, tmp_path, capsys, slowest, load_corners):
    stood_in["corner"] = slowest
    found = compensation.run(NETLIST, tmp_path)
    lines = capsys.readouterr().out.splitlines()
    total = len(lines)
    assert total == BEFORE_LOADS + 2 * 3 + load_corners * 5
    counts = [line.rsplit(", ", 1)[1].split(" of ") for line in lines]
    assert [int(done) for done, _ in counts] == list(range(1, total + 1))
    assert counts[-1][1] == str(total)
    assert all(line.startswith("compensation: ") and " finished, " in line for line in lines)
    text = "\n".join(lines)
    assert "compensation: settling variant 2: step bench at ff_hot finished" in text
    assert "compensation: settling variant 3: margins bench of mismatch sample 30 finished" in text
    assert "compensation: linear model with OUT hi at ss_hot finished" in text
    assert lines[-1].startswith("compensation: step bench of step_rnet_")
    assert found["load_corners"] == list(dict.fromkeys(["tt", slowest]))


def test_study_without_a_run_line_fails(stood_in, monkeypatch, tmp_path, capsys):
    def unknown():
        raise compensation.provenance.ProvenanceError("git cannot name the commit of this run")

    monkeypatch.setattr(compensation.provenance, "line", unknown)
    output = tmp_path / "compensation.md"
    assert compensation.main(["--folder", str(tmp_path / "run"), "--output", str(output)]) == 1
    assert not output.exists()
    assert "compensation: git cannot name the commit" in capsys.readouterr().err


def test_report_judges_the_settling_targets_from_the_figures(stood_in, tmp_path):
    text, _, _ = compensation.report(ROOT / "netlists" / "amp3.spice", tmp_path, RUN_LINE)
    sections = [line for line in text.splitlines() if line.startswith("## ")]
    assert sections[-2:] == ["## 8. V3 level and settling", "## 9. Resistance on OUT"]
    for number in range(4):
        assert f"Variant {number} meets every target, with ts50 of 40.0 ns at tt, ts500 of 250.0 ns at tt" in text
    assert "it is within the limit in variants 0 (290.0 ns at ss_hot), 1 (290.0 ns at ss_hot)" in text
    assert "at tt and ss_hot. The corner ss_hot is that of the greatest ts500_r100k" in text
    assert "| 0 | tt | 0.740 | 0.600 | 0.470 | 200 | 200 | 200 | 200 | 200 | 200 |" in text


@pytest.mark.parametrize("figure, value", [("ts50_ns", None), ("ts500_ns", math.nan), ("m12_hi_mv", "200")])
def test_report_with_a_garbled_settling_figure_fails(stood_in, monkeypatch, tmp_path, figure, value):
    original = compensation.batch.run_all

    def garbled(jobs, jobs_at_once=None, progress=None):
        results = original(jobs, jobs_at_once, progress)
        for result in results:
            for figures in result.figures.values():
                if figure in figures:
                    figures[figure] = value
        return results

    monkeypatch.setattr(compensation.batch, "run_all", garbled)
    with pytest.raises(linear.LinearError, match=f"{figure} is .*, not a finite number"):
        compensation.report(ROOT / "netlists" / "amp3.spice", tmp_path, RUN_LINE)
