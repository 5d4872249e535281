"""Write runs/codestep.md from the figures of the last code-step run."""

import re
import subprocess
import sys
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "signoff" / "codestep.sim.codestep" / "spec" / "codestep" / "tt"
TIMES = ROOT / "build" / "codestep" / "time"
COMMAND = "signoff sim tools/codestep.toml codestep --corner tt"
STEPS = ((7, 8), (8, 7), (0, 15), (15, 0))
LEAST_SHARE = 0.5
LONGEST_SETTLE_NS = 1000.0
FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(-?[0-9.]+(?:e[-+]?\d+)?)\s*$")
REASON_LINE = re.compile(r"^# step (\w+) gave no (amplitude share|settling time): (.*)$")


def read_post(path):
    """Figures and the reasons given for missing ones, from the post output."""
    figures, reasons = {}, {}
    for line in path.read_text(errors="replace").splitlines():
        line = line.strip()
        match = FIGURE_LINE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
            continue
        match = REASON_LINE.match(line)
        if match:
            reasons[match.group(1), match.group(2)] = match.group(3)
    return figures, reasons


def circuit_state():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, check=True,
                                capture_output=True, text=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "circuits", "layout"], cwd=ROOT, check=True,
                                 capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "The state of the work tree could not be read when this record was written."
    if changed:
        return f"When this record was written, the work tree stood at commit {commit} with uncommitted changes under circuits/ or layout/, and those changes were simulated."
    return f"When this record was written, the work tree stood at commit {commit} with no changes under circuits/ or layout/."


def cpu_time(started):
    if not TIMES.exists() or TIMES.stat().st_mtime < started:
        return f"The CPU time of this run was not recorded, because {TIMES.relative_to(ROOT)} is missing or older than the run."
    try:
        user, system, elapsed = (float(word) for word in TIMES.read_text().split()[:3])
    except ValueError:
        return f"The CPU time of this run could not be read from {TIMES.relative_to(ROOT)}."
    return (f"The run took {(user + system) / 60:.1f} CPU-minutes ({user + system:.0f} s of user and system time "
            f"of signoff, ngspice and the script) and {elapsed / 60:.1f} minutes of wall time, in one ngspice process on one thread.")


def main():
    post = RUN / "post.log"
    if not post.exists():
        print(f"no post output at {post.relative_to(ROOT)}: run `{COMMAND}` first", file=sys.stderr)
        return 1
    figures, reasons = read_post(post)
    if not figures:
        print(f"{post.relative_to(ROOT)} holds no figures", file=sys.stderr)
        return 1
    started = (RUN / "run.log.cmd").stat().st_mtime if (RUN / "run.log.cmd").exists() else post.stat().st_mtime
    finished = datetime.fromtimestamp(post.stat().st_mtime, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")

    rows, failures = [], 0
    for first, second in STEPS:
        name = f"{first}to{second}"
        share = figures.get(f"least_share_{name}")
        settle = figures.get(f"settle_{name}_ns")
        if share is None:
            share_text, share_verdict = "not measured", "no"
        else:
            share_text, share_verdict = f"{share:.3f}", "yes" if share >= LEAST_SHARE else "no"
        if settle is None:
            settle_text, settle_verdict = "not measured", "no"
        else:
            settle_text, settle_verdict = f"{settle:.0f}", "yes" if settle <= LONGEST_SETTLE_NS else "no"
        failures += (share_verdict == "no") + (settle_verdict == "no")
        carrier = figures.get(f"f_final_{name}_ghz")
        carrier_text = "" if carrier is None else f"{carrier:.4f}"
        rows.append(f"| {first} to {second} | {share_text} | {share_verdict} | {settle_text} | {settle_verdict} | {carrier_text} |")

    notes = [f"- {name.replace('to', ' to ')} gave no {kind} ({reason})." for (name, kind), reason in sorted(reasons.items())]
    verdict = ("Every step meets both requirements." if failures == 0
               else f"{failures} of the {2 * len(STEPS)} figures miss their requirement or were not measured.")

    lines = [
        "# Code steps in the running oscillator",
        "",
        "A radio's frequency calibration steps the 4-bit bank code while ORALO runs. The code-step testbench starts the "
        "whole oscillator from its powered DC point at the first code, with a small differential kick at 1 ns, and steps "
        "every code bit at 300 ns with a 100 ps edge through the fixture's 1 kΩ. It runs on for 1.2 us after the step. "
        "The least amplitude share is the least half peak-to-peak of the differential drain voltage in any 0.5 ns window "
        "after the step, over its mean in the last 100 ns. The settling time is the time after the step from which the "
        "frequency of every consecutive 5 ns window stays within 1 MHz of the mean frequency over the last 100 ns.",
        "",
        "The figures are from the extracted pair, bank and varactor (merged extraction) with the other blocks as schematics, at tt (1.2 V, 27 C). The share requirement keeps the oscillator running "
        "through every step.",
        "",
        f"| Step | Least amplitude share | At least {LEAST_SHARE} | Settling time (ns) | At most {LONGEST_SETTLE_NS:.0f} ns | Final carrier (GHz) |",
        "|---|---|---|---|---|---|",
        *rows,
        "",
        verdict,
        "",
        "The depth of the dip depends on the phase of the carrier at the instant of the step, and each step is run "
        "at one instant, so a share is one sample of that phase and not the worst case.",
    ]
    if notes:
        lines += ["", "The measurement script printed these reasons for the figures it could not measure:", "", *notes]
    lines += [
        "",
        "## Run",
        "",
        f"Written by `tools/record_codestep.py` from the output of `{COMMAND}` (`make codestep`), which finished at "
        f"{finished}. The run is kept out of CI. {cpu_time(started)} {circuit_state()}",
    ]
    (ROOT / "runs" / "codestep.md").write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
