"""Amplitude dip and frequency settling of the running oscillator after each code step.

A step whose oscillator stops for good, or whose carrier does not settle before
the run ends, prints a comment in place of the figure, and the worst figure
over the steps is then left out, so that it fails as not measured.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from oralo import oscillator, waveform  # noqa: E402

STEPS = ((7, 8), (8, 7), (0, 15), (15, 0))
STEP_TIME = 300e-9
TOLERANCE = 1e6
FREQUENCY_WINDOW = 5e-9
FINAL_WINDOW = 100e-9


def measure(run, name):
    """Print one step's figures; return its least share and settling time, None where not measured."""
    differential = run.drain_differential()
    before = waveform.envelope(run.time, differential, STEP_TIME - 20e-9, STEP_TIME)[1].mean()
    print(f"amplitude_before_{name}_v = {before:.4f}")

    # amplitude
    share = None
    try:
        share, when, final = waveform.amplitude_dip(
            run.time, differential, STEP_TIME, oscillator.LEAST_OSCILLATION, final_window=FINAL_WINDOW)
        print(f"amplitude_final_{name}_v = {final:.4f}")
        print(f"least_share_{name} = {share:.4f}")
        print(f"least_at_{name}_ns = {when * 1e9:.1f}")
    except waveform.MeasureError as error:
        print(f"# step {name} gave no amplitude share: {error}")

    # frequency
    settle = None
    try:
        settle, carrier = waveform.frequency_settling(
            run.time, differential, STEP_TIME, TOLERANCE, FREQUENCY_WINDOW, FINAL_WINDOW)
        print(f"f_final_{name}_ghz = {carrier / 1e9:.5f}")
        print(f"settle_{name}_ns = {settle * 1e9:.1f}")
    except waveform.MeasureError as error:
        print(f"# step {name} gave no settling time: {error}")
    return share, settle


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    shares, settles = [], []
    for first, second in STEPS:
        name = f"{first}to{second}"
        share, settle = measure(oscillator.Run(run_dir / f"codestep_{name}.raw"), name)
        shares.append(share)
        settles.append(settle)

    if None in shares:
        print("# least_share is left out, because a step has no share")
    else:
        print(f"least_share = {min(shares):.4f}")
    if None in settles:
        print("# settle_ns is left out, because a step did not settle")
    else:
        print(f"settle_ns = {max(settles) * 1e9:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, KeyError, ValueError) as error:
        print(f"code-step post failed: {error}", file=sys.stderr)
        sys.exit(1)
