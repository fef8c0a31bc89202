# ============================================================================
# start.py   Compensation start values and passive sizers
# ============================================================================
import math
import re
from dataclasses import dataclass
from decimal import ROUND_HALF_EVEN, Decimal
from pathlib import Path

from segnest.spice import runner

GRID_UM     = Decimal("0.01")
RC_PER_GM10 = 2.0
RNMC_GBW_HZ = 10e6

NUMBER  = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRODUCT = re.compile(rf"{NUMBER}(?:\*{NUMBER})*")


class StartError(ValueError):
    pass


def positive(value, name):
    if (isinstance(value, bool) or not isinstance(value, (int, float))
            or not math.isfinite(value) or value <= 0):
        raise StartError(f"{name} {value!r} is not a positive number")
    return float(value)


# ----------------------------------------------------------------------------
# Start values
# ----------------------------------------------------------------------------
def nmc_start(gm1, gm7, gm10, cl):
    """CC1 and CC2 of nested Miller compensation in F, from Equations (2) and (3) of
    "Improved Frequency Compensation Technique for Three-Stage Amplifiers" (Section 1)."""
    gm1, gm7, gm10, cl = (positive(value, name) for value, name in
                          ((gm1, "gm1"), (gm7, "gm7"), (gm10, "gm10"), (cl, "cl")))
    return 4 * gm1 / gm10 * cl, 2 * gm7 / gm10 * cl


def nmcnr_start(gm1, gm7, gm10, cl):
    """CC1, CC2 in F and RC in ohm of nested Miller compensation with nulling resistor.

    RC is twice 1/gm10, so the zero moves to the left half plane at
    gm10/CC2 and stays there while RC and gm10 spread over the corners."""
    cc1, cc2 = nmc_start(gm1, gm7, gm10, cl)
    return cc1, cc2, RC_PER_GM10 / gm10


def proposed_start(gm8, gm10, cl):
    """CC of the proposed scheme, CL/n in F.

    The paper's text writes gm10 = n gm8, but only n = gm8/gm10 agrees with
    its Table 1 and its 2 pF for 10 pF, so that ratio is taken."""
    gm8, gm10, cl = (positive(value, name) for value, name in ((gm8, "gm8"), (gm10, "gm10"), (cl, "cl")))
    return cl / (gm8 / gm10)


def rnmc_start(gm1, gm6, gm9, cl, gbw=RNMC_GBW_HZ):
    """CC1 and CC2 of reversed nested Miller compensation, in F.

    The unity-gain loop with the RNMC transfer function, Equation (5) of
    "Improved Frequency Compensation Technique for Three-Stage Amplifiers"
    (Section 1), is placed as a third-order Butterworth. CC1 sets the GBW
    and CC2 puts the non-dominant pair at 2*sqrt(2) times it. gm9 is the
    transconductance of the whole third stage."""
    gm1, gm6, gm9, cl, gbw = (positive(value, name) for value, name in
                              ((gm1, "gm1"), (gm6, "gm6"), (gm9, "gm9"), (cl, "cl"), (gbw, "gbw")))
    omega = 2 * math.pi * gbw
    return gm1 / omega, gm6 * gm9 / (8 * omega ** 2 * cl)


def rnmc_second_stage(gm1, gm9, cl, gbw=RNMC_GBW_HZ):
    """gm6 for which the first-order term of the RNMC loop also lands on Butterworth with rnmc_start."""
    gm1, gm9, cl, gbw = (positive(value, name) for value, name in
                         ((gm1, "gm1"), (gm9, "gm9"), (cl, "cl"), (gbw, "gbw")))
    load = 2 * math.pi * gbw * cl
    return gm1 * (4 * load + gm9) / (load + gm1)


# ----------------------------------------------------------------------------
# Kit model files
# ----------------------------------------------------------------------------
def models_folder():
    return runner.kit_root() / "libs.tech" / "ngspice" / "models"


def read(folder, name):
    path = Path(folder) / name
    try:
        return path, path.read_text()
    except FileNotFoundError:
        raise StartError(f"{path}: no such file") from None
    except OSError as error:
        raise StartError(f"{path}: cannot be read ({error.strerror})") from None


