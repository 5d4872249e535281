"""Figures of the tuning bench from the raw files its deck wrote."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from oralo import oscillator  # noqa: E402

RANGE_CODES = (0, 8, 15)
STEP_TOPS = (3, 7, 11)


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    net = oscillator.run_netlist(run_dir)

    runs = {code: oscillator.Run(run_dir / f"tuning_{code}.raw") for code in RANGE_CODES + STEP_TOPS}
    stress = {}
    for code in sorted(runs):
        run = runs[code]
        frequency = run.frequency()
        stress[code] = run.stress(net)
        z3 = run.drain_impedance(3)
        print(f"f_code{code}_ghz = {frequency / 1e9:.4f}")
        print(f"swing_code{code}_v = {run.output_swing():.4f}")
        print(f"vgs_code{code}_v = {stress[code][0]:.4f}")
        print(f"head_vds_code{code}_v = {run.head_vds_min():.4f}")
        print(f"z3_phase_code{code}_deg = {np.degrees(np.angle(z3)):.2f}")
        print(f"z3_mag_code{code}_ohm = {abs(z3):.1f}")
        print(f"power_code{code}_mw = {run.supply_power() * 1e3:.4f}")

    worst_range = max(RANGE_CODES, key=lambda code: stress[code][0])
    worst_tops = max(STEP_TOPS, key=lambda code: stress[code][0])
    print(f"# worst stress at codes 0, 8, 15: {stress[worst_range][1]} at code {worst_range}")
    print(f"# worst stress at codes 3, 7, 11: {stress[worst_tops][1]} at code {worst_tops}")
    print(f"f_low_ghz = {runs[0].frequency() / 1e9:.4f}")
    print(f"f_mid_ghz = {runs[8].frequency() / 1e9:.4f}")
    print(f"f_high_ghz = {runs[15].frequency() / 1e9:.4f}")
    print(f"swing_ratio = {min(runs[c].output_swing() for c in RANGE_CODES) / vdd:.4f}")
    print(f"vgs_peak_v = {stress[worst_range][0]:.4f}")
    print(f"vgs_peak_tops_v = {stress[worst_tops][0]:.4f}")
    print(f"power_mw = {runs[8].supply_power() * 1e3:.4f}")
    print(f"head_vds_min_v = {min(run.head_vds_min() for run in runs.values()):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, KeyError, ValueError) as error:
        print(f"tuning post failed: {error}", file=sys.stderr)
        sys.exit(1)
