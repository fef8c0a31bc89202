# ============================================================================
# test_montecarlo.py   Offset over mismatch samples, fresh parse each
# ============================================================================
import math
import re
import subprocess
import sys
import threading
from pathlib import Path

import pytest

from segnest import corners, montecarlo
from segnest.__main__ import main
from segnest.spice import batch, runner

ROOT    = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "netlists" / "amp3.spice"
SPEC    = ROOT / "specs" / "amp3.toml"
CASES   = ROOT / "tests" / "cases"

# Two ngspice processes at once in the tests
JOBS = 2


# ----------------------------------------------------------------------------
# Deck and seeds
# ----------------------------------------------------------------------------
def test_deck_reads_mismatch_section_with_seed():
    lines = montecarlo.sample_deck(NETLIST, "amp3", 1007).splitlines()
    assert lines[0] == "amp3 input offset in the unity-gain follower"
    assert lines.count(".lib cornerMOSlv.lib mos_tt_mismatch") == 1
    assert ".lib cornerMOSlv.lib mos_tt" not in lines
    assert ".lib cornerCAP.lib cap_typ" in lines and ".lib cornerRES.lib res_typ" in lines
    assert ".option seed=1007" in lines and ".temp 27" in lines
    assert f".include {NETLIST.resolve()}" in lines


def test_seeds_follow_the_sample_number():
    assert [montecarlo.seed(number) for number in (1, 2, 30)] == [1001, 1002, 1030]


def test_same_seed_repeats_exactly(tmp_path):
    first = montecarlo.run_sample(NETLIST, "amp3", 1, tmp_path / "first")
    second = montecarlo.run_sample(NETLIST, "amp3", 1, tmp_path / "second")
    assert first.seed == second.seed == 1001
    assert first.vos_mv == second.vos_mv


def test_two_seeds_differ(tmp_path):
    first = montecarlo.run_sample(NETLIST, "amp3", 1, tmp_path / "first")
    second = montecarlo.run_sample(NETLIST, "amp3", 2, tmp_path / "second")
    assert first.vos_mv != second.vos_mv
    assert abs(first.vos_mv - second.vos_mv) > 1e-3


# ----------------------------------------------------------------------------
# Samples
# ----------------------------------------------------------------------------
def test_one_parse_per_sample(tmp_path):
    samples = montecarlo.run_samples(NETLIST, "amp3", 3, tmp_path, JOBS, keep=True)
    assert [sample.seed for sample in samples] == [1001, 1002, 1003]
    assert len({sample.folder for sample in samples}) == 3
    logs = [(sample.folder / "offset.log").read_text() for sample in samples]
    assert [len(batch.READ.findall(text)) for text in logs] == [1, 1, 1]
    assert sum(sample.reads for sample in samples) == 3


def test_offsets_come_in_seed_order(tmp_path):
    offsets = montecarlo.sample_offsets(NETLIST, "amp3", 2, tmp_path / "all", JOBS)
    alone = [montecarlo.run_sample(NETLIST, "amp3", number, tmp_path / f"alone_{number}").vos_mv
             for number in (1, 2)]
    assert offsets == alone


@pytest.mark.parametrize("count", [0, -1, 2.0, True, None])
def test_count_below_one_or_not_whole_fails(tmp_path, count):
    with pytest.raises(montecarlo.MonteCarloError, match=re.escape(str(tmp_path))):
        montecarlo.run_samples(NETLIST, "amp3", count, tmp_path, JOBS)
    assert not list(tmp_path.iterdir())


def test_refused_sample_fails_naming_its_folder(tmp_path):
    with pytest.raises(montecarlo.MonteCarloError, match=re.escape(str(tmp_path / "sample_001"))):
        montecarlo.run_samples(CASES / "mc_refused.spice", "amp3", 1, tmp_path, JOBS)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(montecarlo.MonteCarloError, match="no such netlist"):
        montecarlo.run_samples(tmp_path / "absent.spice", "amp3", 2, tmp_path, JOBS)


def test_cell_absent_from_netlist_fails(tmp_path):
    with pytest.raises(runner.SpiceError, match="no subcircuit nmc"):
        montecarlo.run_samples(NETLIST, "nmc", 2, tmp_path, JOBS)


# ----------------------------------------------------------------------------
# Output of one sample
# ----------------------------------------------------------------------------
def fake_runner(monkeypatch, case):
    text = (CASES / case).read_text()
    monkeypatch.setattr(runner, "run", lambda deck, folder, name, extra=(): text)


