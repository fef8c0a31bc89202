# ============================================================================
# test_spec.py   Specification reader and its errors
# ============================================================================
import math
import shutil
import tomllib
from pathlib import Path

import pytest

from segnest import block, corners, spec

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
    "both min and max":      (("max    = 250\n", "max    = 250\nmin    = 0\n"), "target[5]", "both"),
    "neither min nor max":   (("min    = 60\n", ""), "target[2]", "neither"),
    "binding row stretch":   (("max    = 250\n", "max    = 250\nstretch = true\n"), "target[5].stretch",
                              "binding"),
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


def test_missing_binding_row():
    path = CASES / "spec_missing_idd.toml"
    assert failure(path) == [f"{path.as_posix()}: target: binding row 'idd' is missing"]


def test_no_rows(tmp_path):
    path = tmp_path / "empty.toml"
    path.write_text("")
    lines = failure(path)
    for key in ("topology", "sizes", "vdd", "vcm", "ibias", "corners", "target"):
        assert has(lines, path, key, "missing"), key
