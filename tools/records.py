"""Figures from run logs, markdown tables and the work tree's state, for the record writers under tools/."""

import math
import re
import subprocess
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
RUNS = BUILD / "signoff"
# the corners that signoff/oralo.limits.toml locks
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)$")


class RecordError(ValueError):
    pass


def exit_with(main):
    """Exit with main's status, or with 1 and the reason when the record cannot be written."""
    try:
        status = main()
    except (RecordError, OSError) as error:
        print(f"record failed: {error}", file=sys.stderr)
        status = 1
    sys.exit(status)


# run logs

def read_log(path, names=None, reason=None, every_line=False, text=False, form=FIGURE_LINE):
    """Figures printed as `name = value` (or in form), and the matches of reason, from one log.

    The last value of a name holds, and nan is no figure. A value that is not a
    number makes the log unreadable when names lists it or every_line is set,
    and every_line also rejects any other line that is neither a figure nor a reason.
    """
    path = Path(path)
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError as error:
        raise RecordError(f"{path}: cannot be read ({error.strerror})") from None
    figures, reasons = {}, []
    for number, line in enumerate(lines, 1):
        line = line.strip()
        figure = form.match(line)
        found = reason.match(line) if reason else None
        if figure and (names is None or figure.group(1) in names):
            name, value = figure.groups()
            if NUMBER.fullmatch(value):
                figures[name] = value if text else float(value)
            elif value.lower() == "nan":
                figures.pop(name, None)
            elif names is not None or every_line:
                raise RecordError(f"{path}:{number}: unreadable line: {line}")
        elif found:
            reasons.append(found)
        elif every_line and line:
            raise RecordError(f"{path}:{number}: unreadable line: {line}")
    return figures, reasons


def read_logs(paths, names=None, text=False):
    """The figures of several logs, a later log's holding over an earlier one's, and the paths that do not exist."""
    figures, missing = {}, []
    for path in paths:
        if path.exists():
            figures.update(read_log(path, names, text=text)[0])
        else:
            missing.append(path)
    return figures, missing


def need(figures, name, where, positive=False):
    if name not in figures:
        raise RecordError(f"{where} prints no {name}")
    if not math.isfinite(figures[name]) or positive and figures[name] <= 0:
        raise RecordError(f"{where} gives {name} = {figures[name]}")
    return figures[name]


def read_time(path, after=None):
    """CPU seconds (user and system), wall seconds and end time that `/usr/bin/time -f '%U %S %e'` wrote."""
    path = Path(path)
    try:
        # a failed command puts its exit status on a line before the figures
        user, system, elapsed = (float(word) for word in path.read_text().split()[-3:])
        ended = path.stat().st_mtime
    except (OSError, ValueError) as error:
        raise RecordError(f"{path}: cannot be read ({error})") from None
    if after is not None and ended < after:
        raise RecordError(f"{path} is older than the run")
    return user + system, elapsed, ended


def read_times(paths, after=None):
    """Summed CPU seconds and longest wall time of the runs timed in paths, and the keys that cannot be read."""
    spent, longest, missing = 0.0, 0.0, []
    for key, path in paths.items():
        try:
            cpu, wall, _ = read_time(path, after)
        except RecordError:
            missing.append(key)
            continue
        spent, longest = spent + cpu, max(longest, wall)
    return spent, longest, missing


def minutes(seconds):
    return f"{seconds / 60:.1f}"


# limits

def load_rows(path):
    """Every [[spec]] row of a configuration and of the files it includes."""
    path = Path(path)
    try:
        config = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RecordError(f"{path}: cannot be read ({error})") from None
    rows = list(config.get("spec", []))
    included = config.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        rows += load_rows(ROOT / name)
    return rows


def limit_text(row):
    unit = row.get("unit", "")
    unit = f" {unit}" if unit and unit != "%" else unit
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def margin(value, row):
    """How far value lies inside the row's min and max, negative when it misses them."""
    sides = ([value - row["min"]] if "min" in row else []) + ([row["max"] - value] if "max" in row else [])
    if not sides:
        raise RecordError(f"row {row.get('name')} has neither min nor max")
    return min(sides)


def misses(value, row):
    return margin(value, row) < 0


def worst(values, row):
    """The (key, value) of values closest to missing the row, None when no value was measured."""
    measured = [(key, value) for key, value in values.items() if value is not None]
    if not measured:
        return None
    return min(measured, key=lambda item: margin(item[1], row))


# text and tables

def spoken(words, last="and"):
    """Words listed as in a sentence (a, b and c)."""
    *rest, final = words
    return f"{', '.join(rest)} {last} {final}" if rest else final


def heading(title):
    return ["", f"## {title}", ""]


def cell(value, form, missing=""):
    """value in form (for example "{:.1f} ns"), or missing when there is no value."""
    return missing if value is None else form.format(value)


def table_row(cells):
    return "| " + " | ".join(str(text) for text in cells) + " |"


def table(header, rows):
    """A markdown table's lines; every row must have a cell under each heading."""
    rows = [list(cells) for cells in rows]
    for cells in rows:
        if len(cells) != len(header):
            raise RecordError(f"a row of {len(cells)} cells under {len(header)} headings: {table_row(cells)}")
    return [table_row(header), "|---" * len(header) + "|", *map(table_row, rows)]


# run state

def stamp(seconds=None):
    when = datetime.now(timezone.utc) if seconds is None else datetime.fromtimestamp(seconds, timezone.utc)
    return when.strftime("%Y-%m-%d %H:%M UTC")


def git(*words):
    return subprocess.run(["git", *words], cwd=ROOT, check=True, capture_output=True, text=True).stdout.strip()


def commit():
    """The work tree's short commit, None when git cannot give it."""
    try:
        return git("rev-parse", "--short", "HEAD")
    except (OSError, subprocess.CalledProcessError):
        return None


def tree_state(paths=("circuits", "layout"), named=None):
    """A sentence on the work tree's commit and on uncommitted changes to paths (named describes them)."""
    named = named or "under " + spoken([f"{path}/" for path in paths], "or")
    try:
        head, changed = git("rev-parse", "--short", "HEAD"), git("status", "--porcelain", "--", *paths)
    except (OSError, subprocess.CalledProcessError):
        return "The state of the work tree could not be read when this record was written."
    if changed:
        return (f"When this record was written, the work tree stood at commit {head} with uncommitted changes "
                f"{named}, and those changes were simulated.")
    return f"When this record was written, the work tree stood at commit {head} with no changes {named}."


def saved_state(path):
    """The commit and changed paths that make saved as a run started, None when it saved none."""
    try:
        first, *changes = Path(path).read_text().split("\n")
    except OSError:
        return None
    return first.strip(), [line[3:].strip() for line in changes if line.strip()]
