#!/usr/bin/env python3
"""Corner-crossing and mismatch records, written from the logs of signoff sim."""

import argparse
import csv
import datetime
import math
import re
import shlex
import statistics
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

RECORD_SAMPLES = 30

# figures whose spread the mismatch record gives, and which end of each is the worse
SPREAD = [
    ("ota_ac.gain_db", "least"),
    ("passband.fc_error_db", "largest magnitude"),
    ("passband.offset_mv", "largest magnitude"),
    ("startup.settle_us", "greatest"),
    ("ota_ac.tail_v", "least"),
    ("ota_ac.first_v", "least"),
]
HEADROOM = "headroom across the input pair (first_v - tail_v)"


class BadRecord(Exception):
    pass


# configuration

def read_config(path, root="."):
    """Corners and rows of a configuration and of every file that it includes, and the corners of its own."""
    root = Path(root)
    corners, rows, seen = {}, [], set()

    def visit(name):
        file = root / name
        if not file.is_file():
            raise BadRecord(f"{file} is missing")
        if file.resolve() in seen:
            raise BadRecord(f"{file} is included twice")
        seen.add(file.resolve())
        try:
            data = tomllib.loads(file.read_text())
        except tomllib.TOMLDecodeError as error:
            raise BadRecord(f"{file}: {error}") from None
        included = data.get("include", [])
        for inner in [included] if isinstance(included, str) else included:
            visit(inner)
        for corner in data.get("corner", []):
            corners[corner["name"]] = corner
        rows.extend(data.get("spec", []))
        return [corner["name"] for corner in data.get("corner", [])]

    own = visit(path)
    return corners, rows, own


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    elif high is not None:
        text = f"at most {high:g}"
    else:
        return "no limit"
    return f"{text} {row.get('unit', '')}".strip()


def row_bench(row):
    return row.get("figure", "").split(".")[0]


# logs of signoff sim

@dataclass
class BenchLine:
    bench: str
    where: str
    mismatch: bool
    figures: dict = field(default_factory=dict)
    fault: str = ""


@dataclass
class RowLine:
    name: str
    status: str
    text: str

    @property
    def outcome(self):
        if self.status.startswith("not measured"):
            return "void"
        for word in ("met", "missed", "measured"):
            if self.status.split()[0] == word:
                return word
        return "unknown"


@dataclass
class SimLog:
    path: Path
    command: list
    benches: list = field(default_factory=list)
    rows: dict = field(default_factory=dict)
    errors: list = field(default_factory=list)
    views: str = ""
    exit: int = None

    def option(self, name):
        if name in self.command[:-1]:
            return self.command[self.command.index(name) + 1]
        return None

    @property
    def bench_names(self):
        names = []
        for word in self.command[3:]:
            if word.startswith("-"):
                break
            names.append(word)
        return names

    def bench(self, name, where, mismatch=False):
        found = [line for line in self.benches if (line.bench, line.where, line.mismatch) == (name, where, mismatch)]
        return found[0] if found else None


ROW_LINE = re.compile(r"row (\S+), ([^:]+): (.*)")
BENCH_LINE = re.compile(r"(\w+) (\S+)( mismatch)?: (.*)")
FIGURE = re.compile(r"([A-Za-z_]\w*)=(\S+(?:\(sigma [^)]+\))?)")
CUT = re.compile(r"(.*) and (\d+) more")


def bench_line(match):
    line = BenchLine(match[1], match[2], bool(match[3]))
    body = match[4]
    cut = CUT.fullmatch(body)
    pieces = (cut[1] if cut else body).split(", ")
    if not all(FIGURE.fullmatch(piece) for piece in pieces):
        line.fault = body
        return line
    line.figures = dict(FIGURE.fullmatch(piece).groups() for piece in pieces)
    if cut:
        line.fault = f"signoff printed only the first {len(pieces)} figures, and left out {cut[2]}"
    return line


