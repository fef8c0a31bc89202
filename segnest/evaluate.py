# ============================================================================
# evaluate.py   Current sizes at every corner, report per corner
# ============================================================================
import math
import subprocess
import sys
from pathlib import Path

from segnest import montecarlo, provenance, render, spec as specification
from segnest.spice import batch

COMP = Path(__file__).resolve().parent.parent / "benches" / "comp.py"

# Figures that are not simulated here, by the end of their name
NOT_WRITTEN = {
    ".area_um2": "a layout figure, measured by signoff on the drawn cell",
}


# Unit of a figure, by the end of its name
UNITS = {"_db": "dB", "_deg": "deg", "_mhz": "MHz", "_ua": "uA", "_pf": "pF", "_mv": "mV",
         "_v_per_us": "V/us", "_um2": "um2", "_ns": "ns", "_pct": "%", "_nv": "nV/rtHz", "_uv": "uV", "_v": "V"}


class EvaluateError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Worst corner
# ----------------------------------------------------------------------------
def worst(target, values, corners):
    """Corner and value with the least margin: the least for a min row, the greatest for a max row.

    Every corner must have a finite value. A tie keeps the earlier corner of the list."""
    missing = [corner for corner in corners if corner not in values]
    if missing:
        raise EvaluateError(f"{target.name}: {target.figure} is missing at {', '.join(missing)}")
    chosen = None
    for corner in corners:
        value = values[corner]
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise EvaluateError(f"{target.name}: {target.figure} at {corner} is {value!r}, not a number")
        if chosen is None:
            chosen = corner
        elif target.sense == "min" and value < values[chosen]:
            chosen = corner
        elif target.sense == "max" and value > values[chosen]:
            chosen = corner
    if chosen is None:
        raise EvaluateError(f"{target.name}: no corners")
    return chosen, values[chosen]


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------
def conditions(spec):
    """Load, common mode and reference current of the specification, for every job."""
    try:
        return batch.Conditions(spec.cl, spec.vcm, spec.ibias)
    except batch.BatchError as error:
        raise EvaluateError(f"{spec.name}: {error}") from None


def simulate(spec, folder, jobs_at_once=None, out=sys.stdout):
    """Figures of the current sizes as {corner: {"bench.figure": value}}."""
    cell, topology, _ = render.read_sizes(spec.sizes)
    if topology != spec.topology:
        raise EvaluateError(f"{render.shown(spec.sizes)} holds topology {topology}, the specification asks for"
                            f" {spec.topology}")
    folder = Path(folder)
    netlist = folder / f"{cell}.spice"
    render.write(render.render(spec.sizes), netlist)

    current = (batch.Candidate("current"),)
    given = conditions(spec)
    jobs = [batch.Job(bench, netlist, cell, corner, current, folder / f"{corner.name}_{bench.name}", given,
                      spec.topology)
            for corner in spec.corners for bench in batch.BENCHES.values()]

    def progress(done, total, result):
        shown = "  ".join(f"{name} {value:.4g}" for name, value in result.figures["current"].items())
        print(f"[{done:>2}/{total}] {result.job.corner.name:<8} {result.job.bench.name:<5} {shown}", file=out,
              flush=True)

    figures = {corner.name: {} for corner in spec.corners}
    for result in batch.run_all(jobs, jobs_at_once, progress):
        for name, value in result.figures["current"].items():
            figures[result.job.corner.name][f"{result.job.bench.name}.{name}"] = value
    for corner in spec.corners:
        figures[corner.name]["comp.cc_total_pf"] = compensation_capacitance(netlist, corner)
    return cell, figures


def compensation_capacitance(netlist, corner):
    """The comp bench on the schematic netlist at the corner's capacitor corner, in pF."""
    done = subprocess.run([sys.executable, str(COMP), str(netlist), "--cap", corner.cap],
                          capture_output=True, text=True)
    if done.returncode != 0:
        reason = (done.stderr.strip() or f"exit {done.returncode}").splitlines()[-1]
        raise EvaluateError(f"benches/comp.py at {corner.name}: {reason}")
    try:
        return batch.runner.figures(done.stdout, ["cc_total_pf"], where=f"benches/comp.py at {corner.name}")[
            "cc_total_pf"]
    except batch.runner.SpiceError as error:
        raise EvaluateError(str(error)) from None


def sampled(spec, netlist, cell, folder, jobs_at_once=None, out=sys.stdout, keep=False):
    """The statistic of each sampled row over fresh mismatch parses at tt, as {row name: value}."""
    found = {}
    for target in spec.targets:
        if not target.samples:
            continue
        if target.figure != "offset.vos_mv" or target.statistic != "sigma":
            raise EvaluateError(f"{target.name}: only the sigma of offset.vos_mv is sampled here")
        offsets = montecarlo.sample_offsets(netlist, cell, target.samples, Path(folder) / f"mc_{target.name}",
                                            jobs_at_once, conditions(spec), montecarlo.typical(spec.vdd), keep)
        found[target.name] = montecarlo.statistics(offsets)[1]
        print(f"[mc] {target.name}: sigma {found[target.name]:.4g} mV over {target.samples} samples at tt",
              file=out, flush=True)
    return found


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
def number(value):
    return f"{value:.4g}" if abs(value) < 1e5 else f"{value:.0f}"


def unit(figure):
    return next((shown for ending, shown in UNITS.items() if figure.endswith(ending)), "")


