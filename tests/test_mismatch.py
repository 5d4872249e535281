import importlib.util
import statistics
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

SPEC = importlib.util.spec_from_file_location("record_mismatch", ROOT / "tools" / "record_mismatch.py")
RECORD = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(RECORD)

STARTUP = next(part for part in RECORD.PARTS if part.bench == "startup")
ROWS = [
    {"name": "startup", "figure": "startup.startup_ns", "max": 200, "unit": "ns"},
    {"name": "startup_stretch", "figure": "startup.startup_ns", "max": 50, "stretch": True},
    {"name": "amplitude_hot", "figure": "startup.amplitude_code0_v", "min": 0.5, "corners": ["ss_hot"]},
]


def make_part(build, times, samples=STARTUP.samples):
    """Run folders of the startup part, startup_ns from times by seed (None for the nominal run)."""
    folder = build / "signoff" / "mismatch.sim.startup" / "spec" / "startup"
    for seed in [None, *range(1, samples + 1)]:
        run = folder / (STARTUP.corner + ("" if seed is None else f"_sample_{seed}"))
        run.mkdir(parents=True)
        value = times.get(seed, 45.0)
        if value is None:
            text = "# code 0 gave no start-up time: no oscillation\n"
        else:
            text = f"startup_code0_ns = {value}\namplitude_code0_v = 0.57\nstartup_ns = {value}\n"
        (run / "post.log").write_text(text)
    return folder


def test_known_statistics():
    mean, deviation, least, largest = RECORD.spread([1.0, 2.0, 3.0, 4.0])
    assert mean == pytest.approx(2.5)
    assert deviation == pytest.approx(statistics.stdev([1.0, 2.0, 3.0, 4.0]))
    assert (least, largest) == (1.0, 4.0)
    assert RECORD.spread([1.0]) == (None, None, None, None)


@pytest.mark.parametrize("seed", [1, STARTUP.samples])
def test_a_failing_sample_is_found_in_either_position(tmp_path, seed):
    make_part(tmp_path, {seed: 250.0})
    samples = RECORD.read_part(tmp_path, STARTUP)
    found = RECORD.failures(STARTUP, samples, ROWS)
    assert [failed for failed, _ in found] == [seed]
    assert "outside startup (at most 200 ns)" in found[0][1]


def test_a_row_is_missed_below_its_least_and_above_its_largest():
    row = {"name": "aux", "figure": "tank.aux_ratio_min", "min": 2.85, "max": 3.15}
    assert RECORD.misses(2.84, row) and RECORD.misses(3.16, row)
    assert not RECORD.misses(2.85, row) and not RECORD.misses(3.15, row)


def test_stretch_rows_and_other_corners_are_not_applied():
    assert [row["name"] for row in RECORD.binding_rows(ROWS, "startup", "startup_ns", "ss_cold")] == ["startup"]
    assert RECORD.binding_rows(ROWS, "startup", "amplitude_code0_v", "ss_cold") == []


def test_a_sample_without_figures_fails_and_keeps_its_reason(tmp_path):
    make_part(tmp_path, {7: None})
    found = RECORD.failures(STARTUP, RECORD.read_part(tmp_path, STARTUP), ROWS)
    assert {seed for seed, _ in found} == {7}
    assert "no oscillation" in found[0][1]


def test_a_missing_sample_folder_fails(tmp_path):
    folder = make_part(tmp_path, {})
    for path in (folder / "ss_cold_sample_3").iterdir():
        path.unlink()
    (folder / "ss_cold_sample_3").rmdir()
    found = RECORD.failures(STARTUP, RECORD.read_part(tmp_path, STARTUP), ROWS)
    assert {seed for seed, _ in found} == {3}
    assert "no run" in found[0][1]


def test_a_missing_run_folder_fails(tmp_path):
    with pytest.raises(RECORD.RecordError, match="no run folder"):
        RECORD.read_part(tmp_path, STARTUP)


def test_a_garbled_figure_fails(tmp_path):
    folder = make_part(tmp_path, {})
    (folder / "ss_cold_sample_5" / "post.log").write_text("startup_ns = 4x.1\n")
    with pytest.raises(RECORD.RecordError, match="unreadable line"):
        RECORD.read_part(tmp_path, STARTUP)


def test_a_missing_time_fails(tmp_path):
    with pytest.raises(RECORD.RecordError, match="cannot be read"):
        RECORD.part_time(tmp_path, "startup")


def test_the_model_part_is_needed_unless_left_out(tmp_path):
    for part in RECORD.PARTS[:2]:
        folder = tmp_path / "signoff" / f"mismatch.sim.{part.bench}" / "spec" / part.bench
        for seed in [None, *range(1, part.samples + 1)]:
            run = folder / (part.corner + ("" if seed is None else f"_sample_{seed}"))
            run.mkdir(parents=True)
            (run / part.log).write_text("".join(f"{figure.name} = 3.0\n" for figure in part.figures))
        (tmp_path / "mismatch").mkdir(exist_ok=True)
        (tmp_path / "mismatch" / f"time_{part.bench}").write_text("10.0 1.0 12.0\n")
        (tmp_path / "mismatch" / f"status_{part.bench}").write_text("0\n")
    record = tmp_path / "mismatch.md"
    with pytest.raises(RECORD.RecordError, match="mismatch-model"):
        RECORD.write(tmp_path, False, record, root=tmp_path)
    assert RECORD.write(tmp_path, True, record, root=tmp_path)
    text = record.read_text()
    assert text.startswith("# Mismatch samples, written by `tools/record_mismatch.py`")
    assert "Not run. This record was written with `--without-model`" in text


def test_a_source_written_during_the_run_is_found(tmp_path):
    (tmp_path / "circuits").mkdir()
    (tmp_path / "circuits" / "oralo_bias.sp").write_text("* bias\n")
    written = (tmp_path / "circuits" / "oralo_bias.sp").stat().st_mtime
    assert RECORD.changed_during(written - 10, written + 10, tmp_path) == ["circuits/oralo_bias.sp"]
    assert RECORD.changed_during(written + 1, written + 10, tmp_path) == []
