# ============================================================================
# equations.py   Symbolic small-signal models of the four topologies
# ============================================================================
import argparse
import csv
import functools
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy
import sympy
from sympy import ZZ
from sympy.polys.rings import ring

from segnest import linear, provenance
from segnest.corners import parse as parse_corner
from segnest.progress import Progress, step
from segnest.sizing import sample
from segnest.spice import batch

TOPOLOGIES = ("nmc", "nmcnr", "rnmc", "proposed")
CELLS      = {"nmc": "nmc", "nmcnr": "nmcnr", "rnmc": "rnmc", "proposed": "amp3"}
VARIANTS   = {"proposed": ("undamped", "m10_nmos")}

ROOT     = Path(__file__).resolve().parent.parent.parent
NETLISTS = ROOT / "netlists"
MISSES   = ROOT / "reports" / "routh_misses.csv"

F_START     = 1.0
F_STOP      = 10e9
PER_DECADE  = 100
PSRR_POINTS = {"psrr_10k_db": 10e3, "psrr_1meg_db": 1e6}
GROUND      = "0"
SUPPLY      = "vdd"
INPUTS      = ("inp", "inn")


class EquationError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Circuits
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Transistor:
    """A device at its operating point. gate None is a gate on a quiet bias line."""
    name: str
    drain: str
    gate: str
    source: str

    @property
    def tag(self):
        return self.name[1:] if self.name[1:].isdigit() else self.name

    @property
    def gm(self):
        return f"gm{self.tag}" if self.gate else None

    @property
    def gmbs(self):
        """Body effect, where the source is not on a rail."""
        return f"gmbs{self.tag}" if self.source not in (GROUND, SUPPLY) else None

    @property
    def floating(self):
        return self.source not in (GROUND, SUPPLY)

    @property
    def gds(self):
        """The output conductance where it is not all in the drain's lump to ground.

        For a source on VDD it is the share of the lump that the supply drives,
        for a source on an inner node an element of its own."""
        return f"gds{self.tag}" if self.source == SUPPLY or self.floating else None


@dataclass(frozen=True)
class Passive:
    name: str
    kind: str
    plus: str
    minus: str


@dataclass(frozen=True)
class Circuit:
    transistors: tuple
    lumps: dict
    couplings: dict
    passives: tuple
    removed: tuple = ()

    def parameters(self):
        names = [t.gm for t in self.transistors if t.gm]
        names += [t.gmbs for t in self.transistors if t.gmbs]
        names += [t.gds for t in self.transistors if t.gds]
        for suffix in self.lumps.values():
            names += [f"g{suffix}", f"c{suffix}"]
        names += list(self.couplings.values())
        names += [p.name for p in self.passives]
        return tuple(names)


def mos(name, drain, gate, source):
    return Transistor(name, drain, gate, source)


def cap(name, plus, minus=GROUND):
    return Passive(name, "C", plus, minus)


def res(name, plus, minus):
    return Passive(name, "R", plus, minus)


# first stages, inputs swapped between nmc and amp3
FIRST_STAGE_NMC = (mos("m0", "tail", None, GROUND), mos("m1", "d1", "inn", "tail"), mos("m2", "v1", "inp", "tail"),
                   mos("m3", "d1", "d1", SUPPLY), mos("m4", "v1", "d1", SUPPLY))
FIRST_STAGE_AMP3 = (mos("m0", "tail", None, GROUND), mos("m1", "d1", "inp", "tail"), mos("m2", "v1", "inn", "tail"),
                    mos("m3", "d1", "d1", SUPPLY), mos("m4", "v1", "d1", SUPPLY))
BIAS = (mos("mb2", "pb", None, GROUND), mos("mb3", "pb", "pb", SUPPLY))

# nested Miller, second stage through the M6 mirror
NMC_STAGES = (mos("m7", "d6", "v1", SUPPLY), mos("m6", "d6", "d6", GROUND), mos("m5", "v2", "d6", GROUND),
              mos("m8", "v2", "pb", SUPPLY), mos("m9", "out", None, GROUND), mos("m10", "out", "v2", SUPPLY))
NMC_LUMPS = {"tail": "t", "d1": "mir", "v1": "1", "d6": "mir2", "v2": "2", "out": "o", "pb": "pb"}

# proposed scheme
AMP3_STAGES = (mos("m5", "v2", None, GROUND), mos("m6", "v2", "v1", SUPPLY),
               mos("m7", "out", None, GROUND), mos("m8", "out", "v2", SUPPLY),
               mos("m9", "v3", "pb", SUPPLY), mos("m10", "d10", "v2", SUPPLY),
               mos("m11", "d10", "d10", GROUND), mos("m12", "v3", "d10", GROUND))
AMP3_FLIPPED = (mos("m5", "v2", None, GROUND), mos("m6", "v2", "v1", SUPPLY),
                mos("m7", "out", None, GROUND), mos("m8", "out", "v2", SUPPLY),
                mos("m9", "v3", None, GROUND), mos("m10", "d10", "v2", GROUND),
                mos("m11", "d10", "d10", SUPPLY), mos("m12", "v3", "d10", SUPPLY))
AMP3_LUMPS = {"tail": "t", "d1": "mir", "v1": "1", "v2": "2", "v3": "3", "d10": "4", "out": "o", "pb": "pb"}
PAIR_COUPLINGS = {frozenset(("inp", "tail")): "cgsp", frozenset(("inn", "tail")): "cgsn"}
NMC_PAIR = {**PAIR_COUPLINGS, frozenset(("inn", "d1")): "cgd1", frozenset(("inp", "v1")): "cgd2"}
AMP3_PAIR = {**PAIR_COUPLINGS, frozenset(("inp", "d1")): "cgd1", frozenset(("inn", "v1")): "cgd2"}
AMP3_COUPLINGS = {**AMP3_PAIR, frozenset(("v1", "v2")): "cgd6", frozenset(("v2", "out")): "cgd8"}
AMP3_PASSIVES = (cap("cc", "v1", "v3"), res("rd", "v3", "vx"), cap("cd", "vx"), cap("cl", "out"))
# The DC path of V3 (six rppd segments from V3 to pb) is left out of the model.
# With it, pb joins the signal loop, and a run of the equation tests had not
# finished after 12 minutes and 3.4 GB on one core, against 38 s without it.
SEGMENTED = re.compile(r"(rb)\d+")

