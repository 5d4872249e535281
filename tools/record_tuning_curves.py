"""Write runs/tuning_curves.md and runs/tuning_curves.csv from the last tuning-curve runs."""

import csv
import re

from records import (CORNERS, ROOT, RUNS, RecordError, cell, exit_with, heading, minutes, read_log, read_times, stamp,
                     table, tree_state, worst)

TIMES = ROOT / "build" / "tuning_curves"
RECORD = ROOT / "runs" / "tuning_curves.md"
TABLE = ROOT / "runs" / "tuning_curves.csv"
CONFIG = "tools/tuning_curves.toml"
BENCH = "tuning_curves"

# the three runs of make tuning-curves: part, corners, codes
PARTS = (
    ("low", ("tt",), tuple(range(0, 8))),
    ("high", ("tt",), tuple(range(8, 16))),
    ("corners", ("ss_cold", "ss_hot", "ff_cold", "ff_hot"), (7, 8)),
)
VTUNE_MV = (100, 325, 550, 650, 775, 1000)
KVCO_MV = (550, 650)
CURVE_HEADINGS = ("Fine range (MHz)", "Kvco at 0.6 V (MHz/V)")

FIGURE_NAME = re.compile(r"^(f_code(\d+)_mv(\d+)_ghz|drift_code(\d+)_mv(\d+)_mhz_per_ns)$")
REASON_LINE = re.compile(r"^# code (\d+) at (\d+) mV gave no frequency: (.*)$")
# overlaps and fine ranges must be positive, so the least of them is the worst
POSITIVE = {"min": 0}


def read_post(path):
    """Frequencies (GHz), drifts (MHz/ns) and reasons for missing frequencies, keyed by (code, mV)."""
    figures, reasons = read_log(path, reason=REASON_LINE, every_line=True)
    frequencies, drifts = {}, {}
    for name, value in figures.items():
        match = FIGURE_NAME.match(name)
        if not match:
            raise RecordError(f"{path}: unexpected figure {name}")
        if match.group(2):
            frequencies[int(match.group(2)), int(match.group(3))] = value
        else:
            drifts[int(match.group(4)), int(match.group(5))] = value
    if not frequencies and not reasons:
        raise RecordError(f"{path}: holds no figures")
    return frequencies, drifts, {(int(code), int(millivolts)): text for code, millivolts, text in
                                 (match.groups() for match in reasons)}


def fine_range(curve):
    """f(vtune = 1.0 V) less f(vtune = 0.1 V) in MHz, or None when either is missing."""
    if curve.get(VTUNE_MV[0]) is None or curve.get(VTUNE_MV[-1]) is None:
        return None
    return (curve[VTUNE_MV[-1]] - curve[VTUNE_MV[0]]) * 1e3


def kvco(curve):
    """Slope in MHz/V between the two points either side of the nominal 0.6 V."""
    low, high = KVCO_MV
    if curve.get(low) is None or curve.get(high) is None:
        return None
    return (curve[high] - curve[low]) * 1e3 / ((high - low) * 1e-3)


def nominal(curve):
    """Frequency in GHz at 0.6 V, halfway between the two points either side."""
    low, high = KVCO_MV
    if curve.get(low) is None or curve.get(high) is None:
        return None
    return 0.5 * (curve[low] + curve[high])


def overlap(first, second):
    """Overlap in MHz of two codes' frequency ranges over vtune, negative for a gap.

    The order of the codes does not matter. A curve with any point missing gives None.
    """
    ranges = []
    for curve in (first, second):
        values = [curve.get(millivolts) for millivolts in VTUNE_MV]
        if any(value is None for value in values):
            return None
        ranges.append((min(values), max(values)))
    (low_a, high_a), (low_b, high_b) = ranges
    return (min(high_a, high_b) - max(low_a, low_b)) * 1e3


def collect():
    """Curves by (corner, code), drifts, failures, and the post logs that were read."""
    curves, drifts, failures, logs = {}, {}, [], []
    for part, corners, codes in PARTS:
        for corner in corners:
            log = RUNS / f"{BENCH}_{part}.sim.{BENCH}" / "spec" / BENCH / corner / "post.log"
            try:
                frequencies, run_drifts, reasons = read_post(log)
            except RecordError as error:
                frequencies, run_drifts, reasons = {}, {}, None
                failures.append(f"codes {codes[0]} to {codes[-1]} at {corner}: no figures ({error})")
            else:
                logs.append(log)
            for code in codes:
                curve = curves.setdefault((corner, code), {})
                for millivolts in VTUNE_MV:
                    curve[millivolts] = frequencies.get((code, millivolts))
                    if (code, millivolts) in run_drifts:
                        drifts[corner, code, millivolts] = run_drifts[code, millivolts]
                    if curve[millivolts] is None and reasons is not None:
                        reason = reasons.get((code, millivolts), "the post script printed no figure")
                        failures.append(f"code {code} at {millivolts / 1000:g} V, {corner}: {reason}")
            extra = sorted({code for code, _ in frequencies} - set(codes))
            if extra:
                failures.append(f"{corner}, run {part}: codes {extra} were not expected from this run")
    return curves, drifts, failures, logs


