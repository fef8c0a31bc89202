# ============================================================================
# test_spec.py   Specification reader and its errors
# ============================================================================
import math
import shutil
import tomllib
from pathlib import Path

import pytest

from segnest import block, corners, spec
from segnest.spice import batch

ROOT   = Path(__file__).resolve().parent.parent
SPEC   = ROOT / "specs" / "amp3.toml"
LIMITS = ROOT / "signoff" / "amp3.limits.toml"
CASES  = ROOT / "tests" / "cases"


def variant(tmp_path, *changes, sizes=True):
    """specs/amp3.toml under tmp_path with each (old, new) line change, and its sizes file beside it."""
    text = SPEC.read_text()
    for old, new in changes:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = tmp_path / "specs" / "amp3.toml"
    path.parent.mkdir()
    path.write_text(text)
    if sizes:
        (tmp_path / "sizes").mkdir()
        shutil.copy(ROOT / "sizes" / "amp3.toml", tmp_path / "sizes" / "amp3.toml")
    return path


def failure(path):
    with pytest.raises(spec.SpecError) as caught:
        spec.load(path)
    return str(caught.value).splitlines()


def has(lines, path, key, words):
    prefix = f"{Path(path).as_posix()}: {key}: "
    return any(line.startswith(prefix) and words in line for line in lines)


def row(loaded, name):
    return next(target for target in loaded.targets if target.name == name)


# ----------------------------------------------------------------------------
# amp3
# ----------------------------------------------------------------------------
def test_amp3_loads():
    loaded = spec.load(SPEC)
    assert loaded.name == "amp3"
    assert loaded.kit == "ihp-sg13g2"
    assert loaded.topology == "proposed"
    assert loaded.sizes.resolve() == (ROOT / "sizes" / "amp3.toml").resolve()
    assert (loaded.vdd, loaded.cl, loaded.vcm, loaded.ibias) == (block.VDD_V, block.CL_F, block.VCM_V,
                                                                 block.IBIAS_A)


def test_amp3_rows_equal_limits_file():
    table = tomllib.loads(LIMITS.read_text())
    expected = []
    for entry in table["spec"]:
        sense = "min" if "min" in entry else "max"
        expected.append((entry["name"], entry["figure"], sense, float(entry[sense]),
                         entry.get("stretch", False), entry.get("samples"), entry.get("statistic")))
    loaded = [(target.name, target.figure, target.sense, target.limit, target.stretch, target.samples,
               target.statistic) for target in spec.load(SPEC).targets]
    assert loaded == expected


def test_amp3_corners_equal_limits_file():
    known = corners.from_limits(LIMITS)
    loaded = spec.load(SPEC).corners
    assert sorted(corner.name for corner in loaded) == sorted(known)
    for corner in loaded:
        assert corner == known[corner.name]


def test_bench_is_part_before_dot():
    loaded = spec.load(SPEC)
    assert row(loaded, "psrr_10k").bench == "psrr"
    assert row(loaded, "area").bench == "amp3"


def test_optional_keys_take_defaults():
    loaded = spec.load(CASES / "spec_minimal.toml")
    assert loaded.name == "spec_minimal"
    assert loaded.kit == "ihp-sg13g2"
    assert loaded.cl == block.CL_F
    assert [target.stretch for target in loaded.targets] == [False] * 6


# ----------------------------------------------------------------------------
# Limit units
# ----------------------------------------------------------------------------
def test_strings_load_as_plain_numbers():
    plain = [(target.name, target.sense, target.limit) for target in spec.load(SPEC).targets]
    strings = spec.load(CASES / "spec_strings.toml")
    assert [(target.name, target.sense, target.limit) for target in strings.targets] == plain
    assert (strings.vdd, strings.cl, strings.vcm, strings.ibias) == (1.2, 10e-12, 0.6, 10e-6)


@pytest.mark.parametrize("written", ["5", '"5MEG"', '"5MEGHz"', '"5meg"', "5.0", '"5000k"'])
def test_ugf_limit_written_several_ways(tmp_path, written):
    path = variant(tmp_path, ("min    = 5\n", f"min    = {written}\n"))
    assert row(spec.load(path), "ugf").limit == 5.0


