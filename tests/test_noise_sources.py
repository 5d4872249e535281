import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

NOISE_PRINT = """frequency = 2.2000000000e+09
inoise_spectrum = 4.0000000000e-22
onoise_n.xdut.xvaractor.xvarg.nmvcap2 = 6.0000000000e-18
onoise_n.xdut.xvaractor.xvarg.nmvcap2_rac = 5.9000000000e-18
onoise_n.xdut.xvaractor.xvarg.nmvcap2_rsub = 1.0000000000e-19
onoise_n.xdut.xpair.x12.nr1 = 3.0000000000e-18
onoise_n.xdut.xpair.x12.nr1_body 1/f noise = 0.0000000000e+00
onoise_n.xdut.xpair.x12.nr1_body thermal noise = 3.0000000000e-18
onoise_r.xdut.xxfmr.rdp = 1.0000000000e-18
onoise_r.xdut.xxfmr.rdp_thermal = 1.0000000000e-18
onoise_spectrum = 1.0000000000e-17
"""


def tool():
    spec = importlib.util.spec_from_file_location("record_noise_sources", ROOT / "tools" / "record_noise_sources.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_device_shares_of_a_known_print(tmp_path):
    path = tmp_path / "noise_code0.txt"
    path.write_text(NOISE_PRINT)
    record = tool()
    shares = record.device_shares(record.read_noise_print(path))
    assert [(record.instance_label(name), round(share, 6)) for name, share in shares] == [
        ("xvaractor.xvarg.nmvcap2", 0.6),
        ("xpair.x12.nr1", 0.3),
        ("xxfmr.rdp", 0.1),
    ]


def test_figures_from_a_run_log(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("Doing analysis at TEMP = 85.000000\nnyquist_code0_pa = 24.8068\ntemperature_c = 85\n")
    record = tool()
    figures = record.read_log(path)[0]
    assert figures == {"nyquist_code0_pa": 24.8068, "temperature_c": 85.0}
    with pytest.raises(record.RecordError, match="noise_density_code0_pa"):
        record.need(figures, "noise_density_code0_pa", "noise_sources at ss_hot")


def test_a_missing_print_fails(tmp_path):
    record = tool()
    with pytest.raises(record.RecordError, match="cannot be read"):
        record.read_noise_print(tmp_path / "noise_code15.txt")


def test_a_missing_run_fails(tmp_path, monkeypatch):
    record = tool()
    monkeypatch.setattr(record, "RUNS", tmp_path)
    monkeypatch.setattr(record, "ROOT", tmp_path)
    with pytest.raises(record.RecordError, match="cannot be read"):
        record.circuit_rows()


def test_a_garbled_print_fails(tmp_path):
    path = tmp_path / "noise_code0.txt"
    path.write_text(NOISE_PRINT.replace("onoise_r.xdut.xxfmr.rdp = 1.0000000000e-18", "onoise_r.xdut.xxfmr.rdp = nan"))
    record = tool()
    with pytest.raises(record.RecordError, match=":9: unreadable line"):
        record.read_noise_print(path)


def test_contributions_that_do_not_add_up_fail(tmp_path):
    path = tmp_path / "noise_code0.txt"
    path.write_text(NOISE_PRINT.replace("onoise_spectrum = 1.0000000000e-17", "onoise_spectrum = 2.0000000000e-17"))
    record = tool()
    with pytest.raises(record.RecordError, match="add up"):
        record.device_shares(record.read_noise_print(path))


def test_a_zero_total_fails(tmp_path):
    path = tmp_path / "noise_code0.txt"
    path.write_text(NOISE_PRINT.replace("inoise_spectrum = 4.0000000000e-22", "inoise_spectrum = 0.0000000000e+00"))
    record = tool()
    with pytest.raises(record.RecordError, match="inoise_spectrum"):
        record.read_noise_print(path)


def test_flicker_corner_of_a_known_slope():
    record = tool()
    # excess 100 at 1 kHz and 0.1 at 1 MHz is a slope of 1, so it equals thermal at 100 kHz
    corner, slope = record.flicker_corner((1 + 100) ** 0.5, (1 + 0.1) ** 0.5)
    assert slope == pytest.approx(1.0)
    assert corner == pytest.approx(1e5)
    assert record.flicker_corner(1.0, 1.0) is None
