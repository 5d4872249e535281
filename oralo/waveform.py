"""Measurements on sampled oscillator waveforms."""

import numpy as np


class MeasureError(ValueError):
    pass


def rising_crossings(time, signal, level=0.0):
    """Times where signal crosses level upwards, by linear interpolation."""
    above = signal >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    if len(index) == 0:
        return np.array([])
    t0, t1 = time[index], time[index + 1]
    s0, s1 = signal[index] - level, signal[index + 1] - level
    return t0 - s0 * (t1 - t0) / (s1 - s0)


def frequency(time, signal, start, stop, level=None):
    """Mean frequency over whole periods between start and stop."""
    window = (time >= start) & (time <= stop)
    if window.sum() < 8:
        raise MeasureError("too few samples in the window")
    if level is None:
        level = 0.5 * (signal[window].max() + signal[window].min())
    edges = rising_crossings(time[window], signal[window], level)
    if len(edges) < 3:
        raise MeasureError("fewer than three rising edges: no oscillation")
    return (len(edges) - 1) / (edges[-1] - edges[0]), edges


def harmonic(time, signal, edges, order):
    """Complex amplitude of harmonic order over the periods between edges.

    The phase is taken against the first edge, with a cosine convention, so a
    pure cos(w t) sampled from its rising zero crossing gives phase -90 degrees.
    """
    start, stop = edges[0], edges[-1]
    periods = len(edges) - 1
    if periods < 1:
        raise MeasureError("no whole period")
    grid = np.linspace(start, stop, 64 * periods * max(order, 1) + 1)
    values = np.interp(grid, time, signal)
    omega = 2 * np.pi * order * periods / (stop - start)
    phasor = np.exp(-1j * omega * (grid - start))
    weights = np.full(len(grid), 1.0)
    weights[0] = weights[-1] = 0.5
    return 2 * np.sum(weights * values * phasor) / (len(grid) - 1)


def peak_to_peak(time, signal, start, stop):
    window = (time >= start) & (time <= stop)
    if window.sum() < 2:
        raise MeasureError("too few samples in the window")
    return signal[window].max() - signal[window].min()


def cycle_amplitudes(time, signal):
    """Half of max minus min over each period between rising zero crossings."""
    edges = rising_crossings(time, signal, 0.0)
    result = []
    for left, right in zip(edges[:-1], edges[1:]):
        part = (time >= left) & (time < right)
        if part.sum() >= 2:
            result.append(((left + right) / 2, 0.5 * (signal[part].max() - signal[part].min())))
    return np.array(result).reshape(-1, 2)


def settling_time(time, signal, least, tolerance=0.02, final_window=20e-9):
    """Time after which every cycle's amplitude stays within tolerance of the final one.

    The final amplitude is the mean over the last final_window of the run. A run
    whose final amplitude is below least (volts) did not start, and one whose
    amplitude still drifts over that window raises.
    """
    cycles = cycle_amplitudes(time, signal)
    if len(cycles) < 10:
        raise MeasureError("fewer than ten cycles: the oscillator did not start")
    last = cycles[:, 0] >= time[-1] - final_window
    if last.sum() < 4:
        raise MeasureError("too few cycles in the final window")
    final = cycles[last, 1].mean()
    if final < least:
        raise MeasureError(f"final amplitude {final:.2g} V: the oscillator did not start")
    if np.ptp(cycles[last, 1]) > tolerance * final:
        raise MeasureError("amplitude still moves in the final window: run too short")
    outside = np.nonzero(np.abs(cycles[:, 1] - final) > tolerance * final)[0]
    if len(outside) == 0:
        return cycles[0, 0], final
    if outside[-1] + 1 >= len(cycles):
        raise MeasureError("amplitude never settles")
    return cycles[outside[-1] + 1, 0], final
