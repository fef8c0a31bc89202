# ============================================================================
# test_spec_ranges.py   Accepted ranges of conditions, corners and limits
# ============================================================================
import shutil
from pathlib import Path

import pytest

from segnest import spec

ROOT = Path(__file__).resolve().parent.parent

# A figure of each unit, with the keys its row needs besides the limit
FIGURES = {
    "_v_per_us": ("step.sr_v_per_us",    ""),
    "_db":       ("loop.a0_db",          ""),
    "_deg":      ("loop.pm_deg",         ""),
    "_mhz":      ("loop.ugf_mhz",        ""),
    "_ua":       ("loop.idd_ua",         ""),
    "_pf":       ("comp.cc_total_pf",    ""),
    "_mv":       ("offset.vos_mv",       'samples   = 30\nstatistic = "sigma"\n'),
    "_uv":       ("noise.vn_int_uv",     ""),
    "_nv":       ("noise.vn_1k_nv",      ""),
    "_ns":       ("step.ts50_ns",        ""),
    "_v":        ("step.tail_min_v",     ""),
    "_um2":      ("amp3.area_um2",       ""),
    "_pct":      ("step.overshoot_pct",  ""),
}


def written(tmp_path, vdd="1.2", cl='"10p"', ibias='"10u"', corners='["tt"]', row=None):
    (tmp_path / "sizes").mkdir(exist_ok=True)
    shutil.copy(ROOT / "sizes" / "amp3.toml", tmp_path / "sizes" / "amp3.toml")
    row = row or 'name   = "ugf"\nfigure = "loop.ugf_mhz"\nmin    = 5\n'
    path = tmp_path / "probe.toml"
    path.write_text(f'topology = "proposed"\nsizes    = "sizes/amp3.toml"\nvdd      = {vdd}\ncl       = {cl}\n'
                    f'vcm      = 0.6\nibias    = {ibias}\ncorners  = {corners}\n\n[[target]]\n{row}')
    return path


def lines(path):
    with pytest.raises(spec.SpecError) as caught:
        spec.load(path)
    return str(caught.value).splitlines()


def past(edge, outward):
    step = abs(edge) * 1e-6 if edge else 1e-6
    return edge + outward * step


# ----------------------------------------------------------------------------
# Limits in the figure unit
# ----------------------------------------------------------------------------
def limit_row(ending, sense, value):
    figure, extra = FIGURES[ending]
    return f'name   = "probe"\nfigure = "{figure}"\n{sense} = {value!r}\n{extra}'


def test_every_unit_has_a_figure():
    assert sorted(FIGURES) == sorted(spec.FIGURE_UNITS)


@pytest.mark.parametrize("ending", spec.FIGURE_UNITS)
@pytest.mark.parametrize("sense", ["min", "max"])
def test_limit_at_each_end_loads(tmp_path, ending, sense):
    _, _, low, high, _ = spec.FIGURE_UNITS[ending]
    for edge in (low, high):
        loaded = spec.load(written(tmp_path, row=limit_row(ending, sense, float(edge))))
        assert loaded.targets[0].limit == edge


@pytest.mark.parametrize("ending", spec.FIGURE_UNITS)
@pytest.mark.parametrize("end", ["low", "high"])
def test_limit_just_past_each_end_fails(tmp_path, ending, end):
    _, _, low, high, shown = spec.FIGURE_UNITS[ending]
    value = past(low, -1) if end == "low" else past(high, +1)
    path = written(tmp_path, row=limit_row(ending, "max", value))
    [line] = lines(path)
    assert f"target[0].max: {value:g} {shown} is outside the accepted {low:g} {shown} to {high:g} {shown}" in line


@pytest.mark.parametrize("ending, value", [("_mhz", 5e6), ("_db", 1e6), ("_deg", 500.0), ("_ua", 1e9),
                                           ("_pf", 3e-12), ("_mv", 2e-3), ("_v_per_us", 5e6), ("_ns", 50e-9)])
def test_limit_in_another_unit_fails(tmp_path, ending, value):
    [line] = lines(written(tmp_path, row=limit_row(ending, "min", value)))
    assert "is outside the accepted" in line


@pytest.mark.parametrize("text, limit", [('"10G"', 1e4), ('"100hz"', 1e-4)])
def test_limit_string_is_held_in_the_figure_unit(tmp_path, text, limit):
    row = f'name   = "ugf"\nfigure = "loop.ugf_mhz"\nmin    = {text}\n'
    assert spec.load(written(tmp_path, row=row)).targets[0].limit == limit


