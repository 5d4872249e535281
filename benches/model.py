"""Model bench: phase noise, 1/f^3 corner and the tank's own frequency, estimated from the extracted core."""

import argparse
import importlib.util
import multiprocessing
import os
import re
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from oralo import isf, netlist, noise, phase_noise, rawfile, spice, tank, waveform  # noqa: E402

OFFSET = 1e6
DRIFT_LIMIT = 1e12  # Hz/s, 0.001 MHz/ns
STEP = 4e-12
# parallel one-thread ngspice processes, one a modelled code
WORKERS = 3

# start-up from the powered dc point with one large differential kick
START_CHARGE = 0.15e-12
PRERUN = 30e-9
PRERUN_WINDOW = 10e-9
VTUNE = 0.6
VTUNE_STEP = 0.05

# kick train: 16 kicks a node, each a few per cent of the node's charge swing
KICKS = 16
KICK_WIDTH = 10e-12
KICK_CHARGE = {"dp": 12e-15, "gp": 12e-15, "pgp": 8e-15}
KICK_NODES = {"dp": "xdut.dp", "gp": "xdut.gp", "pgp": "xdut.xpair.pgp"}
KICK_SPACING = 3e-9
SETTLE = 90e-9
DRIFT_WINDOW = 15e-9
ATTEMPTS = 2

# slow nodes, stepped after the train, the head first so that it sees the undisturbed bias, because the bias
# step moves the PMOS gates by about 40 mV
BIAS_STEP = 10e-6
HEAD_STEP = 50e-6
# the PMOS gate's kicks, last in the train, leave its bias to drain through the gate resistor in about 8 ns
QUIET = 30e-9
STEP_WINDOW = 6e-9
# the PMOS bias settles through one pole of about 8 ns, and the head in two steps, most of it within a few ns
# and the rest in 20 to 40 ns at tt, as the head gate's Miller kick drains through the diode
BIAS_SETTLE = 40e-9
HEAD_SETTLE = 80e-9

# operating points along one cycle for .noise
PHASES = 16
FORCED = ["xdut.dp", "xdut.dn", "xdut.gp", "xdut.gn", "xdut.xpair.pgp", "xdut.xpair.pgn", "xdut.vtop"]
# white noise of the reference current at ibias, counted through the head (set by --reference-noise)
REFERENCE_NOISE = 0.0

# the 1/f part is read between these two octaves below the carrier
LOW_OCTAVES = (15, 14)
# the slow nodes' spectra, ten points a decade from a thousandth of the offset to the offset, where the 1/f^3
# corner can lie
SLOW_SWEEP = f"dec 10 {OFFSET / 1000:.6e} {OFFSET * 1.0001:.6e}"
# offsets of the written spectrum; above the offset the part above the Lorentzian is taken to fall as 1/f^3
SPECTRUM_OFFSETS = np.geomspace(1e4, 1e8, 41)

# device groups of the phase noise, in the order printed
GROUPS_PRINTED = ("transformer", "pair_nmos", "pair_pmos", "pmos_bias", "pair_other", "head", "bank", "varactor",
                  "buffer")

PLATES = [f"xdut.xbank.{kind}{bit}{side}" for kind in ("drain", "gate") for bit in range(4) for side in "pn"]
HELD_AT_DC = PLATES + ["xdut.xbuffer.inp", "xdut.xbuffer.inn", "vtune", "vtmid"]
HELD_RUNNING = ["xdut.vtop", "xdut.xpair.pbias", "xdut.xpair.pgp", "xdut.xpair.pgn", "xdut.ctd", "xdut.ctg"]
COMMON_MODE_HELD = ["xdut.dp", "xdut.dn", "xdut.gp", "xdut.gn"]


class ModelError(RuntimeError):
    pass


def tank_bench():
    spec = importlib.util.spec_from_file_location("tank_bench", ROOT / "benches" / "tank.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def code_bits(code):
    return [f"alterparam b{bit} = {code >> bit & 1}" for bit in range(4)]


def hold_well_diodes():
    # the kit's varicap well diode (vj 0.1 V) turns NaN above about 50 C, and it loads only vtune;
    # racnoise 2 takes the varicap's channel noise from its biased conductance (doc/notes/varicap-noise-hot.md)
    lines = [f"alter @d.xdut.xvaractor.{group}.dsubw[temp] = 27" for group in ("xvard", "xvarg")]
    return lines + [f"altermod @xdut.xvaractor.{group}:sg13_hv_svaricap[racnoise] = 2" for group in ("xvard", "xvarg")]


def simulate(workdir, name, netlist_lines, control_lines):
    lines = [f"ORALO model, {name}", f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}", f".include {ROOT / 'circuits' / 'oralo.sp'}",
             f".include {ROOT / 'benches' / 'fixture.sp'}"]
    lines += netlist_lines
    lines += [".option method=gear reltol=1e-4", ".control", "set filetype=binary"]
    lines += control_lines + [".endc", ".end"]
    return spice.run(workdir / f"{name}.sp", lines, timeout=1800)


