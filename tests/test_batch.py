# ============================================================================
# test_batch.py   Batch ngspice runner
# ============================================================================
import argparse
import math
import os
import re
import threading
from pathlib import Path

import pytest

from segnest import corners
from segnest.spice import batch, runner

ROOT    = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "netlists" / "amp3.spice"
FIGURES = ("m8_cjd", "m8_cdd", "m8_ids", "m1_cjs", "m1_gm", "idd_ua", "gain_10meg_db")
OP      = batch.Bench("op", FIGURES, deck=ROOT / "tests" / "cases" / "batch_op.sp")
TT      = corners.parse("tt")

# wider output device and input pair, so drain and source areas change with w and ng
WIDE = {"m8_w": "60u", "m8_ng": "12", "m1_w": "45u", "m1_ng": "9", "m2_w": "45u", "m2_ng": "9"}


def job(folder, *candidates, bench=OP, netlist=NETLIST):
    return batch.Job(bench, Path(netlist), "amp3", TT, tuple(candidates), Path(folder))


def resized_netlist(folder, values):
    """amp3 with its .param lines rewritten, for a fresh parse of the same sizes."""
    text = NETLIST.read_text()
    for key, value in values.items():
        text, count = re.subn(rf"\b{key}=\S+", f"{key}={value}", text)
        assert count == 1, key
    path = Path(folder) / "amp3_resized.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# ----------------------------------------------------------------------------
# Altered against fresh
# ----------------------------------------------------------------------------
def test_altered_candidate_equals_fresh_parse(tmp_path):
    altered = batch.run(job(tmp_path / "batch", batch.Candidate("own"), batch.Candidate("wide", WIDE)))
    fresh = batch.run(job(tmp_path / "fresh", batch.Candidate("fresh"),
                          netlist=resized_netlist(tmp_path, WIDE)))
    for name in FIGURES:
        assert math.isclose(altered.figures["wide"][name], fresh.figures["fresh"][name], rel_tol=1e-6), name


def test_junction_capacitance_follows_the_sizes(tmp_path):
    result = batch.run(job(tmp_path, batch.Candidate("own"), batch.Candidate("wide", WIDE)))
    own, wide = result.figures["own"], result.figures["wide"]
    assert wide["m8_cjd"] > 1.3 * own["m8_cjd"]
    assert wide["m1_cjs"] > 1.2 * own["m1_cjs"]


def test_candidate_order_does_not_matter(tmp_path):
    first = batch.run(job(tmp_path / "a", batch.Candidate("own"), batch.Candidate("wide", WIDE)))
    second = batch.run(job(tmp_path / "b", batch.Candidate("wide", WIDE), batch.Candidate("own")))
    for name in FIGURES:
        assert first.figures["own"][name] == pytest.approx(second.figures["own"][name], rel=1e-9)
        assert first.figures["wide"][name] == pytest.approx(second.figures["wide"][name], rel=1e-9)


def test_libraries_read_once_for_many_candidates(tmp_path):
    candidates = [batch.Candidate(f"c{index}", {"m8_w": f"{36 + 4 * index}u"}) for index in range(4)]
    result = batch.run(job(tmp_path, *candidates))
    assert result.reads == 1
    log = (tmp_path / "op.log").read_text()
    assert len(batch.READ.findall(log)) == 1
    assert log.count("Reset re-loads circuit") == 4
    assert len({values["m8_cjd"] for values in result.figures.values()}) == 4


# ----------------------------------------------------------------------------
# Failures name the run folder
# ----------------------------------------------------------------------------
def fake_output(monkeypatch, text):
    monkeypatch.setattr(runner, "run", lambda deck, folder, name, extra=(): text)


def section(name, body):
    return f"{batch.BEGIN} {name}\n{body}\n{batch.END} {name}\n"


READ_LINE = "max line length 5959, max subst. per line 30, number of lines 964\n"
GOOD_BODY = "\n".join(f"{name} = 1.5e-15" for name in FIGURES)


def test_fake_output_is_read(tmp_path, monkeypatch):
    fake_output(monkeypatch, READ_LINE + section("one", GOOD_BODY))
    result = batch.run(job(tmp_path, batch.Candidate("one")))
    assert result.figures["one"]["m8_cjd"] == 1.5e-15


