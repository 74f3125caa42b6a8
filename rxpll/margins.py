# =============================================================================
# margins.py: margins table at wire_scale 1 and 2
# =============================================================================

import argparse
import csv
import math
import re
import shlex
import sys
import textwrap
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCALES = (1, 2)
VALUES_COLUMNS = ["row", "where", "value", "unit", "netlist"]


class MarginsError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Rows
# -----------------------------------------------------------------------------

@dataclass
class Row:
    name: str
    figure: str
    minimum: float | None = None
    maximum: float | None = None
    unit: str = ""
    corners: list = field(default_factory=list)
    stretch: bool = False

    @property
    def bench(self):
        return self.figure.split(".")[0]

    @property
    def limit_text(self):
        words = [f"{word} {limit:g}" for word, limit in (("min", self.minimum), ("max", self.maximum)) if limit is not None]
        return ", ".join(words)

    def fails(self, value):
        return (self.minimum is not None and value < self.minimum) or (self.maximum is not None and value > self.maximum)

    def margin(self, value):
        """Margin to the nearer limit and whether it is a share of that limit.

        A limit of 0 has no share, so its margin stays in the row's unit.
        """
        sides = [(sign * (value - limit), limit) for sign, limit in ((1, self.minimum), (-1, self.maximum))
                 if limit is not None]
        distance, limit = min(sides)
        distance += 0.0  # no -0 in the table
        if limit == 0:
            return distance, False
        return distance / abs(limit), True


def load_rows(config):
    """Corner names and rows of a signoff configuration and the files that it includes."""
    config = Path(config)
    parts, queue = [], [config]
    while queue:
        path = queue.pop(0)
        if not path.is_file():
            raise MarginsError(f"configuration {path} is missing")
        data = tomllib.loads(path.read_text())
        includes = data.get("include", [])
        for name in [includes] if isinstance(includes, str) else includes:
            queue.append(Path(name) if Path(name).is_absolute() else ROOT / name)
        parts.append(data)

    # included rows first, as the specification lists them
    parts = parts[1:] + parts[:1]
    corners = [corner["name"] for part in parts for corner in part.get("corner", [])]
    if not corners:
        raise MarginsError(f"{config} and its includes name no corner")
    rows = []
    for part in parts:
        for entry in part.get("spec", []):
            if "figure" not in entry or ("min" not in entry and "max" not in entry):
                raise MarginsError(f"row {entry.get('name', '?')} has no figure or no limit")
            rows.append(Row(entry["name"], entry["figure"], entry.get("min"), entry.get("max"), entry.get("unit", ""),
                            list(entry.get("corners", corners)), bool(entry.get("stretch", False))))
    return corners, rows


# -----------------------------------------------------------------------------
# Runs and their commits
# -----------------------------------------------------------------------------

RECORD_COMMIT = re.compile(r"^# commit: ([0-9a-f]{40})( with local changes)?$")
RECORD_DATE = re.compile(r"^# date: (\d{4}-\d\d-\d\dT\d\d:\d\d:\d\dZ)$")
CPU_LINE = re.compile(r"^cpu_(user|system)_s = (\S+)$")


@dataclass
class Source:
    """One run behind a set of figures: its commit, date and CPU."""
    path: Path
    commit: str = ""
    local_changes: bool = False
    date: str = ""
    cpu_s: float | None = None


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise MarginsError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise MarginsError(f"{where}: '{text}' is not a finite number")
    return value


def read_run_line(source, line, where, cpu):
    """A commit, date or CPU line of a record into its source; other lines are left alone."""
    if line.startswith("# commit:"):
        found = RECORD_COMMIT.match(line)
        if not found:
            raise MarginsError(f"{where}: garbled commit line '{line}'")
        if source.commit:
            raise MarginsError(f"{where}: a second commit line")
        source.commit, source.local_changes = found[1], bool(found[2])
    elif line.startswith("# date:"):
        found = RECORD_DATE.match(line)
        if not found:
            raise MarginsError(f"{where}: garbled date line '{line}'")
        source.date = found[1]
    elif line.startswith("cpu_"):
        found = CPU_LINE.match(line)
        if not found:
            raise MarginsError(f"{where}: garbled CPU line '{line}'")
        cpu[found[1]] = number(found[2], where)


def close_source(source, path, cpu):
    if not source.commit:
        raise MarginsError(f"{path}: no commit line, so the commit of its figures is unknown")
    if not source.date:
        raise MarginsError(f"{path}: no date line")
    if len(cpu) == 2:
        source.cpu_s = cpu["user"] + cpu["system"]