def test_printed_offset_is_read(tmp_path, monkeypatch):
    fake_runner(monkeypatch, "mc_output_good.txt")
    sample = montecarlo.run_sample(NETLIST, "amp3", 4, tmp_path)
    assert (sample.vos_mv, sample.reads, sample.seed) == (-1.234567, 1, 1004)


@pytest.mark.parametrize("case, message", [
    ("mc_output_missing.txt",   "printed vos_mv 0 times"),
    ("mc_output_garbled.txt",   "vos_mv is not a number"),
    ("mc_output_nan.txt",       "vos_mv is not finite"),
    ("mc_output_twice.txt",     "printed vos_mv 2 times"),
    ("mc_output_no_read.txt",   "read the netlist and models 0 times"),
    ("mc_output_two_reads.txt", "read the netlist and models 2 times"),
])
def test_bad_output_fails_naming_the_folder(tmp_path, monkeypatch, case, message):
    fake_runner(monkeypatch, case)
    folder = tmp_path / "sample_001"
    with pytest.raises(montecarlo.MonteCarloError, match=re.escape(str(folder)) + ".*" + message):
        montecarlo.run_samples(NETLIST, "amp3", 1, tmp_path, JOBS)


# ----------------------------------------------------------------------------
# Statistics
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("values", [[1.0, 3.0], [3.0, 1.0]])
def test_two_values_in_both_orders(values):
    mean, sigma = montecarlo.statistics(values)
    assert mean == 2.0
    assert sigma == pytest.approx(math.sqrt(2), rel=1e-12)


@pytest.mark.parametrize("values", [[-1.5, 0.5, 4.0], [4.0, 0.5, -1.5], [0.5, 4.0, -1.5]])
def test_three_values_in_any_order(values):
    # deviations -2.5, -0.5 and 3.0 from the mean 1.0, squares summing to 15.5
    mean, sigma = montecarlo.statistics(values)
    assert mean == pytest.approx(1.0, rel=1e-12)
    assert sigma == pytest.approx(math.sqrt(15.5 / 2), rel=1e-12)


@pytest.mark.parametrize("values, message", [
    ([],                  "0 samples"),
    ([1.0],               "1 samples"),
    ([1.0, float("nan")], "not a finite number"),
    ([1.0, float("inf")], "not a finite number"),
    ([1.0, "2.0"],        "not a finite number"),
    ([1.0, True],         "not a finite number"),
])
def test_statistics_refuse_too_few_or_bad_values(values, message):
    with pytest.raises(montecarlo.MonteCarloError, match=message):
        montecarlo.statistics(values)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------
def segnest(*words):
    return subprocess.run([sys.executable, "-m", "segnest", "mc", *map(str, words)], cwd=ROOT, capture_output=True,
                          text=True)


def printed_samples(text):
    return [float(value) for value in re.findall(r"(?m)^\[\s*\d+/\d+\] seed \d+  vos_mv (\S+)$", text)]


@pytest.mark.parametrize("source", [NETLIST, SPEC])
def test_command_end_to_end(tmp_path, source):
    done = segnest(source, "--samples", 3, "--jobs", JOBS, "--folder", tmp_path, "--keep")
    assert done.returncode == 0, done.stderr
    assert "seeds 1001 to 1003" in done.stdout
    assert "model parses 3, equal to the 3 samples" in done.stdout
    match = re.search(r"(?m)^offset sigma (\S+) mV, mean (\S+) mV over 3 samples", done.stdout)
    assert match, done.stdout
    values = printed_samples(done.stdout)
    assert len(values) == 3
    mean, sigma = montecarlo.statistics(values)
    assert float(match[1]) == pytest.approx(sigma, abs=1e-3)
    assert float(match[2]) == pytest.approx(mean, abs=1e-3)
    assert sorted(path.name for path in tmp_path.glob("sample_*")) == ["sample_001", "sample_002", "sample_003"]
    if source == SPEC:
        assert (tmp_path / "amp3.spice").read_text() == NETLIST.read_text()


