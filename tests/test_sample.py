# ============================================================================
# test_sample.py   Routh–Hurwitz sample against closed-loop .pz
# ============================================================================
import collections
import csv
import math
import types
from pathlib import Path

import numpy
import pytest

from segnest import provenance
from segnest.progress import Progress
from segnest.sizing import routh, sample
from segnest.sizing.sample import SampleError
from segnest.spice import runner

ROOT     = Path(__file__).resolve().parent.parent
CASES    = ROOT / "tests" / "cases"
RUN_LINE = "Run at commit 0123456789ab with ngspice-45, Python 3.12.3, numpy 2.1.0."


# ----------------------------------------------------------------------------
# Stand-in model
# ----------------------------------------------------------------------------
class StandInError(ValueError):
    pass


class CascadeModel:
    """Three first-order stages in a unity-gain loop, for tests of the sampler alone."""

    def __init__(self, topology, values):
        self.values = values

    def characteristic(self):
        v = self.values
        stages = [[v["c1"], v["g1"]], [v["c2"], v["g2"]], [v["cl"], v["go"]]]
        product = numpy.polymul(numpy.polymul(stages[0], stages[1]), stages[2])
        return numpy.polyadd(product, [v["gm1"] * v["gm2"] * v["gm3"]])

    def netlist(self, loop):
        assert loop == "closed"
        assignments = " ".join(f"{name}={value:.12e}" for name, value in self.values.items())
        return "\n".join([
            f".param {assignments}",
            "vin inp 0 dc 0 ac 1",
            "g1  0   v1  inp out {gm1}",
            "r1  v1  0   {1/g1}",
            "c1  v1  0   {c1}",
            "g2  0   v2  v1  0   {gm2}",
            "r2  v2  0   {1/g2}",
            "c2  v2  0   {c2}",
            "g3  0   out v2  0   {gm3}",
            "ro  out 0   {1/go}",
            "cl  out 0   {cl}"])


CASCADE = {"gm1": 1e-4, "g1": 1e-5, "c1": 2e-10, "gm2": 1e-4, "g2": 1e-5, "c2": 1e-13,
           "gm3": 1e-3, "go": 1e-4, "cl": 1e-11}


def device(gm, drain):
    return types.SimpleNamespace(gm=gm, gmbs=None, gds=None, drain=drain)


CASCADE_CIRCUIT = types.SimpleNamespace(
    transistors=(device("gm1", "v1"), device("gm2", "v2"), device("gm3", "out")),
    lumps={"v1": "1", "v2": "2", "out": "o"},
    couplings={},
    passives=(types.SimpleNamespace(name="cl"),))


def stand_in(values=CASCADE, names=tuple(CASCADE)):
    return types.SimpleNamespace(
        TOPOLOGIES=("nmc", "nmcnr", "rnmc", "proposed"),
        EquationError=StandInError,
        parameters=lambda topology: names,
        tt_values=lambda topology, folder: dict(values),
        circuit=lambda topology: CASCADE_CIRCUIT,
        Model=CascadeModel)


@pytest.fixture
def cascade(monkeypatch):
    monkeypatch.setattr(sample, "equations", stand_in)


# ----------------------------------------------------------------------------
# End to end
# ----------------------------------------------------------------------------
def test_stand_in_sample_runs_end_to_end(cascade, tmp_path):
    outcome = sample.run_topology("nmc", 6, tmp_path)
    assert [candidate.name for candidate in outcome.candidates] == [f"c{index:03d}" for index in range(6)]
    for candidate in outcome.candidates:
        assert len(candidate.poles) == candidate.order == 3
        assert candidate.pz() == sample.pole_state(list(candidate.roots), 3) == candidate.verdict.state
    assert {candidate.pz() for candidate in outcome.candidates} == {"stable", "unstable"}
    assert outcome.gave_up == 0
    assert (tmp_path / "nmc" / "candidates.csv").is_file()


