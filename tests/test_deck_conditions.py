# ============================================================================
# test_deck_conditions.py   Load, common mode and bias current in every deck
# ============================================================================
import math
import re
from pathlib import Path

import pytest

from segnest import block, corners, evaluate, montecarlo, spec as specification
from segnest.spice import batch, runner

ROOT    = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "netlists" / "amp3.spice"
CASES   = ROOT / "tests" / "cases"
DECKS   = sorted((ROOT / "benches").glob("*.sp"))
TT      = corners.parse("tt")
OTHER   = batch.Conditions(cl=4.7e-12, vcm=0.55, ibias=7.5e-6)

# The hand estimate of the UGF, gm1 gm8 (CC + CD) / (2 pi gm10 CL CC), goes as 1/CL with the
# rest fixed, so the 5 pF load must give four times the UGF of the 20 pF load. It ignores the
# higher poles, which move with CL (the ratio reads 3.78 at tt), so the ratio is held within
# 20 %. A factor of 2 off (2 or 8) falls far outside.
UGF_TOLERANCE = 0.2


def deck_lines(path, conditions=batch.SIGNOFF, corner=TT):
    circuit, _ = batch.split_bench(Path(path).read_text(), path.name)
    return batch.circuit_lines(circuit, NETLIST, "amp3", corner, path.name, conditions)


def with_line_changed(path, old, new, tmp_path):
    text = Path(path).read_text()
    assert text.count(old) == 1, old
    changed = tmp_path / Path(path).name
    changed.write_text(text.replace(old, new))
    return changed


# ----------------------------------------------------------------------------
# Parameter lines
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("deck", DECKS, ids=lambda path: path.name)
def test_every_deck_takes_the_conditions(deck):
    lines = deck_lines(deck, OTHER, corners.parse("ff_hot_1v14"))
    conditions = [line for line in lines if re.match(rf"\.param (?:{'|'.join(batch.DECK_PARAMETERS)})=", line)]
    assert conditions == [".param vdd=1.14", ".param cl=4.7e-12", ".param vcm=0.55", ".param ibias=7.5e-06"]


# Every source that depends on a condition must follow its parameter, so no load or
# input level of sign-off is left as a literal, and every reference from VDD is {ibias}.
@pytest.mark.parametrize("deck", DECKS, ids=lambda path: path.name)
def test_no_deck_keeps_a_literal_condition(deck):
    literals = re.compile(r"(?<![\w.{+-])(?:10p|0\.6|0\.65|0\.85|0\.35|0\.601|0\.603)(?![\w.])")
    circuit = [line.lower().split() for line in deck_lines(deck, OTHER)
               if line.strip() and not line.lstrip().startswith(("*", ".param"))]
    assert [words for words in circuit if literals.search(" ".join(words))] == []
    references = [words for words in circuit if words[0].startswith("i") and words[1] == "vdd"]
    assert references and all(words[3:] == ["{ibias}"] for words in references)


@pytest.mark.parametrize("deck", DECKS, ids=lambda path: path.name)
def test_deck_defaults_are_the_signoff_conditions(deck):
    found = dict(re.findall(r"(?m)^\.param (\w+)=(\S+)$", deck.read_text()))
    assert {name: found.get(name) for name in batch.DECK_PARAMETERS} == {"vdd": "1.2", "cl": "10p", "vcm": "0.6",
                                                                         "ibias": "10u"}


@pytest.mark.parametrize("name", batch.DECK_PARAMETERS)
def test_missing_parameter_line_fails(tmp_path, name):
    deck = ROOT / "benches" / "psrr.sp"
    line = re.search(rf"(?m)^\.param {name}=\S+\n", deck.read_text())[0]
    with pytest.raises(batch.BatchError, match=rf"sets {name} 0 times"):
        deck_lines(with_line_changed(deck, line, "", tmp_path))


@pytest.mark.parametrize("name", batch.DECK_PARAMETERS)
def test_repeated_parameter_line_fails(tmp_path, name):
    deck = ROOT / "benches" / "psrr.sp"
    line = re.search(rf"(?m)^\.param {name}=\S+\n", deck.read_text())[0]
    with pytest.raises(batch.BatchError, match=rf"sets {name} 2 times"):
        deck_lines(with_line_changed(deck, line, line + line, tmp_path))


@pytest.mark.parametrize("old, new", [
    (".param cl=10p\n", ".param gain=2 cl=10p\n"),
    (".param cl=10p\n.param vcm=0.6\n", ".param cl=10p vcm=0.6\n"),
], ids=["shared-line", "two-conditions"])
def test_condition_on_a_shared_line_fails(tmp_path, old, new):
    deck = with_line_changed(ROOT / "benches" / "psrr.sp", old, new, tmp_path)
    with pytest.raises(batch.BatchError, match="alone on its line"):
        deck_lines(deck)