CIRCUITS = {
    ("nmc", None): Circuit(
        FIRST_STAGE_NMC + NMC_STAGES + BIAS, NMC_LUMPS, {**NMC_PAIR, frozenset(("v2", "out")): "cgd10"},
        (cap("cc1", "v1", "out"), cap("cc2", "v2", "out"), cap("cl", "out"))),
    ("nmcnr", None): Circuit(
        FIRST_STAGE_NMC + NMC_STAGES + BIAS, NMC_LUMPS, {**NMC_PAIR, frozenset(("v2", "out")): "cgd10"},
        (cap("cc1", "v1", "out"), res("rc", "v2", "vr"), cap("cc2", "vr", "out"), cap("cl", "out"))),
    ("rnmc", None): Circuit(
        FIRST_STAGE_NMC + (mos("m5", "v2", None, GROUND), mos("m6", "v2", "v1", SUPPLY),
                           mos("m7", "v2a", "v2", GROUND), mos("m8", "v2a", "v2a", SUPPLY),
                           mos("m9", "out", "v2a", SUPPLY), mos("m10", "out", None, GROUND)),
        {"tail": "t", "d1": "mir", "v1": "1", "v2": "2", "v2a": "2a", "out": "o"},
        {**NMC_PAIR, frozenset(("v1", "v2")): "cgd6", frozenset(("v2a", "out")): "cgd9"},
        (cap("cc1", "v1", "out"), cap("cc2", "v1", "v2"), cap("cl", "out"))),
    ("proposed", None): Circuit(FIRST_STAGE_AMP3 + AMP3_STAGES + BIAS, AMP3_LUMPS, AMP3_COUPLINGS, AMP3_PASSIVES,
                                removed=("rb",)),
    ("proposed", "undamped"): Circuit(FIRST_STAGE_AMP3 + AMP3_STAGES + BIAS, AMP3_LUMPS, AMP3_COUPLINGS,
                                      (cap("cc", "v1", "v3"), cap("cl", "out")), removed=("rd", "cd", "rb")),
    ("proposed", "m10_nmos"): Circuit(FIRST_STAGE_AMP3 + AMP3_FLIPPED, {k: v for k, v in AMP3_LUMPS.items() if k != "pb"},
                                      AMP3_COUPLINGS, AMP3_PASSIVES, removed=("rb",)),
}


def circuit(topology, variant=None):
    if topology not in TOPOLOGIES:
        raise EquationError(f"no topology {topology!r} (known: {', '.join(TOPOLOGIES)})")
    if variant is not None and variant not in VARIANTS.get(topology, ()):
        raise EquationError(f"{topology} has no variant {variant!r}")
    return CIRCUITS[topology, variant]


def parameters(topology, variant=None):
    """Names of the model's parameters; a resistor is in ohm, every other value in S or F."""
    return circuit(topology, variant).parameters()


# ----------------------------------------------------------------------------
# Nodal equations
# ----------------------------------------------------------------------------
def generator_name(name, resistors):
    """Ring generator of a parameter; a resistor enters the nodal matrix as its conductance."""
    return f"y_{name}" if name in resistors else name


def stamps(network):
    """Each entry (row node, column node, parameter, power of s, sign) of the nodal equations."""
    entries = []

    def stamp(plus, minus, control_plus, control_minus, name, power=0, sign=1):
        for row, row_sign in ((plus, 1), (minus, -1)):
            for column, column_sign in ((control_plus, 1), (control_minus, -1)):
                if row not in (GROUND, SUPPLY) and column != GROUND:
                    entries.append((row, column, name, power, sign * row_sign * column_sign))

    for transistor in network.transistors:
        if transistor.gate:
            stamp(transistor.drain, transistor.source, transistor.gate, transistor.source, transistor.gm)
        if transistor.gmbs:
            stamp(transistor.drain, transistor.source, GROUND, transistor.source, transistor.gmbs)
        if transistor.floating:
            stamp(transistor.drain, transistor.source, transistor.drain, transistor.source, transistor.gds)
        elif transistor.gds and transistor.drain in network.lumps:
            # The node's conductance is lumped to ground, so the share to VDD is returned as a source.
            stamp(transistor.drain, GROUND, SUPPLY, GROUND, transistor.gds, sign=-1)
    for node, suffix in network.lumps.items():
        stamp(node, GROUND, node, GROUND, f"g{suffix}")
        stamp(node, GROUND, node, GROUND, f"c{suffix}", power=1)
    for pair, name in network.couplings.items():
        plus, minus = sorted(pair)
        stamp(plus, minus, plus, minus, name, power=1)
    for passive in network.passives:
        stamp(passive.plus, passive.minus, passive.plus, passive.minus, passive.name, power=1 if passive.kind == "C" else 0)
    return entries


def determinant(matrix):
    """Determinant by expansion in minors, which keeps a sparse symbolic matrix cheap."""
    size = len(matrix)
    zero = matrix[0][0].ring.zero if size else None

    @functools.lru_cache(maxsize=None)
    def minor(row, columns):
        if row == size:
            return zero.ring.one
        total = zero
        for place, column in enumerate(columns):
            entry = matrix[row][column]
            if entry:
                rest = minor(row + 1, columns[:place] + columns[place + 1:])
                total = total + entry * rest if place % 2 == 0 else total - entry * rest
        return total

    return minor(0, tuple(range(size)))


@dataclass
class Solution:
    """H from each source to OUT as numerators over one denominator, in a polynomial ring."""
    ring: object
    names: tuple
    resistors: frozenset
    denominator: object
    numerators: dict
    bias: dict
    nodes: tuple
    closed_denominator: object
    closed_numerators: dict


@functools.lru_cache(maxsize=None)
def solve(topology, variant=None):
    network = circuit(topology, variant)
    names = network.parameters()
    resistors = frozenset(p.name for p in network.passives if p.kind == "R")
    generators = ["s", *(generator_name(name, resistors) for name in names)]
    space, *symbols = ring(",".join(generators), ZZ)
    s, by_name = symbols[0], dict(zip(names, symbols[1:]))

    entries = stamps(network)
    nodes = sorted({row for row, *_ in entries} - set(INPUTS))
    if "out" not in nodes:
        raise EquationError(f"{topology}: the model has no node out")
    matrix = {}
    for row, column, name, power, sign in entries:
        value = by_name[name] * (s if power else 1) * sign
        matrix[row, column] = matrix.get((row, column), space.zero) + value

    # A bias node driven only by VDD is solved alone, so its pole stays out of H(s).
    bias = {}
    for node in nodes:
        others = [column for (row, column), value in matrix.items() if row == node and column != node and value]
        if others == [SUPPLY]:
            bias[node] = (-matrix[node, SUPPLY], matrix[node, node])
    signal = [node for node in nodes if node not in bias]

    # In the closed loop INN is OUT, so the currents that INN draws load OUT too.
    closed = {}
    for (row, column), value in matrix.items():
        key = ("out" if row == "inn" else row, "out" if column == "inn" else column)
        closed[key] = closed.get(key, space.zero) + value

    denominator, numerators = transfer(space, matrix, signal, (*INPUTS, SUPPLY, *bias))
    loop_denominator, loop_numerators = transfer(space, closed, signal, ("inp", SUPPLY, *bias))
    return Solution(space, names, resistors, denominator, numerators, bias, tuple(signal),
                    loop_denominator, loop_numerators)


