"""The README's table of every row, extracted against schematic, from CI's two runs."""

import csv
import os
import sys


USAGE = "usage: python3 doc/tables.py EXTRACTED_SPEC_FOLDER SCHEMATIC_SPEC_FOLDER"
# rows judged in both runs: name, what is worst (min or max of the figure), unit
ROWS = [
    ("cg_typical", "min", "dB"),
    ("cg_corners", "min", "dB"),
    ("iip3", "min", "dBm"),
    ("lo_leakage", "max", "dBm"),
    ("if_offset", "absmax", "mV"),
    ("power", "max", "mW"),
    ("headroom_sink", "min", "V"),
    ("headroom_sink_two_tone", "min", "V"),
    ("offset_settled", "absmax", "mV"),
    ("nf_ssb", "max", "dB"),
    ("headroom_switch", "min", "V"),
    ("headroom_gm", "min", "V"),
    ("headroom_switch_mismatch", "min", "V"),
    ("headroom_gm_mismatch", "min", "V"),
    ("replica_share", "min", "-"),
    ("replica_share_mismatch", "min", "-"),
]


def values(folder):
    path = os.path.join(folder, "values.csv")
    if not os.path.isfile(path):
        sys.exit(f"tables: {path} is missing")
    table = {}
    with open(path, newline="") as f:
        for rec in csv.DictReader(f):
            try:
                table.setdefault(rec["row"], []).append((rec["where"], float(rec["value"])))
            except (KeyError, ValueError):
                sys.exit(f"tables: {path}: an unreadable line: {rec}")
    return table


def worst(points, how):
    if how == "min":
        return min(points, key=lambda p: p[1])
    if how == "max":
        return max(points, key=lambda p: p[1])
    return max(points, key=lambda p: abs(p[1]))


def main():
    if len(sys.argv) != 3:
        sys.exit(USAGE)
    ext, sch = values(sys.argv[1]), values(sys.argv[2])
    print("| row | schematic: worst (where; points) | extracted: worst (where; points) | extraction's cost there |")
    print("|---|---|---|---|")
    for name, how, unit in ROWS:
        for run, label in ((ext, "extracted"), (sch, "schematic")):
            if name not in run:
                sys.exit(f"tables: row {name} is missing from the {label} run")
        (ws, vs), (we, ve) = worst(sch[name], how), worst(ext[name], how)
        at = dict(sch[name])
        cost = f"{ve - at[we]:+.3g} {unit}" if we in at else "- (not run on the schematic)"
        print(f"| {name} | {vs:.4g} {unit} ({ws}; {len(sch[name])}) | {ve:.4g} {unit} ({we}; {len(ext[name])}) | {cost} |")
    print()
    print("| corner, supply | cg schematic (dB) | cg extracted (dB) | extraction's cost (dB) |")
    print("|---|---|---|---|")
    gain_s = dict(sch["cg_corners"] + sch["cg_typical"])
    gain_e = dict(ext["cg_corners"] + ext["cg_typical"])
    if set(gain_s) != set(gain_e):
        sys.exit(f"tables: the gain's points differ: {sorted(set(gain_s) ^ set(gain_e))}")
    for where in sorted(gain_e):
        print(f"| {where} | {gain_s[where]:.2f} | {gain_e[where]:.2f} | {gain_e[where] - gain_s[where]:+.2f} |")


if __name__ == "__main__":
    main()
