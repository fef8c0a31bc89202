# ============================================================================
# test_h3_margins_mc.py   Margins over mismatch samples, few samples
# ============================================================================
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from segnest import corners, montecarlo, provenance
from segnest.__main__ import main
from segnest.spice import batch, runner

ROOT    = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "netlists" / "amp3.spice"
SPEC    = ROOT / "specs" / "amp3.toml"
CASES   = ROOT / "tests" / "cases"
MARGINS = montecarlo.SAMPLED["margins"]
RUN     = "Run at commit 0123456789ab, with ngspice-45, Python 3.12.0."

# Two ngspice processes at once in the tests
JOBS = 2


def sample(number, **figures):
    return montecarlo.Sample(number, montecarlo.seed(number), Path(f"sample_{number:03d}"), figures, 1)


def full(number, base):
    """A sample with every margins figure, each base plus its place in the bench's list."""
    return sample(number, **{name: base + place for place, name in enumerate(MARGINS.figures)})


# ----------------------------------------------------------------------------
# Least and greatest
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("values, least, greatest", [
    ((61.0, 49.0), (49.0, 1002), (61.0, 1001)),
    ((49.0, 61.0), (49.0, 1001), (61.0, 1002)),
])
def test_least_and_greatest_of_two_in_both_orders(values, least, greatest):
    samples = [sample(number, m9_lo_mv=value) for number, value in enumerate(values, 1)]
    assert montecarlo.least(samples, ["m9_lo_mv"])[::2] == least
    assert montecarlo.greatest(samples, ["m9_lo_mv"])[::2] == greatest


@pytest.mark.parametrize("first, second, expected", [
    ({"m9_lo_mv": 80.0, "m12_hi_mv": 70.0}, {"m9_lo_mv": 90.0, "m12_hi_mv": 60.0}, (60.0, "m12_hi_mv", 1002)),
    ({"m9_lo_mv": 90.0, "m12_hi_mv": 60.0}, {"m9_lo_mv": 80.0, "m12_hi_mv": 70.0}, (60.0, "m12_hi_mv", 1001)),
    ({"m9_lo_mv": 55.0, "m12_hi_mv": 70.0}, {"m9_lo_mv": 90.0, "m12_hi_mv": 60.0}, (55.0, "m9_lo_mv", 1001)),
])
def test_least_margin_over_figures_and_seeds(first, second, expected):
    assert montecarlo.least([sample(1, **first), sample(2, **second)], ["m9_lo_mv", "m12_hi_mv"]) == expected


def test_tie_goes_to_the_first_seed():
    samples = [sample(1, m9_lo_mv=50.0), sample(2, m9_lo_mv=50.0)]
    assert montecarlo.least(samples, ["m9_lo_mv"])[2] == montecarlo.greatest(samples, ["m9_lo_mv"])[2] == 1001


@pytest.mark.parametrize("values", [(3.0, 1.0, 2.0), (1.0, 2.0, 3.0), (2.0, 3.0, 1.0)])
def test_spread_in_any_order(values):
    found = montecarlo.spread([sample(number, v3_mid_v=value) for number, value in enumerate(values, 1)], "v3_mid_v")
    assert (found.mean, found.sigma, found.least, found.greatest) == (2.0, 1.0, 1.0, 3.0)
    assert found.least_seed == 1000 + values.index(1.0) + 1 and found.greatest_seed == 1000 + values.index(3.0) + 1


@pytest.mark.parametrize("figures, message", [
    ({},                                "has no m9_lo_mv"),
    ({"m9_lo_mv": float("nan")},        "m9_lo_mv nan is not a finite number"),
    ({"m9_lo_mv": "61.0"},              "is not a finite number"),
    ({"m9_lo_mv": True},                "is not a finite number"),
])
def test_missing_or_bad_value_fails(figures, message):
    with pytest.raises(montecarlo.MonteCarloError, match=message):
        montecarlo.least([sample(1, m9_lo_mv=60.0), sample(2, **figures)], ["m9_lo_mv"])


def test_no_samples_fail():
    with pytest.raises(montecarlo.MonteCarloError, match="no samples"):
        montecarlo.least([], ["m9_lo_mv"])


def test_margin_figures_are_those_of_m9_and_m12():
    assert montecarlo.margins(MARGINS) == ["m9_lo_mv", "m12_lo_mv", "m9_mid_mv", "m12_mid_mv", "m9_hi_mv",
                                           "m12_hi_mv"]
    assert montecarlo.margins(montecarlo.OFFSET) == []


