import numpy as np
import pytest

from oralo import isf, waveform

CARRIER = 2.4e9
PERIOD = 1 / CARRIER
OMEGA = 2 * np.pi * CARRIER
# a kick moves the phase by its ISF times this share of q_max
SHARE = 0.03
RECOVERY = 0.8e-9
# 0.005 MHz/ns, the unpreset drift that the model must fit out
DRIFT = 2 * np.pi * 5e12


def kick_times(count=16, start=5e-9):
    spacing = 10 * PERIOD + PERIOD / count
    return start + PERIOD / (2 * count) + spacing * np.arange(count)


def synthetic(gamma, kicks, stop=80e-9, tail=-0.5):
    """Crossings of an oscillator whose lasting phase step at phase x is gamma(x) SHARE."""
    steps = []

    def phase(t):
        total = OMEGA * t + 0.5 * DRIFT * t ** 2
        for kick, step in zip(kicks, steps):
            if t > kick:
                total += step + tail * step * np.exp(-(t - kick) / RECOVERY)
        return total

    # each kick sees the phase that the kicks before it left
    for kick in kicks:
        steps.append(gamma(phase(kick) % (2 * np.pi)) * SHARE)

    times, kinds = [], []
    n = 1
    while True:
        t = n * np.pi / OMEGA
        for _ in range(50):
            t -= (phase(t) - n * np.pi) / (OMEGA + DRIFT * t)
        if t > stop:
            break
        times.append(t)
        kinds.append(1.0 if n % 2 == 0 else -1.0)
        n += 1
    return np.array(times), np.array(kinds), np.array(steps)


def measured_dc(gamma, kicks=None):
    kicks = kick_times() if kicks is None else kicks
    times, kinds, _ = synthetic(gamma, kicks)
    steps, recovery, residual, period = isf.phase_steps(times, kinds, kicks)
    phases = isf.kick_phases(times, kinds, kicks, period)
    model = isf.Isf(phases, steps / SHARE)
    return model, recovery


def square(x):
    """A symmetric square wave with soft edges, since 16 kicks cannot place a hard edge."""
    return np.tanh(3 * np.sin(x))


def edges(rise, fall):
    """ISF of a wave with edges of rise and fall turns: a raised-cosine bump on each edge.

    A kick's step goes as 1/slope, so each bump's height goes as its edge's
    length, positive on the rise, and the DC term is (rise^2 - fall^2) pi.
    """
    def bump(x, centre, width):
        offset = (x - centre + np.pi) % (2 * np.pi) - np.pi
        return np.where(np.abs(offset) < width / 2, 0.5 * (1 + np.cos(2 * np.pi * offset / width)), 0.0)

    def gamma(x):
        return (2 * np.pi * rise * bump(x, 0.0, 2 * np.pi * rise)
                - 2 * np.pi * fall * bump(x, np.pi, 2 * np.pi * fall))
    return gamma, np.pi * (rise ** 2 - fall ** 2)


def test_sine_has_no_dc_term():
    model, recovery = measured_dc(np.sin)
    assert model.rms == pytest.approx(np.sqrt(0.5), rel=0.02)
    assert abs(model.dc) < 0.005
    assert recovery == pytest.approx(RECOVERY, rel=0.25)


def test_symmetric_square_has_no_dc_term():
    model, _ = measured_dc(square)
    assert abs(model.dc) < 0.01
    assert model.rms > 0.8


@pytest.mark.parametrize("rise, fall", [(0.25, 0.5), (0.5, 0.25)])
def test_edge_asymmetry_gives_its_dc_term_in_both_orders(rise, fall):
    gamma, expected = edges(rise, fall)
    model, _ = measured_dc(gamma)
    assert model.dc == pytest.approx(expected, rel=0.05)
    assert np.sign(model.dc) == np.sign(rise - fall)


def test_drift_alone_gives_no_steps():
    kicks = kick_times()
    times, kinds, _ = synthetic(lambda x: 0.0, kicks)
    steps, _, _, _ = isf.phase_steps(times, kinds, kicks)
    assert np.max(np.abs(steps)) < 1e-5


def test_phase_of_kicks_steps_by_a_sixteenth():
    kicks = kick_times()
    times, kinds, _ = synthetic(lambda x: 0.0, kicks)
    phases = isf.kick_phases(times, kinds, kicks, PERIOD)
    assert np.diff(np.unwrap(phases)) == pytest.approx(np.full(15, 2 * np.pi / 16), abs=0.02)


def test_missed_crossing_fails():
    time = np.linspace(0, 10 * PERIOD, 20001)
    signal = np.sin(OMEGA * time)
    # a glitch adds a rising and a falling crossing inside one half period
    signal[(time > 3.1 * PERIOD) & (time < 3.2 * PERIOD)] = -0.5
    with pytest.raises(waveform.MeasureError):
        isf.crossings(time, signal)


def test_single_pole_node_is_read_at_its_settled_change():
    # frequency steps by 1 MHz through one pole of 10 ns at 20 ns, as a bias tap does
    step, tau, change = 20e-9, 10e-9, 1e6
    time = np.arange(0, 70e-9, 2e-12)
    frequency = CARRIER + np.where(time > step, change * (1 - np.exp(-(time - step) / tau)), 0.0)
    signal = np.sin(2 * np.pi * np.cumsum(frequency) * 2e-12)
    found, fitted = isf.settled_change(time, signal, step, step - 5e-9, step + 40e-9)
    assert found == pytest.approx(change, rel=0.03)
    assert fitted == pytest.approx(tau, rel=0.3)
    # a 4 ns wait, as a kick train allows, reads a third of it
    early, _ = waveform.frequency(time, signal, step, step + 4e-9, level=0.0)
    assert early - CARRIER < 0.4 * change
