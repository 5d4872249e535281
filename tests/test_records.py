import dataclasses
import importlib
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import records

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "records"
FINISHED = 1798000000
LEAST = {"name": "swing", "min": 0.9}
MOST = {"name": "startup", "max": 200, "unit": "ns"}


def test_a_known_table():
    assert records.table(["Step", "Share", "Carrier (GHz)"], [["7 to 8", 0.748, ""], ["8 to 7", "not measured", 2.3991]]) == [
        "| Step | Share | Carrier (GHz) |",
        "|---|---|---|",
        "| 7 to 8 | 0.748 |  |",
        "| 8 to 7 | not measured | 2.3991 |",
    ]


def test_a_row_that_does_not_fit_its_headings_fails():
    with pytest.raises(records.RecordError, match="2 cells under 3 headings"):
        records.table(["Step", "Share", "Carrier"], [["7 to 8", 0.748]])


def test_cells_and_limits():
    assert records.cell(2.44641, "{:.4f}") == "2.4464"
    assert records.cell(None, "{:.4f}", "failed") == "failed"
    assert records.limit_text(LEAST) == "at least 0.9"
    assert records.limit_text(MOST) == "at most 200 ns"
    assert records.limit_text({"min": 2.4, "max": 2.48, "unit": "GHz"}) == "2.4 to 2.48 GHz"


def test_a_figure_misses_below_its_least_and_above_its_largest():
    row = {"name": "aux", "min": 2.85, "max": 3.15}
    assert records.misses(2.84, row) and records.misses(3.16, row)
    assert not records.misses(2.85, row) and not records.misses(3.15, row)
    assert records.margin(3.0, row) == pytest.approx(0.15)
    with pytest.raises(records.RecordError, match="neither min nor max"):
        records.margin(3.0, {"name": "aux"})


@pytest.mark.parametrize("values", [{"tt": 1.04, "ss_cold": 0.93}, {"ss_cold": 0.93, "tt": 1.04}])
def test_the_worst_is_the_least_against_a_min_in_either_order(values):
    assert records.worst(values, LEAST) == ("ss_cold", 0.93)


@pytest.mark.parametrize("values", [{"tt": 116.6, "ff_hot": 17.2}, {"ff_hot": 17.2, "tt": 116.6}])
def test_the_worst_is_the_largest_against_a_max_in_either_order(values):
    assert records.worst(values, MOST) == ("tt", 116.6)


def test_the_worst_of_a_range_is_the_nearest_bound():
    row = {"min": 2.85, "max": 3.15}
    assert records.worst({"low": 2.90, "high": 3.12}, row) == ("high", 3.12)
    assert records.worst({"high": 3.12, "low": 2.86}, row) == ("low", 2.86)


def test_unmeasured_values_are_not_the_worst():
    assert records.worst({"tt": None, "ss_cold": 0.95}, LEAST) == ("ss_cold", 0.95)
    assert records.worst({"tt": None}, LEAST) is None