@pytest.mark.parametrize("name, old, new, limit", [
    ("idd",      "max    = 250\n", 'max    = "250u"\n',    250.0),
    ("cc_total", "max     = 3\n",  'max     = "3000fF"\n', 3.0),
    ("offset",   "max       = 2\n", 'max       = "2m"\n',  2.0),
    ("slew",     "min     = 5\n",  'min     = "5MEG"\n',   5.0),
    ("pm",       "min    = 60\n",  'min    = "60"\n',      60.0),
])
def test_scaled_limits(tmp_path, name, old, new, limit):
    path = variant(tmp_path, (old, new))
    assert row(spec.load(path), name).limit == limit


# ----------------------------------------------------------------------------
# Pass and margin
# ----------------------------------------------------------------------------
def test_min_limit_passes_at_and_above():
    ugf = row(spec.load(SPEC), "ugf")
    assert not ugf.passes(4.999)
    assert ugf.passes(5.0)
    assert ugf.passes(5.001)
    assert ugf.margin(6.0) == pytest.approx(1.0)
    assert ugf.margin(4.0) == pytest.approx(-1.0)


def test_max_limit_passes_at_and_below():
    idd = row(spec.load(SPEC), "idd")
    assert not idd.passes(250.001)
    assert idd.passes(250.0)
    assert idd.passes(249.999)
    assert idd.margin(200.0) == pytest.approx(50.0)
    assert idd.margin(300.0) == pytest.approx(-50.0)


def test_target_built_with_explicit_none():
    target = spec.Target(name="ugf", figure="loop.ugf_mhz", min=5, max=None, samples=None, statistic=None)
    assert (target.sense, target.limit) == ("min", 5.0)


def test_nan_never_passes():
    loaded = spec.load(SPEC)
    assert not row(loaded, "ugf").passes(math.nan)
    assert not row(loaded, "idd").passes(math.nan)


