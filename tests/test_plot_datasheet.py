import importlib.util
import struct
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LIMITS = ROOT / "signoff" / "oralo.limits.toml"

SPEC = importlib.util.spec_from_file_location("plot_datasheet", ROOT / "tools" / "plot_datasheet.py")
PLOT = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(PLOT)


def png_size(path):
    header = Path(path).read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def tuning_csv(path, blank=None):
    lines = ["# synthetic tuning curves", "code,vtune,corner,f_ghz"]
    points = [(code, "tt") for code in range(16)]
    points += [(code, corner) for code in (7, 8) for corner in PLOT.CORNERS if corner != "tt"]
    for code, corner in points:
        for volts in (0.1, 0.55, 0.65, 1.0):
            frequency = "" if (code, volts, corner) == blank else f"{2.15 + 0.04 * code + 0.08 * volts:.4f}"
            lines.append(f"{code},{volts},{corner},{frequency}")
    path.write_text("\n".join(lines) + "\n")
    return path


def codestep_md(path, rows):
    header = "| Step | Least amplitude share | At least 0.5 | Settling time (ns) | At most 1000 ns | Final carrier (GHz) |"
    path.write_text("# Code steps\n\n" + header + "\n|---|---|---|---|---|---|\n" + "\n".join(rows) + "\n")
    return path


def test_synthetic_spectrum_gives_the_png_and_the_worst_code_and_corner(tmp_path):
    written, notes = PLOT.plot_phase_noise(CASES / "datasheet_model_spectrum.csv", tmp_path / "pn.png", LIMITS)
    assert png_size(written) == (640, 400)
    assert notes == ["worst at 1 MHz: ss_hot, code 0, -101.86 dBc/Hz"]


def test_the_typical_code_can_be_the_worst(tmp_path):
    path = tmp_path / "spectrum.csv"
    lines = (CASES / "datasheet_model_spectrum.csv").read_text().splitlines()
    path.write_text("\n".join(line.replace(",-111.21", ",-100.5") for line in lines) + "\n")
    written, notes = PLOT.plot_phase_noise(path, tmp_path / "pn.png", LIMITS)
    assert png_size(written) == (640, 400)
    assert notes == ["worst at 1 MHz: tt, code 8, -100.50 dBc/Hz"]


def test_a_spectrum_that_stops_short_of_1_mhz_fails(tmp_path):
    path = tmp_path / "spectrum.csv"
    lines = [line for line in (CASES / "datasheet_model_spectrum.csv").read_text().splitlines()
             if not line.startswith(("ss_hot,0,1e+06", "ss_hot,0,3e+06", "ss_hot,0,1e+07"))]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(PLOT.RecordError, match="ss_hot, code 0 does not span 1e"):
        PLOT.plot_phase_noise(path, tmp_path / "pn.png", LIMITS)


def test_synthetic_isf_gives_the_png(tmp_path):
    written, _ = PLOT.plot_isf(CASES / "datasheet_model_isf.csv", tmp_path / "isf.png")
    assert png_size(written) == (640, 400)


def test_tuning_and_codestep_give_the_pngs(tmp_path):
    record = tuning_csv(tmp_path / "tuning.csv", blank=(3, 0.55, "tt"))
    written, notes = PLOT.plot_tuning_tt(record, tmp_path / "tt.png")
    assert png_size(written) == (640, 400)
    assert notes == ["failed points left as gaps: code 3 at 0.55 V, tt"]
    written, _ = PLOT.plot_tuning_corners(record, tmp_path / "corners.png")
    assert png_size(written) == (640, 400)
    steps = codestep_md(tmp_path / "codestep.md", ["| 7 to 8 | 0.748 | yes | 280 | yes | 2.4464 |"])
    assert PLOT.read_codestep(steps) == ([("7 to 8", 0.748, 280.0)], 0.5, 1000.0)
    # phases of one step: its least share and longest settling, in either order
    steps = codestep_md(tmp_path / "codestep.md", ["| 7 to 8 | 0.748 | yes | 280 | yes | 2.4464 |",
                                                   "| 7 to 8 | 0.701 | yes | 310 | yes | 2.4464 |",
                                                   "| 8 to 7 | 0.620 | yes | 105 | yes | 2.3991 |",
                                                   "| 8 to 7 | 0.650 | yes | 90 | yes | 2.3991 |"])
    assert PLOT.read_codestep(steps) == ([("7 to 8", 0.701, 310.0), ("8 to 7", 0.62, 105.0)], 0.5, 1000.0)
    written, _ = PLOT.plot_codestep(steps, tmp_path / "codestep.png")
    assert png_size(written) == (640, 400)