def commit_text(commit, local_changes):
    return commit[:7] + " with local changes" * local_changes


def common_commit(values_sources, record_sources):
    """The one commit that every run was made on.

    The values set the commit, because the whole signoff run is the reference,
    and a run with local changes is of no commit at all.
    """
    runs = values_sources + record_sources
    if changed := [source for source in runs if source.local_changes]:
        raise MarginsError("these runs were made with local changes, so no commit holds their figures: "
                           + ", ".join(str(source.path) for source in changed) + "; commit and rerun them")
    commit = values_sources[0].commit
    if others := [source for source in runs if source.commit != commit]:
        raise MarginsError(f"the values {values_sources[0].path} are of commit {commit[:7]}, and these runs of another: "
                           + ", ".join(f"{source.path} ({source.commit[:7]})" for source in others)
                           + "; rerun them on one commit")
    return commit


# -----------------------------------------------------------------------------
# Figures at wire_scale 1: values.csv of make signoff
# -----------------------------------------------------------------------------

VALUES_TITLE = re.compile(r"^# record: signoff run at every corner, wire_scale = ([0-9.]+)$")
END_COMMIT = re.compile(r"^# commit at the end: ([0-9a-f]{40})( with local changes)?$")


def read_values_record(path, values_path):
    """Commit, date and CPU of the whole signoff run that wrote a values file.

    The commit is read again at the end of the run, and a run whose commit or
    worktree changed while it ran is refused.
    """
    path = Path(path)
    if not path.is_file():
        raise MarginsError(f"{path} is missing, so the commit of {values_path} is unknown; "
                           "make signoff writes both")
    lines = path.read_text().split("\n")
    title = VALUES_TITLE.match(lines[0])
    if not title:
        raise MarginsError(f"{path}: the first line is not '# record: signoff run at every corner, wire_scale = 1'")
    if number(title[1], f"{path} line 1") != 1:
        raise MarginsError(f"{path}: a record at wire_scale {title[1]}, not 1")

    source, cpu, end = Source(Path(values_path)), {}, None
    for index, line in enumerate(lines[1:], start=2):
        where = f"{path} line {index}"
        if line.startswith("# commit at the end:"):
            found = END_COMMIT.match(line)
            if not found:
                raise MarginsError(f"{where}: garbled commit line '{line}'")
            end = (found[1], bool(found[2]))
        else:
            read_run_line(source, line, where, cpu)
    close_source(source, path, cpu)
    if end is None:
        raise MarginsError(f"{path}: no line '# commit at the end', so the run did not finish")
    if end != (source.commit, source.local_changes):
        raise MarginsError(f"{path}: the run started on {commit_text(source.commit, source.local_changes)} "
                           f"and ended on {commit_text(*end)}, so its figures are of neither")
    return source


def read_values(path):
    """Figures and units by (row, corner), the netlists named and the run, from a values.csv at wire_scale 1.

    The run's record is the file of the same name ending in .txt beside it.
    """
    path = Path(path)
    if not path.is_file():
        raise MarginsError(f"values file {path} is missing")
    figures, netlists = {}, set()
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != VALUES_COLUMNS:
        raise MarginsError(f"{path}: the first line is not {','.join(VALUES_COLUMNS)}")
    for index, fields in enumerate(lines[1:], start=2):
        where = f"{path} line {index}"
        if len(fields) != len(VALUES_COLUMNS):
            raise MarginsError(f"{where}: {len(fields)} fields, not {len(VALUES_COLUMNS)}")
        row, point, value, unit, netlist = fields

        # a plain corner name, because a condition such as wire_scale=2 is another run
        if not re.fullmatch(r"\w+", point):
            raise MarginsError(f"{where}: '{point}' is not a plain corner, so the figure is not at wire_scale 1")
        if (row, point) in figures:
            raise MarginsError(f"{where}: row {row} at {point} is given twice")
        figures[(row, point)] = (number(value, where), unit)
        netlists.add(netlist)
    return figures, netlists, read_values_record(path.with_suffix(".txt"), path)


# -----------------------------------------------------------------------------
# Figures at wire_scale 2: the records of make wire-scale
# -----------------------------------------------------------------------------

RECORD_TITLE = re.compile(r"^# record: (\w+) at (\w+), wire_scale = ([0-9.]+)$")
ROW_LINE = re.compile(r"^row ([\w.+-]+), ([\w ]+): (.*)$")
ROW_FIGURE = re.compile(r"^(\S+)(?: (.+?))? \((at (?:least|most) [^)]*)\) at (\w+)((?: \w+=\S+)*)$")
MEASURED = {"met", "missed", "measured", "met on the schematic", "missed on the schematic", "measured on the schematic"}


