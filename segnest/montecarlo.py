# ============================================================================
# montecarlo.py   Offset over mismatch samples, one ngspice start each
# ============================================================================
import math
import re
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

from segnest import render, spec as specification
from segnest.corners import parse
from segnest.spice import batch, runner

BENCH     = batch.ROOT / "benches" / "offset.sp"
FIGURE    = "vos_mv"
SAMPLES   = 30
SEED_BASE = 1000

# Typical transistors with the kit's mismatch draws, typical passives, 27 C
TYPICAL  = parse("tt")
NOMINAL  = ".lib cornerMOSlv.lib mos_tt"
MISMATCH = ".lib cornerMOSlv.lib mos_tt_mismatch"

PRINTED = re.compile(rf"(?m)^\s*{FIGURE}\s*=")

class MonteCarloError(runner.SpiceError):
    pass


@dataclass(frozen=True)
class Sample:
    index: int
    seed: int
    folder: Path
    vos_mv: float
    reads: int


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


# ----------------------------------------------------------------------------
# One sample
# ----------------------------------------------------------------------------
def typical(vdd):
    """The tt corner at a supply; sample_deck puts in its mismatch section."""
    return parse("tt", vdd)


def sample_deck(netlist, cell, seed, conditions=batch.SIGNOFF, corner=TYPICAL):
    """The offset bench on the netlist, with the mismatch section of the tt library and a fixed seed."""
    where = batch.shown_path(BENCH)
    if not BENCH.is_file():
        raise MonteCarloError(f"{where}: no such bench")
    circuit, control = batch.split_bench(BENCH.read_text(), where)
    lines = batch.circuit_lines(circuit, netlist, cell, corner, where, conditions)
    if lines.count(NOMINAL) != 1:
        raise MonteCarloError(f"the tt corner no longer reads {NOMINAL!r}, so its mismatch section cannot be put in")
    lines = [MISMATCH if line == NOMINAL else line for line in lines]
    return "\n".join([*lines, f".option seed={seed}", ".control", *control, ".endc", ".end", ""])


def read_sample(text, folder):
    """Offset and library reads of one sample's ngspice output."""
    reads = len(batch.READ.findall(text))
    if reads != 1:
        raise MonteCarloError(f"{folder}: ngspice read the netlist and models {reads} times, expected once")
    printed = len(PRINTED.findall(text))
    if printed != 1:
        raise MonteCarloError(f"{folder}: ngspice printed {FIGURE} {printed} times, expected once")
    try:
        return runner.figures(text, [FIGURE], where=str(folder))[FIGURE], reads
    except runner.SpiceError as error:
        raise MonteCarloError(str(error)) from None


def run_sample(netlist, cell, index, folder, conditions=batch.SIGNOFF, corner=TYPICAL):
    """Sample number index in its own folder: a fresh ngspice process that parses netlist and models."""
    deck = sample_deck(netlist, cell, seed(index), conditions, corner)
    try:
        text = runner.run(deck, folder, "offset", extra=["set ngdebug"])
    except runner.SpiceError as error:
        raise MonteCarloError(str(error)) from None
    value, reads = read_sample(text, folder)
    return Sample(index, seed(index), Path(folder), value, reads)


# ----------------------------------------------------------------------------
# Samples
# ----------------------------------------------------------------------------
def check_netlist(netlist, cell):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise MonteCarloError(f"{render.shown(netlist)}: no such netlist")
    batch.cell_parameters(netlist.read_text(), cell)


def run_samples(netlist, cell, count, folder, jobs=None, progress=None, conditions=batch.SIGNOFF, corner=TYPICAL,
                keep=False):
    """Every sample, up to jobs ngspice processes at once; samples in the order of their seeds.

    A sample that passes loses its folder, some 3 MB, unless keep is set."""
    check_count(count, folder)
    check_netlist(netlist, cell)
    folder = Path(folder)
    folders = [folder / f"sample_{index:03d}" for index in range(1, count + 1)]

    def passed(item):
        index, sample_folder = item
        sample = run_sample(netlist, cell, index, sample_folder, conditions, corner)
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


def describe(parser):
    parser.add_argument("netlist", help="netlist (SPICE), or a specification (TOML) whose sizes are rendered")
    parser.add_argument("--samples", type=int, default=SAMPLES, help=f"mismatch samples (default {SAMPLES})")
    parser.add_argument("--cell", help="subcircuit (default: the netlist's name, or the specification's cell)")
    parser.add_argument("--folder", help="run folder (default build/mc/<name>)")
    parser.add_argument("--keep", action="store_true", help="keep the folder of every sample, not only of a failed one")
    batch.add_jobs_argument(parser)


def command(arguments):
    folder = Path(arguments.folder or f"build/mc/{Path(arguments.netlist).stem}")
    try:
        # arguments before any ngspice start
        if arguments.samples < 2:
            raise MonteCarloError(f"{folder}: {arguments.samples} samples, a sigma needs at least 2")
        runner.check_folder(folder)
        netlist, cell, conditions, corner = netlist_of(arguments.netlist, arguments.cell, folder)
        check_netlist(netlist, cell)
        print(f"segnest mc: {cell} of {render.shown(netlist)}, {arguments.samples} samples at tt with mismatch,"
              f" seeds {seed(1)} to {seed(arguments.samples)}, run folder {render.shown(folder)}", flush=True)

        def progress(done, total, sample):
            print(f"[{done:>3}/{total}] seed {sample.seed}  {FIGURE} {sample.vos_mv:+.4f}", flush=True)

        samples = run_samples(netlist, cell, arguments.samples, folder, arguments.jobs, progress, conditions, corner,
                              arguments.keep)
        mean, sigma = statistics(sample.vos_mv for sample in samples)

    except (specification.SpecError, render.RenderError, runner.SpiceError, OSError) as error:
        for line in str(error).splitlines():
            print(f"segnest mc: error: {line}", file=sys.stderr)
        return 1

    reads = sum(sample.reads for sample in samples)
    print(f"offset sigma {sigma:.4f} mV, mean {mean:+.4f} mV over {len(samples)} samples (sigma with n - 1)")
    print(f"model parses {reads}, equal to the {len(samples)} samples")
    return 0
