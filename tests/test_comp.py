# ============================================================================
# test_comp.py   Compensation capacitance bench
# ============================================================================
import ast
import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from segnest import spice
from segnest.sizing import start
from segnest.sizing.start import StartError

ROOT     = Path(__file__).resolve().parent.parent
SCRIPT   = ROOT / "benches" / "comp.py"
CASES    = ROOT / "tests" / "cases"
FIXTURES = ROOT / "tests" / "fixtures"
KIT      = start.models_folder()

EXTRACTED = FIXTURES / "comp_amp3_extracted.spice"

spec = importlib.util.spec_from_file_location("comp", SCRIPT)
comp = importlib.util.module_from_spec(spec)
spec.loader.exec_module(comp)

# Kit values by hand, from cornerCAP.lib (cap_carea per corner) and capacitors_mod.lib
# (cmim_core CJSW, sf=1e-6 so w and l count in um)
CAREA = {"typ": 1.5e-15, "wcs": 1.1 * 1.5e-15, "bcs": 0.9 * 1.5e-15}
CJSW  = 40e-18

# the corner's cap section, as the fixtures' headers name it
HEADERS = {"tt": "typ", "ss_hot": "wcs", "ff_cold": "bcs"}

FIGURE = re.compile(r"(?m)^(\w+) = (\S+)$")


def by_hand(w_um, l_um, corner="typ", m=1):
    return m * (CAREA[corner] * w_um * l_um + CJSW * 2 * (w_um + l_um))


def bench(*arguments, header=None, netlist=None):
    """Exit code, figures and stderr of comp.py run as signoff runs it."""
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    if header is not None:
        environment["SIGNOFF_HEADER"] = str(header)
    if netlist is not None:
        environment["SIGNOFF_NETLIST"] = str(netlist)
    done = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    return done.returncode, dict(FIGURE.findall(done.stdout)), done.stderr


# ----------------------------------------------------------------------------
# Kit reader against the sizer's
# ----------------------------------------------------------------------------
def test_bench_needs_no_package_beyond_the_standard_library():
    imported = set()
    for node in ast.walk(ast.parse(SCRIPT.read_text())):
        if isinstance(node, ast.Import):
            imported |= {alias.name.split(".")[0] for alias in node.names}
        elif isinstance(node, ast.ImportFrom):
            imported.add(node.module.split(".")[0])
    assert imported <= sys.stdlib_module_names, imported - sys.stdlib_module_names


@pytest.mark.parametrize("folder, corner", [
    (KIT,                    "typ"),
    (KIT,                    "wcs"),
    (KIT,                    "bcs"),
    (CASES / "models_other", "typ"),
    (CASES / "models_other", "bcs"),
])
def test_reader_agrees_with_the_sizer(folder, corner):
    sizer = start.cmim_coefficients(folder, corner)
    assert comp.cmim_coefficients(folder, corner) == pytest.approx((sizer.area, sizer.perimeter), rel=1e-12)


@pytest.mark.parametrize("folder, corner, message", [
    ("nokit",              "typ", "cornerCAP.lib: no such file"),
    ("models_other",       "wcs", "no .lib cap_wcs"),
    ("models_garbled",     "typ", "cap_carea=1.5E-15F does not parse"),
    ("models_broken_card", "typ", "model cmim_core: no cjsw"),
])
def test_reader_fails_where_the_sizer_fails(folder, corner, message):
    pattern = re.escape(message)
    with pytest.raises(StartError, match=pattern):
        start.cmim_coefficients(CASES / folder, corner)
    with pytest.raises(comp.CompError, match=pattern):
        comp.cmim_coefficients(CASES / folder, corner)


@pytest.mark.parametrize("corner", ["typ", "wcs", "bcs"])
def test_kit_coefficients_by_hand(corner):
    sizer = start.cmim_coefficients(KIT, corner)
    assert (sizer.area, sizer.perimeter) == pytest.approx((CAREA[corner], CJSW), rel=1e-12)


# ----------------------------------------------------------------------------
# Hand checks on the extracted netlist
# ----------------------------------------------------------------------------
def extracted_cc():
    found = [capacitor for capacitor in comp.capacitors(EXTRACTED) if capacitor.w == pytest.approx(36e-6)]
    assert len(found) == 1
    return found[0]


