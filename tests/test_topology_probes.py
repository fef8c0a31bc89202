# ============================================================================
# test_topology_probes.py   Inner-node probes of the benches per topology
# ============================================================================
import io
import re
import subprocess
from pathlib import Path

import pytest

from segnest import block, corners, crossings, evaluate, render, spec as specification
from segnest.spice import batch

ROOT     = Path(__file__).resolve().parent.parent
CASES    = ROOT / "tests" / "cases"
TT       = corners.parse("tt")
NETLISTS = sorted((ROOT / "netlists").glob("*.spice"))
INNER    = set().union(*block.NODES.values())


def cell_of(topology):
    """Cell and netlist of the committed sizes of a topology."""
    for netlist in NETLISTS:
        cell, found, _ = render.read_sizes(ROOT / "sizes" / f"{netlist.stem}.toml")
        if found == topology:
            return cell, netlist
    raise AssertionError(f"no committed netlist of {topology}")


def subcircuit_nodes(text, cell):
    """Every node that a device line of the subcircuit connects."""
    nodes, inside = set(), False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            inside = True
            nodes.update(word.lower() for word in words[2:])
        elif inside and words[0].lower().startswith(".ends"):
            return nodes
        elif inside and not words[0].startswith("."):
            terminals = [word for word in words[1:] if "=" not in word][:-1]
            nodes.update(word.lower() for word in terminals)
    raise AssertionError(f"no subcircuit {cell}")


def deck_of(bench, topology):
    cell, netlist = cell_of(topology)
    return batch.batch_deck(bench, netlist, cell, TT, (batch.Candidate("current"),), topology=topology)


# ----------------------------------------------------------------------------
# Nodes against the rendered netlists
# ----------------------------------------------------------------------------
def test_every_netlist_has_a_topology_in_nodes():
    topologies = [render.read_sizes(ROOT / "sizes" / f"{netlist.stem}.toml")[1] for netlist in NETLISTS]
    assert sorted(topologies) == sorted(block.NODES)


@pytest.mark.parametrize("topology", sorted(block.NODES))
def test_listed_nodes_exist_in_the_subcircuit(topology):
    cell, netlist = cell_of(topology)
    assert set(block.NODES[topology]) <= subcircuit_nodes(netlist.read_text(), cell)


@pytest.mark.parametrize("topology", sorted(block.NODES))
def test_inner_nodes_that_a_topology_lacks_are_not_in_its_subcircuit(topology):
    cell, netlist = cell_of(topology)
    lacking = INNER - set(block.NODES[topology])
    assert not lacking & subcircuit_nodes(netlist.read_text(), cell)


@pytest.mark.parametrize("bench", batch.BENCHES.values(), ids=lambda bench: bench.name)
@pytest.mark.parametrize("topology", sorted(block.NODES))
def test_every_probe_left_in_exists(topology, bench):
    cell, netlist = cell_of(topology)
    nodes = subcircuit_nodes(netlist.read_text(), cell)
    probed = set().union(*(batch.probes(line) for line in deck_of(bench, topology).splitlines())) & INNER
    assert probed <= nodes


@pytest.mark.parametrize("bench", batch.BENCHES.values(), ids=lambda bench: bench.name)
def test_every_probe_of_the_proposed_deck_is_kept(bench):
    source = set().union(*(batch.probes(line) for line in bench.path.read_text().splitlines())) & INNER
    kept = set().union(*(batch.probes(line) for line in deck_of(bench, "proposed").splitlines())) & INNER
    assert kept == source


# ----------------------------------------------------------------------------
# Lines left out
# ----------------------------------------------------------------------------
LINES = ["wrdata step_v3.dat  v(xinv.v3)",
         "let v3_closed_v = v(xclosed.v3)",
         "print v3_closed_v",
         "let m8_cjd  = @n.xdut.xm8.nsg13_lv_pmos[cjd]",
         "meas tran pp_v1_open   pp v(xopen.v1)   from=1.5u to=2u",
         "wrdata step_tail.dat v(xinv.tail)",
         "* V3 is read on the inverting stage"]