def test_shorter_sample_is_the_head_of_a_longer_one(cascade):
    long = sample.draw("nmc", tuple(CASCADE), CASCADE, 8)
    short = sample.draw("nmc", tuple(CASCADE), CASCADE, 3)
    assert short == long[:3]
    assert sample.draw("nmcnr", tuple(CASCADE), CASCADE, 3) != short


def test_spreads_stay_inside_their_ranges(cascade):
    table, _ = sample.kinds("nmc", tuple(CASCADE))
    for candidate in sample.draw("nmc", tuple(CASCADE), CASCADE, 200):
        for name, value in candidate.items():
            spread = sample.SPREADS[table[name]]
            assert CASCADE[name] / spread <= value <= CASCADE[name] * spread
        assert candidate["cl"] == CASCADE["cl"]


def test_gds_follows_its_lumped_conductance(monkeypatch):
    supply = types.SimpleNamespace(gm="gm4", gmbs=None, gds="gds4", drain="v1")
    network = types.SimpleNamespace(**{**vars(CASCADE_CIRCUIT), "transistors": (*CASCADE_CIRCUIT.transistors, supply)})
    values = {**CASCADE, "gm4": 1e-4, "gds4": 0.9 * CASCADE["g1"]}
    module = stand_in(values, tuple(values))
    module.circuit = lambda topology: network
    monkeypatch.setattr(sample, "equations", lambda: module)
    for candidate in sample.draw("nmc", tuple(values), values, 50):
        assert candidate["gds4"] / candidate["g1"] == pytest.approx(0.9)


def test_real_sample_of_five_runs_end_to_end(tmp_path):
    outcome = sample.run_topology("proposed", 5, tmp_path)
    assert len(outcome.candidates) == 5
    for candidate in outcome.candidates:
        assert candidate.poles
        assert set(candidate.predicted()) == set(sample.CRITERIA)
    for row in outcome.rows():
        assert row[0] == "proposed" and row[2] in sample.CRITERIA


def test_command_line_writes_the_misses_file(tmp_path, capsys):
    misses = tmp_path / "misses.csv"
    assert sample.main(["--count", "3", "--topology", "rnmc", "--folder", str(tmp_path), "--misses", str(misses)]) == 0
    (note, run), rows = read_misses(misses)
    assert note.startswith("# generated by python -m segnest.sizing.sample")
    assert run.startswith(f"# {provenance.PREFIX} ")
    assert rows[0] == list(sample.HEADER)
    assert all(row[0] == "rnmc" and row[6] in sample.KINDS for row in rows[1:])
    out = capsys.readouterr().out
    assert "rnmc       hurwitz" in out
    assert "sample: rnmc: .pz of 3 candidates finished, 3 of 3\n" in out
    assert f"misses written to misses.csv (" in out
    assert str(tmp_path) not in out


def test_each_step_of_a_topology_prints_a_line(cascade, tmp_path, capsys):
    sample.run_topology("nmc", 4, tmp_path, progress=Progress("sample", sample.TOPOLOGY_STEPS))
    assert capsys.readouterr().out.splitlines() == [
        "sample: nmc: tt operating point finished, 1 of 3",
        "sample: nmc: Routh–Hurwitz verdicts of 4 candidates finished, 2 of 3",
        "sample: nmc: .pz of 4 candidates finished, 3 of 3"]


# ----------------------------------------------------------------------------
# Broken .pz output
# ----------------------------------------------------------------------------
def cut_candidates():
    return [sample.Candidate("c000", {}), sample.Candidate("c001", {})]


def test_cut_off_pz_output_names_the_folder_and_candidate():
    text = (CASES / "routh_pz_cut.txt").read_text()
    with pytest.raises(SampleError, match=r"build/routh/cut.*candidate c001"):
        sample.read_poles(text, "build/routh/cut", cut_candidates())


def test_truncated_pole_line_fails():
    text = (CASES / "routh_pz_truncated.txt").read_text()
    with pytest.raises(SampleError, match=r"build/routh/cut: candidate c001: unparsed"):
        sample.read_poles(text, "build/routh/cut", cut_candidates())


