# ============================================================================
# batch.py   Many candidates per ngspice process, one per corner
# ============================================================================
import argparse
import math
import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from segnest import block
from segnest.spice import runner

ROOT = Path(__file__).resolve().parent.parent.parent

BEGIN = "@@begin"
END   = "@@end"

# With ngdebug set, ngspice prints this once for every deck it reads with its libraries,
# and never for a reset, so the count in the log is the number of library reads.
READ = re.compile(r"(?m)^max line length \d+, max subst\. per line \d+, number of lines \d+")

PARAMETER = re.compile(r"[a-z][a-z0-9_]*")
VALUE     = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?[a-z]*")
NAME      = re.compile(r"[A-Za-z0-9][A-Za-z0-9_.-]*")

# .param lines of a bench that the runner sets, each on a line of its own
DECK_PARAMETERS = ("vdd", "cl", "vcm", "ibias")
ASSIGNMENT      = re.compile(r"([a-z_][a-z0-9_]*)\s*=")


class BatchError(runner.SpiceError):
    pass


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Candidate:
    """.param values of the cell that differ from the netlist; the rest keep the netlist's values."""
    name: str
    params: dict = field(default_factory=dict)

    def __post_init__(self):
        if not NAME.fullmatch(self.name):
            raise BatchError(f"candidate name {self.name!r} is not a plain name")
        for key, value in self.params.items():
            if not PARAMETER.fullmatch(str(key)) or not VALUE.fullmatch(str(value).lower()):
                raise BatchError(f"candidate {self.name}: {key}={value!r} is not a parameter assignment")


