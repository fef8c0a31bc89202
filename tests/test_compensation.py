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


def test_study_gives_v3_and_the_passives(typical):
    assert typical["v3"] == typical["op"]["nodes"]["v3"]
    assert sorted(typical["passives"]) == ["CC", "CD", "RD"]
    assert typical["passives"]["CC"] == typical["op"]["devices"]["xcc"]["c"]
    assert typical["passives"]["RD"] == typical["op"]["devices"]["xrd"]["r"]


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
            "passives": {"CC": 1e-12, "CD": 2e-12, "RD": 1e4},
            "open_poles": poles, "open_eigen": poles, "open_agreement": 0.0,
            "closed_poles": poles, "closed_eigen": poles, "closed_agreement": 0.0,
            "figures": {"a0_db": 85.0, "ugf_mhz": 12.0, "pm_deg": 70.0, "gm_db": 15.0}}


def canned_run_all(jobs, jobs_at_once=None, progress=None):
    results = []
    for done, job in enumerate(jobs, 1):
        results.append(compensation.batch.Result(job, {"step": {"ts50_ns": 80.0, "ts500_ns": 250.0,
                                                                 "ts50_fine_ns": 60.0}}, 1, {}))
        progress(done, len(jobs), results[-1])
    return results


@pytest.fixture
def stood_in(monkeypatch):
    level = [{"out": 0.35, "v3": 0.60, "m9": 0.1, "m12": 0.1}, {"out": 0.85, "v3": 0.64, "m9": 0.1, "m12": 0.1}]
    monkeypatch.setattr(compensation, "study", canned_study)
    monkeypatch.setattr(compensation, "ring", lambda netlist, corner, folder: {
        "ring_v1_mv": 2e-7, "ring_v2_mv": 6e-6, "v3_closed_v": 0.62})
    monkeypatch.setattr(compensation, "doublet", lambda result: {
        "pole_hz": 1e6, "zero_hz": 1e6, "r3": 1e6, "ro": 1e5, "total_pf": 3.0,
        "follower": (1e6, 0.001), "inverting": (1e6, 0.002)})
    monkeypatch.setattr(compensation.batch, "run_all", canned_run_all)
    monkeypatch.setattr(compensation, "transient_v3", lambda path: (0.60, 0.64))
    monkeypatch.setattr(compensation, "level", lambda netlist, corner, folder, seed=None: level)


def test_report_names_its_run_once(stood_in, tmp_path):
    text, passed, reasons = compensation.report(ROOT / "netlists" / "amp3.spice", tmp_path, RUN_LINE)
    lines = text.splitlines()
    assert lines[4] == RUN_LINE
    assert [line for line in lines if line.startswith("Run at commit")] == [RUN_LINE]
    assert compensation.provenance.without_run(text) == "\n".join(lines[:4] + lines[5:]) + "\n"


def test_every_step_of_the_study_prints_one_line(stood_in, tmp_path, capsys):
    compensation.run(NETLIST, tmp_path)
    lines = capsys.readouterr().out.splitlines()
    total = len(lines)
    assert total == 7 + 4 * 3 + 2 * 3 + 8 + 3 * 7 + (3 * 4 - 1) * 7 + 30
    assert [line.rsplit(", ", 1)[1] for line in lines] == [f"{done} of {total}" for done in range(1, total + 1)]
    assert all(line.startswith("compensation: ") and " finished, " in line for line in lines)
    assert "compensation: settling variant 2: step bench at ff_hot finished" in "\n".join(lines)
    assert lines[-1].startswith("compensation: V3 level of mismatch sample 30 finished")


def test_study_without_a_run_line_fails(stood_in, monkeypatch, tmp_path, capsys):
    def unknown():
        raise compensation.provenance.ProvenanceError("git cannot name the commit of this run")

    monkeypatch.setattr(compensation.provenance, "line", unknown)
    output = tmp_path / "compensation.md"
    assert compensation.main(["--folder", str(tmp_path / "run"), "--output", str(output)]) == 1
    assert not output.exists()
    assert "compensation: git cannot name the commit" in capsys.readouterr().err
