# ============================================================================
# linear.py   Small-signal model of a block from its operating point
# ============================================================================
"""Linearise a transistor netlist at an ngspice operating point, then find
the poles of the linear model with ngspice .pz and, as a second method, with
the generalised eigenvalues of its nodal matrices."""

import importlib.util
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from segnest import spice
from segnest.block import CL_F, IBIAS_A, PORTS, VCM_V
from segnest.corners import from_limits

ROOT   = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "amp3.limits.toml"
POLE   = re.compile(r"pole\((\d+)\) = (\S+),(\S+)")

MOS_PARAMETERS = ["ids", "gm", "gds", "gmb", "vgs", "vds", "vth", "vdss", "cgsol", "cgdol", "cjs", "cjd",
                  *(f"c{i}{j}" for i in "gdsb" for j in "gdsb")]


class LinearError(spice.SpiceError):
    pass


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

def corners(path=LIMITS):
    return from_limits(path)


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

@dataclass
class Device:
    name: str
    nodes: list
    model: str
    params: dict = field(default_factory=dict)


def parse_subckt(text, cell="amp3"):
    """The devices and ports of one subcircuit of a flat netlist, with its .param values put in."""
    lines, inside, ports, devices, values = text.replace("\n+", " ").splitlines(), False, None, [], {}
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            inside, ports = True, words[2:]
            continue
        if inside and words[0].lower().startswith(".ends"):
            break
        if inside and words[0].lower() == ".param":
            values.update(word.lower().split("=", 1) for word in words[1:])
        elif inside:
            positional = [word for word in words[1:] if "=" not in word]
            params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            for key, value in params.items():
                if value.startswith("{"):
                    name = value.strip("{}")
                    if name not in values:
                        raise LinearError(f"{words[0]}: {key}={value} names no .param of {cell}")
                    params[key] = values[name]
            devices.append(Device(words[0].lower(), positional[:-1], positional[-1].lower(), params))
    if ports is None:
        raise LinearError(f"no .subckt {cell} in the netlist")
    return ports, devices


# ----------------------------------------------------------------------------
# Operating point
# ----------------------------------------------------------------------------

def run_ngspice(deck, folder, name):
    try:
        return spice.run(deck, folder, name)
    except spice.SpiceError as error:
        raise LinearError(str(error)) from None


def run_bench(name, netlist, folder, corner=None):
    """A deck of benches/ on the given netlist, with the corner's libraries in place of its own; ngspice's output."""
    path = ROOT / "benches" / f"{name}.sp"
    if not path.is_file():
        raise LinearError(f"no bench {path.name}")
    deck, found = re.subn(r"(?m)^\.include .*amp3\.spice\s*$", f".include {Path(netlist).resolve()}", path.read_text())
    if found != 1:
        raise LinearError(f"bench {name} does not include amp3.spice once")
    if corner is not None:
        deck = re.sub(r"(?m)^\.lib .*\n", "", deck)
        deck = deck.replace(".control", "\n".join([*corner.libraries(), f".temp {corner.temp}", ".control"]), 1)
    return run_ngspice(deck, folder, name if corner is None else f"{name}_{corner.name}")


def bench_script(name):
    """A post script of benches/ as a module, loaded afresh on every call."""
    path = ROOT / "benches" / f"{name}.py"
    if not path.is_file():
        raise LinearError(f"no post script {path.name}")
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def loop_post():
    return bench_script("loop_post")