def transfer(space, matrix, signal, sources):
    """The determinant of the nodal matrix and, for each source, the numerator of its gain to OUT."""
    square = [[matrix.get((row, column), space.zero) for column in signal] for row in signal]
    numerators, place = {}, signal.index("out")
    for source in sources:
        replaced = [list(line) for line in square]
        for index, row in enumerate(signal):
            replaced[index][place] = -matrix.get((row, source), space.zero)
        numerators[source] = determinant(replaced)
    return determinant(square), numerators


# ----------------------------------------------------------------------------
# Numeric instance
# ----------------------------------------------------------------------------
class Compiled:
    """A ring polynomial as index arrays into a table of powers, so a candidate costs one product per term."""

    def __init__(self, polynomial, count):
        terms = polynomial.terms()
        self.highest = max((max(monomial[1:], default=0) for monomial, _ in terms), default=0)
        pad = count * (self.highest + 1)
        factors = [[index * (self.highest + 1) + power for index, power in enumerate(monomial[1:]) if power]
                   for monomial, _ in terms]
        width = max((len(row) for row in factors), default=0)
        self.factors = numpy.array([row + [pad] * (width - len(row)) for row in factors], dtype=int).reshape(len(terms), width)
        self.powers = numpy.array([monomial[0] for monomial, _ in terms], dtype=int)
        self.coefficients = numpy.array([float(coefficient) for _, coefficient in terms])
        self.degree = int(self.powers.max()) if len(terms) else 0

    def __call__(self, values):
        """Coefficients in s, highest power first."""
        if not len(self.powers):
            return numpy.zeros(1)
        table = numpy.append(numpy.power.outer(values, numpy.arange(self.highest + 1)).ravel(), 1.0)
        products = numpy.prod(table[self.factors], axis=1)
        return numpy.bincount(self.powers, weights=self.coefficients * products, minlength=self.degree + 1)[::-1]


class Forms:
    """The compiled polynomials of one solution, each built on first use, since the supply terms are the largest."""

    def __init__(self, solution):
        self.solution, self.built = solution, {}

    def polynomial(self, key):
        solution = self.solution
        if key == "denominator":
            return solution.denominator
        if key == "closed_denominator":
            return solution.closed_denominator
        kind, _, source = key.partition("_")
        return {"closed": solution.closed_numerators, "numerator": solution.numerators}[kind][source]

    def __getitem__(self, key):
        if key not in self.built:
            count = len(self.solution.names)
            if key.startswith("bias_"):
                gain, load = self.solution.bias[key[5:]]
                self.built[key] = (Compiled(gain, count), Compiled(load, count))
            else:
                self.built[key] = Compiled(self.polynomial(key), count)
        return self.built[key]


@functools.lru_cache(maxsize=None)
def compiled(topology, variant=None):
    return Forms(solve(topology, variant))


def trimmed(coefficients):
    nonzero = numpy.flatnonzero(coefficients)
    return coefficients[nonzero[0]:] if len(nonzero) else numpy.zeros(1)


def scaled_roots(coefficients):
    """Roots of a polynomial whose coefficients span many decades, found on a scaled variable."""
    coefficients = trimmed(numpy.asarray(coefficients, dtype=float))
    degree = len(coefficients) - 1
    if degree < 1:
        return numpy.array([], dtype=complex)
    scale = (abs(coefficients[-1]) / abs(coefficients[0])) ** (1.0 / degree) if coefficients[-1] else 1.0
    balanced = coefficients * scale ** numpy.arange(degree, -1, -1)
    return numpy.roots(balanced / numpy.max(numpy.abs(balanced))) * scale


def evaluate(coefficients, s):
    return numpy.polyval(coefficients, s)