# ----------------------------------------------------------------------------
# Errors in a one-line variant of amp3
# ----------------------------------------------------------------------------
ERRORS = {
    "unknown top-level key": (("vcm      = 0.6\n", "vcm      = 0.6\ngain     = 3\n"), "gain", "unknown key"),
    "unknown target key":    (('figure = "loop.ugf_mhz"\n', 'figure = "loop.ugf_mhz"\nunit   = "MHz"\n'),
                              "target[1].unit", "unknown key"),
    "duplicated row":        (('name    = "a0_stretch"', 'name    = "a0"'), "target[6].name", "given twice"),
    "unit does not parse":   (("min    = 5\n", 'min    = "5MHzz"\n'), "target[1].min", "does not parse"),
    "unit of wrong kind":    (("min    = 5\n", 'min    = "3pF"\n'), "target[1].min", "does not fit"),
    "volts on a current":    (("max    = 250\n", 'max    = "250uV"\n'), "target[5].max", "does not fit"),
    "unit on a slew rate":   (("min     = 5\n", 'min     = "5MEGV"\n'), "target[8].min", "does not fit"),
    "capital M":             (("min    = 5\n", 'min    = "5MHz"\n'), "target[1].min", "milli"),
    "millihertz":            (("min    = 5\n", 'min    = "5mhz"\n'), "target[1].min", "write MEG"),
    "bare milli on ugf":     (("min    = 5\n", 'min    = "5m"\n'), "target[1].min", "write MEG"),
    "capital F":             (("max     = 3\n", 'max     = "3F"\n'), "target[7].max", "femto"),
    "cl capital F":          (('cl       = "10p"', 'cl       = "10F"'), "cl", "femto"),
    "bare string scaled":    (("min    = 5\n", 'min    = "5"\n'), "target[1].min", "without a scale"),
    "area as a string":      (("max     = 20000\n", 'max     = "20000"\n'), "target[11].max", "plain number"),
    "limit true":            (("min    = 5\n", "min    = true\n"), "target[1].min", "not a number"),
    "limit infinite":        (("min    = 5\n", "min    = inf\n"), "target[1].min", "not finite"),
    "unknown figure unit":   (('"loop.ugf_mhz"', '"loop.ugf_khz"'), "target[1].figure", "known unit"),
    "figure without bench":  (('"loop.ugf_mhz"', '"ugf_mhz"'), "target[1].figure", "bench.figure_unit"),
    "both min and max":      (("max    = 250\n", "max    = 250\nmin    = 10\n"), "target[5]", "both"),
    "neither min nor max":   (("min    = 60\n", ""), "target[2]", "neither"),
    "corner xx_cold":        (('"tt_hot"', '"xx_cold"'), "corners[2]", "not one the kit has"),
    "corner tt_warm":        (('"tt_hot"', '"tt_warm"'), "corners[2]", "not one the kit has"),
    "corner not a string":   (('"tt_hot"', "27"), "corners[2]", "not a corner name"),
    "duplicated corner":     (('"tt_hot"', '"tt"'), "corners[2]", "given twice"),
    "no corners":            (('corners  = ["tt", "tt_cold", "tt_hot", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]',
                               "corners  = []"), "corners", "no corners"),
    "topology foo":          (('topology = "proposed"', 'topology = "foo"'), "topology", "not one of"),
    "kit nokit":             (('kit      = "ihp-sg13g2"', 'kit      = "nokit"'), "kit", "not supported"),
    "name not plain":        (('name     = "amp3"', 'name     = "amp 3"'), "name", "plain name"),
    "sizes not a path":      (('sizes    = "../sizes/amp3.toml"', "sizes    = 3"), "sizes", "not a path"),
    "vdd zero":              (("vdd      = 1.2", "vdd      = 0"), "vdd", "not positive"),
    "cl zero":               (('cl       = "10p"', 'cl       = "0p"'), "cl", "not positive"),
    "cl in volts":           (('cl       = "10p"', 'cl       = "10pV"'), "cl", "does not fit"),
    "ibias negative":        (('ibias    = "10u"', 'ibias    = "-1n"'), "ibias", "not positive"),
    "vcm above vdd":         (("vcm      = 0.6", "vcm      = 1.2001"), "vcm", "outside"),
    "vcm below ground":      (("vcm      = 0.6", "vcm      = -0.001"), "vcm", "outside"),
    "vdd missing":           (("vdd      = 1.2\n", ""), "vdd", "missing"),
    "one sample":            (("samples   = 30", "samples   = 1"), "target[9].samples", "at least 2"),
    "samples not integer":   (("samples   = 30", "samples   = 30.0"), "target[9].samples", "integer"),
    "statistic mean":        (('statistic = "sigma"', 'statistic = "mean"'), "target[9].statistic", "not one of"),
    "samples off the bench": (("max     = 3\n", "max     = 3\nsamples = 30\n"), "target[7].samples",
                              "only the offset bench"),
}


@pytest.mark.parametrize("change, key, words", ERRORS.values(), ids=ERRORS.keys())
def test_variant_error(tmp_path, change, key, words):
    path = variant(tmp_path, change)
    assert has(failure(path), path, key, words), failure(path)


@pytest.mark.parametrize("earlier, later", [("tt", "tt_typ"), ("tt_typ", "tt")])
def test_same_corner_under_two_names(tmp_path, earlier, later):
    path = variant(tmp_path, ('["tt", "tt_cold", "tt_hot"', f'["{earlier}", "tt_cold", "{later}"'))
    assert has(failure(path), path, "corners[2]", f"same corner as '{earlier}' in corners[0]")


@pytest.mark.parametrize("change", [("vcm      = 0.6", "vcm      = 1.2"), ("vcm      = 0.6", "vcm      = 0"),
                                    ("samples   = 30", "samples   = 2")])
def test_variant_at_limit_loads(tmp_path, change):
    spec.load(variant(tmp_path, change))


def test_missing_sizes_file(tmp_path):
    path = variant(tmp_path, sizes=False)
    assert has(failure(path), path, "sizes", "no such file")