@pytest.mark.parametrize("topology, kept", [
    ("proposed", LINES),
    ("nmc", LINES[3:]),
    ("rnmc", LINES[3:]),
])
def test_lines_that_probe_a_lacking_node_are_left_out(topology, kept):
    assert batch.without_absent(LINES, batch.RING, topology) == kept


def test_line_naming_a_figure_of_a_lacking_node_is_left_out():
    lines = ["let v3_open_v = v(xopen.v3)", "print v3_open_v v3_closed_v", "print ring_v1_mv"]
    assert batch.without_absent(lines, batch.RING, "nmcnr") == ["print ring_v1_mv"]


@pytest.mark.parametrize("topology", ["nmc", "nmcnr", "rnmc"])
def test_step_and_ring_decks_lose_only_the_v3_lines(topology):
    for bench in (batch.STEP, batch.RING):
        deck = deck_of(bench, topology).lower()
        assert ".v3" not in deck and "v3_closed_v" not in deck and "v3_open_v" not in deck
        assert "xinv.tail" in deck or bench is batch.RING
    assert "wrdata step_tran.dat" in deck_of(batch.STEP, topology)


# ----------------------------------------------------------------------------
# Figures per topology
# ----------------------------------------------------------------------------
# figures that probe V3, in the order of the benches
V3_FIGURES = ("ring.v3_closed_v", "ring.v3_open_v",
              *(f"margins.{name}_{level}_{unit}" for level in ("lo", "mid", "hi")
                for name, unit in (("m9", "mv"), ("m12", "mv"), ("v3", "v"))))


def every_figure():
    return {f"{bench.name}.{name}" for bench in batch.BENCHES.values()
            for name in (*bench.figures, *bench.post_figures)}


def test_proposed_has_every_figure():
    found = batch.known_figures("proposed")
    assert set(found) == every_figure() and set(found.values()) == {None}


@pytest.mark.parametrize("topology", ["nmc", "nmcnr", "rnmc"])
def test_other_topologies_lack_the_v3_figures(topology):
    found = batch.known_figures(topology)
    assert set(found) == every_figure()
    reasons = {name: reason for name, reason in found.items() if reason is not None}
    assert reasons == {name: f"{topology} has no node v3" for name in V3_FIGURES}


def test_benches_cover_every_deck_but_offset():
    decks = {path.stem for path in (ROOT / "benches").glob("*.sp")}
    assert set(batch.BENCHES) == decks - {"offset"}


@pytest.mark.parametrize("topology", ["", "amp3", "NMC", None])
def test_unknown_topology_fails(topology):
    with pytest.raises(batch.BatchError, match="no topology"):
        batch.known_figures(topology)


def test_need_of_a_figure_the_bench_does_not_print_fails():
    with pytest.raises(batch.BatchError, match="prints no v3_mean_v"):
        batch.Bench("ring", ("ring_v1_mv",), needs=(("v3_mean_v", "v3"),))


def test_need_of_a_node_no_topology_lists_fails():
    with pytest.raises(batch.BatchError, match="which no topology lists"):
        batch.Bench("ring", ("ring_v1_mv",), needs=(("ring_v1_mv", "v9"),))


# ----------------------------------------------------------------------------
# Runs without V3
# ----------------------------------------------------------------------------
def test_step_and_ring_run_on_nmc(tmp_path):
    cell, netlist = cell_of("nmc")
    jobs = [batch.Job(bench, netlist, cell, TT, (batch.Candidate("current"),), tmp_path / bench.name,
                      topology="nmc") for bench in (batch.STEP, batch.RING)]
    step, ring = (result.figures["current"] for result in batch.run_all(jobs, 2))
    assert sorted(step) == ["overshoot_pct", "overshoot_r100k_pct", "sr_v_per_us", "tail_min_v", "ts500_ns",
                            "ts500_r100k_ns", "ts50_fine_ns", "ts50_ns", "ts50_r100k_ns"]
    assert sorted(ring) == ["ring_v1_mv", "ring_v2_mv"]
    assert not (tmp_path / "step" / "current" / "step_v3.dat").exists()