def differential(vectors, plus="xdut.dp", minus="xdut.dn"):
    return rawfile.vector(vectors, plus) - rawfile.vector(vectors, minus)


def window_frequency(time, signal, start, stop):
    f, _ = waveform.frequency(time, signal, start, stop, level=0.0)
    return f


def window_mean(time, values, start, stop):
    window = (time >= start) & (time <= stop)
    if window.sum() < 8:
        raise ModelError("too few points in a window")
    return float(np.mean(values[window]))


# runs from the powered dc point, for the presets, Kvco and the transistors' frequency

def prerun_list(code, tune=False, others=()):
    """(code, vtune, raw file) of each prerun: the code, then vtune's step for Kvco, then other codes."""
    runs = [(code, VTUNE, f"pre_code{code}")]
    if tune:
        runs.append((code, VTUNE + VTUNE_STEP, "pre_tune"))
    return runs + [(other, VTUNE, f"pre_code{other}") for other in others if other != code]


def preruns(workdir, runs, densities=False):
    """Runs from the powered dc point, with the slow nodes' densities at the first one's dc point if asked."""
    control = []
    saved = sorted(set(HELD_AT_DC + HELD_RUNNING + COMMON_MODE_HELD))
    for index, (run_code, vtune, raw) in enumerate(runs):
        control += ["alterparam powered = 1"] + code_bits(run_code) + ["reset"] + hold_well_diodes()
        control += [f"alter vtunesrc dc = {vtune}"]
        if index == 0 and densities:
            # the slow nodes' own densities, taken at the dc point
            for output, name in (("v(pcm)", "bias"), ("v(vtune)", "tune"), ("v(xdut.xvaractor.wd)", "well_d"),
                                 ("v(xdut.xvaractor.wg)", "well_g")):
                control += [f"noise {output} vnref {SLOW_SWEEP} 1", "setplot previous",
                            f"write slow_{name}.raw", "destroy all"]
        control += ["save " + " ".join(saved), f"tran {STEP} {PRERUN} 0 {STEP}", f"write {raw}.raw", "destroy all"]
    netlist = [f"istart xdut.dn xdut.dp pulse(0 {START_CHARGE / 200e-12} 0.2n 20p 20p 200p)",
               "ecm pcm 0 poly(2) xdut.xpair.pgp 0 xdut.xpair.pgn 0 0 0.5 0.5",
               "vnref nref 0 dc 0 ac 1", "rnref nref 0 1k"]
    simulate(workdir, "prerun", netlist, control)
    results = {}
    for run_code, vtune, raw in runs:
        vectors = rawfile.read(workdir / f"{raw}.raw")
        time = rawfile.vector(vectors, "time")
        start, stop = PRERUN - PRERUN_WINDOW, PRERUN
        results[raw] = {
            "f": window_frequency(time, differential(vectors), start, stop),
            "dc": {node: float(rawfile.vector(vectors, node)[0]) for node in saved},
            "running": {node: window_mean(time, rawfile.vector(vectors, node), start, stop) for node in saved},
        }
    return results


def presets(pre):
    """Node values for .ic: the coupled plates and wells as at the dc point, the rest as when running."""
    values = {node: pre["dc"][node] for node in HELD_AT_DC}
    values.update({node: pre["running"][node] for node in HELD_RUNNING})
    drains = 0.5 * (pre["running"]["xdut.dp"] + pre["running"]["xdut.dn"])
    gates = 0.5 * (pre["running"]["xdut.gp"] + pre["running"]["xdut.gn"])
    values.update({"xdut.dp": drains, "xdut.dn": drains, "xdut.gp": gates, "xdut.gn": gates})
    return values


# the main run: settle, kick train, slow-node steps

def timeline(period):
    spacing = round(KICK_SPACING / period) * period + period / KICKS
    kicks = {}
    start = SETTLE
    for node in KICK_NODES:
        kicks[node] = start + spacing * np.arange(KICKS)
        start = kicks[node][-1] + spacing
    train_end = start
    head_step = train_end + QUIET
    bias_step = head_step + HEAD_SETTLE
    stop = bias_step + BIAS_SETTLE
    return kicks, train_end, bias_step, head_step, stop


