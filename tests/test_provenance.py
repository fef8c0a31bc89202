# ============================================================================
# test_provenance.py   Commit and versions named by a report
# ============================================================================
import subprocess

import pytest

from segnest import provenance


def test_line_names_head_and_ngspice():
    head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], capture_output=True, text=True,
                          cwd=provenance.ROOT).stdout.strip()
    text = provenance.line()
    assert text.startswith(f"{provenance.PREFIX} {head}")
    assert "ngspice-" in text and "numpy " in text


def test_folder_without_git_fails(tmp_path):
    with pytest.raises(provenance.ProvenanceError, match="cannot name the commit"):
        provenance.commit(tmp_path)


def test_changed_tree_is_marked(tmp_path):
    subprocess.run(["git", "init", "-q"], cwd=tmp_path, check=True)
    (tmp_path / "a.txt").write_text("one\n")
    for command in (["git", "add", "a.txt"],
                    ["git", "-c", "user.name=t", "-c", "user.email=t@t", "commit", "-qm", "one"]):
        subprocess.run(command, cwd=tmp_path, check=True)
    assert "uncommitted" not in provenance.commit(tmp_path)
    (tmp_path / "a.txt").write_text("two\n")
    assert provenance.commit(tmp_path).endswith("plus uncommitted changes")


def test_rewritten_report_is_no_change(tmp_path):
    subprocess.run(["git", "init", "-q"], cwd=tmp_path, check=True)
    (tmp_path / "reports").mkdir()
    (tmp_path / "reports" / "r.md").write_text("one\n")
    (tmp_path / "a.txt").write_text("one\n")
    for command in (["git", "add", "a.txt", "reports/r.md"],
                    ["git", "-c", "user.name=t", "-c", "user.email=t@t", "commit", "-qm", "one"]):
        subprocess.run(command, cwd=tmp_path, check=True)
    (tmp_path / "reports" / "r.md").write_text("two\n")
    assert "uncommitted" not in provenance.commit(tmp_path)
    (tmp_path / "a.txt").write_text("two\n")
    assert provenance.commit(tmp_path).endswith("plus uncommitted changes")


def test_missing_package_fails():
    with pytest.raises(provenance.ProvenanceError, match="nopackage is not installed"):
        provenance.versions(("nopackage",), simulator=False)


def test_run_line_is_left_out_of_a_comparison():
    first = f"# report\n{provenance.PREFIX} abc1234 with ngspice-45.\nvalue 1\n"
    second = f"# report\n{provenance.PREFIX} def5678 with ngspice-45.\nvalue 1\n"
    assert provenance.without_run(first) == provenance.without_run(second)
    assert provenance.without_run(first) != provenance.without_run(first.replace("value 1", "value 2"))


def test_missing_git_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(provenance.ProvenanceError, match="git is not on PATH"):
        provenance.commit()


@pytest.mark.parametrize("run", [None, "", "Commit abc1234.", f"{provenance.PREFIX} abc1234.\nmore",
                                 f"{provenance.PREFIX} abc1234.\r"])
def test_garbled_run_line_fails(run):
    with pytest.raises(provenance.ProvenanceError, match="is not one line starting with"):
        provenance.checked(run)


def test_run_line_passes_as_given():
    assert provenance.checked(f"{provenance.PREFIX} abc1234.") == f"{provenance.PREFIX} abc1234."
