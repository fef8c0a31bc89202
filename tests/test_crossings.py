# ============================================================================
# test_crossings.py   Report of the binding benches at the crossings
# ============================================================================
import re
import subprocess
from pathlib import Path

import pytest

from segnest import corners, crossings, evaluate, spec as specification

ROOT = Path(__file__).resolve().parent.parent
SPEC = specification.load(ROOT / "specs" / "amp3.toml")


def figures(**overrides):
    made = {}
    for index, corner in enumerate(crossings.CROSSINGS):
        made[corner] = {"loop.a0_db": 80.0 + index, "loop.ugf_mhz": 10.0 + index, "loop.pm_deg": 70.0 - index,
                        "loop.gm_db": 15.0 + index, "loop.idd_ua": 200.0 + index,
                        "psrr.psrr_10k_db": 55.0 + index, "psrr.psrr_1meg_db": 25.0 - index}
    for key, value in overrides.items():
        corner, name = key.split("__")
        made[corner][name.replace("_", ".", 1)] = value
    return made


def row_of(text, name):
    return next(line for line in text.splitlines() if line.startswith(f"| {name} |")).split(" | ")


def test_every_crossing_parses_and_differs_from_the_signoff_corners():
    parsed = [corners.parse(name) for name in crossings.CROSSINGS]
    assert len({(c.process, c.res, c.temp, c.vdd) for c in parsed}) == len(parsed)
    signoff = {(c.process, c.res, c.temp, c.vdd) for c in SPEC.corners}
    assert not signoff & {(c.process, c.res, c.temp, c.vdd) for c in parsed}
    assert corners.parse("ff_hot_1v14").vdd == 1.14


def test_report_takes_the_worst_crossing_each_way():
    text = crossings.report(SPEC, "x.spice", figures(), "specs/amp3.toml", "abc1234")
    assert row_of(text, "pm")[3:5] == ["62", "ff_hot_1v14"]
    assert row_of(text, "a0")[3:5] == ["80", "ss_bcs_cold"]
    assert row_of(text, "idd")[3:5] == ["208", "ff_hot_1v14"]


def test_row_just_past_its_limit_is_missed():
    text = crossings.report(SPEC, "x.spice", figures(sf_hot__loop_gm_db=9.999), "specs/amp3.toml", "abc1234")
    assert row_of(text, "gm")[3:5] == ["9.999", "sf_hot"] and row_of(text, "gm")[-1] == "missed |"


def test_figure_missing_at_one_crossing_fails():
    made = figures()
    del made["fs_cold"]["psrr.psrr_10k_db"]
    with pytest.raises(evaluate.EvaluateError, match="psrr.psrr_10k_db missing at fs_cold"):
        crossings.report(SPEC, "x.spice", made, "specs/amp3.toml", "abc1234")


def test_missing_netlist_fails(tmp_path, capsys):
    assert crossings.main(["--netlist", str(tmp_path / "none.spice"), "--output", str(tmp_path / "r.md")]) == 1
    assert "no such netlist" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Commit of the drawn layout
# ----------------------------------------------------------------------------
DRAWN_FROM = ("sizes/amp3.toml", "layout/amp3.py")


def git(*arguments, cwd=ROOT):
    done = subprocess.run(["git", *arguments], capture_output=True, text=True, cwd=cwd)
    assert done.returncode == 0, done.stderr
    return done.stdout.strip()


def test_drawn_at_names_last_change_of_sizes_and_layout():
    commit = crossings.drawn_at()
    assert re.fullmatch(r"[0-9a-f]{7,40}", commit)
    assert git("rev-parse", "--verify", f"{commit}^{{commit}}")
    touched = git("diff-tree", "--no-commit-id", "--name-only", "-r", "--root", commit).splitlines()
    assert set(touched) & set(DRAWN_FROM)
    assert git("diff", "--name-only", commit, "HEAD", "--", *DRAWN_FROM) == ""


def test_drawn_at_outside_a_repository_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("GIT_DIR", str(tmp_path / "absent.git"))
    with pytest.raises(evaluate.EvaluateError, match="git cannot name the commit"):
        crossings.drawn_at()


# The files exist in the work tree but no commit of this history holds them, so git
# succeeds with no output.
def test_drawn_at_without_a_commit_of_the_files_fails(tmp_path, monkeypatch):
    other = tmp_path / "other"
    other.mkdir()
    (other / "README.md").write_text("other\n")
    git("init", "-q", cwd=other)
    git("add", "README.md", cwd=other)
    git("-c", "user.name=segnest", "-c", "user.email=segnest@localhost", "commit", "-q", "-m", "other", cwd=other)
    monkeypatch.setenv("GIT_DIR", str(other / ".git"))
    monkeypatch.setenv("GIT_WORK_TREE", str(ROOT))
    with pytest.raises(evaluate.EvaluateError, match="git cannot name the commit"):
        crossings.drawn_at()


@pytest.mark.parametrize("status, output", [(1, "de2c67e\n"), (128, ""), (0, "\n")],
                         ids=["status-1-with-output", "status-128", "no-output"])