def pulse_train(times, charge):
    current = charge / KICK_WIDTH
    edge = 1e-12
    points = ["0 0"]
    for t in times:
        points += [f"{t - edge:.6e} 0", f"{t:.6e} {current:.6e}", f"{t + KICK_WIDTH:.6e} {current:.6e}",
                   f"{t + KICK_WIDTH + edge:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def main_run(workdir, code, preset, period, scale, name):
    kicks, train_end, bias_step, head_step, stop = timeline(period)
    netlist = [f"istart xdut.dn xdut.dp pulse(0 {START_CHARGE / 200e-12} 0.2n 20p 20p 200p)"]
    for node, times in kicks.items():
        netlist.append(f"ik{node} 0 {KICK_NODES[node]} {pulse_train(times, scale * KICK_CHARGE[node])}")
    netlist.append(f"ibiasstep 0 xdut.xpair.pbias pwl(0 0 {bias_step:.6e} 0 {bias_step + 1e-9:.6e} {BIAS_STEP})")
    netlist.append(f"iheadstep 0 xdut.vtop pwl(0 0 {head_step:.6e} 0 {head_step + 1e-9:.6e} {HEAD_STEP})")
    netlist.append(".ic " + " ".join(f"v({node})={value:.6f}" for node, value in sorted(preset.items())))
    saved = sorted(set(FORCED + ["xdut.xpair.pbias"]))
    control = ["alterparam powered = 1"] + code_bits(code) + ["reset"] + hold_well_diodes()
    control += ["save " + " ".join(saved), f"tran {STEP} {stop:.6e} 0 {STEP}", f"write {name}.raw"]
    simulate(workdir, name, netlist, control)
    return rawfile.read(workdir / f"{name}.raw"), kicks, (train_end, bias_step, head_step, stop)


def node_capacitance(time, values, kicks, charge, period):
    """Capacitance that a kick sees, from the node's step against the period before."""
    steps = []
    for t in kicks:
        after = t + KICK_WIDTH + 5e-12
        before = t - 5e-12
        jump = (np.interp(after, time, values) - np.interp(after - period, time, values)) - (
            np.interp(before, time, values) - np.interp(before - period, time, values))
        steps.append(jump)
    mean = float(np.mean(steps))
    if mean <= 0:
        raise ModelError("a kick did not raise its node")
    return charge / mean


def sensitivities(vectors, kicks, window_end, period, scale):
    time = rawfile.vector(vectors, "time")
    signal = differential(vectors)
    # the start-up kick leaves irregular crossings, so the train is read from a little before its first kick
    opening = min(times[0] for times in kicks.values()) - 5 * KICK_SPACING
    inside = (time > opening) & (time < window_end)
    times, kinds = isf.crossings(time[inside], signal[inside])
    results = {}
    for node, kick_times in kicks.items():
        first, last = kick_times[0], kick_times[-1]
        spacing = kick_times[1] - kick_times[0]
        # the window opens half a spacing before the earliest kick fitted, so each kick has crossings on both sides
        select = (times > first - 3.5 * spacing) & (times < last + spacing)
        all_kicks = np.concatenate(list(kicks.values()))
        nearby = all_kicks[(all_kicks > first - 3.2 * spacing) & (all_kicks < last + 0.5 * spacing)]
        steps, recovery, residual, fitted_period = isf.phase_steps(times[select], kinds[select], nearby)
        own = np.isin(nearby, kick_times)
        phases = isf.kick_phases(times, kinds, kick_times + KICK_WIDTH / 2, fitted_period)
        nominal = KICK_CHARGE[node]
        per_charge = steps[own] / nominal
        results[node] = {"phases": phases, "per_charge": per_charge, "recovery": recovery,
                         "residual": residual, "scale": scale}
    return results


def phase_points(vectors, before, period):
    """Times of PHASES points over the last whole period before the train, from a rising crossing."""
    time = rawfile.vector(vectors, "time")
    rising = waveform.rising_crossings(time, differential(vectors))
    rising = rising[rising < before - period]
    if len(rising) == 0:
        raise ModelError("no rising crossing before the kick train")
    start = rising[-1]
    return start + period * np.arange(PHASES) / PHASES


GROUPS = {
    # ports of each group: (forced node, kicked node whose ISF it takes, half-period shift)
    "tank": [("xdut.dp", "dp", 0), ("xdut.dn", "dp", 1), ("xdut.gp", "gp", 0), ("xdut.gn", "gp", 1)],
    "pmos": [("xdut.xpair.pgp", "pgp", 0), ("xdut.xpair.pgn", "pgp", 1)],
}


def group_outputs(ports):
    """Noise outputs of one group: each port's own current, then the difference of every two."""
    index = [FORCED.index(node) for node, _, _ in ports]
    outputs = [(i, i, f"v(s{a})") for i, a in enumerate(index)]
    outputs += [(i, j, f"v(s{index[i]},s{index[j]})") for i in range(len(index)) for j in range(i + 1, len(index))]
    return outputs


def noise_run(workdir, code, vectors, points, carrier):
    time = rawfile.vector(vectors, "time")
    netlist = []
    for index, node in enumerate(FORCED):
        netlist += [f"vf{index} {node} 0 dc 0", f"hs{index} s{index} 0 vf{index} 1"]
    netlist += ["vnref nref 0 dc 0 ac 1", "rnref nref 0 1k"]
    low = carrier / 2 ** LOW_OCTAVES[0]
    sweep = f"oct 1 {low:.6e} {carrier * 1.0001:.6e} 1"
    control = ["alterparam powered = 1"] + code_bits(code) + ["reset"] + hold_well_diodes()
    for point, t in enumerate(points):
        for index, node in enumerate(FORCED):
            control.append(f"alter vf{index} dc = {np.interp(t, time, rawfile.vector(vectors, node)):.6f}")
        for group, ports in GROUPS.items():
            for i, j, output in group_outputs(ports):
                control += [f"noise {output} vnref {sweep}", "setplot previous",
                            f"write noise_{point}_{group}_{i}{j}.raw", "destroy all"]
        if point == 0:
            # the head's current into the held vtop, a slow node: its spectrum below the offset, referred to the
            # reference current as well, which gives the reference's gain into the head
            top = FORCED.index("xdut.vtop")
            control += ["alter @iref[acmag] = 1", f"noise v(s{top}) iref {SLOW_SWEEP} 1", "setplot previous",
                        "write noise_vtop_spectrum.raw", "destroy all"]
    simulate(workdir, "noise", netlist, control)
    return low


def densities(path, carrier, low, keep):
    """White density at the carrier and 1/f coefficient of every generator that keep accepts."""
    frequency, generators = noise.generators(path)
    out = {}
    for name, density in generators.items():
        if not keep(name):
            continue
        white = noise.at(frequency, density, carrier)
        flicker, _ = phase_noise.split_flicker(noise.at(frequency, density, low), noise.at(frequency, density, 2 * low),
                                               low, 2 * low)
        out[name] = (white, flicker)
    return out


def own_device(name):
    return noise.block(name) != ""


def fast_node_noise(workdir, points, carrier, low, isfs):
    """Each fast node's part of the white diffusion and of the flicker weight, each block's and each generator's."""
    phases = 2 * np.pi * np.arange(points) / points
    nodes, blocks, devices = {}, {}, {}
    for group, ports in GROUPS.items():
        count = len(ports)
        h = []
        for _, kicked, shift in ports:
            values = isfs[kicked](phases - shift * np.pi)
            if kicked == "pgp":
                # the gate's slow bias carries the low-frequency part, so only the fast part is kept
                values = values - isfs[kicked].dc
            h.append(values)
        h = np.array(h)
        outputs = group_outputs(ports)
        table = {}
        for point in range(points):
            for i, j, _ in outputs:
                read = densities(workdir / f"noise_{point}_{group}_{i}{j}.raw", carrier, low, own_device)
                for name, pair in read.items():
                    raw = table.setdefault(name, np.zeros((2, count, count, points)))
                    raw[:, i, j, point] = pair
        for name, raw in table.items():
            matrices = []
            for kind in range(2):
                own = np.array([raw[kind, i, i] for i in range(count)])
                matrix = np.zeros((count, count, points))
                for i in range(count):
                    matrix[i, i] = own[i]
                    for j in range(i + 1, count):
                        matrix[i, j] = matrix[j, i] = phase_noise.cross_density(own[i], own[j], raw[kind, i, j])
                matrices.append(matrix)
            parts = phase_noise.port_diffusion(h, matrices[0])
            if group == "tank":
                c = phase_noise.port_flicker_weight(h, matrices[1])
                own = np.clip(np.einsum("iip->ip", matrices[1]), 0, None)
                reference = int(np.argmax(own.sum(axis=1)))
                signs = np.sign(matrices[1][reference])
                signs[reference] = 1.0
                flicker_parts = np.mean(h * signs * np.sqrt(own), axis=1) * c
            else:
                flicker_parts = np.zeros(count)
            for (_, kicked, _), d, w in zip(ports, parts, flicker_parts):
                total = nodes.setdefault(kicked, [0.0, 0.0])
                total[0] += d
                total[1] += w
                total = blocks.setdefault(noise.block(name), [0.0, 0.0])
                total[0] += d
                total[1] += w
            total = devices.setdefault(name, [0.0, 0.0])
            total[0] += float(np.sum(parts))
            total[1] += float(np.sum(flicker_parts))
    return nodes, blocks, devices


def slow_generators(path, keep, grid):
    """The white floor and spectrum of each generator of a slow node that keep accepts, on the grid."""
    frequency, spectra = noise.generator_spectra(path, keep, OFFSET)
    same_grid(frequency, grid, path)
    return spectra


def slow_density(path, keep, grid):
    """A slow node's spectrum on the grid, and its white floor at the offset."""
    return noise.summed(slow_generators(path, keep, grid))


def same_grid(frequency, grid, path):
    if len(frequency) != len(grid) or np.any(np.abs(frequency / grid - 1) > 1e-3):
        raise ModelError(f"{path}: its frequencies are not the slow nodes' grid")


def tank_frequencies(workdir, codes):
    """The model's own carrier at each code, from block simulations at this corner."""
    bench = tank_bench()
    vdd = float(os.environ["SIGNOFF_VDD"])

    def loading(block, body, runs):
        bench.deck(f"{block} loading", bench.drive_lines(bench.DRAIN_PEAK, bench.GATE_PEAK) + body, runs, workdir)

    loading("pair", [f"ihead 0 vtop dc {bench.HEAD_CURRENT}", "cvtop vtop 0 1p", f"vct ct 0 {bench.COMMON_MODE}",
                     "xdut dp dn gp gn ct ct vtop 0 oralo_pair"],
            [([], "pair_a.raw"), ([f"alter @v{gate}[sin] = [ {bench.COMMON_MODE} {bench.GATE_PEAK * bench.GATE_STEP} "
                                   f"{bench.DRIVE_HZ} 0 0 {phase} ]" for gate, phase in (("gp", 90), ("gn", 270))],
                                  "pair_b.raw")])
    drives, charges = zip(*(bench.fundamental_charges(workdir / f"pair_{run}.raw") for run in "ab"))
    pair = tank.charge_matrix(np.array(drives).T, np.array(charges).T)

    loading("bank", [f"vdd vdd 0 {vdd}"] + [f"vc{bit} c{bit} 0 dc 0" for bit in range(4)]
            + ["xdut dp dn gp gn c0 c1 c2 c3 vdd 0 oralo_bank"],
            [([f"alter vc{bit} = {vdd if code >> bit & 1 else 0}" for bit in range(4)], f"bank_{code}.raw")
             for code in codes])
    loading("varactor", [f"vvt vt 0 dc {VTUNE}", "xdut dp dn gp gn vt 0 oralo_varactor"],
            [([f"alter @d.xdut.{group}.dsubw[temp] = 27" for group in ("xvard", "xvarg")], "varactor.raw")])
    loading("loads", [f"vdd vdd 0 {vdd}", "xdut dp dn op on vdd 0 oralo_buffer", "cop op 0 50f", "con on 0 50f"]
            + bench.wire_lines(), [([], "loads.raw")])
    common = pair + bench.diagonal(workdir / "varactor.raw") + bench.diagonal(workdir / "loads.raw")

    inductance = netlist.inductance_matrix(
        netlist.Netlist(Path(os.environ["SIGNOFF_NETLIST"]).read_text()), "oralo_xfmr", [("dp", "dn"), ("gp", "gn")])
    carriers = {}
    for code in codes:
        carrier, _, _ = tank.resonances(inductance, common + bench.diagonal(workdir / f"bank_{code}.raw"))
        carriers[code] = carrier
    return carriers


def settled_main(workdir, code, preset, period, scale, name):
    """The main run, repeated with a longer settling if the carrier still drifts."""
    global SETTLE
    for attempt in range(ATTEMPTS):
        vectors, kicks, marks = main_run(workdir, code, preset, period, scale, name)
        time = rawfile.vector(vectors, "time")
        first = min(times[0] for times in kicks.values())
        drift = waveform.frequency_drift(time, differential(vectors), first - DRIFT_WINDOW, first - KICK_WIDTH)
        if abs(drift) < DRIFT_LIMIT:
            return vectors, kicks, marks, drift
        print(f"# settling attempt {attempt + 1}: drift {drift * 1e-15:.5f} MHz/ns before the kicks", file=sys.stderr)
        SETTLE *= 2
    raise ModelError(f"the carrier still drifts {drift * 1e-15:.5f} MHz/ns before the kicks")


def measure(workdir, code, start, scale=1.0, name="main"):
    """The simulations of one code and all that they give on their own, from the code's prerun start."""
    period = 1 / start["f"]
    vectors, kicks, marks, drift = settled_main(workdir, code, presets(start), period, scale, f"{name}_code{code}")
    train_end, bias_step, head_step, stop = marks
    time = rawfile.vector(vectors, "time")
    signal = differential(vectors)
    first = min(times[0] for times in kicks.values())
    carrier = window_frequency(time, signal, first - DRIFT_WINDOW, first - KICK_WIDTH)
    figures = {"drift_mhz_per_ns": drift * 1e-15, "carrier": carrier}

    found = sensitivities(vectors, kicks, head_step, period, scale)
    if scale == 0:
        return {"figures": figures, "found": found}
    isfs, gammas, samples = {}, {}, []
    for node, result in found.items():
        model = isf.Isf(result["phases"], result["per_charge"])
        isfs[node] = model
        values = rawfile.vector(vectors, KICK_NODES[node])
        capacitance = node_capacitance(time, values, kicks[node], KICK_CHARGE[node], period)
        window = (time > first - 5 * period) & (time < first)
        q_max = capacitance * 0.5 * np.ptp(values[window])
        gammas[node] = q_max
        figures.update({f"gamma_dc_{node}": model.dc * q_max, f"gamma_rms_{node}": model.rms * q_max,
                        f"q_max_{node}_fc": q_max * 1e15, f"recovery_{node}_ns": result["recovery"] * 1e9,
                        f"crossing_residual_{node}_fs": result["residual"] * 1e15})
        samples.extend((node, phase, value * q_max) for phase, value in zip(result["phases"], result["per_charge"]))
    with open(workdir / f"isf_code{code}.csv", "w") as handle:
        handle.write("node,phase_rad,gamma\n")
        handle.writelines(f"{node},{phase:.5f},{gamma:.6f}\n" for node, phase, gamma in samples)

    # slow nodes: each step's settling fitted, and the sensitivity taken at the offset
    common = 0.5 * (rawfile.vector(vectors, "xdut.xpair.pgp") + rawfile.vector(vectors, "xdut.xpair.pgn"))
    bias_volts = (window_mean(time, common, stop - STEP_WINDOW, stop)
                  - window_mean(time, common, bias_step - STEP_WINDOW, bias_step))
    responses = {
        "bias": isf.step_response(time, signal, bias_step, bias_step - STEP_WINDOW, stop, bias_volts),
        "head": isf.step_response(time, signal, head_step, head_step - STEP_WINDOW, bias_step, HEAD_STEP),
    }
    sensitivity = {}
    for node, response in responses.items():
        at_offset = response.at(OFFSET)
        sign = -1.0 if at_offset.real < 0 else 1.0
        sensitivity[node] = sign * abs(at_offset)
        figures.update({f"{node}_settling_ns": (BIAS_SETTLE if node == "bias" else HEAD_SETTLE) * 1e9,
                        f"{node}_tau_fast_ns": response.taus[0] * 1e9, f"{node}_tau_slow_ns": response.taus[1] * 1e9,
                        f"{node}_lag_deg": -np.degrees(np.angle(at_offset * sign)),
                        f"{node}_fit_residual_pct": 100 * response.residual / abs(response.settled)})
    k_bias, k_head = sensitivity["bias"], sensitivity["head"]
    figures.update({"df_di_head_settled_mhz_per_ma": responses["head"].settled / 1e9,
                    "df_dv_pmos_bias_settled_mhz_per_v": responses["bias"].settled / 1e6})

    points = phase_points(vectors, first, period)
    low = noise_run(workdir, code, vectors, points, carrier)
    fast, fast_blocks, devices = fast_node_noise(workdir, PHASES, carrier, low, isfs)

    # the head's current into the held vtop, a spectrum: the line filter's pole lies far below the offset
    path = workdir / "noise_vtop_spectrum.raw"
    grid, head_density, head_white = noise.node_spectrum(path, lambda generator: noise.block(generator) == "xbias",
                                                         OFFSET)
    figures["head_noise_1mhz_pa"] = np.sqrt(noise.at(grid, head_density, OFFSET)) * 1e12
    figures["head_noise_100khz_pa"] = np.sqrt(noise.at(grid, head_density, OFFSET / 10)) * 1e12
    gain = noise.input_gain(path)
    figures["reference_gain_1mhz"] = float(noise.at(grid, gain, OFFSET))
    # each slow sensitivity at every frequency of the grid, from its fitted settling
    return {"figures": figures, "found": found, "fast": fast, "fast_blocks": fast_blocks, "devices": devices,
            "grid": grid, "k_bias": (k_bias, np.abs(responses["bias"].at(grid))),
            "head": (k_head, np.abs(responses["head"].at(grid)), head_density, head_white, gain)}


def slow_rest(sensitivity, sensitivities, density, white, grid):
    """A slow node's part of L(f) above its white floor's Lorentzian, on the grid."""
    return phase_noise.slow_part(sensitivities, density, grid) - phase_noise.slow_part(sensitivity, white, grid)


def combine(measured, kvco, slow_bias, slow_wells, bias_generators, resistors):
    """Phase noise of one code from its own figures and the slow nodes' spectra, with the code in each name.

    Every part is (D, R): its white diffusion and its L(f) above the Lorentzian on the grid of the slow nodes.
    """
    figures, fast, fast_blocks, devices, grid = (measured[key] for key in ("figures", "fast", "fast_blocks", "devices",
                                                                            "grid"))
    k_bias, k_bias_grid = measured["k_bias"]
    k_head, k_head_grid, head_density, head_white, gain = measured["head"]
    # a white reference noise reaches the head through the gain that the head's noise run measured
    head_density = head_density + (gain * REFERENCE_NOISE) ** 2
    head_white += (figures["reference_gain_1mhz"] * REFERENCE_NOISE) ** 2
    slow = {"bias": (k_bias, k_bias_grid) + slow_bias, "vtop": (k_head, k_head_grid, head_density, head_white),
            "vtune": (kvco, kvco) + slow_wells}
    contributions = {node: (d, phase_noise.flicker_part(c, grid)) for node, (d, c) in fast.items()}
    for node, (k, k_grid, density, white) in slow.items():
        contributions[node] = (phase_noise.slow_diffusion(k, white), slow_rest(k, k_grid, density, white, grid))
    diffusion = sum(d for d, _ in contributions.values())
    rest = sum(r for _, r in contributions.values())
    level = phase_noise.lorentzian(diffusion, OFFSET) + noise.at(grid, rest, OFFSET)
    # the reference noise at ibias that would raise L(1 MHz) by 0.5 dB, through the head
    allowed = (10 ** 0.05 - 1) * level
    figures["reference_noise_half_db_pa"] = 1e12 * np.sqrt(allowed * 2 * OFFSET ** 2) / abs(
        k_head * figures["reference_gain_1mhz"])
    figures.update({"pn_1mhz_dbc": phase_noise.dbc(level),
                    "corner_khz": phase_noise.corner_on(grid, rest, diffusion) / 1e3,
                    "diffusion_rad2_per_s": diffusion,
                    "df_di_head_mhz_per_ma": k_head / 1e9, "df_dv_pmos_bias_mhz_per_v": k_bias / 1e6})

    def at_offset(parts):
        return {name: (d, noise.at(grid, r, OFFSET)) for name, (d, r) in parts.items()}

    for node, (d, r) in at_offset(contributions).items():
        figures[f"share_{node}_pct"] = 100 * (phase_noise.lorentzian(d, OFFSET) + r) / level
        figures[f"corner_part_{node}_khz"] = phase_noise.corner_on(grid, contributions[node][1], diffusion) / 1e3
    for block, (d, c) in sorted(fast_blocks.items()):
        figures[f"share_fast_{block}_pct"] = 100 * phase_noise.spectrum(d, c, OFFSET) / level

    # device groups: the fast nodes' generators, the PMOS bias tap's, the head and the wells
    parts = {group: [0.0, np.zeros(len(grid))] for group in GROUPS_PRINTED}
    generators = [(name, d, phase_noise.flicker_part(c, grid)) for name, (d, c) in devices.items()]
    generators += [(name, phase_noise.slow_diffusion(k_bias, white), slow_rest(k_bias, k_bias_grid, density, white, grid))
                   for name, (white, density) in bias_generators.items()]
    for name, d, r in generators:
        total = parts[noise.device_group(name, resistors)]
        total[0] += d
        total[1] = total[1] + r
    for group, node in (("head", "vtop"), ("varactor", "vtune")):
        parts[group][0] += contributions[node][0]
        parts[group][1] = parts[group][1] + contributions[node][1]
    levels = phase_noise.split_level(at_offset(parts), OFFSET)
    if abs(sum(levels.values()) / level - 1) > 1e-6:
        raise ModelError("the device groups do not add up to the phase noise")
    for group, part in levels.items():
        figures[f"group_{group}_pct"] = 100 * part / level
        if part > 0:
            figures[f"group_{group}_1mhz_dbc"] = phase_noise.dbc(part)
        # each group's corner on its own rest, against the whole white diffusion
        figures[f"group_{group}_corner_khz"] = phase_noise.corner_on(grid, parts[group][1], diffusion) / 1e3
    spectrum = phase_noise.lorentzian(diffusion, SPECTRUM_OFFSETS) + np.where(
        SPECTRUM_OFFSETS <= OFFSET, np.exp(np.interp(np.log(SPECTRUM_OFFSETS), np.log(grid), np.log(np.clip(rest, 1e-300, None)))),
        noise.at(grid, rest, OFFSET) * (OFFSET / SPECTRUM_OFFSETS) ** 3)
    return figures, spectrum


def code_runs(workdir, code, runs, first, null):
    """One code's preruns and simulations in its own folder; the first code's also give Kvco and the slow densities."""
    folder = workdir / f"code{code}"
    folder.mkdir(exist_ok=True)
    pre = preruns(folder, runs, densities=first)
    measured = measure(folder, code, pre[f"pre_code{code}"])
    found = measure(folder, code, pre[f"pre_code{code}"], scale=0.0, name="null")["found"] if null else None
    return pre, measured, found


def tank_runs(workdir, codes):
    folder = workdir / "tank"
    folder.mkdir(exist_ok=True)
    return tank_frequencies(folder, codes)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--codes", type=int, nargs="+", default=[8])
    parser.add_argument("--null", action="store_true", help="also run the train with kicks of zero charge")
    parser.add_argument("--reference-noise", type=float, default=0.0,
                        help="white noise of the reference current at ibias, A/rtHz, added to the head path")
    args = parser.parse_args()
    workdir = Path(os.environ.get("SIGNOFF_DIR", "."))
    codes = args.codes
    global REFERENCE_NOISE
    REFERENCE_NOISE = args.reference_noise
    print(f"reference_noise_pa = {REFERENCE_NOISE * 1e12:.4g}")
    compared = (0, 8, 15)
    others = tuple(sorted(set(compared) - set(codes)))

    parsed = netlist.Netlist(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    if "oralo_pair" not in parsed.subckts:
        raise ModelError("the netlist has no oralo_pair")
    resistors = noise.pmos_bias_resistors(parsed.subckts["oralo_pair"]["lines"], parsed.instance)

    # one ngspice process a code, each on one thread; the block simulations take the first free slot
    with ProcessPoolExecutor(max_workers=min(len(codes), WORKERS), mp_context=multiprocessing.get_context("fork")) as pool:
        jobs = {}
        for index, code in enumerate(codes):
            runs = prerun_list(code, tune=True, others=others) if index == 0 else prerun_list(code)
            jobs[code] = pool.submit(code_runs, workdir, code, runs, index == 0, args.null and index == 0)
        tank_job = pool.submit(tank_runs, workdir, compared)
        done = {code: job.result() for code, job in jobs.items()}
        f_model = tank_job.result()
    pre = {}
    for code in codes:
        pre.update(done[code][0])
    first = workdir / f"code{codes[0]}"
    kvco = (pre["pre_tune"]["f"] - pre[f"pre_code{codes[0]}"]["f"]) / VTUNE_STEP

    # the slow nodes' own densities at the dc point of the first code
    def in_block(*blocks):
        return lambda generator: noise.block(generator) in blocks

    grid = done[codes[0]][1]["grid"]
    for code in codes:
        same_grid(done[code][1]["grid"], grid, f"the head's noise run of code {code}")
    bias_generators = slow_generators(first / "slow_bias.raw", in_block("xpair"), grid)
    slow_bias = noise.summed(bias_generators)
    slow_wells = tuple(map(sum, zip(*(slow_density(first / f"slow_{well}.raw", in_block("xvaractor"), grid)
                                     for well in ("well_d", "well_g")))))
    loop_density, _ = slow_density(first / "slow_tune.raw", lambda generator: noise.block(generator) == "", grid)
    loop = phase_noise.slow_part(kvco, noise.at(grid, loop_density, OFFSET), OFFSET)

    results, spectra = {}, {}
    for code in codes:
        results[code], spectra[code] = combine(done[code][1], kvco, slow_bias, slow_wells, bias_generators, resistors)

    f_transistors = {c: pre[f"pre_code{c}"]["f"] for c in compared}
    for code in codes:
        if code in compared:
            f_transistors[code] = results[code]["carrier"]
    errors = {c: 100 * abs(f_model[c] / f_transistors[c] - 1) for c in compared}

    worst = max(codes, key=lambda c: results[c]["pn_1mhz_dbc"])
    print(f"model_code = {codes[0]}")
    print(f"model_codes = {len(codes)}")
    print(f"pn_1mhz_dbc = {max(r['pn_1mhz_dbc'] for r in results.values()):.2f}")
    print(f"corner_khz = {max(r['corner_khz'] for r in results.values()):.1f}")
    print(f"f_error_pct = {max(errors.values()):.3f}")
    print(f"worst_code = {worst}")
    for c in compared:
        print(f"f_transistors_code{c}_ghz = {f_transistors[c] / 1e9:.4f}")
        print(f"f_model_code{c}_ghz = {f_model[c] / 1e9:.4f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"loop_filter_pn_1mhz_dbc = {phase_noise.dbc(loop):.2f}")
    for index, code in enumerate(codes):
        # the first code's figures also go unsuffixed, for its ISF and spectrum records
        suffixes = [f"_code{code}"] + ([""] if index == 0 else [])
        for name, value in results[code].items():
            if name in ("carrier",):
                continue
            for suffix in suffixes:
                unit = re.search(r"_(pct|dbc|khz|ns|fs|fc|deg|mhz_per_ma|mhz_per_v|mhz_per_ns|rad2_per_s|rad2_per_s2)$", name)
                label = (name[:unit.start()] + suffix + name[unit.start():]) if unit else name + suffix
                if suffix == "" and name in ("pn_1mhz_dbc", "corner_khz"):
                    label = name.replace("_dbc", "_first_dbc").replace("_khz", "_first_khz")
                print(f"{label} = {value:.6g}")
    (workdir / "isf.csv").write_text((first / f"isf_code{codes[0]}.csv").read_text())
    with open(workdir / "spectrum.csv", "w") as handle:
        handle.write("code,offset_hz,l_dbc\n")
        for code in codes:
            handle.writelines(f"{code},{offset:.4g},{phase_noise.dbc(level):.2f}\n"
                              for offset, level in zip(SPECTRUM_OFFSETS, spectra[code]))

    if args.null:
        gammas = {node: results[codes[0]][f"q_max_{node}_fc"] * 1e-15 for node in KICK_NODES}
        for node, result in done[codes[0]][2].items():
            model = isf.Isf(result["phases"], result["per_charge"])
            print(f"null_gamma_dc_{node} = {model.dc * gammas[node]:.5f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ModelError, RuntimeError, KeyError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
