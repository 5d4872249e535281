"""Write runs/noise_sources.md from the last runs of the noise_sources and noise_devices benches."""

import math
import re

from records import NUMBER, ROOT, RUNS, RecordError, exit_with, heading, need, read_log, stamp, table, tree_state

CONFIG = "tools/noise_sources.toml"
CIRCUIT_BENCH = "noise_sources"
DEVICE_BENCH = "noise_devices"
CORNERS = ("tt", "tt_hot", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
CODES = (0, 15)
RESISTORS = ("rhigh", "rppd")
GATE_SHARES = (0, 25, 50, 75, 100)
TOP_COUNT = 3
RECORD = ROOT / "runs" / "noise_sources.md"
COMMANDS = [f"signoff sim {CONFIG} {CIRCUIT_BENCH}", f"signoff sim {CONFIG} {DEVICE_BENCH}"]

PRINT_LINE = re.compile(rf"^(.+?) = ({NUMBER.pattern})$")


def run_folder(bench, corner):
    return RUNS / f"noise_sources.sim.{bench}" / "spec" / bench / corner


def read_noise_print(path):
    """A one-point noise plot written by `print all`, as vector name to value."""
    values = read_log(path, every_line=True, form=PRINT_LINE)[0]
    for name in ("onoise_spectrum", "inoise_spectrum"):
        need(values, name, path.name, positive=True)
    return values


def device_shares(values):
    """Each instance's share of the output noise, largest first.

    An instance's own vector is onoise_<instance>; its parts carry a further suffix
    (onoise_<instance>_rac), so a name that extends another one is a part.
    """
    names = [name[len("onoise_"):] for name in values
             if name.startswith("onoise_") and name != "onoise_spectrum"]
    if not names:
        raise RecordError("the noise plot holds no device contributions")
    known = set(names)
    instances = []
    for name in names:
        parts = name.split("_")
        if not any("_".join(parts[:cut]) in known for cut in range(1, len(parts))):
            instances.append(name)
    total = values["onoise_spectrum"]
    shares = [(name, values["onoise_" + name] / total) for name in instances]
    summed = sum(share for _, share in shares)
    if abs(summed - 1) > 0.01:
        raise RecordError(f"device contributions add up to {summed:.3f} of the total, not 1")
    return sorted(shares, key=lambda item: -item[1])


def instance_label(name):
    """n.xdut.xvaractor.xvarg.nmvcap2 reads xvaractor.xvarg.nmvcap2."""
    label = name.split(".", 1)[1] if re.match(r"^[a-z]\.", name) else name
    return label.removeprefix("xdut.")


def circuit_rows():
    rows = []
    for corner in CORNERS:
        folder = run_folder(CIRCUIT_BENCH, corner)
        where = f"{CIRCUIT_BENCH} at {corner}"
        figures = read_log(folder / "run.log")[0]
        temperature = need(figures, "temperature_c", where)
        for code in CODES:
            density = need(figures, f"noise_density_code{code}_pa", where, positive=True)
            fixed = need(figures, f"noise_racnoise2_code{code}_pa", where, positive=True)
            nyquist = need(figures, f"nyquist_code{code}_pa", where, positive=True)
            shares = device_shares(read_noise_print(folder / f"noise_code{code}.txt"))
            fixed_shares = device_shares(read_noise_print(folder / f"noise_racnoise2_code{code}.txt"))
            rows.append({"corner": corner, "temperature": temperature, "code": code, "density": density,
                         "fixed": fixed, "nyquist": nyquist, "top": shares[:TOP_COUNT],
                         "fixed_top": fixed_shares[:TOP_COUNT]})
    return rows


def flicker_corner(ratio_low, ratio_high, f_low=1e3, f_high=1e6):
    """Frequency where the excess over thermal noise equals it, from two density ratios."""
    excess_low, excess_high = ratio_low ** 2 - 1, ratio_high ** 2 - 1
    if excess_low <= 0 or excess_high <= 0 or excess_high >= excess_low:
        return None
    slope = math.log(excess_low / excess_high) / math.log(f_high / f_low)
    return f_low * excess_low ** (1 / slope), slope


def device_rows():
    resistors, varicaps = [], []
    for corner in CORNERS:
        where = f"{DEVICE_BENCH} at {corner}"
        figures = read_log(run_folder(DEVICE_BENCH, corner) / "run.log")[0]
        temperature = need(figures, "temperature_c", where)
        for kind in RESISTORS:
            row = {"corner": corner, "temperature": temperature, "kind": kind,
                   "kohm": need(figures, f"r_{kind}_kohm", where),
                   "thermal": need(figures, f"thermal_{kind}_pa", where)}
            for frequency in ("1k", "1meg", "1g"):
                row[frequency] = need(figures, f"ratio_{kind}_{frequency}", where, positive=True)
            row["corner_frequency"] = flicker_corner(row["1k"], row["1meg"])
            resistors.append(row)
        for share in GATE_SHARES:
            row = {"corner": corner, "temperature": temperature, "share": share,
                   "nyquist": need(figures, f"nyquist_gate{share}_fa", where, positive=True),
                   "density": need(figures, f"noise_gate{share}_fa", where, positive=True),
                   "fixed": need(figures, f"noise_racnoise2_gate{share}_fa", where, positive=True)}
            varicaps.append(row)
    return resistors, varicaps


def flicker_text(found):
    return "none found" if found is None else f"{found[0] / 1e3:.1f} kHz (slope {found[1]:.2f})"


def shares_text(shares):
    return ", ".join(f"{instance_label(name)} {100 * share:.0f} %" for name, share in shares)


def render(circuit, resistors, varicaps, finished):
    state = tree_state(["circuits", "layout", "benches/noise_sources.sp", "benches/noise_devices.sp", CONFIG],
                       "to the circuits, layouts or these decks")
    lines = [
        "# Noise sources of the unpowered circuit and of the kit's resistors and varicap",
        "",
        "Written by `tools/record_noise_sources.py` (`make noise-sources`) from the runs of "
        + " and ".join(f"`{command}`" for command in COMMANDS)
        + f", which finished at {finished}. {state} The pair, bank and varactor are simulated from their extracted netlists.",
        *heading("Unpowered circuit at one drain"),
        "The circuit stands at the start-up bench's operating point at t = 0, with the supply off, and a current "
        "source at dp is the noise input. Densities are in pA/√Hz at the code's carrier (2.20 GHz at code 0, "
        "2.75 GHz at code 15). The .noise column is what the start-up bench sizes its seed from, the racnoise 2 "
        "column is the same run with both varicap groups' accumulation-layer noise taken from their bias-dependent "
        "conductance, and 4kT Re(Y) is the thermal density that the passive circuit's own admittance at dp gives. "
        "tt_hot is the typical process at 85 C.",
        "",
        *table(["Corner", "Temperature", "Code", ".noise", "racnoise 2", "4kT Re(Y)", "Largest shares of the noise power",
                "Same, with racnoise 2"],
               ([row["corner"], f"{row['temperature']:.0f} C", row["code"], f"{row['density']:.1f}", f"{row['fixed']:.1f}",
                 f"{row['nyquist']:.1f}", shares_text(row["top"]), shares_text(row["fixed_top"])] for row in circuit)),
        *heading("Resistors alone"),
        "One rhigh of the bank's plate feeds (w 0.5 um, l 92 um) carries 4 uA and one rppd of the pair's divider "
        "(w 0.5 um, l 38.4 um) carries 32 uA, each fed from an ideal current source. The ratios are the .noise "
        "current density over the thermal density 4kT/R at the resistor's DC resistance. The flicker corner is "
        "where the excess over 4kT/R, extrapolated from 1 kHz and 1 MHz, equals 4kT/R, at that current.",
        "",
        *table(["Corner", "Temperature", "Resistor", "R", "4kT/R", "Ratio at 1 kHz", "Ratio at 1 MHz", "Ratio at 1 GHz",
                "Flicker corner"],
               ([row["corner"], f"{row['temperature']:.0f} C", row["kind"], f"{row['kohm']:.1f} kΩ",
                 f"{row['thermal']:.3f} pA/√Hz", f"{row['1k']:.3f}", f"{row['1meg']:.4f}", f"{row['1g']:.4f}",
                 flicker_text(row["corner_frequency"])] for row in resistors)),
        *heading("Varicap gate group alone"),
        "One sg13_hv_svaricap of the gate group (w 9.74 um, l 0.72 um, Nx 3) has its well at 0.6 V and both gates "
        "at the stated share of vdd, and one gate is the noise input at 2.2 GHz. Densities are in fA/√Hz.",
        "",
        *table(["Corner", "Temperature", "Gates, share of vdd", ".noise", "racnoise 2", "4kT Re(Y)", ".noise over 4kT Re(Y)"],
               ([row["corner"], f"{row['temperature']:.0f} C", f"{row['share']} %", f"{row['density']:.0f}",
                 f"{row['fixed']:.0f}", f"{row['nyquist']:.0f}", f"{row['density'] / row['nyquist']:.2f}"] for row in varicaps)),
        "",
    ]
    return "\n".join(lines)


def main():
    circuit = circuit_rows()
    resistors, varicaps = device_rows()
    logs = [run_folder(bench, corner) / "run.log" for bench in (CIRCUIT_BENCH, DEVICE_BENCH) for corner in CORNERS]
    finished = stamp(max(log.stat().st_mtime for log in logs))
    RECORD.write_text(render(circuit, resistors, varicaps, finished))
    print(f"wrote {RECORD.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    exit_with(main)
