# ============================================================================
# test_h4_progress.py   Progress lines of the long runs
# ============================================================================
import io
import sys
import threading

import pytest

from segnest import progress
from segnest.progress import Progress


def test_each_step_prints_what_finished_and_the_count(capsys):
    counter = Progress("study", 2)
    counter.step("linear model at tt")
    counter.step("ring bench at tt")
    assert capsys.readouterr().out == ("study: linear model at tt finished, 1 of 2\n"
                                       "study: ring bench at tt finished, 2 of 2\n")


class Recorder(io.StringIO):
    def __init__(self):
        super().__init__()
        self.flushed = []

    def flush(self):
        self.flushed.append(self.getvalue())
        super().flush()


def test_each_line_is_flushed_as_it_is_printed(monkeypatch):
    recorder = Recorder()
    monkeypatch.setattr(sys, "stdout", recorder)
    Progress("equations", 3).step("model of nmc at tt")
    assert recorder.flushed[-1] == "equations: model of nmc at tt finished, 1 of 3\n"


def test_step_without_progress_prints_nothing(capsys):
    progress.step(None, "linear model at tt")
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("total", [0, -1, True, 2.0, "2", None])
def test_run_of_no_steps_fails(total):
    with pytest.raises(ValueError):
        Progress("study", total)


def test_steps_from_many_threads_count_once_each(capsys):
    counter = Progress("sample", 40)
    workers = [threading.Thread(target=lambda: [counter.step("batch") for _ in range(10)]) for _ in range(4)]
    for worker in workers:
        worker.start()
    for worker in workers:
        worker.join()
    lines = capsys.readouterr().out.splitlines()
    assert lines == [f"sample: batch finished, {done} of 40" for done in range(1, 41)]