@pytest.mark.parametrize("plot", [
    lambda path, out: PLOT.plot_phase_noise(path, out, LIMITS),
    PLOT.plot_isf,
    PLOT.plot_tuning_tt,
    PLOT.plot_codestep,
])
def test_a_missing_record_fails(tmp_path, plot):
    with pytest.raises(PLOT.RecordError, match="the record is missing"):
        plot(tmp_path / "absent.csv", tmp_path / "out.png")
    assert not (tmp_path / "out.png").exists()


def test_a_garbled_spectrum_row_fails(tmp_path):
    text = (CASES / "datasheet_model_spectrum.csv").read_text().splitlines()
    text[5] = text[5].rsplit(",", 1)[0] + ",-1o2.5"
    path = tmp_path / "spectrum.csv"
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(PLOT.RecordError, match="line 6 has an unreadable figure '-1o2.5'"):
        PLOT.plot_phase_noise(path, tmp_path / "pn.png", LIMITS)


def test_a_short_isf_row_fails(tmp_path):
    path = tmp_path / "isf.csv"
    path.write_text((CASES / "datasheet_model_isf.csv").read_text() + "tt,8,gp,1.2\n")
    with pytest.raises(PLOT.RecordError, match="line 38 has 4 fields, not 5"):
        PLOT.plot_isf(path, tmp_path / "isf.png")


def test_an_unknown_isf_node_fails(tmp_path):
    path = tmp_path / "isf.csv"
    path.write_text((CASES / "datasheet_model_isf.csv").read_text().replace(",pgp,", ",vtop,"))
    with pytest.raises(PLOT.RecordError, match="node 'vtop'"):
        PLOT.plot_isf(path, tmp_path / "isf.png")


def test_a_wrong_header_fails(tmp_path):
    path = tmp_path / "spectrum.csv"
    path.write_text((CASES / "datasheet_model_spectrum.csv").read_text().replace("l_dbc", "pn_dbc"))
    with pytest.raises(PLOT.RecordError, match="header"):
        PLOT.plot_phase_noise(path, tmp_path / "pn.png", LIMITS)


def test_a_spectrum_without_a_second_corner_fails(tmp_path):
    path = tmp_path / "spectrum.csv"
    lines = [line for line in (CASES / "datasheet_model_spectrum.csv").read_text().splitlines()
             if line.startswith(("corner", "tt,"))]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(PLOT.RecordError, match="no corner other than tt"):
        PLOT.plot_phase_noise(path, tmp_path / "pn.png", LIMITS)


def test_a_missing_tuning_code_fails(tmp_path):
    path = tuning_csv(tmp_path / "tuning.csv")
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if not line.startswith("12,")))
    with pytest.raises(PLOT.RecordError, match="no points for code 12 at tt"):
        PLOT.plot_tuning_tt(path, tmp_path / "tt.png")


def test_a_garbled_codestep_row_fails(tmp_path):
    steps = codestep_md(tmp_path / "codestep.md", ["| 8 to 7 | about half | yes | 105 | yes | 2.3991 |"])
    with pytest.raises(PLOT.RecordError, match="unreadable figure 'about half'"):
        PLOT.plot_codestep(steps, tmp_path / "codestep.png")


def test_the_command_fails_and_names_each_missing_record(tmp_path):
    runs = tmp_path / "runs"
    runs.mkdir()
    tuning_csv(runs / "tuning_curves.csv")
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "plot_datasheet.py"), "--runs", str(runs),
                             "--out", str(tmp_path / "out")], capture_output=True, text=True)
    assert result.returncode == 1
    assert "model_spectrum.csv: the record is missing" in result.stderr
    assert "model_isf.csv: the record is missing" in result.stderr
    assert "codestep.md: the record is missing" in result.stderr
    assert (tmp_path / "out" / "tuning_tt.png").is_file()
