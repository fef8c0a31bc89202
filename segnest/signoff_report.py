# ============================================================================
# signoff_report.py   Sign-off report transcribed from a run
# ============================================================================
import argparse
import hashlib
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from segnest import provenance, render

VERDICTS    = ("PASS", "OPEN", "PARTIAL", "FAIL", "ERROR")
LAST_LINE   = "SIGNOFF "
KINDS       = {str: "text", bool: "true or false", list: "a list", dict: "a table"}
DIGEST      = re.compile(r"[0-9a-f]{64}")
STRETCH     = re.compile(r"stretch row (\S+), (\w+): (.+)")

# spec/table.md as sign-off writes it, and the row table of this report
HEADER      = ("Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status")
FILLED      = ("Row", "Limit", "Worst", "Where", "Status")
ROW_COLUMNS = ("row", "kind", "limit", "worst", "unit", "corner", "result")


class ReportError(ValueError):
    pass


@dataclass
class Check:
    name:   str
    status: str
    items:  list
    notes:  list


@dataclass
class Row:
    name:   str
    kind:   str
    limit:  str
    worst:  str
    unit:   str
    where:  str
    result: str


@dataclass
class Run:
    name:    str
    version: str
    verdict: str
    release: bool
    not_run: list
    checks:  list
    rows:    list
    goals:   list
    inputs:  dict


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------
def read_text(path, shown):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise ReportError(f"{shown}: no such file") from None
    except UnicodeDecodeError:
        raise ReportError(f"{shown}: not text") from None
    except OSError as error:
        raise ReportError(f"{shown}: cannot be read ({error.strerror})") from None


def read_json(path, shown):
    try:
        data = json.loads(read_text(path, shown))
    except json.JSONDecodeError as error:
        raise ReportError(f"{shown}: not valid JSON ({error})") from None
    if not isinstance(data, dict):
        raise ReportError(f"{shown}: not a JSON object")
    return data


def field(table, key, kind, where):
    """table[key] of the given kind; where names the table in a message."""
    if not isinstance(table, dict):
        raise ReportError(f"{where} is not a table")
    if key not in table:
        raise ReportError(f"{where} has no {key}")
    value = table[key]
    if not isinstance(value, kind) or (isinstance(value, bool) and kind is not bool):
        raise ReportError(f"{where}.{key} is {json.dumps(value)[:40]}, not {KINDS[kind]}")
    return value


def texts(values, where):
    for index, value in enumerate(values):
        if not isinstance(value, str):
            raise ReportError(f"{where}[{index}] is {json.dumps(value)[:40]}, not text")
    return list(values)


# ----------------------------------------------------------------------------
# report.json
# ----------------------------------------------------------------------------
def read_check(name, entry, where):
    items = []
    for index, item in enumerate(field(entry, "items", list, where)):
        place = f"{where}.items[{index}]"
        items.append(tuple(field(item, key, str, place) for key in ("name", "status", "text")))
    return Check(name, field(entry, "status", str, where), items, texts(field(entry, "notes", list, where),
                                                                        f"{where}.notes"))


def read_inputs(data, where):
    inputs = field(data, "inputs", dict, where)
    if not inputs:
        raise ReportError(f"{where}.inputs is empty, so the tree of the run cannot be confirmed")
    for path, digest in inputs.items():
        if not isinstance(digest, str) or not DIGEST.fullmatch(digest):
            raise ReportError(f"{where}.inputs gives {json.dumps(digest)[:40]} for {path}, not a SHA-256")
    return inputs


