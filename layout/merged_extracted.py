import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from oralo.netlist import Netlist, logical_lines, spice_number  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech"
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
RESISTOR_MODELS = ("rppd", "rhigh", "rsil")
MIM_MODELS = ("cap_cmim",)
JUNCTIONS = ("ad", "as", "pd", "ps")

MAGIC_SCRIPT = """gds read flat.gds
load flat
extract do local
extract no resistance
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract all
ext2spice -o flat.spice
quit -noprompt
"""


class ExtractionError(RuntimeError):
    pass


def run(command, work, log):
    with open(work / log, "w") as handle:
        result = subprocess.run(command, cwd=work, stdout=handle, stderr=subprocess.STDOUT, timeout=600)
    if result.returncode != 0:
        raise ExtractionError(f"{command[0]} failed, see {work / log}")


def flat_layout(gds, work):
    """The layout in one cell, with the top cell's labels only."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    # labels inside the kit's device cells would join their terminals once flattened
    for cell in layout.each_cell():
        if cell.cell_index() != top.cell_index():
            for layer in layout.layer_indexes():
                shapes = cell.shapes(layer)
                for text in list(shapes.each(db.Shapes.STexts)):
                    shapes.erase(text)
    top.flatten(True)
    top.name = "flat"
    layout.write(str(work / "flat.gds"))


def magic_netlist(work):
    """Magic's devices as (name, nodes, model, params) and its capacitors as (a, b, farads)."""
    (work / "flat.tcl").write_text(MAGIC_SCRIPT)
    run(["magic", "-dnull", "-noconsole", "-rcfile", str(KIT / "magic" / "ihp-sg13g2.magicrc"), "flat.tcl"],
        work, "magic.log")
    devices, capacitors = [], []
    for line in logical_lines((work / "flat.spice").read_text()):
        tokens = line.split("$")[0].split()
        kind = tokens[0][0].lower()
        if kind == "x":
            nodes = [token.lower() for token in tokens[1:] if "=" not in token]
            params = dict(token.lower().split("=", 1) for token in tokens[1:] if "=" in token)
            devices.append((tokens[0], nodes[:-1], nodes[-1], params))
        elif kind == "c":
            capacitors.append((tokens[1].lower(), tokens[2].lower(), spice_number(tokens[3])))
        elif kind != ".":
            raise ExtractionError(f"Magic wrote an element this script does not know: {line}")
    return devices, capacitors


def merge_fingers(fingers):
    """Parallel fingers (name, [d, g, s, b], model, params in SI units) as one device each with m.

    A group keeps its first finger's name and orientation. Its ad, as, pd and ps are the
    means over the group, so m times each gives the drawn totals.
    """
    groups = {}
    for name, nodes, model, params in fingers:
        drain, gate, source, bulk = nodes
        key = (model, round(params["l"] * 1e12), round(params["w"] * 1e12), gate, bulk,
               tuple(sorted((drain, source))))
        if key not in groups:
            groups[key] = {"name": name, "nodes": list(nodes), "model": model,
                           "w": params["w"], "l": params["l"], "count": 0,
                           "totals": dict.fromkeys(JUNCTIONS, 0.0)}
        group = groups[key]
        values = {junction: params.get(junction, 0.0) for junction in JUNCTIONS}
        # a finger turned end for end has its drain where the group has its source
        if drain != source and drain == group["nodes"][2]:
            values["ad"], values["as"] = values["as"], values["ad"]
            values["pd"], values["ps"] = values["ps"], values["pd"]
        for junction in JUNCTIONS:
            group["totals"][junction] += values[junction]
        group["count"] += 1

    merged = []
    for group in groups.values():
        params = {"w": group["w"], "l": group["l"]}
        params |= {junction: group["totals"][junction] / group["count"] for junction in JUNCTIONS}
        params["m"] = group["count"]
        merged.append((group["name"], group["nodes"], group["model"], params))
    return merged


def schematic_nets(schematic, cell):
    netlist = Netlist(schematic.read_text())
    if cell not in netlist.subckts:
        raise ExtractionError(f"{schematic} has no subckt {cell}")
    body = netlist.subckts[cell]
    instances = [netlist.instance(line) for line in body["lines"] if line.lower().startswith("x")]
    nets = set(body["ports"]) | {node for _, nodes, _, _ in instances for node in nodes}
    return body["ports"], nets, instances


def connections(model, nodes):
    """What the schematic and the layout must agree on for one device, sizes aside."""
    if model in MOS_MODELS:
        return model, nodes[1], nodes[3], tuple(sorted((nodes[0], nodes[2])))
    if model in RESISTOR_MODELS:
        return model, tuple(sorted(nodes[:2]))
    return model, tuple(nodes)


