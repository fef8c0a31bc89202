# ============================================================================
# test_start.py   Compensation start values and passive sizers
# ============================================================================
import math
from pathlib import Path

import pytest

from segnest import corners, linear, render, spice
from segnest.block import CL_F
from segnest.sizing import start
from segnest.sizing.start import StartError

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
GRID  = float(start.GRID_UM)
OMEGA = 2 * math.pi * start.RNMC_GBW_HZ

# ngspice prints six significant digits
PRINTED = 1e-5


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


# ----------------------------------------------------------------------------
# Table 1 of the paper
# ----------------------------------------------------------------------------
def test_proposed_with_table_1():
    assert start.proposed_start(800e-6, 160e-6, 10e-12) == pytest.approx(2e-12)


def test_nmc_with_table_1():
    cc1, cc2 = start.nmc_start(160e-6, 160e-6, 800e-6, 10e-12)
    assert (cc1, cc2) == pytest.approx((8e-12, 4e-12))
    assert cc1 + cc2 == pytest.approx(12e-12)


def test_nmcnr_with_table_1():
    assert start.nmcnr_start(160e-6, 160e-6, 800e-6, 10e-12) == pytest.approx((8e-12, 4e-12, 2500.0))


# ----------------------------------------------------------------------------
# Ratios in both orders
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("gm1, gm7, gm10, cc1, cc2", [
    (100e-6, 300e-6, 1e-3,   4e-12,   6e-12),
    (1e-3,   300e-6, 100e-6, 400e-12, 60e-12),
    (300e-6, 100e-6, 1e-3,   12e-12,  2e-12),
])
def test_nmc_ratios(gm1, gm7, gm10, cc1, cc2):
    assert start.nmc_start(gm1, gm7, gm10, 10e-12) == pytest.approx((cc1, cc2))


@pytest.mark.parametrize("gm1, gm7, gm10, rc", [
    (100e-6, 300e-6, 1e-3,   2000.0),
    (1e-3,   300e-6, 100e-6, 20000.0),
])
def test_nmcnr_resistor_follows_gm10_only(gm1, gm7, gm10, rc):
    assert start.nmcnr_start(gm1, gm7, gm10, 10e-12)[2] == pytest.approx(rc)


@pytest.mark.parametrize("gm8, gm10, cc", [(800e-6, 160e-6, 2e-12), (160e-6, 800e-6, 50e-12)])
def test_proposed_ratio(gm8, gm10, cc):
    assert start.proposed_start(gm8, gm10, 10e-12) == pytest.approx(cc)


@pytest.mark.parametrize("gm1, gm6, cc1, cc2", [
    (100e-6, 400e-6, 1.59155e-12, 1.26651e-12),
    (400e-6, 100e-6, 6.36620e-12, 0.31663e-12),
])
def test_rnmc_values(gm1, gm6, cc1, cc2):
    assert start.rnmc_start(gm1, gm6, 1e-3, 10e-12) == pytest.approx((cc1, cc2), rel=1e-5)


@pytest.mark.parametrize("gm1, gm9", [(100e-6, 1e-3), (1e-3, 100e-6), (150e-6, 2e-3)])
def test_rnmc_places_a_butterworth_loop(gm1, gm9):
    """With gm6 from rnmc_second_stage both terms of the RNMC denominator land on Butterworth."""
    gm6 = start.rnmc_second_stage(gm1, gm9, CL_F)
    cc1, cc2 = start.rnmc_start(gm1, gm6, gm9, CL_F)
    linear_term = cc2 * CL_F / (gm9 * cc1) - cc2 / gm6 + cc2 / gm9
    square_term = cc2 * CL_F / (gm6 * gm9)
    assert gm1 / cc1 == pytest.approx(OMEGA)
    assert linear_term == pytest.approx(1 / (2 * OMEGA))
    assert square_term == pytest.approx(1 / (8 * OMEGA ** 2))


def test_rnmc_second_stage_value():
    assert start.rnmc_second_stage(100e-6, 1e-3, 10e-12) == pytest.approx(482.38e-6, rel=1e-4)


# ----------------------------------------------------------------------------
# Garbled input
# ----------------------------------------------------------------------------
GARBLED = [0, 0.0, -1e-6, float("nan"), float("inf"), "1e-4", "10p", None, True]
FUNCTIONS = [
    (start.nmc_start,          (100e-6, 100e-6, 1e-3, 10e-12)),
    (start.nmcnr_start,        (100e-6, 100e-6, 1e-3, 10e-12)),
    (start.proposed_start,     (800e-6, 160e-6, 10e-12)),
    (start.rnmc_start,         (100e-6, 400e-6, 1e-3, 10e-12)),
    (start.rnmc_second_stage,  (100e-6, 1e-3, 10e-12)),
    (start.cmim_side,          (2e-12,)),
    (start.cmim_capacitance,   (10.0, 10.0)),
    (start.rppd_length,        (2000.0, 1.0)),
    (start.rppd_resistance,    (1.0, 10.0)),
]


