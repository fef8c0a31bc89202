#!/usr/bin/env python3
# ============================================================================
# comp.py   Total cap_cmim capacitance of one cell
# ============================================================================
import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

KIT         = "ihp-sg13g2"
CAP_CORNERS = ("typ", "wcs", "bcs")

# A side outside this range is taken as a lost or wrong scale suffix (w=36 is 36 m).
SIDE_MIN_M  = 0.1e-6
SIDE_MAX_M  = 1e-3

# Instance parameters of the kit's cap_cmim that leave its nominal capacitance alone
INERT       = ("mm_ok", "ic")
PARAM_DEPTH = 20

NUMBER  = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRODUCT = re.compile(rf"{NUMBER}(?:\*{NUMBER})*")
SCALED  = re.compile(rf"({NUMBER})(meg|mil|[tgkmunpf])?", re.IGNORECASE)
NAME    = re.compile(r"[a-z_][a-z0-9_]*")
SCALE   = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
           "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class CompError(Exception):
    pass


@dataclass(frozen=True)
class Capacitor:
    name: str
    w: float
    l: float
    m: float


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------
def read(path):
    path = Path(path)
    try:
        return path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise CompError(f"{path}: no such file") from None
    except UnicodeDecodeError:
        raise CompError(f"{path}: not a text file") from None
    except OSError as error:
        raise CompError(f"{path}: cannot be read ({error.strerror})") from None