class Model:
    def __init__(self, topology, values, variant=None):
        self.topology, self.variant = topology, variant
        names = parameters(topology, variant)
        if not isinstance(values, dict):
            raise EquationError(f"{topology}: values must be a dict of parameter names")
        unknown = sorted(set(values) - set(names))
        missing = [name for name in names if name not in values]
        if unknown:
            raise EquationError(f"{topology}: unknown parameter {unknown[0]}")
        if missing:
            raise EquationError(f"{topology}: missing parameter {missing[0]}")
        network = circuit(topology, variant)
        positive = {t.gm for t in network.transistors if t.gm} | {p.name for p in network.passives if p.kind == "R"}
        checked = {}
        for name in names:
            value = values[name]
            if isinstance(value, bool) or not isinstance(value, (int, float, numpy.floating)):
                raise EquationError(f"{topology}: {name}={value!r} is not a number")
            if not math.isfinite(value):
                raise EquationError(f"{topology}: {name}={value!r} is not finite")
            # Lumped capacitances may come out negative where a transistor's drain-source capacitance is.
            if (value < 0 and not name.startswith("c")) or (value <= 0 and name in positive):
                raise EquationError(f"{topology}: {name}={value!r} must be {'positive' if name in positive else 'at least zero'}")
            checked[name] = float(value)
        for transistor in network.transistors:
            if transistor.gds and not transistor.floating and transistor.drain in network.lumps:
                total = f"g{network.lumps[transistor.drain]}"
                if checked[transistor.gds] > checked[total] * (1 + 1e-9):
                    raise EquationError(f"{topology}: {transistor.gds} is larger than the node's conductance {total}")
        self.values = checked
        solution = solve(topology, variant)
        self._vector = numpy.array([1.0 / checked[name] if name in solution.resistors else checked[name]
                                    for name in solution.names])
        self._forms = compiled(topology, variant)
        self._denominator = self._forms["denominator"](self._vector)
        self._numerators = {source: self._forms[f"numerator_{source}"](self._vector) for source in INPUTS}
        self._closed = self._forms["closed_denominator"](self._vector)

    # ------------------------------------------------------------------------
    # Transfer functions
    # ------------------------------------------------------------------------
    def open_loop(self):
        """H(s) from INP to OUT with INN at AC ground, highest power of s first."""
        numerator, denominator = trimmed(self._numerators["inp"]), trimmed(self._denominator)
        sign = numpy.sign(denominator[0])
        return numerator * sign, denominator * sign

    def characteristic(self):
        """The nodal determinant of the closed unity-gain loop, INN and OUT one node, highest power first."""
        polynomial = trimmed(self._closed)
        return polynomial * numpy.sign(polynomial[0])

    def closed_loop(self):
        """v(out)/v(inp) of the unity-gain follower, over characteristic()."""
        numerator, denominator = trimmed(self._forms["closed_inp"](self._vector)), trimmed(self._closed)
        sign = numpy.sign(denominator[0])
        return numerator * sign, denominator * sign

    def loop_gain(self, frequencies):
        """T(f) of the unity-gain follower as minus the gain from INN to OUT, which leaves out INN's load on OUT."""
        s = 2j * math.pi * numpy.asarray(frequencies, dtype=float)
        return -evaluate(self._numerators["inn"], s) / evaluate(self._denominator, s)

    def supply_gain(self, frequencies):
        """v(out)/v(vdd) of the closed unity-gain follower."""
        s = 2j * math.pi * numpy.asarray(frequencies, dtype=float)
        through = evaluate(self._forms[f"closed_{SUPPLY}"](self._vector), s)
        for node in solve(self.topology, self.variant).bias:
            gain, load = (form(self._vector) for form in self._forms[f"bias_{node}"])
            through = through + evaluate(self._forms[f"closed_{node}"](self._vector), s) * evaluate(gain, s) / evaluate(load, s)
        return through / evaluate(self._closed, s)

    def poles(self):
        return sorted((complex(root) / (2 * math.pi) for root in scaled_roots(self.open_loop()[1])), key=abs)

    def zeros(self):
        return sorted((complex(root) / (2 * math.pi) for root in scaled_roots(self.open_loop()[0])), key=abs)

    # ------------------------------------------------------------------------
    # Figures
    # ------------------------------------------------------------------------
    def figures(self):
        decades = math.log10(F_STOP / F_START)
        frequencies = numpy.logspace(math.log10(F_START), math.log10(F_STOP), int(round(decades * PER_DECADE)) + 1)
        post = loop_post()
        try:
            figures, notes = post.margins(list(frequencies), list(self.loop_gain(frequencies)))
        except post.MeasurementError as error:
            raise EquationError(f"{self.topology}: {error}") from None
        rejection = self.supply_gain(list(PSRR_POINTS.values()))
        for (name, _), gain in zip(PSRR_POINTS.items(), rejection):
            figures[name] = -20 * math.log10(abs(gain))
        poles = self.poles()
        pairs = [pole for pole in poles if pole.imag > 1e-9 * abs(pole)]
        figures["poles_hz"] = poles
        figures["zeros_hz"] = self.zeros()
        figures["damping"] = min((float(linear.damping(pole)) for pole in pairs), default=None)
        figures["notes"] = notes
        return figures

    # ------------------------------------------------------------------------
    # SPICE
    # ------------------------------------------------------------------------
    def netlist(self, loop):
        if loop not in ("open", "closed"):
            raise EquationError(f"loop {loop!r} is neither open nor closed")
        network = circuit(self.topology, self.variant)
        inverting = "out" if loop == "closed" else GROUND
        place = {"inn": inverting}
        lines = [f"* {self.topology}{'' if self.variant is None else ' ' + self.variant} small-signal model, {loop} loop",
                 *(f".param {name}={value:.9e}" for name, value in self.values.items()),
                 "vin      inp  0    dc 0 ac 1",
                 "vsupply  vdd  0    dc 0"]

        def node(name):
            return place.get(name, name)

        supply_share = {}
        for transistor in network.transistors:
            if transistor.gds and not transistor.floating and transistor.drain in network.lumps:
                supply_share.setdefault(transistor.drain, []).append(transistor.gds)
        for transistor in network.transistors:
            if transistor.floating:
                lines.append(f"g{transistor.gds} {node(transistor.drain)} {node(transistor.source)} "
                             f"{node(transistor.drain)} {node(transistor.source)} {{{transistor.gds}}}")
            if transistor.gate:
                lines.append(f"g{transistor.gm} {node(transistor.drain)} {node(transistor.source)} "
                             f"{node(transistor.gate)} {node(transistor.source)} {{{transistor.gm}}}")
            if transistor.gmbs:
                lines.append(f"g{transistor.gmbs} {node(transistor.drain)} {node(transistor.source)} "
                             f"0 {node(transistor.source)} {{{transistor.gmbs}}}")
        for name, shares in supply_share.items():
            for share in shares:
                lines.append(f"g{share} {node(name)} vdd {node(name)} vdd {{{share}}}")
        for name, suffix in network.lumps.items():
            rest = "".join(f"-{share}" for share in supply_share.get(name, []))
            lines.append(f"gg{suffix} {node(name)} 0 {node(name)} 0 {{g{suffix}{rest}}}")
            lines.append(f"cc{suffix} {node(name)} 0 {{c{suffix}}}")
        for pair, name in network.couplings.items():
            plus, minus = sorted(pair)
            lines.append(f"c{name} {node(plus)} {node(minus)} {{{name}}}")
        for passive in network.passives:
            lines.append(f"{passive.kind.lower()}{passive.name} {node(passive.plus)} {node(passive.minus)} {{{passive.name}}}")
        return "\n".join(lines) + "\n"


@functools.cache
def loop_post():
    return linear.loop_post()


# ----------------------------------------------------------------------------
# Values from an operating point
# ----------------------------------------------------------------------------
def values_at(topology, operating, variant=None):
    """Model parameters from what linear.operating_point returns for the topology's netlist.

    A capacitance between two nodes of the model that is not one of its
    couplings is split to ground at both ends, and the transcapacitances of
    the transistors are dropped. For the m10_nmos variant the gds of M11 and
    M12 are taken from the drawn NMOS devices."""
    network = circuit(topology, variant)
    try:
        ports, devices, op = operating
        elements = linear.linear_elements(devices, op)
    except (TypeError, ValueError, KeyError) as error:
        raise EquationError(f"{topology}: not an operating point from linear.operating_point ({error})") from None
    drawn = {device.name[1:]: device for device in devices}
    nodes = set(network.lumps) | {p.plus for p in network.passives} | {p.minus for p in network.passives}
    nodes -= {GROUND}

    def local(name):
        name = name.lower()
        return name if name in nodes or name in INPUTS else GROUND

    values = {}
    for transistor in network.transistors:
        device = drawn.get(transistor.name)
        if device is None or not device.model.startswith("sg13_lv_"):
            raise EquationError(f"{topology}: the netlist has no transistor x{transistor.name}")
        if local(device.nodes[0]) != transistor.drain:
            raise EquationError(f"{topology}: x{transistor.name} has its drain on {device.nodes[0]}, "
                                f"the model on {transistor.drain}")
        if local(device.nodes[1]) != (transistor.gate or GROUND):
            raise EquationError(f"{topology}: x{transistor.name} has its gate on {device.nodes[1]}, "
                                f"the model on {transistor.gate or 'a quiet bias line'}")
        if transistor.gm:
            values[transistor.gm] = op["devices"][device.name]["gm"]
        if transistor.gmbs:
            values[transistor.gmbs] = op["devices"][device.name]["gmb"]
        if transistor.gds:
            values[transistor.gds] = op["devices"][device.name]["gds"]
    for suffix in network.lumps.values():
        values[f"g{suffix}"] = 0.0
        values[f"c{suffix}"] = 0.0
    for name in network.couplings.values():
        values[name] = 0.0
    passives = {p.name: p for p in network.passives}
    floating = {transistor.name for transistor in network.transistors if transistor.floating}
    for device in devices:
        if device.model.startswith("sg13_lv_") and device.name[1:] not in floating:
            drain = local(device.nodes[0])
            if drain in network.lumps:
                values[f"g{network.lumps[drain]}"] += op["devices"][device.name]["gds"]
    for kind, name, pair, value in elements:
        if kind == "C":
            owner = name.split("_", 1)[1] if name.startswith("c_x") else None
            if owner is not None and owner[1:] in network.removed:
                continue
            if owner is not None and owner[1:] in passives:
                values[owner[1:]] = value
                continue
            ends = [local(node) for node in pair]
            coupling = network.couplings.get(frozenset(ends))
            if coupling and ends[0] != ends[1]:
                values[coupling] += value
                continue
            for end in ends:
                if end in network.lumps:
                    values[f"c{network.lumps[end]}"] += value
                elif end not in (GROUND, *INPUTS):
                    raise EquationError(f"{topology}: {name} ends on {end}, which has no capacitance in the model")
        elif kind == "R" and name.startswith("r_x"):
            segment = SEGMENTED.fullmatch(name[3:])
            owner = segment[1] if segment else name[3:]
            if owner in network.removed:
                continue
            if owner not in passives:
                raise EquationError(f"{topology}: resistor {name[2:]} is not in the model")
            values[owner] = value
    values["cl"] = linear.CL_F
    if variant == "m10_nmos":
        for name in ("m11", "m12"):
            values[f"gds{name[1:]}"] = op["devices"][f"x{name}"]["gds"]
    missing = [name for name in network.parameters() if name not in values]
    if missing:
        raise EquationError(f"{topology}: the operating point gives no {missing[0]}")
    return {name: values[name] for name in network.parameters()}


