import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tools" / "record_model.py"


def model_folder(path, level=-110.5, corner=150.0):
    path.mkdir(parents=True)
    (path / "command.log").write_text(
        f"model_code = 8\npn_1mhz_dbc = {level}\ncorner_khz = {corner}\nf_error_pct = 0.8\n"
        "diffusion_rad2_per_s = 350\n")
    (path / "isf.csv").write_text("node,phase_rad,gamma\ndp,0.1,0.05\n")
    (path / "spectrum.csv").write_text(f"code,offset_hz,l_dbc\n8,1e+05,{level + 20:.2f}\n8,1e+06,{level:.2f}\n")
    return path


def record(tmp_path, *folders, extra=()):
    out = tmp_path / "model.md"
    result = subprocess.run([sys.executable, str(SCRIPT), str(out), *map(str, folders), "--command", "test",
                             *extra], capture_output=True, text=True)
    return result, out


def test_record_lists_each_run_and_writes_the_spectrum(tmp_path):
    tt = model_folder(tmp_path / "tt")
    hot = model_folder(tmp_path / "ff_hot", level=-108.3)
    spectrum = tmp_path / "spectrum.csv"
    result, out = record(tmp_path, tt, hot, extra=("--spectrum", str(spectrum), "--isf", str(tmp_path / "isf.csv")))
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert "| tt | 8 | -110.5 |" in text and "| ff_hot | 8 | -108.3 |" in text
    rows = spectrum.read_text().splitlines()
    assert rows[0] == "corner,code,offset_hz,l_dbc"
    # each run's own spectrum, with its corner's name before it
    assert rows[1:] == ["tt,8,1e+05,-90.50", "tt,8,1e+06,-110.50", "ff_hot,8,1e+05,-88.30", "ff_hot,8,1e+06,-108.30"]


def test_each_modelled_code_gets_its_row(tmp_path):
    folder = tmp_path / "tt"
    folder.mkdir()
    (folder / "command.log").write_text(
        "model_code = 8\npn_1mhz_dbc = -106.5\ncorner_khz = 200\nf_error_pct = 0.8\n"
        "pn_1mhz_code8_dbc = -110.1\ncorner_code8_khz = 150\ndiffusion_code8_rad2_per_s = 350\n"
        "pn_1mhz_code15_dbc = -106.5\ncorner_code15_khz = 200\n"
        "diffusion_code15_rad2_per_s = 800\n")
    (folder / "spectrum.csv").write_text("code,offset_hz,l_dbc\n8,1e+06,-110.1\n15,1e+06,-106.5\n")
    result, out = record(tmp_path, folder, extra=("--spectrum", str(tmp_path / "spectrum.csv")))
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert "| tt | 8 | -110.1 | 150 | 0.8 |" in text and "| tt | 15 | -106.5 | 200 | 0.8 |" in text
    assert any(row.startswith("tt,15,") for row in (tmp_path / "spectrum.csv").read_text().splitlines())


def test_a_run_without_its_spectrum_fails(tmp_path):
    tt = model_folder(tmp_path / "tt")
    (tt / "spectrum.csv").unlink()
    result, _ = record(tmp_path, tt, extra=("--spectrum", str(tmp_path / "spectrum.csv")))
    assert result.returncode != 0 and "spectrum.csv is missing" in result.stderr


def test_a_failed_run_stays_in_the_record_and_fails(tmp_path):
    tt = model_folder(tmp_path / "tt")
    broken = tmp_path / "ss_cold"
    broken.mkdir()
    (broken / "command.log").write_text("model bench failed: the kicks cannot be told apart\n")
    result, out = record(tmp_path, tt, broken)
    assert result.returncode == 1
    assert "ss_cold" in out.read_text().split("## Failed runs")[1]


def test_a_missing_log_fails(tmp_path):
    result, out = record(tmp_path, tmp_path / "absent")
    assert result.returncode == 1
    assert "is missing" in out.read_text()


def test_device_groups_get_a_table_of_their_own(tmp_path):
    folder = tmp_path / "tt"
    folder.mkdir()
    groups = {"transformer": 10, "pair_nmos": 8, "pair_pmos": 5, "pmos_bias": 6, "pair_other": 1, "head": 60,
              "bank": 4, "varactor": 3, "buffer": 3}
    (folder / "command.log").write_text(
        "model_code = 15\npn_1mhz_dbc = -106.5\ncorner_khz = 170\nf_error_pct = 0.7\n"
        "pn_1mhz_code15_dbc = -106.5\ncorner_code15_khz = 170\n"
        + "".join(f"group_{name}_code15_pct = {share}\n" for name, share in groups.items()))
    result, out = record(tmp_path, folder)
    assert result.returncode == 0, result.stderr
    table = out.read_text().split("## Phase noise at 1 MHz by device group")[1]
    assert "| tt | 15 | -106.5 | 10 | 8 | 5 | 6 | 1 | 60 | 4 | 3 | 3 |" in table
