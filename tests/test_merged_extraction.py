import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "merged_extracted.py"
spec = importlib.util.spec_from_file_location("merged_extracted", SCRIPT)
merged_extracted = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merged_extracted)


def finger(name, nodes, ad, as_, pd, ps, w=2.25e-6):
    params = {"w": w, "l": 0.13e-6, "ad": ad, "as": as_, "pd": pd, "ps": ps}
    return name, nodes, "sg13_lv_nmos", params


def test_swapped_fingers_merge_with_exact_junction_totals():
    fingers = [
        finger("X0", ["dp", "gn", "vss", "vss"], 0.4e-12, 0.6e-12, 2.6e-6, 3.9e-6),
        finger("X1", ["vss", "gn", "dp", "vss"], 0.8e-12, 0.2e-12, 5.2e-6, 1.4e-6),
    ]
    merged = merged_extracted.merge_fingers(fingers)

    assert len(merged) == 1
    name, nodes, model, params = merged[0]
    assert (name, nodes, model, params["m"]) == ("X0", ["dp", "gn", "vss", "vss"], "sg13_lv_nmos", 2)
    # dp carries X0's drain and X1's source, vss the other two
    assert params["m"] * params["ad"] == pytest.approx(0.4e-12 + 0.2e-12, rel=1e-12)
    assert params["m"] * params["as"] == pytest.approx(0.6e-12 + 0.8e-12, rel=1e-12)
    assert params["m"] * params["pd"] == pytest.approx(2.6e-6 + 1.4e-6, rel=1e-12)
    assert params["m"] * params["ps"] == pytest.approx(3.9e-6 + 5.2e-6, rel=1e-12)


def test_fingers_on_different_gates_stay_apart():
    fingers = [
        finger("X0", ["dp", "gn", "vss", "vss"], 0.4e-12, 0.6e-12, 2.6e-6, 3.9e-6),
        finger("X1", ["dp", "gp", "vss", "vss"], 0.4e-12, 0.6e-12, 2.6e-6, 3.9e-6),
    ]
    merged = merged_extracted.merge_fingers(fingers)

    assert [(name, params["m"]) for name, _, _, params in merged] == [("X0", 1), ("X1", 1)]
    assert [nodes[1] for _, nodes, _, _ in merged] == ["gn", "gp"]


def test_dummies_and_widths():
    fingers = [
        finger("X0", ["vss", "vss", "vss", "vss"], 0.7e-12, 24.4e-12, 5.2e-6, 128.8e-6),
        finger("X1", ["vss", "vss", "vss", "vss"], 0.7e-12, 0.0, 5.2e-6, 0.0),
        finger("X2", ["vss", "vss", "vss", "vss"], 0.7e-12, 0.0, 5.2e-6, 0.0, w=2.0e-6),
    ]
    merged = merged_extracted.merge_fingers(fingers)

    assert [(name, params["m"]) for name, _, _, params in merged] == [("X0", 2), ("X2", 1)]
    assert 2 * merged[0][3]["as"] == pytest.approx(24.4e-12, rel=1e-12)
