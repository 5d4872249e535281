"""Write runs/crossings.md from the last `make crossings` run folders."""

import tomllib

from records import ROOT, RUNS, RecordError, exit_with, limit_text, misses, read_logs, stamp, table, tree_state

CONFIG = ROOT / "tools" / "crossings.toml"
RECORD = ROOT / "runs" / "crossings.md"
# a figure found in an earlier log holds over a later one
LOGS = ("post.log", "command.log", "run.log")
# bench, figure, limit, and the row it stands for
CHECKS = [
    ("tuning", "f_low_ghz", {"max": 2.30}, "f_lowest_code"),
    ("tuning", "f_high_ghz", {"min": 2.60}, "f_highest_code"),
    ("tuning", "swing_ratio", {"min": 0.9}, "swing"),
    ("tuning", "vgs_peak_v", {"max": 1.5}, "vgs_peak"),
    ("tuning", "vgs_peak_tops_v", {"max": 1.5}, "vgs_peak_step_tops"),
    ("tuning", "dc_head_vds_code0_v", {"min": 0.15}, "head Vds at the DC point, code 0 (plan)"),
    ("startup", "startup_ns", {"max": 200}, "startup"),
    ("common_mode", "cm_fall", {"max": 0.5}, "common_mode_damping"),
    ("tank", "aux_ratio_min", {"min": 2.85}, "aux_ratio_low"),
    ("tank", "aux_ratio_max", {"max": 3.15}, "aux_ratio_high"),
    ("tank", "aux_ratio_tune_min", {"min": 2.85}, "aux_ratio_tuned_low"),
    ("tank", "aux_ratio_tune_max", {"max": 3.15}, "aux_ratio_tuned_high"),
    ("pair_block", "pair_headroom_v", {"min": 0.15}, "pair_headroom"),
]


def main():
    corners = tomllib.loads(CONFIG.read_text())["corner"]
    lines = ["# Crossings", "",
             "The crossings of the specification's ranges that the five locked corners leave out, run once outside CI "
             "with the pair, bank and varactor extracted and the other blocks as schematics, by `make crossings` (`signoff sim tools/crossings.toml BENCH` for each bench) and written by `tools/record_crossings.py`. "
             "A figure that a bench did not print is a failure and is marked so.", "",
             *table(["Crossing", "Process", "Supply", "Temperature", "Passives"],
                    ([corner["name"], corner["process"], f"{corner['vdd']} V", f"{corner['temp']} C",
                      f"res and cap {corner['res']}"] for corner in corners)), ""]
    rows, failures, newest = [], [], 0.0
    for bench, figure, limit, row in CHECKS:
        cells = []
        for corner in corners:
            folder = RUNS / f"crossings.sim.{bench}" / "spec" / bench / corner["name"]
            if folder.is_dir():
                newest = max(newest, max(p.stat().st_mtime for p in folder.iterdir()))
            value = read_logs([folder / name for name in reversed(LOGS)])[0].get(figure)
            if value is None:
                cells.append("no figure")
                failures.append(f"{figure} at {corner['name']}: no figure")
                continue
            missed = misses(value, limit)
            cells.append(f"{value:.4g}" + (" (missed)" if missed else ""))
            if missed:
                failures.append(f"{figure} at {corner['name']}: {value:.4g} against a limit of {limit_text(limit)}")
        rows.append([f"{figure} ({row})", limit_text(limit), *cells])
    lines += table(["Figure (row)", "Limit", *(corner["name"] for corner in corners)], rows)
    if newest == 0.0:
        raise RecordError("no crossings run under build/signoff")
    lines += ["", f"The runs finished by {stamp(newest)}. {tree_state()}"]
    lines += ["", "Misses: " + "; ".join(failures) + "." if failures else "Every figure held at every crossing."]
    RECORD.write_text("\n".join(lines) + "\n")
    print("\n".join(failures) or "every figure held")
    return 0


if __name__ == "__main__":
    exit_with(main)
