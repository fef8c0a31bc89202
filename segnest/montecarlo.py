# ============================================================================
# montecarlo.py   Mismatch samples of a bench, one ngspice start each
# ============================================================================
import math
import re
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

from segnest import provenance, render, spec as specification
from segnest.corners import CornerError, parse
from segnest.spice import batch, runner

BENCH     = batch.ROOT / "benches" / "offset.sp"
FIGURE    = "vos_mv"
SAMPLES   = 30
SEED_BASE = 1000

# Benches that mc can sample, each figure printed once per sample
OFFSET  = batch.Bench("offset", (FIGURE,), deck=BENCH)
SAMPLED = {bench.name: bench for bench in (OFFSET, batch.MARGINS)}

# Saturation margins, VDS less VDSAT of one device in mV
MARGIN = re.compile(r"m\d+_[a-z]+_mv")

# Typical transistors with the kit's mismatch draws, typical passives, 27 C
TYPICAL  = parse("tt")


class MonteCarloError(runner.SpiceError):
    pass


@dataclass(frozen=True)
class Sample:
    index: int
    seed: int
    folder: Path
    figures: dict
    reads: int

    @property
    def vos_mv(self):
        return self.figures[FIGURE]


@dataclass(frozen=True)
class Spread:
    """Statistics of one figure over the samples of a corner, with the seeds of its extremes."""
    mean: float
    sigma: float
    least: float
    least_seed: int
    greatest: float
    greatest_seed: int


# ----------------------------------------------------------------------------
# Seeds and statistics
# ----------------------------------------------------------------------------
def seed(number):
    """Seed of sample number 1, 2, ...: SEED_BASE plus the number."""
    return SEED_BASE + number


def check_count(count, folder):
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise MonteCarloError(f"{folder}: {count!r} samples, at least 1 is needed")