def test_command_without_pdk_root_takes_the_default_kit(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    done = segnest(NETLIST, "--samples", 2, "--jobs", JOBS, "--folder", tmp_path)
    assert done.returncode == 0, done.stderr
    assert "model parses 2, equal to the 2 samples" in done.stdout


def test_command_with_zero_samples_fails(tmp_path):
    done = segnest(NETLIST, "--samples", 0, "--folder", tmp_path)
    assert done.returncode == 1
    assert f"segnest mc: error: {tmp_path}: 0 samples" in done.stderr


def test_command_with_one_sample_fails(tmp_path):
    done = segnest(NETLIST, "--samples", 1, "--folder", tmp_path)
    assert done.returncode == 1
    assert "a sigma needs at least 2" in done.stderr


def test_command_with_refused_sample_fails(tmp_path):
    done = segnest(CASES / "mc_refused.spice", "--cell", "amp3", "--samples", 2, "--jobs", JOBS,
                   "--folder", tmp_path)
    assert done.returncode == 1
    assert re.search(rf"segnest mc: error: {re.escape(str(tmp_path))}/sample_00[12]: ngspice exited", done.stderr)


def test_command_with_refused_sample_keeps_only_the_failed_folder(tmp_path):
    done = segnest(CASES / "mc_refused.spice", "--cell", "amp3", "--samples", 2, "--jobs", 1, "--folder", tmp_path)
    assert done.returncode == 1
    assert [path.name for path in tmp_path.glob("sample_*")] == ["sample_001"]
    assert (tmp_path / "sample_001" / "offset.log").is_file()


# ----------------------------------------------------------------------------
# Arguments checked before any ngspice start
# ----------------------------------------------------------------------------
def counted_runner(monkeypatch):
    """runner.run replaced by a stand-in that makes the folder, as ngspice would, and prints one offset."""
    calls = []
    text = (CASES / "mc_output_good.txt").read_text()

    def run(deck, folder, name, extra=()):
        calls.append(Path(folder).name)
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / f"{name}.log").write_text(text)
        return text

    monkeypatch.setattr(runner, "run", run)
    return calls


def blocked(tmp_path):
    (tmp_path / "file").write_text("")
    return tmp_path / "file" / "run"


@pytest.mark.parametrize("words, message", [
    ([NETLIST, "--samples", 1],                  "1 samples, a sigma needs at least 2"),
    ([NETLIST, "--samples", 0],                  "0 samples, a sigma needs at least 2"),
    ([NETLIST, "--samples", -3],                 "-3 samples, a sigma needs at least 2"),
    ([CASES / "absent.spice"],                   "absent.spice: no such netlist"),
    ([NETLIST, "--cell", "nmc"],                 "the netlist has no subcircuit nmc"),
    ([CASES / "spec_minimal.toml"],              "sizes/amp3.toml holds topology proposed, the specification asks for nmc"),
    ([SPEC, "--cell", "nmc"],                    "sizes/amp3.toml sizes cell amp3, not nmc"),
    ([CASES / "spec_garbled.toml"],              "spec_garbled.toml"),
    ([NETLIST, "--folder", "BLOCKED"],           "cannot write in this folder (Not a directory)"),
])
def test_bad_argument_starts_no_ngspice(tmp_path, monkeypatch, capsys, words, message):
    calls = counted_runner(monkeypatch)
    words = [str(blocked(tmp_path)) if word == "BLOCKED" else str(word) for word in words]
    if "--folder" not in words:
        words += ["--folder", str(tmp_path / "run")]
    assert main(["mc", *words]) == 1
    errors = capsys.readouterr().err.splitlines()
    assert len(errors) == 1 and errors[0].startswith("segnest mc: error: ") and message in errors[0], errors
    assert calls == []
    assert not list(tmp_path.glob("run/sample_*"))


def test_two_samples_are_enough(tmp_path, monkeypatch, capsys):
    calls = counted_runner(monkeypatch)
    assert main(["mc", str(NETLIST), "--samples", "2", "--jobs", "1", "--folder", str(tmp_path)]) == 0
    assert sorted(calls) == ["sample_001", "sample_002"]
    assert "offset sigma 0.0000 mV, mean -1.2346 mV over 2 samples" in capsys.readouterr().out


# ----------------------------------------------------------------------------
# Sample folders
# ----------------------------------------------------------------------------
def test_passed_samples_lose_their_folders(tmp_path, monkeypatch):
    counted_runner(monkeypatch)
    assert main(["mc", str(NETLIST), "--samples", "3", "--jobs", "1", "--folder", str(tmp_path)]) == 0
    assert not list(tmp_path.glob("sample_*"))


def test_keep_holds_every_sample_folder(tmp_path, monkeypatch):
    counted_runner(monkeypatch)
    assert main(["mc", str(NETLIST), "--samples", "3", "--jobs", "1", "--folder", str(tmp_path), "--keep"]) == 0
    assert sorted(path.name for path in tmp_path.glob("sample_*")) == ["sample_001", "sample_002", "sample_003"]


