"""Write a record of model runs (and optionally the spectrum and ISF tables) from their run folders."""

import argparse
import re
import sys
from pathlib import Path

from records import RecordError, cell, commit, exit_with, heading, need, read_log, stamp, table

COLUMNS = [
    ("pn_1mhz_dbc", "L(1 MHz) (dBc/Hz)"),
    ("corner_khz", "1/f^3 corner (kHz)"),
    ("f_error_pct", "f error, codes 0, 8, 15 (%)"),
    ("drift_mhz_per_ns", "drift before kicks (MHz/ns)"),
    ("gamma_dc_dp", "Γdc dp"), ("gamma_rms_dp", "Γrms dp"),
    ("gamma_dc_gp", "Γdc gp"), ("gamma_rms_gp", "Γrms gp"),
    ("gamma_dc_pgp", "Γdc pgp"), ("gamma_rms_pgp", "Γrms pgp"),
    ("share_dp_pct", "dp (%)"), ("share_gp_pct", "gp (%)"), ("share_pgp_pct", "pgp (%)"),
    ("share_bias_pct", "PMOS bias (%)"), ("share_vtop_pct", "head (%)"), ("share_vtune_pct", "vtune wells (%)"),
    ("kvco_mhz_per_v", "Kvco (MHz/V)"), ("df_di_head_mhz_per_ma", "df/dI head at 1 MHz (MHz/mA)"),
    ("df_di_head_settled_mhz_per_ma", "df/dI head settled (MHz/mA)"), ("head_tau_slow_ns", "head slow τ (ns)"),
    ("head_noise_1mhz_pa", "head noise at 1 MHz (pA/rtHz)"), ("head_noise_100khz_pa", "at 100 kHz (pA/rtHz)"),
    ("loop_filter_pn_1mhz_dbc", "loop filter L(1 MHz) (dBc/Hz)"),
    ("null_gamma_dc_dp", "null Γdc dp"), ("null_gamma_dc_gp", "null Γdc gp"), ("null_gamma_dc_pgp", "null Γdc pgp"),
]
GROUPS = [("transformer", "transformer"), ("pair_nmos", "pair NMOS"), ("pair_pmos", "pair PMOS"),
          ("pmos_bias", "PMOS bias"), ("pair_other", "pair, other"), ("head", "head"), ("bank", "bank"),
          ("varactor", "varactor"), ("buffer", "buffer")]
GROUP_COLUMNS = [(f"group_{group}_pct", f"{label} (%)") for group, label in GROUPS]
UNIT = re.compile(r"_(pct|dbc|khz|ns|fs|fc|deg|mhz_per_ma|mhz_per_v|mhz_per_ns|rad2_per_s|rad2_per_s2)$")
# figures that the model bench prints once for the whole run, not for each code
SHARED = {"f_error_pct", "kvco_mhz_per_v", "loop_filter_pn_1mhz_dbc"}


def coded(name, code):
    """A figure's name for one code, as the model bench prints it: the code goes before the unit."""
    unit = UNIT.search(name)
    return name[:unit.start()] + f"_code{code}" + name[unit.start():] if unit else f"{name}_code{code}"


def per_code(values):
    """The run's figures for each code that it modelled, in the order printed."""
    codes = [int(match.group(1)) for name in values for match in [re.fullmatch(r"pn_1mhz_code(\d+)_dbc", name)] if match]
    if not codes:
        return [(int(values.get("model_code", -1)), values)]
    names = [name for name, _ in COLUMNS + GROUP_COLUMNS]
    runs = []
    for index, code in enumerate(codes):
        own = {name: values[coded(name, code)] for name in names if coded(name, code) in values}
        # Kvco and the loop filter's share are the first code's, so only its row shows them
        shared = {"f_error_pct"} if index else SHARED | {"null_gamma_dc_dp", "null_gamma_dc_gp", "null_gamma_dc_pgp"}
        own.update({name: values[name] for name in shared if name in values})
        runs.append((code, own))
    return runs


