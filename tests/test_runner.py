# ============================================================================
# test_runner.py   One ngspice run in its own folder
# ============================================================================
import os
import re
from pathlib import Path

import pytest

from segnest.spice import runner

PRINTS = """* runner test
r1 a 0 1k
v1 a 0 1
.control
op
let value_v = v(a)
print value_v
.endc
.end
"""


def test_figures_are_read(tmp_path):
    text = runner.run(PRINTS, tmp_path, "prints")
    assert runner.figures(text, ["value_v"]) == {"value_v": 1.0}
    assert "set num_threads=1" in (tmp_path / ".spiceinit").read_text()
    assert (tmp_path / "prints.log").is_file()


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(runner.SpiceError, match=f"{tmp_path}: ngspice is not on PATH"):
        runner.run(PRINTS, tmp_path, "prints")


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(runner.SpiceError, match="spiceinit is missing"):
        runner.run(PRINTS, tmp_path / "run", "prints")


def test_error_line_with_exit_zero_fails(tmp_path):
    deck = PRINTS.replace("print value_v", "print value_v\nalter r1 nosuch=3")
    with pytest.raises(runner.SpiceError, match=rf"{tmp_path}: ngspice reported an error on bad\.sp: Error"):
        runner.run(deck, tmp_path, "bad")


def test_missing_vector_fails(tmp_path):
    deck = PRINTS.replace("print value_v", "print value_v nosuchvector")
    with pytest.raises(runner.SpiceError, match="vector nosuchvector is not available"):
        runner.run(deck, tmp_path, "missing")


def test_aborted_analysis_fails(tmp_path):
    deck = PRINTS.replace("print value_v", "noise v(a) v1 dec 10 1 1k")
    with pytest.raises(runner.SpiceError, match="doAnalyses|aborted|no AC value"):
        runner.run(deck, tmp_path, "aborted")


def test_unknown_command_fails(tmp_path):
    deck = PRINTS.replace("op\n", "op\nfrobnicate\n")
    with pytest.raises(runner.SpiceError, match="frobnicate: no such command"):
        runner.run(deck, tmp_path, "unknown")


def test_non_zero_exit_fails(tmp_path):
    deck = PRINTS.replace("r1 a 0 1k", "r1 a 0 1k\nx1 a 0 nosuchsubckt")
    with pytest.raises(runner.SpiceError, match=str(tmp_path)):
        runner.run(deck, tmp_path, "broken")


def test_deck_that_prints_nothing_fails(tmp_path):
    text = runner.run(PRINTS.replace("print value_v\n", ""), tmp_path, "silent")
    with pytest.raises(runner.SpiceError, match="printed no value_v"):
        runner.figures(text, ["value_v"], where=str(tmp_path))


@pytest.mark.parametrize("line, message", [
    ("value_v = 1.0.0", "not a number"),
    ("value_v = nan", "not finite"),
    ("value_v = -inf", "not finite"),
])
def test_garbled_figure_fails(line, message):
    with pytest.raises(runner.SpiceError, match=message):
        runner.figures(f"other = 2\n{line}\n", ["value_v"])


def test_only_named_figures_are_read():
    assert runner.figures("a = 1\nb = 2\nc = x\n", ["b"]) == {"b": 2.0}


# ----------------------------------------------------------------------------
# Kit and exit status
# ----------------------------------------------------------------------------
CASES = Path(__file__).resolve().parent / "cases"


def test_default_kit_reaches_ngspice_without_pdk_root(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    text = runner.run((CASES / "h3_kit_nmos.sp").read_text(), tmp_path, "nmos")
    assert 1 < runner.figures(text, ["id_ua"])["id_ua"] < 1000
    assert "no such variable" not in (tmp_path / "nmos.log").read_text()


def test_non_zero_exit_gives_the_first_error_line(tmp_path):
    deck = PRINTS.replace("r1 a 0 1k", "r1 a 0 1k\nx1 a 0 nosuchsubckt")
    with pytest.raises(runner.SpiceError) as caught:
        runner.run(deck, tmp_path, "broken")
    message = str(caught.value)
    assert message.startswith(f"{tmp_path}: ngspice exited with 1 on broken.sp: Error: unknown subckt: x1 a 0")
    assert message.endswith(", see broken.log")
    assert "incomplete or empty netlist" in (tmp_path / "broken.log").read_text()
    assert "incomplete" not in message


def test_non_zero_exit_without_an_error_line_names_the_log(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "ngspice").symlink_to(CASES / "h3_ngspice_exit.sh")
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(runner.SpiceError, match=re.escape(f"{tmp_path / 'run'}: ngspice exited with 3 on"
                                                          " silent.sp, see silent.log") + "$"):
        runner.run(PRINTS, tmp_path / "run", "silent")


# ----------------------------------------------------------------------------
# Folder check
# ----------------------------------------------------------------------------
def test_missing_folder_is_made(tmp_path):
    folder = tmp_path / "a" / "b"
    assert runner.check_folder(folder) == folder
    assert folder.is_dir() and not list(folder.iterdir())


def test_folder_under_a_file_fails_naming_it(tmp_path):
    (tmp_path / "file").write_text("")
    folder = tmp_path / "file" / "run"
    with pytest.raises(runner.SpiceError, match="^" + re.escape(f"{folder}: cannot write in this folder")):
        runner.check_folder(folder)


def test_file_in_place_of_the_folder_fails(tmp_path):
    (tmp_path / "file").write_text("")
    with pytest.raises(runner.SpiceError, match=re.escape(f"{tmp_path / 'file'}: not a folder")):
        runner.check_folder(tmp_path / "file")