def parse_log(path):
    """A log that the make target writes: the command after '$ ', what signoff sim printed, then 'exit N'."""
    path = Path(path)
    if not path.is_file():
        raise BadRecord(f"{path} is missing, so the run never took place")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("$ "):
        raise BadRecord(f"{path} does not begin with the command")
    command = shlex.split(lines[0][2:])
    if command[:2] != ["signoff", "sim"] or len(command) < 4:
        raise BadRecord(f"{path} is not the log of a signoff sim command")
    log = SimLog(path, command)
    for line in lines[1:]:
        if not line.strip():
            continue
        if log.exit is not None:
            log.errors.append(f"a line after the exit status: {line}")
        elif match := re.fullmatch(r"exit (\d+)", line):
            log.exit = int(match[1])
        elif line.startswith("Not a sign-off."):
            log.views = line
        elif match := ROW_LINE.fullmatch(line):
            log.rows[match[1]] = RowLine(*match.groups())
        elif match := BENCH_LINE.fullmatch(line):
            log.benches.append(bench_line(match))
        else:
            log.errors.append(line)
    if log.exit is None:
        log.errors.append("the log ends before the exit status, so signoff sim was cut short")
    elif not log.views:
        log.errors.append(f"signoff sim exited with {log.exit} before its last line")
    return log


# run stamp

def write_stamp(path, command, root="."):
    def git(*words):
        return subprocess.run(["git", *words], cwd=root, capture_output=True, text=True, check=True).stdout

    changed = [line[3:] for line in git("status", "--porcelain", "--untracked-files=no").splitlines()]
    lines = [f"command {command}", f"commit {git('rev-parse', 'HEAD').strip()}",
             f"date {datetime.date.today().isoformat()}", *(f"changed {name}" for name in changed)]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def read_stamp(path):
    path = Path(path)
    if not path.is_file():
        raise BadRecord(f"{path} is missing")
    stamp = {"changed": []}
    for line in path.read_text().splitlines():
        key, _, value = line.partition(" ")
        if key == "changed":
            stamp["changed"].append(value)
        elif key in ("command", "commit", "date") and value:
            stamp[key] = value
        else:
            raise BadRecord(f"{path} holds an unknown line: {line}")
    if missing := [key for key in ("command", "commit", "date") if key not in stamp]:
        raise BadRecord(f"{path} lacks {', '.join(missing)}")
    return stamp


def stamp_text(stamp):
    tree = "clean" if not stamp["changed"] else "changed from it in " + ", ".join(f"`{name}`" for name in stamp["changed"])
    return f"`{stamp['command']}` on {stamp['date']} at commit {stamp['commit'][:7]} (work tree {tree})"


# crossings

@dataclass
class Crossing:
    name: str
    log: SimLog = None
    cells: dict = field(default_factory=dict)
    misses: list = field(default_factory=list)
    failures: list = field(default_factory=list)


def judge_crossing(name, log, rows):
    """Each figure's text at one crossing, and every miss and failure that signoff printed for it."""
    crossing = Crossing(name, log)
    if log.option("--corner") != name:
        crossing.failures.append(f"the log is of corner {log.option('--corner')}, not {name}")
    crossing.failures += log.errors
    for bench in log.bench_names:
        line = log.bench(bench, name)
        if line is None:
            crossing.failures.append(f"{bench}: signoff printed no line for this bench")
            crossing.cells[(bench, None)] = "void"
            continue
        if line.fault:
            crossing.failures.append(f"{bench}: {line.fault}")
        if not line.figures:
            crossing.cells[(bench, None)] = "void"
        for figure, text in line.figures.items():
            crossing.cells[(bench, figure)] = text
            if text == "none":
                crossing.failures.append(f"{bench}.{figure} has no value")
    for row in rows:
        if row_bench(row) not in log.bench_names or row.get("samples"):
            continue
        verdict = log.rows.get(row["name"])
        key = tuple(row["figure"].split(".", 1))
        if verdict is None:
            crossing.failures.append(f"row {row['name']}: signoff printed no verdict")
        elif verdict.outcome == "missed":
            crossing.misses.append(f"row {row['name']} missed: {verdict.text}")
            if key in crossing.cells and not crossing.cells[key].endswith("(missed)"):
                crossing.cells[key] += " (missed)"
        elif verdict.outcome != "met":
            crossing.failures.append(f"row {row['name']} {verdict.status}: {verdict.text}")
            if key in crossing.cells and crossing.cells[key] != "none":
                crossing.cells[key] += " (not judged)"
    if log.exit and not (crossing.misses or crossing.failures):
        crossing.failures.append(f"signoff sim exited with {log.exit} and printed no reason")
    return crossing