def operating_point(netlist_text, corner, folder, cell="amp3", offset=0.0):
    """Device parameters in the unity-gain follower, plus the value of every passive.

    A nonzero offset in V drives INN from OUT through a DC source, INN = OUT + offset, so the loop
    sets OUT near VCM less the offset. With offset 0 INN is tied to OUT."""
    if isinstance(offset, bool) or not isinstance(offset, (int, float)) or not math.isfinite(offset):
        raise LinearError(f"offset {offset!r} is not a finite number of volts")
    ports, devices = parse_subckt(netlist_text, cell)
    prints, extra = [], []
    for device in devices:
        if device.model.startswith("sg13_lv_"):
            inner = f"@n.xdut.{device.name}.n{device.model}"
            prints += [f"print {inner}[{parameter}]" for parameter in MOS_PARAMETERS]
        elif device.model == "cap_cmim":
            size = " ".join(f"{key}={value}" for key, value in device.params.items())
            extra.append(f"xc_{device.name} cp_{device.name} 0 cap_cmim {size}")
            extra.append(f"vc_{device.name} cp_{device.name} 0 dc 0 ac 1")
            prints.append(f"print imag(i(vc_{device.name}))/(2*pi*1e6)")
        elif device.model == "rppd":
            size = " ".join(f"{key}={value}" for key, value in device.params.items())
            extra.append(f"xr_{device.name} rp_{device.name} 0 0 rppd {size}")
            extra.append(f"vr_{device.name} rp_{device.name} 0 dc 0.1")
    nodes = sorted({node for device in devices for node in device.nodes} - set(ports))
    deck = "\n".join([
        "* operating point for the linear model",
        *corner.libraries(),
        netlist_text,
        f".temp {corner.temp:g}",
        f"vdd   vdd   0     {corner.vdd}",
        f"vin   inp   0     {VCM_V:g}",
        f"ib    vdd   ibias {IBIAS_A:g}",
        *([f"xdut  vdd   0     inp   out   out   ibias {cell}"] if offset == 0 else
          [f"xdut  vdd   0     inp   inn   out   ibias {cell}", f"voff  inn   out   {offset:.12g}"]),
        f"cl    out   0     {CL_F:g}",
        *extra,
        ".control",
        "op",
        "print " + " ".join(f"v(xdut.{node})" for node in nodes) + " v(out) i(vdd)",
        *[f"print -i(vr_{device.name})" for device in devices if device.model == "rppd"],
        *[line for line in prints if "i(vc_" not in line],
        "ac lin 1 1e6 1e6",
        *[line for line in prints if "i(vc_" in line],
        ".endc",
        ".end", ""])
    text = run_ngspice(deck, folder, f"op_{corner.name}")
    values = {}
    for key, value in re.findall(r"(?m)^(\S+) = (\S+)", text):
        try:
            values[key.lower()] = float(value.split(",")[-1]) if "," in value else float(value)
        except ValueError:
            raise LinearError(f"{folder}: {key} is not a number: {value!r}") from None
    try:
        result = {"nodes": {node: values[f"v(xdut.{node})"] for node in nodes}, "idd": -values["i(vdd)"], "devices": {}}
        result["nodes"]["out"] = values["v(out)"]
    except KeyError as missing:
        raise LinearError(f"{folder}: ngspice printed no {missing}") from None
    for device in devices:
        if device.model.startswith("sg13_lv_"):
            inner = f"@n.xdut.{device.name}.n{device.model}"
            try:
                result["devices"][device.name] = {p: values[f"{inner}[{p}]".lower()] for p in MOS_PARAMETERS}
            except KeyError as missing:
                raise LinearError(f"{folder}: ngspice printed no {missing} for {device.name}") from None
        elif device.model == "cap_cmim":
            # ngspice counts a source's current into its + terminal, so the charging current reads negative
            result["devices"][device.name] = {"c": -_measured(values, f"imag(i(vc_{device.name}))/(2*pi*1e6)", -1, folder)}
        elif device.model == "rppd":
            result["devices"][device.name] = {"r": 0.1 / _measured(values, f"-i(vr_{device.name})", 1, folder)}
    return ports, devices, result


def _measured(values, key, sign, folder):
    if key not in values:
        raise LinearError(f"{folder}: ngspice printed no {key}")
    value = values[key]
    if not (math.isfinite(value) and value * sign > 0):
        raise LinearError(f"{folder}: {key} = {value:g} is not a passive's value")
    return value


# ----------------------------------------------------------------------------
# Linear netlist
# ----------------------------------------------------------------------------

