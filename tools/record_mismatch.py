"""Write runs/mismatch.md from the last mismatch samples of `make mismatch`."""

import argparse
import dataclasses
import re
import statistics
from pathlib import Path

from records import (BUILD, ROOT, RecordError, cell, exit_with, limit_text, load_rows, minutes, misses, read_log, read_time,
                     saved_state, stamp, table)

CONFIG = "tools/mismatch.toml"
LIMITS = ROOT / "signoff" / "oralo.toml"
RECORD = ROOT / "runs" / "mismatch.md"
CHECKED_PATHS = ("circuits", "layout", "benches", "oralo")
COUNTS = {2: "two", 3: "three"}

REASON_LINE = re.compile(r"^(?:# .* gave no .*|.*\bfailed: .*)$")


@dataclasses.dataclass(frozen=True)
class Figure:
    name: str
    unit: str
    digits: int
    limited: bool = False


@dataclasses.dataclass(frozen=True)
class Part:
    bench: str
    title: str
    corner: str
    samples: int
    log: str
    figures: tuple

    @property
    def command(self):
        return f"signoff sim {CONFIG} {self.bench} -j 1 --corner {self.corner} --samples {self.samples}"


PARTS = (
    Part("startup", "Start-up at ss_cold, code 0", "ss_cold", 32, "post.log", (
        Figure("startup_ns", "ns", 2, limited=True),
        Figure("amplitude_code0_v", "V", 4),
    )),
    Part("tank", "Tank resonances at tt", "tt", 32, "command.log", (
        Figure("aux_ratio_min", "", 4, limited=True),
        Figure("aux_ratio_max", "", 4, limited=True),
        Figure("aux_ratio_tune_min", "", 4, limited=True),
        Figure("aux_ratio_tune_max", "", 4, limited=True),
        *(Figure(f"mos_share_{winding}_code{code}_pct", "%", 2) for code in (0, 8, 15) for winding in ("drain", "gate")),
        Figure("mos_share_gap_pct", "%", 2),
    )),
    Part("model", "Phase-noise model at tt", "tt", 8, "command.log", (
        Figure("pn_1mhz_dbc", "dBc/Hz", 2, limited=True),
        Figure("corner_khz", "kHz", 1, limited=True),
        Figure("f_error_pct", "%", 3, limited=True),
    )),
)


@dataclasses.dataclass
class Sample:
    """One run's figures; seed None is the nominal run at the same corner without mismatch."""

    seed: object
    figures: dict = dataclasses.field(default_factory=dict)
    reasons: list = dataclasses.field(default_factory=list)


# limits

def binding_rows(rows, bench, figure, corner):
    """The rows that judge bench.figure at this corner; stretch rows gate nothing and are left out."""
    found = []
    for row in rows:
        if row.get("figure") != f"{bench}.{figure}" or row.get("stretch"):
            continue
        if corner not in row.get("corners", [corner]):
            continue
        if "min" not in row and "max" not in row:
            raise RecordError(f"row {row.get('name')} has neither min nor max")
        if row.get("statistic", "worst") != "worst":
            raise RecordError(f"row {row.get('name')} judges the {row['statistic']} of its samples, not each sample")
        found.append(row)
    return found


# run folders

def read_part(build, part):
    """The nominal run and every sample of one part, keyed by seed (None for the nominal run)."""
    folder = Path(build) / "signoff" / f"mismatch.sim.{part.bench}" / "spec" / part.bench
    if not folder.is_dir():
        raise RecordError(f"no run folder {folder}: run `make mismatch-{part.bench}` first")
    names = {figure.name for figure in part.figures}
    wanted = [None] + list(range(1, part.samples + 1))
    pattern = re.compile(rf"^{re.escape(part.corner)}(?:_sample_(\d+))?$")
    found = {}
    for entry in folder.iterdir():
        match = pattern.match(entry.name)
        if not match:
            raise RecordError(f"{entry}: not a run of {part.bench} at {part.corner}")
        found[int(match.group(1)) if match.group(1) else None] = entry
    extra = sorted(seed for seed in found if seed not in wanted)
    if extra:
        raise RecordError(f"{folder}: samples {extra} beyond the {part.samples} expected")
    samples = {}
    for seed in wanted:
        sample = samples[seed] = Sample(seed)
        log = found[seed] / part.log if seed in found else None
        if log is None or not log.exists():
            sample.reasons.append("no run" if log is None else f"no {part.log}")
            continue
        sample.figures, reasons = read_log(log, names, REASON_LINE)
        sample.reasons = [reason.string.lstrip("# ") for reason in reasons]
    return samples