@dataclass(frozen=True)
class Conditions:
    """Load, input common mode and reference current of a run, in F, V and A."""
    cl: float = block.CL_F
    vcm: float = block.VCM_V
    ibias: float = block.IBIAS_A

    def __post_init__(self):
        for key in ("cl", "vcm", "ibias"):
            value = getattr(self, key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise BatchError(f"conditions: {key} = {value!r} is not a finite number")
        for key in ("cl", "ibias"):
            if getattr(self, key) <= 0:
                raise BatchError(f"conditions: {key} = {getattr(self, key):g} is not positive")
        if self.vcm < 0:
            raise BatchError(f"conditions: vcm = {self.vcm:g} is below ground")

    def values(self, corner):
        return {"vdd": corner.vdd, "cl": self.cl, "vcm": self.vcm, "ibias": self.ibias}


SIGNOFF = Conditions()


@dataclass(frozen=True)
class Bench:
    """A deck of benches/ with the figures its control block prints and an optional post script.

    needs pairs a figure with the inner node of the cell that it probes. post_nodes are inner nodes whose
    data the post script reads beyond its figures, so it is told with --absent when a topology lacks one."""
    name: str
    figures: tuple
    post: str = None
    post_figures: tuple = ()
    deck: Path = None
    needs: tuple = ()
    post_nodes: tuple = ()

    def __post_init__(self):
        inner = set().union(*block.NODES.values())
        for node in self.post_nodes:
            if node not in inner:
                raise BatchError(f"bench {self.name}: its post script reads {node}, which no topology lists")
        for figure, node in self.needs:
            if figure not in (*self.figures, *self.post_figures):
                raise BatchError(f"bench {self.name}: {figure} needs {node}, but the bench prints no {figure}")
            if node not in inner:
                raise BatchError(f"bench {self.name}: {figure} needs {node}, which no topology lists")

    @property
    def path(self):
        return Path(self.deck) if self.deck else ROOT / "benches" / f"{self.name}.sp"

    def absent(self, topology):
        """{figure: node} of the figures that probe a node the topology lacks."""
        if topology not in block.NODES:
            raise BatchError(f"no topology {topology!r}, expected one of {', '.join(block.NODES)}")
        return {figure: node for figure, node in self.needs if node not in block.NODES[topology]}


LOOP  = Bench("loop", ("idd_ua",), "benches/loop_post.py",
              tuple(f"{figure}{level}_{unit}" for level in ("", "_lo", "_hi")
                    for figure, unit in (("a0", "db"), ("ugf", "mhz"), ("pm", "deg"), ("gm", "db"))))
PSRR  = Bench("psrr", ("psrr_10k_db", "psrr_1meg_db"))
STEP  = Bench("step", ("tail_min_v",), "benches/step_post.py",
              ("sr_v_per_us", "ts50_ns", "ts500_ns", "ts50_fine_ns", "overshoot_pct",
               "ts500_r100k_ns", "ts50_r100k_ns", "overshoot_r100k_pct"),
              needs=(("tail_min_v", "tail"),), post_nodes=("v3",))
NOISE = Bench("noise", ("vn_1k_nv", "vn_int_uv"))
RING  = Bench("ring", ("ring_v1_mv", "ring_v2_mv", "v3_closed_v", "v3_open_v"),
              needs=(("v3_closed_v", "v3"), ("v3_open_v", "v3")))
AC    = Bench("ac", ("a0_ol_db", "ugf_ol_mhz"))
MARGINS = Bench("margins", ("m9_lo_mv", "m12_lo_mv", "v3_lo_v", "m9_mid_mv", "m12_mid_mv", "v3_mid_v", "m9_hi_mv",
                            "m12_hi_mv", "v3_hi_v", "out_lo_v", "out_mid_v", "out_hi_v"),
                needs=tuple((f"{name}_{level}_{unit}", "v3") for level in ("lo", "mid", "hi")
                            for name, unit in (("m9", "mv"), ("m12", "mv"), ("v3", "v"))))
BENCHES = {bench.name: bench for bench in (LOOP, PSRR, STEP, NOISE, RING, AC, MARGINS)}


def known_figures(topology):
    """Every figure that the batch benches print, as {"bench.figure": None}, or the reason it does not apply."""
    found = {}
    for bench in BENCHES.values():
        absent = bench.absent(topology)
        for name in (*bench.figures, *bench.post_figures):
            found[f"{bench.name}.{name}"] = f"{topology} has no node {absent[name]}" if name in absent else None
    return found


@dataclass(frozen=True)
class Job:
    bench: Bench
    netlist: Path
    cell: str
    corner: object
    candidates: tuple
    folder: Path
    conditions: Conditions = SIGNOFF
    topology: str = "proposed"


@dataclass
class Result:
    job: Job
    figures: dict
    reads: int
    notes: dict


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def shown_path(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT).as_posix() if path.is_relative_to(ROOT) else path.name


def split_bench(text, where):
    """The circuit lines and the control lines of a bench deck."""
    start = [index for index, line in enumerate(text.splitlines()) if line.strip().lower() == ".control"]
    stop = [index for index, line in enumerate(text.splitlines()) if line.strip().lower() == ".endc"]
    if len(start) != 1 or len(stop) != 1 or stop[0] < start[0]:
        raise BatchError(f"{where}: needs exactly one .control block")
    lines = text.splitlines()
    return lines[:start[0]], lines[start[0] + 1:stop[0]]


def circuit_lines(lines, netlist, cell, corner, where, conditions=SIGNOFF):
    """The bench's circuit on the given netlist and cell, at the corner's libraries, temperature and supply,
    with the load, common mode and reference current of the conditions."""
    values = conditions.values(corner)
    kept, included, instances, found = [], 0, 0, dict.fromkeys(DECK_PARAMETERS, 0)
    for line in lines:
        words = line.split()
        low = line.strip().lower()
        if low.startswith(".lib ") or low.startswith(".temp"):
            continue
        if low.startswith(".include") and low.endswith("amp3.spice"):
            kept.append(f".include {Path(netlist).resolve()}")
            included += 1
        elif low.startswith(".param") and set(ASSIGNMENT.findall(low)) & set(DECK_PARAMETERS):
            match = re.fullmatch(r"\.param\s+([a-z]+)\s*=\s*\S+", low)
            if not match or match[1] not in DECK_PARAMETERS:
                raise BatchError(f"{where}: {line.strip()!r} must set one of {', '.join(DECK_PARAMETERS)}"
                                 f" alone on its line")
            found[match[1]] += 1
            kept.append(f".param {match[1]}={values[match[1]]:.12g}")
        elif words and words[0].lower().startswith("x") and words[-1].lower() == "amp3":
            kept.append(" ".join([*words[:-1], cell]))
            instances += 1
        else:
            kept.append(line)
    if included != 1 or instances < 1:
        raise BatchError(f"{where}: needs one .include of amp3.spice and an instance of amp3,"
                         f" found {included} and {instances}")

    # A deck without the line would run on its own literal value, whatever the specification says.
    wrong = [f"{key} {count} times" for key, count in found.items() if count != 1]
    if wrong:
        raise BatchError(f"{where}: needs one .param line each of {', '.join(DECK_PARAMETERS)}, sets"
                         f" {', '.join(wrong)}")
    return [*kept, *corner.header()]


def probes(line):
    """Inner nodes that a deck line reads through an instance, such as v3 of v(xinv.v3)."""
    return set(re.findall(r"\bx[a-z0-9_]*\.([a-z0-9_]+)\b", line.lower()))


def without_absent(lines, bench, topology):
    """The lines less those that probe an inner node the topology lacks or name a figure that needs one.

    Only nodes that some topology lists count, because an instance path such as xdut.xm8 names a device."""
    absent = bench.absent(topology)
    missing = set().union(*block.NODES.values()) - set(block.NODES[topology])
    names = re.compile(rf"\b(?:{'|'.join(map(re.escape, absent))})\b") if absent else None
    return [line for line in lines
            if not probes(line) & missing and not (names and names.search(line.lower()))]


def cell_parameters(text, cell):
    """The .param values inside the cell's subcircuit, in netlist order."""
    values, inside = {}, False
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            inside = True
        elif inside and words[0].lower().startswith(".ends"):
            break
        elif inside and words[0].lower() == ".param":
            for word in words[1:]:
                key, _, value = word.lower().partition("=")
                if not PARAMETER.fullmatch(key) or not VALUE.fullmatch(value):
                    raise BatchError(f"{cell}: .param {word!r} is not an assignment of a number")
                values[key] = value
    if not inside:
        raise BatchError(f"the netlist has no subcircuit {cell}")
    return values


def batch_deck(bench, netlist, cell, corner, candidates, conditions=SIGNOFF, topology="proposed"):
    where = shown_path(bench.path)
    if not bench.path.is_file():
        raise BatchError(f"{where}: no such bench")
    if not candidates:
        raise BatchError(f"{where}: no candidates")
    names = [candidate.name for candidate in candidates]
    if len(set(names)) != len(names):
        raise BatchError(f"{where}: candidate names repeat")
    circuit, control = split_bench(bench.path.read_text(), where)
    circuit = without_absent(circuit, bench, topology)
    control = without_absent(control, bench, topology)
    defaults = cell_parameters(Path(netlist).read_text(), cell)

    # An extracted netlist has literal sizes, so it runs as drawn and nothing can be altered.
    if not defaults and len(candidates) > 1:
        raise BatchError(f"{cell} has no .param sizes, so a batch of it holds one candidate")
    for candidate in candidates:
        unknown = sorted(set(candidate.params) - set(defaults))
        if unknown:
            raise BatchError(f"candidate {candidate.name}: {cell} has no parameter {unknown[0]}")
    lines = [*circuit_lines(circuit, netlist, cell, corner, where, conditions), ".control"]

    # Each candidate runs in its own folder, so files that the bench writes are kept apart.
    for candidate in candidates:
        lines.append(f"echo {BEGIN} {candidate.name}")
        lines.append(f"cd {candidate.name}")

        # Every parameter is set and the circuit reset for every candidate, because alterparam
        # values and alter commands of the bench outlive the candidate that made them.
        values = {**defaults, **candidate.params}
        lines += [f"alterparam {cell} {key}={value}" for key, value in values.items()]
        lines.append("reset")
        lines.append("shell rm -f debug-out*.txt")
        lines += control
        lines.append("cd ..")
        lines.append(f"echo {END} {candidate.name}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------
def sections(text, names, folder):
    """The output of each candidate between its markers; an error for one that did not finish."""
    found = {}
    for match in re.finditer(rf"(?ms)^{BEGIN} (\S+)\s*$(.*?)^{END} \1\s*$", text):
        found[match[1]] = match[2]
    missing = [name for name in names if name not in found]
    if missing:
        raise BatchError(f"{folder}: ngspice did not finish candidate {missing[0]}"
                         f" ({len(missing)} of {len(names)} unfinished)")
    return found


def post_figures(bench, folder, topology="proposed"):
    absent = bench.absent(topology)
    lacking = {node for node in bench.post_nodes if node not in block.NODES[topology]}
    arguments = [word for node in sorted({absent[name] for name in bench.post_figures if name in absent} | lacking)
                 for word in ("--absent", node)]
    done = subprocess.run([sys.executable, str(ROOT / bench.post), str(folder), *arguments], capture_output=True,
                          text=True)
    if done.returncode != 0:
        reason = (done.stderr.strip() or f"exit {done.returncode}").splitlines()[-1]
        raise BatchError(f"{folder}: {bench.post} failed: {reason}")
    notes = [line[len("note: "):] for line in done.stdout.splitlines() if line.startswith("note: ")]
    names = [name for name in bench.post_figures if name not in absent]
    return runner.figures(done.stdout, names, where=f"{folder}: {bench.post}"), notes


def run(job):
    """One ngspice process: the job's libraries read once, then every candidate altered and reset."""
    folder = Path(job.folder)
    for candidate in job.candidates:
        (folder / candidate.name).mkdir(parents=True, exist_ok=True)
    deck = batch_deck(job.bench, job.netlist, job.cell, job.corner, job.candidates, job.conditions, job.topology)
    try:
        text = runner.run(deck, folder, job.bench.name, extra=["set ngdebug"])
    except runner.SpiceError as error:
        raise BatchError(str(error)) from None
    reads = len(READ.findall(text))
    if reads != 1:
        raise BatchError(f"{folder}: ngspice read the libraries {reads} times, expected once")

    figures, notes = {}, {}
    parts = sections(text, [candidate.name for candidate in job.candidates], folder)
    absent = job.bench.absent(job.topology)
    printed = [name for name in job.bench.figures if name not in absent]
    for candidate in job.candidates:
        where = f"{folder / candidate.name}"
        figures[candidate.name] = runner.figures(parts[candidate.name], printed, where=where)
        if job.bench.post:
            more, notes[candidate.name] = post_figures(job.bench, folder / candidate.name, job.topology)
            figures[candidate.name].update(more)
    return Result(job, figures, reads, notes)


def workers(requested=None):
    """ngspice processes at once: the core count, or fewer when asked."""
    count = os.cpu_count() or 1
    if requested is None:
        return count
    if isinstance(requested, bool) or not isinstance(requested, int) or requested < 1:
        raise BatchError(f"{requested!r} ngspice processes at once, at least 1 is needed")
    return min(requested, count)


def job_count(text):
    try:
        value = int(text)
    except ValueError:
        value = 0
    if value < 1:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number of at least 1")
    return value


def add_jobs_argument(parser):
    """--jobs of every command that starts ngspice, defaulting to the core count."""
    parser.add_argument("--jobs", type=job_count, default=workers(), metavar="N",
                        help=f"ngspice processes at once (default: the core count, {workers()} here)")


def in_pool(work, items, jobs_at_once=None, progress=None):
    """work(item) for every item, up to jobs_at_once at a time; results in the order of items.

    After one item fails no queued item starts, and the failure is raised."""
    results = [None] * len(items)

    # A worker sets stop itself before it takes the next item, because the pool hands out
    # queued items before the calling thread can cancel them.
    stop = threading.Event()

    def guarded(item):
        if stop.is_set():
            return None
        try:
            return work(item)
        except BaseException:
            stop.set()
            raise

    with ThreadPoolExecutor(max_workers=workers(jobs_at_once)) as pool:
        pending = {pool.submit(guarded, item): index for index, item in enumerate(items)}
        done = 0
        try:
            for future in as_completed(pending):
                result = future.result()
                if result is None:
                    continue
                done += 1
                results[pending[future]] = result
                if progress:
                    progress(done, len(items), result)
        except BaseException:
            stop.set()
            for future in pending:
                future.cancel()
            raise
    return results


def run_all(jobs, jobs_at_once=None, progress=None):
    """Every job, up to jobs_at_once ngspice processes in parallel; results in the order of jobs."""
    folders = [Path(job.folder).resolve() for job in jobs]
    if len(set(folders)) != len(folders):
        raise BatchError("two jobs share a run folder")

    def passed(job):
        result = run(job)

        # With ngdebug set, ngspice dumps the parsed deck into the job folder, 3 to 6 MB a job.
        # Only a failed job needs it, so it is removed once the job has passed.
        for dump in Path(job.folder).glob("debug-out*.txt"):
            dump.unlink()
        return result

    return in_pool(passed, jobs, jobs_at_once, progress)
