"""Write runs/startup_long.md from the last `make startup-long` run."""

from records import CORNERS, ROOT, RecordError, cell, exit_with, heading, read_log, stamp, table, tree_state

RUN = ROOT / "build" / "signoff" / "startup_long.sim.startup_long" / "spec" / "startup_long"
RECORD = ROOT / "runs" / "startup_long.md"
CODES = (0, 15)
COLUMNS = (
    ("bypass_open_code{code}_ns", "Bypass opens (ns)", "{:.0f}"),
    ("amplitude_before_open_code{code}_v", "Amplitude in the 50 ns before (V)", "{:.4f}"),
    ("amplitude_after_open_code{code}_v", "Amplitude in the last 100 ns (V)", "{:.4f}"),
    ("amplitude_change_code{code}_pct", "Change (%)", "{:+.2f}"),
    ("startup_to_final_code{code}_ns", "Within 2 % of the last 20 ns from (ns)", "{:.1f}"),
)


def main():
    rows, missing, finished = [], [], 0.0
    for corner in CORNERS:
        post = RUN / corner / "post.log"
        try:
            figures, _ = read_log(post)
            finished = max(finished, post.stat().st_mtime)
        except (RecordError, OSError):
            figures = {}
        if not figures:
            missing.append(corner)
        for code in CODES:
            rows.append([corner, str(code)] + [
                cell(figures.get(name.format(code=code)), form, "not measured") for name, _, form in COLUMNS])
    if len(missing) == len(CORNERS):
        raise RecordError(f"no output under {RUN.relative_to(ROOT)}: run `make startup-long` first")
    lines = [
        "# Start-up through the opening of the head filter's bypass",
        "",
        "The start-up testbench at codes 0 and 15, run for 900 ns from the 10 ns supply ramp instead of 600 ns, so "
        "that the one-shot opens the bypass of the head's line filter inside the run. The amplitude is half the "
        "peak-to-peak differential drain voltage in 0.5 ns windows. The last column is the start-up time against the "
        "amplitude of the last 20 ns of the long run, after the bypass has opened, with the start-up row's 2 % "
        "tolerance.",
        "",
        "The pair, bank and varactor are simulated from their extracted netlists, the other blocks as schematics.",
        "",
        *table(["Corner", "Code"] + [heading for _, heading, _ in COLUMNS], rows),
    ]
    if missing:
        lines += ["", f"No figures were read for {', '.join(missing)}; their runs' logs say why."]
    lines += [
        *heading("Run"),
        "Written by `tools/record_startup_long.py` from `make startup-long` (`signoff sim tools/startup_long.toml "
        f"startup_long`, five corners side by side, one ngspice process each), whose last corner finished at "
        f"{stamp(finished)}. It is kept out of CI. {tree_state(('circuits', 'layout', 'benches'))}",
    ]
    RECORD.write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    exit_with(main)