def tt_values(topology, folder, variant=None):
    """Parameters at tt from netlists/<cell>.spice."""
    circuit(topology, variant)
    cell = CELLS[topology]
    text = (NETLISTS / f"{cell}.spice").read_text()
    return values_at(topology, linear.operating_point(text, parse_corner("tt"), folder, cell), variant)


# ----------------------------------------------------------------------------
# Comparison with the paper
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Neglect:
    """What the paper leaves out: parameters set to zero and devices taken as equal."""
    zero: tuple
    equal: dict
    large: tuple
    names: dict


NEGLECTS = {
    "proposed": Neglect(
        zero=("cd", "c3", "c4", "co", "cmir", "ct", "cgsp", "cgsn", "cgd1", "cgd2", "cgd6", "cgd8",
              "gt", "gmbs1", "gmbs2", "gds1", "gds2", "gmir", "g4"),
        equal={"gm2": "gm1", "gm4": "gm3", "gm12": "gm11"},
        large=("R1", "R2", "R3", "RO"),
        names={"g1": "1/R1", "g2": "1/R2", "g3": "1/R3", "go": "1/RO", "c1": "C1", "c2": "C2",
               "cc": "CC", "cl": "CL", "cd": "CD", "y_rd": "1/RD"}),
    "nmcnr": Neglect(
        zero=("c1", "c2", "co", "cmir", "cmir2", "ct", "cgsp", "cgsn", "cgd1", "cgd2", "cgd10",
              "gt", "gmbs1", "gmbs2", "gds1", "gds2", "gmir", "gmir2"),
        equal={"gm2": "gm1", "gm4": "gm3", "gm5": "gm6"},
        large=("R1", "R3", "RO"),
        names={"g1": "1/R1", "g2": "1/R3", "go": "1/RO", "cc1": "CC1", "cc2": "CC2", "cl": "CL",
               "y_rc": "1/RC"}),
}
S = sympy.Symbol("s")
EPSILON = sympy.Symbol("epsilon", positive=True)


def paper_symbols(neglect):
    return {name: sympy.sympify(text, locals={word: sympy.Symbol(word, positive=True)
                                              for word in re.findall(r"[A-Za-z]\w*", text)})
            for name, text in neglect.names.items()}


@functools.lru_cache(maxsize=None)
def reduced(topology, keep=()):
    """N_inp and D of the topology under the paper's neglects, as sympy expressions in the paper's names."""
    neglect, solution = NEGLECTS[topology], solve(topology)
    generators = dict(zip(["s", *(generator_name(name, solution.resistors) for name in solution.names)],
                          solution.ring.gens))
    zero = [generators[name] for name in neglect.zero if name not in keep]

    def shrink(polynomial):
        polynomial = polynomial.subs([(generator, 0) for generator in zero])
        return polynomial.compose([(generators[a], generators[b]) for a, b in neglect.equal.items()])

    rename = {sympy.Symbol(name): value for name, value in paper_symbols(neglect).items()}
    rename.update({sympy.Symbol(name): sympy.Symbol(name, positive=True)
                   for name in solution.names if sympy.Symbol(name) not in rename})
    convert = [(shrink(solution.numerators["inp"]).as_expr()), shrink(solution.denominator).as_expr()]
    return [sympy.factor(expression.xreplace(rename)) for expression in convert]


def leading(expression, large):
    """The term that dominates when the output resistances grow together, as for stage gains well above one."""
    expression = sympy.together(sympy.sympify(expression).xreplace({symbol: symbol / EPSILON for symbol in large}))
    numerator, denominator = sympy.fraction(expression)
    low = [sympy.Poly(sympy.expand(part), EPSILON).terms()[-1] for part in (numerator, denominator)]
    return sympy.factor(low[0][1] / low[1][1])


def normalised(polynomial):
    """Coefficients of s with the constant term brought to one, lowest power first."""
    coefficients = sympy.Poly(sympy.expand(polynomial), S).all_coeffs()[::-1]
    return [sympy.cancel(value / coefficients[0]) for value in coefficients]


def split(coefficients):
    """A slow first-order factor and the rest, matched from the highest power down."""
    slow, rest = coefficients[1], [0] * (len(coefficients) - 1)
    rest[0] = 1
    for power in range(len(coefficients) - 2, 0, -1):
        above = rest[power + 1] if power + 1 < len(rest) else 0
        rest[power] = sympy.cancel((coefficients[power + 1] - above) / slow)
    return slow, rest


def factors(expression):
    """The factors of a polynomial in s that depend on s, lowest degree first."""
    polynomial = sympy.fraction(sympy.together(expression))[0]
    found = [factor for factor, _ in sympy.factor_list(polynomial)[1] if factor.has(S)]
    return sorted(found, key=lambda factor: sympy.degree(factor, S))


@dataclass(frozen=True)
class Row:
    term: str
    paper: object
    derived: object

    @property
    def difference(self):
        return sympy.simplify(self.derived - self.paper)