@pytest.mark.parametrize("reads", [0, 2])
def test_library_reads_other_than_one_fail(tmp_path, monkeypatch, reads):
    fake_output(monkeypatch, READ_LINE * reads + section("one", GOOD_BODY))
    with pytest.raises(batch.BatchError, match=rf"{re.escape(str(tmp_path))}.*read the libraries {reads} times"):
        batch.run(job(tmp_path, batch.Candidate("one")))


def test_unfinished_candidate_fails(tmp_path, monkeypatch):
    fake_output(monkeypatch, READ_LINE + section("one", GOOD_BODY) + f"{batch.BEGIN} two\n{GOOD_BODY}\n")
    with pytest.raises(batch.BatchError, match=rf"{re.escape(str(tmp_path))}.*did not finish candidate two"):
        batch.run(job(tmp_path, batch.Candidate("one"), batch.Candidate("two")))


def test_missing_figure_fails(tmp_path, monkeypatch):
    body = "\n".join(line for line in GOOD_BODY.splitlines() if not line.startswith("m1_gm"))
    fake_output(monkeypatch, READ_LINE + section("one", body))
    with pytest.raises(runner.SpiceError, match=r"one: printed no m1_gm"):
        batch.run(job(tmp_path, batch.Candidate("one")))


def test_figure_of_another_candidate_does_not_count(tmp_path, monkeypatch):
    body = "\n".join(line for line in GOOD_BODY.splitlines() if not line.startswith("m1_gm"))
    fake_output(monkeypatch, READ_LINE + section("one", GOOD_BODY) + section("two", body))
    with pytest.raises(runner.SpiceError, match=r"two: printed no m1_gm"):
        batch.run(job(tmp_path, batch.Candidate("one"), batch.Candidate("two")))


@pytest.mark.parametrize("value", ["1.2.3", "nan", "inf"])
def test_unparsed_figure_fails(tmp_path, monkeypatch, value):
    body = GOOD_BODY.replace("m1_gm = 1.5e-15", f"m1_gm = {value}")
    fake_output(monkeypatch, READ_LINE + section("one", body))
    with pytest.raises(runner.SpiceError, match=r"m1_gm is not"):
        batch.run(job(tmp_path, batch.Candidate("one")))


def test_ngspice_error_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text(OP.path.read_text().replace("op\n", "op\nnosuchcommand\n", 1))
    broken = batch.Bench("broken", FIGURES, deck=deck)
    with pytest.raises(batch.BatchError, match=rf"{re.escape(str(tmp_path / 'run'))}.*nosuchcommand"):
        batch.run(job(tmp_path / "run", batch.Candidate("one"), bench=broken))


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(batch.BatchError, match="ngspice is not on PATH"):
        batch.run(job(tmp_path / "run", batch.Candidate("one")))


def test_failing_post_script_fails(tmp_path):
    # The op deck writes none of the loop bench's files, so its post script must fail.
    with_post = batch.Bench("op", FIGURES, "benches/loop_post.py", ("pm_deg",), deck=OP.path)
    with pytest.raises(batch.BatchError, match=r"one: benches/loop_post.py failed"):
        batch.run(job(tmp_path, batch.Candidate("one"), bench=with_post))


# ----------------------------------------------------------------------------
# Refused inputs
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("name, params", [
    ("two words", {}),
    ("../up", {}),
    ("one", {"m8_w": "20 u"}),
    ("one", {"m8_w": "{20u}"}),
    ("one", {"M8 W": "20u"}),
])
def test_garbled_candidate_fails(name, params):
    with pytest.raises(batch.BatchError):
        batch.Candidate(name, params)


def test_unknown_parameter_fails(tmp_path):
    with pytest.raises(batch.BatchError, match="amp3 has no parameter m99_w"):
        batch.run(job(tmp_path, batch.Candidate("one", {"m99_w": "1u"})))


def test_repeated_candidate_fails(tmp_path):
    with pytest.raises(batch.BatchError, match="repeat"):
        batch.run(job(tmp_path, batch.Candidate("one"), batch.Candidate("one")))