def counted_samples(monkeypatch, failing, barrier=None):
    """run_sample replaced by a stand-in that records each sample it starts and fails those numbered."""
    started = []

    def run_sample(netlist, cell, index, folder, *more, **named):
        started.append(index)

        # Only the failing samples meet, so both are running before either fails.
        if barrier and index in failing:
            barrier.wait()
        Path(folder).mkdir(parents=True)
        if index in failing:
            raise montecarlo.MonteCarloError(f"{folder}: stand-in failure")
        return montecarlo.Sample(index, montecarlo.seed(index), Path(folder), {"vos_mv": float(index)}, 1)

    monkeypatch.setattr(montecarlo, "run_sample", run_sample)
    return started


@pytest.mark.parametrize("failing, expected", [({1}, [1]), ({3}, [1, 2, 3])])
def test_failed_sample_starts_no_queued_sample(tmp_path, monkeypatch, failing, expected):
    started = counted_samples(monkeypatch, failing)
    with pytest.raises(montecarlo.MonteCarloError, match="stand-in failure"):
        montecarlo.run_samples(NETLIST, "amp3", 6, tmp_path, 1)
    assert started == expected
    assert [path.name for path in tmp_path.glob("sample_*")] == [f"sample_{expected[-1]:03d}"]


def test_failed_samples_at_once_start_no_queued_sample(tmp_path, monkeypatch):
    started = counted_samples(monkeypatch, {1, 2}, threading.Barrier(2))
    with pytest.raises(montecarlo.MonteCarloError, match="stand-in failure"):
        montecarlo.run_samples(NETLIST, "amp3", 6, tmp_path, 2)
    assert sorted(started) == [1, 2]


def test_keeping_holds_the_folders_of_passed_samples(tmp_path, monkeypatch):
    counted_samples(monkeypatch, {3})
    with pytest.raises(montecarlo.MonteCarloError):
        montecarlo.run_samples(NETLIST, "amp3", 4, tmp_path, 1, keep=True)
    assert sorted(path.name for path in tmp_path.glob("sample_*")) == ["sample_001", "sample_002", "sample_003"]


# ----------------------------------------------------------------------------
# Imports
# ----------------------------------------------------------------------------
def test_montecarlo_does_not_import_evaluate():
    code = "import sys, segnest.montecarlo; print('segnest.evaluate' in sys.modules)"
    done = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == "False"


# ----------------------------------------------------------------------------
# Mismatch section of the corner's process
# ----------------------------------------------------------------------------
class Twice:
    """The tt corner with its transistor library named twice."""
    tt = corners.parse("tt")
    name, process, vdd = tt.name, tt.process, tt.vdd

    def header(self):
        return [*self.tt.header(), montecarlo.nominal(self.tt)]


class Without:
    """The ss corner without its transistor library."""
    ss = corners.parse("ss")
    name, process, vdd = ss.name, ss.process, ss.vdd

    def header(self):
        return self.ss.header()[1:]


@pytest.mark.parametrize("corner", [Twice(), Without()])
def test_corner_without_exactly_one_transistor_library_fails(corner):
    with pytest.raises(montecarlo.MonteCarloError, match="mismatch section cannot be put in"):
        montecarlo.sample_deck(NETLIST, "amp3", 1001, batch.SIGNOFF, corner)


@pytest.mark.parametrize("name, section", [("ss", "mos_ss_mismatch"), ("ff_hot", "mos_ff_mismatch"),
                                           ("fs_cold", "mos_fs_mismatch")])
def test_other_process_reads_its_own_mismatch_section(name, section):
    lines = montecarlo.sample_deck(NETLIST, "amp3", 1001, batch.SIGNOFF, corners.parse(name)).splitlines()
    transistors = [line for line in lines if line.startswith(".lib cornerMOSlv.lib")]
    assert transistors == [f".lib cornerMOSlv.lib {section}"]


# ----------------------------------------------------------------------------
# Conditions of a specification
# ----------------------------------------------------------------------------
def test_specification_gives_its_conditions_to_the_samples(tmp_path):
    netlist, cell, conditions, corner = montecarlo.netlist_of(ROOT / "tests" / "cases" / "spec_cl5p.toml", None,
                                                             tmp_path)
    assert (cell, conditions.cl, conditions.vcm, conditions.ibias) == ("amp3", 5e-12, 0.6, 10e-6)
    assert (corner.process, corner.vdd) == ("tt", 1.2)
    deck = montecarlo.sample_deck(netlist, cell, 1001, conditions, corner).splitlines()
    assert ".param cl=5e-12" in deck


def test_netlist_alone_runs_at_signoff_conditions(tmp_path):
    assert montecarlo.netlist_of(NETLIST, None, tmp_path)[2:] == (batch.SIGNOFF, montecarlo.TYPICAL)


