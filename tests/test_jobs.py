# ============================================================================
# test_jobs.py   One --jobs argument for every command
# ============================================================================
import argparse
import os

import pytest

from segnest import compensation, crossings
from segnest.__main__ import main as segnest
from segnest.sizing import equations, sample

COMMANDS = {
    "segnest evaluate":                   lambda words: segnest(["evaluate", *words]),
    "segnest mc":                         lambda words: segnest(["mc", "netlists/amp3.spice", *words]),
    "segnest gmid":                       lambda words: segnest(["gmid", "specs/amp3.toml", *words]),
    "python -m segnest.crossings":        crossings.main,
    "python -m segnest.sizing.sample":    sample.main,
    "python -m segnest.sizing.equations": equations.main,
    "python -m segnest.compensation":     compensation.main,
}


class Parsed(Exception):
    pass


@pytest.fixture
def parsed(monkeypatch):
    """The arguments of a command, taken from its parser before it runs anything."""
    original = argparse.ArgumentParser.parse_args

    def stop(self, args=None, namespace=None):
        raise Parsed(original(self, args, namespace))

    monkeypatch.setattr(argparse.ArgumentParser, "parse_args", stop)

    def arguments(name, words):
        with pytest.raises(Parsed) as caught:
            COMMANDS[name](words)
        return caught.value.args[0]
    return arguments


@pytest.mark.parametrize("name", COMMANDS)
def test_default_is_the_core_count(parsed, name):
    assert parsed(name, []).jobs == (os.cpu_count() or 1)


@pytest.mark.parametrize("name", COMMANDS)
def test_one_job_is_taken(parsed, name):
    assert parsed(name, ["--jobs", "1"]).jobs == 1


@pytest.mark.parametrize("value", ["0", "-2"])
@pytest.mark.parametrize("name", COMMANDS)
def test_count_below_one_is_refused_by_argparse(name, value, capsys):
    with pytest.raises(SystemExit) as caught:
        COMMANDS[name](["--jobs", value])
    assert caught.value.code == 2
    errors = [line for line in capsys.readouterr().err.splitlines() if "error:" in line]
    assert errors == [f"{name}: error: argument --jobs: {value!r} is not a whole number of at least 1"]


def test_pool_keeps_the_order_of_its_items():
    import time
    from segnest.spice import batch

    seen = []
    results = batch.in_pool(lambda item: time.sleep(0.01 * (3 - item)) or item * 10, [0, 1, 2], 3,
                            lambda done, total, result: seen.append((done, total)))
    assert results == [0, 10, 20]
    assert seen == [(1, 3), (2, 3), (3, 3)]