@functools.lru_cache(maxsize=None)
def equation_6(keep_branch=False):
    """The proposed scheme against Equation (6), term by term at leading order."""
    large = [sympy.Symbol(name, positive=True) for name in NEGLECTS["proposed"].large]
    R1, R2, R3, RO, C1, C2, CL = (sympy.Symbol(name, positive=True) for name in ("R1", "R2", "R3", "RO", "C1", "C2", "CL"))
    gm1, gm6, gm8, gm10 = (sympy.Symbol(name, positive=True) for name in ("gm1", "gm6", "gm8", "gm10"))
    numerator, denominator = reduced("proposed", keep=("cd",) if keep_branch else ())
    zero_terms = [leading(value, large) for value in normalised(numerator)]
    load, inner = factors(denominator)[0], factors(denominator)[-1]
    dominant, pair = split([leading(value, large) for value in normalised(inner)])
    pair = [leading(value, large) for value in pair]
    rows = [Row("DC gain A_DC", gm1 * R1 * gm6 * R2 * gm8 * RO, leading(numerator.subs(S, 0) / denominator.subs(S, 0), large)),
            Row("zero, s" if not keep_branch else "zeros, s", R3 * C1, zero_terms[1])]
    if keep_branch:
        rows.append(Row("zeros, s^2", 0, zero_terms[2]))
    rows += [Row("output pole, s", RO * CL, leading(normalised(load)[1], large)),
             Row("dominant pole 1/w_p3dB, s", R1 * gm6 * R2 * gm10 * R3 * C1, leading(dominant, large))]
    if keep_branch:
        branch, pair = split(pair)
        pair = [leading(value, large) for value in pair]
        rows.append(Row("damping branch pole, s", 0, leading(branch, large)))
    rows += [Row("inner pair, s", C2 / gm6, pair[1]),
             Row("inner pair, s^2", C1 * C2 / (gm10 * gm6), pair[2])]
    return rows


@functools.lru_cache(maxsize=None)
def equation_1():
    """NMC with nulling resistor against Equation (1), term by term at leading order."""
    neglect = NEGLECTS["nmcnr"]
    large = [sympy.Symbol(name, positive=True) for name in neglect.large]
    R1, R2, R3, RO, CC1, CC2, CL, RC = (sympy.Symbol(name, positive=True)
                                        for name in ("R1", "R2", "R3", "RO", "CC1", "CC2", "CL", "RC"))
    gm1, gm6, gm7, gm10 = (sympy.Symbol(name, positive=True) for name in ("gm1", "gm6", "gm7", "gm10"))
    numerator, denominator = reduced("nmcnr")
    zero_terms = [leading(value, large) for value in normalised(numerator)]
    dominant, pair = split([leading(value, large) for value in normalised(factors(denominator)[-1])])
    pair = [leading(value, large) for value in pair]

    # The paper's R2 is taken as the M6 mirror node, which is 1/gm6 under an ideal mirror.
    k1, k2 = 1 + gm7 * RC, (1 + RC / R2).subs(R2, 1 / gm6)
    return [
        Row("DC gain A_DC", gm1 * R1 * gm7 * R3 * gm10 * RO, leading(numerator.subs(S, 0) / denominator.subs(S, 0), large)),
        Row("zeros, s", -CC2 * (1 / gm10 - RC), zero_terms[1]),
        Row("zeros, s^2", -CC1 * CC2 / (gm7 * gm10), zero_terms[2]),
        Row("dominant pole 1/w_p3dB, s", R1 * gm7 * R3 * gm10 * RO * CC1, leading(dominant, large)),
        Row("pair, s", CC2 * (k1 * gm10 - gm7) / (gm7 * gm10), pair[1]),
        Row("pair, s^2", CC2 * CL * k2 / (gm7 * gm10), pair[2]),
    ]


def hurwitz_positive(polynomial):
    """True when every Hurwitz determinant of the polynomial in s expands to terms of one sign, all positive.

    With positive parameters that shows every root in the left half plane. False
    means only that this test cannot show it."""
    coefficients = [sympy.expand(value) for value in sympy.Poly(sympy.expand(polynomial), S).all_coeffs()]
    degree = len(coefficients) - 1

    def positive(value):
        terms = sympy.Add.make_args(sympy.expand(sympy.fraction(sympy.together(value))[0]))
        return value != 0 and all(term.as_coeff_Mul()[0] > 0 for term in terms)

    if not all(positive(value) for value in coefficients):
        return False
    for size in range(2, degree):
        matrix = sympy.Matrix(size, size, lambda row, column: (
            coefficients[2 * column - row + 1] if 0 <= 2 * column - row + 1 <= degree else 0))
        if not positive(matrix.det()):
            return False
    return True


def counts(topology, keep=()):
    """Zeros and poles of N_inp/D under the paper's neglects after common factors cancel, and whether
    every one of them is shown to be in the left half plane."""
    numerator, denominator = (factors(part) for part in reduced(topology, keep))
    common = [factor for factor in numerator if factor in denominator]
    tops = [factor for factor in numerator if factor not in common]
    bottoms = [factor for factor in denominator if factor not in common]
    left = all(hurwitz_positive(factor) for factor in tops + bottoms)
    return sum(sympy.degree(factor, S) for factor in tops), sum(sympy.degree(factor, S) for factor in bottoms), left


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
MISS_HEADER = list(sample.HEADER)
FIGURES     = ("a0_db", "ugf_mhz", "pm_deg", "gm_db", "psrr_10k_db", "psrr_1meg_db")
BENCHES     = (batch.LOOP, batch.PSRR)
FACTOR      = 1.1
CAUSES = {
    "gm_db": "GM is read near the inner poles, where the transcapacitances and the IBIAS node that the lumped model drops set the phase",
    "pm_deg": "PM depends on the poles above the UGF, where the transcapacitances and the IBIAS node that the lumped model drops act",
    "psrr_1meg_db": "at 1 MHz the supply path runs through capacitances that the model lumps to ground rather than to VDD",
    "ugf_mhz": "the UGF moves with the high-frequency poles that the lumped model simplifies",
}


def read_misses(path):
    """Rows of the Routh-Hurwitz miss list; an error for a missing file or a line that does not parse."""
    path = Path(path)
    if not path.is_file():
        raise EquationError(f"{path}: no such file; the Routh-Hurwitz sample writes it, run that first")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.lstrip().startswith("#")]
    if not lines:
        raise EquationError(f"{path}: no header line")
    rows = list(csv.reader(lines))
    if [field.strip() for field in rows[0]] != MISS_HEADER:
        raise EquationError(f"{path}: header is {','.join(rows[0])}, expected {','.join(MISS_HEADER)}")
    misses = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(MISS_HEADER) or not all(field.strip() for field in row):
            raise EquationError(f"{path}: row {number} has {len(row)} fields, expected {len(MISS_HEADER)} filled ones")
        entry = dict(zip(MISS_HEADER, (field.strip() for field in row)))
        try:
            largest = float(entry["largest_real_hz"])
        except ValueError:
            raise EquationError(f"{path}: row {number}: largest_real_hz {entry['largest_real_hz']!r} is not a number") from None
        if not math.isfinite(largest):
            raise EquationError(f"{path}: row {number}: largest_real_hz is not finite")
        if entry["topology"] not in TOPOLOGIES:
            raise EquationError(f"{path}: row {number}: no topology {entry['topology']!r}")
        try:
            kind = sample.miss_kind(entry["predicted"], entry["pz"])
        except sample.SampleError as error:
            raise EquationError(f"{path}: row {number}: {error}") from None
        if entry["kind"] != kind:
            raise EquationError(f"{path}: row {number}: kind {entry['kind']!r}, expected {kind!r} "
                                f"for {entry['predicted']} against {entry['pz']}")
        misses.append(entry)
    return misses


