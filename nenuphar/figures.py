"""Figures of signoff runs against the specification's limits"""

import csv
import json
import math
import re
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from dataclasses import dataclass, field

FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"


class RunError(ValueError):
    """A run folder or file that is missing, or that can't be read as signoff writes it."""


class NoFigures(RunError):
    """A bench log that holds no figure, as when the bench stopped on an error."""

    def __init__(self, source, last_line):
        super().__init__(f"{source}: no figure printed")
        self.last_line = last_line


@dataclass(frozen=True)
class Limit:
    name: str
    bench: str
    figure: str
    minimum: float | None
    maximum: float | None
    unit: str = ""
    corners: tuple | None = None
    stretch: bool = False

    def applies(self, corner):
        return self.corners is None or corner in self.corners

    def margin(self, value):
        """Distance inside the nearer bound, negative when a bound is missed."""
        margins = []
        if self.minimum is not None:
            margins.append(value - self.minimum)
        if self.maximum is not None:
            margins.append(self.maximum - value)
        return min(margins)

    def met(self, value):
        return self.margin(value) >= 0

    def text(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.minimum is not None and self.maximum is not None:
            if self.minimum == self.maximum:
                return f"exactly {number(self.minimum)}{unit}"
            return f"{number(self.minimum)} to {number(self.maximum)}{unit}"
        if self.minimum is not None:
            return f"at least {number(self.minimum)}{unit}"
        return f"at most {number(self.maximum)}{unit}"


@dataclass
class Run:
    folder: Path
    bench: str
    corner: str
    at: dict
    log: Path
    figures: dict
    rows: dict = field(default_factory=dict)


def number(value):
    """A figure as text, to six significant digits."""
    if value is None:
        return ""
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.6g}"


# printed figures
def parse_printed(text, source="output"):
    """Every 'name = number' line that a bench printed. A name printed twice with two values,
    a value that is no finite number, or output with no figure at all fails."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.rstrip())
        if not match:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise RunError(f"{source}: '{line.strip()}' is not a number") from None
        if not math.isfinite(value):
            raise RunError(f"{source}: {name} is {word}")
        if name in figures and figures[name] != value:
            raise RunError(f"{source}: {name} printed as {number(figures[name])} and {word}")
        figures[name] = value
    if not figures:
        lines = [line.strip() for line in text.splitlines() if line.strip()]
        raise NoFigures(source, lines[-1] if lines else "")
    return figures


def read_values(path):
    """The rows of a run's spec/values.csv as {(row, where): value}."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path} is missing")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != VALUES_HEADER:
            raise RunError(f"{path}: header {reader.fieldnames} is not {VALUES_HEADER}")
        rows = {}
        for line, record in enumerate(reader, start=2):
            if None in record or any(record[name] is None for name in VALUES_HEADER):
                raise RunError(f"{path}: line {line} has {len(record)} fields")
            try:
                value = float(record["value"])
            except ValueError:
                raise RunError(f"{path}: line {line}: value '{record['value']}' is not a number") from None
            rows[(record["row"], record["where"])] = value
    return rows


def check_table(path):
    """Fail unless a run's spec/table.md is there and starts with signoff's header."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0].strip() != TABLE_HEADER:
        raise RunError(f"{path}: first line is not signoff's table header")


# run folders
def parse_tag(tag, corners):
    """Corner and settings of a run's folder name, for example ss_hot_temp_-40.0_vdd_0.665."""
    for corner in sorted(corners, key=len, reverse=True):
        if tag == corner:
            return corner, {}
        if tag.startswith(corner + "_"):
            words = tag[len(corner) + 1:].split("_")
            if len(words) % 2:
                raise RunError(f"run folder {tag}: settings are not name and value pairs")
            at = {}
            for name, word in zip(words[0::2], words[1::2]):
                try:
                    at[name] = float(word)
                except ValueError:
                    raise RunError(f"run folder {tag}: {name} = {word} is not a number") from None
            return corner, at
    raise RunError(f"run folder {tag} names no corner of {sorted(corners)}")


def same_settings(first, second):
    return first.keys() == second.keys() and all(
        math.isclose(first[name], second[name], rel_tol=1e-9, abs_tol=1e-30) for name in first)


def where_text(corner, at):
    """The 'where' of values.csv, as signoff writes it for a run with settings."""
    return " ".join([corner] + [f"{name}={value:g}" for name, value in at.items()])


