import argparse
import csv
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from records import CORNERS, ROOT, RecordError, load_rows

CORNER_CODES = [7, 8]
MODEL_CODE = 8
ISF_NODES = ["dp", "gp", "pgp"]
SIZE = (6.4, 4.0)
DPI = 100


def read_csv(path, columns):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: the record is missing")
    lines = [(index, line) for index, line in enumerate(path.read_text().splitlines(), start=1)
             if line.strip() and not line.startswith("#")]
    if len(lines) < 2:
        raise RecordError(f"{path}: the record holds no rows")
    header = [name.strip() for name in next(csv.reader([lines[0][1]]))]
    if header != list(columns):
        raise RecordError(f"{path}: header {','.join(header)} is not {','.join(columns)}")
    rows = []
    for index, line in lines[1:]:
        fields = next(csv.reader([line]))
        if len(fields) != len(columns):
            raise RecordError(f"{path}: line {index} has {len(fields)} fields, not {len(columns)}: {line}")
        rows.append((index, [field.strip() for field in fields]))
    return rows


def number(path, row, text, kind=float, blank=False):
    if blank and text == "":
        return math.nan
    try:
        value = kind(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise RecordError(f"{path}: line {row} has an unreadable figure {text!r}")
    return value


def spec_limit(limits, name, bound):
    for row in load_rows(limits):
        if row.get("name") == name and bound in row:
            return float(row[bound])
    raise RecordError(f"{limits}: no {bound} for row {name}")


def save(figure, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    return path


# tuning curves

def read_tuning(path, keys):
    """The curves by (code, corner), which must hold every one of keys, and a note on the failed points."""
    curves, failed = {}, []
    for row, (code, vtune, corner, f_ghz) in read_csv(path, ["code", "vtune", "corner", "f_ghz"]):
        key = (number(path, row, code, int), corner)
        volts = number(path, row, vtune)
        frequency = number(path, row, f_ghz, blank=True)
        if math.isnan(frequency):
            failed.append(f"code {key[0]} at {volts:g} V, {corner}")
        curves.setdefault(key, []).append((volts, frequency))
    missing = [f"code {code} at {corner}" for code, corner in keys if (code, corner) not in curves]
    if missing:
        raise RecordError(f"{path}: no points for {', '.join(missing)}")
    notes = [f"failed points left as gaps: {'; '.join(failed)}"] if failed else []
    return {key: sorted(points) for key, points in curves.items()}, notes


def plot_tuning_tt(path, out):
    curves, notes = read_tuning(path, [(code, "tt") for code in range(16)])
    codes = sorted(code for code, corner in curves if corner == "tt")
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    colours = plt.get_cmap("viridis")
    for code in codes:
        volts, frequency = zip(*curves[code, "tt"])
        axes.plot(volts, frequency, marker=".", color=colours(code / 15), linewidth=1)
        axes.annotate(str(code), (volts[-1], frequency[-1]), xytext=(4, 0), textcoords="offset points",
                      va="center", fontsize=7)
    axes.axvline(0.6, color="grey", linestyle=":", linewidth=1)
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_xlim(right=1.08)
    axes.grid(alpha=0.3)
    return save(figure, out), notes


def plot_tuning_corners(path, out):
    curves, notes = read_tuning(path, [(code, corner) for code in CORNER_CODES for corner in CORNERS])
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    colours = dict(zip(CORNERS, plt.get_cmap("tab10").colors))
    styles = dict(zip(CORNER_CODES, ["-", "--"]))
    for corner in CORNERS:
        for code in CORNER_CODES:
            volts, frequency = zip(*curves[code, corner])
            axes.plot(volts, frequency, marker=".", linewidth=1, color=colours[corner], linestyle=styles[code],
                      label=f"code {code}, {corner}")
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.legend(fontsize=7, ncol=2)
    axes.grid(alpha=0.3)
    return save(figure, out), notes


# phase noise from the model

def read_spectrum(path):
    spectra = {}
    for row, (corner, code, offset, level) in read_csv(path, ["corner", "code", "offset_hz", "l_dbc"]):
        offset_hz = number(path, row, offset)
        if offset_hz <= 0:
            raise RecordError(f"{path}: line {row} has an offset of {offset_hz:g} Hz")
        spectra.setdefault((corner, number(path, row, code, int)), []).append((offset_hz, number(path, row, level)))
    return {key: sorted(points) for key, points in spectra.items()}


def level_at(points, offset, path, key):
    offsets, levels = zip(*points)
    if not offsets[0] <= offset <= offsets[-1]:
        raise RecordError(f"{path}: {key[0]}, code {key[1]} does not span {offset:g} Hz")
    return float(np.interp(np.log10(offset), np.log10(offsets), levels))


def worst_spectrum(spectra, path, offset=1e6):
    if not any(corner != "tt" for corner, _ in spectra):
        raise RecordError(f"{path}: no corner other than tt")
    return max(spectra, key=lambda key: level_at(spectra[key], offset, path, key))


def plot_phase_noise(path, out, limits):
    spectra = read_spectrum(path)
    typical = ("tt", MODEL_CODE)
    if typical not in spectra:
        raise RecordError(f"{path}: no spectrum for code {MODEL_CODE} at tt")
    worst = worst_spectrum(spectra, path)
    limit = spec_limit(limits, "pn_1mhz", "max")
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    curves = [(typical, "-", f"tt, code {MODEL_CODE}")]
    if worst == typical:
        curves = [(typical, "-", f"tt, code {MODEL_CODE}, worst")]
    else:
        curves.append((worst, "--", f"worst: {worst[0]}, code {worst[1]}"))
    for key, style, label in curves:
        offsets, levels = zip(*spectra[key])
        axes.semilogx(offsets, levels, linestyle=style, label=label)
    axes.plot([1e6], [limit], marker="v", color="black", linestyle="none", label=f"limit at 1 MHz ({limit:g} dBc/Hz)")
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3, which="both")
    level = level_at(spectra[worst], 1e6, path, worst)
    return save(figure, out), [f"worst at 1 MHz: {worst[0]}, code {worst[1]}, {level:.2f} dBc/Hz"]


# impulse sensitivity from the model

def read_isf(path):
    samples = {}
    for row, (corner, code, node, phase, gamma) in read_csv(path, ["corner", "code", "node", "phase_rad", "gamma"]):
        if node not in ISF_NODES:
            raise RecordError(f"{path}: line {row} names node {node!r}, not one of {', '.join(ISF_NODES)}")
        key = (corner, number(path, row, code, int), node)
        samples.setdefault(key, []).append((number(path, row, phase), number(path, row, gamma)))
    return {key: sorted(points) for key, points in samples.items()}


def plot_isf(path, out):
    samples = read_isf(path)
    missing = [node for node in ISF_NODES if ("tt", MODEL_CODE, node) not in samples]
    if missing:
        raise RecordError(f"{path}: no samples at tt, code {MODEL_CODE} for node {', '.join(missing)}")
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for node in ISF_NODES:
        phases, gammas = zip(*samples["tt", MODEL_CODE, node])
        axes.plot(phases, gammas, marker=".", linewidth=1, label=node)
    axes.axhline(0, color="grey", linewidth=0.8)
    axes.set_xlim(0, 2 * np.pi)
    axes.set_xticks(np.arange(5) * np.pi / 2, ["0", "π/2", "π", "3π/2", "2π"])
    axes.set_xlabel("carrier phase at the kick (rad)")
    axes.set_ylabel("ISF Γ (normalized to q_max)")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    return save(figure, out), []


# code steps

def split(line):
    return [cell.strip() for cell in line.strip().strip("|").split("|")]


def markdown_table(path, first_column):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: the record is missing")
    lines = path.read_text().splitlines()
    for index, line in enumerate(lines):
        if line.startswith("|") and split(line)[0] == first_column:
            rows = []
            for offset, body in enumerate(lines[index + 2:], start=index + 3):
                if not body.startswith("|"):
                    break
                rows.append((offset, split(body)))
            return split(line), rows
    raise RecordError(f"{path}: no table starting with a {first_column!r} column")


def bound(path, header, pattern):
    for cell in header:
        match = re.fullmatch(pattern, cell)
        if match:
            return float(match.group(1))
    raise RecordError(f"{path}: no column matching {pattern!r}")


def read_codestep(path):
    header, rows = markdown_table(path, "Step")
    columns = {name: header.index(name) if name in header else None
               for name in ("Least amplitude share", "Settling time (ns)")}
    if None in columns.values():
        raise RecordError(f"{path}: the step table lacks {', '.join(k for k, v in columns.items() if v is None)}")
    least_share = bound(path, header, r"At least ([0-9.]+)")
    most_settling = bound(path, header, r"At most ([0-9.]+) ns")
    if not rows:
        raise RecordError(f"{path}: the step table holds no rows")
    # a step run at several phases keeps its least share and its longest settling
    steps = {}
    for line, row in rows:
        if len(row) != len(header):
            raise RecordError(f"{path}: line {line} has {len(row)} cells, not {len(header)}")
        share = number(path, line, row[columns["Least amplitude share"]])
        settling = number(path, line, row[columns["Settling time (ns)"]])
        known = steps.get(row[0], (share, settling))
        steps[row[0]] = (min(known[0], share), max(known[1], settling))
    return [(name, share, settling) for name, (share, settling) in steps.items()], least_share, most_settling


def plot_codestep(path, out):
    steps, least_share, most_settling = read_codestep(path)
    names = [name for name, _, _ in steps]
    positions = np.arange(len(steps))
    figure, (share_axes, time_axes) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)
    share_axes.bar(positions, [share for _, share, _ in steps], color="tab:blue", width=0.6)
    share_axes.axhline(least_share, color="black", linestyle="--", linewidth=1)
    share_axes.set_ylim(0, 1)
    share_axes.set_ylabel("least amplitude share")
    time_axes.bar(positions, [settling for _, _, settling in steps], color="tab:orange", width=0.6)
    time_axes.axhline(most_settling, color="black", linestyle="--", linewidth=1)
    time_axes.set_ylim(0, 1.1 * most_settling)
    time_axes.set_ylabel("settling time (ns)")
    for axes in (share_axes, time_axes):
        axes.set_xticks(positions, names, fontsize=8)
        axes.set_xlabel("code step")
        axes.grid(alpha=0.3, axis="y")
    return save(figure, out), []