def test_extracted_cc_by_hand():
    capacitor = extracted_cc()
    value = comp.capacitance(capacitor, comp.cmim_coefficients(KIT, "typ"))
    print(f"\n{capacitor.name} 36 um square at cap_typ: bench {value * 1e12:.5f} pF, hand {by_hand(36, 36) * 1e12:.5f} pF")
    assert (capacitor.w, capacitor.l, capacitor.m) == pytest.approx((36e-6, 36e-6, 1))
    assert value == pytest.approx(by_hand(36, 36), rel=1e-9)
    assert value == pytest.approx(1.94976e-12, rel=1e-6)


@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
def test_extracted_cc_against_ngspice(corner, tmp_path):
    capacitor = extracted_cc()
    header = FIXTURES / f"comp_header_{corner}.spice"
    value = comp.capacitance(capacitor, comp.cmim_coefficients(*comp.cap_corner(header)))

    line = next(line for line in EXTRACTED.read_text().splitlines() if line.startswith(f"{capacitor.name} "))
    sizes = line.split("cap_cmim", 1)[1]
    deck = "\n".join([
        f"* {capacitor.name} of the extracted amp3 alone at 1 MHz",
        header.read_text(),
        f"xc    c     0     cap_cmim {sizes}",
        "vc    c     0     dc 0 ac 1",
        ".control",
        "ac lin 1 1e6 1e6",
        "let cap = -imag(i(vc))/(2*pi*1e6)",
        "print cap",
        ".endc",
        ".end", ""])
    simulated = spice.figures(spice.run(deck, tmp_path, "cmim"), ["cap"])["cap"]
    print(f"\n{line.strip()} at {corner}: bench {value * 1e12:.5f} pF, ngspice {simulated * 1e12:.5f} pF")
    assert simulated == pytest.approx(value, rel=0.02)


@pytest.mark.parametrize("corner", HEADERS)
def test_extracted_total_as_signoff_runs_it(corner):
    code, figures, errors = bench(header=FIXTURES / f"comp_header_{corner}.spice", netlist=EXTRACTED)
    assert code == 0, errors
    assert list(figures) == ["cc_total_pf"]
    expected = by_hand(36, 36, HEADERS[corner]) + by_hand(32, 32, HEADERS[corner])
    assert float(figures["cc_total_pf"]) == pytest.approx(expected * 1e12, abs=1e-4)


def test_parasitics_of_the_extraction_are_left_out():
    names = [capacitor.name for capacitor in comp.capacitors(EXTRACTED)]
    parasitics = [line for line in EXTRACTED.read_text().splitlines() if line.startswith("C")]
    assert sorted(names) == ["X39", "X64"]
    assert len(parasitics) > 100


# ----------------------------------------------------------------------------
# Sums
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("case, sizes", [
    ("comp_two",        [(20, 20, 1), (10, 30, 1)]),
    ("comp_three",      [(10, 10, 1), (25, 40, 1), (50, 5, 1)]),
    ("comp_multiplier", [(20, 20, 2), (10, 10, 1)]),
])
def test_every_capacitor_is_summed(case, sizes):
    code, figures, errors = bench(CASES / f"{case}.spice", "--cap", "typ")
    assert code == 0, errors
    expected = sum(by_hand(w, l, m=m) for w, l, m in sizes)
    assert float(figures["cc_total_pf"]) == pytest.approx(expected * 1e12, abs=1e-4)