def test_limit_string_past_the_end_fails(tmp_path):
    row = 'name   = "ugf"\nfigure = "loop.ugf_mhz"\nmin    = "10.001G"\n'
    [line] = lines(written(tmp_path, row=row))
    assert "10001 MHz is outside the accepted" in line


# ----------------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------------
CONDITIONS = {
    "vdd":   (1.08, 1.65, "V", "1.08 V to 1.65 V"),
    "cl":    (100e-15, 1e-9, "F", "100 fF to 1 nF"),
    "ibias": (100e-9, 1e-3, "A", "100 nA to 1 mA"),
}


@pytest.mark.parametrize("key", CONDITIONS)
def test_condition_at_each_end_loads(tmp_path, key):
    low, high, _, _ = CONDITIONS[key]
    for edge in (low, high):
        assert getattr(spec.load(written(tmp_path, **{key: repr(edge)})), key) == edge


@pytest.mark.parametrize("key", CONDITIONS)
@pytest.mark.parametrize("end", ["low", "high"])
def test_condition_just_past_each_end_fails(tmp_path, key, end):
    low, high, _, accepted = CONDITIONS[key]
    value = past(low, -1) if end == "low" else past(high, +1)
    [line] = lines(written(tmp_path, **{key: repr(value)}))
    assert f": {key}: " in line and f"is outside the accepted {accepted}" in line


@pytest.mark.parametrize("key, text, shown", [
    ("cl",    "10",       "10 F"),
    ("cl",    '"10uF"',   "10 uF"),
    ("cl",    '"10n"',    "10 nF"),
    ("ibias", "10",       "10 A"),
    ("ibias", '"10m"',    "10 mA"),
    ("vdd",   "12",       "12 V"),
    ("vdd",   '"1200m"',  None),
    ("vdd",   '"0.9"',    "900 mV"),
])
def test_condition_the_benches_cannot_mean(tmp_path, key, text, shown):
    path = written(tmp_path, **{key: text})
    if shown is None:
        assert spec.load(path).vdd == 1.2
        return
    [line] = lines(path)
    assert f": {key}: {shown} is outside the accepted {CONDITIONS[key][3]}" in line


@pytest.mark.parametrize("key", CONDITIONS)
def test_condition_zero_is_not_positive(tmp_path, key):
    [line] = lines(written(tmp_path, **{key: "0"}))
    assert "is not positive" in line and CONDITIONS[key][3] in line


def test_garbled_condition_fails(tmp_path):
    [line] = lines(written(tmp_path, vdd='"1.2 volt"'))
    assert ": vdd: " in line and "not a SPICE number" in line


# ----------------------------------------------------------------------------
# Corner supplies
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("name, vdd", [("tt_1v08", 1.08), ("tt_1v65", 1.65), ("ff_hot_1v14", 1.14),
                                       ("ss_cold_1v26", 1.26)])
def test_corner_supply_inside_loads(tmp_path, name, vdd):
    [corner] = spec.load(written(tmp_path, corners=f'["{name}"]')).corners
    assert corner.vdd == vdd


@pytest.mark.parametrize("name", ["tt_1v07", "tt_1v66", "tt_9v99", "ff_hot_0v00"])
def test_corner_supply_outside_fails(tmp_path, name):
    [line] = lines(written(tmp_path, corners=f'["{name}"]'))
    assert ": corners[0]: " in line and "outside the accepted 1.08 V to 1.65 V" in line


def test_corner_without_supply_takes_vdd(tmp_path):
    loaded = spec.load(written(tmp_path, vdd="1.1", corners='["tt", "ff_hot", "ss_cold_1v26"]'))
    assert [corner.vdd for corner in loaded.corners] == [1.1, 1.1, 1.26]


@pytest.mark.parametrize("vdd, clash", [("1.1", True), ("1.2", False)])
def test_corner_named_with_the_vdd_is_the_same_corner(tmp_path, vdd, clash):
    path = written(tmp_path, vdd=vdd, corners='["tt", "tt_1v1"]')
    if not clash:
        assert [corner.vdd for corner in spec.load(path).corners] == [1.2, 1.1]
        return
    [line] = lines(path)
    assert ": corners[1]: 'tt_1v1' is the same corner as 'tt' in corners[0]" in line


def test_bad_vdd_is_reported_once(tmp_path):
    [line] = lines(written(tmp_path, vdd="2", corners='["tt", "tt_1v2"]'))
    assert ": vdd: 2 V is outside" in line
