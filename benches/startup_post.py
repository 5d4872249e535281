"""Start-up time, from the supply ramp's start to the amplitude settling within 2% of its settled
value, and the largest |Vgs| or |Vgd| of any sg13_lv device over the whole run.

The settled value is the mean amplitude over the run's last 20 ns, taken only when the
amplitude moves by less than 0.2 % over the run's last 100 ns, so that the head's line has
settled. startup_ns is printed only when both codes start and settle, so a code that does
not fails the rows as not measured; the peak voltage is printed for every code run.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from oralo import oscillator, waveform  # noqa: E402

CODES = (0, 15)
# the amplitude may move by at most this much over the run's last 100 ns
DRIFT = 0.002


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    net = oscillator.run_netlist(run_dir)
    times, peaks = [], []
    for code in CODES:
        run = oscillator.Run(run_dir / f"startup_{code}.raw")
        peak, where, when = run.stress(net)
        peaks.append(peak)
        print(f"vgs_peak_startup_code{code}_v = {peak:.4f}")
        print(f"# code {code}: the largest |Vgs| or |Vgd| is at {where}, {when * 1e9:.1f} ns after the ramp's start")
        differential = run.drain_differential()
        try:
            settled, amplitude = waveform.settling_time(
                run.time, differential, oscillator.LEAST_OSCILLATION, tolerance=0.02)
            drift = waveform.amplitude_drift(run.time, differential)
        except waveform.MeasureError as error:
            print(f"# code {code} gave no start-up time: {error}")
            continue
        print(f"amplitude_code{code}_v = {amplitude:.4f}")
        print(f"drift_code{code}_pct = {100 * drift:.3f}")
        if abs(drift) >= DRIFT:
            print(f"# code {code}: the amplitude still moves by {100 * drift:.3f} % over the last 100 ns, so it has "
                  f"not settled; against the last 20 ns it is within 2 % from {settled * 1e9:.2f} ns")
            continue
        times.append(settled)
        print(f"startup_code{code}_ns = {settled * 1e9:.2f}")
    if len(times) == len(CODES):
        print(f"startup_ns = {max(times) * 1e9:.2f}")
    print(f"vgs_peak_startup_v = {max(peaks):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, KeyError, ValueError) as error:
        print(f"startup post failed: {error}", file=sys.stderr)
        sys.exit(1)