@pytest.mark.parametrize("function, arguments", FUNCTIONS, ids=[row[0].__name__ for row in FUNCTIONS])
@pytest.mark.parametrize("bad", GARBLED, ids=repr)
def test_garbled_input_fails(function, arguments, bad):
    for index in range(len(arguments)):
        changed = list(arguments)
        changed[index] = bad
        with pytest.raises(StartError, match="is not a positive number"):
            function(*changed)


# ----------------------------------------------------------------------------
# Sizers
# ----------------------------------------------------------------------------
def half_step(side):
    """Capacitance between a square of side and one half a grid step larger."""
    return start.cmim_capacitance(side + GRID / 2, side + GRID / 2) - start.cmim_capacitance(side, side)


@pytest.mark.parametrize("capacitance", [0.1e-12, 2e-12, 4e-12])
def test_cmim_side_on_grid(capacitance):
    side = start.cmim_side(capacitance)
    assert round(side / GRID, 6) == round(side / GRID)
    assert abs(start.cmim_capacitance(side, side) - capacitance) <= half_step(side)


def test_cmim_side_just_inside_and_past_one_grid_step():
    assert start.cmim_side(start.cmim_capacitance(0.006, 0.006)) == pytest.approx(0.01)
    with pytest.raises(StartError, match="below one grid step"):
        start.cmim_side(start.cmim_capacitance(0.004, 0.004))


@pytest.mark.parametrize("resistance, width", [(1700.0, 1.0), (5000.0, 0.5), (500.0, 4.0)])
def test_rppd_length_on_grid(resistance, width):
    length = start.rppd_length(resistance, width)
    kit = start.rppd_coefficients()
    step = kit.sheet * GRID / 2 / (width + kit.width_offset)
    assert round(length / GRID, 6) == round(length / GRID)
    assert abs(start.rppd_resistance(width, length) - resistance) <= step * (1 + 1e-9)


def test_rppd_length_just_inside_and_past_the_end_resistances():
    ends = start.rppd_resistance(1.0, 1e-12)
    assert start.rppd_length(start.rppd_resistance(1.0, 0.006), 1.0) == pytest.approx(0.01)
    with pytest.raises(StartError, match="not above the two end resistances"):
        start.rppd_length(start.rppd_resistance(1.0, 0.004), 1.0)
    with pytest.raises(StartError, match="not above the two end resistances"):
        start.rppd_length(ends * 0.99, 1.0)


# ----------------------------------------------------------------------------
# Kit model files
# ----------------------------------------------------------------------------
def test_coefficients_are_read_from_the_files():
    cmim = start.cmim_coefficients(CASES / "models_other")
    rppd = start.rppd_coefficients(CASES / "models_other")
    assert (cmim.area, cmim.perimeter) == pytest.approx((2.0e-15, 50e-18))
    assert start.cmim_coefficients(CASES / "models_other", "bcs").area == pytest.approx(1.6e-15)
    assert (rppd.sheet, rppd.end, rppd.width_offset) == pytest.approx((300.0, 40.0, 0.03))


@pytest.mark.parametrize("reader, folder, corner, message", [
    (start.cmim_coefficients, "nokit",              "typ", "cornerCAP.lib: no such file"),
    (start.rppd_coefficients, "nokit",              "typ", "cornerRES.lib: no such file"),
    (start.cmim_coefficients, "models_other",       "wcs", "no .lib cap_wcs"),
    (start.rppd_coefficients, "models_other",       "bcs", "no .lib res_bcs"),
    (start.cmim_coefficients, "models_garbled",     "typ", "cap_carea=1.5E-15F does not parse"),
    (start.rppd_coefficients, "models_garbled",     "typ", "no rsh_rppd"),
    (start.cmim_coefficients, "models_broken_card", "typ", "model cmim_core: no cjsw"),
    (start.rppd_coefficients, "models_broken_card", "typ", "subckt rppd: no rzspec"),
])
def test_missing_or_garbled_kit_files_fail(reader, folder, corner, message):
    with pytest.raises(StartError, match=message.replace(".", r"\.")):
        reader(CASES / folder, corner)


def test_sizer_without_a_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(StartError, match="no such file"):
        start.cmim_side(2e-12)
    with pytest.raises(StartError, match="no such file"):
        start.rppd_length(2000.0, 1.0)