def test_header_path_and_corner_are_followed():
    code, figures, errors = bench(CASES / "comp_two.spice", header=CASES / "comp_header_other.spice")
    assert code == 0, errors

    # models_other at cap_bcs, 0.8 * 2.0e-15 F/um2 and 50e-18 F/um
    expected = sum(1.6e-15 * w * l + 50e-18 * 2 * (w + l) for w, l in [(20, 20), (10, 30)])
    assert float(figures["cc_total_pf"]) == pytest.approx(expected * 1e12, abs=1e-4)


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("case, message", [
    ("comp_none",              "no cap_cmim instance"),
    ("comp_garbled_w",         "xc1 w: '36q' does not parse"),
    ("comp_garbled_l",         "xc1 l: cd_l names no .param"),
    ("comp_missing_l",         "xc1: no l"),
    ("comp_unitless",          "xc1 w: 36 is outside 0.1 um to 1000 um"),
    ("comp_unknown_parameter", "parameter sf is not handled"),
    ("comp_three_nodes",       "xc1 has 3 nodes"),
    ("comp_hierarchy",         "only a flat cell is read"),
    ("comp_two_cells",         "cap_cmim in 2 scopes"),
    ("comp_include",           "included files are not read"),
    ("comp_multiplier_zero",   "m=0 is not positive"),
    ("comp_unclosed",          ".subckt bad is not closed"),
    ("comp_param_loop",        ".param in a chain"),
    ("comp_binary",            "not a text file"),
])
def test_unreadable_netlist_fails(case, message):
    code, figures, errors = bench(CASES / f"{case}.spice", "--cap", "typ")
    assert code != 0
    assert figures == {}
    assert message in errors


@pytest.mark.parametrize("path, message", [
    ("tests/cases/comp_absent.spice", "no such file"),
    ("tests/cases",                   "cannot be read"),
])
def test_missing_netlist_fails(path, message):
    code, figures, errors = bench(ROOT / path, "--cap", "typ")
    assert code != 0
    assert figures == {}
    assert message in errors


@pytest.mark.parametrize("header, message", [
    ("comp_header_nocap",    "0 .lib lines of cornerCAP.lib"),
    ("comp_header_twice",    "2 .lib lines of cornerCAP.lib"),
    ("comp_header_mismatch", "names no cap_typ, cap_wcs or cap_bcs section"),
    ("comp_header_broken",   "model cmim_core: no cjsw"),
    ("comp_header_absent",   "no such file"),
])
def test_unusable_header_fails(header, message):
    code, figures, errors = bench(header=CASES / f"{header}.spice", netlist=CASES / "comp_two.spice")
    assert code != 0
    assert figures == {}
    assert message in errors


@pytest.mark.parametrize("arguments, header, netlist, message", [
    ([],                                 None,                                     None,      "SIGNOFF_NETLIST is not set"),
    ([],                                 FIXTURES / "comp_header_tt.spice",        None,      "SIGNOFF_NETLIST is not set"),
    ([CASES / "comp_two.spice"],         None,                                     None,      "SIGNOFF_HEADER is not set"),
    ([],                                 None,                                     EXTRACTED, "SIGNOFF_HEADER is not set"),
    ([],                                 "",                                       EXTRACTED, "SIGNOFF_HEADER is not set"),
])
def test_missing_environment_fails(arguments, header, netlist, message):
    code, figures, errors = bench(*arguments, header=header, netlist=netlist)
    assert code != 0
    assert figures == {}
    assert message in errors


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    code, figures, errors = bench(CASES / "comp_two.spice", "--cap", "typ")
    assert code != 0
    assert figures == {}
    assert "cornerCAP.lib: no such file" in errors


@pytest.mark.parametrize("links, inside", [(comp.PARAM_DEPTH, True), (comp.PARAM_DEPTH + 1, False)])
def test_param_chain_limit(links, inside):
    scope = {f"p{n}": f"{{p{n + 1}}}" for n in range(links - 1)} | {f"p{links - 1}": "20u"}
    if inside:
        assert comp.resolve("{p0}", [scope], "xc1 w") == "20u"
    else:
        with pytest.raises(comp.CompError, match=f"more than {comp.PARAM_DEPTH} .param in a chain"):
            comp.resolve("{p0}", [scope], "xc1 w")


@pytest.mark.parametrize("text, inside", [
    ("0.1u",   True),
    ("0.099u", False),
    ("1000u",  True),
    ("1001u",  False),
    ("1m",     True),
    ("1.01m",  False),
])
def test_side_limits(text, inside):
    if inside:
        assert comp.side(text, "xc1 w") == pytest.approx(float(text[:-1]) * {"u": 1e-6, "m": 1e-3}[text[-1]])
    else:
        with pytest.raises(comp.CompError, match="is outside 0.1 um to 1000 um"):
            comp.side(text, "xc1 w")
