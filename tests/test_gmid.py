# ============================================================================
# test_gmid.py   gm/ID tables, lookup and sweep
# ============================================================================
import math
import re
import shutil
from pathlib import Path

import numpy
import pytest

from segnest import corners, linear, spice
from segnest.__main__ import main
from segnest.sizing import gmid
from segnest.sizing.gmid import GmidError, Grid, Table

CASES     = Path(__file__).resolve().parent / "cases"
COMMITTED = CASES / "gmid_tt.txt"
PROBE     = (CASES / "gmid_probe.spice").read_text()
TT        = corners.parse("tt")

# Production spacing in VGS and VDS, two neighbouring lengths and three body biases
SHORT = Grid(lengths=(0.7, 1.0), vgs=gmid.FULL.vgs, vds=gmid.FULL.vds, reverse=(0.0, 0.1, 0.2))
TINY  = Grid(lengths=(0.5, 1.0), vgs=gmid.steps(0.0, 1.2, 7), vds=gmid.steps(0.2, 1.2, 3), reverse=(0.0, 0.3))


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def synthetic(function):
    """A table on uneven axes whose every quantity is function(l, vgs, vds, vbs)."""
    devices = {}
    for device, vbs in (("nmos", (-0.6, -0.2, 0.0)), ("pmos", (0.0, 0.2, 0.6))):
        axes = [numpy.array(axis) for axis in ((0.13, 0.5, 1.0, 4.0), (0.0, 0.3, 0.35, 1.2), (0.05, 0.6, 1.2), vbs)]
        grid = numpy.meshgrid(*axes, indexing="ij")
        devices[device] = (axes, {quantity: function(*grid) for quantity in gmid.QUANTITIES})
    return Table("tt", 27.0, 10.0, 2, devices, source="synthetic")


def plane(l, vgs, vds, vbs):
    return 1.5 + 2.0 * l - 3.0 * vgs + 0.7 * vds + 5.0 * vbs


def probe(device, l, vgs, vds, vbs):
    sign = 1 if device == "nmos" else -1
    return PROBE.format(model=gmid.DEVICES[device], l=l, vg=sign * vgs, vd=sign * vds, vb=vbs)


def operating(folder, device, l, vgs, vds, vbs):
    """Table quantities from one ngspice operating point of the probe in the follower bench."""
    _, _, result = linear.operating_point(probe(device, l, vgs, vds, vbs), TT, folder, cell="gmid_probe")
    values = result["devices"]["xm1"]
    assert abs(values["vgs"]) == pytest.approx(vgs, abs=1e-6)
    assert abs(values["vds"]) == pytest.approx(vds, abs=1e-6)
    assert result["nodes"]["b"] == pytest.approx(vbs, abs=1e-6)
    return gmid.formed(values)


def lines_of(path):
    return path.read_text().splitlines()


