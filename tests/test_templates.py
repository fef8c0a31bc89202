# ============================================================================
# test_templates.py   Four topologies: netlists, pins, tt operating point
# ============================================================================
import math
import re
from pathlib import Path

import pytest

from segnest import corners, linear
from segnest import render as renderer
from segnest.block import PORTS, VCM_V

ROOT  = Path(__file__).resolve().parent.parent
CELLS = ["amp3", "nmc", "nmcnr", "rnmc"]

# PSP's vdss is a soft edge, so vds must clear it by about two thermal voltages.
SATURATION_MARGIN_V = 0.05
OUT_TOLERANCE_V     = 5e-3
IDD_MAX_A           = 250e-6


class CheckError(Exception):
    pass


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------
def pins(text, cell):
    """Ports of the one .subckt of text, which must be named cell."""
    found = re.findall(r"(?im)^\.subckt\s+(\S+)(.*)$", text)
    if len(found) != 1:
        raise CheckError(f"{len(found)} .subckt lines, not one")
    name, ports = found[0]
    if name != cell:
        raise CheckError(f".subckt {name}, not {cell}")
    return ports.split()


def magnitude(values, key, device):
    value = values.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CheckError(f"{device}: {key} is {value!r}, not a number")
    return abs(value)


def saturation_rows(devices, margin=SATURATION_MARGIN_V):
    """(device, vgs, vds, vdsat, headroom, region) of every transistor, in magnitudes."""
    rows = []
    for device, values in devices.items():
        if set(values) in ({"c"}, {"r"}):
            continue
        vgs, vds, vdsat = (magnitude(values, key, device) for key in ("vgs", "vds", "vdss"))
        headroom = vds - vdsat
        region = "saturation" if headroom >= margin else "edge" if headroom >= 0 else "triode"
        rows.append((device, vgs, vds, vdsat, headroom, region))
    if not rows:
        raise CheckError("no transistor in the operating point")
    return rows


def least_headroom(rows):
    return min(rows, key=lambda row: row[4])


