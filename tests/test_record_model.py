| tt | 8 | -110.5 |" in text and "| ff_hot | 8 | -108.3 |"import subprocess
| tt | 8 | -110.5 |" in text and "| ff_hot | 8 | -108.3 |"import sys
| tt | 8 | -110.5 |" in text and "| ff_hot | 8 | -108.3 |"from pathlib import Path
| tt | 8 | -110.5 |" in text and "| ff_hot | 8 | -108.3 |"
| tt | 8 | -110.5 |" in text and "| ff_hot | 8 | -108.3 |"ROOT = Path(__file__).resolve().parent.parent
| tt | 8 | -110.5 |" in text and "| ff_hot | 8 | -108.3 |"SCRIPT = ROOT / "tools" / "record_model.py"
| tt | 8 | -110.5 |" in text and "| ff_hot | 8 | -108.3 |"
| tt | 8 | -110.5 |" in text and "| ff_hot | 8 | -108.3 |"
| tt | 8 | -110.5 |" in text and "| ff_hot | 8 | -108.3 |"def model_folder(path, level=-110.5, corner=150.0):
| tt | 8 | -110.5 |" in text and "| ff_hot | 8 | -108.3 |"    path.mkdir(parents=True)
| tt | 8 | -110.5 |" in text and "| ff_hot | 8 | -108.3 |"    (path / "command.log").write_text(
| tt | 8 | -110.5 |" in text and "| ff_hot | 8 | -108.3 |"        f"model_code = 8\npn_1mhz_dbc = {level}\ncorner_khz = {corner}\nf_error_pct = 0.8\n"
| tt | 8 | -110.5 |" in text and "| ff_hot | 8 | -108.3 |"        "diffusion_rad2_per_s = 350\nflicker_weight_rad2_per_s2 = 1e8\n")
| tt | 8 | -110.5 |" in text and "| ff_hot | 8 | -108.3 |"    (path / "isf.csv").write_text("node,phase_rad,gamma\ndp,0.1,0.05\n")
| tt | 8 | -110.5 |" in text and "| ff_hot | 8 | -108.3 |"    return path
| tt | 8 | -110.5 |" in text and "| ff_hot | 8 | -108.3 |"
| tt | 8 | -110.5 |" in text and "| ff_hot | 8 | -108.3 |"
| tt | 8 | -110.5 |" in text and "| ff_hot | 8 | -108.3 |"def record(tmp_path, *folders, extra=()):
| tt | 8 | -110.5 |" in text and "| ff_hot | 8 | -108.3 |"    out = tmp_path / "model.md"
| tt | 8 | -110.5 |" in text and "| ff_hot | 8 | -108.3 |"    result = subprocess.run([sys.executable, str(SCRIPT), str(out), *map(str, folders), "--command", "test",
| tt | 8 | -110.5 |" in text and "| ff_hot | 8 | -108.3 |"                             *extra], capture_output=True, text=True)
| tt | 8 | -110.5 |" in text and "| ff_hot | 8 | -108.3 |"    return result, out
| tt | 8 | -110.5 |" in text and "| ff_hot | 8 | -108.3 |"
| tt | 8 | -110.5 |" in text and "| ff_hot | 8 | -108.3 |"
| tt | 8 | -110.5 |" in text and "| ff_hot | 8 | -108.3 |"def test_record_lists_each_run_and_writes_the_spectrum(tmp_path):
| tt | 8 | -110.5 |" in text and "| ff_hot | 8 | -108.3 |"    tt = model_folder(tmp_path / "tt")
| tt | 8 | -110.5 |" in text and "| ff_hot | 8 | -108.3 |"    hot = model_folder(tmp_path / "ff_hot", level=-108.3)
| tt | 8 | -110.5 |" in text and "| ff_hot | 8 | -108.3 |"    spectrum = tmp_path / "spectrum.csv"
| tt | 8 | -110.5 |" in text and "| ff_hot | 8 | -108.3 |"    result, out = record(tmp_path, tt, hot, extra=("--spectrum", str(spectrum), "--isf", str(tmp_path / "isf.csv")))
| tt | 8 | -110.5 |" in text and "| ff_hot | 8 | -108.3 |"    assert result.returncode == 0, result.stderr
| tt | 8 | -110.5 |" in text and "| ff_hot | 8 | -108.3 |"    text = out.read_text()
| tt | 8 | -110.5 |" in text and "| ff_hot | 8 | -108.3 |"    assert "| tt | 8 | -110.5 |" in text and "| ff_hot | 8 | -108.3 |" in text
| tt | 8 | -110.5 |" in text and "| ff_hot | 8 | -108.3 |"    rows = spectrum.read_text().splitlines()
| tt | 8 | -110.5 |" in text and "| ff_hot | 8 | -108.3 |"    assert rows[0] == "corner,code,offset_hz,l_dbc"
| tt | 8 | -110.5 |" in text and "| ff_hot | 8 | -108.3 |"    # D = 350 rad^2/s gives -110.52 dBc/Hz at 1 MHz, and the corner C / 2D = 143 kHz adds a seventh of it
| tt | 8 | -110.5 |" in text and "| ff_hot | 8 | -108.3 |"    at_1mhz = [row for row in rows if row.startswith("tt,8,1e+06,")][0]
| tt | 8 | -110.5 |" in text and "| ff_hot | 8 | -108.3 |"    assert abs(float(at_1mhz.split(",")[3]) + 109.94) < 0.02
| tt | 8 | -110.5 |" in text and "| ff_hot | 8 | -108.3 |"
| tt | 8 | -110.5 |" in text and "| ff_hot | 8 | -108.3 |"
| tt | 8 | -110.5 |" in text and "| ff_hot | 8 | -108.3 |"def test_a_failed_run_stays_in_the_record_and_fails(tmp_path):
| tt | 8 | -110.5 |" in text and "| ff_hot | 8 | -108.3 |"    tt = model_folder(tmp_path / "tt")
| tt | 8 | -110.5 |" in text and "| ff_hot | 8 | -108.3 |"    broken = tmp_path / "ss_cold"
| tt | 8 | -110.5 |" in text and "| ff_hot | 8 | -108.3 |"    broken.mkdir()
| tt | 8 | -110.5 |" in text and "| ff_hot | 8 | -108.3 |"    (broken / "command.log").write_text("model bench failed: the kicks cannot be told apart\n")
| tt | 8 | -110.5 |" in text and "| ff_hot | 8 | -108.3 |"    result, out = record(tmp_path, tt, broken)
| tt | 8 | -110.5 |" in text and "| ff_hot | 8 | -108.3 |"    assert result.returncode == 1
| tt | 8 | -110.5 |" in text and "| ff_hot | 8 | -108.3 |"    assert "ss_cold" in out.read_text().split("## Failed runs")[1]
| tt | 8 | -110.5 |" in text and "| ff_hot | 8 | -108.3 |"
| tt | 8 | -110.5 |" in text and "| ff_hot | 8 | -108.3 |"
| tt | 8 | -110.5 |" in text and "| ff_hot | 8 | -108.3 |"def test_a_missing_log_fails(tmp_path):
| tt | 8 | -110.5 |" in text and "| ff_hot | 8 | -108.3 |"    result, out = record(tmp_path, tmp_path / "absent")
| tt | 8 | -110.5 |" in text and "| ff_hot | 8 | -108.3 |"    assert result.returncode == 1
| tt | 8 | -110.5 |" in text and "| ff_hot | 8 | -108.3 |"    assert "is missing" in out.read_text()