def test_candidate_without_poles_fails():
    text = (CASES / "routh_pz_empty.txt").read_text()
    with pytest.raises(SampleError, match=r"build/routh/cut: candidate c000: .pz printed no poles"):
        sample.read_poles(text, "build/routh/cut", cut_candidates())


def test_whole_pz_output_parses():
    text = (CASES / "routh_pz_whole.txt").read_text()
    poles = sample.read_poles(text, "build/routh/cut", cut_candidates())
    assert len(poles["c000"]) == 3 and len(poles["c001"]) == 3
    assert sample.pole_state(poles["c000"], 3) == "stable"
    assert sample.pole_state(poles["c001"], 3) == "unstable"


def test_lone_pole_printed_under_the_name_all():
    text = (CASES / "routh_pz_lone.txt").read_text()
    poles = sample.read_poles(text, "build/routh/cut", cut_candidates())
    assert poles["c000"] == [complex(-5.09642607088e+07, 0.0)]
    assert len(poles["c001"]) == 3


def test_too_few_poles_is_undecided_even_with_one_in_the_right_half_plane():
    text = (CASES / "routh_pz_lone.txt").read_text()
    poles = sample.read_poles(text, "build/routh/cut", cut_candidates())
    assert sample.pole_state(poles["c000"], 3) == "undecided"
    assert sample.pole_state(poles["c001"], 4) == "undecided"
    assert sample.pole_state(poles["c001"], 3) == "unstable"


def test_candidate_with_a_bad_value_fails_before_ngspice(cascade, tmp_path):
    candidates = [sample.Candidate("c000", dict(CASCADE)), sample.Candidate("c001", {**CASCADE, "g2": "nokit"})]
    netlist = CascadeModel("nmc", CASCADE).netlist("closed")
    with pytest.raises(SampleError, match="nmc c001: parameter g2"):
        sample.run_pz("nmc", netlist, tuple(CASCADE), candidates, tmp_path)
    assert not (tmp_path / "pz.sp").exists()


def test_ngspice_error_is_placed_on_the_candidate_without_poles(cascade, tmp_path, monkeypatch):
    def failing(deck, folder, name, extra=()):
        (Path(folder) / f"{name}.log").write_text((CASES / "routh_pz_empty.txt").read_text())
        raise runner.SpiceError(f"{folder}: ngspice reported an error on {name}.sp: Error: nokit")

    monkeypatch.setattr(runner, "run", failing)
    candidates = [sample.Candidate("c000", dict(CASCADE)), sample.Candidate("c001", dict(CASCADE))]
    netlist = CascadeModel("nmc", CASCADE).netlist("closed")
    with pytest.raises(SampleError, match=rf"{tmp_path}: ngspice reported an error.*candidate c000: .pz printed no"):
        sample.run_pz("nmc", netlist, tuple(CASCADE), candidates, tmp_path)


def test_netlist_that_ngspice_rejects_names_the_folder(cascade, tmp_path):
    candidates = [sample.Candidate("c000", dict(CASCADE))]
    netlist = CascadeModel("nmc", CASCADE).netlist("closed") + "\nq1 out v1 0 nokit"
    with pytest.raises(SampleError, match=str(tmp_path)):
        sample.run_pz("nmc", netlist, tuple(CASCADE), candidates, tmp_path)


# ----------------------------------------------------------------------------
# Pole verdict
# ----------------------------------------------------------------------------
def test_pole_state_takes_the_largest_real_part_in_both_orders():
    stable, unstable = complex(-1e6, 1e7), complex(1e3, 1e7)
    assert sample.pole_state([stable, unstable], 2) == "unstable"
    assert sample.pole_state([unstable, stable], 2) == "unstable"
    assert sample.pole_state([complex(-2e6, 0), complex(-1e6, 0)], 2) == "stable"
    assert sample.pole_state([complex(-1e6, 0), complex(-2e6, 0)], 2) == "stable"
    assert sample.largest_real_hz([stable, unstable]) == sample.largest_real_hz([unstable, stable]) > 0


