# ------------------------------------------------------------------------------
# runs.py: signoff sim run pool and its printed figures
# ------------------------------------------------------------------------------
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[1]
WORKERS = 8
NUMBER  = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE  = re.compile(rf"(\w+)=({NUMBER})(?:\.\.({NUMBER}))?(?:\(sigma {NUMBER}\))?")
ROW     = re.compile(r"row (\w+), ([^:]+): (.*)")
COUNTED = re.compile(r" and \d+ more$")


class Unreadable(ValueError):
    pass


# ------------------------------------------------------------------------------
# Printed figures
# ------------------------------------------------------------------------------
def parse_figures(text):
    """Figures of one 'BENCH CORNER:' line as name: (least, greatest).

    signoff prints the first figures of a long line and counts the rest, so
    only those printed can be read.
    """
    figures = {}
    text = COUNTED.sub("", text.strip())
    items = text.split(", ") if text else []
    if not items:
        raise Unreadable("no figures")
    for item in items:
        match = FIGURE.fullmatch(item.strip())
        if not match:
            raise Unreadable(f"not a figure: {item!r}")
        name, least, greatest = match.groups()
        values = (float(least), float(greatest if greatest is not None else least))
        if not all(math.isfinite(value) for value in values):
            raise Unreadable(f"not a finite figure: {item!r}")
        if name in figures:
            raise Unreadable(f"{name} printed twice")
        figures[name] = values
    return figures


@dataclass
class Outcome:
    bench:   str
    corner:  str
    figures: dict = field(default_factory=dict)
    failure: str | None = None
    missed:  list = field(default_factory=list)
    netlist: str | None = None

    @property
    def failed(self):
        return self.failure is not None

    def values(self, name):
        if self.failed:
            raise Unreadable(f"{self.bench} {self.corner} failed: {self.failure}")
        if name not in self.figures:
            raise Unreadable(f"{self.bench} {self.corner} printed no {name}")
        return self.figures[name]

    def least(self, name):
        return self.values(name)[0]

    def greatest(self, name):
        return self.values(name)[1]


def netlist_of(output, core="mixer_core", cells=(), drawn=()):
    """Whether signoff simulated the core from its schematic, or None if it did not say.

    signoff names five cells and counts the rest. The configuration's cells,
    and those of them that have a layout, tell which those are when the count
    leaves no choice.
    """
    for line in output.splitlines():
        if not line.startswith("Not a sign-off. "):
            continue
        said = line.removeprefix("Not a sign-off. ").split(";")[0]
        if not said.startswith("Schematic of "):
            return "extracted core"
        names = said.removeprefix("Schematic of ")
        if re.search(rf"\b{re.escape(core)}\b", names):
            return "schematic"
        counted = re.search(r" and (\d+) more$", names)
        if not counted:
            return "extracted core"
        listed = len(re.split(r",\s*", names[:counted.start()])) + int(counted.group(1))
        if cells and listed == len(cells):
            return "schematic"
        if core in drawn and listed == len(set(cells) - set(drawn)):
            return "extracted core"
        return None
    return None


def read_outcome(output, bench, corner, status, core="mixer_core", cells=(), drawn=()):
    """One run's figures, or its failure with the reason signoff gave."""
    lines = output.splitlines()
    # settings (tmax=20p) and 'mismatch' may stand between the corner and the colon
    prefix = re.compile(rf"{re.escape(bench)} {re.escape(corner)}(?: [^:]*)?: ")
    printed = [line[match.end():] for line in lines if (match := prefix.match(line))]
    missed = [match.group(1) for match in map(ROW.fullmatch, lines)
              if match and match.group(2).startswith("missed")]
    outcome = Outcome(bench, corner, missed=missed, netlist=netlist_of(output, core, cells, drawn))

    if len(printed) != 1:
        last = next((line for line in reversed(lines) if line.strip()), "")
        outcome.failure = f"{last or 'no output'} (status {status})"
        return outcome

    try:
        outcome.figures = parse_figures(printed[0])
    except Unreadable:
        outcome.failure = printed[0].strip() or f"an empty figure line (status {status})"
        return outcome

    # A missed row also exits 1, so only an exit that no miss explains voids the figures
    if status != 0 and not (status == 1 and missed):
        outcome.failure = f"signoff exited with status {status}"
        outcome.figures = {}
    return outcome


