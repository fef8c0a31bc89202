# ============================================================================
# test_run_line.py   Commit and versions in the evaluate and crossings reports
# ============================================================================
from pathlib import Path

import pytest

from segnest import crossings, evaluate, provenance, spec as specification

ROOT  = Path(__file__).resolve().parent.parent
AMP3  = ROOT / "specs" / "amp3.toml"
SPEC  = specification.load(AMP3)
FIRST = f"{provenance.PREFIX} abc123456789 with ngspice-45, Python 3.12.3, numpy 2.2.6."
OTHER = f"{provenance.PREFIX} def987654321 plus uncommitted changes, with ngspice-44, Python 3.11.9, numpy 2.2.6."


def figures(corners):
    return {corner: {"loop.a0_db": 80.0 + index, "loop.ugf_mhz": 10.0 + index, "loop.pm_deg": 70.0 - index,
                     "loop.gm_db": 15.0 + index, "loop.idd_ua": 200.0 + index,
                     "psrr.psrr_10k_db": 55.0 + index, "psrr.psrr_1meg_db": 25.0 - index}
            for index, corner in enumerate(corners)}


def evaluate_report(run=None):
    return evaluate.report(SPEC, AMP3, "amp3", figures([corner.name for corner in SPEC.corners]), run=run)


def crossings_report(run=None):
    return crossings.report(SPEC, "x.spice", figures(crossings.CROSSINGS), "specs/amp3.toml", "abc1234", run=run)


REPORTS = [evaluate_report, crossings_report]


# ----------------------------------------------------------------------------
# Given line
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("make", REPORTS)
def test_given_line_stands_alone_before_the_first_section(make):
    lines = make(FIRST).splitlines()
    at = lines.index(FIRST)
    assert lines[at - 1] == "" and lines[at + 1] == ""
    assert at < lines.index(next(line for line in lines if line.startswith("## 1.")))
    assert sum(line.startswith(provenance.PREFIX) for line in lines) == 1


@pytest.mark.parametrize("make", REPORTS)
def test_reports_of_two_runs_differ_only_in_the_line(make):
    first, other = make(FIRST), make(OTHER)
    assert first != other
    assert provenance.without_run(first) == provenance.without_run(other)


# ----------------------------------------------------------------------------
# Line of this tree
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("make", REPORTS)
def test_default_line_names_this_tree(make):
    head = provenance.commit()
    line = next(line for line in make().splitlines() if line.startswith(provenance.PREFIX))
    assert line.startswith(f"{provenance.PREFIX} {head}, with ngspice-")


@pytest.mark.parametrize("make", REPORTS)
def test_tree_that_git_cannot_name_fails(make, monkeypatch):
    def refused(*arguments, **options):
        raise provenance.ProvenanceError("git cannot name the commit of this run")
    monkeypatch.setattr(provenance, "line", refused)
    with pytest.raises(evaluate.EvaluateError, match="git cannot name the commit"):
        make()


@pytest.mark.parametrize("make", REPORTS)
def test_machine_without_git_fails(make, monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(evaluate.EvaluateError, match="git is not on PATH"):
        make()


# ----------------------------------------------------------------------------
# Garbled line
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("make", REPORTS)
@pytest.mark.parametrize("bad", ["", "Commit abc1234 with ngspice-45.", f"{FIRST}\nvalue 1",
                                 f" {FIRST}"])
def test_line_without_the_prefix_fails(make, bad):
    with pytest.raises(evaluate.EvaluateError, match="is not one line starting with"):
        make(bad)