def bench_figures(folder, jobs_at_once=2, progress=None):
    """The loop and psrr benches at tt on every topology's netlist, in one batch."""
    jobs = [batch.Job(bench, NETLISTS / f"{CELLS[topology]}.spice", CELLS[topology], parse_corner("tt"),
                      (batch.Candidate("current"),), Path(folder) / topology / bench.name, topology=topology)
            for topology in TOPOLOGIES for bench in BENCHES]

    def finished(done, total, result):
        step(progress, f"{result.job.bench.name} bench of {result.job.cell}")

    found = {topology: {} for topology in TOPOLOGIES}
    topologies = [topology for topology in TOPOLOGIES for _ in BENCHES]
    for topology, result in zip(topologies, batch.run_all(jobs, jobs_at_once, progress=finished)):
        found[topology].update(result.figures["current"])
    return found


def ratio(figure, predicted, measured):
    """How far apart two figures are, as a factor on the magnitude for dB figures and on the value otherwise."""
    if figure.endswith("_db"):
        return 10 ** (abs(predicted - measured) / 20)
    if predicted <= 0 or measured <= 0:
        return math.inf
    return max(predicted / measured, measured / predicted)


def megahertz(values, limit=None):
    shown = [value for value in values if value.imag >= 0 and (limit is None or abs(value) < limit)]
    return ", ".join(f"{value.real / 1e6:.4g}" + (f" ± j{value.imag / 1e6:.3g}" if value.imag > 0 else "") for value in shown)


def expression(value):
    text = str(sympy.simplify(value)).replace("**", "^")
    return "0" if text == "0" else f"`{text}`"


def comparison_table(rows, equation):
    lines = [f"| term | Equation ({equation}) | derived | derived minus paper |", "|------|---------------|---------|--------------------|"]
    for row in rows:
        difference = row.difference
        lines.append(f"| {row.term} | {expression(row.paper)} | {expression(row.derived)} | "
                     f"{'none' if difference == 0 else expression(difference)} |")
    return lines


# Terms and counts of the comparison with the paper, one progress step each
PAPER = {
    "equation_6":    ("terms of Equation (6)",                                   lambda: equation_6()),
    "branch":        ("terms of Equation (6) with the damping branch",           lambda: equation_6(True)),
    "equation_1":    ("terms of Equation (1)",                                   lambda: equation_1()),
    "counts":        ("poles and zeros of the proposed scheme",                  lambda: counts("proposed")),
    "branch_counts": ("poles and zeros of the proposed scheme with its branch", lambda: counts("proposed", ("cd",))),
}


def paper_forms(progress=None):
    found = {}
    for key, (what, work) in PAPER.items():
        found[key] = work()
        step(progress, what)
    return found