def part_time(build, bench):
    """CPU seconds, wall seconds, exit status, start and end of one part's signoff sim."""
    folder = Path(build) / "mismatch"
    try:
        cpu, elapsed, ended = read_time(folder / f"time_{bench}")
        status = int((folder / f"status_{bench}").read_text().strip())
    except (OSError, ValueError) as error:
        raise RecordError(f"the time or exit status of `make mismatch-{bench}` cannot be read ({error})") from None
    return {"cpu": cpu, "wall": elapsed, "status": status, "start": ended - elapsed, "end": ended}


# figures

def spread(values):
    """Mean, standard deviation (n - 1), least and largest, each None without two values."""
    if len(values) < 2:
        return None, None, None, None
    return statistics.fmean(values), statistics.stdev(values), min(values), max(values)


def failures(part, samples, rows):
    """(seed, what) for every figure that a run did not give or that misses a binding row."""
    found = []
    for seed, sample in samples.items():
        lacking = [figure.name for figure in part.figures if figure.name not in sample.figures]
        if lacking:
            what = "figure" if len(lacking) == len(part.figures) else ", ".join(lacking)
            found.append((seed, f"gave no {what} ({'; '.join(sample.reasons) or 'nothing printed'})"))
        for figure in part.figures:
            value = sample.figures.get(figure.name)
            if value is None:
                continue
            for row in binding_rows(rows, part.bench, figure.name, part.corner):
                if misses(value, row):
                    found.append((seed, f"{figure.name} = {value:.{figure.digits}f}, outside {row['name']} "
                                        f"({limit_text(row)})"))
    return found


def check_limits(part, rows):
    for figure in part.figures:
        if figure.limited and not binding_rows(rows, part.bench, figure.name, part.corner):
            raise RecordError(f"no row of {LIMITS.name} or its includes judges {part.bench}.{figure.name} at {part.corner}")


def seed_text(seed):
    return "nominal" if seed is None else str(seed)


def part_lines(part, samples, rows, missed):
    count = part.samples
    lines = [f"## {part.title}", ""]
    gave = [seed for seed in range(1, count + 1) if samples[seed].figures]
    lines.append(f"{count} samples, seeds 1 to {count}, at {part.corner}. {len(gave)} of them gave figures. "
                 "The statistics are over the samples that gave each figure, and the nominal run is not among them.")
    figure_rows = []
    for figure in part.figures:
        found = binding_rows(rows, part.bench, figure.name, part.corner)
        grouped = {}
        for row in found:
            grouped.setdefault(limit_text(row), []).append(row["name"])
        limits = "; ".join(f"{text} ({', '.join(names)})" for text, names in grouped.items()) or "none"
        values = [samples[seed].figures[figure.name] for seed in range(1, count + 1) if figure.name in samples[seed].figures]
        nominal = samples[None].figures.get(figure.name)
        unit = f" ({figure.unit})" if figure.unit else ""
        form = f"{{:.{figure.digits}f}}"
        mean, deviation, least, largest = spread(values)
        figure_rows.append([f"{figure.name}{unit}", limits, cell(nominal, form, "none"), str(len(values)), cell(mean, form),
                            cell(deviation, f"{{:.{figure.digits + 1}f}}"), cell(least, form), cell(largest, form)])
    lines += ["", *table(["Figure", "Limit", "Nominal", "Samples", "Mean", "Standard deviation", "Least", "Largest"],
                         figure_rows), ""]
    if missed:
        lines += table(["Seed", "Failure"], ([seed_text(seed), what] for seed, what in missed))
    else:
        lines.append("Every sample and the nominal run gave every figure, and each meets its rows.")
    return lines


def work_tree_state(build, bench):
    """What make saved of the work tree as the part started: the commit and the changed paths."""
    saved = saved_state(Path(build) / "mismatch" / f"state_{bench}")
    if saved is None:
        return f"The work tree's state when the {bench} part started was not saved."
    commit, changed = saved
    if not re.fullmatch(r"[0-9a-f]{7,40}", commit):
        return f"The work tree's state when the {bench} part started could not be read."
    if changed:
        return f"The {bench} part started at commit {commit}, with {', '.join(changed)} changed and not committed."
    return (f"The {bench} part started at commit {commit} with no changes under "
            + ", ".join(f"{folder}/" for folder in CHECKED_PATHS) + ".")


def changed_during(start, end, root=ROOT):
    """Sources of the run that were written while it ran, so that its runs may differ in version."""
    root = Path(root)
    sources = [path for folder in ("circuits", "benches", "oralo") for path in (root / folder).rglob("*")]
    sources += [*(root / "build" / "layout").glob("*_extracted.spice"), *(root / "tools").glob("mismatch*")]
    return sorted(str(path.relative_to(root)) for path in sources
                  if path.is_file() and path.suffix in (".sp", ".spice", ".py", ".toml") and start < path.stat().st_mtime < end)