def test_step_of_proposed_without_its_v3_file_fails(tmp_path, monkeypatch):
    # The deck's V3 line is dropped as for nmc, but the job still says proposed, so the post script must fail.
    monkeypatch.setattr(batch, "without_absent", lambda lines, bench, topology: [
        line for line in lines if "step_v3.dat" not in line])
    job = batch.Job(batch.STEP, ROOT / "netlists" / "amp3.spice", "amp3", TT, (batch.Candidate("current"),), tmp_path)
    with pytest.raises(batch.BatchError, match="step_v3.dat is missing"):
        batch.run(job)


# ----------------------------------------------------------------------------
# Conditions and topology reach every job
# ----------------------------------------------------------------------------
def fake_results(jobs, jobs_at_once=None, progress=None):
    results = []
    for job in jobs:
        absent = job.bench.absent(job.topology)
        names = [name for name in (*job.bench.figures, *job.bench.post_figures) if name not in absent]
        results.append(batch.Result(job, {candidate.name: dict.fromkeys(names, 1.0) for candidate in job.candidates},
                                    1, {}))
    return results


def test_simulate_passes_conditions_and_topology(tmp_path, monkeypatch):
    seen = []
    monkeypatch.setattr(batch, "run_all", lambda jobs, *rest: seen.extend(jobs) or fake_results(jobs))
    monkeypatch.setattr(evaluate, "compensation_capacitance", lambda netlist, corner: 2.0)
    spec = specification.load(CASES / "spec_nmc.toml").model_copy(update={"cl": 20e-12, "vcm": 0.5})
    cell, figures = evaluate.simulate(spec, tmp_path, 2, out=io.StringIO())
    assert cell == "nmc" and len(seen) == len(spec.corners) * len(batch.BENCHES)
    assert {job.conditions for job in seen} == {batch.Conditions(20e-12, 0.5, 10e-6)}
    assert {job.topology for job in seen} == {"nmc"}
    assert "step.v3_low_v" not in figures["tt"] and "step.ts50_ns" in figures["tt"]


def test_sampled_passes_the_conditions(tmp_path, monkeypatch):
    seen = []
    monkeypatch.setattr(evaluate.montecarlo, "sample_offsets",
                        lambda netlist, cell, count, folder, jobs, conditions, *more: seen.append(conditions)
                        or [1.0, 3.0])
    spec = specification.load(CASES / "spec_cl5p.toml")
    found = evaluate.sampled(spec, tmp_path / "amp3.spice", "amp3", tmp_path, 2, out=io.StringIO())
    assert seen == [batch.Conditions(5e-12, 0.6, 10e-6)] and found == {"offset": pytest.approx(2 ** 0.5)}


def test_crossings_pass_the_conditions(tmp_path, monkeypatch):
    seen = []
    monkeypatch.setattr(batch, "run_all", lambda jobs, *rest: seen.extend(jobs) or fake_results(jobs))
    given = batch.Conditions(cl=5e-12)
    crossings.run(ROOT / "netlists" / "amp3.spice", "amp3", tmp_path, 2, out=io.StringIO(), conditions=given)
    assert seen and {job.conditions for job in seen} == {given}


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
def made_up(spec):
    figures = {}
    for index, corner in enumerate(spec.corners):
        figures[corner.name] = {name: 10.0 + index for name, reason in batch.known_figures(spec.topology).items()
                                if reason is None}
        figures[corner.name]["comp.cc_total_pf"] = 2.0
    return figures


