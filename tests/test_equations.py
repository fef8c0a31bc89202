# ============================================================================
# test_equations.py   Equation models against ngspice and the paper
# ============================================================================
import math
import re
import tomllib
from pathlib import Path

import numpy
import pytest

from segnest import linear, provenance
from segnest.corners import parse as parse_corner
from segnest.progress import Progress
from segnest.sizing import equations
from segnest.spice import batch, runner

ROOT     = Path(__file__).resolve().parent.parent
CASES    = ROOT / "tests" / "cases"
RUN_LINE = "Run at commit 0123456789ab with ngspice-45, Python 3.12.3, numpy 2.1.0."
HEADER   = "topology,candidate,criterion,predicted,pz,largest_real_hz,kind"


@pytest.fixture(scope="module")
def operating(tmp_path_factory):
    """linear.operating_point at tt for each topology's netlist, run once per module."""
    found = {}

    def at(topology):
        if topology not in found:
            cell = equations.CELLS[topology]
            folder = tmp_path_factory.mktemp(f"op_{topology}")
            text = (ROOT / "netlists" / f"{cell}.spice").read_text()
            found[topology] = linear.operating_point(text, parse_corner("tt"), folder, cell)
        return found[topology]

    return at


def model_at(operating, topology, variant=None):
    return equations.Model(topology, equations.values_at(topology, operating(topology), variant), variant)


def table1():
    case = tomllib.loads((CASES / "equations_table1.toml").read_text())
    return case, equations.Model("proposed", case["values"], case["variant"])


# ----------------------------------------------------------------------------
# Interface
# ----------------------------------------------------------------------------
def test_names():
    assert equations.TOPOLOGIES == ("nmc", "nmcnr", "rnmc", "proposed")
    assert equations.CELLS == {"nmc": "nmc", "nmcnr": "nmcnr", "rnmc": "rnmc", "proposed": "amp3"}
    names = equations.parameters("proposed")
    assert isinstance(names, tuple)
    assert {"gm1", "gm8", "gm10", "g1", "c1", "cc", "cl", "rd", "cd", "cgd8"} <= set(names)
    assert all(name == name.lower() for name in names)
    assert "rc" in equations.parameters("nmcnr")
    assert not {"rd", "cd"} & set(equations.parameters("proposed", "undamped"))


def test_netlist_has_every_value_as_a_parameter(operating):
    model = model_at(operating, "nmcnr")
    text = model.netlist("closed")
    assert text.startswith("*")
    assert "vin      inp  0    dc 0 ac 1" in text
    params = dict(re.findall(r"(?m)^\.param (\w+)=(\S+)$", text))
    assert set(params) == set(equations.parameters("nmcnr"))
    assert not re.search(r"(?im)^\s*\.(control|end)\b", text)
    assert " inn " not in text and "inn\n" not in text


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------
def proposed_values():
    _, model = table1()
    return dict(model.values)


@pytest.mark.parametrize("change, message", [
    (lambda values: values.pop("gm8"), "missing parameter gm8"),
    (lambda values: values.update(gm99=1e-4), "unknown parameter gm99"),
    (lambda values: values.update(cc=float("nan")), "not finite"),
    (lambda values: values.update(cl=float("inf")), "not finite"),
    (lambda values: values.update(gm1="160u"), "not a number"),
    (lambda values: values.update(gm10=0.0), "must be positive"),
    (lambda values: values.update(g1=-1e-6), "at least zero"),
    (lambda values: values.update(gds8=1e-3), "larger than the node's conductance"),
])
def test_bad_values_fail(change, message):
    values = proposed_values()
    change(values)
    with pytest.raises(equations.EquationError, match=message):
        equations.Model("proposed", values, "undamped")


def test_unknown_topology_and_variant_fail():
    with pytest.raises(equations.EquationError, match="no topology"):
        equations.Model("folded", {})
    with pytest.raises(equations.EquationError, match="no topology"):
        equations.parameters("nokit")
    with pytest.raises(equations.EquationError, match="no variant"):
        equations.parameters("nmc", "undamped")


def test_unknown_loop_fails():
    _, model = table1()
    with pytest.raises(equations.EquationError):
        model.netlist("half")


def test_operating_point_of_another_cell_fails(operating):
    with pytest.raises(equations.EquationError, match="xm1 has its gate on INN"):
        equations.values_at("proposed", operating("nmc"))
    with pytest.raises(equations.EquationError, match="xm7 has its drain on v2a"):
        equations.values_at("nmc", operating("rnmc"))
    with pytest.raises(equations.EquationError, match="not an operating point"):
        equations.values_at("proposed", {"devices": {}})


