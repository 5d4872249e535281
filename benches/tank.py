"""Tank bench: both resonances of the loaded tank at every code, from block simulations."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from oralo import netlist, rawfile, tank, waveform  # noqa: E402

DRIVE_HZ = 2.45e9
PERIODS = 12
MEASURED = 4
COMMON_MODE = 0.44
DRAIN_PEAK = 0.35
GATE_PEAK = 0.92
GATE_STEP = 1.15
HEAD_CURRENT = 1.2e-3
VTUNE_CENTRE = 0.6
VTUNE_ENDS = (0.1, 1.0)
TANK_NODES = {"dp", "dn", "gp", "gn"}


def drive_lines(drain_peak, gate_peak):
    return [
        f"vdp dp 0 sin({COMMON_MODE} {drain_peak} {DRIVE_HZ} 0 0 90)",
        f"vdn dn 0 sin({COMMON_MODE} {drain_peak} {DRIVE_HZ} 0 0 270)",
        f"vgp gp 0 sin({COMMON_MODE} {gate_peak} {DRIVE_HZ} 0 0 90)",
        f"vgn gn 0 sin({COMMON_MODE} {gate_peak} {DRIVE_HZ} 0 0 270)",
    ]


def deck(title, body, runs, workdir):
    """Write and run one deck; runs is a list of (alter lines, raw file name)."""
    stop = PERIODS / DRIVE_HZ
    step = 1 / DRIVE_HZ / 200
    lines = [title, f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    lines += body
    lines += [".option method=gear reltol=1e-4", ".control", "set filetype=binary"]
    for alters, raw in runs:
        lines += alters
        lines += [f"tran {step} {stop} 0 {step}",
                  f"write {raw} v(dp) v(dn) v(gp) v(gn) i(vdp) i(vdn) i(vgp) i(vgn)"]
    lines += [".endc", ".end"]
    name = workdir / (title.split()[0] + ".sp")
    name.write_text("\n".join(lines) + "\n")
    log = workdir / (title.split()[0] + ".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(name)], cwd=workdir, stdout=handle,
                                stderr=subprocess.STDOUT, timeout=600)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*error\b", text, re.IGNORECASE | re.MULTILINE):
        raise RuntimeError(f"{name.name} failed, see {log}")
    for _, raw in runs:
        if not (workdir / raw).exists():
            raise RuntimeError(f"{name.name} wrote no {raw}")


def fundamental_charges(path):
    """Differential fundamental voltages (vD, vG) and charges (qD, qG) of one run."""
    vectors = rawfile.read(path)
    time = rawfile.vector(vectors, "time")
    period = 1 / DRIVE_HZ
    edges = np.arange(PERIODS - MEASURED, PERIODS + 1) * period
    if time[-1] < edges[-1] * (1 - 1e-6):
        raise RuntimeError(f"{path}: run ends early")

    def phasor(values):
        return waveform.harmonic(time, values, edges, 1)

    omega = 2 * np.pi * DRIVE_HZ
    volts, charges = [], []
    for plus, minus in (("dp", "dn"), ("gp", "gn")):
        v = phasor(rawfile.vector(vectors, plus) - rawfile.vector(vectors, minus))
        # the source current is positive into its plus node, so the block takes -i
        i = phasor(-(rawfile.vector(vectors, f"i(v{plus})") - rawfile.vector(vectors, f"i(v{minus})")) / 2)
        q = i / (1j * omega)
        volts.append(v)
        charges.append(q)
    # drives are cosines, so the capacitive charge lies in phase with the voltage
    scale = np.exp(-1j * np.angle(volts[0]))
    return np.array([(v * scale).real for v in volts]), np.array([(q * scale).real for q in charges])


def diagonal(path, gate_too=True):
    volts, charges = fundamental_charges(path)
    drain = charges[0] / volts[0]
    gate = charges[1] / volts[1] if gate_too else 0.0
    return np.diag([drain, gate])


def wire_lines():
    """The top level's wire loads on the tank nets, simulated with the loads."""
    top = netlist.Netlist((ROOT / "circuits" / "oralo.sp").read_text())
    body = top.subckts.get("oralo")
    if body is None:
        raise RuntimeError("circuits/oralo.sp has no oralo subckt")
    lines = []
    for line in body["lines"]:
        if line.lower().startswith("x") and "cparasitic" in line.lower():
            name, nodes, _, params = top.instance(line)
            if nodes[0] in TANK_NODES:
                lines.append(f"{name} {nodes[0]} 0 cparasitic c={params['c']}")
    return lines


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])

    pair_body = drive_lines(DRAIN_PEAK, GATE_PEAK) + [
        f"ihead 0 vtop dc {HEAD_CURRENT}", "cvtop vtop 0 1p", "xdut dp dn gp gn vtop 0 oralo_pair"]
    gate_high = f"alter @vgp[sin] = [ {COMMON_MODE} {GATE_PEAK * GATE_STEP} {DRIVE_HZ} 0 0 90 ]"
    gate_low = f"alter @vgn[sin] = [ {COMMON_MODE} {GATE_PEAK * GATE_STEP} {DRIVE_HZ} 0 0 270 ]"
    deck("pair tank loading", pair_body, [([], "pair_a.raw"), ([gate_high, gate_low], "pair_b.raw")], workdir)
    drives, charges = zip(*(fundamental_charges(workdir / raw) for raw in ("pair_a.raw", "pair_b.raw")))
    pair = tank.charge_matrix(np.array(drives).T, np.array(charges).T)

    bank_body = drive_lines(DRAIN_PEAK, GATE_PEAK) + [f"vdd vdd 0 {vdd}"] + [
        f"vc{bit} c{bit} 0 dc 0" for bit in range(4)] + ["xdut dp dn gp gn c0 c1 c2 c3 vdd 0 oralo_bank"]
    bank_runs = []
    for code in range(16):
        alters = [f"alter vc{bit} = {vdd if code >> bit & 1 else 0}" for bit in range(4)]
        bank_runs.append((alters, f"bank_{code}.raw"))
    deck("bank tank loading", bank_body, bank_runs, workdir)
    bank = [diagonal(workdir / f"bank_{code}.raw") for code in range(16)]

    settings = (VTUNE_CENTRE,) + VTUNE_ENDS
    varactor_body = drive_lines(DRAIN_PEAK, GATE_PEAK) + [
        f"vvt vt 0 dc {VTUNE_CENTRE}", "xdut dp dn gp gn vt 0 oralo_varactor"]
    # the kit's varicap well diode (vj 0.1 V) turns NaN above about 50 C, and it
    # sits on vtune, off the tank, so that one junction is held at 27 C
    hold = [f"alter @d.xdut.{group}.dsubw[temp] = 27" for group in ("xvard", "xvarg")]
    varactor_runs = [([f"alter vvt = {v}"], f"varactor_{index}.raw") for index, v in enumerate(settings)]
    varactor_runs[0] = (hold + varactor_runs[0][0], varactor_runs[0][1])
    deck("varactor tank loading", varactor_body, varactor_runs, workdir)
    varactor = [diagonal(workdir / f"varactor_{index}.raw") for index in range(len(settings))]

    load_body = drive_lines(DRAIN_PEAK, GATE_PEAK) + [
        f"vdd vdd 0 {vdd}", "xdut dp dn op on vdd 0 oralo_buffer", "cop op 0 50f", "con on 0 50f"] + wire_lines()
    deck("loads tank loading", load_body, [([], "loads.raw")], workdir)
    loads = diagonal(workdir / "loads.raw")

    inductance = netlist.inductance_matrix(
        netlist.Netlist(Path(os.environ["SIGNOFF_NETLIST"]).read_text()), "oralo_xfmr", [("dp", "dn"), ("gp", "gn")])

    table = {}
    for index, vtune in enumerate(settings):
        for code in range(16):
            total = pair + bank[code] + varactor[index] + loads
            carrier, upper, gain = tank.resonances(inductance, total)
            table[vtune, code] = (carrier, upper / carrier, gain)

    centre = [table[VTUNE_CENTRE, code][1] for code in range(16)]
    ends = [table[v, code][1] for v in VTUNE_ENDS for code in range(16)]
    print(f"pair_cdd_ff = {2 * pair[0, 0] * 1e15:.2f}")
    print(f"pair_cgg_ff = {2 * pair[1, 1] * 1e15:.2f}")
    print(f"pair_cross_ff = {2 * pair[0, 1] * 1e15:.2f}")
    for code in (0, 8, 15):
        carrier, ratio, gain = table[VTUNE_CENTRE, code]
        print(f"tank_f{code}_ghz = {carrier / 1e9:.4f}")
        print(f"tank_gain{code} = {gain:.3f}")
    for code in range(16):
        print(f"aux_ratio_code{code} = {table[VTUNE_CENTRE, code][1]:.4f}")
    print(f"aux_ratio_min = {min(centre):.4f}")
    print(f"aux_ratio_max = {max(centre):.4f}")
    print(f"aux_ratio_tune_min = {min(ends):.4f}")
    print(f"aux_ratio_tune_max = {max(ends):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, KeyError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        print(f"tank bench failed: {error}", file=sys.stderr)
        sys.exit(1)