@dataclass
class Record:
    bench: str
    corner: str
    source: Source
    figures: dict = field(default_factory=dict)
    faults: dict = field(default_factory=dict)
    netlists: set = field(default_factory=set)


def read_record(path, scale=2):
    """One record: its bench, corner, commit, date, CPU and the row figures that signoff sim printed."""
    path = Path(path)
    lines = path.read_text().split("\n")
    title = RECORD_TITLE.match(lines[0]) if lines else None
    if not title:
        raise MarginsError(f"{path}: the first line is not '# record: BENCH at CORNER, wire_scale = N'")
    bench, corner = title[1], title[2]
    if number(title[3], f"{path} line 1") != scale:
        raise MarginsError(f"{path}: a record at wire_scale {title[3]}, not {scale}")
    if path.name != f"{bench}_{corner}.txt":
        raise MarginsError(f"{path}: the file name does not match its record line ({bench} at {corner})")

    record = Record(bench, corner, Source(path))
    cpu = {}
    for index, line in enumerate(lines[1:], start=2):
        where = f"{path} line {index}"
        if line.startswith("row "):
            read_row_line(record, line, where, scale)
        else:
            read_run_line(record.source, line, where, cpu)
    close_source(record.source, path, cpu)
    return record


def read_row_line(record, line, where, scale):
    found = ROW_LINE.match(line)
    if not found:
        raise MarginsError(f"{where}: garbled row line '{line}'")
    name, status, rest = found.groups()
    if status == "not measured":
        record.faults[name] = rest
        return
    if status not in MEASURED:
        raise MarginsError(f"{where}: unknown status '{status}' in '{line}'")
    figure = ROW_FIGURE.match(rest)
    if not figure:
        raise MarginsError(f"{where}: garbled figure in '{line}'")
    value, unit, _, corner, conditions = figure.groups()
    if corner != record.corner:
        raise MarginsError(f"{where}: row {name} at {corner} in a record of {record.bench} at {record.corner}")
    given = dict(word.split("=", 1) for word in conditions.split())
    if set(given) != {"wire_scale"} or number(given["wire_scale"], where) != scale:
        raise MarginsError(f"{where}: row {name} was run at '{corner}{conditions}', not at wire_scale={scale}")
    if corner in record.figures.get(name, {}):
        raise MarginsError(f"{where}: row {name} at {corner} is given twice")
    record.figures.setdefault(name, {})[corner] = (number(value, where), unit or "")
    record.netlists.add("schematic" if status.endswith(" on the schematic") else "configured")


def read_records(folder, scale=2):
    """Figures by (row, corner), the sources and the listed failures of a folder of records."""
    folder = Path(folder)
    if not folder.is_dir():
        raise MarginsError(f"records folder {folder} is missing")
    figures, faults, sources, netlists = {}, {}, [], set()
    for path in sorted(folder.glob("*.txt")):
        if path.name == "failures.txt":
            continue
        record = read_record(path, scale)
        sources.append(record.source)
        netlists |= record.netlists
        for name, by_corner in record.figures.items():
            for corner, pair in by_corner.items():
                if (name, corner) in figures:
                    raise MarginsError(f"{path}: row {name} at {corner} is in another record too")
                figures[(name, corner)] = pair
        for name, text in record.faults.items():
            faults[(name, record.corner)] = f"{text} ({path.name})"
    if not sources:
        raise MarginsError(f"{folder} holds no record")
    failures_path = folder / "failures.txt"
    failures = [line for line in failures_path.read_text().split("\n") if line.strip()] if failures_path.is_file() else []
    return figures, faults, sources, netlists, failures


# -----------------------------------------------------------------------------
# Table
# -----------------------------------------------------------------------------

@dataclass
class Entry:
    row: Row
    corner: str
    figures: dict = field(default_factory=dict)
    not_run: str = ""


def parse_not_run(words, rows, corners):
    """--not-run ROW=REASON or ROW:CORNER=REASON, as a dict by (row, corner or None)."""
    names = {row.name for row in rows}
    given = {}
    for word in words:
        key, _, reason = word.partition("=")
        name, _, corner = key.partition(":")
        if not reason.strip():
            raise MarginsError(f"--not-run {word}: give a reason after '='")
        if name not in names:
            raise MarginsError(f"--not-run {word}: there is no row {name}")
        if corner and corner not in corners:
            raise MarginsError(f"--not-run {word}: there is no corner {corner}")
        given[(name, corner or None)] = reason.strip()
    return given