# ----------------------------------------------------------------------------
# Held to ngspice
# ----------------------------------------------------------------------------
def ngspice_ac(model, loop, folder, extra=()):
    deck = model.netlist(loop) + "\n".join([*extra, ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=15",
                                            "ac dec 20 1 10g", "wrdata ac.dat v(out)", ".endc", ".end", ""])
    runner.run(deck, folder, "ac")
    rows = [line.split() for line in (Path(folder) / "ac.dat").read_text().splitlines()[1:] if line.strip()]
    data = numpy.array([[float(field) for field in row] for row in rows])
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def deviation(derived, simulated):
    ratio = derived / simulated
    return numpy.abs(20 * numpy.log10(numpy.abs(ratio))), numpy.abs(numpy.degrees(numpy.angle(ratio)))


# Both sides are the same linear circuit, so anything above rounding is a
# derivation error. The bound to 10 GHz is held 100 times tighter than to the UGF.
@pytest.mark.parametrize("topology", ["nmcnr", "proposed"])
def test_open_loop_against_ngspice_ac(operating, topology, tmp_path):
    model = model_at(operating, topology)
    frequencies, simulated = ngspice_ac(model, "open", tmp_path)
    numerator, denominator = model.open_loop()
    s = 2j * math.pi * frequencies
    decibels, degrees = deviation(numpy.polyval(numerator, s) / numpy.polyval(denominator, s), simulated)
    below = frequencies <= model.figures()["ugf_mhz"] * 1e6
    assert frequencies[0] == pytest.approx(1.0) and frequencies[-1] == pytest.approx(10e9)
    assert below.sum() > 100
    assert decibels[below].max() < 1.0 and degrees[below].max() < 5.0
    assert decibels.max() < 0.01 and degrees.max() < 0.05


def test_closed_loop_against_ngspice_ac(operating, tmp_path):
    model = model_at(operating, "proposed")
    frequencies, simulated = ngspice_ac(model, "closed", tmp_path)
    numerator, characteristic = model.closed_loop()
    assert numpy.allclose(characteristic, model.characteristic(), rtol=1e-12, atol=0)
    s = 2j * math.pi * frequencies
    decibels, degrees = deviation(numpy.polyval(numerator, s) / numpy.polyval(characteristic, s), simulated)
    assert decibels.max() < 0.01 and degrees.max() < 0.05


def test_alterparam_on_the_netlist_matches_the_model(operating, tmp_path):
    model = model_at(operating, "nmcnr")
    changed = equations.Model("nmcnr", {**model.values, "cc2": 2 * model.values["cc2"]})
    frequencies, simulated = ngspice_ac(model, "open", tmp_path, extra=[
        ".control", f"alterparam cc2={2 * model.values['cc2']:.9e}", "reset", ".endc"])
    numerator, denominator = changed.open_loop()
    s = 2j * math.pi * frequencies
    decibels, _ = deviation(numpy.polyval(numerator, s) / numpy.polyval(denominator, s), simulated)
    assert decibels.max() < 0.01


def pz_poles(model, folder):
    deck = model.netlist("closed") + "\n".join([".control", "pz inp 0 out 0 vol pol", "print all", ".endc", ".end", ""])
    text = runner.run(deck, folder, "pz")
    poles = [complex(float(re_), float(im)) / (2 * math.pi) for re_, im in linear.re_pairs(text, "pole")]
    if not poles:
        raise AssertionError(f"{folder}: .pz gave no poles")
    return poles


def bias_poles(model):
    """Poles of the bias nodes, which ngspice finds and the transfer to OUT cancels."""
    found = []
    for node in equations.solve(model.topology).bias:
        suffix = equations.circuit(model.topology).lumps[node]
        conductance = model.values[f"g{suffix}"] + model.values["gmmb3"]
        found.append(complex(-conductance / model.values[f"c{suffix}"] / (2 * math.pi), 0))
    return found


@pytest.mark.parametrize("topology", equations.TOPOLOGIES)
def test_characteristic_against_ngspice_pz(operating, topology, tmp_path):
    model = model_at(operating, topology)
    roots = [complex(root) / (2 * math.pi) for root in equations.scaled_roots(model.characteristic())]
    expected = roots + bias_poles(model)
    found = pz_poles(model, tmp_path)
    assert len(found) == len(expected)
    for pole in expected:
        assert min(abs(pole - other) for other in found) < 0.01 * abs(pole), f"{pole / 1e6:.4g} MHz"
    assert all(root.real < 0 for root in roots)