def read_run(report_path, table_path, shown_report="report.json", shown_table="spec/table.md"):
    """Verdict, checks, rows and goals of a run, as sign-off gave them."""
    data = read_json(report_path, shown_report)
    verdict = field(data, "verdict", str, shown_report)
    if verdict not in VERDICTS:
        raise ReportError(f"{shown_report}: verdict {verdict!r} is none of {', '.join(VERDICTS)}")

    table = field(data, "checks", dict, shown_report)
    checks = [read_check(name, entry, f"{shown_report} checks.{name}") for name, entry in table.items()]
    found = {check.name: check for check in checks}
    for name in ("spec", "goals"):
        if name not in found:
            raise ReportError(f"{shown_report}: checks has no {name}")

    figures = field(table["spec"], "figures", dict, f"{shown_report} checks.spec")
    rows = read_rows(found["spec"], list(figures), read_table(table_path, shown_table), shown_report, shown_table)
    return Run(name=field(data, "name", str, shown_report), version=field(data, "version", str, shown_report),
               verdict=verdict, release=field(data, "release", bool, shown_report),
               not_run=texts(field(data, "not_run", list, shown_report), f"{shown_report}.not_run"),
               checks=checks, rows=rows, goals=found["goals"].items, inputs=read_inputs(data, shown_report))


# ----------------------------------------------------------------------------
# spec/table.md
# ----------------------------------------------------------------------------
def cells(line):
    line = line.strip()
    if len(line) < 2 or not (line.startswith("|") and line.endswith("|")):
        return None
    return [cell.strip() for cell in line[1:-1].split("|")]


def read_table(path, shown):
    """The rows of the specification table as lists of cells, in the order sign-off wrote them."""
    lines = [(number, line) for number, line in enumerate(read_text(path, shown).splitlines(), 1) if line.strip()]
    if not lines:
        raise ReportError(f"{shown}: empty")
    if cells(lines[0][1]) != list(HEADER):
        raise ReportError(f"{shown}: line {lines[0][0]} is not the header | {' | '.join(HEADER)} |")
    rule = cells(lines[1][1]) if len(lines) > 1 else None
    if rule is None or len(rule) != len(HEADER) or not all(re.fullmatch(r":?-+:?", cell) for cell in rule):
        raise ReportError(f"{shown}: the rule under the header is missing")
    rows = []
    for number, line in lines[2:]:
        row = cells(line)
        if row is None or len(row) != len(HEADER):
            raise ReportError(f"{shown}: line {number} is not a row of {len(HEADER)} cells")
        empty = [name for name, cell in zip(HEADER, row) if name in FILLED and not cell]
        if empty:
            raise ReportError(f"{shown}: line {number} has no {empty[0]}")
        rows.append(row)
    if not rows:
        raise ReportError(f"{shown}: no rows under the header")
    return rows


def same_value(shown, given):
    """The table rounds to five digits, the item text to seven."""
    if shown == given:
        return True
    try:
        shown, given = float(shown), float(given)
    except ValueError:
        return shown == given
    return math.isclose(shown, given, rel_tol=1e-4, abs_tol=0.0)


def read_rows(spec, figures, table, shown_report, shown_table):
    """Pair each table row with its item or stretch note, by the order of checks.spec.figures."""
    names = [key.removeprefix("spec.") for key in figures if key.startswith("spec.")]
    if len(table) != len(names):
        raise ReportError(f"{shown_table} holds {len(table)} rows, {shown_report} checks.spec.figures {len(names)}")
    items = {name: (status, text) for name, status, text in spec.items}
    notes = {}
    for note in spec.notes:
        found = STRETCH.fullmatch(note)
        if found:
            notes[found[1]] = (found[2], found[3])

    rows = []
    for name, (label, limit, worst, unit, where, _, _, status) in zip(names, table):
        if name in items:
            kind, (judged, text) = "binding", items[name]
        elif name in notes:
            kind, (judged, text) = "stretch", notes[name]
        else:
            raise ReportError(f"{shown_report}: row {name} has neither an item nor a stretch note in checks.spec")

        # The table names a row by its about text, so the pairing is held to the value, limit and corner of its item.
        phrase = f"{unit} ({limit}) at {where}".strip()
        if (label in names and label != name) or not re.search(re.escape(phrase) + r"(;|$)", text) \
                or not same_value(worst, (text.split() or [""])[0]):
            raise ReportError(f"row {name}: {shown_table} gives '{label}, {worst} {phrase}', {shown_report} '{text}'")

        if kind == "stretch":
            if status != f"{judged} (stretch)":
                raise ReportError(f"row {name}: {shown_table} gives {status!r}, {shown_report} a stretch row {judged}")
            result = judged
        else:
            if status.endswith("(stretch)") or (judged == "pass") != (status == "met"):
                raise ReportError(f"row {name}: {shown_table} gives {status!r}, {shown_report} a binding item {judged}")
            result = status
        rows.append(Row(name, kind, limit, worst, unit, where, result))
    return rows