def linear_elements(devices, op):
    """Elements of the small-signal model as (kind, name, nodes, value).

    kind is R, C, G (a transconductance from a control pair) or D (a
    transcapacitance, a current of value times the control pair's rate of
    change). A transistor keeps its whole quasi-static capacitance matrix,
    because two-terminal capacitors alone lose 40 deg of phase against the
    transistor circuit at 300 MHz."""
    elements = []
    for device in devices:
        values = op["devices"][device.name]
        if device.model.startswith("sg13_lv_"):
            d, g, s, b = device.nodes
            n = device.name
            terminal = {"g": g, "d": d, "s": s, "b": b}
            elements += [
                ("G", f"gm_{n}", (d, s, g, s), values["gm"]),
                ("G", f"gmb_{n}", (d, s, b, s), values["gmb"]),
                ("R", f"rds_{n}", (d, s), 1.0 / values["gds"]),
                ("C", f"cgsol_{n}", (g, s), values["cgsol"]),
                ("C", f"cgdol_{n}", (g, d), values["cgdol"]),
                ("C", f"cjd_{n}", (d, b), values["cjd"]),
                ("C", f"cjs_{n}", (s, b), values["cjs"]),
            ]
            # Nodal capacitance matrix: cii on the diagonal, -cij off it, in ngspice's convention
            matrix = {(i, j): values[f"c{i}{j}"] * (1 if i == j else -1) for i in "gdsb" for j in "gdsb"}
            for i, j in (("g", "d"), ("g", "s"), ("g", "b"), ("d", "s"), ("d", "b"), ("s", "b")):
                symmetric = -(matrix[i, j] + matrix[j, i]) / 2
                elements.append(("C", f"c{i}{j}_{n}", (terminal[i], terminal[j]), symmetric))
            for i in "gdb":
                for j in "gdb":
                    skew = (matrix[i, j] - matrix[j, i]) / 2
                    if i != j and skew:
                        elements.append(("D", f"t{i}{j}_{n}", (terminal[i], s, terminal[j], s), skew))
        elif device.model == "cap_cmim":
            elements.append(("C", f"c_{device.name}", tuple(device.nodes[:2]), values["c"]))
        elif device.model == "rppd":
            elements.append(("R", f"r_{device.name}", tuple(device.nodes[:2]), values["r"]))
        else:
            raise LinearError(f"no linear model for {device.name} ({device.model})")
    return elements


def linear_subckt(ports, elements, cell="amp3_lin"):
    lines, rates = [f".subckt {cell} {' '.join(ports)}"], {}
    for kind, name, nodes, value in elements:
        if kind in "RC":
            lines.append(f"{kind.lower()}{name} {nodes[0]} {nodes[1]} {value:.6e}")
        elif kind == "G":
            lines.append(f"g{name} {' '.join(nodes)} {value:.6e}")
        else:
            # Rate of change of the control pair as the current of a 1 F capacitor, shared by every user
            control = (nodes[2], nodes[3])
            if control not in rates:
                rate = f"rate{len(rates)}"
                rates[control] = rate
                lines += [f"e{rate} {rate}_a 0 {control[0]} {control[1]} 1",
                          f"c{rate} {rate}_a {rate}_b 1",
                          f"v{rate} {rate}_b 0 0"]
            lines.append(f"f{name} {nodes[0]} {nodes[1]} v{rates[control]} {value:.6e}")
    lines.append(f".ends {cell}")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Poles
# ----------------------------------------------------------------------------

def bench_lines(loop, cell="amp3_lin"):
    """Supplies are AC grounds and the reference is an ideal current source, so IBIAS is left open."""
    inn = "out" if loop == "closed" else "0"
    return [f"xdut 0 0 inp {inn} out ibias {cell}", f"cl out 0 {CL_F:g}", "vin inp 0 dc 0 ac 1", "rib ibias 0 1e12"]