def test_report_lists_the_figures_that_do_not_apply(tmp_path):
    spec = specification.load(CASES / "spec_rnmc.toml")
    text = evaluate.report(spec, CASES / "spec_rnmc.toml", "rnmc", made_up(spec))
    lines = text.splitlines()
    start = lines.index("| figure | reason |")
    assert lines.index(next(line for line in lines if line.startswith("| figure | unit |"))) < start
    end = start + 2 + len(V3_FIGURES)
    assert lines[start + 2:end] == [f"| `{name}` | rnmc has no node v3 |" for name in V3_FIGURES]
    assert lines[end] == "" and lines.index("## 2. Worst corner") > start
    assert "`margins.m9_lo_mv` |" not in "\n".join(lines[:start])


def test_report_of_proposed_has_no_such_table():
    spec = specification.load(CASES / "spec_cl5p.toml")
    text = evaluate.report(spec, CASES / "spec_cl5p.toml", "amp3", made_up(spec))
    assert "| figure | reason |" not in text.splitlines()
    assert "CL 5 pF" in text and "the loop, psrr, step, noise, ring, ac and margins benches" in text


def test_row_of_a_figure_that_does_not_apply_names_the_reason():
    spec = specification.load(CASES / "spec_nmc.toml")
    rows = [*spec.targets, spec.targets[0].model_copy(update={"name": "m9_lo", "figure": "margins.m9_lo_mv",
                                                               "min": 50, "stretch": True})]
    text = evaluate.report(spec.model_copy(update={"targets": rows}), CASES / "spec_nmc.toml", "nmc", made_up(spec))
    assert "| m9_lo | `margins.m9_lo_mv` | nmc has no node v3 |" in text.splitlines()


def test_figure_that_does_not_apply_but_was_simulated_fails():
    spec = specification.load(CASES / "spec_nmc.toml")
    figures = made_up(spec)
    for values in figures.values():
        values["ring.v3_open_v"] = 0.6
    with pytest.raises(evaluate.EvaluateError, match="ring.v3_open_v was simulated, but nmc has no node v3"):
        evaluate.report(spec, CASES / "spec_nmc.toml", "nmc", figures)


# ----------------------------------------------------------------------------
# Readers of the step run outside the batch
# ----------------------------------------------------------------------------
def test_compensation_reads_v3_of_a_step_run(tmp_path):
    from segnest import compensation
    job = batch.Job(batch.STEP, ROOT / "netlists" / "amp3.spice", "amp3", TT, (batch.Candidate("step"),), tmp_path)
    batch.run(job)
    low, high = compensation.transient_v3(tmp_path / "step")
    assert 0.2 < low < high < 1.0


def test_compensation_without_v3_file_fails(tmp_path):
    from segnest import compensation, linear
    with pytest.raises(linear.LinearError, match="step_v3.dat is missing"):
        compensation.transient_v3(tmp_path)


def test_post_node_that_no_topology_lists_fails():
    with pytest.raises(batch.BatchError, match="its post script reads v9, which no topology lists"):
        batch.Bench("step", ("tail_min_v",), "benches/step_post.py", ("ts50_ns",), post_nodes=("v9",))


@pytest.mark.parametrize("topology, told", [("nmc", ["--absent", "v3"]), ("proposed", [])])
def test_post_script_is_told_of_a_missing_post_node(tmp_path, monkeypatch, topology, told):
    seen = []

    def ran(command, **options):
        seen.append(command[3:])
        return subprocess.CompletedProcess(command, 0, "ts50_ns = 1\n", "")

    monkeypatch.setattr(batch.subprocess, "run", ran)
    bench = batch.Bench("step", ("tail_min_v",), "benches/step_post.py", ("ts50_ns",), post_nodes=("v3",))
    assert batch.post_figures(bench, tmp_path, topology)[0] == {"ts50_ns": 1.0}
    assert seen == [told]