def entries(rows, corners, scale_1, scale_2, not_run, faults=None, failures=()):
    """Every row at each of its corners with its figure at both scales.

    A figure missing at either scale fails unless that row, or that row at
    that corner, is given as not run.
    """
    faults = faults or {}
    found, used = [], set()
    for row in rows:
        for corner in row.corners:
            if corner not in corners:
                continue
            entry = Entry(row, corner)
            for scale, given in zip(SCALES, (scale_1, scale_2)):
                if (row.name, corner) not in given:
                    continue
                value, unit = given[(row.name, corner)]
                if unit != row.unit:
                    raise MarginsError(f"row {row.name} at {corner}: wire_scale {scale} gives {unit or 'no unit'}, "
                                       f"the row {row.unit or 'no unit'}")
                entry.figures[scale] = value
            missing = [scale for scale in SCALES if scale not in entry.figures]
            if missing:
                key = (row.name, corner) if (row.name, corner) in not_run else (row.name, None)
                if key not in not_run:
                    why = f"; wire_scale 2 record says: {faults[(row.name, corner)]}" if (row.name, corner) in faults else ""
                    listed = [line for line in failures if line.split()[:2] == [row.bench, corner]]
                    why += f"; failures.txt: {listed[0]}" if listed else ""
                    raise MarginsError(f"row {row.name} at {corner} has no figure at wire_scale "
                                       f"{' and '.join(map(str, missing))}{why}; run it, or give --not-run "
                                       f"{row.name}:{corner}=REASON")
                entry.not_run = f"{not_run[key]} (no figure at wire_scale {' and '.join(map(str, missing))})"
                used.add(key)
            found.append(entry)
    if stale := [f"{name}:{corner}" if corner else name for name, corner in not_run if (name, corner) not in used]:
        raise MarginsError(f"given as not run but every figure is there: {', '.join(stale)}")
    return found


def figure_text(value):
    return f"{value:.5g}"


def margin_text(row, value):
    margin, share = row.margin(value)
    if share:
        return f"{margin * 100:+.1f}%" if abs(margin) >= 0.01 else f"{margin * 100:+.2f}%"
    return f"{margin:+.4g} {row.unit} absolute".replace("  ", " ")


def status_text(entry):
    failed = [scale for scale in SCALES if scale in entry.figures and entry.row.fails(entry.figures[scale])]
    words = ("FAILS at " + " and ".join(map(str, failed))) if failed else "met"
    if entry.not_run:
        words = "not run" + (f", {words}" if failed else "")
    return words + " (stretch)" * entry.row.stretch


def simple_table(header, lines):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    text += ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines]
    return "\n".join(text + [rule])


def sources_text(label, sources):
    """One sentence on a set of runs: dates and CPU where they are known."""
    dates = sorted(source.date for source in sources)
    cpu = [source.cpu_s for source in sources if source.cpu_s is not None]
    words = f"{label}: {len(sources)} file{'s' * (len(sources) > 1)}"
    words += f", dated {dates[0]}" + (f" to {dates[-1]}" if dates[-1] != dates[0] else "")
    if cpu:
        words += f", {sum(cpu) / 60:.1f} CPU-minutes in all"
    return words + "."


def wrapped(text, indent=""):
    return textwrap.fill(text, 100, initial_indent=indent, subsequent_indent=" " * len(indent)).split("\n") + [""]