def check_connections(devices, instances):
    drawn = {connections(model, nodes) for _, nodes, model, _ in devices if len(set(nodes)) > 1}
    wanted = {connections(model, nodes) for _, nodes, model, _ in instances}
    missing, extra = sorted(wanted - drawn, key=str), sorted(drawn - wanted, key=str)
    if missing or extra:
        words = [f"not in the layout: {one}" for one in missing] + [f"not in the schematic: {one}" for one in extra]
        raise ExtractionError("the named layout nets do not connect as the schematic does; " + "; ".join(words))


def scaled(value, unit):
    scale = {"u": 1e-6, "p": 1e-12}[unit]
    return f"{value / scale:.10g}{unit}"


def device_line(name, nodes, model, params):
    if model in MOS_MODELS:
        values = [f"w={scaled(params['w'], 'u')}", f"l={scaled(params['l'], 'u')}"]
        values += [f"{key}={scaled(params[key], 'p' if key.startswith('a') else 'u')}" for key in JUNCTIONS]
        # pre_layout=0 drops the model's own estimate of the finger wiring, which Magic's capacitance holds
        values += [f"m={params['m']}", "pre_layout=0"]
    else:
        values = [f"{key}={value}" for key, value in params.items()]
    return f"{name} {' '.join(nodes)} {model} {' '.join(values)}"


def extract(cell, gds, schematic, output, work):
    work.mkdir(parents=True, exist_ok=True)
    flat_layout(gds, work)
    ports, names, instances = schematic_nets(schematic, cell)
    devices, capacitors = magic_netlist(work)

    # every device terminal must sit on a net that the schematic names
    unnamed = sorted({node for _, nodes, _, _ in devices for node in nodes if node not in names})
    if unnamed:
        raise ExtractionError(f"device terminals on nets with no schematic name: {' '.join(unnamed)} "
                              f"(label them in the layout script)")
    unknown = sorted({model for _, _, model, _ in devices
                      if model not in MOS_MODELS + RESISTOR_MODELS + MIM_MODELS})
    if unknown:
        raise ExtractionError(f"Magic extracted devices this script does not merge or keep: {' '.join(unknown)}")

    fingers, kept = [], []
    for name, nodes, model, params in devices:
        if model in MOS_MODELS:
            numbers = {key: spice_number(value) for key, value in params.items()}
            fingers.append((name, nodes, model, numbers))
        else:
            kept.append((name, nodes, model, params))
    merged = merge_fingers(fingers)
    check_connections(merged + kept, instances)

    # wiring capacitance between named nets; the others only lie inside resistor bodies
    totals, dropped, bodies, found = {}, 0.0, set(), 0.0
    for a, b, farads in capacitors:
        found += farads
        if a not in names or b not in names:
            dropped += farads
            bodies |= {node for node in (a, b) if node not in names}
            continue
        pair = tuple(sorted((a, b)))
        if pair[0] != pair[1]:
            totals[pair] = totals.get(pair, 0.0) + farads

    source = gds.relative_to(ROOT) if gds.is_relative_to(ROOT) else gds
    text = [f"* generated by layout/merged_extracted.py from {source}: do not edit",
            f"* {len(fingers)} MOS fingers merged into {len(merged)} devices with m, "
            f"{len(kept)} resistors and MIMs as Magic extracts them",
            f"* capacitance from Magic: {found * 1e15:.2f} fF found, {dropped * 1e15:.2f} fF left out "
            f"on {len(bodies)} nets that reach no device terminal (the resistor bodies)",
            f".subckt {cell} {' '.join(ports)}"]
    text += [device_line(*device) for device in merged + kept]
    wires = [(a, b, farads) for (a, b), farads in sorted(totals.items()) if farads > 0]
    text += [f"cw{index} {a} {b} {farads:.6g}" for index, (a, b, farads) in enumerate(wires)]
    text += [f".ends {cell}", ""]
    output.write_text("\n".join(text))
    wiring = sum(totals.values())
    print(f"{output.relative_to(ROOT) if output.is_relative_to(ROOT) else output}: {len(fingers)} MOS fingers "
          f"merged into {len(merged)} devices, {len(kept)} other devices, {wiring * 1e15:.2f} fF of wiring "
          f"of the {found * 1e15:.2f} fF that Magic finds")


def main():
    parser = argparse.ArgumentParser(description="extract a drawn cell with its parallel MOS fingers merged")
    parser.add_argument("cell", help="cell name, for example oralo_pair")
    arguments = parser.parse_args()
    cell = arguments.cell
    layout = ROOT / "build" / "layout"
    extract(cell, layout / f"{cell}.gds", ROOT / "circuits" / f"{cell}.sp",
            layout / f"{cell}_extracted.spice", layout / f"{cell}_extract")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ExtractionError, OSError, KeyError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"merged extraction failed: {error}", file=sys.stderr)
        sys.exit(1)