def statistics(values):
    """Mean and sample standard deviation (n - 1) of the offsets."""
    values = list(values)
    if len(values) < 2:
        raise MonteCarloError(f"{len(values)} samples, a sigma needs at least 2")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MonteCarloError(f"offset {value!r} is not a finite number")
    mean = math.fsum(values) / len(values)
    sigma = math.sqrt(math.fsum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma


def values_of(samples, names):
    """(value, figure, seed) of every named figure of every sample, in seed order."""
    found = []
    for sample in samples:
        for name in names:
            if name not in sample.figures:
                raise MonteCarloError(f"{sample.folder}: sample of seed {sample.seed} has no {name}")
            value = sample.figures[name]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise MonteCarloError(f"{sample.folder}: {name} {value!r} is not a finite number")
            found.append((value, name, sample.seed))
    if not found:
        raise MonteCarloError("no samples or no figures to take the least and greatest of")
    return found


def least(samples, names):
    """(value, figure, seed) of the least of the named figures over the samples; the first one on a tie."""
    return min(values_of(samples, names), key=lambda item: item[0])


def greatest(samples, names):
    """(value, figure, seed) of the greatest of the named figures over the samples; the first one on a tie."""
    return max(values_of(samples, names), key=lambda item: item[0])


def spread(samples, name):
    mean, sigma = statistics(value for value, _, _ in values_of(samples, [name]))
    low, _, low_seed = least(samples, [name])
    high, _, high_seed = greatest(samples, [name])
    return Spread(mean, sigma, low, low_seed, high, high_seed)


def margins(bench):
    return [name for name in bench.figures if MARGIN.fullmatch(name)]


# ----------------------------------------------------------------------------
# One sample
# ----------------------------------------------------------------------------
def typical(vdd):
    """The tt corner at a supply; sample_deck puts in its mismatch section."""
    return parse("tt", vdd)


def nominal(corner):
    return f".lib cornerMOSlv.lib mos_{corner.process}"


def mismatch(corner):
    """The kit's transistor section of the corner's process with mismatch draws, such as mos_ss_mismatch."""
    return f"{nominal(corner)}_mismatch"


def sample_deck(netlist, cell, seed, conditions=batch.SIGNOFF, corner=TYPICAL, bench=OFFSET):
    """The bench on the netlist, with the mismatch section of the corner's process and a fixed seed."""
    where = batch.shown_path(bench.path)
    if not bench.path.is_file():
        raise MonteCarloError(f"{where}: no such bench")
    circuit, control = batch.split_bench(bench.path.read_text(), where)
    lines = batch.circuit_lines(circuit, netlist, cell, corner, where, conditions)
    library = nominal(corner)
    if lines.count(library) != 1:
        raise MonteCarloError(f"the {corner.name} corner reads {library!r} {lines.count(library)} times, not once,"
                              f" so its mismatch section cannot be put in")
    lines = [mismatch(corner) if line == library else line for line in lines]
    return "\n".join([*lines, f".option seed={seed}", ".control", *control, ".endc", ".end", ""])


def read_figures(text, folder, bench=OFFSET):
    """Figures and library reads of one sample's ngspice output; each figure must be printed exactly once."""
    reads = len(batch.READ.findall(text))
    if reads != 1:
        raise MonteCarloError(f"{folder}: ngspice read the netlist and models {reads} times, expected once")
    for name in bench.figures:
        printed = len(re.findall(rf"(?m)^\s*{name}\s*=", text))
        if printed != 1:
            raise MonteCarloError(f"{folder}: ngspice printed {name} {printed} times, expected once")
    try:
        return runner.figures(text, list(bench.figures), where=str(folder)), reads
    except runner.SpiceError as error:
        raise MonteCarloError(str(error)) from None


def read_sample(text, folder):
    """Offset and library reads of one sample's ngspice output."""
    figures, reads = read_figures(text, folder, OFFSET)
    return figures[FIGURE], reads


def run_sample(netlist, cell, index, folder, conditions=batch.SIGNOFF, corner=TYPICAL, bench=OFFSET):
    """Sample number index in its own folder: a fresh ngspice process that parses netlist and models."""
    deck = sample_deck(netlist, cell, seed(index), conditions, corner, bench)
    try:
        text = runner.run(deck, folder, bench.name, extra=["set ngdebug"])
    except runner.SpiceError as error:
        raise MonteCarloError(str(error)) from None
    figures, reads = read_figures(text, folder, bench)
    return Sample(index, seed(index), Path(folder), figures, reads)


# ----------------------------------------------------------------------------
# Samples
# ----------------------------------------------------------------------------
def check_netlist(netlist, cell):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise MonteCarloError(f"{render.shown(netlist)}: no such netlist")
    batch.cell_parameters(netlist.read_text(), cell)


def run_samples(netlist, cell, count, folder, jobs=None, progress=None, conditions=batch.SIGNOFF, corner=TYPICAL,
                keep=False, bench=OFFSET):
    """Every sample, up to jobs ngspice processes at once; samples in the order of their seeds.

    A sample that passes loses its folder, some 3 MB, unless keep is set."""
    check_count(count, folder)
    check_netlist(netlist, cell)
    folder = Path(folder)
    folders = [folder / f"sample_{index:03d}" for index in range(1, count + 1)]

    def passed(item):
        index, sample_folder = item
        sample = run_sample(netlist, cell, index, sample_folder, conditions, corner, bench)
        if not keep:
            shutil.rmtree(sample_folder)
        return sample

    return batch.in_pool(passed, list(enumerate(folders, 1)), jobs, progress)


def sample_offsets(netlist_path, cell, count, folder, jobs=None, conditions=batch.SIGNOFF, corner=TYPICAL,
                   keep=False):
    """Offset of each mismatch sample in mV, in the order of the seeds."""
    samples = run_samples(netlist_path, cell, count, folder, jobs, conditions=conditions, corner=corner, keep=keep)
    return [sample.vos_mv for sample in samples]


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
def unit(name):
    return "mV" if name.endswith("_mv") else "V" if name.endswith("_v") else ""


def shown_value(name, value):
    return f"{value:.2f}" if unit(name) == "mV" else f"{value:.4f}"


def corner_text(corner):
    process = mismatch(corner).split()[-1]
    return f"{process}, cap_{corner.cap} and res_{corner.res} at {corner.temp:g} C and VDD {corner.vdd:g} V"


def report(bench, cell, netlist, conditions, corners, results, run):
    """Markdown section of the statistics of every figure at every corner, opening with the generator and the
    run line."""
    run = provenance.checked(run)
    counts = {len(samples) for samples in results.values()}
    if len(counts) != 1 or set(results) != {corner.name for corner in corners}:
        raise MonteCarloError("every corner of the report needs the same number of samples")
    (count,) = counts
    lines = [f"<!-- Generated by segnest mc from {render.shown(netlist)}, do not edit -->", "",
             f"## {bench.name.capitalize()} bench over mismatch samples", "",
             run, "",
             f"The cell {cell} of {render.shown(netlist)} was simulated with the {bench.name} bench over {count}"
             f" mismatch samples at each corner, seeds {seed(1)} to {seed(count)}. Each sample is a fresh ngspice"
             f" parse of the netlist and the models. The conditions were CL {conditions.cl * 1e12:g} pF,"
             f" VCM {conditions.vcm:g} V and {conditions.ibias * 1e6:g} uA into IBIAS. The sigma is taken with"
             f" n - 1, and the seed beside the least and the greatest value is that of its sample."]
    for corner in corners:
        samples = results[corner.name]
        lines += ["", f"### {corner.name}", "",
                  f"The corner reads {corner_text(corner)}. Its figures are listed in the following table.", "",
                  "| figure | unit | mean | sigma | least | seed | greatest | seed |",
                  "|--------|------|------|-------|-------|------|----------|------|"]
        for name in bench.figures:
            found = spread(samples, name)
            lines.append(f"| `{name}` | {unit(name)} | {shown_value(name, found.mean)} |"
                         f" {shown_value(name, found.sigma)} | {shown_value(name, found.least)} | {found.least_seed} |"
                         f" {shown_value(name, found.greatest)} | {found.greatest_seed} |")
        if margins(bench):
            value, name, where = least(samples, margins(bench))
            lines += ["", f"The least margin at {corner.name} is {value:.2f} mV (`{name}`, seed {where})."]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------
def netlist_of(path, cell, folder):
    """Netlist, cell, conditions and tt corner of a netlist path at sign-off's conditions, or of a specification
    rendered into the run folder at its own."""
    path = Path(path)
    if path.suffix != ".toml":
        return path, cell or path.stem, batch.SIGNOFF, TYPICAL

    spec = specification.load(path)
    sized_cell, topology, _ = render.read_sizes(spec.sizes)
    if topology != spec.topology:
        raise MonteCarloError(f"{render.shown(spec.sizes)} holds topology {topology}, the specification asks"
                              f" for {spec.topology}")
    if cell and cell != sized_cell:
        raise MonteCarloError(f"{render.shown(spec.sizes)} sizes cell {sized_cell}, not {cell}")
    netlist = Path(folder) / f"{sized_cell}.spice"
    render.write(render.render(spec.sizes), netlist)
    return netlist, sized_cell, batch.Conditions(spec.cl, spec.vcm, spec.ibias), typical(spec.vdd)


def bench_of(name):
    if name not in SAMPLED:
        raise MonteCarloError(f"no bench {name!r} to sample, expected one of {', '.join(SAMPLED)}")
    return SAMPLED[name]


def corners_of(names, vdd):
    """Corners by name, a name without a supply at vdd; an error for an unknown or repeated one."""
    found = {}
    for name in names:
        if name in found:
            raise MonteCarloError(f"corner {name} is given twice")
        try:
            found[name] = parse(name, vdd)
        except CornerError as error:
            raise MonteCarloError(str(error)) from None
    return list(found.values())


def check_report(path):
    path = Path(path)
    if path.is_dir():
        raise MonteCarloError(f"{render.shown(path)}: is a folder, so the report cannot be written")
    runner.check_folder(path.parent)


def describe(parser):
    parser.add_argument("netlist", help="netlist (SPICE), or a specification (TOML) whose sizes are rendered")
    parser.add_argument("--samples", type=int, default=SAMPLES, help=f"mismatch samples (default {SAMPLES})")
    parser.add_argument("--cell", help="subcircuit (default: the netlist's name, or the specification's cell)")
    parser.add_argument("--bench", default=OFFSET.name, metavar="NAME",
                        help=f"bench of the samples, {' or '.join(SAMPLED)} (default {OFFSET.name})")
    parser.add_argument("--corner", action="append", metavar="NAME",
                        help="corner of the samples, such as ss_hot or ss_hot_1v14, repeatable (default tt)")
    parser.add_argument("--report", metavar="FILE", help="markdown section of the statistics per corner to write")
    parser.add_argument("--folder", help="run folder (default build/mc/<name>, or build/mc/<name>_<bench>)")
    parser.add_argument("--keep", action="store_true", help="keep the folder of every sample, not only of a failed one")
    batch.add_jobs_argument(parser)


def summary(bench, corner, samples, several):
    """Lines printed at the end for one corner; the offset alone at tt keeps its one line."""
    if bench is OFFSET:
        mean, sigma = statistics(sample.vos_mv for sample in samples)
        prefix = f"{corner.name}: " if several else ""
        return [f"{prefix}offset sigma {sigma:.4f} mV, mean {mean:+.4f} mV over {len(samples)} samples"
                f" (sigma with n - 1)"]
    lines = [f"{corner.name} ({corner_text(corner)}), {len(samples)} samples:"]
    for name in bench.figures:
        found = spread(samples, name)
        lines.append(f"  {name:<11} {unit(name):<2}  mean {shown_value(name, found.mean):>8}"
                     f"  sigma {shown_value(name, found.sigma):>7}"
                     f"  least {shown_value(name, found.least):>8} at seed {found.least_seed}"
                     f"  greatest {shown_value(name, found.greatest):>8} at seed {found.greatest_seed}")
    if margins(bench):
        value, name, where = least(samples, margins(bench))
        lines.append(f"  least margin {value:.2f} mV, {name} at seed {where}")
    return lines


def command(arguments):
    stem = Path(arguments.netlist).stem
    default = f"build/mc/{stem}" if arguments.bench == OFFSET.name else f"build/mc/{stem}_{arguments.bench}"
    folder = Path(arguments.folder or default)
    try:
        # arguments before any ngspice start
        bench = bench_of(arguments.bench)
        if arguments.samples < 2:
            raise MonteCarloError(f"{folder}: {arguments.samples} samples, a sigma needs at least 2")
        runner.check_folder(folder)
        netlist, cell, conditions, tt = netlist_of(arguments.netlist, arguments.cell, folder)
        check_netlist(netlist, cell)
        chosen = corners_of(arguments.corner or ["tt"], tt.vdd)
        several = len(chosen) > 1
        run = None
        if arguments.report:
            check_report(arguments.report)
            run = provenance.checked(provenance.line())
        on = "" if bench is OFFSET else f" with the {bench.name} bench"
        print(f"segnest mc: {cell} of {render.shown(netlist)}{on}, {arguments.samples} samples at"
              f" {', '.join(corner.name for corner in chosen)} with mismatch, seeds {seed(1)} to"
              f" {seed(arguments.samples)}, run folder {render.shown(folder)}", flush=True)

        def progress(done, total, sample):
            if bench is OFFSET:
                print(f"[{done:>3}/{total}] seed {sample.seed}  {FIGURE} {sample.vos_mv:+.4f}", flush=True)
            else:
                value, name, _ = least([sample], margins(bench))
                print(f"[{done:>3}/{total}] seed {sample.seed}  least margin {value:.2f} mV ({name})", flush=True)

        # With several corners each has a folder of its own, and the same seeds.
        results = {}
        for corner in chosen:
            if several:
                print(f"segnest mc: corner {corner.name}, {corner_text(corner)}", flush=True)
            results[corner.name] = run_samples(netlist, cell, arguments.samples, folder / corner.name if several
                                               else folder, arguments.jobs, progress, conditions, corner,
                                               arguments.keep, bench)
        lines = [line for corner in chosen for line in summary(bench, corner, results[corner.name], several)]
        if arguments.report:
            render.write(report(bench, cell, netlist, conditions, chosen, results, run), arguments.report)

    except (specification.SpecError, render.RenderError, runner.SpiceError, provenance.ProvenanceError,
            OSError) as error:
        for line in str(error).splitlines():
            print(f"segnest mc: error: {line}", file=sys.stderr)
        return 1

    for line in lines:
        print(line)
    count = sum(len(samples) for samples in results.values())
    reads = sum(sample.reads for samples in results.values() for sample in samples)
    print(f"model parses {reads}, equal to the {count} samples")
    if arguments.report:
        print(f"report written to {render.shown(arguments.report)}")
    return 0