def write(build, without_model, record=RECORD, limits=LIMITS, root=ROOT):
    rows = load_rows(limits)
    parts = [part for part in PARTS if not (without_model and part.bench == "model")]
    for part in parts:
        check_limits(part, rows)
    read = {part.bench: read_part(build, part) for part in parts}
    times = {part.bench: part_time(build, part.bench) for part in parts}
    missed = {part.bench: failures(part, read[part.bench], rows) for part in parts}

    lines = [
        "# Mismatch samples, written by `tools/record_mismatch.py`",
        "",
        "Each sample simulates ORALO with the kit's mismatch model sections (`mos_*_mismatch`, `res_*_mismatch`, "
        "`cap_*_mismatch`) at one corner, and ngspice draws every device's deviation from the sample's fixed seed "
        "(`.option seed`), so a seed gives the same sample in every run. The nominal run uses the plain corner models. "
        "The pair, bank and varactor are simulated from their extracted netlists (merged extraction) and the other "
        "blocks from their schematics. Each figure is judged against every row of the specification and of the project "
        "that names it at the sample's corner, read from `signoff/oralo.toml` and the limits it includes. Stretch rows "
        "gate nothing and are not applied. A run that gave no figure counts as a failure.",
        "",
        "The start-up testbench runs code 0 alone, from the start of the supply ramp with the tank's thermal noise "
        "injected into both drains, and its start-up time is the time to settle within 2 % of the final amplitude. "
        "Its deck is written by make from the startup bench with the code list cut to code 0. The tank bench solves "
        "both resonances at all 16 codes and three vtune settings, and the model bench estimates phase noise at 1 MHz "
        "and the 1/f^3 corner at code 8, and the model's frequency error over codes 0, 8 and 15.",
        "",
    ]
    for part in PARTS:
        if part in parts:
            lines += part_lines(part, read[part.bench], rows, missed[part.bench])
        else:
            lines += [f"## {part.title}", "",
                      f"Not run. This record was written with `--without-model`, so the {part.samples} samples of the "
                      f"model bench (`{part.command}`) are not in it."]
        lines.append("")

    failed = {bench: sorted({seed_text(seed) for seed, _ in found}, key=lambda text: (text != "nominal", len(text), text))
              for bench, found in missed.items() if found}
    statuses = {bench: time["status"] for bench, time in times.items() if time["status"] != 0}
    lines += ["## Failures", ""]
    if failed:
        lines.append("These runs failed, each listed with its figures under its part above: "
                     + "; ".join(f"{bench}, seeds {', '.join(seeds)}" for bench, seeds in failed.items()) + ".")
    else:
        lines.append("No run missed a row or gave no figure.")
    lines += [f"`signoff sim` of the {bench} part exited with status {status} (its output is in build/mismatch/sim_{bench}.log)."
              for bench, status in statuses.items()]
    lines.append("")

    run_rows = [[part.bench, f"`{part.command}`", stamp(times[part.bench]["end"]), minutes(times[part.bench]["cpu"]),
                 minutes(times[part.bench]["wall"])] for part in parts]
    lines += ["## Run", "", *table(["Part", "Command", "Finished", "CPU-minutes", "Wall minutes"], run_rows)]
    cpu = sum(time["cpu"] for time in times.values())
    spans = sorted((time["start"], time["end"]) for time in times.values())
    side_by_side = max(sum(start <= begin < end for start, end in spans) for begin, _ in spans)
    command = "tools/record_mismatch.py" + " --without-model" * without_model
    states = " ".join(work_tree_state(build, part.bench) for part in parts)
    moved = {part.bench: changed_during(times[part.bench]["start"], times[part.bench]["end"], root) for part in parts}
    lines += [
        "",
        f"Written by `{command}` from the run folders under build/signoff/mismatch.sim.*. Each part is run by its own "
        "make target (`make mismatch-startup`, `make mismatch-tank`, `make mismatch-model`) with one ngspice process "
        "on one thread, and its times include the nominal run. The CPU time is the user and system time of signoff, "
        f"ngspice and the scripts, {minutes(cpu)} CPU-minutes in all"
        + (f", and the parts ran side by side on {COUNTS[side_by_side]} cores." if side_by_side > 1 else ".")
        + f" {states}",
    ]
    for bench, paths in moved.items():
        if paths:
            lines += ["", f"These sources were written while the {bench} part ran, so its runs may not all have "
                          f"simulated the same version: {', '.join(paths)}."]
    Path(record).write_text("\n".join(lines) + "\n")
    return not failed and not statuses and not any(moved.values())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--without-model", action="store_true",
                        help="write the record without the model bench's samples, which then read as not run")
    args = parser.parse_args(argv)
    passed = write(BUILD, args.without_model)
    print(f"wrote {RECORD.relative_to(ROOT)}")
    return 0 if passed else 1


if __name__ == "__main__":
    exit_with(main)
