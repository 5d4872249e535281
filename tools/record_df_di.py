"""Write runs/df_di_check.md: the carrier's response to a 1 MHz head current against the model's settled step."""

from records import BUILD, ROOT, RecordError, exit_with, heading, minutes, need, read_log, read_time, saved_state, stamp, table

RECORD = ROOT / "runs" / "df_di_check.md"
CODES = (8, 15)
TOLERANCE_PCT = 5.0
MODULATION = "signoff sim tools/df_di.toml modulation -j 1 -D code={code} --corner tt"
MODEL = "signoff sim signoff/oralo.toml model --corner tt"


def modulation_folder(code, build):
    return build / "signoff" / f"df_di_code{code}.sim.modulation" / "spec" / "modulation" / "tt"


def model_folder(build):
    return build / "signoff" / "oralo.sim.model" / "spec" / "model" / "tt"


def state(name, build):
    saved = saved_state(build / "df_di" / f"state_{name}")
    if saved is None:
        return "an unrecorded state of the work tree"
    head, changed = saved
    return f"commit {head} with uncommitted changes to {', '.join(changed)}" if changed else f"commit {head}"


def cpu_time(name, build):
    try:
        cpu, elapsed, _ = read_time(build / "df_di" / f"time_{name}")
    except RecordError:
        return "its CPU time was not recorded"
    return f"it took {minutes(cpu)} CPU-minutes and {minutes(elapsed)} minutes of wall time"


def compare(build):
    """Rows of (code, modulated, its lag, model, model's lag, settling, difference in per cent)."""
    model_log = model_folder(build) / "command.log"
    model = read_log(model_log)[0]
    rows = []
    for code in CODES:
        log = modulation_folder(code, build) / "command.log"
        measured = read_log(log)[0]
        modulated = need(measured, f"df_di_modulated_code{code}_mhz_per_ma", log)
        lag = need(measured, f"lag_code{code}_deg", log)
        stepped = need(model, f"df_di_head_code{code}_mhz_per_ma", model_log)
        model_lag = need(model, f"head_lag_code{code}_deg", model_log)
        settling = need(model, f"head_settling_code{code}_ns", model_log)
        rows.append((code, modulated, lag, stepped, model_lag, settling, 100 * (stepped / modulated - 1)))
    return rows


def main():
    rows = compare(BUILD)
    within = [abs(difference) <= TOLERANCE_PCT for *_, difference in rows]
    header = ["Code", "Modulation (MHz/mA)", "Its lag (degrees)", "Model (MHz/mA)", "Model's lag (degrees)",
              "Wait after the step (ns)", "Model against modulation (%)", "Within 5 %"]
    cells = ([code, f"{modulated:.2f}", f"{lag:.1f}", f"{stepped:.2f}", f"{model_lag:.1f}", f"{settling:.0f}",
              f"{difference:+.1f}", "yes" if fits else "no"]
             for (code, modulated, lag, stepped, model_lag, settling, difference), fits in zip(rows, within))
    verdict = ("The model's df/dI lies within 5 % of the modulation at both codes." if all(within) else
               f"The model's df/dI misses the 5 % agreement at {within.count(False)} of the {len(rows)} codes.")
    runs = [f"- The modulation at code {code}: `{MODULATION.format(code=code)}`, from {state(f'code{code}', BUILD)}; "
            f"{cpu_time(f'code{code}', BUILD)}." for code in CODES]
    runs.append(f"- The model: `{MODEL}`, from {state('model', BUILD)}; {cpu_time('model', BUILD)}.")
    lines = [
        "# Head-current sensitivity against a 1 MHz modulation",
        "",
        "The model reads the carrier's sensitivity to the head current (df/dI) from a 50 uA step into vtop. The "
        "frequency after the step is fitted with two exponentials, and df/dI is the fit's response at 1 MHz, the "
        "offset of the phase-noise row. This record checks it against the oscillator's response to a 30 uA sinusoid "
        "at 1 MHz pulled from vtop. The modulation testbench presets the oscillator from its powered DC point as the "
        "model does and starts the sinusoid at 100 ns, and an undriven twin of the same run goes beside it. Every "
        "period's frequency from 300 ns to 1300 ns is taken against the twin's, which removes the carrier's own "
        "drift, and a line and one sine and cosine at 1 MHz are fitted to the difference. Its ratio to the current "
        "gives df/dI and the lag behind the current.",
        "",
        "Both are taken at tt (1.2 V, 27 C) on the extracted pair, bank and varactor with the other blocks as "
        "schematics.",
        "",
        *table(header, cells),
        "",
        verdict,
        *heading("Runs"),
        f"Written by `tools/record_df_di.py` on {stamp()}. `make df-di-check` runs the three commands below, one "
        "after the other, and this script. Each modulation runs its driven and undriven carriers side by side. The runs are kept out of CI.",
        "",
        *runs,
    ]
    RECORD.write_text("\n".join(lines) + "\n")
    return 0 if all(within) else 1


if __name__ == "__main__":
    exit_with(main)
