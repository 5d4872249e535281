"""Fall of the drains' common-mode envelope over 10 ns after a common-mode kick."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from oralo import oscillator, waveform  # noqa: E402

CODES = (0, 15)
KICK = 1e-9


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    falls = []
    for code in CODES:
        run = oscillator.Run(run_dir / f"common_mode_{code}.raw")
        common = 0.5 * (run.inner("dp") + run.inner("dn"))
        fall, span = waveform.common_mode_fall(run.time, common, run.drain_differential(), KICK)
        falls.append(fall)
        print(f"cm_fall_code{code} = {fall:.4g}")
        print(f"cm_fit_code{code}_ns = {span * 1e9:.2f}")
    print(f"cm_fall = {max(falls):.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, KeyError, ValueError) as error:
        print(f"common-mode post failed: {error}", file=sys.stderr)
        sys.exit(1)
