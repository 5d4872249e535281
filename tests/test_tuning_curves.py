import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

sys.path.insert(0, str(ROOT / "tools"))
SPEC = importlib.util.spec_from_file_location("record_tuning_curves", ROOT / "tools" / "record_tuning_curves.py")
RECORD = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(RECORD)


def curve(low, high):
    """A straight curve from low GHz at 0.1 V to high GHz at 1.0 V."""
    return {mv: low + (high - low) * (mv - 100) / 900 for mv in RECORD.VTUNE_MV}


def post_text(curves):
    lines = []
    for code, points in curves.items():
        for mv, value in points.items():
            lines.append(f"f_code{code}_mv{mv}_ghz = {value:.6f}")
            lines.append(f"drift_code{code}_mv{mv}_mhz_per_ns = 0.0080")
    return "\n".join(lines) + "\n"


def test_known_fine_range_kvco_and_overlap():
    seven, eight = curve(2.40, 2.49), curve(2.45, 2.54)
    assert RECORD.fine_range(seven) == pytest.approx(90.0)
    assert RECORD.kvco(seven) == pytest.approx(100.0)
    assert RECORD.nominal(seven) == pytest.approx(2.45)
    assert RECORD.overlap(seven, eight) == pytest.approx(40.0)


def test_a_gap_is_found_whichever_code_is_higher():
    lower, upper = curve(2.40, 2.48), curve(2.50, 2.58)
    assert RECORD.overlap(lower, upper) == pytest.approx(-20.0)
    assert RECORD.overlap(upper, lower) == pytest.approx(-20.0)


def test_unequal_ranges_give_the_same_margin_in_both_orders():
    narrow, wide = curve(2.45, 2.50), curve(2.30, 2.47)
    assert RECORD.overlap(narrow, wide) == pytest.approx(20.0)
    assert RECORD.overlap(wide, narrow) == pytest.approx(20.0)


def test_a_missing_point_gives_no_figure():
    broken = curve(2.40, 2.49) | {1000: None}
    assert RECORD.fine_range(broken) is None
    assert RECORD.overlap(broken, curve(2.45, 2.54)) is None
    assert RECORD.kvco(curve(2.40, 2.49) | {650: None}) is None


def test_post_output_is_read_back(tmp_path):
    path = tmp_path / "post.log"
    path.write_text(post_text({7: curve(2.40, 2.49)}) + "# code 8 at 325 mV gave no frequency: no oscillation\n")
    frequencies, drifts, reasons = RECORD.read_post(path)
    assert frequencies[7, 1000] == pytest.approx(2.49)
    assert drifts[7, 100] == pytest.approx(0.008)
    assert reasons == {(8, 325): "no oscillation"}


def test_a_missing_post_file_fails(tmp_path):
    with pytest.raises(RECORD.RecordError, match="cannot be read"):
        RECORD.read_post(tmp_path / "post.log")


def test_a_garbled_post_file_fails(tmp_path):
    path = tmp_path / "post.log"
    path.write_text(post_text({7: curve(2.40, 2.49)}).replace("f_code7_mv550_ghz = 2.", "f_code7_mv550_ghz = two."))
    with pytest.raises(RECORD.RecordError, match="unreadable line"):
        RECORD.read_post(path)


def test_an_empty_post_file_fails(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("\n")
    with pytest.raises(RECORD.RecordError, match="no figures"):
        RECORD.read_post(path)
