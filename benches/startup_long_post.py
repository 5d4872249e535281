"""Start-up over 900 ns at codes 0 and 15: the filter bypass opening and the amplitude on either side of it."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from oralo import oscillator, waveform  # noqa: E402

BEFORE = 50e-9
AFTER = 100e-9
CODES = (0, 15)


def opening(time, bypass, supply):
    """Time at which the bypass control last falls through half the supply (the bypass opens)."""
    high = bypass > 0.5 * supply
    falls = np.nonzero(high[:-1] & ~high[1:])[0]
    if len(falls) == 0 or high[-1]:
        raise waveform.MeasureError("the bypass never opens")
    return float(time[falls[-1] + 1])


def mean_amplitude(time, signal, start, stop):
    starts, values = waveform.envelope(time, signal, start, stop)
    if len(values) == 0:
        raise waveform.MeasureError(f"no amplitude between {start * 1e9:.0f} and {stop * 1e9:.0f} ns")
    return float(values.mean())


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    supply = float(os.environ["SIGNOFF_VDD"])
    for code in CODES:
        run = oscillator.Run(run_dir / f"startup_{code}.raw")
        differential = run.drain_differential()
        opened = opening(run.time, run.inner("xbias.bypass"), supply)
        if run.time[-1] - opened < AFTER + 20e-9:
            raise waveform.MeasureError("the run ends too soon after the bypass opens")
        before = mean_amplitude(run.time, differential, opened - BEFORE, opened)
        after = mean_amplitude(run.time, differential, run.time[-1] - AFTER, run.time[-1])
        settled, final = waveform.settling_time(run.time, differential, oscillator.LEAST_OSCILLATION, tolerance=0.02)
        print(f"bypass_open_code{code}_ns = {opened * 1e9:.1f}")
        print(f"amplitude_before_open_code{code}_v = {before:.4f}")
        print(f"amplitude_after_open_code{code}_v = {after:.4f}")
        print(f"amplitude_change_code{code}_pct = {100 * (after / before - 1):.3f}")
        print(f"startup_to_final_code{code}_ns = {settled * 1e9:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, KeyError, ValueError, waveform.MeasureError) as error:
        print(f"long start-up post failed: {error}", file=sys.stderr)
        sys.exit(1)