def test_pole_count_past_each_limit_is_undecided():
    poles = [complex(-1e6, 0), complex(-2e6, 1e7), complex(-2e6, -1e7)]
    assert sample.pole_state(poles, 3, 3) == "stable"
    assert sample.pole_state(poles, 4, 4) == "undecided"
    assert sample.pole_state(poles, 2, 2) == "undecided"


def test_repeated_pole_is_undecided_in_both_orders():
    lost, other = complex(-1.08e7, 1e8), complex(-3e6, 0)
    assert sample.pole_state([lost, lost, other], 3) == "undecided"
    assert sample.pole_state([other, lost, lost], 3) == "undecided"
    assert sample.pole_state([lost, lost.conjugate(), other], 3) == "stable"


def test_node_count_bounds_the_poles():
    netlist = CascadeModel("nmc", CASCADE).netlist("closed")
    assert sample.node_count(netlist) == 3
    assert sample.node_count(netlist + "\nvsupply vdd 0 dc 0\ngx v1 vdd v1 vdd 1e-6") == 3


@pytest.mark.parametrize("line", ["l1 out 0 1n", "e1 out 0 v1 0 2", "q1 out v1 0 nokit", "c1 out"])
def test_node_count_fails_on_an_element_it_cannot_place(line):
    netlist = CascadeModel("nmc", CASCADE).netlist("closed") + "\n" + line
    with pytest.raises(SampleError, match="not an R, C, G or V element"):
        sample.node_count(netlist)


def test_pole_state_just_past_the_margin_both_ways():
    magnitude = 1e8
    inside = sample.MARGINAL * magnitude * 0.5
    outside = sample.MARGINAL * magnitude * 2
    assert sample.pole_state([complex(inside, magnitude)], 1) == "undecided"
    assert sample.pole_state([complex(-inside, magnitude)], 1) == "undecided"
    assert sample.pole_state([complex(outside, magnitude)], 1) == "unstable"
    assert sample.pole_state([complex(-outside, magnitude)], 1) == "stable"


# ----------------------------------------------------------------------------
# Misses file
# ----------------------------------------------------------------------------
TOPOLOGIES = ("nmc", "nmcnr", "rnmc", "proposed")
FIRST  = ("nmc", "c004", "reduced", "stable", "unstable", 1.5e6)
SECOND = ("proposed", "c001", "hurwitz", "unstable", "stable", -2.0e5)
THIRD  = ("nmc", "c004", "hurwitz", "undecided", "stable", -3.0e5)


def read_misses(path):
    """The comment lines above the header, then the rows."""
    lines = Path(path).read_text().splitlines()
    comments = [line for line in lines if line.startswith("#")]
    return comments, list(csv.reader(lines[len(comments):]))


def test_misses_are_written_in_one_order_from_either_order(tmp_path):
    forward, backward = tmp_path / "forward.csv", tmp_path / "backward.csv"
    sample.write_misses([FIRST, SECOND, THIRD], forward, TOPOLOGIES, "generated by test", RUN_LINE)
    sample.write_misses([SECOND, THIRD, FIRST], backward, TOPOLOGIES, "generated by test", RUN_LINE)
    assert forward.read_text() == backward.read_text()
    comments, rows = read_misses(forward)
    assert comments == ["# generated by test", f"# {RUN_LINE}"]
    assert rows[0] == list(sample.HEADER)
    assert [row[:3] for row in rows[1:]] == [["nmc", "c004", "hurwitz"], ["nmc", "c004", "reduced"],
                                             ["proposed", "c001", "hurwitz"]]
    assert float(rows[1][5]) == pytest.approx(-3.0e5)
    assert [row[6] for row in rows[1:]] == ["criterion_undecided", "disagreement", "disagreement"]


def test_no_misses_still_writes_the_header(tmp_path):
    path = tmp_path / "misses.csv"
    sample.write_misses([], path, TOPOLOGIES, "generated by test", RUN_LINE)
    assert read_misses(path)[1] == [list(sample.HEADER)]