def test_kit_folder_missing(tmp_path, monkeypatch):
    path = variant(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert has(failure(path), path, "kit", "not installed")


def test_pdk_root_unset_falls_back_like_the_runner(tmp_path, monkeypatch):
    path = variant(tmp_path)
    monkeypatch.delenv("PDK_ROOT", raising=False)
    if Path("/opt/pdk/ihp-sg13g2").is_dir():
        assert spec.load(path).kit == "ihp-sg13g2"
    else:
        assert has(failure(path), path, "kit", "not installed in /opt/pdk")


def test_errors_are_collected(tmp_path):
    path = variant(tmp_path, ('topology = "proposed"', 'topology = "foo"'), ('"tt_hot"', '"tt"'),
                   ("min    = 5\n", 'min    = "3pF"\n'))
    lines = failure(path)
    assert len(lines) == 3, lines
    assert has(lines, path, "topology", "not one of")
    assert has(lines, path, "corners[2]", "given twice")
    assert has(lines, path, "target[1].min", "does not fit")


# ----------------------------------------------------------------------------
# Errors of whole files
# ----------------------------------------------------------------------------
def test_missing_file(tmp_path):
    path = tmp_path / "none.toml"
    assert failure(path) == [f"{path.as_posix()}: no such file"]


def test_garbled_file():
    path = CASES / "spec_garbled.toml"
    [line] = failure(path)
    assert line.startswith(f"{path.as_posix()}: not valid TOML")
    assert "line 11" in line


def test_amp3_without_idd_row_loads():
    loaded = spec.load(CASES / "spec_missing_idd.toml")
    assert "idd" not in [target.name for target in loaded.targets]
    assert len(loaded.targets) == 11


def test_binding_name_may_be_a_stretch_row(tmp_path):
    path = variant(tmp_path, ("max    = 250\n", "max    = 250\nstretch = true\n"))
    assert row(spec.load(path), "idd").stretch


def test_no_rows(tmp_path):
    path = tmp_path / "empty.toml"
    path.write_text("")
    lines = failure(path)
    for key in ("topology", "sizes", "vdd", "vcm", "ibias", "corners", "target"):
        assert has(lines, path, key, "missing"), key


def test_one_row_loads():
    loaded = spec.load(CASES / "spec_one_row.toml")
    assert [(target.name, target.figure, target.limit) for target in loaded.targets] == [("ugf", "loop.ugf_mhz", 5.0)]


def test_no_rows_in_an_empty_list(tmp_path):
    path = variant(tmp_path)
    text = path.read_text()
    path.write_text(text[:text.index("[[target]]")] + "target = []\n")
    assert has(failure(path), path, "target", "no rows")


@pytest.mark.parametrize("case, key, words", [
    ("spec_bad_no_ibias.toml",   "ibias", "missing"),
    ("spec_bad_ibias_text.toml", "ibias", "not a SPICE number"),
    ("spec_bad_cl_farad.toml",   "cl",    "10 F is outside the accepted 100 fF to 1 nF"),
])
def test_missing_or_garbled_value(case, key, words):
    path = CASES / case
    lines = failure(path)
    assert len(lines) == 1 and has(lines, path, key, words), lines


# ----------------------------------------------------------------------------
# Figures the benches print
# ----------------------------------------------------------------------------
def one_row(tmp_path, figure, topology="proposed", cell="amp3", extra=""):
    """A specification with the one row 'probe' on the figure, beside a copy of sizes/<cell>.toml."""
    (tmp_path / "sizes").mkdir(exist_ok=True)
    shutil.copy(ROOT / "sizes" / f"{cell}.toml", tmp_path / "sizes" / f"{cell}.toml")
    path = tmp_path / "probe.toml"
    path.write_text(f'topology = "{topology}"\nsizes    = "sizes/{cell}.toml"\nvdd      = 1.2\nvcm      = 0.6\n'
                    f'ibias    = "10u"\ncorners  = ["tt"]\n\n[[target]]\nname   = "probe"\nfigure = "{figure}"\n'
                    f'max    = 1\n{extra}')
    return path


def stand_in(topology):
    return {"loop.a0_db": None, "loop.pm_deg": None, "step.v3_low_v": f"{topology} has no node v3"}


@pytest.mark.parametrize("case, index, name, figure", [
    ("spec_bad_phase.toml", 1, "pm", "loop.phase_deg"),
    ("spec_bad_bench.toml", 0, "gm", "lop.gm_db"),
])
def test_mistyped_figure_names_file_row_and_figures(case, index, name, figure):
    path = CASES / case
    [line] = failure(path)
    assert has([line], path, f"target[{index}].figure", f"row {name!r} asks for {figure!r}")
    listed = line.split("The figures are ")[1].split(", ")
    expected = [known for known, why in spec.figures("proposed", "amp3").items() if why is None]
    assert sorted(listed) == sorted(expected)
    assert {"loop.pm_deg", "loop.gm_db", "comp.cc_total_pf", "offset.vos_mv", "amp3.area_um2"} <= set(listed)


def test_mistyped_figure_fails_evaluate_before_any_run(tmp_path, capsys):
    from segnest.__main__ import main
    path = CASES / "spec_bad_phase.toml"
    assert main(["evaluate", str(path), "--folder", str(tmp_path / "run"), "-o", str(tmp_path / "r.md")]) == 1
    assert "loop.phase_deg" in capsys.readouterr().err
    assert not (tmp_path / "run").exists() and not (tmp_path / "r.md").exists()


def test_figure_that_does_not_apply_gives_the_reason(tmp_path, monkeypatch):
    monkeypatch.setattr(batch, "known_figures", stand_in)
    path = one_row(tmp_path, "step.v3_low_v", topology="nmc", cell="nmc")
    [line] = failure(path)
    assert has([line], path, "target[0].figure", "does not apply to nmc (nmc has no node v3)")


def test_figures_listed_come_from_the_benches(tmp_path, monkeypatch):
    monkeypatch.setattr(batch, "known_figures", stand_in)
    path = one_row(tmp_path, "loop.phase_deg", topology="nmc", cell="nmc")
    [line] = failure(path)
    assert line.endswith("The figures are comp.cc_total_pf, loop.a0_db, loop.pm_deg, nmc.area_um2, offset.vos_mv")


@pytest.mark.parametrize("figure", ["loop.a0_db", "comp.cc_total_pf", "nmc.area_um2"])
def test_figure_that_applies_loads(tmp_path, monkeypatch, figure):
    monkeypatch.setattr(batch, "known_figures", stand_in)
    spec.load(one_row(tmp_path, figure, topology="nmc", cell="nmc"))


def test_area_of_another_cell_fails(tmp_path):
    path = one_row(tmp_path, "amp3.area_um2", topology="nmc", cell="nmc")
    [line] = failure(path)
    assert has([line], path, "target[0].figure", "no bench prints for nmc") and "nmc.area_um2" in line


def test_area_with_unreadable_sizes_names_the_sizes(tmp_path):
    path = one_row(tmp_path, "amp3.area_um2")
    (tmp_path / "sizes" / "amp3.toml").write_text('cell = "amp3"\n')
    lines = failure(path)
    assert len(lines) == 1 and has(lines, path, "sizes", "no topology"), lines


@pytest.mark.parametrize("given", [["loop.a0_db"], {"loop.a0_db": 3}, {"loop.a0_db": ""}, {3: None}, None])
def test_garbled_bench_figures_fail(tmp_path, monkeypatch, given):
    monkeypatch.setattr(batch, "known_figures", lambda topology: given)
    path = one_row(tmp_path, "loop.a0_db")
    assert has(failure(path), path, "topology", "not a table of figures")


@pytest.mark.parametrize("extra, words", [
    ("", "needs samples and statistic"),
    ("samples = 30\n", "needs samples and statistic"),
    ('statistic = "sigma"\n', "needs samples and statistic"),
])
def test_offset_needs_its_samples(tmp_path, extra, words):
    path = one_row(tmp_path, "offset.vos_mv", extra=extra)
    assert has(failure(path), path, "target[0]", words)


def test_offset_with_its_samples_loads(tmp_path):
    spec.load(one_row(tmp_path, "offset.vos_mv", extra='samples = 30\nstatistic = "sigma"\n'))