def crossings_record(config, folder, root="."):
    corners, rows, own = read_config(config, root)
    folder = Path(folder)
    stamp = read_stamp(folder / "logs" / "stamp")
    if not own:
        raise BadRecord(f"{config} defines no corner of its own")
    crossings = []
    for name in own:
        try:
            log = parse_log(folder / "logs" / f"{name}.log")
        except BadRecord as error:
            crossings.append(Crossing(name, failures=[str(error)]))
            continue
        crossings.append(judge_crossing(name, log, rows))

    # a figure that a bench printed at one crossing must be printed at all of them
    for bench, figure in figure_keys(crossings):
        for crossing in crossings:
            ran = crossing.log and bench in crossing.log.bench_names and (bench, None) not in crossing.cells
            if figure and ran and (bench, figure) not in crossing.cells:
                crossing.failures.append(f"{bench}.{figure} was not printed here, though it was at another crossing")
    return corners, rows, stamp, crossings


def views_of(line):
    """'Schematic of kolvi_ota, ...' from signoff's last line, without the folder of the runs."""
    return line.removeprefix("Not a sign-off.").strip().split("; runs in ")[0]


def figure_keys(crossings):
    keys = []
    for crossing in crossings:
        for key in crossing.cells:
            if key not in keys:
                keys.append(key)
    benches = list(dict.fromkeys(bench for bench, _ in keys))
    return [key for bench in benches for key in keys if key[0] == bench]


def crossings_markdown(config, corners, rows, stamp, crossings):
    text = [
        "# Corner crossings",
        "",
        "The sign-off corners pair slow process with the low supply and cold, and fast process with the high "
        "supply and hot. This record runs each block's shortest bench at the other crossings that the "
        "specification's ranges allow (1.62 to 1.98 V, 0 to 70 C), through the same cells and views as "
        f"`signoff/kolvi.toml`, which `{config}` includes. It is kept outside CI and is not a sign-off. "
        "Limits are the rows of the locked `signoff/kolvi.limits.toml`, and every verdict is signoff's.",
        "",
        f"Run: {stamp_text(stamp)}, as these commands:",
        "",
        "```",
        *(" ".join(crossing.log.command) for crossing in crossings if crossing.log),
        "```",
        "",
    ]
    views = {views_of(crossing.log.views) for crossing in crossings if crossing.log and crossing.log.views}
    text += [f"Views simulated, from signoff's last line: {'; '.join(sorted(views))}.", ""] if views else []

    text += ["## Crossings", "", "| Crossing | Process | Supply | Temperature | Resistors and capacitors | Benches |",
             "|---|---|---|---|---|---|"]
    for crossing in crossings:
        corner = corners[crossing.name]
        benches = ", ".join(crossing.log.bench_names) if crossing.log else "no log"
        text.append(f"| {crossing.name} | {corner['process']} | {corner['vdd']:g} V | {corner['temp']:g} C | "
                    f"{corner.get('res', 'typical')} | {benches} |")

    text += ["", "## Figures", "",
             "Each value is as signoff printed it. A figure that a row judges is marked where signoff found the row "
             "missed, or could not judge it.", "",
             "| Figure | Row and limit | " + " | ".join(crossing.name for crossing in crossings) + " |",
             "|---|---|" + "---|" * len(crossings)]
    for bench, figure in figure_keys(crossings):
        judged = [row for row in rows if row.get("figure") == f"{bench}.{figure}" and not row.get("samples")]
        limits = {}
        for row in judged:
            limits.setdefault(limit_text(row), []).append(row["name"])
        limit = "; ".join(f"{', '.join(names)}: {words}" for words, names in limits.items())
        cells = []
        for crossing in crossings:
            if crossing.log is None:
                cells.append("no log")
            elif bench not in crossing.log.bench_names:
                cells.append("not run")
            else:
                cells.append(crossing.cells.get((bench, figure), crossing.cells.get((bench, None), "not printed")))
        name = f"{bench}.{figure}" if figure else f"{bench} (no figure)"
        text.append(f"| {name} | {limit} | " + " | ".join(cells) + " |")

    text += ["", "## Misses and failures", ""]
    listed = [(crossing.name, entry) for crossing in crossings for entry in crossing.misses + crossing.failures]
    if listed:
        text += [f"- {name}, {entry}" for name, entry in listed]
    else:
        text.append("None. Every bench ran at every crossing and every row was met.")
    return "\n".join(text) + "\n"