def misses(rows, out, idd):
    found = [f"{row[0]}: vds - vdsat = {row[4] * 1e3:.1f} mV, below {SATURATION_MARGIN_V * 1e3:g} mV"
             for row in rows if row[5] != "saturation"]
    for name, value in (("out", out), ("idd", idd)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CheckError(f"{name} is {value!r}, not a number")
    if abs(out - VCM_V) > OUT_TOLERANCE_V:
        found.append(f"out {out:.5f} V is more than {OUT_TOLERANCE_V * 1e3:g} mV from {VCM_V} V")
    if idd > IDD_MAX_A:
        found.append(f"idd {idd * 1e6:.1f} uA is above {IDD_MAX_A * 1e6:g} uA")
    return found


def table(cell, rows, out, idd):
    lines = [f"{cell} at tt: idd {idd * 1e6:.1f} uA, out {out:.5f} V",
             f"{'device':8}{'vgs':>8}{'vds':>8}{'vdsat':>8}{'vds-vdsat':>11}  region"]
    for device, vgs, vds, vdsat, headroom, region in rows:
        lines.append(f"{device:8}{vgs:8.3f}{vds:8.3f}{vdsat:8.3f}{headroom:11.3f}  {region}")
    device, *_, headroom, _ = least_headroom(rows)
    lines.append(f"least headroom {headroom * 1e3:.0f} mV at {device}")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Netlists and pins
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("cell", CELLS)
def test_render_equals_committed_netlist(cell):
    assert renderer.render(f"sizes/{cell}.toml") == (ROOT / "netlists" / f"{cell}.spice").read_text()


@pytest.mark.parametrize("cell", CELLS)
def test_pins(cell):
    assert pins(renderer.render(f"sizes/{cell}.toml"), cell) == PORTS


def test_pins_refuse_a_missing_or_second_subckt():
    text = (ROOT / "netlists" / "nmc.spice").read_text()
    with pytest.raises(CheckError, match="0 .subckt lines"):
        pins(text.replace(".subckt", "* subckt"), "nmc")
    with pytest.raises(CheckError, match="2 .subckt lines"):
        pins(text + text, "nmc")
    with pytest.raises(CheckError, match="not rnmc"):
        pins(text, "rnmc")


def test_pins_in_another_order_are_caught():
    text = (ROOT / "netlists" / "rnmc.spice").read_text().replace("INP INN", "INN INP", 1)
    assert pins(text, "rnmc") != PORTS


# ----------------------------------------------------------------------------
# Operating point at tt
# ----------------------------------------------------------------------------
@pytest.fixture(scope="module", params=CELLS)
def operating_point(request, tmp_path_factory):
    cell = request.param
    text = (ROOT / "netlists" / f"{cell}.spice").read_text()
    _, _, op = linear.operating_point(text, corners.parse("tt"), tmp_path_factory.mktemp(cell), cell=cell)
    return cell, op


def test_operating_point(operating_point):
    cell, op = operating_point
    rows = saturation_rows(op["devices"])
    print("\n" + table(cell, rows, op["nodes"]["out"], op["idd"]))
    assert misses(rows, op["nodes"]["out"], op["idd"]) == []


def test_every_transistor_is_in_the_table(operating_point):
    cell, op = operating_point
    text = (ROOT / "netlists" / f"{cell}.spice").read_text()
    transistors = {line.split()[0].lower() for line in text.splitlines() if " sg13_lv_" in line}
    assert {row[0] for row in saturation_rows(op["devices"])} == transistors


# ----------------------------------------------------------------------------
# The checks themselves
# ----------------------------------------------------------------------------
def mos(vds, vdsat, vgs=0.5):
    return {"vgs": vgs, "vds": vds, "vdss": vdsat, "gm": 1e-4}


def test_headroom_just_inside_and_just_past_the_margin():
    edge = 0.2 + SATURATION_MARGIN_V
    rows = saturation_rows({"xin": mos(edge + 1e-4, 0.2), "xout": mos(edge - 1e-4, 0.2)})
    assert [row[5] for row in rows] == ["saturation", "edge"]
    assert misses(rows, VCM_V, 100e-6) == [f"xout: vds - vdsat = {SATURATION_MARGIN_V * 1e3 - 0.1:.1f} mV,"
                                            f" below {SATURATION_MARGIN_V * 1e3:g} mV"]


def test_pmos_signs_count_as_magnitudes():
    rows = saturation_rows({"xp": mos(-0.6, -0.2, vgs=-0.5), "xt": mos(-0.1, -0.2)})
    assert [row[5] for row in rows] == ["saturation", "triode"]


@pytest.mark.parametrize("order", [1, -1])
def test_least_headroom_in_both_orders(order):
    devices = dict(list({"xa": mos(0.40, 0.15), "xb": mos(0.30, 0.15), "xc": mos(0.50, 0.15)}.items())[::order])
    assert least_headroom(saturation_rows(devices))[0] == "xb"


@pytest.mark.parametrize("out, missed", [
    (VCM_V + OUT_TOLERANCE_V - 1e-5, False),
    (VCM_V + OUT_TOLERANCE_V + 1e-5, True),
    (VCM_V - OUT_TOLERANCE_V + 1e-5, False),
    (VCM_V - OUT_TOLERANCE_V - 1e-5, True),
])
def test_out_tolerance(out, missed):
    rows = saturation_rows({"xm1": mos(0.5, 0.1)})
    assert bool(misses(rows, out, 100e-6)) == missed


@pytest.mark.parametrize("idd, missed", [(IDD_MAX_A - 1e-8, False), (IDD_MAX_A + 1e-8, True)])
def test_supply_limit(idd, missed):
    rows = saturation_rows({"xm1": mos(0.5, 0.1)})
    assert bool(misses(rows, VCM_V, idd)) == missed


@pytest.mark.parametrize("values", [
    {"vgs": 0.5, "vds": 0.5},
    {"vgs": 0.5, "vds": 0.5, "vdss": None},
    {"vgs": 0.5, "vds": "0.5", "vdss": 0.1},
    {"vgs": 0.5, "vds": float("nan"), "vdss": 0.1},
])
def test_missing_or_garbled_device_fails(values):
    with pytest.raises(CheckError):
        saturation_rows({"xm1": values})


def test_no_transistor_fails():
    with pytest.raises(CheckError, match="no transistor"):
        saturation_rows({"xcc": {"c": 1e-12}})


@pytest.mark.parametrize("out, idd", [(float("nan"), 100e-6), (VCM_V, None), ("0.6", 100e-6)])
def test_garbled_out_or_idd_fails(out, idd):
    with pytest.raises(CheckError):
        misses(saturation_rows({"xm1": mos(0.5, 0.1)}), out, idd)