def statements(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def block(lines, start, name, end, where):
    """The statements between '.START name' and '.END name', case-insensitive."""
    inside, found = False, []
    for line in lines:
        words = line.lower().split()
        if not inside and words[:2] == [start, name]:
            inside = True
        elif inside and words[0] == end:
            return found
        elif inside:
            found.append(line)
    raise StartError(f"{where}: no {start} {name} ... {end}")


def assignments(lines):
    """Every key=value of the statements, keys lower case, spaces around '=' allowed."""
    joined = " ".join(re.sub(r"\s*=\s*", "=", line) for line in lines)
    return {key.lower(): value for key, value in re.findall(r"(\w+)=(\S+)", joined)}


def value_of(values, key, where, least=None):
    text = values.get(key)
    if text is None:
        raise StartError(f"{where}: no {key}")
    if not PRODUCT.fullmatch(text):
        raise StartError(f"{where}: {key}={text} does not parse as a number")
    value = math.prod(float(factor) for factor in text.split("*"))
    if least is not None and not value > least:
        raise StartError(f"{where}: {key}={text} is not above {least:g}")
    return value


def name_of(values, key, expected, where):
    if values.get(key, "").lower() != expected:
        raise StartError(f"{where}: {key} is {values.get(key)!r}, not {expected}")


@dataclass(frozen=True)
class Cmim:
    area: float
    perimeter: float


@dataclass(frozen=True)
class Rppd:
    sheet: float
    end: float
    width_offset: float


def cmim_coefficients(folder=None, corner="typ"):
    """Area (F/um2) and perimeter (F/um) coefficients of cap_cmim from the kit's model files."""
    folder = models_folder() if folder is None else folder
    path, text = read(folder, "cornerCAP.lib")
    where = f"{path} section cap_{corner}"
    carea = value_of(assignments(block(statements(text), ".lib", f"cap_{corner}", ".endl", where)),
                     "cap_carea", where, least=0)

    path, text = read(folder, "capacitors_mod.lib")
    lines = statements(text)
    where = f"{path} subckt cap_cmim"
    subckt = block(lines, ".subckt", "cap_cmim", ".ends", where)
    scale = value_of(assignments(subckt), "sf", where, least=0)
    if not any(re.search(r"\bcmim_core\s+l=l/sf\s+w=w/sf\b", line, re.IGNORECASE) for line in subckt):
        raise StartError(f"{where}: no cmim_core instance with l=l/sf w=w/sf")

    model = [line for line in lines if re.match(r"\.model\s+cmim_core\s+c\b", line, re.IGNORECASE)]
    where = f"{path} model cmim_core"
    if len(model) != 1:
        raise StartError(f"{where}: found {len(model)} times, not once")
    values = assignments([model[0].replace("(", " ").replace(")", " ")])
    for key in ("narrow", "short"):
        if key in values:
            raise StartError(f"{where}: {key} is not handled")
    name_of(values, "cj", "cap_carea", where)
    cjsw = value_of(values, "cjsw", where)

    # The subcircuit hands the capacitor w/sf and l/sf, so a micron counts as 1e-6/sf.
    unit = 1e-6 / scale
    return Cmim(area=carea * unit ** 2, perimeter=cjsw * unit)


def rppd_coefficients(folder=None, corner="typ"):
    """Sheet resistance, end resistance (ohm um) and width offset (um) of rppd from the kit's model files."""
    folder = models_folder() if folder is None else folder
    path, text = read(folder, "cornerRES.lib")
    where = f"{path} section res_{corner}"
    sheet = value_of(assignments(block(statements(text), ".lib", f"res_{corner}", ".endl", where)),
                     "rsh_rppd", where, least=0)

    path, text = read(folder, "resistors_mod.lib")
    lines = statements(text)
    where = f"{path} subckt rppd"
    subckt = block(lines, ".subckt", "rppd", ".ends", where)
    values = assignments(line for line in subckt if line.lower().startswith(".param"))
    end = value_of(values, "rzspec", where)
    if not values.get("rz", "").lower().startswith("rzspec/w"):
        raise StartError(f"{where}: rz is {values.get('rz')!r}, not rzspec/w")
    weff = re.fullmatch(rf"w\+({NUMBER})", values.get("weff", ""), re.IGNORECASE)
    if not weff:
        raise StartError(f"{where}: weff is {values.get('weff')!r}, not w plus a number")

    model = [line for line in subckt if re.match(r"\.model\s+res_rppd\s+r3_cmc\b", line, re.IGNORECASE)]
    where = f"{path} model res_rppd"
    if len(model) != 1:
        raise StartError(f"{where}: found {len(model)} times, not once")
    card = assignments(model)
    name_of(card, "rsh", "rsh_rppd", where)
    name_of(card, "rc", "rz", where)

    # r3_cmc takes xw in um, on top of the subcircuit's own weff offset in m.
    offset = float(weff[1]) * 1e6 + value_of(card, "xw", where)
    return Rppd(sheet=sheet, end=end * 1e6, width_offset=offset)


# ----------------------------------------------------------------------------
# Sizers
# ----------------------------------------------------------------------------
def on_grid(value_um):
    steps = (Decimal(value_um) / GRID_UM).to_integral_value(ROUND_HALF_EVEN)
    return float(steps * GRID_UM)


def cmim_capacitance(w, l, coefficients=None):
    w, l = positive(w, "w"), positive(l, "l")
    kit = coefficients or cmim_coefficients()
    return kit.area * w * l + kit.perimeter * 2 * (w + l)


def cmim_side(capacitance, coefficients=None):
    """Side in um of the square cap_cmim nearest to capacitance (F), on GRID_UM."""
    capacitance = positive(capacitance, "capacitance")
    kit = coefficients or cmim_coefficients()
    edge = 4 * kit.perimeter
    side = on_grid((-edge + math.sqrt(edge ** 2 + 4 * kit.area * capacitance)) / (2 * kit.area))
    if side <= 0:
        raise StartError(f"capacitance {capacitance!r} is below one grid step of cap_cmim")
    return side


def rppd_resistance(w, l, coefficients=None):
    w, l = positive(w, "w"), positive(l, "l")
    kit = coefficients or rppd_coefficients()
    return kit.sheet * l / (w + kit.width_offset) + 2 * kit.end / w


def rppd_length(resistance, w, coefficients=None):
    """Length in um of an rppd of width w (um) nearest to resistance (ohm), on GRID_UM."""
    resistance, w = positive(resistance, "resistance"), positive(w, "w")
    kit = coefficients or rppd_coefficients()
    body = resistance - 2 * kit.end / w
    length = on_grid(body * (w + kit.width_offset) / kit.sheet) if body > 0 else 0.0
    if length <= 0:
        raise StartError(f"resistance {resistance!r} ohm is not above the two end resistances"
                         f" of an rppd {w:g} um wide ({2 * kit.end / w:.4g} ohm)")
    return length