@pytest.mark.parametrize("row", [("nokit", "c000", "hurwitz", "stable", "unstable", 1.0),
                                 ("nmc", "c000", "routh", "stable", "unstable", 1.0),
                                 ("nmc", "c000", "hurwitz", "fine", "unstable", 1.0),
                                 ("nmc", "c000", "hurwitz", "stable", "stable", 1.0),
                                 ("nmc", "c000", "hurwitz", "undecided", "undecided", 1.0),
                                 ("nmc", "c000", "hurwitz", "stable", "unstable", float("nan")),
                                 ("nmc", "c000", "hurwitz", "stable", "unstable", "1.0"),
                                 ("nmc", "c000", "hurwitz", "stable", "unstable"),
                                 ("nmc", "c000", "hurwitz", "stable", "unstable", 1.0, "disagreement")])
def test_garbled_miss_fails(row, tmp_path):
    with pytest.raises(SampleError):
        sample.write_misses([FIRST, row], tmp_path / "misses.csv", TOPOLOGIES, "generated by test", RUN_LINE)


@pytest.mark.parametrize("run_line", ["", "Run on a laptop.", f"{RUN_LINE}\n{RUN_LINE}", None])
def test_garbled_run_line_fails(run_line, tmp_path):
    with pytest.raises(SampleError):
        sample.write_misses([FIRST], tmp_path / "misses.csv", TOPOLOGIES, "generated by test", run_line)
    assert not (tmp_path / "misses.csv").exists()


# ----------------------------------------------------------------------------
# Misses by kind
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("predicted, pz, kind", [
    ("stable", "unstable", "disagreement"), ("unstable", "stable", "disagreement"),
    ("stable", "undecided", "pz_undecided"), ("unstable", "undecided", "pz_undecided"),
    ("undecided", "stable", "criterion_undecided"), ("undecided", "unstable", "criterion_undecided")])
def test_kind_of_each_miss(predicted, pz, kind):
    assert sample.miss_kind(predicted, pz) == kind


@pytest.mark.parametrize("predicted, pz", [("stable", "stable"), ("undecided", "undecided"), ("fine", "stable"),
                                           ("stable", ""), (None, "stable")])
def test_pair_that_is_no_miss_has_no_kind(predicted, pz):
    with pytest.raises(SampleError):
        sample.miss_kind(predicted, pz)


@pytest.mark.parametrize("disagreements, undecided_pz, undecided_criteria", [(3, 2, 1), (1, 3, 2)])
def test_tally_counts_each_kind_apart(disagreements, undecided_pz, undecided_criteria):
    pairs = ([("stable", "unstable")] * disagreements + [("unstable", "undecided")] * undecided_pz
             + [("undecided", "stable")] * undecided_criteria + [("stable", "stable")] * 4)
    expected = {"agree": 4, "disagreement": disagreements, "pz_undecided": undecided_pz,
                "criterion_undecided": undecided_criteria}
    assert sample.tally(pairs) == expected
    assert sample.tally(pairs[::-1]) == expected


def candidate(name, hurwitz, reduced, poles):
    order = len(poles)
    return sample.Candidate(name, {}, numpy.ones(order + 1), routh.Verdict(hurwitz, (1.0,), 0), reduced,
                            roots=numpy.array(poles), poles=list(poles), limit=order)


def outcome_of_each_kind(topology, count, folder, seed=sample.SEED, progress=None):
    """Three disagreements, two undecided .pz and one undecided criterion over hurwitz and reduced."""
    stable, unstable, repeated = [complex(-1e6, 0)], [complex(1e6, 0)], [complex(-1e6, 0)] * 2
    candidates = [candidate("c000", "unstable", "unstable", stable),
                  candidate("c001", "stable", "unstable", unstable),
                  candidate("c002", "stable", "stable", repeated),
                  candidate("c003", "undecided", "stable", stable)]
    return sample.Outcome(topology, candidates, Path(folder))