@pytest.mark.parametrize("old, new, found", [
    (".include ../netlists/amp3.spice\n", "", "found 0 and 1"),
    (".include ../netlists/amp3.spice\n", ".include ../netlists/amp3.spice\n.include ../netlists/amp3.spice\n",
     "found 2 and 1"),
], ids=["no-include", "two-includes"])
def test_include_other_than_once_fails(tmp_path, old, new, found):
    deck = with_line_changed(ROOT / "benches" / "psrr.sp", old, new, tmp_path)
    with pytest.raises(batch.BatchError, match=f"one .include of amp3.spice and an instance of amp3, {found}"):
        deck_lines(deck)


# ----------------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------------
def test_defaults_are_signoff():
    assert batch.Conditions() == batch.SIGNOFF
    assert (batch.SIGNOFF.cl, batch.SIGNOFF.vcm, batch.SIGNOFF.ibias) == (block.CL_F, block.VCM_V, block.IBIAS_A)
    job = batch.Job(batch.PSRR, NETLIST, "amp3", TT, (batch.Candidate("one"),), Path("x"))
    assert job.conditions == batch.SIGNOFF and job.topology == "proposed"


@pytest.mark.parametrize("changes, message", [
    ({"cl": 0.0},           "cl = 0 is not positive"),
    ({"cl": -1e-12},        "cl = -1e-12 is not positive"),
    ({"ibias": 0.0},        "ibias = 0 is not positive"),
    ({"vcm": -0.01},        "vcm = -0.01 is below ground"),
    ({"cl": math.nan},      "not a finite number"),
    ({"ibias": math.inf},   "not a finite number"),
    ({"vcm": "0.6"},        "not a finite number"),
    ({"cl": True},          "not a finite number"),
    ({"cl": None},          "not a finite number"),
])
def test_garbled_conditions_fail(changes, message):
    with pytest.raises(batch.BatchError, match=message):
        batch.Conditions(**changes)


def test_common_mode_at_ground_is_taken():
    assert batch.Conditions(vcm=0.0).vcm == 0.0


def test_specification_gives_the_conditions():
    spec = specification.load(CASES / "spec_cl20p.toml")
    assert evaluate.conditions(spec) == batch.Conditions(20e-12, 0.6, 10e-6)


def test_offset_sample_takes_the_conditions():
    lines = montecarlo.sample_deck(NETLIST, "amp3", 1001, OTHER).splitlines()
    assert ".param cl=4.7e-12" in lines and ".param vcm=0.55" in lines and ".param ibias=7.5e-06" in lines


def test_offset_samples_pass_the_conditions_on(tmp_path, monkeypatch):
    decks = []
    text = (CASES / "mc_output_good.txt").read_text()

    def fake(deck, folder, name, extra=()):
        Path(folder).mkdir(parents=True, exist_ok=True)
        decks.append(deck)
        return text

    monkeypatch.setattr(runner, "run", fake)
    offsets = montecarlo.sample_offsets(NETLIST, "amp3", 2, tmp_path, 1, OTHER)
    assert offsets == [-1.234567, -1.234567]
    assert len(decks) == 2 and all(".param vcm=0.55" in deck.splitlines() for deck in decks)


# ----------------------------------------------------------------------------
# Conditions reach the simulation
# ----------------------------------------------------------------------------
def loop_at(spec_name, folder):
    spec = specification.load(CASES / spec_name)
    return batch.Job(batch.LOOP, NETLIST, "amp3", TT, (batch.Candidate("current"),), Path(folder),
                     evaluate.conditions(spec))


def test_ugf_goes_as_one_over_the_load(tmp_path):
    light, heavy = batch.run_all([loop_at("spec_cl5p.toml", tmp_path / "cl5p"),
                                  loop_at("spec_cl20p.toml", tmp_path / "cl20p")], 2)
    ratio = light.figures["current"]["ugf_mhz"] / heavy.figures["current"]["ugf_mhz"]
    assert abs(ratio / (20 / 5) - 1) <= UGF_TOLERANCE, ratio


def test_step_inputs_follow_the_common_mode(tmp_path):
    job = batch.Job(batch.STEP, NETLIST, "amp3", TT, (batch.Candidate("current"),), tmp_path,
                    batch.Conditions(vcm=0.55))
    batch.run(job)
    rows = (tmp_path / "current" / "step_tran.dat").read_text().splitlines()
    assert rows[0].split()[:5] == ["time", "v(in50)", "v(out50)", "v(in500)", "v(out500)"]
    columns = list(zip(*(map(float, row.split()) for row in rows[1:])))
    assert (min(columns[1]), max(columns[1])) == pytest.approx((0.55, 0.60), abs=1e-9)
    assert (min(columns[3]), max(columns[3])) == pytest.approx((0.30, 0.80), abs=1e-9)
    # the capacitive stage's 1 Gohm DC path lets gate leakage move OUT by about 5 mV
    assert columns[4][0] == pytest.approx(0.30, abs=10e-3)