def test_characteristic_against_denominator_plus_numerator(operating):
    """The closed-loop determinant D - N_inn against D + N_inp, which differ by the common-mode path."""
    model = model_at(operating, "proposed")
    numerator, denominator = model.open_loop()
    first = sorted((complex(r) / (2 * math.pi) for r in equations.scaled_roots(model.characteristic())), key=abs)
    second = sorted((complex(r) / (2 * math.pi) for r in equations.scaled_roots(numpy.polyadd(denominator, numerator))), key=abs)
    assert len(first) == len(second)
    limit = 2 * model.figures()["ugf_mhz"] * 1e6
    # Two with the resized compensation (the dominant pole and a real pole near 21 MHz), three before it.
    low = [pole for pole in first if abs(pole) < limit]
    assert len(low) >= 2
    for pole in low:
        assert min(abs(pole - other) for other in second) < 0.02 * abs(pole)


# ----------------------------------------------------------------------------
# Paper checks
# ----------------------------------------------------------------------------
def test_table1_formula_against_the_paper():
    case, _ = table1()
    values = case["values"]
    formula = values["gm1"] * values["gm8"] / (2 * math.pi * values["gm10"] * values["cl"]) / 1e6
    assert formula == pytest.approx(case["formula_mhz"], rel=1e-4)
    assert abs(formula / case["paper_mhz"] - 1) < 0.10


def test_model_ugf_under_cancellation_is_the_formula():
    case, model = table1()
    values = case["values"]
    assert (values["cc"] / values["g3"]) == pytest.approx(values["cl"] / values["go"], rel=1e-4)
    figures = model.figures()
    assert figures["ugf_mhz"] == pytest.approx(case["formula_mhz"], rel=0.01)
    assert abs(figures["ugf_mhz"] / case["paper_mhz"] - 1) < 0.10
    assert figures["a0_db"] == pytest.approx(90.7, abs=0.1)


def test_opposite_polarity_of_m10_misses_psrr(operating):
    drawn = model_at(operating, "proposed").figures()
    flipped = model_at(operating, "proposed", "m10_nmos").figures()
    assert drawn["psrr_10k_db"] > 50
    assert flipped["psrr_10k_db"] < 50
    for name in ("a0_db", "ugf_mhz", "pm_deg"):
        assert flipped[name] == pytest.approx(drawn[name], rel=1e-9)


def test_damping_branch_damps_the_inner_pair(operating):
    undamped = model_at(operating, "proposed", "undamped").figures()
    drawn = model_at(operating, "proposed").figures()
    assert undamped["damping"] is not None and undamped["damping"] < 0.5
    assert drawn["damping"] is not None and drawn["damping"] >= 0.5


def test_psrr_against_the_psrr_bench(operating, tmp_path):
    """The model's PSRR against the psrr bench on the same netlist at tt."""
    figures = model_at(operating, "proposed").figures()
    bench = batch.run(batch.Job(batch.PSRR, ROOT / "netlists" / "amp3.spice", "amp3", parse_corner("tt"),
                                (batch.Candidate("current"),), tmp_path)).figures["current"]
    assert figures["psrr_10k_db"] == pytest.approx(bench["psrr_10k_db"], abs=1.0)
    assert figures["psrr_1meg_db"] == pytest.approx(bench["psrr_1meg_db"], abs=1.0)


def test_equation_6_differences():
    rows = {row.term: row for row in equations.equation_6()}
    cc, c1, c2, gm6 = (equations.sympy.Symbol(name, positive=True) for name in ("CC", "C1", "C2", "gm6"))
    assert rows["DC gain A_DC"].difference == 0
    assert rows["output pole, s"].difference == 0
    assert rows["inner pair, s^2"].difference == 0
    assert rows["zero, s"].derived.has(cc) and not rows["zero, s"].derived.has(c1)
    assert not rows["inner pair, s"].derived.has(gm6) or rows["inner pair, s"].difference != 0
    assert equations.sympy.simplify(rows["inner pair, s"].difference + c2 / gm6
                                    - rows["inner pair, s"].derived) == 0
    assert equations.counts("proposed") == (1, 4, True)


