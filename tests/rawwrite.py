"""Writes small ngspice-style binary raw files for the tests."""

import numpy as np


def write_raw(path, vectors):
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else ("current" if name.startswith("i(") else "voltage")
        lines.append(f"\t{index}\t{name}\t{kind}")
    table = np.column_stack([np.asarray(vectors[name], dtype="<f8") for name in names])
    with open(path, "wb") as handle:
        handle.write(("\n".join(lines) + "\nBinary:\n").encode())
        handle.write(table.astype("<f8").tobytes())