def figure_table(figures, corners):
    """One line per figure, its value at each corner in columns; an error for a figure missing at one."""
    names = sorted({name for values in figures.values() for name in values})
    lines = ["| figure | unit | " + " | ".join(corners) + " |",
             "|--------|------|" + "|".join("-" * (len(corner) + 2) for corner in corners) + "|"]
    for name in names:
        missing = [corner for corner in corners if name not in figures.get(corner, {})]
        if missing:
            raise EvaluateError(f"{name} missing at {', '.join(missing)}")
        lines.append(f"| `{name}` | {unit(name)} | " + " | ".join(number(figures[corner][name]) for corner in corners)
                     + " |")
    return names, lines


def row_line(target, value, where, figure=None):
    """A row of the worst-corner table: limit, worst value, where it was, margin and result."""
    kind = " (stretch)" if target.stretch else ""
    limit = f"{'>=' if target.sense == 'min' else '<='} {number(target.limit)} {unit(target.figure)}"
    result = "met" if target.passes(value) else "missed"
    return (f"| {target.name}{kind} | {figure or f'`{target.figure}`'} | {limit} | {number(value)} | {where}"
            f" | {number(target.margin(value))} | {result} |")


def report(spec, spec_path, cell, figures, statistics=None, run=None):
    corners = [corner.name for corner in spec.corners]
    try:
        run = provenance.checked(provenance.line() if run is None else run)
    except provenance.ProvenanceError as error:
        raise EvaluateError(str(error)) from None
    *others, last = batch.BENCHES
    benches = f"{', '.join(others)} and {last}"
    lines = [f"<!-- Generated by segnest evaluate from {render.shown(spec_path)}, do not edit -->", "",
             f"# {spec.name} {spec.topology}: figures per corner", "",
             f"The cell {cell} of {render.shown(spec.sizes)} was simulated on its schematic netlist at every corner"
             f" of the specification with the {benches} benches and the comp bench,"
             f" CL {spec.cl * 1e12:g} pF, VCM {spec.vcm:g} V"
             f" and {spec.ibias * 1e6:g} uA into IBIAS. A sampled row is taken over fresh mismatch parses at tt, one"
             f" ngspice process per sample. Extraction is not part of this report.", "",
             run, "",
             "## 1. Figures per corner", "",
             "Each figure at each corner is listed in the following table.", ""]
    simulated, table = figure_table(figures, corners)
    lines += table

    inapplicable = {name: reason for name, reason in batch.known_figures(spec.topology).items() if reason}
    printed = sorted(set(simulated) & set(inapplicable))
    if printed:
        raise EvaluateError(f"{printed[0]} was simulated, but {inapplicable[printed[0]]}")
    if inapplicable:
        lines += ["", f"The figures below are not simulated, because they probe a node that {spec.topology} lacks.",
                  "", "| figure | reason |", "|--------|--------|"]
        lines += [f"| `{name}` | {reason} |" for name, reason in inapplicable.items()]

    lines += ["", "## 2. Worst corner", "",
              "The worst corner is the least value for a min row and the greatest for a max row. The rows are"
              " listed in the following table.", "",
              "| row | figure | limit | worst | corner | margin | result |",
              "|-----|--------|-------|-------|--------|--------|--------|"]
    skipped = []
    for target in spec.targets:
        if target.samples:
            if not statistics or target.name not in statistics:
                skipped.append((target, "its mismatch samples were not run"))
                continue
            lines.append(row_line(target, statistics[target.name], f"tt, {target.samples} samples",
                                  f"`{target.figure}` ({target.statistic})"))
            continue
        if target.figure in inapplicable:
            skipped.append((target, inapplicable[target.figure]))
            continue
        if target.figure not in simulated:
            reason = next((text for ending, text in NOT_WRITTEN.items() if target.figure.endswith(ending)),
                          f"the {target.bench} bench is not run here")
            skipped.append((target, reason))
            continue
        values = {corner: figures[corner].get(target.figure) for corner in corners
                  if figures[corner].get(target.figure) is not None}
        corner, value = worst(target, values, corners)
        lines.append(row_line(target, value, corner))
    if skipped:
        lines += ["", "The rows below are not simulated by this command.", "",
                  "| row | figure | reason |", "|-----|--------|--------|"]
        lines += [f"| {target.name} | `{target.figure}` | {reason} |" for target, reason in skipped]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------
def describe(parser):
    parser.add_argument("spec", nargs="?", default="specs/amp3.toml",
                        help="specification (TOML, default specs/amp3.toml)")
    parser.add_argument("-o", "--output", help="report to write (default reports/<spec>/<topology>.md)")
    parser.add_argument("--folder", help="run folder (default build/evaluate/<spec>)")
    parser.add_argument("--keep", action="store_true",
                        help="keep the folder of every mismatch sample, not only of a failed one")
    batch.add_jobs_argument(parser)


def command(arguments):
    try:
        spec = specification.load(arguments.spec)
        folder = Path(arguments.folder or f"build/evaluate/{spec.name}")
        output = Path(arguments.output or f"reports/{spec.name}/{spec.topology}.md")

        # both folders before any simulation
        if output.is_dir():
            raise EvaluateError(f"{output}: a folder, not a report file")
        batch.runner.check_folder(folder)
        batch.runner.check_folder(output.parent)

        print(f"segnest evaluate: {spec.name}, {spec.topology}, {len(spec.corners)} corners, run folder {folder}",
              flush=True)
        cell, figures = simulate(spec, folder, arguments.jobs)
        statistics = sampled(spec, folder / f"{cell}.spice", cell, folder, arguments.jobs, keep=arguments.keep)
        render.write(report(spec, arguments.spec, cell, figures, statistics), output)
    except (specification.SpecError, render.RenderError, batch.runner.SpiceError, EvaluateError, OSError) as error:
        for line in str(error).splitlines():
            print(f"segnest evaluate: error: {line}", file=sys.stderr)
        return 1
    print(f"segnest evaluate: wrote {output}")
    return 0
