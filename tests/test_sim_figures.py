import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SAVED = ROOT / "tests" / "cases" / "signoff_sim_tuning_ss_cold.txt"


def tool():
    spec = importlib.util.spec_from_file_location("sim_figures", ROOT / "tools" / "sim_figures.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_saved_output_gives_the_five_figures():
    found = {name: (value, verdict) for name, value, _, verdict, _, _ in tool().figures(SAVED.read_text().splitlines())}
    assert found == {
        "f_low_ghz": (2.1156, "met"),
        "f_mid_ghz": (2.3975, "missed"),
        "f_high_ghz": (2.7447, "met"),
        "swing_ratio": (0.9057, "met"),
        "power_mw": (1.5582, "met"),
    }


def test_the_cut_first_line_is_not_read():
    lines = SAVED.read_text().splitlines()
    assert "and" in lines[0] and "more" in lines[0]
    assert len(tool().figures(lines)) == 5


def test_a_missing_row_fails():
    lines = [line for line in SAVED.read_text().splitlines() if not line.startswith("row power,")]
    with pytest.raises(ValueError, match="power"):
        tool().figures(lines)


def test_a_garbled_row_fails():
    lines = [line.replace("2.1156 GHz", "two GHz") for line in SAVED.read_text().splitlines()]
    with pytest.raises(ValueError, match="unreadable"):
        tool().figures(lines)