def test_drawn_at_refuses_failed_git(monkeypatch, status, output):
    def finished(command, **options):
        return subprocess.CompletedProcess(command, status, stdout=output, stderr="")

    monkeypatch.setattr(crossings.subprocess, "run", finished)
    with pytest.raises(evaluate.EvaluateError, match="git cannot name the commit"):
        crossings.drawn_at()


def test_drawn_at_without_git_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(evaluate.EvaluateError, match="git cannot be run"):
        crossings.drawn_at()


@pytest.mark.parametrize("place", ["folder", "output"])
def test_unwritable_folder_fails_before_any_run(tmp_path, monkeypatch, capsys, place):
    runs = []
    monkeypatch.setattr(crossings, "run", lambda *arguments, **options: runs.append(arguments))
    (tmp_path / "file").write_text("")
    blocked = tmp_path / "file" / "under"
    paths = {"folder": tmp_path / "run", "output": tmp_path / "r.md"}
    paths[place] = blocked / "r.md" if place == "output" else blocked
    assert crossings.main(["--netlist", str(ROOT / "netlists" / "amp3.spice"), "--folder", str(paths["folder"]),
                           "--output", str(paths["output"])]) == 1
    assert capsys.readouterr().err.splitlines() == [f"crossings: error: {blocked}: cannot write in this folder"
                                                    " (Not a directory)"]
    assert runs == []


def test_report_path_that_is_a_folder_fails_before_any_run(tmp_path, monkeypatch, capsys):
    runs = []
    monkeypatch.setattr(crossings, "run", lambda *arguments, **options: runs.append(arguments))
    assert crossings.main(["--netlist", str(ROOT / "netlists" / "amp3.spice"), "--folder", str(tmp_path / "run"),
                           "--output", str(tmp_path)]) == 1
    assert "a folder, not a report file" in capsys.readouterr().err
    assert runs == []


# ----------------------------------------------------------------------------
# Goals of the sign-off configuration
# ----------------------------------------------------------------------------
def goals_file(tmp_path, spec_rows, goal_rows):
    path = tmp_path / "amp3.toml"
    path.write_text("".join(f"[[spec]]\n{row}\n" for row in spec_rows) + "".join(f"[[goal]]\n{row}\n" for row in goal_rows))
    return path


def test_goals_of_the_signoff_configuration_are_rows():
    targets = {target.name: target for target in crossings.goal_targets()}
    assert targets["ts500"].figure == "step.ts500_ns" and targets["ts500"].max == 297
    assert targets["m9_lo"].figure == "margins.m9_lo_mv" and targets["m9_lo"].min == 50
    assert targets["pm_hi"].figure == "loop.pm_hi_deg" and targets["pm_hi"].min == 60


def test_goal_is_judged_at_its_worst_crossing_each_way(tmp_path):
    path = goals_file(tmp_path, ['name = "ts500"\nfigure = "step.ts500_ns"\nmax = 297',
                                 'name = "m9_lo"\nfigure = "margins.m9_lo_mv"\nmin = 50'],
                      ['figure = "spec.ts500"\nmax = 297', 'figure = "spec.m9_lo"\nmin = 50'])
    made = figures()
    for index, corner in enumerate(crossings.CROSSINGS):
        made[corner]["step.ts500_ns"] = 200.0 + index
        made[corner]["margins.m9_lo_mv"] = 100.0 - index
    made["sf_cold"]["step.ts500_ns"] = 297.001
    text = crossings.report(SPEC, "x.spice", made, "specs/amp3.toml", "abc1234", goals=crossings.goal_targets(path))
    assert row_of(text, "ts500")[3:5] == ["297", "sf_cold"] and row_of(text, "ts500")[-1] == "missed |"
    assert row_of(text, "m9_lo")[3:5] == ["92", "ff_hot_1v14"] and row_of(text, "m9_lo")[-1] == "met |"


@pytest.mark.parametrize("spec_rows, goal_rows, message", [
    ([], ['figure = "spec.ts500"\nmax = 297'], "0 \\[\\[spec\\]\\] rows named ts500"),
    (['name = "ts500"\nfigure = "step.ts500_ns"'], ['figure = "ts500"\nmax = 297'], "does not name a spec row"),
    (['name = "ts500"\nfigure = "step.ts500_ns"'], ['figure = "spec.ts500"'], "needs one finite min or max"),
    (['name = "ts500"\nfigure = "step.ts500_ns"'], ['figure = "spec.ts500"\nmax = "297"'], "needs one finite min or max"),
    (['name = "ts500"\nfigure = "ts500"'], ['figure = "spec.ts500"\nmax = 297'], "goal ts500"),
], ids=["no-row", "not-a-row", "no-limit", "text-limit", "garbled-figure"])
def test_garbled_goal_fails(tmp_path, spec_rows, goal_rows, message):
    with pytest.raises(evaluate.EvaluateError, match=message):
        crossings.goal_targets(goals_file(tmp_path, spec_rows, goal_rows))


def test_unreadable_configuration_fails(tmp_path):
    path = tmp_path / "amp3.toml"
    path.write_text("[[goal]\n")
    with pytest.raises(evaluate.EvaluateError):
        crossings.goal_targets(path)
    with pytest.raises(evaluate.EvaluateError):
        crossings.goal_targets(tmp_path / "none.toml")
