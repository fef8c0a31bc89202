# ============================================================================
# sample.py   Routh–Hurwitz verdicts held to closed-loop .pz
# ============================================================================
import argparse
import collections
import csv
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from segnest import provenance
from segnest.progress import Progress, step
from segnest.sizing import routh
from segnest.spice import batch, runner

ROOT   = Path(__file__).resolve().parent.parent.parent
FOLDER = ROOT / "build" / "routh" / "sample"
MISSES = ROOT / "reports" / "routh_misses.csv"

SEED  = 61120
COUNT = 200

# Log-uniform spread of each kind of parameter, as the largest factor either
# way. A gds that is a supply share takes the factor of its node's lumped
# conductance instead of its own, so it never exceeds that conductance.
SPREADS = {
    "transconductance": 4.0,
    "compensation":     4.0,
    "parasitic":        2.0,
    "load":             1.0,
    "supply share":     1.0,
}

# A pole whose real part is within this fraction of its magnitude gives an
# undecided verdict, so that no verdict rests on the last digits of a search.
MARGINAL = 1e-9

HEADER   = ("topology", "candidate", "criterion", "predicted", "pz", "largest_real_hz", "kind")
CRITERIA = ("hurwitz", "reduced", "cl_bound_eq11", "cl_bound_model")
STATES   = routh.STATES
KINDS    = ("disagreement", "pz_undecided", "criterion_undecided")

# Operating point, model verdicts and .pz
TOPOLOGY_STEPS = 3

POLE    = re.compile(r"^pole\((\d+)\) = (\S+?),(\S+)$")
LONE    = re.compile(r"^all = (\S+?),(\S+)$")
GAVE_UP = re.compile(r"(?m)^Warning: Pole-zero iteration limit reached")


class SampleError(RuntimeError):
    pass


def equations():
    """The equation models, looked up at call time so that a test can put a stand-in in their place."""
    from segnest.sizing import equations as module
    return module


# ----------------------------------------------------------------------------
# Design space
# ----------------------------------------------------------------------------
def kinds(topology, parameters):
    """The kind of every model parameter, read from the model's circuit, and
    the lumped conductance that holds each gds, which it must never exceed."""
    network = equations().circuit(topology)
    table, owners = {}, {}
    for transistor in network.transistors:
        if transistor.gm:
            table[transistor.gm] = "transconductance"
        if getattr(transistor, "gmbs", None):
            table[transistor.gmbs] = "parasitic"
        if transistor.gds and transistor.drain in network.lumps and not getattr(transistor, "floating", False):
            table[transistor.gds] = "supply share"
            owners[transistor.gds] = f"g{network.lumps[transistor.drain]}"
        elif transistor.gds:
            table[transistor.gds] = "parasitic"
    for suffix in network.lumps.values():
        table[f"g{suffix}"] = table[f"c{suffix}"] = "parasitic"
    for name in network.couplings.values():
        table[name] = "parasitic"
    for passive in network.passives:
        table[passive.name] = "load" if passive.name == "cl" else "compensation"

    unknown = [name for name in parameters if name not in table]
    if unknown:
        raise SampleError(f"{topology}: no spread for model parameter {unknown[0]}")
    lost = [name for name, owner in owners.items() if name in parameters and owner not in parameters]
    if lost:
        raise SampleError(f"{topology}: {lost[0]} has no lumped conductance among the parameters")
    return {name: table[name] for name in parameters}, owners