# ----------------------------------------------------------------------------
# Output of one sample
# ----------------------------------------------------------------------------
def fake_runner(monkeypatch, case):
    text = (CASES / case).read_text()
    monkeypatch.setattr(runner, "run", lambda deck, folder, name, extra=(): text)


def test_printed_margins_are_read(tmp_path, monkeypatch):
    fake_runner(monkeypatch, "h3_margins_good.txt")
    found = montecarlo.run_sample(NETLIST, "amp3", 1, tmp_path, bench=MARGINS)
    assert sorted(found.figures) == sorted(MARGINS.figures)
    assert (found.figures["m12_hi_mv"], found.figures["out_mid_v"], found.seed) == (136.8211, 0.6015385, 1001)


@pytest.mark.parametrize("case, message", [
    ("h3_margins_missing.txt", "printed m12_mid_mv 0 times"),
    ("h3_margins_twice.txt",   "printed m9_hi_mv 2 times"),
    ("h3_margins_garbled.txt", "v3_lo_v is not a number"),
    ("h3_margins_nan.txt",     "m9_lo_mv is not finite"),
    ("mc_output_good.txt",     "printed m9_lo_mv 0 times"),
])
def test_bad_sample_fails_naming_its_folder(tmp_path, monkeypatch, case, message):
    fake_runner(monkeypatch, case)
    folder = tmp_path / "sample_001"
    with pytest.raises(montecarlo.MonteCarloError, match=re.escape(str(folder)) + ".*" + message):
        montecarlo.run_samples(NETLIST, "amp3", 2, tmp_path, 1, bench=MARGINS)


# A bare netlist does not tell mc its topology, so the deck keeps its V3 lines and ngspice
# fails on the nodes that nmc lacks.
def test_margins_on_a_cell_without_v3_fail(tmp_path):
    with pytest.raises(montecarlo.MonteCarloError, match=re.escape(str(tmp_path / "sample_001")) + ": ngspice"):
        montecarlo.run_samples(ROOT / "netlists" / "nmc.spice", "nmc", 2, tmp_path, 1, bench=MARGINS)


# ----------------------------------------------------------------------------
# Corners and deck
# ----------------------------------------------------------------------------
def test_low_supply_corner_runs_at_1v14_with_the_ss_mismatch_section(tmp_path):
    (corner,) = montecarlo.corners_of(["ss_hot_1v14"], 1.2)
    found = montecarlo.run_sample(NETLIST, "amp3", 3, tmp_path, corner=corner, bench=MARGINS)
    lines = (tmp_path / "margins.sp").read_text().splitlines()
    assert lines[0] == (ROOT / "benches" / "margins.sp").read_text().splitlines()[0]
    assert ".param vdd=1.14" in lines and ".param vdd=1.2" not in lines
    assert [line for line in lines if line.startswith(".lib ")] == [
        ".lib cornerMOSlv.lib mos_ss_mismatch", ".lib cornerCAP.lib cap_wcs", ".lib cornerRES.lib res_wcs"]
    assert ".temp 125" in lines and ".option seed=1003" in lines
    assert "TEMP = 125.000000" in (tmp_path / "margins.log").read_text()
    assert found.reads == 1 and set(found.figures) == set(MARGINS.figures)


def test_name_without_supply_takes_the_given_one():
    hot, low = montecarlo.corners_of(["ss_hot", "tt_1v3"], 1.25)
    assert (hot.process, hot.temp, hot.vdd, hot.res) == ("ss", 125.0, 1.25, "wcs")
    assert (low.process, low.vdd) == ("tt", 1.3)


def test_same_seed_gives_the_same_draws_at_two_corners(tmp_path):
    decks = [montecarlo.sample_deck(NETLIST, "amp3", 1001, batch.SIGNOFF, corners.parse(name), MARGINS)
             for name in ("tt", "ss_hot")]
    assert [deck.count(".option seed=1001") for deck in decks] == [1, 1]


# ----------------------------------------------------------------------------
# Arguments checked before any ngspice start
# ----------------------------------------------------------------------------
def counted_runner(monkeypatch, case="h3_margins_good.txt"):
    """runner.run replaced by a stand-in that makes the folder, as ngspice would, and prints the case."""
    calls = []
    text = (CASES / case).read_text()

    def run(deck, folder, name, extra=()):
        calls.append(Path(folder).relative_to(Path(folder).parents[1]).as_posix())
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / f"{name}.log").write_text(text)
        return text

    monkeypatch.setattr(runner, "run", run)
    return calls