def report(predicted, measured, misses_path=MISSES, run="python -m segnest.sizing.equations", *, run_line,
           progress=None):
    """The report text from the models' figures and the benches' figures at tt, by topology."""
    misses = read_misses(misses_path)
    lines = ["<!-- Generated by python -m segnest.sizing.equations, do not edit -->", "",
             "# Equation models of the four topologies", "", run_line, "",
             "## 1. Models", "",
             "Each topology is modelled by the nodal equations of its small-signal circuit, solved with sympy for the "
             "transfer from INP, INN and VDD to OUT. Every transistor has its own gm, every node a lumped conductance "
             "and capacitance to ground, and the supply drives the PMOS sources and their share of each node's "
             "conductance. The couplings kept as elements are the compensation network, the gate-source and gate-drain "
             "capacitances of the input pair, and the gate-drain capacitances named in the table. Any other capacitance "
             "between two nodes is split to ground at both ends. The transcapacitances of the transistors are dropped, "
             "and IBIAS is an AC ground because the testbench feeds it from an ideal source.", "",
             "The models are listed in the following table. The poles and zeros are those of H(s) from INP with INN at "
             "AC ground.", "",
             "| topology | cell | signal nodes | bias nodes | parameters | gate-drain couplings | poles | zeros |",
             "|----------|------|--------------|------------|------------|----------------------|-------|-------|"]
    for topology in TOPOLOGIES:
        solution, network = solve(topology), circuit(topology)
        couplings = [name for name in network.couplings.values() if not name.startswith("cgs") and name not in ("cgd1", "cgd2")]
        lines.append(f"| {topology} | {CELLS[topology]} | {', '.join(solution.nodes)} | {', '.join(solution.bias) or 'none'} "
                     f"| {len(solution.names)} | {', '.join(couplings)} | {solution.denominator.degree(solution.ring.gens[0])} "
                     f"| {solution.numerators['inp'].degree(solution.ring.gens[0])} |")

    lines += ["", "## 2. Prediction against the benches", "",
              f"The models were evaluated at the tt operating point of each netlist, and the loop and psrr benches were run on "
              f"the same netlists at tt through the batch runner (`{run}`). The model takes its loop gain as minus the gain "
              f"from INN to OUT and its PSRR from VDD to OUT in the closed unity-gain follower, and PM and GM follow the "
              f"rules of the loop bench's post script. A prediction is marked where it and the bench differ by more than "
              f"a factor of {FACTOR:g}, taken on the magnitude for a figure in dB ({20 * math.log10(FACTOR):.2f} dB) and "
              f"on the value otherwise.", "",
              "The figures are listed in the following table.", "",
              "| topology | figure | model | bench | factor | marked |",
              "|----------|--------|-------|-------|--------|--------|"]
    marked = []
    for topology in TOPOLOGIES:
        for figure in FIGURES:
            model, bench = predicted[topology][figure], measured[topology][figure]
            apart = ratio(figure, model, bench)
            flag = apart > FACTOR
            if flag:
                marked.append((topology, figure, model, bench))
            lines.append(f"| {topology} | `{figure}` | {model:.2f} | {bench:.2f} | {apart:.3f} | {'yes' if flag else 'no'} |")
    lines.append("")
    if marked:
        for topology, figure, model, bench in marked:
            cause = CAUSES.get(figure, "no cause was found")
            lines.append(f"For {topology} the model gives {figure} = {model:.2f} against {bench:.2f} from the bench. "
                         f"The likely cause is that {cause}.")
        lines.append("")
    else:
        lines += [f"Every prediction is within a factor of {FACTOR:g} of its bench figure.", ""]

    lines += ["## 3. Poles and zeros at tt", "",
              "The poles and zeros of H(s) at tt are listed in the following table, in MHz, one entry for each complex pair.", "",
              "| topology | poles (MHz) | zeros (MHz) | least damping of a pair |",
              "|----------|-------------|-------------|-------------------------|"]
    for topology in TOPOLOGIES:
        figures = predicted[topology]
        damping = figures["damping"]
        lines.append(f"| {topology} | {megahertz(figures['poles_hz'])} | {megahertz(figures['zeros_hz'])} "
                     f"| {'none' if damping is None else f'{damping:.3f}'} |")

    lines += ["", "## 4. Comparison with the paper", "",
              "The derived forms were compared with Equations (1) and (6) of \"Improved Frequency Compensation Technique for "
              "Three-Stage Amplifiers\" (Sections 1 and 2) under the paper's neglects. The mirrors and the input pair are "
              "ideal and matched, the tail source is ideal, and every parasitic capacitance that the paper drops is zero. "
              "For the proposed scheme that leaves C1 and C2 at V1 and V2, with C3 and C4 at zero, and the damping branch "
              "is removed by setting CD to zero. For NMCNR every parasitic capacitance is zero. Each term is given at "
              "leading order as the output resistances grow together, which is the order at which the paper writes it, "
              "with the denominator split into its dominant pole and the rest.", ""]
    paper = paper_forms(progress)
    zeros, poles, left = paper["counts"]
    branch_zeros, branch_poles, branch_left = paper["branch_counts"]

    def place(flag):
        return ("every one in the left half plane for any positive values, by the signs of the Hurwitz determinants"
                if flag else "and the Hurwitz determinants do not show them all in the left half plane")

    lines += ["### 4.1 Proposed scheme, Equation (6)", "",
              f"Under the neglects the derived H(s) has {zeros} {'zero' if zeros == 1 else 'zeros'} and {poles} poles, "
              f"{place(left)}. The terms are listed in the following table, with R1, R2, R3 and RO the resistances "
              f"at V1, V2, V3 and OUT.", "",
              *comparison_table(paper["equation_6"], 6), "",
              "Equation (6) writes C1 where the derived form has CC, in the zero and in the dominant pole. The text of "
              "Section 2 places both with CC, so the equation's C1 reads as CC there. The first-order term of the inner "
              "pair is the finding. The derived pair has no C2/gm6 term, only terms that fall with the output resistances, "
              "so without a damping element the pair is nearly undamped.", "",
              "### 4.2 Proposed scheme with the damping branch", "",
              f"With RD and CD kept, the derived H(s) has {branch_zeros} zeros and {branch_poles} poles, {place(branch_left)}. "
              f"The terms are listed in the following table.", "",
              *comparison_table(paper["branch"], 6), "",
              "The branch adds a pole at 1/(RD·CD) and a second left-half-plane zero, and it moves the first zero to "
              "1/(R3·(CC + CD)), so the cancellation of the output pole needs R3·(CC + CD) = RO·CL. It gives the inner "
              "pair a first-order term C2·(C1 + CC)/(CC·RD·gm10·gm6), which equals the C2/gm6 of Equation (6) when "
              "RD = (1 + C1/CC)/gm10.", "",
              "### 4.3 NMC with nulling resistor, Equation (1)", "",
              "The terms are listed in the following table, with R1, R3 and RO the resistances at V1, at the gate of the "
              "output device and at OUT. The paper's R2 is read as the M6 mirror node, 1/gm6 under an ideal mirror.", "",
              *comparison_table(paper["equation_1"], 1), "",
              "Every term agrees except k2 in the second-order term of the pair. The derived factor is 1 + RC/R3, with "
              "R3 at the gate of the output device, which is one at leading order. Equation (1) writes 1 + RC/R2.", ""]

    lines += ["## 5. Routh–Hurwitz misses", ""]
    if misses:
        criteria = sorted({miss["criterion"] for miss in misses})
        kinds = {kind: sum(1 for miss in misses if miss["kind"] == kind) for kind in sample.KINDS}
        lines += [f"The Routh–Hurwitz sample listed {len(misses)} {'miss' if len(misses) == 1 else 'misses'} against "
                  f"closed-loop `.pz`, read from `{Path(misses_path).name}`. A miss is one criterion on one candidate. "
                  f"In {kinds['disagreement']} the criterion and `.pz` gave opposite verdicts (disagreement), in "
                  f"{kinds['pz_undecided']} `.pz` was undecided (pz_undecided), and in {kinds['criterion_undecided']} "
                  f"the criterion was undecided (criterion_undecided). Their count by topology, kind and criterion "
                  f"is given in the following table.", "",
                  "| topology | kind | " + " | ".join(criteria) + " |",
                  "|----------|------|" + "|".join("-" * (len(name) + 2) for name in criteria) + "|"]
        for topology in TOPOLOGIES:
            for kind in sample.KINDS:
                tally = [sum(1 for miss in misses if (miss["topology"], miss["kind"], miss["criterion"]) == (topology, kind, name))
                         for name in criteria]
                lines.append(f"| {topology} | {kind} | " + " | ".join(str(count) for count in tally) + " |")
        lines += ["", "Every miss is listed in the following table.", "",
                  "| topology | candidate | criterion | kind | predicted | .pz | largest real part (Hz) |",
                  "|----------|-----------|-----------|------|-----------|-----|------------------------|"]
        for miss in misses:
            lines.append(f"| {miss['topology']} | {miss['candidate']} | {miss['criterion']} | {miss['kind']} "
                         f"| {miss['predicted']} | {miss['pz']} | {float(miss['largest_real_hz']):.4g} |")
    else:
        lines.append(f"The Routh–Hurwitz sample listed no miss against closed-loop `.pz` in `{Path(misses_path).name}`.")
    lines.append("")
    return "\n".join(lines)


def predictions(folder, progress=None):
    found = {}
    for topology in TOPOLOGIES:
        found[topology] = Model(topology, tt_values(topology, Path(folder) / topology)).figures()
        step(progress, f"model of {topology} at tt")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m segnest.sizing.equations")
    parser.add_argument("--output", default="reports/equations.md")
    parser.add_argument("--folder", default="build/equations/report")
    parser.add_argument("--misses", default=str(MISSES))
    batch.add_jobs_argument(parser)
    args = parser.parse_args(argv)
    try:
        read_misses(args.misses)
        run_line = provenance.line()
        progress = Progress("equations", len(TOPOLOGIES) * (1 + len(BENCHES)) + len(PAPER))
        predicted = predictions(Path(args.folder) / "op", progress)
        measured = bench_figures(Path(args.folder) / "bench", args.jobs, progress=progress)
        run = f"python -m segnest.sizing.equations --output {args.output}, run folder {args.folder}"
        text = report(predicted, measured, args.misses, run, run_line=run_line, progress=progress)
    except (EquationError, linear.LinearError, batch.BatchError, provenance.ProvenanceError) as error:
        print(f"equations: {error}", file=sys.stderr)
        return 1
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(text)
    print(f"equations: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