# mismatch

def read_values(path):
    """{row: {where: value}} from signoff's values.csv."""
    path = Path(path)
    if not path.is_file():
        raise BadRecord(f"{path} is missing")
    with path.open(newline="") as stream:
        table = list(csv.reader(stream))
    if not table or table[0] != ["row", "where", "value", "unit", "netlist"]:
        raise BadRecord(f"{path} does not have the header of a values.csv")
    values = {}
    for number, entry in enumerate(table[1:], start=2):
        if len(entry) != 5:
            raise BadRecord(f"{path}:{number} has {len(entry)} fields, not 5")
        try:
            value = float(entry[2])
        except ValueError:
            raise BadRecord(f"{path}:{number} has no number: {entry[2]!r}") from None
        if not math.isfinite(value):
            raise BadRecord(f"{path}:{number} holds {entry[2]}")
        found = values.setdefault(entry[0], {})
        if entry[1] in found:
            raise BadRecord(f"{path}:{number} gives {entry[0]} at {entry[1]} a second time")
        found[entry[1]] = value
    return values


def samples_of(values, corner):
    """{sample: value} of the samples at one corner, from one row's values."""
    found = {}
    for where, value in values.items():
        if match := re.fullmatch(rf"{re.escape(corner)} sample (\d+)", where):
            found[int(match[1])] = value
    return found


def spread(samples, worst):
    """Mean, sigma (n - 1), least, greatest and the worst value with its sample; ties go to the lower sample."""
    if len(samples) < 2:
        raise BadRecord(f"a spread needs two samples or more, not {len(samples)}")
    order = {
        "least": lambda item: (item[1], item[0]),
        "greatest": lambda item: (-item[1], item[0]),
        "largest magnitude": lambda item: (-abs(item[1]), item[0]),
    }
    if worst not in order:
        raise BadRecord(f"no rule for the worst of {worst!r}")
    values = list(samples.values())
    sample, value = min(samples.items(), key=order[worst])
    return {"mean": statistics.fmean(values), "sigma": statistics.stdev(values), "least": min(values),
            "greatest": max(values), "worst": value, "worst_sample": sample}