def test_equation_1_differences():
    rows = equations.equation_1()
    differing = [row.term for row in rows if row.difference != 0]
    assert differing == ["pair, s^2"]


# ----------------------------------------------------------------------------
# Least margin over several crossings
# ----------------------------------------------------------------------------
def crossing_loop(late):
    """|T| crosses 0 dB near 1 MHz and twice around a bump at 10 MHz; the phase dips at one end only."""
    def loop(frequencies):
        decade = numpy.log10(numpy.asarray(frequencies, dtype=float))
        magnitude = 120 - 20 * decade + 30 * numpy.exp(-((decade - 7) / 0.15) ** 2)
        step = 1 / (1 + numpy.exp(-(decade - 7.0) / 0.01)) if late else 1 / (1 + numpy.exp((decade - 6.5) / 0.02))
        phase = -90 - 40 * step
        return 10 ** (magnitude / 20) * numpy.exp(1j * numpy.radians(phase))
    return loop


@pytest.mark.parametrize("late", [False, True])
def test_figures_take_the_least_margin(late, monkeypatch):
    _, model = table1()
    monkeypatch.setattr(model, "loop_gain", crossing_loop(late))
    figures = model.figures()
    assert figures["pm_deg"] == pytest.approx(50, abs=0.5)
    assert figures["ugf_mhz"] > 10
    assert any("crosses 0 dB 3 times" in note for note in figures["notes"])