def test_netlist_without_cell_fails():
    with pytest.raises(batch.BatchError, match="no subcircuit amp3"):
        batch.cell_parameters(".subckt other a b\n.param x=1\n.ends\n", "amp3")


def test_garbled_parameter_line_fails():
    with pytest.raises(batch.BatchError, match="not an assignment"):
        batch.cell_parameters(".subckt amp3 a b\n.param m1_w=\n.ends\n", "amp3")


def test_bench_without_control_fails(tmp_path):
    deck = tmp_path / "plain.sp"
    deck.write_text(OP.path.read_text().replace(".control", "").replace(".endc", ""))
    with pytest.raises(batch.BatchError, match="exactly one .control"):
        batch.run(job(tmp_path / "run", batch.Candidate("one"), bench=batch.Bench("plain", FIGURES, deck=deck)))


def test_bench_of_another_cell_fails(tmp_path):
    deck = tmp_path / "other.sp"
    deck.write_text(OP.path.read_text().replace("ibias  amp3", "ibias  other"))
    with pytest.raises(batch.BatchError, match="an instance of amp3, found 1 and 0"):
        batch.run(job(tmp_path / "run", batch.Candidate("one"), bench=batch.Bench("other", FIGURES, deck=deck)))


def test_every_instance_takes_the_cell():
    text = OP.path.read_text().replace("xdut    vdd", "xinv    vdd    0      inp    out2   out2   ibias  amp3\nxdut    vdd")
    circuit, _ = batch.split_bench(text, "op")
    lines = batch.circuit_lines(circuit, NETLIST, "nmc", TT, "op")
    assert [line.split()[0] for line in lines if line.split() and line.split()[-1] == "nmc"] == ["xinv", "xdut"]


def test_corner_replaces_libraries_and_supply():
    circuit, _ = batch.split_bench(OP.path.read_text(), "op")
    lines = batch.circuit_lines(circuit, NETLIST, "nmc", corners.parse("ff_hot_1v14"), "op")
    assert ".lib cornerMOSlv.lib mos_ff" in lines and ".lib cornerRES.lib res_bcs" in lines
    assert ".temp 125" in lines and ".param vdd=1.14" in lines
    assert not any("mos_tt" in line for line in lines)
    assert [line.split()[-1] for line in lines if line.startswith("xdut")] == ["nmc"]


# ----------------------------------------------------------------------------
# Parallel jobs
# ----------------------------------------------------------------------------
def test_jobs_sharing_a_folder_fail(tmp_path):
    with pytest.raises(batch.BatchError, match="share a run folder"):
        batch.run_all([job(tmp_path, batch.Candidate("one")), job(tmp_path, batch.Candidate("two"))])


def test_results_keep_the_order_of_jobs(tmp_path):
    seen = []
    jobs = [job(tmp_path / "narrow", batch.Candidate("one", {"m8_w": "20u", "m8_ng": "4"})),
            job(tmp_path / "wide", batch.Candidate("one", WIDE))]
    results = batch.run_all(jobs, 2, lambda done, total, result: seen.append((done, total)))
    assert [result.job.folder for result in results] == [tmp_path / "narrow", tmp_path / "wide"]
    assert results[0].figures["one"]["m8_cjd"] < results[1].figures["one"]["m8_cjd"]
    assert sorted(seen) == [(1, 2), (2, 2)]


# ----------------------------------------------------------------------------
# Netlist without sizes to alter
# ----------------------------------------------------------------------------
EXTRACTED = ROOT / "tests" / "fixtures" / "comp_amp3_extracted.spice"


def test_extracted_netlist_runs_as_drawn(tmp_path):
    result = batch.run(job(tmp_path, batch.Candidate("drawn"), netlist=EXTRACTED, bench=batch.PSRR))
    assert 50 < result.figures["drawn"]["psrr_10k_db"] < 80


def test_extracted_netlist_takes_one_candidate(tmp_path):
    with pytest.raises(batch.BatchError, match="holds one candidate"):
        batch.run(job(tmp_path, batch.Candidate("one"), batch.Candidate("two"), netlist=EXTRACTED))


def test_extracted_netlist_refuses_a_size(tmp_path):
    with pytest.raises(batch.BatchError, match="has no parameter m8_w"):
        batch.run(job(tmp_path, batch.Candidate("one", {"m8_w": "20u"}), netlist=EXTRACTED))


