"""Figures of the tuning bench from the raw files its deck wrote.

A code that does not oscillate leaves out every figure that needs it, so those
rows fail as not measured while the codes that run are still judged.
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from oralo import oscillator, waveform  # noqa: E402

RANGE_CODES = (0, 8, 15)
STEP_TOPS = (3, 7, 11)
SYMMETRY_CODES = RANGE_CODES


def measure(run, net):
    return {
        "frequency": run.frequency(),
        "swing": run.output_swing(),
        "stress": run.stress(net),
        "head_vds": run.head_vds_min(),
        "power": run.supply_power(),
        "drift": run.drift(),
        "headroom": run.headroom(),
        "symmetry": run.drain_symmetry(),
    }


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    net = oscillator.run_netlist(run_dir)

    results = {}
    for code in sorted(RANGE_CODES + STEP_TOPS):
        try:
            results[code] = measure(oscillator.Run(run_dir / f"tuning_{code}.raw"), net)
        except waveform.MeasureError as error:
            print(f"# code {code} gave no figures: {error}")
            continue
        r = results[code]
        print(f"f_code{code}_ghz = {r['frequency'] / 1e9:.4f}")
        print(f"swing_code{code}_v = {r['swing']:.4f}")
        print(f"vgs_code{code}_v = {r['stress'][0]:.4f}")
        print(f"head_vds_code{code}_v = {r['head_vds']:.4f}")
        print(f"power_code{code}_mw = {r['power'] * 1e3:.4f}")
        print(f"drift_code{code}_mhz_per_ns = {r['drift'] / 1e15:.4f}")
        print(f"vtop_minus_cm_code{code}_v = {r['headroom'][0]:.4f}")
        print(f"vtop_minus_drain_top_code{code}_v = {r['headroom'][1]:.4f}")
        if code in SYMMETRY_CODES:
            slew, top, bottom = r["symmetry"]
            print(f"slew_ratio_code{code} = {slew:.4f}")
            print(f"top_flat_code{code} = {top:.4f}")
            print(f"bottom_flat_code{code} = {bottom:.4f}")

    def have(codes):
        return all(code in results for code in codes)

    if have([0]):
        print(f"f_low_ghz = {results[0]['frequency'] / 1e9:.4f}")
    if have([8]):
        print(f"f_mid_ghz = {results[8]['frequency'] / 1e9:.4f}")
        print(f"power_mw = {results[8]['power'] * 1e3:.4f}")
    if have([15]):
        print(f"f_high_ghz = {results[15]['frequency'] / 1e9:.4f}")
    if have(RANGE_CODES):
        worst = max(RANGE_CODES, key=lambda code: results[code]["stress"][0])
        print(f"# worst stress at codes 0, 8, 15: {results[worst]['stress'][1]} at code {worst}")
        print(f"swing_ratio = {min(results[c]['swing'] for c in RANGE_CODES) / vdd:.4f}")
        print(f"vgs_peak_v = {results[worst]['stress'][0]:.4f}")
    if have(STEP_TOPS):
        worst = max(STEP_TOPS, key=lambda code: results[code]["stress"][0])
        print(f"# worst stress at codes 3, 7, 11: {results[worst]['stress'][1]} at code {worst}")
        print(f"vgs_peak_tops_v = {results[worst]['stress'][0]:.4f}")
    if have(RANGE_CODES + STEP_TOPS):
        print(f"head_vds_min_v = {min(r['head_vds'] for r in results.values()):.4f}")
        print(f"vtop_minus_cm_min_v = {min(r['headroom'][0] for r in results.values()):.4f}")
        print(f"drift_max_mhz_per_ns = {max(abs(r['drift']) for r in results.values()) / 1e15:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, KeyError, ValueError) as error:
        print(f"tuning post failed: {error}", file=sys.stderr)
        sys.exit(1)