@pytest.mark.parametrize("words, message", [
    (["--bench", "ring"],                           "no bench 'ring' to sample, expected one of offset, margins"),
    (["--bench", "Margins"],                        "no bench 'Margins' to sample"),
    (["--bench", "margins", "--corner", "tt_warm"], "corner 'tt_warm' is not one the kit has"),
    (["--bench", "margins", "--corner", "xx"],      "corner 'xx' is not one the kit has"),
    (["--corner", "ss_hot_2v5"],                    "supply 2.5 V is outside"),
    (["--bench", "margins", "--corner", "tt", "--corner", "tt"], "corner tt is given twice"),
    (["--bench", "margins", "--report", "FOLDER"],  "is a folder, so the report cannot be written"),
])
def test_bad_argument_starts_no_ngspice(tmp_path, monkeypatch, capsys, words, message):
    calls = counted_runner(monkeypatch)
    (tmp_path / "folder").mkdir()
    words = [str(tmp_path / "folder") if word == "FOLDER" else word for word in words]
    assert main(["mc", str(NETLIST), "--samples", "2", "--folder", str(tmp_path / "run"), *words]) == 1
    errors = capsys.readouterr().err.splitlines()
    assert len(errors) == 1 and errors[0].startswith("segnest mc: error: ") and message in errors[0], errors
    assert calls == []


def test_report_without_a_commit_starts_no_ngspice(tmp_path, monkeypatch, capsys):
    calls = counted_runner(monkeypatch)

    def no_git(*arguments, **named):
        raise provenance.ProvenanceError("git is not on PATH, so the commit of this run cannot be named")

    monkeypatch.setattr(provenance, "line", no_git)
    assert main(["mc", str(NETLIST), "--bench", "margins", "--samples", "2", "--folder", str(tmp_path / "run"),
                 "--report", str(tmp_path / "margins.md")]) == 1
    assert "git is not on PATH" in capsys.readouterr().err
    assert calls == [] and not (tmp_path / "margins.md").exists()


def test_several_corners_take_a_folder_each_and_the_same_seeds(tmp_path, monkeypatch, capsys):
    calls = counted_runner(monkeypatch)
    assert main(["mc", str(NETLIST), "--bench", "margins", "--corner", "tt", "--corner", "ss_hot_1v14",
                 "--samples", "2", "--jobs", "1", "--folder", str(tmp_path), "--keep"]) == 0
    assert sorted(calls) == ["ss_hot_1v14/sample_001", "ss_hot_1v14/sample_002", "tt/sample_001", "tt/sample_002"]
    out = capsys.readouterr().out
    assert "model parses 4, equal to the 4 samples" in out
    assert "segnest mc: corner ss_hot_1v14, mos_ss_mismatch, cap_wcs and res_wcs at 125 C and VDD 1.14 V" in out
    assert "  least margin 120.69 mV, m9_lo_mv at seed 1001" in out


