"""Just enough SPICE parsing to flatten a hierarchy and read lumped elements."""

import re


class NetlistError(ValueError):
    pass


def logical_lines(text):
    """Join continuation lines and drop comments and blank lines."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError("continuation before any line")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def _split_params(tokens):
    plain, params = [], {}
    joined = " ".join(tokens)
    joined = re.sub(r"\s*=\s*", "=", joined)
    for token in joined.split():
        if "=" in token:
            key, value = token.split("=", 1)
            params[key.lower()] = value
        else:
            plain.append(token)
    return plain, params


class Netlist:
    def __init__(self, text):
        self.subckts = {}
        self.top = []
        current = None
        for line in logical_lines(text):
            tokens = line.split()
            keyword = tokens[0].lower()
            if keyword == ".subckt":
                plain, _ = _split_params(tokens[1:])
                if len(plain) < 1:
                    raise NetlistError(f"bad subckt line: {line}")
                current = {"ports": [p.lower() for p in plain[1:]], "lines": []}
                self.subckts[plain[0].lower()] = current
            elif keyword == ".ends":
                if current is None:
                    raise NetlistError(".ends with no .subckt")
                current = None
            elif keyword.startswith("."):
                continue
            elif current is not None:
                current["lines"].append(line)
            else:
                self.top.append(line)
        if current is not None:
            raise NetlistError("a .subckt has no .ends")

    def instance(self, line):
        """Split an x line into name, nodes, subckt and params."""
        plain, params = _split_params(line.split())
        if len(plain) < 2:
            raise NetlistError(f"bad instance: {line}")
        return plain[0].lower(), [n.lower() for n in plain[1:-1]], plain[-1].lower(), params

    def devices(self, cells, lines=None, prefix="", nets=None):
        """Yield (path, subckt, flat nodes, params) for every instance of cells.

        Flat node names follow ngspice: a net inside instance x1 of the top
        level is x1.net, and ports take the name of the net they are tied to.
        """
        lines = self.top if lines is None else lines
        nets = nets or {}
        for line in lines:
            if not line.lower().startswith("x"):
                continue
            name, nodes, subckt, params = self.instance(line)
            flat = [nets.get(node, node if node in ("0", "gnd") or not prefix else prefix + node)
                    for node in nodes]
            path = prefix + name
            if subckt in cells:
                yield path, subckt, flat, params
            elif subckt in self.subckts:
                body = self.subckts[subckt]
                if len(body["ports"]) != len(flat):
                    raise NetlistError(f"{path}: {len(flat)} nodes for {subckt} with {len(body['ports'])} ports")
                yield from self.devices(cells, body["lines"], path + ".", dict(zip(body["ports"], flat)))


def spice_number(text):
    """Parse a SPICE number with its scale suffix."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)", text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text}")
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
             "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18, "mil": 25.4e-6}
    suffix = match.group(2)
    for key in ("meg", "mil", "t", "g", "k", "m", "u", "n", "p", "f", "a"):
        if suffix.startswith(key):
            return float(match.group(1)) * scale[key]
    return float(match.group(1))


def inductance_matrix(netlist, subckt, ports):
    """Differential inductance matrix of a coupled-inductor subcircuit.

    ports lists the terminal pairs, for example [("dp", "dn"), ("gp", "gn")].
    The series resistors are taken as shorts, and every terminal pair must be
    joined by a chain of inductors and resistors through the subcircuit.
    """
    import numpy as np

    body = netlist.subckts.get(subckt)
    if body is None:
        raise NetlistError(f"no subckt {subckt}")
    inductors, couplings, shorts = {}, [], []
    for line in body["lines"]:
        tokens = line.split()
        kind = tokens[0][0].lower()
        if kind == "l":
            inductors[tokens[0].lower()] = (tokens[1].lower(), tokens[2].lower(), spice_number(tokens[3]))
        elif kind == "k":
            couplings.append((tokens[1].lower(), tokens[2].lower(), spice_number(tokens[3])))
        elif kind == "r":
            shorts.append((tokens[1].lower(), tokens[2].lower()))
    if not inductors:
        raise NetlistError(f"{subckt} has no inductors")

    parent = {}

    def find(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for a, b in shorts:
        parent[find(a)] = find(b)

    names = sorted(inductors)
    index = {name: i for i, name in enumerate(names)}
    values = np.array([inductors[name][2] for name in names])
    matrix = np.diag(values)
    for a, b, k in couplings:
        if a not in index or b not in index:
            raise NetlistError(f"coupling names an unknown inductor: {a} {b}")
        mutual = k * np.sqrt(values[index[a]] * values[index[b]])
        matrix[index[a], index[b]] = matrix[index[b], index[a]] = mutual

    # each port drives a unit current through its path of inductors
    incidence = np.zeros((len(names), len(ports)))
    for column, (plus, minus) in enumerate(ports):
        path = _path(inductors, find, plus, minus)
        for name, sign in path:
            incidence[index[name], column] = sign
    return incidence.T @ matrix @ incidence


def _path(inductors, find, plus, minus):
    """Inductors with orientation on the path from plus to minus (a tree walk)."""
    edges = {}
    for name, (a, b, _) in inductors.items():
        edges.setdefault(find(a), []).append((find(b), name, 1))
        edges.setdefault(find(b), []).append((find(a), name, -1))
    start, goal = find(plus), find(minus)
    stack, seen = [(start, [])], {start}
    while stack:
        node, path = stack.pop()
        if node == goal:
            return path
        for other, name, sign in edges.get(node, []):
            if other not in seen and name not in (p[0] for p in path):
                seen.add(other)
                stack.append((other, path + [(name, sign)]))
    raise NetlistError(f"no inductor path from {plus} to {minus}")