# ----------------------------------------------------------------------------
# Configuration, inputs and console
# ----------------------------------------------------------------------------
def read_config(path, shown):
    """Names of the [[spec]] rows and figures of the [[goal]] entries that the configuration adds."""
    data = render.read_toml(path, shown, ReportError)
    found = {}
    for section, key in (("spec", "name"), ("goal", "figure")):
        entries = data.get(section, [])
        if not isinstance(entries, list):
            raise ReportError(f"{shown}: {section} is not a list of [[{section}]] tables")
        found[section] = [field(entry, key, str, f"{shown} [[{section}]] {index + 1}")
                          for index, entry in enumerate(entries)]
    return found["spec"], found["goal"]


def check_config(run, rows, goals, shown):
    names = {row.name for row in run.rows}
    for name in rows:
        if name not in names:
            raise ReportError(f"{shown}: row {name} is not a row of the run")
    judged = {name for name, _, _ in run.goals}
    for figure in goals:
        if figure not in judged:
            raise ReportError(f"{shown}: goal {figure} is not a goal of the run")


def check_inputs(inputs, root):
    """Every input of the run has the SHA-256 that report.json gives it in this tree."""
    for path, digest in inputs.items():
        try:
            found = hashlib.sha256((Path(root) / path).read_bytes()).hexdigest()
        except FileNotFoundError:
            raise ReportError(f"{path} is missing, so this tree is not the one signed off") from None
        except OSError as error:
            raise ReportError(f"{path} cannot be read ({error.strerror})") from None
        if found != digest:
            raise ReportError(f"{path} has changed since the run, so this tree is not the one signed off")
    return sorted(inputs)


def last_line(path, shown, verdict):
    """The last SIGNOFF line of the console output, which must give the verdict of report.json."""
    found = [line.strip() for line in read_text(path, shown).splitlines() if line.startswith(LAST_LINE)]
    if not found:
        raise ReportError(f"{shown}: no line starts with {LAST_LINE.strip()}")
    given = found[-1].split()[1] if len(found[-1].split()) > 1 else ""
    if given != verdict:
        raise ReportError(f"{shown}: the last line gives {given or 'no verdict'}, report.json {verdict}")
    return found[-1]


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
def table(columns, rows):
    def shown(cell):
        return " ".join(str(cell).split("\n")).replace("|", "\\|")
    return ["| " + " | ".join(columns) + " |", "|" + "|".join("-" * (len(column) + 2) for column in columns) + "|"] \
        + ["| " + " | ".join(shown(cell) for cell in row) + " |" for row in rows]


def row_table(rows):
    return table(ROW_COLUMNS, [(row.name, row.kind, row.limit, row.worst, row.unit, row.where, row.result)
                               for row in rows])


