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


def test_drift_of_a_known_envelope():
    # amplitude 0.5 (1 - 0.1 exp(-t/tau)): between the means over 300-320 ns and 380-400 ns
    # it grows by the closed form's ratio, and a flat envelope gives no drift
    tau = 100e-9
    time = np.linspace(0, 400e-9, 400 * 500 + 1)
    envelope = 0.5 * (1 - 0.1 * np.exp(-time / tau))
    signal = envelope * np.sin(2 * np.pi * 2.4e9 * time)

    def mean(start, stop):
        grid = np.linspace(start, stop, 2001)
        return np.mean(0.5 * (1 - 0.1 * np.exp(-grid / tau)))

    expected = mean(380e-9, 400e-9) / mean(300e-9, 320e-9) - 1
    assert waveform.amplitude_drift(time, signal) == pytest.approx(expected, rel=0.05)
    flat = 0.5 * np.sin(2 * np.pi * 2.4e9 * time)
    assert abs(waveform.amplitude_drift(time, flat)) < 1e-5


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


def skewed(rise_share, periods=20, frequency=2.4e9, points=400):
    """Triangle wave that rises over rise_share of each period and falls over the rest."""
    time = np.linspace(0, periods / frequency, periods * points + 1)
    phase = (time * frequency) % 1.0
    signal = np.where(phase < rise_share, phase / rise_share, (1 - phase) / (1 - rise_share))
    return time, signal - 0.5


def test_slew_ratio_of_a_sine_is_one():
    time = sampled()
    assert waveform.slew_ratio(time, np.sin(2 * np.pi * 2.4e9 * time)) == pytest.approx(1.0, abs=1e-3)


@pytest.mark.parametrize("rise_share, ratio", [(0.25, 3.0), (0.75, 1 / 3)])
def test_slew_ratio_of_a_skewed_triangle_in_both_orders(rise_share, ratio):
    time, signal = skewed(rise_share)
    assert waveform.slew_ratio(time, signal) == pytest.approx(ratio, rel=0.02)


def test_flat_shares_of_a_sine_are_equal_and_known():
    # within 5 % of the swing of a peak is |phase| < acos(0.9) of each period
    time = sampled()
    top, bottom = waveform.flat_shares(time, np.sin(2 * np.pi * 2.4e9 * time))
    assert top == pytest.approx(np.arccos(0.9) / np.pi, abs=0.005)
    assert bottom == pytest.approx(top, abs=0.005)


@pytest.mark.parametrize("flat_top", [True, False])
def test_flat_shares_tell_top_from_bottom(flat_top):
    time = sampled()
    wave = np.sin(2 * np.pi * 2.4e9 * time)
    clipped = np.minimum(wave, 0.6) if flat_top else np.maximum(wave, -0.6)
    top, bottom = waveform.flat_shares(time, clipped)
    wide, narrow = (top, bottom) if flat_top else (bottom, top)
    assert wide > 2 * narrow


def test_flat_shares_of_a_flat_line_fail():
    time = sampled()
    with pytest.raises(waveform.MeasureError):
        waveform.flat_shares(time, np.zeros_like(time))


@pytest.mark.parametrize("drift", [2e15, -2e15])
def test_frequency_drift_of_a_chirp_in_both_directions(drift):
    # a linear chirp f(t) = f0 + drift t, drift in Hz/s (2e15 Hz/s is 2 MHz/ns)
    time = np.linspace(0, 20e-9, 200001)
    phase = 2 * np.pi * (2.4e9 * time + 0.5 * drift * time ** 2)
    measured = waveform.frequency_drift(time, np.sin(phase), 0, time[-1])
    assert measured == pytest.approx(drift, rel=0.03)


def kicked(tau, growth=None, periods_ns=12.0):
    """A 9 GHz common-mode ring of time constant tau (negative grows) after a kick at 1 ns."""
    time = np.linspace(0, periods_ns * 1e-9, 120001)
    after = np.clip(time - 1e-9, 0, None)
    common = 0.45 + np.where(time > 1e-9, 0.01 * np.exp(-after / tau) * np.sin(2 * np.pi * 9e9 * after), 0.0)
    differential = np.zeros_like(time)
    if growth is not None:
        # a differential mode growing from 1 uV with the 2f0 ripple it puts on the common mode
        amplitude = np.minimum(1e-6 * np.exp(after / growth), 0.6)
        differential = amplitude * np.sin(2 * np.pi * 2.4e9 * time)
        common = common + 0.1 * amplitude * np.cos(2 * np.pi * 4.8e9 * time)
    return time, common, differential