def page(found, command, commit, values_sources, record_sources, netlists, restriction):
    lines = [f".. This file is generated by {command}",
             ".. from the runs named below. Edit the generator or rerun it, not this file.", "",
             "=" * 48, "Receive Clock PLL: Margins at Doubled Wire Loads", "=" * 48, "",
             "1. Margins", "==========", ""]
    lines += wrapped("Nothing analog is drawn on ASAP7, so every signoff bench also runs with the wire capacitors "
                     "doubled (wire_scale = 2) in place of an extraction. Every figure is from the "
                     f"{' and '.join(sorted(netlists))} netlists.")
    lines += wrapped(f"The figures were all made on commit {commit} with no local changes, in these runs:")
    values_label = "wire_scale = 1, signoff values " + ", ".join(str(source.path) for source in values_sources)
    lines += wrapped(sources_text(values_label, values_sources), "- ")[:-1]
    lines += wrapped(sources_text(f"wire_scale = 2, records in {record_sources[0].path.parent}", record_sources), "- ")
    if restriction:
        lines += wrapped(f"The table holds only {restriction}, so it is not the whole table.")
    lines += wrapped("The margin is the distance to the limit as a share of the limit, ``(figure - min) / |min|`` "
                     "for a minimum and ``(max - figure) / |max|`` for a maximum. A limit of 0 has no share, so its margin is "
                     "given in the row's unit and marked absolute. A negative margin fails. The following table "
                     "gives every row at each of its corners.")

    header = ["Row", "Corner", "Limit", "Unit", "At 1", "At 2", "Margin at 1", "Margin at 2", "Status"]
    table = []
    for entry in found:
        cells = [entry.row.name, entry.corner, entry.row.limit_text, entry.row.unit or "-"]
        cells += [figure_text(entry.figures[scale]) if scale in entry.figures else "not run" for scale in SCALES]
        cells += [margin_text(entry.row, entry.figures[scale]) if scale in entry.figures else "-" for scale in SCALES]
        table.append(cells + [status_text(entry)])
    lines += [simple_table(header, table), ""]

    failing = [entry for entry in found if 2 in entry.figures and entry.row.fails(entry.figures[2]) and not entry.row.stretch]
    if failing:
        lines += wrapped("The following rows fail at wire_scale = 2 and must be mended or kept as own rows at "
                         "wire_scale = 2: " + ", ".join(f"{entry.row.name} at {entry.corner}" for entry in failing) + ".")
    else:
        lines += wrapped("No binding row fails at wire_scale = 2.")
    skipped = [entry for entry in found if entry.not_run]
    if skipped:
        lines += wrapped("The following rows were not run:")
        for entry in skipped:
            lines += wrapped(f"{entry.row.name} at {entry.corner}: {entry.not_run}", "- ")[:-1]
        lines += [""]
    return "\n".join(lines)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python3 -m rxpll.margins", description="margins at wire_scale 1 and 2")
    parser.add_argument("--values", action="append", required=True,
                        help="values.csv of make signoff, with its record values.txt beside it")
    parser.add_argument("--records", default="build/records/wire_scale_2", help="folder of the make wire-scale records")
    parser.add_argument("--config", default="signoff/pll.toml")
    parser.add_argument("--out", default="doc/margins.rst")
    parser.add_argument("--not-run", action="append", default=[], metavar="ROW[:CORNER]=REASON",
                        help="a row, or a row at one corner, whose missing figure is stated as not run")
    parser.add_argument("--benches", help="only the rows of these benches, with commas between them")
    parser.add_argument("--corners", help="only these corners, with commas between them")
    args = parser.parse_args(argv)

    try:
        corners, rows = load_rows(args.config)
        restriction = ""
        if args.benches:
            benches = args.benches.split(",")
            rows = [row for row in rows if row.bench in benches]
            restriction = f"the rows of {' and '.join(benches)}"
        if args.corners:
            wanted = args.corners.split(",")
            if unknown := [corner for corner in wanted if corner not in corners]:
                raise MarginsError(f"there is no corner {', '.join(unknown)}")
            corners = wanted
            restriction = f"{restriction or 'every row'} at {' and '.join(wanted)}"
        if not rows:
            raise MarginsError("no row is left to tabulate")

        scale_1, netlists, values_sources = {}, set(), []
        for path in args.values:
            figures, named, source = read_values(path)
            if twice := sorted(set(figures) & set(scale_1)):
                raise MarginsError(f"{path}: row {twice[0][0]} at {twice[0][1]} is in another values file too")
            scale_1.update(figures)
            netlists |= named
            values_sources.append(source)
        scale_2, faults, record_sources, named, failures = read_records(args.records)
        netlists |= named
        commit = common_commit(values_sources, record_sources)
        not_run = parse_not_run(args.not_run, rows, corners)
        found = entries(rows, corners, scale_1, scale_2, not_run, faults, failures)
    except MarginsError as error:
        print(f"margins: {error}", file=sys.stderr)
        return 1

    command = "python3 -m rxpll.margins " + " ".join(shlex.quote(word) for word in argv)
    Path(args.out).write_text(page(found, command, commit, values_sources, record_sources, netlists,
                                   restriction))
    failing = sum(1 for entry in found for scale in SCALES if scale in entry.figures and entry.row.fails(entry.figures[scale]))
    print(f"{args.out}: {len(found)} rows at their corners, {failing} figures outside their limits")
    return 0


if __name__ == "__main__":
    sys.exit(main())