def figures(folder):
    log = folder / "command.log"
    if not log.exists():
        raise RecordError(f"{log} is missing")
    values = read_log(log)[0]
    if "pn_1mhz_dbc" not in values:
        raise RecordError(f"{log} holds no model figures (the run failed: {log.read_text(errors='replace')[-300:]!r})")
    return values


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("record", type=Path)
    parser.add_argument("folders", type=Path, nargs="+")
    parser.add_argument("--command", required=True, help="the command that made the runs")
    parser.add_argument("--spectrum", type=Path)
    parser.add_argument("--isf", type=Path)
    parser.add_argument("--note", default="")
    args = parser.parse_args()

    rows, failures = [], []
    for folder in args.folders:
        try:
            rows.append((folder, figures(folder)))
        except RecordError as error:
            failures.append((folder, str(error)))
    modelled = [(folder, code, own) for folder, values in rows for code, own in per_code(values)]
    lines = [f"# Model runs: {args.command}", "",
             f"Written by `tools/record_model.py` on {stamp()} from the run folders of `{args.command}`, "
             f"at commit {commit() or 'unknown'} of the work tree. Every figure is an estimate of the phase-noise model "
             "on the extracted core (pair, bank and varactor from their layouts), taken without trim.", ""]
    if args.note:
        lines += [args.note, ""]
    lines += table(["Run", "Code", *(label for _, label in COLUMNS)],
                   ([folder.name, code, *(cell(own.get(name), "{:.4g}") for name, _ in COLUMNS)]
                    for folder, code, own in modelled))
    if failures:
        lines += heading("Failed runs")
        lines += [f"- {folder}: {reason}" for folder, reason in failures]
    lines += ["", "The f error column holds the largest error of the model's frequency over codes 0, 8 and 15 in "
              "that run, whichever code the row models. The shares are of L(1 MHz) and may add to more than 100 %, "
              "because each node's part above the Lorentzian is its own. The corner is read on L(f) itself, with each slow node's "
              "spectrum from 1 kHz to 1 MHz."]
    grouped = [(folder, code, own) for folder, code, own in modelled if any(name in own for name, _ in GROUP_COLUMNS)]
    if grouped:
        lines += [*heading("Phase noise at 1 MHz by device group"),
                  "Each group's share of L(1 MHz). The Lorentzian is shared out in proportion to each group's phase "
                  "diffusion and the part above it by each group's own, so the shares of a row add up to 100 %. "
                  "The PMOS bias is the pair's divider and gate resistors, the head is every device of the bias block, "
                  "and the pair's other parts are the centre taps' damping resistor and the MIMs' series resistance.", "",
                  *table(["Run", "Code", "L(1 MHz) (dBc/Hz)", *(label for _, label in GROUP_COLUMNS)],
                         ([folder.name, code, f"{own['pn_1mhz_dbc']:.4g}",
                           *(cell(own.get(name), "{:.3g}") for name, _ in GROUP_COLUMNS)] for folder, code, own in grouped))]
    args.record.write_text("\n".join(lines) + "\n")

    if args.spectrum:
        with open(args.spectrum, "w") as handle:
            handle.write("corner,code,offset_hz,l_dbc\n")
            for folder, _ in rows:
                path = folder / "spectrum.csv"
                if not path.exists():
                    raise RecordError(f"{path} is missing")
                lines = path.read_text().splitlines()
                if not lines or lines[0] != "code,offset_hz,l_dbc" or len(lines) < 2:
                    raise RecordError(f"{path} is not the model's spectrum")
                handle.writelines(f"{folder.name},{line}\n" for line in lines[1:])
    if args.isf:
        with open(args.isf, "w") as handle:
            handle.write("corner,code,node,phase_rad,gamma\n")
            for folder, values in rows:
                code = int(need(values, "model_code", folder))
                for line in (folder / "isf.csv").read_text().splitlines()[1:]:
                    handle.write(f"{folder.name},{code},{line}\n")
    if failures:
        print(f"{len(failures)} model runs failed; they are listed in {args.record}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    exit_with(main)