def test_figures_and_reasons_from_a_log(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("Doing analysis at TEMP = 27.000000\nf_code0_ghz = 2.1718\nswing_ratio = 1.0437\n"
                   "swing_ratio = nan\n# code 8 gave no swing: no oscillation\nvtop_v = -4.9e-3\n")
    figures, reasons = records.read_log(log, reason=re.compile(r"^# code (\d+) gave no (\w+): (.*)$"))
    assert figures == {"f_code0_ghz": 2.1718, "vtop_v": -0.0049}
    assert [match.groups() for match in reasons] == [("8", "swing", "no oscillation")]
    assert records.read_log(log, text=True)[0]["f_code0_ghz"] == "2.1718"


def test_a_garbled_figure_fails_where_it_is_wanted(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("f_code0_ghz = 2.1x\nstartup_ns = 45.1\n")
    assert records.read_log(log)[0] == {"startup_ns": 45.1}
    with pytest.raises(records.RecordError, match="post.log:1: unreadable line"):
        records.read_log(log, names={"f_code0_ghz"})
    with pytest.raises(records.RecordError, match="unreadable line"):
        records.read_log(log, every_line=True)


def test_a_stray_line_fails_when_every_line_is_read(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("f_code0_ghz = 2.1718\nTraceback (most recent call last):\n")
    with pytest.raises(records.RecordError, match="post.log:2"):
        records.read_log(log, every_line=True)


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(records.RecordError, match="cannot be read"):
        records.read_log(tmp_path / "post.log")


def test_cpu_time_of_a_failed_command(tmp_path):
    path = tmp_path / "time"
    path.write_text("Command exited with non-zero status 1\n3300.1 35.4 3330.2\n")
    cpu, wall, ended = records.read_time(path)
    assert (cpu, wall) == pytest.approx((3335.5, 3330.2))
    with pytest.raises(records.RecordError, match="older than the run"):
        records.read_time(path, after=ended + 10)


def test_a_missing_or_garbled_time_fails(tmp_path):
    with pytest.raises(records.RecordError, match="cannot be read"):
        records.read_time(tmp_path / "time")
    (tmp_path / "time").write_text("3300.1 35.4\n")
    with pytest.raises(records.RecordError, match="cannot be read"):
        records.read_time(tmp_path / "time")


def test_cpu_time_of_several_runs(tmp_path):
    (tmp_path / "time_low").write_text("100.0 20.0 130.0\n")
    (tmp_path / "time_high").write_text("200.0 10.0 220.0\n")
    paths = {part: tmp_path / f"time_{part}" for part in ("low", "high", "corners")}
    assert records.read_times(paths) == (pytest.approx(330.0), 220.0, ["corners"])
    assert records.minutes(330.0) == "5.5"


def test_a_needed_figure_must_be_there_and_finite(tmp_path):
    figures = {"density_pa": 24.8, "ratio": -0.1, "drift": float("inf")}
    assert records.need(figures, "density_pa", "bench at tt", positive=True) == 24.8
    with pytest.raises(records.RecordError, match="bench at tt prints no startup_ns"):
        records.need(figures, "startup_ns", "bench at tt")
    with pytest.raises(records.RecordError, match="drift = inf"):
        records.need(figures, "drift", "bench at tt")
    with pytest.raises(records.RecordError, match="ratio = -0.1"):
        records.need(figures, "ratio", "bench at tt", positive=True)


def test_several_logs_with_one_missing(tmp_path):
    (tmp_path / "run.log").write_text("swing_ratio = 1.01\nf_code0_ghz = 2.17\n")
    (tmp_path / "post.log").write_text("swing_ratio = 1.04\n")
    paths = [tmp_path / name for name in ("run.log", "post.log", "command.log")]
    assert records.read_logs(paths) == ({"swing_ratio": 1.04, "f_code0_ghz": 2.17}, [tmp_path / "command.log"])


def test_the_state_that_make_saved(tmp_path):
    path = tmp_path / "state_model"
    assert records.saved_state(path) is None
    path.write_text("3ad9551\n M circuits/oralo_bias.sp\n?? benches/modulation.sp\n")
    assert records.saved_state(path) == ("3ad9551", ["circuits/oralo_bias.sp", "benches/modulation.sp"])
    path.write_text("3ad9551\n")
    assert records.saved_state(path) == ("3ad9551", [])


def test_words_listed_in_a_sentence():
    assert records.spoken(["pair"]) == "pair"
    assert records.spoken(["pair", "bank", "varactor"]) == "pair, bank and varactor"
    assert records.spoken(["circuits/", "layout/"], "or") == "circuits/ or layout/"


def test_a_failed_record_exits_with_its_reason(capsys):
    def main():
        raise records.RecordError("no run under build/signoff")
    with pytest.raises(SystemExit) as raised:
        records.exit_with(main)
    assert raised.value.code == 1
    assert "record failed: no run under build/signoff" in capsys.readouterr().err


def test_the_tree_state_names_its_paths(monkeypatch):
    monkeypatch.setattr(records, "git", lambda *words: "3ad9551" if words[0] == "rev-parse" else "")
    assert records.tree_state(("circuits", "layout", "benches")).endswith(
        "at commit 3ad9551 with no changes under circuits/, layout/ or benches/.")


def test_the_tree_state_without_git(monkeypatch):
    def broken(*words):
        raise subprocess.CalledProcessError(128, ["git", *words])
    monkeypatch.setattr(records, "git", broken)
    assert records.commit() is None
    assert records.tree_state(["circuits"], "under circuits/") == (
        "The state of the work tree could not be read when this record was written.")


# every record, written again from the small case of run folders under tests/cases/records

def regenerate(root, monkeypatch):
    shutil.copytree(CASE / "run_folders", root / "build")
    (root / "runs").mkdir()
    for path in (root / "build").rglob("*"):
        # a run's command file is written 100 s before its logs
        when = FINISHED - 100 if path.name.endswith(".cmd") else FINISHED
        os.utime(path, (when, when))

    def no_git(*words):
        raise OSError("no git here")
    monkeypatch.setattr(records, "git", no_git)

    def load(name, **paths):
        module = importlib.import_module(name)
        for key, value in paths.items():
            monkeypatch.setattr(module, key, root / value if isinstance(value, str) else value)
        return module

    signoff = "build/signoff"
    assert load("record_run", ROOT="", SPEC=f"{signoff}/oralo/spec", RECORD="runs/figures.md").main() == 0
    assert load("record_codestep", ROOT="", RUNS=signoff, TIMES="build/codestep", RECORD="runs/codestep.md").main() == 0
    assert load("record_crossings", ROOT="", RUNS=signoff, RECORD="runs/crossings.md").main() == 0
    assert load("record_tuning_curves", ROOT="", RUNS=signoff, TIMES="build/tuning_curves",
                RECORD="runs/tuning_curves.md", TABLE="runs/tuning_curves.csv").main() == 1
    assert load("record_noise_sources", ROOT="", RUNS=signoff, RECORD="runs/noise_sources.md",
                CORNERS=("tt",)).main() == 0
    mismatch = load("record_mismatch")
    monkeypatch.setattr(mismatch, "PARTS", tuple(dataclasses.replace(part, samples=2) for part in mismatch.PARTS))
    assert not mismatch.write(root / "build", False, root / "runs" / "mismatch.md", root=root)
    model = load("record_model", stamp=lambda: "2026-12-23 04:30 UTC")
    folders = [str(root / signoff / "model" / "spec" / "model" / corner) for corner in ("tt", "ss_cold")]
    monkeypatch.setattr(sys, "argv", ["record_model.py", str(root / "runs" / "model_codes.md"), *folders,
                                      "--command", "make model-codes", "--spectrum", str(root / "runs" / "model_spectrum.csv")])
    assert model.main() == 1
    assert load("record_startup_long", ROOT="", RUN=f"{signoff}/startup_long.sim.startup_long/spec/startup_long",
                RECORD="runs/startup_long.md").main() == 0
    assert load("record_df_di", BUILD="build", RECORD="runs/df_di_check.md", stamp=lambda: "2026-12-23 04:30 UTC").main() == 1
    return {path.name: path.read_text().replace(str(root), "ROOT") for path in sorted((root / "runs").iterdir())}


def test_every_record_is_written_as_before(tmp_path, monkeypatch):
    written = regenerate(tmp_path, monkeypatch)
    expected = sorted(path.name for path in (CASE / "expected").iterdir())
    assert sorted(written) == expected
    for name in expected:
        assert written[name] == (CASE / "expected" / name).read_text(), name