# ----------------------------------------------------------------------------
# Workers and --jobs
# ----------------------------------------------------------------------------
def test_workers_default_to_the_core_count():
    assert batch.workers() == batch.workers(None) == (os.cpu_count() or 1)


@pytest.mark.parametrize("requested", [1, 2])
def test_workers_take_a_count_of_one_or_more(requested):
    assert batch.workers(requested) == min(requested, os.cpu_count() or 1)


def test_workers_never_exceed_the_core_count():
    assert batch.workers((os.cpu_count() or 1) + 1) == (os.cpu_count() or 1)


@pytest.mark.parametrize("requested", [0, -1, True, 2.0, "2"])
def test_workers_refuse_a_count_below_one_or_not_whole(requested):
    with pytest.raises(batch.BatchError, match="at least 1 is needed"):
        batch.workers(requested)


def jobs_parser():
    parser = argparse.ArgumentParser(prog="tool")
    batch.add_jobs_argument(parser)
    return parser


@pytest.mark.parametrize("words, expected", [([], os.cpu_count() or 1), (["--jobs", "1"], 1), (["--jobs", "3"], 3)])
def test_jobs_argument(words, expected):
    assert jobs_parser().parse_args(words).jobs == expected


@pytest.mark.parametrize("value", ["0", "-1", "x", "1.5", ""])
def test_jobs_argument_refuses_a_count_below_one_or_garbled(value, capsys):
    with pytest.raises(SystemExit) as caught:
        jobs_parser().parse_args(["--jobs", value])
    assert caught.value.code == 2
    errors = [line for line in capsys.readouterr().err.splitlines() if "error" in line]
    assert errors == [f"tool: error: argument --jobs: {value!r} is not a whole number of at least 1"]


# ----------------------------------------------------------------------------
# A failed job stops the queue
# ----------------------------------------------------------------------------
def counted_run(monkeypatch, failing, barrier=None):
    """batch.run replaced by a stand-in that records each job it starts and fails those named."""
    started = []

    def run(job):
        started.append(job.folder.name)

        # Only the failing jobs meet, so both are running before either fails.
        if barrier and job.folder.name in failing:
            barrier.wait()
        job.folder.mkdir(parents=True, exist_ok=True)
        (job.folder / "debug-out2.txt").write_text("parsed deck\n")
        if job.folder.name in failing:
            raise batch.BatchError(f"{job.folder}: stand-in failure")
        return batch.Result(job, {"one": {}}, 1, {})

    monkeypatch.setattr(batch, "run", run)
    return started


def queue(folder, count):
    return [job(folder / f"job{index}", batch.Candidate("one")) for index in range(count)]


@pytest.mark.parametrize("failing, expected", [({"job0"}, ["job0"]), ({"job2"}, ["job0", "job1", "job2"])])
def test_failed_job_starts_no_queued_job(tmp_path, monkeypatch, failing, expected):
    started = counted_run(monkeypatch, failing)
    with pytest.raises(batch.BatchError, match="stand-in failure"):
        batch.run_all(queue(tmp_path, 6), 1)
    assert started == expected


def test_failed_jobs_at_once_start_no_queued_job(tmp_path, monkeypatch):
    started = counted_run(monkeypatch, {"job0", "job1"}, threading.Barrier(2))
    with pytest.raises(batch.BatchError, match="stand-in failure"):
        batch.run_all(queue(tmp_path, 6), 2)
    assert sorted(started) == ["job0", "job1"]


def test_passed_job_loses_its_deck_dump_and_failed_job_keeps_it(tmp_path, monkeypatch):
    counted_run(monkeypatch, {"job2"})
    with pytest.raises(batch.BatchError):
        batch.run_all(queue(tmp_path, 3), 1)
    assert [(tmp_path / name / "debug-out2.txt").exists() for name in ("job0", "job1", "job2")] == [False, False, True]


def test_kit_default_without_pdk_root(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    result = batch.run_all([job(tmp_path, batch.Candidate("current"), bench=batch.PSRR)], 1)[0]
    assert 50 < result.figures["current"]["psrr_10k_db"] < 80
    assert not list(tmp_path.glob("debug-out*.txt"))
