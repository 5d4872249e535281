import importlib.util
from pathlib import Path

import numpy as np
import pytest

from oralo import tank
from rawwrite import write_raw


def bench():
    path = Path(__file__).resolve().parent.parent / "benches" / "tank.py"
    spec = importlib.util.spec_from_file_location("tank_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def driven(module, path, per_node, cross, gate_peak, stop_periods=None):
    """Ports of a linear block: node capacitances plus a drain-to-opposite-gate bridge."""
    f = module.DRIVE_HZ
    periods = stop_periods or module.PERIODS
    time = np.linspace(0, periods / f, periods * 400 + 1)
    omega = 2 * np.pi * f
    cm = module.COMMON_MODE
    v = {"dp": cm + module.DRAIN_PEAK * np.cos(omega * time), "dn": cm - module.DRAIN_PEAK * np.cos(omega * time),
         "gp": cm + gate_peak * np.cos(omega * time), "gn": cm - gate_peak * np.cos(omega * time)}
    dv = {k: np.gradient(x, time) for k, x in v.items()}
    opposite = {"dp": "gn", "dn": "gp", "gp": "dn", "gn": "dp"}
    vectors = {"time": time}
    for node in v:
        into_block = per_node[node[0]] * dv[node] + cross * (dv[node] - dv[opposite[node]])
        vectors[f"v({node})"] = v[node]
        vectors[f"i(v{node})"] = -into_block
    write_raw(path, vectors)


def test_diagonal_reads_node_capacitance(tmp_path):
    module = bench()
    driven(module, tmp_path / "a.raw", {"d": 300e-15, "g": 250e-15}, 0.0, module.GATE_PEAK)
    matrix = module.diagonal(tmp_path / "a.raw")
    assert 2 * matrix[0, 0] == pytest.approx(300e-15, rel=1e-3)
    assert 2 * matrix[1, 1] == pytest.approx(250e-15, rel=1e-3)


def test_two_drives_separate_the_bridge(tmp_path):
    module = bench()
    nodes, cross = {"d": 40e-15, "g": 60e-15}, 16e-15
    runs = []
    for name, peak in (("a.raw", module.GATE_PEAK), ("b.raw", module.GATE_PEAK * module.GATE_STEP)):
        driven(module, tmp_path / name, nodes, cross, peak)
        runs.append(module.fundamental_charges(tmp_path / name))
    drives, charges = zip(*runs)
    found = tank.charge_matrix(np.array(drives).T, np.array(charges).T)
    expected = tank.node_pair(nodes["d"], nodes["g"]) + tank.bridged(cross)
    assert np.allclose(found, expected, rtol=2e-3, atol=1e-18)


def test_a_run_that_ends_early_fails(tmp_path):
    module = bench()
    driven(module, tmp_path / "short.raw", {"d": 1e-13, "g": 1e-13}, 0.0, module.GATE_PEAK, stop_periods=5)
    with pytest.raises(RuntimeError):
        module.fundamental_charges(tmp_path / "short.raw")
