import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from oralo.netlist import Netlist, spice_number  # noqa: E402
from merged_extracted import MAGIC_SCRIPT, run  # noqa: E402

CELL = "oralo_varactor"
GDS = ROOT / "build" / "layout" / f"{CELL}.gds"
OUTPUT = ROOT / "build" / "layout" / f"{CELL}_extracted.spice"
WORK = ROOT / "build" / "layout" / f"{CELL}_extract"
SCHEMATIC = ROOT / "circuits" / f"{CELL}.sp"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech"
VARICAP_MODEL = KIT / "ngspice" / "models" / "sg13g2_svaricaphv_mod.lib"

def flat_layout():
    """The layout in one cell, with the top cell's labels and the deck's SVaricap marks only."""
    layout = db.Layout()
    layout.read(str(GDS))
    top = layout.top_cell()
    mark = layout.find_layer(63, 0)
    # labels inside the device cells would join every G1, G2 and W once flattened
    for cell in layout.each_cell():
        if cell.cell_index() != top.cell_index():
            for layer in layout.layer_indexes():
                if layer != mark:
                    shapes = cell.shapes(layer)
                    for text in list(shapes.each(db.Shapes.STexts)):
                        shapes.erase(text)
    top.flatten(True)
    top.name = "flat"
    layout.write(str(WORK / "flat.gds"))


def kit_devices():
    """Devices and their nets as the kit's KLayout LVS deck extracts them."""
    target = WORK / "devices.cir"
    run(["klayout", "-b", "-r", str(KIT / "klayout" / "tech" / "lvs" / "sg13g2.lvs"),
         "-rd", f"input={WORK / 'flat.gds'}", "-rd", "topcell=flat", "-rd", f"target_netlist={target}",
         "-rd", f"report={WORK / 'devices.lvsdb'}", "-rd", "log=/dev/null", "-rd", "run_mode=flat",
         "-rd", "thr=1", "-rd", "net_only=true", "-rd", "no_simplify=true", "-rd", "top_lvl_pins=true"], WORK, "klayout.log")
    netlist = Netlist(target.read_text())
    body = netlist.subckts.get("flat")
    if body is None:
        raise RuntimeError(f"{target} has no subckt flat")
    devices = []
    for line in body["lines"]:
        tokens = line.split()
        nodes = [token.lower() for token in tokens[1:] if "=" not in token]
        params = dict(token.lower().split("=", 1) for token in tokens[1:] if "=" in token)
        devices.append((nodes[-1], nodes[:-1], params))
    return devices


def magic_capacitors():
    """Magic's capacitors of the flattened layout, and the nets of its varicap fingers."""
    (WORK / "flat.tcl").write_text(MAGIC_SCRIPT)
    run(["magic", "-dnull", "-noconsole", "-rcfile", str(KIT / "magic" / "ihp-sg13g2.magicrc"), "flat.tcl"], WORK, "magic.log")
    capacitors, fingers = [], []
    for line in (WORK / "flat.spice").read_text().splitlines():
        tokens = line.split("$")[0].split()
        if not tokens:
            continue
        if tokens[0][0] in "Cc":
            capacitors.append((tokens[1].lower(), tokens[2].lower(), spice_number(tokens[3])))
        elif tokens[0][0] in "Nn":
            fingers.append((tokens[1].lower(), tokens[2].lower()))
    return capacitors, fingers


def finger_coupling(width, nx):
    """The gate-to-gate coupling that the kit's varicap model already holds (ck_g12)."""
    text = VARICAP_MODEL.read_text()
    value = {name: float(re.search(rf"\.params\s+{name}\s*=\s*(\S+)", text)[1]) for name in ("ck0", "ckw", "ckwnx")}
    return ((value["ck0"] + value["ckw"] * width) + value["ckwnx"] * width / nx) * nx