# ----------------------------------------------------------------------------
# Formulas against ngspice
# ----------------------------------------------------------------------------
def test_cmim_formula_against_ngspice(tmp_path):
    side = start.cmim_side(2e-12)
    deck = "\n".join([
        "* one cap_cmim at 1 MHz",
        *corners.parse("tt").libraries(),
        f"xc1   c1    0     cap_cmim w={side}u l={side}u",
        "vc1   c1    0     dc 0 ac 1",
        ".control",
        "ac lin 1 1e6 1e6",
        "let cap = abs(imag(i(vc1)))/(2*pi*1e6)",
        "print cap",
        ".endc",
        ".end", ""])
    simulated = spice.figures(spice.run(deck, tmp_path, "cmim"), ["cap"])["cap"]
    print(f"\ncap_cmim {side} um square: formula {start.cmim_capacitance(side, side) * 1e12:.5f} pF,"
          f" ngspice {simulated * 1e12:.5f} pF")
    assert simulated == pytest.approx(start.cmim_capacitance(side, side), rel=0.01)
    assert simulated == pytest.approx(2e-12, rel=0.01)


def test_rppd_formula_against_ngspice(tmp_path):
    length = start.rppd_length(1700.0, 1.0)
    deck = "\n".join([
        "* one rppd at 0.1 V",
        *corners.parse("tt").libraries(),
        f"xr1   r1    0     0     rppd w=1u l={length}u",
        "vr1   r1    0     dc 0.1",
        ".control",
        "op",
        "let res = 0.1/abs(i(vr1))",
        "print res",
        ".endc",
        ".end", ""])
    simulated = spice.figures(spice.run(deck, tmp_path, "rppd"), ["res"])["res"]
    print(f"\nrppd 1 um by {length} um: formula {start.rppd_resistance(1.0, length):.1f} ohm,"
          f" ngspice {simulated:.1f} ohm")
    assert simulated == pytest.approx(start.rppd_resistance(1.0, length), rel=0.02)
    assert simulated == pytest.approx(1700.0, rel=0.02)


# ----------------------------------------------------------------------------
# Committed sizes against the start values
# ----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def operating_points(tmp_path_factory):
    found = {}

    def get(cell):
        if cell not in found:
            text = render.render(ROOT / "sizes" / f"{cell}.toml")
            folder = tmp_path_factory.mktemp(cell)
            found[cell] = linear.operating_point(text, corners.parse("tt"), folder, cell=cell)[2]["devices"]
        return found[cell]
    return get


def gm(devices, name):
    return devices["x" + name]["gm"]


def held(devices, name, target):
    simulated = devices["x" + name]["c"]
    side = start.cmim_side(target)
    print(f"{name}: start {target * 1e12:.4f} pF, sizer gives a {side} um square, ngspice {simulated * 1e12:.4f} pF")
    assert abs(simulated - target) <= half_step(side) + PRINTED * target


@pytest.mark.parametrize("cell", ["nmc", "nmcnr"])
def test_nmc_capacitors_hold_the_start_values(cell, operating_points):
    devices = operating_points(cell)
    gm1 = (gm(devices, "m1") + gm(devices, "m2")) / 2
    cc1, cc2, rc = start.nmcnr_start(gm1, gm(devices, "m7"), gm(devices, "m10"), CL_F)
    print(f"\n{cell}: gm1 {gm1 * 1e6:.1f} uA/V, gm7 {gm(devices, 'm7') * 1e6:.1f} uA/V,"
          f" gm10 {gm(devices, 'm10') * 1e6:.1f} uA/V")
    held(devices, "cc1", cc1)
    held(devices, "cc2", cc2)
    if cell == "nmcnr":
        kit = start.rppd_coefficients()
        simulated = devices["xrc"]["r"]
        step = kit.sheet * GRID / 2 / (1.0 + kit.width_offset)
        print(f"rc: start {rc:.1f} ohm (2/gm10), ngspice {simulated:.1f} ohm")
        assert abs(simulated - rc) <= step + PRINTED * rc
        assert simulated > 1 / gm(devices, "m10")


def test_rnmc_capacitors_hold_the_hand_estimate(operating_points):
    devices = operating_points("rnmc")
    gm1 = (gm(devices, "m1") + gm(devices, "m2")) / 2
    third = gm(devices, "m7") * gm(devices, "m9") / gm(devices, "m8")
    cc1, cc2 = start.rnmc_start(gm1, gm(devices, "m6"), third, CL_F)
    wanted = start.rnmc_second_stage(gm1, third, CL_F)
    print(f"\nrnmc: gm1 {gm1 * 1e6:.1f} uA/V, gm6 {gm(devices, 'm6') * 1e6:.1f} uA/V"
          f" against {wanted * 1e6:.1f} uA/V for Butterworth, third stage {third * 1e6:.1f} uA/V")
    held(devices, "cc1", cc1)
    held(devices, "cc2", cc2)


def test_amp3_capacitor_against_cl_over_n(operating_points):
    devices = operating_points("amp3")
    n = gm(devices, "m8") / gm(devices, "m10")
    cc = devices["xcc"]["c"]
    print(f"\namp3: n = gm8/gm10 = {n:.3f}, CL/n = {start.proposed_start(gm(devices, 'm8'), gm(devices, 'm10'), CL_F) * 1e12:.3f} pF,"
          f" CC = {cc * 1e12:.3f} pF")