def run_folders(folders):
    """Output folders of signoff runs: each given folder that holds spec/, else its
    subfolders that do."""
    found = []
    for folder in map(Path, folders):
        if not folder.is_dir():
            raise RunError(f"{folder} is not a folder")
        if (folder / "spec").is_dir():
            found.append(folder)
            continue
        inner = sorted(child for child in folder.iterdir() if (child / "spec").is_dir())
        if not inner:
            raise RunError(f"{folder} holds no signoff run (no spec folder)")
        found += inner
    return found


def find_run(folders, bench, corner, at, corners):
    """The one run of bench at corner with exactly these settings among the output folders."""
    matches = []
    for folder in run_folders(folders):
        bench_folder = folder / "spec" / bench
        if not bench_folder.is_dir():
            continue
        for child in sorted(bench_folder.iterdir()):
            if not child.is_dir():
                continue
            tag_corner, tag_at = parse_tag(child.name, corners)
            if tag_corner == corner and same_settings(tag_at, at):
                matches.append((folder, child))
    label = where_text(corner, at)
    if not matches:
        raise RunError(f"no run of {bench} at {label} in {', '.join(map(str, folders))}")
    if len(matches) > 1:
        raise RunError(f"{len(matches)} runs of {bench} at {label}: {', '.join(str(child) for _, child in matches)}")
    folder, child = matches[0]
    return read_run(folder, child, bench, corner, at)


def read_run(folder, child, bench, corner, at):
    log = child / "command.log"
    if not log.is_file():
        raise RunError(f"{log} is missing")
    figures = parse_printed(log.read_text(), str(log))
    values = read_values(folder / "spec" / "values.csv")
    check_table(folder / "spec" / "table.md")
    run = Run(folder=folder, bench=bench, corner=corner, at=dict(at), log=log, figures=figures)
    run.rows = {row: value for (row, where), value in values.items() if same_where(where, corner, at)}
    return run


def where_settings(where):
    """The corner and the settings {name: value} of a values.csv where field; ValueError where
    the field is empty or a setting is not name=number."""
    words = where.split()
    if not words:
        raise ValueError(f"empty where field {where!r}")
    settings = {}
    for word in words[1:]:
        name, equals, text = word.partition("=")
        if not equals or not name:
            raise ValueError(f"unreadable setting {word!r} in {where!r}")
        try:
            settings[name] = float(text)
        except ValueError as error:
            raise ValueError(f"unreadable setting {word!r} in {where!r}") from error
    return words[0], settings


def same_where(where, corner, at):
    try:
        found, settings = where_settings(where)
    except ValueError:
        return False
    return found == corner and same_settings(settings, at)


def check_rows(run, limits):
    """Fail where values.csv holds a row of this bench that disagrees with the printed figure."""
    for limit in limits:
        if limit.bench != run.bench or limit.name not in run.rows:
            continue
        printed = run.figures.get(limit.figure)
        if printed is None:
            raise RunError(f"{run.log}: {limit.figure} is in values.csv as {limit.name} but was not printed")
        if not math.isclose(printed, run.rows[limit.name], rel_tol=1e-3, abs_tol=1e-9):
            raise RunError(f"{run.folder}: {limit.name} is {number(run.rows[limit.name])} in values.csv "
                           f"but {limit.figure} printed {number(printed)}")


# limits
def load_limits(config, root=None):
    """Every [[spec]] row of a configuration and the files it includes."""
    config = Path(config)
    root = Path(root) if root is not None else config.resolve().parent.parent
    limits = []
    seen = set()

    def read(path):
        path = Path(path)
        if path.resolve() in seen:
            return
        seen.add(path.resolve())
        if not path.is_file():
            raise RunError(f"{path} is missing")
        try:
            data = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise RunError(f"{path}: {error}") from None
        include = data.get("include", [])
        for name in [include] if isinstance(include, str) else include:
            read(root / name)
        for spec in data.get("spec", []):
            limits.append(limit_of(spec, path))

    read(config)
    names = [limit.name for limit in limits]
    if len(set(names)) != len(names):
        raise RunError(f"{config}: a [[spec]] name appears twice")
    return limits


def limit_of(spec, path):
    try:
        name = spec["name"]
        bench, figure = spec["figure"].split(".", 1)
    except (KeyError, ValueError):
        raise RunError(f"{path}: a [[spec]] row has no name or no BENCH.NAME figure") from None
    minimum, maximum = spec.get("min"), spec.get("max")
    if minimum is None and maximum is None:
        raise RunError(f"{path}: row {name} has neither min nor max")
    corners = spec.get("corners")
    return Limit(name=name, bench=bench, figure=figure,
                 minimum=None if minimum is None else float(minimum),
                 maximum=None if maximum is None else float(maximum),
                 unit=spec.get("unit", ""), corners=tuple(corners) if corners else None,
                 stretch=bool(spec.get("stretch", False)))


