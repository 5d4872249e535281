"""Write runs/figures.md from the figures each bench printed in the last signoff run."""

from records import CORNERS, ROOT, RecordError, cell, commit, exit_with, read_logs, stamp, table

SPEC = ROOT / "build" / "signoff" / "oralo" / "spec"
RECORD = ROOT / "runs" / "figures.md"
LOGS = {"tuning": ("post.log", "run.log"), "startup": ("post.log",), "pushing": ("post.log",),
        "common_mode": ("post.log",), "bias": ("run.log",), "tank": ("command.log",),
        "model": ("command.log",)}
FIGURES = [
    ("tuning", "f_code0_ghz", "frequency at code 0 (GHz)"),
    ("tuning", "f_code8_ghz", "frequency at code 8 (GHz)"),
    ("tuning", "f_code15_ghz", "frequency at code 15 (GHz)"),
    ("tuning", "swing_ratio", "least output swing over codes 0, 8, 15 (share of vdd)"),
    ("tuning", "vgs_peak_v", "peak abs Vgs or Vgd, codes 0, 8, 15 (V)"),
    ("tuning", "vgs_peak_tops_v", "peak abs Vgs or Vgd, codes 3, 7, 11 (V)"),
    ("tuning", "power_mw", "supply power at code 8 (mW)"),
    ("tuning", "head_vds_min_v", "least Vds of the head source in oscillation (V)"),
    ("tuning", "dc_head_vds_code0_v", "Vds of the head source at the DC point, code 0 (V)"),
    ("tuning", "dc_pair_code0_ma", "pair block current (channels and bias divider) at the DC point, code 0 (mA)"),
    ("tuning", "vtop_minus_cm_min_v", "least vtop less the drains' common mode (V)"),
    ("tuning", "vtop_minus_drain_top_code7_v", "vtop less the drains' top, code 7 (V)"),
    ("tuning", "vtop_minus_drain_top_code11_v", "vtop less the drains' top, code 11 (V)"),
    ("tuning", "vtop_minus_drain_top_code15_v", "vtop less the drains' top, code 15 (V)"),
    ("tuning", "drift_max_mhz_per_ns", "largest frequency drift over the window (MHz/ns)"),
    ("tuning", "slew_ratio_code8", "drain rise-to-fall slew ratio, code 8"),
    ("tuning", "top_flat_code8", "share of a period near the drain's top, code 8"),
    ("tuning", "bottom_flat_code8", "share of a period near the drain's bottom, code 8"),
    ("startup", "startup_code0_ns", "start-up at code 0 (ns)"),
    ("startup", "startup_code15_ns", "start-up at code 15 (ns)"),
    ("pushing", "pushing_mhz_per_v", "supply pushing at code 8 (MHz/V)"),
    ("common_mode", "cm_fall", "common-mode envelope after 10 ns, share of the kick"),
    ("bias", "head_change_pct", "head current change when the line filter's bypass opens, codes 0 and 15 (%)"),
    ("bias", "head_noise_pa", "head output noise at 1 MHz, bypass open, codes 0 and 15 (pA/rtHz)"),
    ("bias", "head_noise_code15_pa", "head output noise at 1 MHz, code 15 (pA/rtHz)"),
    ("bias", "filter_loss_db", "line filter's loss at 1 MHz (dB)"),
    ("tank", "aux_ratio_min", "least upper-resonance ratio, vtune 0.6 V"),
    ("tank", "aux_ratio_max", "largest upper-resonance ratio, vtune 0.6 V"),
    ("tank", "aux_ratio_tune_min", "least ratio, vtune 0.1 V and 1.0 V"),
    ("tank", "aux_ratio_tune_max", "largest ratio, vtune 0.1 V and 1.0 V"),
    ("tank", "tank_f8_ghz", "tank-bench carrier at code 8 (GHz)"),
    ("tank", "mos_share_gap_pct", "largest gap between the windings' MOS shares (points)"),
    ("tank", "df_da_code15_mhz_per_10mv", "carrier change per 10 mV of drain amplitude, code 15 (MHz)"),
    ("tank", "df_da_share_pair_code15_pct", "pair's share of that change, code 15 (%)"),
    ("tank", "df_da_share_varactor_code15_pct", "varactor's share of that change, code 15 (%)"),
    ("model", "pn_1mhz_dbc", "phase noise at 1 MHz, worst of codes 0, 8 and 15, model estimate (dBc/Hz)"),
    ("model", "corner_khz", "1/f^3 corner, worst of codes 0, 8 and 15, model estimate (kHz)"),
    ("model", "f_error_pct", "largest model frequency error at codes 0, 8, 15 (%)"),
    ("model", "pn_1mhz_code8_dbc", "phase noise at 1 MHz, code 8, model estimate (dBc/Hz)"),
    ("model", "corner_code8_khz", "1/f^3 corner, code 8, model estimate (kHz)"),
    ("model", "drift_mhz_per_ns", "carrier drift before the kicks, code 8 (MHz/ns)"),
    ("model", "gamma_dc_dp", "ISF DC term at the drain, code 8"),
    ("model", "gamma_dc_gp", "ISF DC term at the gate, code 8"),
    ("model", "share_vtop_pct", "share of the head current's noise at 1 MHz, code 8 (%)"),
    ("model", "df_di_head_mhz_per_ma", "frequency change with head current, code 8 (MHz/mA)"),
    ("model", "kvco_mhz_per_v", "Kvco at vtune 0.6 V (MHz/V)"),
    ("model", "loop_filter_pn_1mhz_dbc", "phase noise the bench's loop filter adds at 1 MHz (dBc/Hz)"),
]


