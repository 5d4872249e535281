import numpy as np
import pytest

from oralo import rawfile, waveform
from rawwrite import write_raw


def sampled(frequency=2.4e9, periods=40, points=200):
    time = np.linspace(0, periods / frequency, periods * points + 1)
    return time


def test_frequency_of_a_sine():
    time = sampled()
    f, _ = waveform.frequency(time, np.sin(2 * np.pi * 2.4e9 * time + 0.3), 0, time[-1], level=0.0)
    assert f == pytest.approx(2.4e9, rel=1e-5)


def test_frequency_of_a_flat_line_fails():
    time = sampled()
    with pytest.raises(waveform.MeasureError):
        waveform.frequency(time, np.zeros_like(time), 0, time[-1], level=0.0)


def test_harmonic_amplitude_and_phase():
    time = sampled()
    omega = 2 * np.pi * 2.4e9
    signal = 0.7 * np.cos(omega * time) + 0.1 * np.cos(3 * omega * time + 0.5)
    edges = np.arange(0, 41) / 2.4e9
    first = waveform.harmonic(time, signal, edges, 1)
    third = waveform.harmonic(time, signal, edges, 3)
    assert abs(first) == pytest.approx(0.7, rel=1e-4)
    assert np.angle(first) == pytest.approx(0.0, abs=1e-4)
    assert abs(third) == pytest.approx(0.1, rel=1e-3)
    assert np.angle(third) == pytest.approx(0.5, abs=1e-3)


def test_settling_of_a_known_envelope():
    # amplitude rises as 1 - exp(-t/tau): it is within 2% from tau*ln(50) = 39.1 ns on
    tau = 10e-9
    time = np.linspace(0, 200e-9, 200 * 500 + 1)
    envelope = 0.5 * (1 - np.exp(-time / tau))
    signal = envelope * np.sin(2 * np.pi * 2.4e9 * time)
    settled, final = waveform.settling_time(time, signal, 0.1, tolerance=0.02)
    assert final == pytest.approx(0.5, rel=5e-3)
    assert settled == pytest.approx(tau * np.log(50), abs=0.5e-9)


def test_settling_fails_on_a_run_that_is_too_short():
    tau = 50e-9
    time = np.linspace(0, 100e-9, 100 * 500 + 1)
    signal = (1 - np.exp(-time / tau)) * np.sin(2 * np.pi * 2.4e9 * time)
    with pytest.raises(waveform.MeasureError):
        waveform.settling_time(time, signal, 0.1)


def test_settling_fails_on_noise_alone():
    time = np.linspace(0, 100e-9, 100 * 500 + 1)
    noise = 1e-4 * np.random.default_rng(1).standard_normal(len(time))
    with pytest.raises(waveform.MeasureError, match="did not start"):
        waveform.settling_time(time, noise, 0.1)


def test_settling_fails_without_oscillation():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(waveform.MeasureError):
        waveform.settling_time(time, np.zeros_like(time), 0.1)


def test_raw_round_trip(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    path = tmp_path / "a.raw"
    write_raw(path, {"time": time, "v(xdut.dp)": time * 2, "i(vsupply)": -time})
    vectors = rawfile.read(path)
    assert np.allclose(rawfile.vector(vectors, "xdut.dp"), time * 2)
    assert np.allclose(rawfile.vector(vectors, "i(vsupply)"), -time)


def test_raw_missing_vector_fails(tmp_path):
    path = tmp_path / "a.raw"
    write_raw(path, {"time": np.arange(5.0)})
    with pytest.raises(rawfile.RawError):
        rawfile.vector(rawfile.read(path), "xdut.dp")


def test_raw_garbled_fails(tmp_path):
    path = tmp_path / "bad.raw"
    path.write_bytes(b"Title: x\nNo. Variables: 2\nNo. Points: 10\nVariables:\n\t0\ttime\ttime\nBinary:\n\x00\x01")
    with pytest.raises(rawfile.RawError):
        rawfile.read(path)


def test_raw_cut_short_fails(tmp_path):
    path = tmp_path / "short.raw"
    write_raw(path, {"time": np.arange(10.0), "v(a)": np.arange(10.0)})
    path.write_bytes(path.read_bytes()[:-16])
    with pytest.raises(rawfile.RawError):
        rawfile.read(path)