def limits_of(limits, bench, figure):
    return [limit for limit in limits if limit.bench == bench and limit.figure == figure]


def status(limit, value, corner):
    """met, fails or misses (stretch) for one value, or '' where no row applies."""
    if limit is None or not limit.applies(corner):
        return ""
    if value is None:
        return "not printed"
    if limit.met(value):
        return "met"
    return "misses (stretch)" if limit.stretch else "fails"


# comparisons
def change(before, after):
    """Change from before to after, absolute and in percent (None where before is 0)."""
    if before is None or after is None:
        return None, None
    difference = after - before
    percent = None if before == 0 else 100.0 * difference / abs(before)
    return difference, percent


def worst_case(limit, cases):
    """The (label, value) of cases nearest to or furthest past the row's limit."""
    cases = [(label, value) for label, value in cases if value is not None]
    if not cases:
        raise RunError(f"{limit.name}: no value to judge")
    return min(cases, key=lambda case: limit.margin(case[1]))


def ratio(value, reference):
    if value is None or not reference:
        raise RunError("no value or reference for a ratio")
    return value / reference


# reStructuredText
def rst_table(headers, rows):
    """A simple reStructuredText table. An empty first cell would read as a continuation
    line, so it is refused."""
    text_rows = [[str(cell) for cell in row] for row in rows]
    for row in text_rows:
        if len(row) != len(headers):
            raise ValueError(f"row {row} has {len(row)} cells for {len(headers)} columns")
        if not row[0].strip():
            raise ValueError(f"row {row} has an empty first cell")
    widths = [max([len(headers[k])] + [len(row[k]) for row in text_rows]) for k in range(len(headers))]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return "\n".join([rule, line(headers), rule] + [line(row) for row in text_rows] + [rule])


def simulate(runs, command, root, jobs, log):
    """Every run's signoff command, at most jobs at once. signoff exits non-zero when a row
    is missed too, so a stopped bench is told apart later by its log."""
    def one(job):
        words = command(*job)
        log(f"start {' '.join(words)}")
        done = subprocess.run(words, cwd=root, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        last = done.stdout.strip().splitlines()[-1:] or [""]
        log(f"done {job[0]} at {job[1]} (exit {done.returncode}): {last[0]}")

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        list(pool.map(one, runs))


def origin(folder):
    """The commit of the git work tree that holds a folder, marked where the tracked files
    differ from it. A folder outside a work tree fails."""
    def git(*words):
        done = subprocess.run(["git", "-C", str(folder), *words], capture_output=True, text=True)
        if done.returncode != 0:
            raise RunError(f"{folder}: no git commit found ({done.stderr.strip()})")
        return done.stdout.strip()

    if not Path(folder).is_dir():
        raise RunError(f"{folder} is not a folder")
    commit = git("rev-parse", "--short=7", "HEAD")
    changed = git("status", "--porcelain", "--untracked-files=no")
    return commit + (" with uncommitted changes" if changed else "")


def made_by(folder, config, bench, corner, at):
    """The signoff command that wrote a run: a whole run leaves report.json in its folder, and
    a bench run with signoff sim does not."""
    if (Path(folder) / "report.json").is_file():
        return f"signoff run {config}"
    words = ["signoff", "sim", config, bench, "--corner", corner]
    for name, value in at.items():
        words += ["--at", f"{name}={value:g}"]
    return " ".join(words)


def relative(path, root):
    """A path under root as written from root, any other as given."""
    try:
        return str(Path(path).resolve().relative_to(root))
    except ValueError:
        return str(path)


def record_run(folder, name, bench, corner, commit, command):
    """Keep the commit and command of a bench run in its folder, as file `name`."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = {"bench": bench, "corner": corner, "commit": commit, "command": command}
    (folder / name).write_text(json.dumps(text, indent=1) + "\n")


def recorded_run(folder, name, bench, corner):
    """(commit, command) that a run's folder recorded in file `name`, or None without a record."""
    path = Path(folder) / name
    if not path.is_file():
        return None
    try:
        found = json.loads(path.read_text())
        commit, command = found["commit"], found["command"]
        if (found["bench"], found["corner"]) != (bench, corner) or not commit or not command:
            raise ValueError(f"it is for {found['bench']} at {found['corner']} or names no commit or command")
    except (ValueError, KeyError, TypeError) as error:
        raise RunError(f"{path}: garbled run record ({error})") from error
    return commit, command
