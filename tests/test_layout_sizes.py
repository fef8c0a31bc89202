# ============================================================================
# test_layout_sizes.py   Layout generator follows the sizes file
# ============================================================================

import os
import pathlib
import shutil
import subprocess
import tomllib

import klayout.db as kdb
import pytest

from segnest.block import PORTS

ROOT = pathlib.Path(__file__).resolve().parents[1]
SIZES = ROOT / "sizes" / "amp3.toml"
GENERATOR = ROOT / "layout" / "amp3.py"
METALS = {8, 10, 30, 50, 67, 126}
TEXT_DATATYPE = 25
MIM = (36, 0)

# wider output stage, odd finger counts, shorter input pair, other passives
RESIZED = {
    "m8":  {"w": 48.0, "ng": 12},
    "m7":  {"w": 36.0, "l": 0.8, "ng": 9},
    "m1":  {"w": 9.0, "l": 0.6, "ng": 3},
    "m2":  {"w": 9.0, "l": 0.6, "ng": 3},
    "m10": {"w": 0.6, "ng": 2},
    "cc":  {"w": 30.0, "l": 40.0},
    "cd":  {"w": 20.0, "l": 18.0},
    "rd":  {"w": 0.5, "l": 24.0},
}


def write_sizes(path, sizes):
    lines = [f"{key} = {value!r}".replace("'", '"') for key, value in sizes.items() if key != "device"]
    for name, device in sizes["device"].items():
        lines += ["", f"[device.{name}]"]
        lines += [f"{key} = {value!r}".replace("'", '"') for key, value in device.items()]
    path.write_text("\n".join(lines) + "\n")


def resized_sizes(changes):
    sizes = tomllib.loads(SIZES.read_text())
    for name, values in changes.items():
        sizes["device"][name].update(values)
    return sizes


def run_generator(sizes_path, gds_path):
    klayout = shutil.which("klayout")
    assert klayout, "the klayout executable is not on PATH"
    assert "PDK_ROOT" in os.environ, "PDK_ROOT is not set"
    env = dict(os.environ)
    env["KLAYOUT_PATH"] = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
    env["AMP3_SIZES"] = str(sizes_path)
    env["AMP3_GDS"] = str(gds_path)
    return subprocess.run([klayout, "-zz", "-r", str(GENERATOR)], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def read_top(gds_path):
    layout = kdb.Layout()
    layout.read(str(gds_path))
    tops = [cell for cell in layout.top_cells()]
    assert [cell.name for cell in tops] == ["amp3"]
    return layout, tops[0]


# ----------------------------------------------------------------------------
# Resized layout
# ----------------------------------------------------------------------------
def test_resized_layout_has_ports_and_sizes(tmp_path):
    sizes = resized_sizes(RESIZED)
    write_sizes(tmp_path / "amp3.toml", sizes)
    gds = tmp_path / "gds" / "amp3.gds"

    result = run_generator(tmp_path / "amp3.toml", gds)
    assert result.returncode == 0, result.stdout + result.stderr
    assert gds.is_file()

    layout, top = read_top(gds)
    assert not top.dbbox().empty()
    assert top.child_instances() > 0

    labels = set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer in METALS and info.datatype == TEXT_DATATYPE:
            for shape in top.shapes(index).each():
                if shape.is_text():
                    labels.add(shape.text_string)
    assert set(PORTS) <= labels, f"missing port labels: {set(PORTS) - labels}"

    mim = kdb.Region(top.begin_shapes_rec(layout.layer(*MIM))).merged()
    drawn = mim.area() * layout.dbu ** 2
    wanted = sum(sizes["device"][name]["w"] * sizes["device"][name]["l"] for name in ("cc", "cd"))
    assert drawn == pytest.approx(wanted, rel=1e-6)


# ----------------------------------------------------------------------------
# Inputs the generator must refuse
# ----------------------------------------------------------------------------
def test_missing_sizes_file_fails(tmp_path):
    result = run_generator(tmp_path / "absent.toml", tmp_path / "amp3.gds")
    assert result.returncode != 0
    assert not (tmp_path / "amp3.gds").exists()


def test_missing_device_fails(tmp_path):
    sizes = resized_sizes({})
    del sizes["device"]["m12"]
    write_sizes(tmp_path / "amp3.toml", sizes)
    result = run_generator(tmp_path / "amp3.toml", tmp_path / "amp3.gds")
    assert result.returncode != 0
    assert "m12" in result.stdout + result.stderr
    assert not (tmp_path / "amp3.gds").exists()


def test_finger_off_the_10nm_grid_fails(tmp_path):
    sizes = resized_sizes({"m10": {"w": 1.005, "ng": 1}})
    write_sizes(tmp_path / "amp3.toml", sizes)
    result = run_generator(tmp_path / "amp3.toml", tmp_path / "amp3.gds")
    assert result.returncode != 0
    assert "m10" in result.stdout + result.stderr
    assert not (tmp_path / "amp3.gds").exists()
