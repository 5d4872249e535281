"""Supply pushing from the three raw files of the pushing deck."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from oralo import oscillator  # noqa: E402


def slope(supplies, frequencies):
    """Largest |df/dV| between neighbouring supply points, in MHz/V."""
    order = np.argsort(supplies)
    volts = np.asarray(supplies, dtype=float)[order]
    hertz = np.asarray(frequencies, dtype=float)[order]
    if len(volts) < 2 or np.any(np.diff(volts) <= 0.01):
        raise ValueError("need at least two distinct supply points")
    return float(np.max(np.abs(np.diff(hertz) / np.diff(volts))) / 1e6)


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    supplies, frequencies = [], []
    for index in range(3):
        run = oscillator.Run(run_dir / f"pushing_{index}.raw")
        supply = float(np.mean(run.node("vsrc")))
        frequency = run.frequency()
        supplies.append(supply)
        frequencies.append(frequency)
        print(f"supply{index}_v = {supply:.4f}")
        print(f"f_supply{index}_ghz = {frequency / 1e9:.5f}")
        print(f"drift_supply{index}_mhz_per_ns = {run.drift() / 1e15:.4f}")
    print(f"pushing_mhz_per_v = {slope(supplies, frequencies):.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, KeyError, ValueError) as error:
        print(f"pushing post failed: {error}", file=sys.stderr)
        sys.exit(1)