def test_command_line_prints_and_writes_the_misses_by_kind(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(sample, "run_topology", outcome_of_each_kind)
    monkeypatch.setattr(provenance, "line", lambda: RUN_LINE)
    misses = tmp_path / "misses.csv"
    assert sample.main(["--topology", "nmc", "--folder", str(tmp_path), "--misses", str(misses)]) == 0

    comments, rows = read_misses(misses)
    assert comments[1] == f"# {RUN_LINE}"
    assert collections.Counter(row[6] for row in rows[1:]) == {"disagreement": 3, "pz_undecided": 2,
                                                               "criterion_undecided": 1}
    out = capsys.readouterr().out
    assert "6 misses written to misses.csv (3 disagreement, 2 pz_undecided, 1 criterion_undecided)" in out
    table = {tuple(line.split()[:2]): line.split()[2:] for line in out.splitlines()[1:] if line.startswith("nmc ")}
    assert table["nmc", "hurwitz"] == ["4", "2", "1", "1", "0", "2", "1", "1"]
    assert table["nmc", "reduced"] == ["4", "2", "2", "0", "2", "1", "1", "0"]


def test_run_line_that_cannot_be_made_fails_before_the_run(monkeypatch, tmp_path, capsys):
    def unknown():
        raise provenance.ProvenanceError("git cannot name the commit of this run")

    monkeypatch.setattr(sample, "run_topology", outcome_of_each_kind)
    monkeypatch.setattr(provenance, "line", unknown)
    assert sample.main(["--topology", "nmc", "--misses", str(tmp_path / "misses.csv")]) == 1
    assert not (tmp_path / "misses.csv").exists()
    assert "sample: git cannot name the commit" in capsys.readouterr().err


def test_failure_is_printed_without_the_machine_path(monkeypatch, tmp_path, capsys):
    def failing(topology, count, folder, seed=sample.SEED, progress=None):
        raise SampleError(f"{Path(folder) / topology / 'pz'}: ngspice exited with 1 on pz.sp, see pz.log")

    monkeypatch.setattr(sample, "run_topology", failing)
    monkeypatch.setattr(provenance, "line", lambda: RUN_LINE)
    assert sample.main(["--topology", "nmc", "--misses", str(tmp_path / "misses.csv")]) == 1
    assert not (tmp_path / "misses.csv").exists()
    error = capsys.readouterr().err
    assert "sample: build/routh/sample/nmc/pz: ngspice exited with 1" in error
    assert str(ROOT) not in error


def test_rows_list_each_disagreement_with_pz():
    stable, unstable = [complex(-1e6, 0)], [complex(1e6, 0)]
    first_order = numpy.array([1.0, 1e6])
    agreeing = sample.Candidate("c000", {}, first_order, routh.Verdict("stable", (1.0,), 0), "stable",
                                poles=stable)
    missing = sample.Candidate("c001", {}, first_order, routh.Verdict("stable", (1.0,), 0), "unstable",
                               poles=unstable)
    rows = sample.Outcome("nmc", [agreeing, missing], Path(".")).rows()
    assert rows == [("nmc", "c001", "hurwitz", "stable", "unstable", pytest.approx(1e6 / (2 * math.pi)))]


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------
def test_missing_equations_parameter_fails(monkeypatch, tmp_path):
    values = {name: value for name, value in CASCADE.items() if name != "c2"}
    monkeypatch.setattr(sample, "equations", lambda: stand_in(values))
    with pytest.raises(SampleError, match="no parameter c2"):
        sample.run_topology("nmc", 3, tmp_path)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), "1p", True, None])
def test_bad_tt_value_fails(value):
    with pytest.raises(SampleError, match="c2"):
        sample.checked_values("nmc", tuple(CASCADE), {**CASCADE, "c2": value})


def test_parameter_of_no_known_kind_fails(monkeypatch):
    names = (*CASCADE, "vx")
    monkeypatch.setattr(sample, "equations", lambda: stand_in({**CASCADE, "vx": 1.0}, names))
    with pytest.raises(SampleError, match="no spread for model parameter vx"):
        sample.kinds("nmc", names)