@pytest.mark.parametrize("order", [1, -1])
def test_figures_take_the_least_damped_pair(order, monkeypatch):
    _, model = table1()
    pairs = [complex(-0.8e8, 0.6e8), complex(-0.3e8, 0.954e8), complex(-1e6, 0)][::order]
    monkeypatch.setattr(model, "poles", lambda: pairs + [pole.conjugate() for pole in pairs if pole.imag])
    assert model.figures()["damping"] == pytest.approx(0.3, abs=1e-3)


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
def write_misses(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def test_misses_file_missing_fails(tmp_path):
    with pytest.raises(equations.EquationError, match="no such file"):
        equations.read_misses(tmp_path / "routh_misses.csv")


@pytest.mark.parametrize("lines, message", [
    (["topology,candidate,criterion,predicted,pz"], "header"),
    (["topology,candidate,criterion,predicted,pz,largest_real_hz", "proposed,c1,full,stable,unstable,1e6"], "header"),
    ([HEADER, "proposed,c1,full,stable,unstable,1e6"], "fields"),
    ([HEADER, "proposed,c1,full,stable,unstable,fast,disagreement"], "not a number"),
    ([HEADER, "nokit,c1,full,stable,unstable,1e6,disagreement"], "no topology"),
    ([HEADER, "proposed,c1,full,stable,unstable,1e6,"], "fields"),
    ([HEADER, "proposed,c1,full,stable,unstable,1e6,mismatch"], "kind 'mismatch'"),
    ([HEADER, "proposed,c1,full,stable,undecided,1e6,disagreement"], "expected 'pz_undecided'"),
    ([HEADER, "proposed,c1,full,undecided,stable,1e6,pz_undecided"], "expected 'criterion_undecided'"),
    ([HEADER, "proposed,c1,full,stable,unstable,1e6,pz_undecided"], "expected 'disagreement'"),
    ([HEADER, "proposed,c1,full,stable,stable,1e6,disagreement"], "no miss"),
    ([HEADER, "proposed,c1,full,fine,stable,1e6,disagreement"], "state other than"),
    (["# only a comment"], "no header"),
])
def test_garbled_misses_fail(tmp_path, lines, message):
    with pytest.raises(equations.EquationError, match=message):
        equations.read_misses(write_misses(tmp_path / "misses.csv", lines))


def test_misses_of_each_kind_are_read():
    misses = equations.read_misses(CASES / "h4_misses_kinds.csv")
    assert [miss["kind"] for miss in misses] == ["disagreement"] * 3 + ["pz_undecided"] * 2 + ["criterion_undecided"]


def fake_figures(offset_db=0.0):
    figures = {"a0_db": 86.0, "ugf_mhz": 14.0, "pm_deg": 75.0, "gm_db": 21.0 + offset_db, "psrr_10k_db": 63.0,
               "psrr_1meg_db": 27.0, "poles_hz": [complex(-600, 0), complex(-2e8, 6e7), complex(-2e8, -6e7)],
               "zeros_hz": [complex(-6e5, 0)], "damping": 0.96}
    return {topology: dict(figures) for topology in equations.TOPOLOGIES}


@pytest.mark.parametrize("offset_db, marked", [(0.80, False), (0.86, True), (-0.86, True)])
def test_report_marks_a_figure_past_the_factor(tmp_path, offset_db, marked):
    misses = write_misses(tmp_path / "misses.csv", [
        "# written for this test", HEADER, "proposed,c017,reduced,stable,unstable,1.2e6,disagreement"])
    text = equations.report(fake_figures(offset_db), fake_figures(), misses, run_line=RUN_LINE)
    assert text.splitlines()[0].startswith("<!-- Generated by python -m segnest.sizing.equations")
    assert "| proposed | c017 | reduced | disagreement | stable | unstable | 1.2e+06 |" in text
    assert ("| proposed | `gm_db` |" in text)
    rows = [line for line in text.splitlines() if line.startswith("| nmc | `gm_db`")]
    assert rows and rows[0].endswith("| yes |" if marked else "| no |")


def test_report_names_its_run_once():
    text = equations.report(fake_figures(), fake_figures(), CASES / "h4_misses_kinds.csv", run_line=RUN_LINE)
    lines = text.splitlines()
    assert lines[4] == RUN_LINE
    assert [line for line in lines if line.startswith(provenance.PREFIX)] == [RUN_LINE]
    assert provenance.without_run(text) == "\n".join(lines[:4] + lines[5:]) + "\n"


def test_report_counts_the_misses_by_kind():
    text = equations.report(fake_figures(), fake_figures(), CASES / "h4_misses_kinds.csv", run_line=RUN_LINE)
    assert ("listed 6 misses against closed-loop `.pz`, read from `h4_misses_kinds.csv`. A miss is one criterion "
            "on one candidate. In 3 the criterion and `.pz` gave opposite verdicts (disagreement), in 2 `.pz` was "
            "undecided (pz_undecided), and in 1 the criterion was undecided (criterion_undecided).") in text
    rows = {tuple(cell.strip() for cell in line.split("|")[1:3]): [cell.strip() for cell in line.split("|")[3:-1]]
            for line in text.splitlines() if line.startswith(("| nmc | ", "| proposed | "))}
    assert rows["nmc", "disagreement"] == ["1", "2"]
    assert rows["nmc", "pz_undecided"] == ["1", "1"]
    assert rows["nmc", "criterion_undecided"] == ["0", "0"]
    assert rows["proposed", "criterion_undecided"] == ["1", "0"]
    assert rows["proposed", "disagreement"] == ["0", "0"]


def test_report_steps_through_the_comparison_with_the_paper(capsys):
    progress = Progress("equations", len(equations.PAPER))
    equations.report(fake_figures(), fake_figures(), CASES / "h4_misses_kinds.csv", run_line=RUN_LINE,
                     progress=progress)
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "equations: terms of Equation (6) finished, 1 of 5"
    assert lines[-1] == "equations: poles and zeros of the proposed scheme with its branch finished, 5 of 5"
    assert len(lines) == 5


def test_command_line_names_its_run_and_counts_every_step(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(provenance, "line", lambda: RUN_LINE)
    output = tmp_path / "equations.md"
    status = equations.main(["--output", str(output), "--folder", str(tmp_path / "run"),
                             "--misses", str(CASES / "h4_misses_kinds.csv")])
    assert status == 0
    assert output.read_text().splitlines()[4] == RUN_LINE
    lines = [line for line in capsys.readouterr().out.splitlines() if line.startswith("equations: ")]
    total = len(equations.TOPOLOGIES) * 3 + len(equations.PAPER)
    assert [line.rsplit(", ", 1)[1] for line in lines[:-1]] == [f"{done} of {total}" for done in range(1, total + 1)]
    assert "equations: loop bench of amp3 finished" in "\n".join(lines)
    assert lines[-1] == f"equations: wrote {output}"


def test_command_line_without_a_run_line_fails(tmp_path, monkeypatch, capsys):
    def unknown():
        raise provenance.ProvenanceError("ngspice -v printed no version")

    monkeypatch.setattr(provenance, "line", unknown)
    output = tmp_path / "equations.md"
    assert equations.main(["--output", str(output), "--folder", str(tmp_path / "run"),
                           "--misses", str(CASES / "h4_misses_kinds.csv")]) == 1
    assert not output.exists()
    assert "equations: ngspice -v printed no version" in capsys.readouterr().err