def seconds(folder):
    starts = [folder / name for name in ("run.log.cmd", "command.log.cmd") if (folder / name).exists()]
    ends = [folder / name for name in ("run.log", "post.log", "command.log") if (folder / name).exists()]
    if not starts or not ends:
        return None
    return max(p.stat().st_mtime for p in ends) - starts[0].stat().st_mtime


def main():
    if not SPEC.is_dir():
        raise RecordError(f"no run under {SPEC}")
    found, missing = {}, []
    for bench, logs in LOGS.items():
        names = {name for owner, name, _ in FIGURES if owner == bench}
        for corner in CORNERS:
            found[bench, corner], absent = read_logs([SPEC / bench / corner / log for log in logs], names, text=True)
            missing += [str(path.relative_to(SPEC)) for path in absent]
    if not any(found.values()):
        raise RecordError("the run printed no figures")
    finished, head = stamp((SPEC / "table.md").stat().st_mtime), commit()

    lines = ["# Figures of the last whole run", "",
             f"Written by `tools/record_run.py` (`make record`) from the figures that each bench printed in the whole `signoff run signoff/oralo.toml` that finished at {finished}{cell(head, ', in a work tree at commit {}')}. The pair, bank and varactor are simulated from the netlists extracted from their layouts, and the bias, transformer and buffer from their schematics. A blank cell is a figure that the bench did not print, because the code it needs did not oscillate there.", "",
             *table(["Figure", *CORNERS], ([label, *(found[bench, corner].get(name, "") for corner in CORNERS)]
                                           for bench, name, label in FIGURES))]
    if missing:
        lines += ["", "These logs were missing from the run, so their figures are blank as well: "
                  + ", ".join(missing) + "."]

    lines += ["", "## Run times", "",
              "Each run is one ngspice process on one thread, so its wall time, taken from its run folder's file times, stands for its CPU time while no more runs than cores were going (8 on this machine). The tuning run covers six codes, the startup run two codes, the pushing run three supplies, the common-mode run two codes, the tank run its block simulations, and the model run its short runs, one kick run and one set of .noise runs for each of codes 8, 0 and 15, and its block simulations.", "",
              *table(["Bench", *CORNERS], ([bench, *(cell(seconds(SPEC / bench / corner), "{:.0f} s")
                                                    for corner in CORNERS)] for bench in LOGS))]
    samples = [seconds(folder) for folder in sorted((SPEC / "startup").glob("tt_sample_*"))]
    samples = [value for value in samples if value is not None]
    if samples:
        lines += ["", f"The {len(samples)} mismatch samples of the startup bench at tt took {min(samples):.0f} to {max(samples):.0f} s each, {sum(samples) / 60:.1f} minutes in all."]
    RECORD.write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    exit_with(main)