def printed(folder, name):
    """The last finite value that a run's logs print as 'name = number', or None."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", re.M)
    value = None
    for log in ("run.log", "post.log", "command.log"):
        path = Path(folder) / log
        if path.is_file():
            for match in pattern.finditer(path.read_text(errors="replace")):
                try:
                    number = float(match[1])
                except ValueError:
                    continue
                value = number if math.isfinite(number) else None
    return value


@dataclass
class Spread:
    figure: str
    worst_is: str
    unit: str = ""
    row: str = ""
    samples: dict = field(default_factory=dict)
    nominal: str = ""
    stats: dict = None
    failed: list = field(default_factory=list)
    fault: str = ""


def mismatch_record(config, folder, root="."):
    corners, rows, _ = read_config(config, root)
    folder = Path(folder)
    stamp = read_stamp(folder / "logs" / "stamp")
    log = parse_log(folder / "logs" / "sim.log")
    corner = log.option("--corner")
    if corner not in corners or "," in corner:
        raise BadRecord(f"the run names no single corner of {config}: {corner}")
    try:
        count = int(log.option("--samples"))
    except (TypeError, ValueError):
        raise BadRecord("the run names no sample count") from None
    out = log.option("--out")
    if out is None:
        raise BadRecord("the run names no --out folder")
    runs = Path(root) / out / "spec"
    values = read_values(runs / "values.csv")
    failures = list(log.errors)
    failures += [f"{line.bench} {line.where}{' mismatch' * line.mismatch}: {line.fault}"
                 for line in log.benches if line.fault]

    spreads = []
    for figure, worst in SPREAD:
        bench, name = figure.split(".")
        sampled = [row for row in rows if row.get("figure") == figure and row.get("samples")
                   and row.get("statistic", "worst") == "worst"]
        if not sampled:
            raise BadRecord(f"{config} has no row that keeps {figure} for each sample")
        row = sampled[0]
        entry = Spread(figure, worst, row.get("unit", ""), row["name"])
        nominal = log.bench(bench, corner)
        entry.nominal = nominal.figures.get(name, "") if nominal else ""
        verdict = log.rows.get(row["name"])
        entry.samples = samples_of(values.get(row["name"], {}), corner)
        if verdict is None:
            entry.fault = f"signoff printed no verdict for row {row['name']}"
        elif verdict.outcome == "void":
            entry.fault = f"row {row['name']} {verdict.status}: {verdict.text}"
        if entry.fault:
            # signoff names only the first failed sample, so the others are found in the logs
            entry.failed = [sample for sample in range(1, count + 1)
                            if printed(runs / bench / f"{corner}_sample_{sample}", name) is None]
        else:
            entry.failed = [sample for sample in range(1, count + 1) if sample not in entry.samples]
            if entry.failed:
                entry.fault = f"values.csv lacks samples {', '.join(map(str, entry.failed))}"
        if extra := sorted(set(entry.samples) - set(range(1, count + 1))):
            entry.fault = f"values.csv holds samples beyond {count}: {', '.join(map(str, extra))}"
        if not entry.fault:
            entry.stats = spread(entry.samples, worst)
        spreads.append(entry)

    first, tail = (next(entry for entry in spreads if entry.figure == f"ota_ac.{name}") for name in ("first_v", "tail_v"))
    headroom = Spread(HEADROOM, "least", "V")
    if first.fault or tail.fault:
        headroom.fault = "tail_v or first_v is void"
    else:
        headroom.samples = {sample: first.samples[sample] - tail.samples[sample] for sample in first.samples}
        headroom.stats = spread(headroom.samples, "least")
    nominal = log.bench("ota_ac", corner)
    try:
        headroom.nominal = f"{float(nominal.figures['first_v']) - float(nominal.figures['tail_v']):.5g}"
    except (AttributeError, KeyError, ValueError):
        headroom.nominal = ""
    spreads.append(headroom)

    failures += [f"{entry.figure}: {entry.fault}" for entry in spreads if entry.fault and entry.figure != HEADROOM]
    misses = [f"row {line.name} missed: {line.text}" for line in log.rows.values() if line.outcome == "missed"]
    failures += [f"row {line.name} {line.status}: {line.text}" for line in log.rows.values()
                 if line.outcome in ("void", "unknown") and line.name not in [entry.row for entry in spreads]]
    if log.exit and not (misses or failures):
        failures.append(f"signoff sim exited with {log.exit} and printed no reason")
    return stamp, log, corner, count, spreads, misses, failures


def number(value):
    return f"{value:.5g}"


def mismatch_markdown(stamp, log, corner, count, spreads, misses, failures):
    text = [
        "# Mismatch spread",
        "",
        f"The OTA's open-loop bench, the bias start-up and the whole-filter passband were run over {count} "
        f"fixed-seed mismatch samples at {corner}. Each value below is one sample's own, as signoff wrote it to "
        "values.csv, and the statistics are taken over the samples (sigma with n - 1). The record is kept "
        "outside CI and is not a sign-off.",
        "",
    ]
    if count < RECORD_SAMPLES:
        text += [f"**This is a trial of {count} samples, not the record.** It shows that the flow works; "
                 f"the record takes {RECORD_SAMPLES} (`make mismatch`).", ""]
    text += [
        f"Run: {stamp_text(stamp)}, as",
        "",
        "```",
        " ".join(log.command),
        "```",
        "",
        f"Samples 1 to {count} are signoff's fixed draws (its default seed). The nominal column is the run "
        "without mismatch that signoff makes beside them.",
        "",
        "## Spread",
        "",
        "| Figure | Unit | Nominal | Mean | Sigma | Least | Greatest | Worst | Worst sample | Worst is |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for entry in spreads:
        if entry.stats:
            stats = entry.stats
            cells = [number(stats[key]) for key in ("mean", "sigma", "least", "greatest", "worst")]
            cells.append(str(stats["worst_sample"]))
        else:
            cells = ["void"] * 5 + [""]
        text.append(f"| {entry.figure} | {entry.unit} | {entry.nominal} | " + " | ".join(cells) + f" | {entry.worst_is} |")

    text += ["", "## Samples", "",
             "| Sample | " + " | ".join(entry.figure.split(".")[-1] if entry.figure != HEADROOM else "headroom"
                                     for entry in spreads) + " |",
             "|---|" + "---|" * len(spreads)]
    for sample in range(1, count + 1):
        cells = [number(entry.samples[sample]) if sample in entry.samples else "void" for entry in spreads]
        text.append(f"| {sample} | " + " | ".join(cells) + " |")

    text += ["", "## Rows", "", "The rows that signoff judged in the same run, in its own words.", "",
             "| Row | Status | Value |", "|---|---|---|"]
    text += [f"| {line.name} | {line.status} | {line.text} |" for line in log.rows.values()]

    text += ["", "## Failed and void samples", ""]
    listed = [f"{entry.figure}: samples {', '.join(map(str, entry.failed))}" for entry in spreads if entry.failed]
    if listed or misses or failures:
        text += [f"- {entry}" for entry in misses + failures + listed]
    else:
        text.append("None. Every sample gave every figure.")
    return "\n".join(text) + "\n"


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    stamp = commands.add_parser("stamp", help="note the command, commit, date and changed files of a run")
    stamp.add_argument("file")
    stamp.add_argument("--command", required=True, dest="words")
    for name in ("crossings", "mismatch"):
        record = commands.add_parser(name, help=f"write the {name} record")
        record.add_argument("config")
        record.add_argument("folder", help="the run's folder, with logs/ in it")
        record.add_argument("--out", required=True, help="the markdown file to write")
    args = parser.parse_args(argv)

    if args.command == "stamp":
        write_stamp(args.file, args.words)
        return 0
    try:
        if args.command == "crossings":
            corners, rows, stamp, crossings = crossings_record(args.config, args.folder)
            text = crossings_markdown(args.config, corners, rows, stamp, crossings)
            misses = sum(len(crossing.misses) for crossing in crossings)
            failures = sum(len(crossing.failures) for crossing in crossings)
        else:
            stamp, log, corner, count, spreads, missed, failed = mismatch_record(args.config, args.folder)
            text = mismatch_markdown(stamp, log, corner, count, spreads, missed, failed)
            misses, failures = len(missed), len(failed)
    except BadRecord as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(f"{args.out}: {misses} rows missed, {failures} failures")
    return int(bool(misses or failures))


if __name__ == "__main__":
    sys.exit(main())