@pytest.mark.parametrize("tau", [2e-9, 8e-9])
def test_common_mode_fall_of_a_known_decay(tau):
    time, common, differential = kicked(tau)
    fall, _ = waveform.common_mode_fall(time, common, differential, 1e-9)
    assert fall == pytest.approx(np.exp(-10e-9 / tau), rel=0.1)


def test_common_mode_fall_of_a_growing_ring_is_above_one():
    time, common, differential = kicked(-20e-9)
    fall, _ = waveform.common_mode_fall(time, common, differential, 1e-9)
    assert fall == pytest.approx(np.exp(0.5), rel=0.05)


def test_common_mode_fall_ignores_the_ripple_of_a_growing_differential_mode():
    time, common, differential = kicked(3e-9, growth=0.6e-9)
    fall, span = waveform.common_mode_fall(time, common, differential, 1e-9)
    assert fall == pytest.approx(np.exp(-10 / 3), rel=0.15)
    assert span < 10e-9


def test_common_mode_fall_needs_a_kick():
    time, common, differential = kicked(2e-9)
    with pytest.raises(waveform.MeasureError):
        waveform.common_mode_fall(time, np.full_like(time, 0.45), differential, 1e-9)


def dipped(depths, centres, width=20e-9, stop=400e-9, frequency=2.4e9):
    """A 0.35 V sine whose amplitude falls to each depth (share of 0.35 V) in a gaussian notch at each centre."""
    time = np.linspace(0, stop, int(stop * 1e12 / 2) + 1)
    share = np.ones_like(time)
    for depth, centre in zip(depths, centres):
        share -= (1 - depth) * np.exp(-0.5 * ((time - centre) / width) ** 2)
    return time, 0.35 * share * np.sin(2 * np.pi * frequency * time)


def test_envelope_of_a_sine_is_its_amplitude():
    time = np.linspace(0, 50e-9, 25001)
    starts, values = waveform.envelope(time, 0.35 * np.sin(2 * np.pi * 2.2e9 * time), 10e-9, 50e-9)
    assert len(starts) == 80
    assert starts[0] == pytest.approx(10e-9)
    assert values == pytest.approx(np.full(80, 0.35), rel=2e-3)


def test_amplitude_dip_of_a_known_notch():
    time, signal = dipped([0.4], [150e-9])
    share, when, final = waveform.amplitude_dip(time, signal, 100e-9, 0.05)
    assert share == pytest.approx(0.4, abs=0.01)
    assert when == pytest.approx(50e-9, abs=1e-9)
    assert final == pytest.approx(0.35, rel=0.01)


@pytest.mark.parametrize("depths, deepest", [((0.3, 0.6), 120e-9), ((0.6, 0.3), 200e-9)])
def test_amplitude_dip_picks_the_deeper_notch_in_both_orders(depths, deepest):
    time, signal = dipped(depths, [120e-9, 200e-9])
    share, when, _ = waveform.amplitude_dip(time, signal, 100e-9, 0.05)
    assert share == pytest.approx(0.3, abs=0.01)
    assert when == pytest.approx(deepest - 100e-9, abs=1e-9)


def test_amplitude_dip_ignores_a_notch_before_start():
    time, signal = dipped([0.2, 0.7], [60e-9, 200e-9])
    share, _, _ = waveform.amplitude_dip(time, signal, 100e-9, 0.05)
    assert share == pytest.approx(0.7, abs=0.01)


def test_amplitude_dip_of_a_stopped_oscillator_is_near_zero():
    time, signal = dipped([1.0], [0.0])
    signal = np.where((time > 150e-9) & (time < 190e-9), 1e-3 * signal, signal)
    share, when, _ = waveform.amplitude_dip(time, signal, 100e-9, 0.05)
    assert share < 0.005
    assert 50e-9 <= when <= 90e-9


def test_amplitude_dip_fails_on_a_short_run():
    time, signal = dipped([0.5], [150e-9], stop=180e-9)
    with pytest.raises(waveform.MeasureError):
        waveform.amplitude_dip(time, signal, 100e-9, 0.05)