def number(value, digits):
    return cell(value, f"{{:.{digits}f}}", "failed")


def verdict(margin):
    return "failed" if margin is None else "yes" if margin > 0 else "no"


def main():
    curves, drifts, failures, logs = collect()
    if not logs:
        raise RecordError(f"no tuning-curve post output under {RUNS.relative_to(ROOT)}: run `make tuning-curves` first")
    finished = stamp(max(log.stat().st_mtime for log in logs))
    points = [f"{millivolts / 1000:g} V" for millivolts in VTUNE_MV]

    with open(TABLE, "w", newline="") as stream:
        stream.write(f"# written by tools/record_tuning_curves.py from `make tuning-curves` ({finished}); "
                     "an empty f_ghz is a failed point, listed in runs/tuning_curves.md\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(["code", "vtune", "corner", "f_ghz"])
        for corner, code in sorted(curves, key=lambda key: (CORNERS.index(key[0]), key[1])):
            writer.writerows([code, f"{millivolts / 1000:g}", corner, cell(curves[corner, code][millivolts], "{:.6f}")]
                             for millivolts in VTUNE_MV)

    def curve_cells(curve):
        return [*(number(curve[mv], 4) for mv in VTUNE_MV), number(fine_range(curve), 1), number(kvco(curve), 1)]

    tt_rows = [[code, *curve_cells(curves["tt", code])] for code in range(16)]

    pair_rows, margins, steps = [], {}, []
    for code in range(15):
        lower, upper = curves["tt", code], curves["tt", code + 1]
        margin = margins[code] = overlap(lower, upper)
        step = None if nominal(lower) is None or nominal(upper) is None else (nominal(upper) - nominal(lower)) * 1e3
        if margin is None:
            failures.append(f"overlap of codes {code} and {code + 1} at tt: a point is missing")
        if step is not None:
            steps.append((abs(step), step, code))
        pair_rows.append([f"{code} to {code + 1}", number(step, 1), verdict(margin), number(margin, 1)])

    corner_rows, corner_pairs, corner_summary = [], [], []
    for code in (7, 8):
        ranges = {corner: fine_range(curves[corner, code]) for corner in CORNERS}
        failures += [f"fine range of code {code} at {corner}: a point is missing"
                     for corner, value in ranges.items() if value is None and corner != "tt"]
        if smallest := worst(ranges, POSITIVE):
            corner_summary.append(f"Code {code} has its smallest fine range, {smallest[1]:.1f} MHz, at {smallest[0]}.")
    corner_margins = {}
    for corner in CORNERS:
        corner_rows += [[corner, code, *curve_cells(curves[corner, code])] for code in (7, 8)]
        margin = corner_margins[corner] = overlap(curves[corner, 7], curves[corner, 8])
        corner_pairs.append([corner, verdict(margin), number(margin, 1)])
        if margin is not None and margin <= 0:
            failures.append(f"codes 7 and 8 leave a gap of {-margin:.1f} MHz at {corner}")
    if least := worst(corner_margins, POSITIVE):
        corner_summary.append(f"The smallest overlap of codes 7 and 8 is {least[1]:.1f} MHz, at {least[0]}.")

    gaps = [(margin, code) for code, margin in margins.items() if margin is not None and margin <= 0]
    summary = []
    if least := worst(margins, POSITIVE):
        where, margin = least
        summary.append(f"The smallest overlap at tt is {margin:.1f} MHz, between codes {where} and {where + 1}.")
    if gaps:
        summary.append("Codes " + ", ".join(f"{code} and {code + 1} ({-margin:.1f} MHz)" for margin, code in gaps)
                       + " leave a gap in frequency at tt, which a PLL cannot lock across.")
    elif None not in margins.values():
        summary.append("Every pair of adjacent codes overlaps at tt, so the band has no gap.")
    if steps:
        _, step, where = max(steps)
        ranges = [fine_range(curves["tt", code]) for code in (where, where + 1)]
        against = f", against fine ranges of {ranges[0]:.1f} and {ranges[1]:.1f} MHz" if None not in ranges else ""
        summary.append(f"The largest step at 0.6 V is {step:.1f} MHz, from code {where} to {where + 1}{against}.")
        falling = [code for _, value, code in steps if value <= 0]
        if falling:
            summary.append("The frequency falls from code " + ", ".join(f"{code} to {code + 1}" for code in falling) + ".")
    if drifts:
        (corner, code, millivolts), drift = max(drifts.items(), key=lambda item: abs(item[1]))
        summary.append(f"The largest drift in a window is {drift:.4f} MHz/ns (code {code} at {millivolts / 1000:g} V, {corner}).")

    started = min((log.parent / "run.log.cmd").stat().st_mtime for log in logs)
    spent, longest, missing = read_times({part: TIMES / f"time_{part}" for part, _, _ in PARTS}, started)
    count = sum(len(corners) * len(codes) * len(VTUNE_MV) for _, corners, codes in PARTS)
    if missing:
        time_text = (f"The CPU time was not recorded for the runs {', '.join(missing)}, because their files under "
                     f"{TIMES.relative_to(ROOT)} are missing, unreadable or older than the run.")
    else:
        time_text = (f"The {count} points took {minutes(spent)} CPU-minutes ({spent:.0f} s of user and system time of signoff, "
                     f"ngspice and the post script, {spent / count:.1f} s a point) and {minutes(longest)} minutes of wall time, "
                     f"in {len(PARTS)} parallel runs of one ngspice process on one thread each.")

    lines = [
        "# Tuning curves, written by `tools/record_tuning_curves.py`",
        "",
        "The PLL holds vtune within 0.1 V to 1.0 V and the calibration picks the bank code, so adjacent codes must "
        "overlap in frequency over that range. The tuning-curve testbench runs the whole oscillator at every code and "
        f"at vtune {', '.join(points)}. Each point starts from the powered DC point at its own vtune, set on the "
        "fixture's vtune source, so the loop filter (10 kΩ into 20 pF) begins settled, and a 50 uA, 200 ps "
        "differential kick at 1 ns starts the oscillation. The frequency is the mean over whole periods of the drains' "
        "differential voltage from 60 ns to 80 ns.",
        "",
        "The fine range of a code is f(1.0 V) less f(0.1 V). Kvco is the slope between 0.55 V and 0.65 V, taken as the "
        "slope at the nominal 0.6 V, and the step between two codes is the change of frequency at 0.6 V, taken as the "
        "mean of those two points. The overlap of two codes is the lower of their highest frequencies less the higher "
        "of their lowest, so a negative figure is a gap. The figures are from the extracted pair, bank and varactor "
        "(merged extraction) with the other blocks as schematics.",
        *heading("Every code at tt"),
        "At tt (1.2 V, 27 C), frequencies in GHz.",
        "",
        *table(["Code", *points, *CURVE_HEADINGS], tt_rows),
        "",
        *table(["Codes", "Step at 0.6 V (MHz)", "Overlap", "Overlap margin (MHz)"], pair_rows),
        "",
        " ".join(summary),
        *heading("Codes 7 and 8 at every corner"),
        "Codes 7 and 8 straddle the centre of the band and the largest bit's step, so they were run at every corner of "
        "the specification, and the corners with the smallest fine range were read from these runs.",
        "",
        *table(["Corner", "Code", *points, *CURVE_HEADINGS], corner_rows),
        "",
        *table(["Corner", "Codes 7 and 8 overlap", "Overlap margin (MHz)"], corner_pairs),
        "",
        " ".join(corner_summary),
        *heading("Failures"),
        *([f"- {failure}" for failure in failures] or ["Every point gave a frequency, and every figure was computed."]),
        *heading("Run"),
        f"Written by `tools/record_tuning_curves.py` from the output of `make tuning-curves`, which runs "
        f"`signoff sim {CONFIG} {BENCH} -j 1` three times in parallel: with `-D part=low` on codes 0 to 7 and "
        f"`-D part=high` on codes 8 to 15 at tt, and with `-D part=corners` on codes 7 and 8 at "
        "ss_cold, ss_hot, ff_cold and ff_hot. The last post script finished at "
        f"{finished}. The run is kept out of CI. {time_text} {tree_state()}",
    ]
    RECORD.write_text("\n".join(lines) + "\n")
    print("\n".join(failures) or "every point gave a frequency")
    return 1 if failures else 0


if __name__ == "__main__":
    exit_with(main)
