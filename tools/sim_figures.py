"""Print the main tuning figures from the row lines of `signoff sim ... tuning`, read on standard input."""

import re
import sys
import tomllib
from pathlib import Path

from records import ROOT, load_rows, spoken

LIMITS = ROOT / "signoff" / "oralo.limits.toml"
CONFIG = ROOT / "signoff" / "oralo.toml"
FIGURES = ("f_low_ghz", "f_mid_ghz", "f_high_ghz", "swing_ratio", "power_mw")
ROW = re.compile(r"^row (\w+), (met|missed) on the (\w+): ([-+0-9.eE]+)(?: (\S+))? \(.*\) at (\w+)\s*$")


def rows_by_figure(limits_path=LIMITS):
    return {row["figure"].split(".", 1)[1]: row["name"] for row in load_rows(limits_path) if row["figure"].startswith("tuning.")}


def extracted_cells(config_path=CONFIG):
    """The blocks that the configuration simulates from their layouts, in its order."""
    config = tomllib.loads(Path(config_path).read_text())
    return [cell["name"] for cell in config.get("cell", []) if "layout" in cell or "extracted" in cell]


def source_text(source, cells):
    """The row's source, naming the extracted blocks that signoff still calls the schematic."""
    if source != "schematic" or not cells:
        return source
    return f"{spoken(cells)} extracted, the rest schematic"


def figures(lines, limits_path=LIMITS):
    """(figure, value, unit, verdict, source, corner) for each of FIGURES, in order."""
    wanted = rows_by_figure(limits_path)
    found = {}
    for line in lines:
        if not line.startswith("row "):
            continue
        match = ROW.match(line.rstrip("\n"))
        if not match:
            raise ValueError(f"unreadable row line: {line.strip()}")
        name, verdict, source, value, unit, corner = match.groups()
        found[name] = (float(value), unit or "", verdict, source, corner)
    result = []
    for figure in FIGURES:
        row = wanted.get(figure)
        if row is None:
            raise ValueError(f"no row of the specification judges tuning.{figure}")
        if row not in found:
            raise ValueError(f"the output has no line for row {row} ({figure})")
        result.append((figure,) + found[row])
    return result


def main():
    try:
        cells = extracted_cells()
        for figure, value, unit, verdict, source, corner in figures(sys.stdin):
            print(f"{figure} = {value:g} {unit}".rstrip() + f"  ({verdict}, {source_text(source, cells)}, {corner})")
    except (OSError, ValueError, KeyError) as error:
        print(f"sim figures: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
