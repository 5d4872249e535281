"""Write runs/codestep.md from the figures of the last code-step runs, one step and phase a run."""

import re

from records import (ROOT, RUNS, RecordError, cell, exit_with, heading, limit_text, minutes, misses, read_log, read_times,
                     stamp, table, tree_state)

TIMES = ROOT / "build" / "codestep"
RECORD = ROOT / "runs" / "codestep.md"
COMMAND = "make codestep"
STEPS = ((7, 8), (8, 7), (0, 15), (15, 0))
PHASES = (0, 1, 2, 3)
# the figure each run prints, its heading and format, and its limit (a limited figure gets a verdict column)
COLUMNS = (
    ("least_share", "Least amplitude share", "{:.3f}", {"min": 0.5}),
    ("head_error_abs_pct", "Head current error from its Vsg 1 us after the step (%)", "{:.3f}",
     {"max": 0.2, "unit": "%"}),
    ("settle_ns", "Settling time (ns)", "{:.0f}", {"max": 1000, "unit": "ns"}),
    ("f_final_ghz", "Final carrier (GHz)", "{:.4f}", None),
)
REASON_LINE = re.compile(r"^# no ([^:]+): (.*)$")


def part(first, second, phase):
    return f"{first}to{second}_p{phase}"


def post_log(first, second, phase):
    return RUNS / f"codestep_{part(first, second, phase)}.sim.codestep" / "spec" / "codestep" / "tt" / "post.log"


def cpu_time():
    names = [part(first, second, phase) for first, second in STEPS for phase in PHASES]
    spent, elapsed, missing = read_times({name: TIMES / f"time_{name}" for name in names})
    if missing:
        return f"The CPU time of runs {', '.join(missing)} was not recorded."
    return (f"The sixteen runs took {minutes(spent)} CPU-minutes in all ({spent:.0f} s of user and system time of "
            f"signoff, ngspice and the script), each in one ngspice process on one thread, several side by side; "
            f"the longest run took {minutes(elapsed)} minutes of wall time.")


def main():
    rows, notes, failures, finished = [], [], 0, 0.0
    for first, second in STEPS:
        for phase in PHASES:
            path = post_log(first, second, phase)
            cells = [f"{first} to {second}", f"{100 * phase} ps"]
            figures, reasons = {}, []
            if path.exists():
                figures, reasons = read_log(path, reason=REASON_LINE)
                finished = max(finished, path.stat().st_mtime)
            else:
                notes.append(f"- {first} to {second} at {100 * phase} ps has no post output at "
                             f"{path.relative_to(ROOT)}.")
            notes += [f"- {first} to {second} at {100 * phase} ps gave no {kind} ({reason})."
                      for kind, reason in (match.groups() for match in reasons)]
            for name, _, form, limit in COLUMNS:
                value = figures.get(name)
                if limit is None:
                    cells.append(cell(value, form))
                    continue
                failed = value is None or misses(value, limit)
                failures += failed
                cells += [cell(value, form, "not measured"), "no" if failed else "yes"]
            rows.append(cells)
    if not finished:
        raise RecordError(f"no code-step output under {RUNS.relative_to(ROOT)}: run `{COMMAND}` first")

    header = ["Step", "Step time after 300 ns"]
    for _, title, _, limit in COLUMNS:
        header.append(title)
        if limit is not None:
            text = limit_text(limit)
            header.append(text[0].upper() + text[1:])
    total = sum(limit is not None for *_, limit in COLUMNS) * len(STEPS) * len(PHASES)
    verdict = ("Every step meets every requirement at every phase." if failures == 0
               else f"{failures} of the {total} limited figures miss their requirement or were not measured.")

    lines = [
        "# Code steps in the running oscillator",
        "",
        "A radio's frequency calibration steps the 4-bit bank code while ORALO runs. The code-step testbench starts the "
        "whole oscillator from its powered DC point at the first code, with a small differential kick at 1 ns, and steps "
        "every code bit with a 100 ps edge through the fixture's 1 kΩ at 300 ns plus 0, 100, 200 or 300 ps, four "
        "phases of the carrier. It runs on for 1.05 us after the step. Each code edge closes the bypass of the head's "
        "line filter for about 450 ns. The least amplitude share is the least half peak-to-peak of the differential "
        "drain voltage in any 0.5 ns window after the step, over its mean in the last 100 ns. The head current's error is "
        "the head's gate-source voltage (the supply less the head's gate line), averaged over 10 ns centred 1 us after "
        "the step, against its value at the DC point of the second code, times the head's gm/I there. The head current "
        "itself is not compared with the DC point, because the running oscillator holds vtop lower than the DC point "
        "does, which moves the head current by about 0.7 % through its output resistance however well the bias has "
        "settled, and the supply at the block sits lower by the running current times the fixture's 2 Ω. The settling time is the time after the step from which "
        "the frequency of every consecutive 5 ns window stays within 1 MHz of the mean frequency over the last 100 ns.",
        "",
        "The figures are from the extracted pair, bank and varactor (merged extraction) with the other blocks as "
        "schematics, at tt (1.2 V, 27 C).",
        "",
        *table(header, rows),
        "",
        verdict,
    ]
    if notes:
        lines += ["", "The measurement script printed these reasons for the figures it could not measure:", "", *notes]
    lines += [
        *heading("Run"),
        f"Written by `tools/record_codestep.py` from the output of `{COMMAND}` (sixteen runs of "
        f"`signoff sim tools/codestep.toml codestep --corner tt`, one step and phase each), whose last run finished at "
        f"{stamp(finished)}. The runs are kept out of CI. {cpu_time()} "
        f"{tree_state()}",
    ]
    RECORD.write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    exit_with(main)