def write_lines(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture(scope="module")
def committed():
    return Table.load(COMMITTED)


@pytest.fixture(scope="module")
def swept(tmp_path_factory):
    return gmid.sweep_table(TT, tmp_path_factory.mktemp("sweep"), SHORT)


# ----------------------------------------------------------------------------
# Interpolation
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_linear_function_is_reproduced_exactly(device):
    table = synthetic(plane)
    generator = numpy.random.default_rng(11)
    low = [table.axis(device, name)[0] for name in gmid.AXES]
    high = [table.axis(device, name)[-1] for name in gmid.AXES]
    points = generator.uniform(low, high, size=(200, 4))
    found = table.lookup(device, "gm", l=points[:, 0], vgs=points[:, 1], vds=points[:, 2], vbs=points[:, 3])
    assert found == pytest.approx(plane(*points.T), rel=1e-12, abs=1e-12)
    one = table.lookup(device, "id", l=0.2, vgs=0.31, vds=0.9, vbs=low[3] / 2 + high[3] / 2)
    assert isinstance(one, float)
    assert one == pytest.approx(plane(0.2, 0.31, 0.9, low[3] / 2 + high[3] / 2), rel=1e-12)


@pytest.mark.parametrize("axis", gmid.AXES)
@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_midpoint_of_two_grid_points_is_their_mean(committed, device, axis):
    base = {name: float(committed.axis(device, name)[0]) for name in gmid.AXES}
    base["vgs"] = 0.5
    values = committed.axis(device, axis)
    first, second = dict(base), dict(base)
    first[axis], second[axis] = float(values[0]), float(values[1])
    halfway = dict(base, **{axis: (values[0] + values[1]) / 2})
    for quantity in ("id", "gm", "cgg"):
        mean = (committed.lookup(device, quantity, **first) + committed.lookup(device, quantity, **second)) / 2
        assert committed.lookup(device, quantity, **halfway) == pytest.approx(mean, rel=1e-12)
        assert committed.lookup(device, quantity, **first) != committed.lookup(device, quantity, **second)


@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_every_end_of_the_grid_is_inside(committed, device):
    for corner in range(16):
        point = {name: float(committed.axis(device, name)[-1 if (corner >> place) & 1 else 0])
                 for place, name in enumerate(gmid.AXES)}
        assert math.isfinite(committed.lookup(device, "id", **point))


@pytest.mark.parametrize("end", ["low", "high"])
@pytest.mark.parametrize("axis", gmid.AXES)
@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_just_outside_each_axis_fails(committed, device, axis, end):
    values = committed.axis(device, axis)
    point = {name: float(committed.axis(device, name)[0]) for name in gmid.AXES}
    point[axis] = values[0] - 1e-9 if end == "low" else values[-1] + 1e-9
    with pytest.raises(GmidError, match=rf"{device} {axis} = .* is outside the table"):
        committed.lookup(device, "gm", **point)


def test_one_outside_point_in_an_array_fails(committed):
    with pytest.raises(GmidError, match="vds"):
        committed.lookup("nmos", "id", l=0.5, vgs=0.6, vds=numpy.array([0.3, 0.7, 1.25]), vbs=0.0)


def test_not_a_number_fails(committed):
    with pytest.raises(GmidError, match="vgs = nan"):
        committed.lookup("nmos", "id", l=0.5, vgs=math.nan, vds=0.7, vbs=0.0)


def test_unknown_device_fails(committed):
    with pytest.raises(GmidError, match="no device 'npn'"):
        committed.lookup("npn", "id", l=0.5, vgs=0.6, vds=0.7, vbs=0.0)


def test_unknown_quantity_fails(committed):
    with pytest.raises(GmidError, match="no quantity 'ft'"):
        committed.lookup("nmos", "ft", l=0.5, vgs=0.6, vds=0.7, vbs=0.0)


def test_unknown_axis_fails(committed):
    with pytest.raises(GmidError, match="no axis 'vsb'"):
        committed.axis("nmos", "vsb")


# ----------------------------------------------------------------------------
# Committed table
# ----------------------------------------------------------------------------

def test_committed_table_names_its_generator():
    first = lines_of(COMMITTED)[0]
    assert first.startswith("# Generated by segnest.sizing.gmid.write_small")
    assert gmid.SMALL_COMMAND in first


def test_committed_table_is_the_small_grid(committed):
    assert committed.corner == "tt"
    for device in gmid.DEVICES:
        for name, axis in zip(gmid.AXES, gmid.SMALL.axes(device)):
            assert list(committed.axis(device, name)) == list(axis)


@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_drain_current_rises_with_gate_voltage(committed, device):
    _, values = committed.devices[device]
    assert (numpy.diff(values["id"], axis=1) > 0).all()


@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_gm_over_id_falls_above_threshold_and_stays_under_the_thermal_limit(committed, device):
    axes, values = committed.devices[device]
    ratio = values["gm"] / values["id"]
    above = axes[1] >= 0.4
    assert (numpy.diff(ratio[:, above], axis=1) < 0).all()
    assert ratio.max() < 1 / (0.025852 * (committed.temp + 273.15) / 300.0)
    assert (ratio[:, -1] < 0.25 * ratio[:, 0]).all()


def test_nmos_carries_more_current_than_pmos_at_equal_bias(committed):
    nmos = committed.devices["nmos"][1]["id"][..., ::-1]
    pmos = committed.devices["pmos"][1]["id"]
    assert list(committed.axis("nmos", "vbs")[::-1]) == [-value for value in committed.axis("pmos", "vbs")]
    assert (nmos > pmos).all()


def test_capacitances_and_threshold_are_physical(committed):
    for device in gmid.DEVICES:
        _, values = committed.devices[device]
        assert (values["cgg"] > values["cgd"]).all()
        assert (values["cdd"] > 0).all()
        assert ((values["vt"] > 0.2) & (values["vt"] < 0.6)).all()


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

def test_text_round_trip(committed, tmp_path):
    again = Table.load(committed.write_text(tmp_path / "again.txt", "# Generated by test_text_round_trip"))
    for device in gmid.DEVICES:
        for quantity in gmid.QUANTITIES:
            assert numpy.array_equal(again.devices[device][1][quantity], committed.devices[device][1][quantity])


def test_npz_round_trip(tmp_path):
    table = synthetic(plane)
    again = Table.load(table.save(tmp_path / "tt.npz"))
    assert (again.corner, again.temp, again.width_um, again.fingers) == ("tt", 27.0, 10.0, 2)
    for device in gmid.DEVICES:
        for name in gmid.AXES:
            assert numpy.array_equal(again.axis(device, name), table.axis(device, name))
        assert numpy.array_equal(again.devices[device][1]["cdd"], table.devices[device][1]["cdd"])
    assert not list(tmp_path.glob("*.part"))


@pytest.mark.parametrize("name", ["absent.txt", "absent.npz"])
def test_missing_file_fails(tmp_path, name):
    with pytest.raises(GmidError, match=rf"{name}: no such table"):
        Table.load(tmp_path / name)


def test_other_suffix_fails(tmp_path):
    path = shutil.copy(COMMITTED, tmp_path / "tt.csv")
    with pytest.raises(GmidError, match=r"tt.csv: a table is a .npz or a .txt file"):
        Table.load(path)


def test_garbled_number_fails(tmp_path):
    lines = lines_of(COMMITTED)
    lines[40] = lines[40].replace("e-", "e-e-", 1)
    with pytest.raises(GmidError, match=r"garbled.txt:41: .* is not all numbers"):
        Table.load(write_lines(tmp_path / "garbled.txt", lines))


def test_truncated_text_fails(tmp_path):
    lines = lines_of(COMMITTED)[:-3]
    with pytest.raises(GmidError, match=r"short.txt: pmos has rows for 153 of 156 grid points"):
        Table.load(write_lines(tmp_path / "short.txt", lines))


def test_row_cut_short_fails(tmp_path):
    lines = lines_of(COMMITTED)
    lines[-1] = " ".join(lines[-1].split()[:-1])
    with pytest.raises(GmidError, match=rf"cut.txt:{len(lines)}: 12 fields, not 13"):
        Table.load(write_lines(tmp_path / "cut.txt", lines))


def test_second_row_for_a_point_fails(tmp_path):
    lines = lines_of(COMMITTED)
    with pytest.raises(GmidError, match="a second row for the same nmos grid point"):
        Table.load(write_lines(tmp_path / "twice.txt", lines + [lines[-200]]))


def test_row_off_the_grid_fails(tmp_path):
    lines = lines_of(COMMITTED)
    words = lines[-1].split()
    words[2] = "0.15"
    lines[-1] = " ".join(words)
    with pytest.raises(GmidError, match="0.15 is not on the pmos grid"):
        Table.load(write_lines(tmp_path / "off.txt", lines))


@pytest.mark.parametrize("key, change, message", [
    ("nmos.vgs", lambda line: line.replace("0.0 0.1", "0.1 0.0"), "nmos vgs axis is not two or more rising numbers"),
    ("nmos.l",   lambda line: "nmos.l    1.0 0.5",                 "nmos l axis is not two or more rising numbers"),
    ("format",   lambda line: "format    segnest-gmid 2",          "format is not 'segnest-gmid 1'"),
    ("fingers",  lambda line: "fingers   two",                     "fingers is not a whole number"),
    ("columns",  lambda line: line.replace(" gm ", " gmid "),      "columns are not"),
    ("corner",   lambda line: "# no corner",                       "no corner line"),
    ("temp",     lambda line: "tmep      27.0",                    "unknown line 'tmep'"),
    ("corner",   lambda line: line + "\ncorner    ss",            "a second corner line"),
])
def test_damaged_header_fails(tmp_path, key, change, message):
    lines = lines_of(COMMITTED)
    place = next(number for number, line in enumerate(lines) if line.split()[0] == key)
    lines[place] = change(lines[place])
    with pytest.raises(GmidError, match=message):
        Table.load(write_lines(tmp_path / "header.txt", lines))


def test_garbled_npz_fails(tmp_path):
    path = tmp_path / "garbled.npz"
    path.write_bytes(b"PK\x03\x04 not a zip archive at all")
    with pytest.raises(GmidError, match="garbled.npz: not a readable gm/ID table"):
        Table.load(path)


def test_truncated_npz_fails(tmp_path):
    path = synthetic(plane).save(tmp_path / "cut.npz")
    path.write_bytes(path.read_bytes()[:path.stat().st_size // 2])
    with pytest.raises(GmidError, match="cut.npz: not a readable gm/ID table"):
        Table.load(path)


def test_npz_without_a_quantity_fails(tmp_path):
    path = synthetic(plane).save(tmp_path / "full.npz")
    with numpy.load(path) as archive:
        content = {key: archive[key] for key in archive.files if key != "pmos.cdd"}
    numpy.savez_compressed(tmp_path / "part.npz", **content)
    with pytest.raises(GmidError, match="part.npz: no pmos.cdd in the table"):
        Table.load(tmp_path / "part.npz")


def test_table_without_pmos_fails():
    table = synthetic(plane)
    with pytest.raises(GmidError, match="holds devices"):
        Table("tt", 27.0, 10.0, 2, {"nmos": table.devices["nmos"]})


def test_table_with_an_infinite_value_fails():
    devices = dict(synthetic(plane).devices)
    axes, values = devices["pmos"]
    broken = dict(values, gds=values["gds"].copy())
    broken["gds"][0, 0, 0, 0] = math.inf
    devices["pmos"] = (axes, broken)
    with pytest.raises(GmidError, match="pmos gds is not finite"):
        Table("tt", 27.0, 10.0, 2, devices)


# ----------------------------------------------------------------------------
# Raw files and sweep deck
# ----------------------------------------------------------------------------

def raw_file(path, points=3, flags="real", cut=0):
    names = ["v(v-sweep)", "v(g)", "i(@n.xm0.nsg13_lv_nmos[ids])"]
    header = ["Title: test", f"Flags: {flags}", f"No. Variables: {len(names)}", f"No. Points: {points}",
              "Variables:", *(f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)), "Binary:", ""]
    data = numpy.arange(points * len(names), dtype="<f8").tobytes()
    path.write_bytes("\n".join(header).encode() + data[:len(data) - cut])
    return path


def test_raw_file_reads_back(tmp_path):
    names, data = gmid.read_raw(raw_file(tmp_path / "good.raw"))
    assert names == ["v(v-sweep)", "v(g)", "@n.xm0.nsg13_lv_nmos[ids]"]
    assert data.shape == (3, 3)
    assert data[2, 1] == 7.0


@pytest.mark.parametrize("make, message", [
    (lambda path: raw_file(path, cut=8),           "64 bytes of data, 72 expected"),
    (lambda path: raw_file(path, flags="complex"), "complex data"),
    (lambda path: path.write_bytes(b"Title: x\n"), "no binary data section"),
    (lambda path: None,                            "cannot be read"),
])
def test_damaged_raw_file_fails(tmp_path, make, message):
    path = tmp_path / "bad.raw"
    make(path)
    with pytest.raises(GmidError, match=rf"bad.raw: {message}"):
        gmid.read_raw(path)


def test_bias_off_the_grid_fails():
    with pytest.raises(GmidError, match="run: VGS of the sweep is not the grid asked for"):
        gmid.check_bias("run", "VGS", numpy.array([0.0, 0.1, 0.2]), numpy.array([0.0, 0.1, 0.2 + 1e-6]))
    with pytest.raises(GmidError, match="VDS"):
        gmid.check_bias("run", "VDS", numpy.array([0.0, 0.1]), numpy.array([0.0, 0.1, 0.2]))


@pytest.mark.parametrize("vgs", [(0.0, 0.1, 0.3), (0.2, 0.1, 0.0), (0.5,)])
def test_grid_a_dc_sweep_cannot_hold_fails(vgs):
    grid = Grid(lengths=(0.5,), vgs=vgs, vds=(0.2, 0.7), reverse=(0.0,))
    with pytest.raises(GmidError, match="VGS grid"):
        gmid.sweep_deck(TT, "nmos", grid)


def test_deck_instances_the_kit_subcircuit():
    deck = gmid.sweep_deck(TT, "pmos", TINY)
    assert deck.splitlines()[0] == "* gm/ID sweep of sg13_lv_pmos at tt"
    assert "xm1 d g 0 b sg13_lv_pmos w=10u l=1u ng=2" in deck
    assert "dc vg 0 -1.2 -0.2 vd -0.2 -1.2 -0.5" in deck
    assert "alter vb dc=0.3" in deck
    assert ".lib cornerMOSlv.lib mos_tt" in deck


# ----------------------------------------------------------------------------
# Sweep against single operating points
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("device, point", [
    ("nmos", {"l": 0.7, "vgs": 0.6, "vds": 0.6,  "vbs": -0.1}),
    ("pmos", {"l": 1.0, "vgs": 0.7, "vds": 0.45, "vbs": 0.2}),
])
def test_grid_point_against_an_operating_point(swept, tmp_path, device, point):
    expected = operating(tmp_path, device, **point)
    for quantity in ("id", "gm", "gds", "cgg"):
        assert swept.lookup(device, quantity, **point) == pytest.approx(expected[quantity], rel=0.01), quantity


def test_committed_point_against_an_operating_point(committed, tmp_path):
    point = {"l": 0.5, "vgs": 0.6, "vds": 0.7, "vbs": 0.3}
    expected = operating(tmp_path, "pmos", **point)
    for quantity in ("id", "gm", "gds", "cgg"):
        assert committed.lookup("pmos", quantity, **point) == pytest.approx(expected[quantity], rel=0.01), quantity


def test_off_grid_point_against_an_operating_point(swept, tmp_path):
    # Halfway along all four axes, where the error of a straight line is largest. ID and
    # gm go about as 1/L, and a line from 0.7 um to 1.0 um is 3.2 % above 1/L at 0.85 um,
    # so 5 % is allowed. gds goes about as 1/L^2, 9.8 % above, so 12 % is allowed. Cgg
    # grows about linearly with L and is held to 1 %.
    point = {"l": 0.85, "vgs": 0.605, "vds": 0.625, "vbs": -0.05}
    expected = operating(tmp_path, "nmos", **point)
    for quantity, tolerance in (("id", 0.05), ("gm", 0.05), ("gds", 0.12), ("cgg", 0.01)):
        assert swept.lookup("nmos", quantity, **point) == pytest.approx(expected[quantity], rel=tolerance), quantity


def test_capacitances_against_ac_currents(tmp_path):
    # Cdd falls short of the AC drain capacitance by 0.4 % at this point, a drain
    # charge term that PSP reports in none of its operating-point values.
    text = spice.run((CASES / "gmid_caps.sp").read_text(), tmp_path, "caps")
    values = spice.figures(text, [*gmid.OPERATING, "gate_total", "gate_drain", "drain_total"])
    table = gmid.formed(values, width_um=1.0)
    assert table["cgg"] == pytest.approx(values["gate_total"], rel=1e-4)
    assert table["cgd"] == pytest.approx(values["gate_drain"], rel=1e-4)
    assert table["cdd"] == pytest.approx(values["drain_total"], rel=0.01)
    assert values["cgg"] < 0.8 * values["gate_total"]


def test_sweep_with_a_missing_kit_names_the_run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    folder = tmp_path / "run_nokit"
    with pytest.raises(GmidError, match="^" + re.escape(f"{folder}: the kit's .spiceinit is missing")):
        gmid.sweep(TT, "nmos", folder, TINY)


def test_sweep_without_ngspice_names_the_run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    folder = tmp_path / "run_path"
    with pytest.raises(GmidError, match="^" + re.escape(f"{folder}: ngspice is not on PATH")):
        gmid.sweep(TT, "pmos", folder, TINY)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def test_command_writes_one_table_per_corner(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(gmid, "FULL", TINY)
    assert main(["gmid", str(CASES / "gmid_spec.toml"), "-o", str(tmp_path), "--jobs", "2"]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert sorted(line.split()[0] for line in printed[:-1]) == ["ff_hot", "tt"]
    assert printed[-1].startswith("2 corners in ")
    hot = Table.load(tmp_path / "ff_hot.npz")
    assert (hot.corner, hot.temp) == ("ff_hot", 125.0)
    assert list(hot.axis("nmos", "l")) == [0.5, 1.0]
    assert (tmp_path / "run" / "tt_pmos" / ".spiceinit").is_file()


@pytest.mark.parametrize("spec, message", [
    ("gmid_spec_nokit.toml",       "corners[1]: corner 'nokit' is not one the kit has"),
    ("gmid_spec_absent.toml",      "no such file"),
    ("gmid_spec_garbled.toml",     "not valid TOML"),
    ("gmid_spec_no_corners.toml",  "corners: missing"),
])
def test_command_fails_with_a_message(tmp_path, capsys, spec, message):
    assert main(["gmid", str(CASES / spec), "-o", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert error.startswith("segnest gmid: ")
    assert message in error
    assert not list(tmp_path.glob("*.npz"))


def test_command_refuses_zero_jobs(tmp_path, capsys):
    with pytest.raises(SystemExit):
        main(["gmid", str(CASES / "gmid_spec.toml"), "-o", str(tmp_path), "--jobs", "0"])
    assert "argument --jobs: '0' is not a whole number of at least 1" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("jobs", [0, -1])
def test_build_with_no_worker_fails(tmp_path, jobs):
    with pytest.raises(GmidError, match=f"--jobs {jobs} leaves no worker"):
        gmid.build([TT], tmp_path, jobs, TINY)
    assert not list(tmp_path.iterdir())


def test_corner_named_twice_fails(tmp_path):
    with pytest.raises(GmidError, match="named twice"):
        gmid.build([TT, TT], tmp_path, 1, TINY)


def test_failed_sweep_stops_the_build_and_writes_no_table(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(GmidError, match=re.escape(str(tmp_path / "run" / "tt_"))):
        gmid.build([TT, corners.parse("ss_cold")], tmp_path, 1, TINY)
    assert not list(tmp_path.glob("*.npz"))