def test_offset_alone_at_tt_prints_as_before(tmp_path, monkeypatch, capsys):
    counted_runner(monkeypatch, "mc_output_good.txt")
    assert main(["mc", str(NETLIST), "--samples", "2", "--jobs", "1", "--folder", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("segnest mc: amp3 of ") and lines[0].endswith(
        ", 2 samples at tt with mismatch, seeds 1001 to 1002, run folder " + lines[0].split()[-1])
    assert lines[-2:] == ["offset sigma 0.0000 mV, mean -1.2346 mV over 2 samples (sigma with n - 1)",
                          "model parses 2, equal to the 2 samples"]


def test_failed_margins_sample_starts_no_queued_one(tmp_path, monkeypatch, capsys):
    calls = counted_runner(monkeypatch, "h3_margins_twice.txt")
    assert main(["mc", str(NETLIST), "--bench", "margins", "--corner", "tt", "--corner", "ss_hot",
                 "--samples", "4", "--jobs", "1", "--folder", str(tmp_path)]) == 1
    assert calls == ["tt/sample_001"]
    assert f"{tmp_path / 'tt' / 'sample_001'}: ngspice printed m9_hi_mv 2 times" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
def test_report_tables_from_known_samples():
    chosen = montecarlo.corners_of(["tt", "ss_hot"], 1.2)
    results = {"tt": [full(1, 100.0), full(2, 40.0), full(3, 70.0)], "ss_hot": [full(1, 45.0), full(2, 55.0),
                                                                               full(3, 50.0)]}
    text = montecarlo.report(MARGINS, "amp3", NETLIST, batch.SIGNOFF, chosen, results, RUN)
    lines = text.splitlines()
    assert lines[0] == "<!-- Generated by segnest mc from netlists/amp3.spice, do not edit -->"
    assert lines[2] == "## Margins bench over mismatch samples" and lines[4] == RUN
    assert "over 3 mismatch samples at each corner, seeds 1001 to 1003" in lines[6]
    assert [line for line in lines if line.startswith("### ")] == ["### tt", "### ss_hot"]
    assert "| `m9_lo_mv` | mV | 70.00 | 30.00 | 40.00 | 1002 | 100.00 | 1001 |" in lines
    assert "| `out_hi_v` | V | 81.0000 | 30.0000 | 51.0000 | 1002 | 111.0000 | 1001 |" in lines
    assert "| `m9_lo_mv` | mV | 50.00 | 5.00 | 45.00 | 1001 | 55.00 | 1002 |" in lines
    assert lines.count("The least margin at tt is 40.00 mV (`m9_lo_mv`, seed 1002).") == 1
    assert lines.count("The least margin at ss_hot is 45.00 mV (`m9_lo_mv`, seed 1001).") == 1
    rows = [line for line in lines if line.startswith("| `")]
    assert len(rows) == 2 * len(MARGINS.figures)


def test_report_with_a_bad_run_line_fails():
    chosen = montecarlo.corners_of(["tt"], 1.2)
    with pytest.raises(provenance.ProvenanceError):
        montecarlo.report(MARGINS, "amp3", NETLIST, batch.SIGNOFF, chosen, {"tt": [full(1, 1.0), full(2, 2.0)]},
                          "no run line")


def test_report_with_a_corner_short_of_samples_fails():
    chosen = montecarlo.corners_of(["tt", "ss_hot"], 1.2)
    with pytest.raises(montecarlo.MonteCarloError, match="same number of samples"):
        montecarlo.report(MARGINS, "amp3", NETLIST, batch.SIGNOFF, chosen,
                          {"tt": [full(1, 1.0), full(2, 2.0)], "ss_hot": [full(1, 1.0)]}, RUN)


# ----------------------------------------------------------------------------
# Command end to end
# ----------------------------------------------------------------------------
def test_command_end_to_end_with_report(tmp_path):
    report = tmp_path / "margins.md"
    done = subprocess.run([sys.executable, "-m", "segnest", "mc", str(NETLIST), "--bench", "margins",
                           "--corner", "tt", "--corner", "ss_hot_1v14", "--samples", "2", "--jobs", str(JOBS),
                           "--folder", str(tmp_path / "run"), "--keep", "--report", str(report)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "model parses 4, equal to the 4 samples" in done.stdout

    # the least margin of each corner, read again from the kept logs
    lines = report.read_text().splitlines()
    assert lines[0].startswith("<!-- Generated by segnest mc from ") and lines[4].startswith(provenance.PREFIX)
    for name in ("tt", "ss_hot_1v14"):
        samples = []
        for number in (1, 2):
            folder = tmp_path / "run" / name / f"sample_{number:03d}"
            figures, _ = montecarlo.read_figures((folder / "margins.log").read_text(), folder, MARGINS)
            samples.append(montecarlo.Sample(number, montecarlo.seed(number), folder, figures, 1))
        value, figure, seed = montecarlo.least(samples, montecarlo.margins(MARGINS))
        assert f"The least margin at {name} is {value:.2f} mV (`{figure}`, seed {seed})." in lines
        assert math.isfinite(value)


def test_spec_input_takes_its_conditions(tmp_path, monkeypatch, capsys):
    counted_runner(monkeypatch)
    report = tmp_path / "margins.md"
    assert main(["mc", str(CASES / "spec_cl5p.toml"), "--bench", "margins", "--samples", "2", "--jobs", "1",
                 "--folder", str(tmp_path / "run"), "--report", str(report)]) == 0
    assert "CL 5 pF, VCM 0.6 V and 10 uA into IBIAS" in report.read_text()
