"""Write the datasheet's model table from a signoff run: the model bench's figures at each corner, the
model beside the transistors at f_LO+5 MHz and f_LO-40 MHz, with NF, OOB IIP3 and the blocker.

    python3 doc/model_table.py [build/signoff/kulan_notch]  > table.md

Reads spec/model/<corner>/command.log of the run (the bench's `name = value` lines). Fails (exit 1) on a
missing log or figure, a figure printed twice, or a value that is not a finite number.
"""
import math
import re
import sys
from pathlib import Path

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
LINES = [
    ("gain at f_LO+5 MHz, model", "model_gain_db", "dB"),
    ("gain at f_LO+5 MHz, transistors", "tr_gain_db", "dB"),
    ("model less transistors (row model_agreement, absolute)", "gain_error_db", "dB"),
    ("gain at f_LO-40 MHz, model", "model_gain_m40_db", "dB"),
    ("gain at f_LO-40 MHz, transistors", "tr_gain_m40_db", "dB"),
    ("rejection, model", "model_rej_db", "dB"),
    ("rejection, transistors", "tr_rej_db", "dB"),
    ("S11 at f_LO+5 MHz, model", "model_s11_db", "dB"),
    ("S11 at f_LO+5 MHz, transistors", "tr_s11_db", "dB"),
    ("NF at f_LO+5 MHz, model (.noise estimate)", "nf_db", "dB"),
    ("OOB IIP3, tones at f_LO-40 and -85 MHz, model", "oob_iip3_dbm", "dBm"),
    ("gain drop under a -5 dBm blocker at f_LO-40 MHz, model", "model_blocker_drop_db", "dB"),
    ("rejection without C_P, model", "model_rej_no_cp_db", "dB"),
    ("output noise from the source at f_LO+5 MHz", "noise_source_pct", "%"),
    ("... from the source at the other sidebands", "noise_source_sidebands_pct", "%"),
    ("... from the Gm (drain and gate bias)", "noise_gm_pct", "%"),
    ("... from R_F", "noise_r_f_pct", "%"),
    ("... from SW_L", "noise_switch_l_pct", "%"),
    ("... from SW_R", "noise_switch_r_pct", "%"),
    ("... from the match's losses", "noise_match_pct", "%"),
    ("Z_RF of the input bank at f_LO-40 MHz, magnitude (4-path sum)", "zrf_in_m40_ohm", "ohm"),
    ("Z_RF of the output bank at f_LO-40 MHz, magnitude (4-path sum)", "zrf_out_m40_ohm", "ohm"),
    ("SW_L on-resistance", "r_sw_l_ohm", "ohm"),
    ("SW_R on-resistance", "r_sw_r_ohm", "ohm"),
]
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


def figures(log):
    """{name: value} of the `name = value` lines of one command.log."""
    try:
        text = Path(log).read_text()
    except OSError as err:
        raise SystemExit(f"model_table: {log}: {err.strerror}") from None
    out = {}
    for line in text.splitlines():
        m = FIGURE.match(line.strip())
        if not m:
            continue
        name, token = m.groups()
        try:
            value = float(token)
        except ValueError:
            raise SystemExit(f"model_table: {log}: {name} = {token!r} is not a number") from None
        if not math.isfinite(value):
            raise SystemExit(f"model_table: {log}: {name} is {token}")
        if name in out:
            raise SystemExit(f"model_table: {log}: {name} printed twice")
        out[name] = value
    return out


def table(run):
    per_corner = {c: figures(Path(run) / "spec" / "model" / c / "command.log") for c in CORNERS}
    rows = ["| figure | unit | " + " | ".join(CORNERS) + " |", "|---|---|" + "---|" * len(CORNERS)]
    for label, name, unit in LINES:
        cells = []
        for corner in CORNERS:
            if name not in per_corner[corner]:
                raise SystemExit(f"model_table: {corner}: no {name}")
            cells.append(f"{per_corner[corner][name]:.4g}")
        rows.append(f"| {label} | {unit} | " + " | ".join(cells) + " |")
    return "\n".join(rows) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    sys.stdout.write(table(argv[0] if argv else "build/signoff/kulan_notch"))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