def checked_values(topology, parameters, values):
    """The tt values of every model parameter as finite numbers.

    A lumped capacitance can be negative where the coupling capacitances
    taken out of it are larger, so the sign is left to the model.
    """
    missing = [name for name in parameters if name not in values]
    if missing:
        raise SampleError(f"{topology}: the tt values have no parameter {', '.join(missing)}")
    checked = {}
    for name in parameters:
        value = values[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SampleError(f"{topology}: parameter {name} = {value!r} is not a finite number")
        checked[name] = float(value)
    return checked


def draw(topology, parameters, values, count, seed=SEED):
    """count candidates, each parameter scaled by its own log-uniform factor.

    Every topology has its own stream, seeded from seed and the topology's
    place in equations.TOPOLOGIES, so a shorter sample is the head of a
    longer one. A gds takes the factor of the lumped conductance it belongs to.
    """
    index = equations().TOPOLOGIES.index(topology)
    table, owners = kinds(topology, parameters)
    rng = numpy.random.default_rng([seed, index])
    spreads = numpy.log([SPREADS[table[name]] for name in parameters])
    exponents = rng.uniform(-1.0, 1.0, size=(count, len(parameters))) * spreads
    candidates = []
    for row in exponents:
        factors = dict(zip(parameters, numpy.exp(row)))
        for name in parameters:
            if table[name] == "supply share":
                factors[name] = factors[owners[name]]
        candidates.append({name: values[name] * float(factors[name]) for name in parameters})
    return candidates


# ----------------------------------------------------------------------------
# Verdicts of the equation model
# ----------------------------------------------------------------------------
@dataclass
class Candidate:
    name: str
    values: dict
    characteristic: numpy.ndarray = None
    verdict: routh.Verdict = None
    reduced: str = None
    bound: routh.Bound = None
    roots: numpy.ndarray = None
    poles: list = field(default_factory=list)
    limit: int = None
    notes: list = field(default_factory=list)

    @property
    def order(self):
        return len(self.characteristic) - 1

    def predicted(self):
        states = {"hurwitz": self.verdict.state, "reduced": self.reduced}
        if self.bound is not None:
            states["cl_bound_eq11"] = "stable" if self.bound.equation_11_stable else "unstable"
            states["cl_bound_model"] = "stable" if self.bound.model_stable else "unstable"
        return states

    def pz(self):
        return pole_state(self.poles, self.order, self.limit)


def reduced_state(coefficients):
    try:
        return "stable" if routh.reduced(coefficients) else "unstable"
    except routh.RouthError:
        return "undecided"


def roots(coefficients):
    """numpy.roots on s scaled to the geometric mean of the roots, in rad/s."""
    coefficients = numpy.trim_zeros(numpy.asarray(coefficients, dtype=float), "f")
    order = len(coefficients) - 1
    if order < 1:
        return numpy.array([], dtype=complex)
    scale = abs(coefficients[-1] / coefficients[0]) ** (1.0 / order) if coefficients[-1] else 1.0
    balanced = coefficients * scale ** numpy.arange(order, -1, -1)
    return numpy.roots(balanced / numpy.max(numpy.abs(balanced))) * scale


def assess(topology, candidate):
    module = equations()
    try:
        model = module.Model(topology, candidate.values)
        candidate.characteristic = numpy.asarray(model.characteristic(), dtype=float)
    except module.EquationError as error:
        raise SampleError(f"{topology} {candidate.name}: {error}") from None
    candidate.verdict = routh.hurwitz(candidate.characteristic)
    candidate.reduced = reduced_state(candidate.characteristic)
    if candidate.reduced == "undecided":
        candidate.notes.append("reduced criterion undefined")
    try:
        candidate.bound = routh.cl_bound(topology, candidate.values)
    except (routh.RouthError, module.EquationError) as error:
        raise SampleError(f"{topology} {candidate.name}: CL bound: {error}") from None
    if candidate.bound is not None and candidate.bound.transitions > 1:
        candidate.notes.append(f"reduced criterion changes {candidate.bound.transitions} times over CL")
    candidate.roots = roots(candidate.characteristic)
    return candidate


# ----------------------------------------------------------------------------
# Closed-loop poles in ngspice
# ----------------------------------------------------------------------------
def pz_deck(topology, netlist, parameters, candidates):
    lines = [f"* closed-loop poles of {topology}, {len(candidates)} candidates", netlist.rstrip("\n"),
             ".control", "set numdgt=12"]

    # A failed .pz leaves the previous plot current, so every plot is destroyed after printing.
    for candidate in candidates:
        checked_values(f"{topology} {candidate.name}", parameters, candidate.values)
        lines.append(f"echo {batch.BEGIN} {candidate.name}")
        lines += [f"alterparam {name}={candidate.values[name]:.12e}" for name in parameters]
        lines += ["reset", "pz inp 0 out 0 vol pol", "print all", "destroy all"]
        lines.append(f"echo {batch.END} {candidate.name}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def parse_poles(text, folder, name):
    """Poles in rad/s of one candidate's section."""
    poles, lone = [], []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("all = "):
            lone.append(line)
        if not line.lower().startswith("pole"):
            continue
        match = POLE.match(line)
        try:
            if not match:
                raise ValueError
            pole = complex(float(match[2]), float(match[3]))
        except ValueError:
            raise SampleError(f"{folder}: candidate {name}: unparsed .pz line {line!r}") from None
        if int(match[1]) != len(poles) + 1:
            raise SampleError(f"{folder}: candidate {name}: pole {match[1]} out of order")
        poles.append(pole)

    # print all shows a plot that holds one vector under the name all.
    if not poles and len(lone) == 1:
        match = LONE.match(lone[0])
        try:
            if not match:
                raise ValueError
            poles.append(complex(float(match[1]), float(match[2])))
        except ValueError:
            raise SampleError(f"{folder}: candidate {name}: unparsed .pz line {lone[0]!r}") from None
    if not poles:
        raise SampleError(f"{folder}: candidate {name}: .pz printed no poles")
    for pole in poles:
        if not (math.isfinite(pole.real) and math.isfinite(pole.imag)):
            raise SampleError(f"{folder}: candidate {name}: pole {pole} is not finite")
    return poles


def unfinished(text):
    """The candidate whose begin marker is the last one without an end marker."""
    started = re.findall(rf"(?m)^{batch.BEGIN} (\S+)\s*$", text)
    ended = set(re.findall(rf"(?m)^{batch.END} (\S+)\s*$", text))
    left = [name for name in started if name not in ended]
    return left[-1] if left else None


def read_poles(text, folder, candidates):
    names = [candidate.name for candidate in candidates]
    try:
        parts = batch.sections(text, names, folder)
    except batch.BatchError as error:
        name = unfinished(text)
        raise SampleError(f"{error}, cut off in candidate {name}" if name else str(error)) from None
    return {name: parse_poles(parts[name], folder, name) for name in names}


def run_pz(topology, netlist, parameters, candidates, folder):
    """Poles of every candidate from one ngspice process, and the count of
    searches that ngspice gave up, which it reports on stderr apart from the
    candidate."""
    folder = Path(folder)
    deck = pz_deck(topology, netlist, parameters, candidates)
    try:
        text = runner.run(deck, folder, "pz", extra=["set ngdebug"])
    except runner.SpiceError as error:
        log = folder / "pz.log"
        text = log.read_text() if log.is_file() else ""
        name = unfinished(text)
        if name:
            raise SampleError(f"{error}, in candidate {name}") from None

        # ngspice prints errors on stderr, out of step with the markers, so the
        # candidate is found as the one whose section holds no poles.
        try:
            read_poles(text, folder, candidates)
        except SampleError as detail:
            raise SampleError(f"{error}; {detail}") from None
        raise SampleError(str(error)) from None
    reads = len(batch.READ.findall(text))
    if reads != 1:
        raise SampleError(f"{folder}: ngspice read the netlist {reads} times, expected once")
    gave_up = len(GAVE_UP.findall((folder / "pz.log").read_text()))
    return read_poles(text, folder, candidates), gave_up


def node_count(netlist):
    """Nodes of a small-signal netlist less one for each voltage source, which
    bounds the number of poles that .pz can find."""
    terminals = {"r": 2, "c": 2, "g": 4, "v": 2}
    nodes, sources = set(), 0
    for line in netlist.splitlines():
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        kind = words[0][0].lower()
        if kind not in terminals or len(words) < terminals[kind] + 2:
            raise SampleError(f"small-signal netlist line {line.strip()!r} is not an R, C, G or V element")
        nodes.update(word.lower() for word in words[1:1 + terminals[kind]])
        sources += kind == "v"
    return len(nodes - {"0"}) - sources


def pole_state(poles, order, limit=None):
    """Stable when no pole has a positive real part.

    Undecided when ngspice found fewer poles than the model's order, more
    than the netlist can have, or one pole twice to every printed digit,
    which is how a search that lost its way shows, or when the largest real
    part is within MARGINAL of the axis.
    """
    if len(poles) < order or (limit is not None and len(poles) > limit) or len(set(poles)) < len(poles):
        return "undecided"
    worst = max(poles, key=lambda pole: pole.real)
    if abs(worst.real) <= MARGINAL * abs(worst):
        return "undecided"
    return "unstable" if worst.real > 0 else "stable"


def largest_real_hz(poles):
    return max(pole.real for pole in poles) / (2 * math.pi)


def miss_kind(predicted, pz):
    """An undecided .pz, an undecided criterion, or two verdicts that differ."""
    if predicted not in STATES or pz not in STATES:
        raise SampleError(f"{predicted} against {pz}: a state other than {', '.join(STATES)}")
    if predicted == pz:
        raise SampleError(f"{predicted} against {pz} is no miss")
    if pz == "undecided":
        return "pz_undecided"
    if predicted == "undecided":
        return "criterion_undecided"
    return "disagreement"


def tally(pairs):
    """Agreements and misses by kind of (predicted, pz) pairs."""
    found = dict.fromkeys(("agree", *KINDS), 0)
    for predicted, pz in pairs:
        found["agree" if predicted == pz else miss_kind(predicted, pz)] += 1
    return found


# ----------------------------------------------------------------------------
# One topology
# ----------------------------------------------------------------------------
@dataclass
class Outcome:
    topology: str
    candidates: list
    folder: Path
    gave_up: int = 0

    def rows(self):
        rows = []
        for candidate in self.candidates:
            pz = candidate.pz()
            for criterion, predicted in candidate.predicted().items():
                if predicted != pz:
                    rows.append((self.topology, candidate.name, criterion, predicted, pz,
                                 largest_real_hz(candidate.poles)))
        return rows


def run_topology(topology, count, folder, seed=SEED, progress=None):
    module = equations()
    folder = Path(folder) / topology
    parameters = tuple(module.parameters(topology))
    values = checked_values(topology, parameters, module.tt_values(topology, folder / "tt"))
    step(progress, f"{topology}: tt operating point")

    candidates = [Candidate(f"c{index:03d}", sample)
                  for index, sample in enumerate(draw(topology, parameters, values, count, seed))]
    for candidate in candidates:
        assess(topology, candidate)
    step(progress, f"{topology}: Routh–Hurwitz verdicts of {count} candidates")

    netlist = module.Model(topology, values).netlist("closed")
    limit = node_count(netlist)
    poles, gave_up = run_pz(topology, netlist, parameters, candidates, folder / "pz")
    step(progress, f"{topology}: .pz of {count} candidates")
    for candidate in candidates:
        candidate.poles, candidate.limit = poles[candidate.name], limit
        if len(candidate.poles) < candidate.order:
            candidate.notes.append(f".pz found {len(candidate.poles)} of {candidate.order} poles")
        if len(candidate.poles) > limit:
            candidate.notes.append(f".pz found {len(candidate.poles)} poles in {limit} nodes")
        if len(set(candidate.poles)) < len(candidate.poles):
            candidate.notes.append(".pz found one pole more than once")
    outcome = Outcome(topology, candidates, folder, gave_up)
    write_candidates(outcome, folder / "candidates.csv")
    return outcome


# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------
def order_key(row, topologies):
    topology, candidate, criterion = row[:3]
    return topologies.index(topology), candidate, CRITERIA.index(criterion)


def write_misses(rows, path, topologies, note, run_line):
    """Every miss against .pz with its kind, sorted by topology, candidate and criterion.

    The note and the run line are comment lines above the header, which the
    readers of the file skip."""
    if not isinstance(note, str) or not note.strip() or "\n" in note or "\r" in note:
        raise SampleError(f"comment {note!r} of the misses file is not one line")
    try:
        provenance.checked(run_line)
    except provenance.ProvenanceError as error:
        raise SampleError(str(error)) from None
    for row in rows:
        if len(row) != len(HEADER) - 1:
            raise SampleError(f"miss {row!r} has {len(row)} fields, {len(HEADER) - 1} expected")
        topology, candidate, criterion, predicted, pz, largest = row
        if topology not in topologies or criterion not in CRITERIA:
            raise SampleError(f"miss {row!r} names an unknown topology or criterion")
        try:
            miss_kind(predicted, pz)
        except SampleError as error:
            raise SampleError(f"miss {row!r}: {error}") from None
        if isinstance(largest, bool) or not isinstance(largest, (int, float)) or not math.isfinite(largest):
            raise SampleError(f"miss {row!r} has no finite largest real part")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write(f"# {note}\n# {run_line}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(HEADER)
        for row in sorted(rows, key=lambda row: order_key(row, topologies)):
            writer.writerow([*row[:5], f"{row[5]:.6e}", miss_kind(row[3], row[4])])


def write_candidates(outcome, path):
    """Every candidate with each verdict, for the run folder."""
    with Path(path).open("w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["candidate", "order", "hurwitz", "changes", "reduced", "cl_bound_eq11_f",
                         "cl_bound_model_f", "cl_f", "pz", "pz_poles", "roots", "largest_real_pz_hz",
                         "largest_real_roots_hz", "notes"])
        for candidate in outcome.candidates:
            bound = candidate.bound
            writer.writerow([
                candidate.name, candidate.order, candidate.verdict.state, candidate.verdict.changes,
                candidate.reduced,
                f"{bound.equation_11:.6e}" if bound else "",
                f"{bound.model:.6e}" if bound and bound.model is not None else "",
                f"{bound.load:.6e}" if bound else "",
                candidate.pz(), len(candidate.poles),
                pole_state(list(candidate.roots), candidate.order),
                f"{largest_real_hz(candidate.poles):.6e}",
                f"{largest_real_hz(candidate.roots):.6e}",
                "; ".join(candidate.notes)])


def summary(outcomes):
    """Counts per topology and criterion with the misses by kind, then .pz against numpy.roots."""
    widths = {"agree": 5, **{kind: len(kind) for kind in KINDS}}

    def line(topology, criterion, pairs):
        counts = [sum(1 for predicted, _ in pairs if predicted == state) for state in STATES]
        found = tally(pairs)
        return (f"{topology:<10} {criterion:<15} {len(pairs):>7} {counts[0]:>6} {counts[1]:>8} {counts[2]:>9} "
                + " ".join(f"{found[name]:>{width}}" for name, width in widths.items()))

    lines = [f"{'topology':<10} {'criterion':<15} {'checked':>7} {'stable':>6} {'unstable':>8} {'undecided':>9} "
             + " ".join(f"{name:>{width}}" for name, width in widths.items())]
    for outcome in outcomes:
        pz = [candidate.pz() for candidate in outcome.candidates]
        for criterion in CRITERIA:
            pairs = [(candidate.predicted()[criterion], truth) for candidate, truth in zip(outcome.candidates, pz)
                     if criterion in candidate.predicted()]
            if pairs:
                lines.append(line(outcome.topology, criterion, pairs))
        counts = [pz.count(state) for state in STATES]
        lines.append(f"{outcome.topology:<10} {'pz':<15} {len(pz):>7} {counts[0]:>6} {counts[1]:>8} {counts[2]:>9}")
        roots = [pole_state(list(candidate.roots), candidate.order) for candidate in outcome.candidates]
        lines.append(line(outcome.topology, "numpy.roots", list(zip(roots, pz))))
    lines.append("")
    for outcome in outcomes:
        short = sum(1 for candidate in outcome.candidates if len(candidate.poles) < candidate.order)
        extra = sum(1 for candidate in outcome.candidates if len(candidate.poles) > candidate.limit)
        repeated = sum(1 for candidate in outcome.candidates if len(set(candidate.poles)) < len(candidate.poles))
        lines.append(f"{outcome.topology}: .pz found too few poles for {short} candidates, too many for {extra}"
                     f" and a repeated pole for {repeated}; ngspice gave up {outcome.gave_up} searches")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def shown(text):
    """A message with every path under the repository written from its root."""
    return str(text).replace(f"{ROOT}{os.sep}", "")


def main(argv=None):
    module = equations()
    parser = argparse.ArgumentParser(prog="python -m segnest.sizing.sample",
                                     description="Routh–Hurwitz verdicts against closed-loop .pz")
    parser.add_argument("--count", type=int, default=COUNT)
    parser.add_argument("--topology", action="append", choices=module.TOPOLOGIES)
    parser.add_argument("--folder", type=Path, default=FOLDER)
    parser.add_argument("--misses", type=Path, default=MISSES)
    batch.add_jobs_argument(parser)
    arguments = parser.parse_args(argv)
    if arguments.count < 1:
        parser.error("--count must be at least 1")
    topologies = tuple(dict.fromkeys(arguments.topology or module.TOPOLOGIES))
    try:
        run_line = provenance.line()
    except provenance.ProvenanceError as error:
        print(f"sample: {error}", file=sys.stderr)
        return 1

    start = time.perf_counter()
    progress = Progress("sample", TOPOLOGY_STEPS * len(topologies))
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = [pool.submit(run_topology, topology, arguments.count, arguments.folder, progress=progress)
                   for topology in topologies]
        try:
            outcomes = [future.result() for future in futures]
        except (SampleError, runner.SpiceError, routh.RouthError, module.EquationError) as error:
            print(f"sample: {shown(error)}", file=sys.stderr)
            return 1
    seconds = time.perf_counter() - start

    rows = [row for outcome in outcomes for row in outcome.rows()]
    note = (f"generated by python -m segnest.sizing.sample (segnest/sizing/sample.py), seed {SEED},"
            f" {arguments.count} candidates of {' '.join(topologies)}")
    write_misses(rows, arguments.misses, module.TOPOLOGIES, note, run_line)
    by_kind = collections.Counter(miss_kind(row[3], row[4]) for row in rows)
    print(summary(outcomes))
    print(f"{len(rows)} misses written to {batch.shown_path(arguments.misses)} ("
          + ", ".join(f"{by_kind[kind]} {kind}" for kind in KINDS) + f"), {seconds:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