def main():
    WORK.mkdir(parents=True, exist_ok=True)
    flat_layout()
    schematic = Netlist(SCHEMATIC.read_text())
    reference = schematic.subckts[CELL]
    ports = reference["ports"]
    wanted = [schematic.instance(line) for line in reference["lines"] if line.lower().startswith("x")]

    # name the layout's devices and inner nets after the schematic, by the port nets they reach
    names, lines, varicaps = {port: port for port in ports}, [], []
    devices = kit_devices()
    for model, nodes, params in devices:
        if model == "sg13_hv_svaricap":
            gates = {nodes[0], nodes[2]}
            match = [one for one in wanted if one[2] == model and {one[1][0], one[1][2]} == gates]
            if len(match) != 1:
                raise RuntimeError(f"no schematic varicap on {' '.join(sorted(gates))}")
            name, reference_nodes, _, _ = match[0]
            names[nodes[1]] = reference_nodes[1]
            width, length, nx = spice_number(params["w"]), spice_number(params["l"]), int(params["nx"])
            ordered = [reference_nodes[0], nodes[1], reference_nodes[2], nodes[3]]
            lines.append((name, ordered, model, f"w={width * 1e6:.4g}u l={length * 1e6:.4g}u Nx={nx}"))
            varicaps.append((reference_nodes[0], reference_nodes[2], finger_coupling(width, nx)))
    for model, nodes, params in devices:
        if model == "rppd":
            ends = [names.get(node, node) for node in nodes[:2]]
            match = [one for one in wanted if one[2] == model and set(one[1][:2]) == set(ends)]
            if len(match) != 1:
                raise RuntimeError(f"no schematic rppd between {' '.join(ends)}")
            width, length = spice_number(params["w"]), spice_number(params["l"])
            lines.append((match[0][0], nodes, model, f"w={width * 1e6:.4g}u l={length * 1e6:.4g}u"))
    if len(lines) != len(devices):
        raise RuntimeError(f"the layout holds {len(devices)} devices, of which {len(lines)} are known")

    # Magic's nets: the ports by their labels, each well by the fingers on it
    capacitors, fingers = magic_capacitors()
    magic_names = {port: port for port in ports}
    for gate, well in fingers:
        for model, nodes, _ in devices:
            if model == "sg13_hv_svaricap" and gate in (nodes[0], nodes[2]):
                magic_names[well] = names[nodes[1]]

    # The kit's model carries the finger coupling between G1 and G2 and the rppd body's own
    # capacitance, so the first is taken off Magic's value and the second (the nets Magic
    # gives the resistor bodies) is left out.
    totals, dropped, magic_total = {}, 0.0, 0.0
    for a, b, farads in capacitors:
        magic_total += farads
        if a not in magic_names or b not in magic_names:
            dropped += farads
            continue
        pair = tuple(sorted((magic_names[a], magic_names[b])))
        if pair[0] != pair[1]:
            totals[pair] = totals.get(pair, 0.0) + farads
    held = 0.0
    for g1, g2, coupling in varicaps:
        pair = tuple(sorted((g1, g2)))
        held += min(coupling, totals.get(pair, 0.0))
        totals[pair] = max(totals.get(pair, 0.0) - coupling, 0.0)

    text = [f"* generated by layout/varactor_extracted.py from build/layout/{CELL}.gds: do not edit",
            f"* devices from the kit's KLayout LVS deck, capacitance from Magic ({magic_total * 1e15:.2f} fF found, "
            f"{held * 1e15:.2f} fF held by the varicap model, {dropped * 1e15:.2f} fF on resistor bodies)",
            f".subckt {CELL} {' '.join(ports)}"]
    text += [f"{name} {' '.join(names.get(node, node) for node in nodes)} {model} {params}" for name, nodes, model, params in lines]
    wires = [(a, b, farads) for (a, b), farads in sorted(totals.items()) if farads > 0]
    text += [f"cw{index} {a} {b} {farads:.4g}" for index, (a, b, farads) in enumerate(wires)]
    text += [f".ends {CELL}", ""]
    OUTPUT.write_text("\n".join(text))
    kept = sum(totals.values())
    print(f"{OUTPUT.relative_to(ROOT)}: {len(lines)} devices, {kept * 1e15:.2f} fF of wiring "
          f"of the {magic_total * 1e15:.2f} fF that Magic finds")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, OSError, KeyError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"varactor extraction failed: {error}", file=sys.stderr)
        sys.exit(1)
