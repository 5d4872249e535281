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


def amplitude_drift(time, signal, span=100e-9, window=20e-9):
    """Relative change of the mean cycle amplitude over the last span of the run.

    The mean over the first window of that span is compared with the mean over the
    run's last window, so a positive figure means the amplitude still grows.
    """
    cycles = cycle_amplitudes(time, signal)
    end = time[-1]
    first = (cycles[:, 0] >= end - span) & (cycles[:, 0] < end - span + window)
    last = cycles[:, 0] >= end - window
    if first.sum() < 4 or last.sum() < 4:
        raise MeasureError(f"too few cycles in the last {span * 1e9:.0f} ns")
    return float(cycles[last, 1].mean() / cycles[first, 1].mean() - 1)


def falling_crossings(time, signal, level=0.0):
    return rising_crossings(time, -np.asarray(signal), -level)


def slew_ratio(time, signal):
    """Mean rising slope over mean falling slope at the mid-level crossings."""
    level = 0.5 * (np.max(signal) + np.min(signal))
    slope = np.gradient(signal, time)
    rises = rising_crossings(time, signal, level)
    falls = falling_crossings(time, signal, level)
    if len(rises) < 2 or len(falls) < 2:
        raise MeasureError("fewer than two edges of each kind")
    rise = np.mean(np.interp(rises, time, slope))
    fall = -np.mean(np.interp(falls, time, slope))
    if rise <= 0 or fall <= 0:
        raise MeasureError("an edge has no slope")
    return float(rise / fall)


def flat_shares(time, signal, fraction=0.05):
    """Shares of time within fraction of the peak-to-peak swing of the top and of the bottom.

    The time is taken over whole periods between the first and last rising mid-level crossings.
    """
    top, bottom = np.max(signal), np.min(signal)
    level = 0.5 * (top + bottom)
    edges = rising_crossings(time, signal, level)
    if len(edges) < 2:
        raise MeasureError("no whole period")
    grid = np.linspace(edges[0], edges[-1], 256 * (len(edges) - 1) + 1)
    values = np.interp(grid, time, signal)
    band = fraction * (top - bottom)
    return float(np.mean(values >= top - band)), float(np.mean(values <= bottom + band))


def frequency_drift(time, signal, start, stop, level=0.0):
    """Change of the mean frequency from the first to the second half of a window, in Hz/s."""
    middle = 0.5 * (start + stop)
    first, _ = frequency(time, signal, start, middle, level)
    second, _ = frequency(time, signal, middle, stop, level)
    return (second - first) / (middle - start)


def common_mode_fall(time, common, differential, start, horizon=10e-9, window=0.25e-9, quiet=0.1, floor=0.01):
    """Factor by which the common-mode envelope falls over horizon after a kick at start.

    The envelope is half the peak-to-peak common mode in each window. A line is
    fitted to its logarithm from the first window after the kick until the
    differential swing grows past quiet times the first envelope (its 2f0
    ripple would then read as common mode), the envelope falls below floor
    times its first value (that window is the last one used), or
    horizon ends. A growing envelope gives a factor
    above one.
    """
    centres, envelope, differential_swing = [], [], []
    edge = start + window
    while edge + window <= min(start + horizon, time[-1]) + 1e-15:
        part = (time >= edge) & (time < edge + window)
        if part.sum() < 4:
            raise MeasureError("too few samples in an envelope window")
        centres.append(edge + window / 2)
        envelope.append(0.5 * np.ptp(common[part]))
        differential_swing.append(0.5 * np.ptp(differential[part]))
        edge += window
    if len(envelope) < 3 or envelope[0] <= 0:
        raise MeasureError("no common-mode envelope after the kick")
    first = envelope[0]
    used = 1
    while used < len(envelope) and differential_swing[used] < quiet * first:
        used += 1
        if envelope[used - 1] < floor * first:
            break
    if used < 2:
        raise MeasureError("the differential mode grows before the common mode can be read")
    slope, _ = np.polyfit(np.asarray(centres[:used]), np.log(np.asarray(envelope[:used])), 1)
    return float(np.exp(slope * horizon)), float(centres[used - 1] - start)


def window_starts(start, stop, window):
    """Starts of the whole windows of length window that fit between start and stop."""
    count = int(np.floor((stop - start) / window + 1e-6))
    return start + window * np.arange(max(count, 0))


def finite_pair(time, signal):
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    if time.shape != signal.shape:
        raise MeasureError("time and signal differ in length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasureError("the waveform holds nan or inf")
    return time, signal


def envelope(time, signal, start, stop, window=0.5e-9):
    """Half the peak-to-peak of signal in each whole window from start to stop.

    A window must be longer than one period, so that it holds both a crest and a trough.
    """
    time, signal = finite_pair(time, signal)
    starts = window_starts(start, stop, window)
    if len(starts) == 0:
        raise MeasureError("no whole window between start and stop")
    lefts = np.searchsorted(time, starts)
    rights = np.searchsorted(time, starts + window)
    values = np.empty(len(starts))
    for index, (left, right) in enumerate(zip(lefts, rights)):
        if right - left < 4:
            raise MeasureError("too few samples in an envelope window")
        values[index] = 0.5 * np.ptp(signal[left:right])
    return starts, values


def amplitude_dip(time, signal, start, least, window=0.5e-9, final_window=100e-9):
    """Least amplitude after start as a share of the final amplitude.

    The final amplitude is the mean over the windows in the last final_window of
    the run, and one below least (volts) means that the oscillator stopped.
    Returns the share, the time of the least window after start, and the final
    amplitude.
    """
    stop = float(time[-1])
    if stop - start < final_window + window:
        raise MeasureError("the run ends too soon after start")
    starts, values = envelope(time, signal, start, stop, window)
    final = float(values[starts >= stop - final_window].mean())
    if not final >= least:
        raise MeasureError(f"final amplitude {final:.2g} V: the oscillator stopped")
    least = int(np.argmin(values))
    return float(values[least] / final), float(starts[least] - start), final


def window_frequencies(time, signal, start, stop, window=5e-9, level=0.0):
    """Mean frequency in each whole window from start to stop, nan where a window holds no oscillation."""
    time, signal = finite_pair(time, signal)
    starts = window_starts(start, stop, window)
    values = np.full(len(starts), np.nan)
    for index, left in enumerate(starts):
        try:
            values[index], _ = frequency(time, signal, left, left + window, level)
        except MeasureError:
            pass
    return starts, values


def settled_from(starts, values, final, tolerance):
    """Start of the first window from which every value stays within tolerance of final.

    A nan value (a window with nothing to measure) counts as outside.
    """
    outside = ~(np.abs(np.asarray(values, dtype=float) - final) <= tolerance)
    if len(outside) == 0:
        raise MeasureError("no windows to judge")
    if outside[-1]:
        raise MeasureError("never settles within the run")
    late = np.nonzero(outside)[0]
    return float(starts[0] if len(late) == 0 else starts[late[-1] + 1])


def frequency_settling(time, signal, start, tolerance=1e6, window=5e-9, final_window=100e-9, level=0.0):
    """Time after start from which the frequency of every window stays within tolerance (Hz) of its final value.

    The final frequency is the mean over whole periods in the last final_window
    of the run. Returns the settling time and the final frequency.
    """
    time, signal = finite_pair(time, signal)
    stop = float(time[-1])
    if stop - start < final_window + window:
        raise MeasureError("the run ends too soon after start")
    final, _ = frequency(time, signal, stop - final_window, stop, level)
    starts, values = window_frequencies(time, signal, start, stop, window, level)
    return settled_from(starts, values, final, tolerance) - start, float(final)
