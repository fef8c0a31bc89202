# ============================================================================
# test_h4_study.py   Comparison of the study report in make study
# ============================================================================
import os
import stat
import subprocess
import sys
from pathlib import Path

import pytest

ROOT      = Path(__file__).resolve().parent.parent
COMMITTED = ROOT / "tests" / "cases" / "h4_study_committed.md"
RUN_LINE  = "Run at commit 0123456789ab with ngspice-45, Python 3.12.3, numpy 2.1.0."

# Stands in for the study and hands every other call to the real interpreter.
STAND_IN = """#!/bin/sh
if [ "$1" = "-m" ] && [ "$2" = "segnest.compensation" ]; then
    mkdir -p build/compensation && cp "$STUDY_FRESH" build/compensation/compensation.md
    exit $?
fi
PYTHONPATH="$STUDY_ROOT" exec "$STUDY_PYTHON" "$@"
"""


def make_study(tmp_path, fresh, committed=COMMITTED.read_text()):
    work = tmp_path / "work"
    (work / "reports" / "amp3").mkdir(parents=True)
    if committed is not None:
        (work / "reports" / "amp3" / "compensation.md").write_text(committed)
    (tmp_path / "fresh.md").write_text(fresh)
    python = tmp_path / "python"
    python.write_text(STAND_IN)
    python.chmod(python.stat().st_mode | stat.S_IXUSR)
    environment = dict(os.environ, STUDY_FRESH=str(tmp_path / "fresh.md"), STUDY_ROOT=str(ROOT),
                       STUDY_PYTHON=sys.executable)
    return subprocess.run(["make", "--no-print-directory", "-C", str(work), "-f", str(ROOT / "Makefile"),
                           f"PYTHON={python}", "study"], capture_output=True, text=True, env=environment)


def test_fresh_run_of_another_commit_passes(tmp_path):
    fresh = COMMITTED.read_text().replace(RUN_LINE, "Run at commit fedcba987654 with ngspice-44, Python 3.11.9.")
    done = make_study(tmp_path, fresh)
    assert done.returncode == 0, done.stdout + done.stderr


def test_changed_figure_fails(tmp_path):
    done = make_study(tmp_path, COMMITTED.read_text().replace("0.621", "0.622"))
    assert done.returncode != 0
    assert "+| tt | Run at commit | 0.622 |" in done.stdout
    assert "differs from a fresh run of the study" in done.stderr


@pytest.mark.parametrize("old, new, status", [
    ("| tt | Run at commit |", "| tt | Run at commit 1 |", "fails"),
    (f"{RUN_LINE}\n", "", "passes"),
    (f"{RUN_LINE}\n\n", "", "fails"),
    (RUN_LINE, f" {RUN_LINE}", "fails"),
])
def test_run_line_is_the_only_line_left_out(tmp_path, old, new, status):
    done = make_study(tmp_path, COMMITTED.read_text().replace(old, new))
    assert (done.returncode == 0) == (status == "passes"), done.stdout + done.stderr


def test_missing_committed_report_fails(tmp_path):
    assert make_study(tmp_path, COMMITTED.read_text(), committed=None).returncode != 0