# ------------------------------------------------------------------------------
# Run pool
# ------------------------------------------------------------------------------
@dataclass
class Job:
    bench:     str
    corner:    str
    config:    str
    out:       Path
    cwd:       Path = ROOT
    schematic: bool = False
    core:      str  = "mixer_core"
    at:        str  = ""
    samples:   int | None = None
    define:    str  = ""

    def command(self):
        words = ["signoff", "sim", self.config, self.bench, "--corner", self.corner,
                 "--out", str(self.out), "-j", "1"]
        words += ["--at", self.at] * bool(self.at)
        words += ["-D", self.define] * bool(self.define)
        words += ["--samples", str(self.samples)] * (self.samples is not None)
        return words + ["--schematic"] * self.schematic


def environment():
    """The post scripts run as python3, so this interpreter's folder goes first."""
    variables = dict(os.environ)
    variables["PATH"] = os.pathsep.join([str(Path(sys.executable).parent), variables.get("PATH", "")])
    variables.pop("SIGNOFF_DIR", None)
    return variables


def run_one(job):
    job.out.parent.mkdir(parents=True, exist_ok=True)
    log = job.out.with_name(job.out.name + ".log")
    try:
        done = subprocess.run(job.command(), cwd=job.cwd, env=environment(),
                              capture_output=True, text=True)
    except OSError as error:
        log.write_text(f"$ {' '.join(job.command())}\n{error}\n")
        return Outcome(job.bench, job.corner, failure=f"signoff did not start: {error}")

    output = done.stdout + done.stderr
    log.write_text(f"$ {' '.join(job.command())}\n{output}status {done.returncode}\n")
    return read_outcome(output, job.bench, job.corner, done.returncode, job.core,
                        *config_cells(job.config, job.cwd))


def run_pool(jobs, workers=WORKERS):
    """Every job once, at most workers at a time, outcomes in the jobs' order."""
    def work(job):
        outcome = run_one(job)
        state = f"failed: {outcome.failure}" if outcome.failed else "done"
        print(f"{job.bench} {job.corner} in {job.cwd.name}: {state}", flush=True)
        return outcome

    with ThreadPoolExecutor(max_workers=min(workers, WORKERS)) as pool:
        return list(pool.map(work, jobs))


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------
def circuit_commit(root=ROOT):
    """Short commit of the work tree, and whether it differs from it."""
    def git(*words):
        return subprocess.run(["git", "--no-optional-locks", "-C", str(root), *words],
                              capture_output=True, text=True, check=True).stdout.strip()

    commit = git("rev-parse", "--short", "HEAD")
    return commit + " with uncommitted changes" * bool(git("status", "--porcelain"))


def config_cells(path, root=ROOT):
    """The cells of a configuration's library, and those of them given a layout."""
    try:
        settings = tomllib.loads((root / path).read_text())
    except (OSError, tomllib.TOMLDecodeError):
        return (), ()
    library = settings.get("library", {})
    cells = tuple(library.get("cells", ()))
    if library.get("layout"):
        return cells, cells
    drawn = tuple(cell["name"] for cell in settings.get("cell", []) if cell.get("layout"))
    return cells, drawn


def config_rows(path, root=ROOT):
    """Every [[spec]] row of a configuration and its includes, by name."""
    settings = tomllib.loads((root / path).read_text())
    rows = {}
    includes = settings.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        rows |= config_rows(include, root)
    rows |= {row["name"]: row for row in settings.get("spec", [])}
    return rows


def rst_table(headers, rows):
    """A simple reStructuredText table, every cell filled."""
    cells = [list(map(str, headers))] + [list(map(str, row)) for row in rows]
    if any(not cell for row in cells for cell in row):
        raise ValueError("an empty cell would break the table")
    widths = [max(len(row[column]) for row in cells) for column in range(len(headers))]
    rule = "  ".join("=" * width for width in widths)
    lines = ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in cells]
    return "\n".join([rule, lines[0], rule, *lines[1:], rule])


def wrap(text, width=79):
    """Fill a paragraph for a record."""
    words, lines, line = text.split(), [], ""
    for word in words:
        if line and len(line) + 1 + len(word) > width:
            lines.append(line)
            line = word
        else:
            line = f"{line} {word}" if line else word
    return "\n".join(lines + [line] * bool(line))