def pz_ngspice(subckt, folder, loop):
    deck = "\n".join(["* poles of the linear model", subckt, *bench_lines(loop), ".control",
                      "pz inp 0 out 0 vol pol", "print all", ".endc", ".end", ""])
    text = run_ngspice(deck, folder, f"pz_{loop}")
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith("pole")]

    # print all names the only vector of a one-pole plot "all", not "pole(1)"
    if not lines:
        lines = ["pole(1)" + line.strip()[3:] for line in text.splitlines() if line.strip().startswith("all = ")]
    poles = []
    for number, line in enumerate(lines, start=1):
        match = POLE.fullmatch(line)
        try:
            if not match or int(match[1]) != number:
                raise ValueError
            pole = complex(float(match[2]), float(match[3]))
        except ValueError:
            raise LinearError(f"{folder}: unparsed .pz line {line!r}") from None
        if not (math.isfinite(pole.real) and math.isfinite(pole.imag)):
            raise LinearError(f"{folder}: .pz pole {line!r} is not finite")
        poles.append(pole)
    if not poles:
        raise LinearError(f"{folder}: .pz gave no poles")
    return [pole / (2 * math.pi) for pole in poles]


def re_pairs(text, word):
    return re.findall(rf"(?m)^{word}\(\d+\) = (\S+),(\S+)", text)


def nodal_matrices(elements, grounded, alias=None):
    """Conductance and capacitance matrices of the model with CL at OUT, and each node's index."""
    alias, index = alias or {}, {}

    def node(name):
        name = alias.get(name, name)
        if name in grounded:
            return None
        return index.setdefault(name, len(index))

    stamps = [(kind, [node(n) for n in nodes], value) for kind, _, nodes, value in elements]
    stamps.append(("C", [node("OUT"), None], CL_F))
    size = len(index)
    conductance, capacitance = numpy.zeros((size, size)), numpy.zeros((size, size))
    for kind, nodes, value in stamps:
        matrix = capacitance if kind in "CD" else conductance
        pairs = nodes + nodes if kind in "RC" else nodes
        _stamp(matrix, *pairs, 1.0 / value if kind == "R" else value)
    # IBIAS hangs on an ideal current source, so give it the bench's 1e12 ohm
    if "IBIAS" in index:
        conductance[index["IBIAS"], index["IBIAS"]] += 1e-12
    return conductance, capacitance, index


def pz_matrices(ports, elements, loop):
    """Poles from det(G + sC) = 0 over the nodal matrices, in Hz."""
    grounded = {"0", "VDD", "VSS", "INP"} | ({"INN"} if loop == "open" else set())
    conductance, capacitance, _ = nodal_matrices(elements, grounded, {"INN": "OUT"} if loop == "closed" else {})
    # Nodes with no capacitance give infinite roots, which are dropped.
    return [root / (2 * math.pi) for root in _generalised(-conductance, capacitance)]


def _generalised(a, b):
    """Finite roots s of det(a - s b) = 0."""
    inverse_roots = numpy.linalg.eigvals(numpy.linalg.solve(a, b))
    return [1.0 / mu for mu in inverse_roots if abs(mu) > 1e-30]


def damping(pole):
    magnitude = abs(pole)
    return -pole.real / magnitude if magnitude else float("nan")


def complex_pairs(poles, below_hz):
    """One entry per conjugate pair under below_hz: (natural frequency in Hz, damping), lowest frequency first."""
    pairs = [(abs(p), damping(p)) for p in poles if p.imag > 1e-6 * abs(p) and abs(p) < below_hz]
    return sorted(pairs)


# ----------------------------------------------------------------------------
# Frequency response
# ----------------------------------------------------------------------------

def open_loop_response(ports, elements, frequencies):
    """H(f) = v(OUT)/v(INP) of the linear model with INN at AC ground and CL at OUT."""
    conductance, capacitance, index = nodal_matrices(elements, {"0", "VDD", "VSS", "INN"})
    driven, out = index["INP"], index["OUT"]
    keep = [i for i in range(len(index)) if i != driven]
    response = []
    for frequency in frequencies:
        admittance = conductance + 2j * math.pi * frequency * capacitance
        solution = numpy.linalg.solve(admittance[numpy.ix_(keep, keep)], -admittance[keep, driven])
        response.append(solution[keep.index(out)])
    return numpy.array(response)


def _stamp(matrix, out_plus, out_minus, in_plus, in_minus, value):
    for row, row_sign in ((out_plus, 1), (out_minus, -1)):
        for col, col_sign in ((in_plus, 1), (in_minus, -1)):
            if row is not None and col is not None:
                matrix[row, col] += row_sign * col_sign * value
