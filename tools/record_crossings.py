"""Write runs/crossings.md from the last `make crossings` run folders."""

import re
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

from record_codestep import circuit_state

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "tools" / "crossings.toml"
RUNS = ROOT / "build" / "signoff"
LOGS = ("post.log", "command.log", "run.log")
FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(-?[0-9.]+(?:e[-+]?\d+)?)\s*$")
# figure, limit kind, limit, and the row it stands for
CHECKS = [
    ("tuning", "f_low_ghz", "max", 2.30, "f_lowest_code"),
    ("tuning", "f_high_ghz", "min", 2.60, "f_highest_code"),
    ("tuning", "swing_ratio", "min", 0.9, "swing"),
    ("tuning", "vgs_peak_v", "max", 1.5, "vgs_peak"),
    ("tuning", "vgs_peak_tops_v", "max", 1.5, "vgs_peak_step_tops"),
    ("tuning", "dc_head_vds_code0_v", "min", 0.15, "head Vds at the DC point, code 0 (plan)"),
    ("startup", "startup_ns", "max", 200, "startup"),
    ("common_mode", "cm_fall", "max", 0.5, "common_mode_damping"),
    ("tank", "aux_ratio_min", "min", 2.85, "aux_ratio_low"),
    ("tank", "aux_ratio_max", "max", 3.15, "aux_ratio_high"),
    ("tank", "aux_ratio_tune_min", "min", 2.85, "aux_ratio_tuned_low"),
    ("tank", "aux_ratio_tune_max", "max", 3.15, "aux_ratio_tuned_high"),
    ("pair_block", "pair_headroom_v", "min", 0.15, "pair_headroom"),
]


def printed(folder):
    values = {}
    for name in LOGS:
        path = folder / name
        if path.exists():
            for line in path.read_text(errors="replace").splitlines():
                match = FIGURE_LINE.match(line.strip())
                if match:
                    values.setdefault(match.group(1), float(match.group(2)))
    return values

def main():
    corners = tomllib.loads(CONFIG.read_text())["corner"]
    lines = ["# Crossings", "",
             "The crossings of the specification's ranges that the five locked corners leave out, run once outside CI "
             "with the pair, bank and varactor extracted and the other blocks as schematics, by `make crossings` (`signoff sim tools/crossings.toml BENCH` for each bench) and written by `tools/record_crossings.py`. "
             "A figure that a bench did not print is a failure and is marked so.", "",
             "| Crossing | Process | Supply | Temperature | Passives |", "|---|---|---|---|---|"]
    for corner in corners:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} V | {corner['temp']} C | res and cap {corner['res']} |")
    lines += ["", "| Figure (row) | Limit | " + " | ".join(c["name"] for c in corners) + " |",
              "|---" * (len(corners) + 2) + "|"]
    misses, newest = [], 0.0
    for bench, figure, kind, limit, row in CHECKS:
        cells = []
        for corner in corners:
            folder = RUNS / f"crossings.sim.{bench}" / "spec" / bench / corner["name"]
            if folder.is_dir():
                newest = max(newest, max(p.stat().st_mtime for p in folder.iterdir()))
            value = printed(folder).get(figure)
            if value is None:
                cells.append("no figure")
                misses.append(f"{figure} at {corner['name']}: no figure")
                continue
            held = value <= limit if kind == "max" else value >= limit
            cells.append(f"{value:.4g}" + ("" if held else " (missed)"))
            if not held:
                misses.append(f"{figure} at {corner['name']}: {value:.4g} against {kind} {limit}")
        lines.append(f"| {figure} ({row}) | {kind} {limit:g} | " + " | ".join(cells) + " |")
    if newest == 0.0:
        print("no crossings run under build/signoff", file=sys.stderr)
        return 1
    stamp = datetime.fromtimestamp(newest, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    lines += ["", f"The runs finished by {stamp}. {circuit_state()}"]
    lines += ["", "Every figure held at every crossing." if not misses else "Misses: " + "; ".join(misses) + "."]
    (ROOT / "runs" / "crossings.md").write_text("\n".join(lines) + "\n")
    print("\n".join(misses) or "every figure held")
    return 0


if __name__ == "__main__":
    sys.exit(main())
