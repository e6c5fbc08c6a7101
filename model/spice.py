"""Block decks run through ngspice in the run folder that signoff gives a command bench."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from kolvi_model import ModelError

ROOT = Path(__file__).resolve().parents[1]
PLACEHOLDER = re.compile(r"\$([A-Z_]+)")
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
PRINTED = re.compile(r"^(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)\s*$")
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|doAnalyses: |timestep too small"
                     r"|is not available or has zero length|no such vector", re.IGNORECASE)


class Run:
    """The folder, header and netlist of one corner, from signoff's environment."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        try:
            self.folder = Path(environ["SIGNOFF_DIR"])
            self.corner = environ["SIGNOFF_CORNER"]
            self.header = Path(environ["SIGNOFF_HEADER"])
            self.netlist = Path(environ["SIGNOFF_NETLIST"])
            self.temperature = float(environ["SIGNOFF_TEMP"])
            self.vdd = float(environ["SIGNOFF_VDD"])
        except KeyError as missing:
            raise ModelError(f"{missing.args[0]} is not set; run this through signoff") from None
        except ValueError:
            raise ModelError("SIGNOFF_TEMP or SIGNOFF_VDD is not a number") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise ModelError(f"{path} is missing")
        self.folder.mkdir(parents=True, exist_ok=True)
        self.values = {"SIGNOFF_HEADER": str(self.header), "SIGNOFF_NETLIST": str(self.netlist),
                       "ROOT": str(ROOT)}

    def write(self, name, text):
        path = self.folder / name
        path.write_text(text)
        return path

    def render(self, deck, extra=None):
        """The deck with its $NAME placeholders filled in; an unknown name fails.

        Files of the project that it includes are put in their place, filled in too, so that a
        placeholder in a shared fixture (the event view's $ROOT) reaches ngspice filled in.
        """
        values = dict(self.values, **(extra or {}))

        def expand(path, seen):
            def fill(match):
                if match.group(1) not in values:
                    raise ModelError(f"{path} names ${match.group(1)}, which this run does not set")
                return values[match.group(1)]

            def inline(match):
                name = match.group(1).strip("'\"")
                target = (Path(name) if name.startswith("/") else ROOT / name).resolve()
                if not _project_source(target):
                    return match.group(0)
                if target in seen:
                    raise ModelError(f"{target} includes itself")
                if not target.is_file():
                    raise ModelError(f"{path} includes {name}, which is missing")
                return expand(target, seen | {target}).rstrip("\n")

            text = PLACEHOLDER.sub(fill, Path(path).read_text())
            return INCLUDE.sub(inline, text)

        return expand(Path(deck), frozenset())

    def simulate(self, deck, outputs, extra=None, name=None):
        """Runs one deck with ngspice in the run folder and returns the figures it printed.

        The filled-in deck and its log take the deck's name, or name where a deck is run twice.
        A non-zero exit, an error line in the log or a missing output file fails the run.
        """
        deck = Path(deck)
        name = name or deck.stem
        for output in outputs:
            (self.folder / output).unlink(missing_ok=True)
        path = self.write(name + ".sp", self.render(deck, extra))
        log = self.folder / (name + ".log")
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder,
                                    stdout=handle, stderr=subprocess.STDOUT)
        text = log.read_text(errors="replace")
        failures = [line for line in text.splitlines() if FAILURE.search(line)]
        if result.returncode != 0 or failures:
            detail = failures[0] if failures else f"exit status {result.returncode}"
            raise ModelError(f"{deck.name} failed: {detail.strip()} (see {log})")
        missing = [output for output in outputs if not (self.folder / output).is_file()]
        if missing:
            raise ModelError(f"{deck.name} wrote no {', '.join(missing)}")
        return printed(text)


def _project_source(path):
    """True for a file of the project's sources, which excludes what runs write under build/."""
    return ROOT in path.parents and ROOT / "build" not in path.parents and path != ROOT / "build"


def printed(text):
    values = {}
    for line in text.splitlines():
        match = PRINTED.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def need(values, names, source):
    missing = [name for name in names if name not in values]
    if missing:
        raise ModelError(f"{source} printed no {', '.join(missing)}")
    return [values[name] for name in names]


def read_columns(path, names):
    """Columns of a file written by wrdata with wr_singlescale and wr_vecnames set."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise ModelError(f"{path} holds fewer than two rows")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise ModelError(f"{path} lacks {', '.join(missing)}")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError:
        raise ModelError(f"{path} holds a row that is not numbers") from None
    if table.ndim != 2 or table.shape[1] != len(header):
        raise ModelError(f"{path} has rows of unequal length")
    if not np.all(np.isfinite(table)):
        raise ModelError(f"{path} holds a value that is not finite")
    return table[:, 0], {name: table[:, header.index(name)] for name in names}


def read_raw(path):
    """Vectors of an ASCII raw file as complex arrays, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:")
        names = [lines[start + 1 + k].split()[1].lower() for k in range(count)]
        values = [word.strip() for line in lines[lines.index("Values:") + 1:]
                  for word in line.split()]
    except (StopIteration, ValueError, IndexError):
        raise ModelError(f"{path} is not an ASCII raw file") from None
    numbers = [word for word in values if "," in word or _number(word)]
    points = len(numbers) // (count + 1) if count else 0
    if points < 1:
        raise ModelError(f"{path} holds no values")
    table = {}
    for k, name in enumerate(names):
        column = []
        for point in range(points):
            word = numbers[point * (count + 1) + 1 + k]
            real, _, imaginary = word.partition(",")
            column.append(complex(float(real), float(imaginary or 0.0)))
        table[name] = np.array(column)
    return table


def _number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def falling_edges(time, gate):
    """Times at which a clock phase falls through half its swing."""
    if np.max(gate) - np.min(gate) < 0.1:
        raise ModelError("the clock phase never switches")
    middle = 0.5 * (np.min(gate) + np.max(gate))
    high = gate > middle
    index = np.nonzero(high[:-1] & ~high[1:])[0]
    fraction = (gate[index] - middle) / (gate[index] - gate[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def held(time, value, edges, early):
    """value just before each edge, as a capacitor holds it when its switch opens."""
    return np.interp(edges - early, time, value)