def report(run, own_rows, run_line, inputs, sources, config="signoff/amp3.toml", last=None):
    """The run as sign-off gave it; sources are the shown report.json and spec/table.md."""
    try:
        provenance.checked(run_line)
    except provenance.ProvenanceError as error:
        raise ReportError(str(error)) from None
    command = f"signoff run {config}" + (" --release" if run.release else "")
    report_json, table_md = sources
    lines = [f"<!-- Generated by python -m segnest.signoff_report from {report_json} and {table_md}, do not edit -->",
             "", f"# {run.name} sign-off", "",
             f"The {run.name} block was judged by `{command}`. Every verdict, row and goal below is transcribed from"
             f" `{report_json}` and `{table_md}` of that run and is not judged again. Each of the {len(inputs)}"
             " inputs that report.json lists has the SHA-256 recorded there in the tree named below. report.json"
             " does not record the versions of KLayout, Magic and Netgen, which sign-off also ran.", "",
             run_line, ""]

    # Verdict and checks
    lines += ["## 1. Verdict", ""]
    if last:
        lines += [f"The verdict of the run is SIGNOFF {run.verdict}. Its last line reads as follows.", "",
                  f"    {last}", ""]
    else:
        lines += [f"The verdict of the run is SIGNOFF {run.verdict}. The console output of the run was not kept,"
                  " so its last line is not quoted.", ""]
    lines += ["The checks of the run are listed in the following table. A check with nothing to judge is given as"
              " n/a without its reason.", ""]
    lines += table(("check", "status", "items passed"),
                   [(check.name, check.status,
                     f"{sum(status == 'pass' for _, status, _ in check.items)} of {len(check.items)}")
                    for check in run.checks])
    notes = [(check.name, note) for check in run.checks if check.status != "n/a"
             for note in check.notes if not STRETCH.fullmatch(note)]
    if notes:
        lines += ["", "The notes of the checks that ran are listed in the following table.", ""]
        lines += table(("check", "note"), notes)

    # Rows
    lines += ["", "## 2. Rows of the specification", "",
              "Each row is given at its worst corner as sign-off judged it. A stretch row gates nothing. The rows of"
              " the specification are listed in the following table.", ""]
    lines += row_table([row for row in run.rows if row.name not in own_rows])
    own = [row for row in run.rows if row.name in own_rows]
    lines += ["", "## 3. Project rows", ""]
    if own:
        lines += [f"The rows that {config} adds of its own are listed in the following table.", ""]
        lines += row_table(own)
    else:
        lines += [f"{config} adds no rows of its own."]

    # Goals
    lines += ["", "## 4. Goals", ""]
    if run.goals:
        lines += ["The goals of the run are listed in the following table.", ""]
        lines += table(("goal", "measured", "result"), [(name, text, status) for name, status, text in run.goals])
    else:
        lines += ["The run has no goals."]

    # Items that did not pass
    lines += ["", "## 5. Open items", ""]
    open_items = [(check.name, name, status, text) for check in run.checks for name, status, text in check.items
                  if status != "pass"]
    if open_items:
        lines += ["The items of the run that did not pass are listed in the following table.", ""]
        lines += table(("check", "item", "status", "text"), open_items)
    else:
        lines += ["Every item of the run passed."]
    if run.not_run:
        lines += ["", f"The run left out these checks: {', '.join(run.not_run)}."]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------
def build(root=".", config="signoff/amp3.toml", folder="build/signoff/amp3", log=None):
    """The report of the run in folder, with the commit of root and the versions of this machine."""
    root, folder = Path(root), Path(folder)
    sources = (render.shown(folder / "report.json"), render.shown(folder / "spec" / "table.md"))
    run = read_run(root / folder / "report.json", root / folder / "spec" / "table.md", *sources)
    own_rows, own_goals = read_config(root / config, render.shown(config))
    check_config(run, own_rows, own_goals, render.shown(config))
    inputs = check_inputs(run.inputs, root)
    last = last_line(log, render.shown(log), run.verdict) if log else None
    run_line = f"{provenance.PREFIX} {provenance.commit(root)}, with signoff {run.version} and {provenance.ngspice()}."
    return report(run, own_rows, run_line, inputs, sources, render.shown(config), last)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m segnest.signoff_report",
                                     description="Sign-off report from the report.json and spec/table.md of a run.")
    parser.add_argument("--root", default=".", help="project tree that was signed off (default: this folder)")
    parser.add_argument("--config", default="signoff/amp3.toml", help="configuration of the run, under the root")
    parser.add_argument("--folder", default="build/signoff/amp3", help="run folder, under the root")
    parser.add_argument("--log", help="console output of the run, whose last SIGNOFF line is quoted")
    parser.add_argument("--output", default="reports/amp3/signoff.md")
    arguments = parser.parse_args(argv)

    def failed(reason):
        print(f"signoff_report: error: {' '.join(str(reason).splitlines())}", file=sys.stderr)
        return 1

    try:
        text = build(arguments.root, arguments.config, arguments.folder, arguments.log)
    except (ReportError, provenance.ProvenanceError, OSError) as error:
        return failed(error)
    try:
        render.write(text, arguments.output)
    except OSError as error:
        return failed(f"{render.shown(arguments.output)}: cannot be written ({error.strerror})")
    print(f"signoff_report: wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