def test_amplitude_dip_fails_on_a_flat_line():
    time = np.linspace(0, 400e-9, 200001)
    with pytest.raises(waveform.MeasureError, match="stopped"):
        waveform.amplitude_dip(time, np.zeros_like(time), 100e-9, 0.05)


def test_amplitude_dip_fails_when_the_oscillator_stops_for_good():
    # a share of two small amplitudes would read near one, so a dead end must fail instead
    time, signal = dipped([1.0], [0.0])
    signal = np.where(time > 150e-9, 1e-3 * signal, signal)
    with pytest.raises(waveform.MeasureError, match="stopped"):
        waveform.amplitude_dip(time, signal, 100e-9, 0.05)


def test_amplitude_dip_fails_on_nan():
    time, signal = dipped([0.5], [150e-9])
    signal[1000] = np.nan
    with pytest.raises(waveform.MeasureError, match="nan"):
        waveform.amplitude_dip(time, signal, 100e-9, 0.05)


def stepped(shift, tau=50e-9, step=100e-9, final=2.44e9, stop=500e-9):
    """A carrier that jumps to final + shift at step and relaxes to final with time constant tau."""
    time = np.linspace(0, stop, int(stop * 1e12 / 2) + 1)
    after = np.clip(time - step, 0, None)
    cycles = final * time + np.where(time < step, shift * (time - step), shift * tau * (1 - np.exp(-after / tau)))
    return time, np.sin(2 * np.pi * cycles)


@pytest.mark.parametrize("shift", [100e6, -100e6])
def test_frequency_settling_of_a_known_relaxation_in_both_directions(shift):
    # the last 100 ns hold a mean offset of 0.5 (exp(-6) - exp(-8)) shift, 0.107 MHz, and a 5 ns
    # window starting at u one near exp(-(u + 2.5 ns) / 50 ns) shift, within 1 MHz of it from 225 ns
    time, signal = stepped(shift)
    settle, final = waveform.frequency_settling(time, signal, 100e-9)
    assert final == pytest.approx(2.44e9 + shift * 0.5 * (np.exp(-6) - np.exp(-8)), abs=0.01e6)
    assert settle == pytest.approx(225e-9, abs=0.1e-9)


def test_frequency_settling_counts_a_stopped_stretch_as_unsettled():
    time, signal = stepped(0.0)
    signal = np.where((time > 140e-9) & (time < 180e-9), 0.0, signal)
    settle, _ = waveform.frequency_settling(time, signal, 100e-9)
    assert settle == pytest.approx(80e-9, abs=0.1e-9)


def test_frequency_settling_of_a_steady_carrier_is_zero():
    time, signal = stepped(0.0)
    settle, final = waveform.frequency_settling(time, signal, 100e-9)
    assert settle == 0.0
    assert final == pytest.approx(2.44e9, abs=0.1e6)


def test_frequency_settling_fails_while_the_carrier_still_moves():
    time, signal = stepped(100e6, tau=400e-9)
    with pytest.raises(waveform.MeasureError, match="never settles"):
        waveform.frequency_settling(time, signal, 100e-9)


def test_frequency_settling_fails_on_a_flat_line():
    time = np.linspace(0, 400e-9, 200001)
    with pytest.raises(waveform.MeasureError):
        waveform.frequency_settling(time, np.zeros_like(time), 100e-9)


def test_frequency_settling_fails_on_unequal_lengths():
    time, signal = stepped(0.0)
    with pytest.raises(waveform.MeasureError, match="length"):
        waveform.frequency_settling(time, signal[:-1], 100e-9)


@pytest.mark.parametrize("values", [[5, 0, 3, 0, 0], [3, 0, 5, 0, 0]])
def test_settled_from_takes_the_last_excursion_in_both_orders(values):
    starts = np.arange(5) * 5e-9
    assert waveform.settled_from(starts, values, 0.0, 1.0) == pytest.approx(15e-9)


def test_settled_from_counts_nan_as_outside():
    starts = np.arange(4) * 5e-9
    assert waveform.settled_from(starts, [0, np.nan, 0, 0], 0.0, 1.0) == pytest.approx(10e-9)