def statements(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r";|\s\$", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def assignments(lines):
    """Every key=value of the statements, keys lower case, spaces around '=' allowed."""
    joined = " ".join(re.sub(r"\s*=\s*", "=", line) for line in lines)
    return {key.lower(): value for key, value in re.findall(r"(\w+)=(\S+)", joined)}


# ----------------------------------------------------------------------------
# Kit coefficients
# ----------------------------------------------------------------------------
# Same rules as the sizer's reader in segnest.sizing.start. signoff starts benches under a
# python3 without the project's venv, so segnest cannot be imported here, and
# tests/test_comp.py holds the two readers together instead.
def models_folder():
    return Path(os.environ.get("PDK_ROOT") or "/opt/pdk") / KIT / "libs.tech" / "ngspice" / "models"


def block(lines, start, name, end, where):
    inside, found = False, []
    for line in lines:
        words = line.lower().split()
        if not inside and words[:2] == [start, name]:
            inside = True
        elif inside and words[0] == end:
            return found
        elif inside:
            found.append(line)
    raise CompError(f"{where}: no {start} {name} ... {end}")


def product(values, key, where, least=None):
    text = values.get(key)
    if text is None:
        raise CompError(f"{where}: no {key}")
    if not PRODUCT.fullmatch(text):
        raise CompError(f"{where}: {key}={text} does not parse as a number")
    value = math.prod(float(factor) for factor in text.split("*"))
    if least is not None and not value > least:
        raise CompError(f"{where}: {key}={text} is not above {least:g}")
    return value


def cmim_coefficients(folder, corner):
    """Area (F/um2) and perimeter (F/um) coefficients of cap_cmim at cap_CORNER."""
    path = Path(folder) / "cornerCAP.lib"
    where = f"{path} section cap_{corner}"
    section = block(statements(read(path)), ".lib", f"cap_{corner}", ".endl", where)
    carea = product(assignments(section), "cap_carea", where, least=0)

    path = Path(folder) / "capacitors_mod.lib"
    lines = statements(read(path))
    where = f"{path} subckt cap_cmim"
    subckt = block(lines, ".subckt", "cap_cmim", ".ends", where)
    scale = product(assignments(subckt), "sf", where, least=0)
    if not any(re.search(r"\bcmim_core\s+l=l/sf\s+w=w/sf\b", line, re.IGNORECASE) for line in subckt):
        raise CompError(f"{where}: no cmim_core instance with l=l/sf w=w/sf")

    model = [line for line in lines if re.match(r"\.model\s+cmim_core\s+c\b", line, re.IGNORECASE)]
    where = f"{path} model cmim_core"
    if len(model) != 1:
        raise CompError(f"{where}: found {len(model)} times, not once")
    values = assignments([model[0].replace("(", " ").replace(")", " ")])
    for key in ("narrow", "short"):
        if key in values:
            raise CompError(f"{where}: {key} is not handled")
    if values.get("cj", "").lower() != "cap_carea":
        raise CompError(f"{where}: cj is {values.get('cj')!r}, not cap_carea")
    cjsw = product(values, "cjsw", where)

    # The subcircuit hands the capacitor w/sf and l/sf, so a micron counts as 1e-6/sf.
    unit = 1e-6 / scale
    return carea * unit ** 2, cjsw * unit


def cap_corner(header):
    """Models folder and cap corner of the cornerCAP.lib line in a signoff header."""
    found = []
    for line in statements(read(header)):
        words = line.split()
        if words[0].lower() == ".lib" and len(words) >= 2 and Path(words[1]).name.lower() == "cornercap.lib":
            found.append(words)
    if len(found) != 1:
        raise CompError(f"{header}: {len(found)} .lib lines of cornerCAP.lib, not one")
    words = found[0]
    sections = {f"cap_{corner}": corner for corner in CAP_CORNERS}
    if len(words) != 3 or words[2].lower() not in sections:
        # Mismatch sections draw each capacitor at random, which a nominal sum cannot follow.
        raise CompError(f"{header}: {' '.join(words)} names no cap_typ, cap_wcs or cap_bcs section")
    path = Path(words[1])
    if not path.is_absolute():
        path = Path(header).parent / path
    return path.parent, sections[words[2].lower()]


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
def number(text, where):
    match = SCALED.fullmatch(text)
    if not match:
        raise CompError(f"{where}: {text!r} does not parse as a SPICE number")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def side(text, where):
    value = number(text, where)
    if not SIDE_MIN_M <= value <= SIDE_MAX_M:
        raise CompError(f"{where}: {text} is outside {SIDE_MIN_M * 1e6:g} um to {SIDE_MAX_M * 1e6:g} um")
    return value


def resolve(text, scopes, where):
    """A number, or a .param name (bare or in braces) followed down to one."""
    for _ in range(PARAM_DEPTH + 1):
        if text.startswith("{") and text.endswith("}"):
            text = text[1:-1].strip()
        name = text.lower()
        if not NAME.fullmatch(name):
            return text
        for scope in scopes:
            if name in scope:
                text = scope[name]
                break
        else:
            raise CompError(f"{where}: {text} names no .param")
    raise CompError(f"{where}: more than {PARAM_DEPTH} .param in a chain")


def capacitors(netlist):
    """Every cap_cmim instance of a flat netlist, with w and l in m."""
    text = read(netlist)
    params, subckts, stack, found, uses = {None: {}}, set(), [None], [], []
    for line in statements(text):
        words = re.sub(r"\s*=\s*", "=", line).split()
        keyword = words[0].lower()

        # Definitions and scope
        if keyword in (".include", ".inc", ".lib"):
            raise CompError(f"{netlist}: {line!r}: included files are not read")
        if keyword == ".subckt":
            if len(words) < 2:
                raise CompError(f"{netlist}: {line!r} names no subcircuit")
            name = words[1].lower()
            subckts.add(name)
            stack.append(name)
            params[name] = {key.lower(): value for key, value in
                            (word.split("=", 1) for word in words[2:] if "=" in word)}
        elif keyword.startswith(".ends"):
            if len(stack) == 1:
                raise CompError(f"{netlist}: {line!r} closes no .subckt")
            stack.pop()
        elif keyword == ".param":
            params[stack[-1]].update(assignments([line]))

        # Instances
        elif keyword.startswith("x"):
            positional = [word for word in words if "=" not in word]
            model = positional[-1].lower()
            uses.append((words[0], model))
            if model == "cap_cmim":
                if len(positional) != 4:
                    raise CompError(f"{netlist}: {words[0]} has {len(positional) - 2} nodes, cap_cmim has 2")
                values = dict(word.split("=", 1) for word in words if "=" in word)
                found.append((stack[-1], words[0], {key.lower(): value for key, value in values.items()}))

    if len(stack) != 1:
        raise CompError(f"{netlist}: .subckt {stack[-1]} is not closed")
    if not found:
        raise CompError(f"{netlist}: no cap_cmim instance")
    nested = [f"{name} ({model})" for name, model in uses if model in subckts]
    if nested:
        raise CompError(f"{netlist}: {', '.join(nested)} instantiate subcircuits of the netlist; "
                        f"only a flat cell is read")
    owners = {scope for scope, _, _ in found}
    if len(owners) > 1:
        raise CompError(f"{netlist}: cap_cmim in {len(owners)} scopes; only one cell is read")

    result = []
    for scope, name, values in found:
        where = f"{netlist}: {name}"
        unknown = sorted(set(values) - {"w", "l", "m", *INERT})
        if unknown:
            raise CompError(f"{where}: parameter {', '.join(unknown)} is not handled")
        scopes = [params[scope], params[None]] if scope is not None else [params[None]]
        sides = {}
        for key in ("w", "l"):
            if key not in values:
                raise CompError(f"{where}: no {key}")
            sides[key] = side(resolve(values[key], scopes, f"{where} {key}"), f"{where} {key}")
        multiplier = number(resolve(values.get("m", "1"), scopes, f"{where} m"), f"{where} m")
        if not (math.isfinite(multiplier) and multiplier > 0):
            raise CompError(f"{where}: m={values['m']} is not positive")
        result.append(Capacitor(name, sides["w"], sides["l"], multiplier))
    return result


def capacitance(capacitor, coefficients):
    area, perimeter = coefficients
    w, l = capacitor.w * 1e6, capacitor.l * 1e6
    return capacitor.m * (area * w * l + perimeter * 2 * (w + l))


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise CompError(f"{name} is not set; give the netlist as argument and the corner with --cap")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="comp.py", description="Sum of the cap_cmim of a cell netlist, in pF.")
    parser.add_argument("netlist", nargs="?", help="netlist, default $SIGNOFF_NETLIST")
    parser.add_argument("--cap", choices=CAP_CORNERS, help="cap corner, default the one of $SIGNOFF_HEADER")
    options = parser.parse_args(argv)

    try:
        netlist = options.netlist or environment("SIGNOFF_NETLIST")
        if options.cap:
            folder, corner = models_folder(), options.cap
        else:
            folder, corner = cap_corner(environment("SIGNOFF_HEADER"))
        found = capacitors(netlist)
        coefficients = cmim_coefficients(folder, corner)
    except CompError as error:
        print(f"comp: {error}", file=sys.stderr)
        return 1

    total = 0.0
    print(f"* cap_{corner}, {folder}")
    for capacitor in found:
        value = capacitance(capacitor, coefficients)
        total += value
        print(f"* {capacitor.name:<8} w {capacitor.w * 1e6:9.3f} um  l {capacitor.l * 1e6:9.3f} um"
              f"  m {capacitor.m:g}  {value * 1e12:8.4f} pF")
    print(f"cc_total_pf = {total * 1e12:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