def main():
    parser = argparse.ArgumentParser(description="draw the datasheet's plots from the run records")
    parser.add_argument("--runs", type=Path, default=ROOT / "runs")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "datasheet")
    parser.add_argument("--limits", type=Path, default=ROOT / "signoff" / "oralo.limits.toml")
    args = parser.parse_args()

    runs, out = args.runs, args.out
    jobs = [
        ("tuning_tt.png", lambda: plot_tuning_tt(runs / "tuning_curves.csv", out / "tuning_tt.png")),
        ("tuning_corners.png", lambda: plot_tuning_corners(runs / "tuning_curves.csv", out / "tuning_corners.png")),
        ("phase_noise.png", lambda: plot_phase_noise(runs / "model_spectrum.csv", out / "phase_noise.png", args.limits)),
        ("isf.png", lambda: plot_isf(runs / "model_isf.csv", out / "isf.png")),
        ("codestep.png", lambda: plot_codestep(runs / "codestep.md", out / "codestep.png")),
    ]

    # every plot is tried, so one missing record does not hide another
    errors = []
    for name, job in jobs:
        try:
            written, notes = job()
        except RecordError as error:
            errors.append(f"{name} not drawn: {error}")
            continue
        print(f"wrote {written}")
        for note in notes:
            print(f"  {note}")
    for error in errors:
        print(error, file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
