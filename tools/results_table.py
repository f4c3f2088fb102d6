#!/usr/bin/env python3
"""Print the typical-corner results table of the README from `signoff sim` runs."""
import csv
import sys
from pathlib import Path

# (label, row, unit, limit), in the order of the datasheet
ROWS = [
    ("Conversion gain, -40 dBm RF", "function_typical", "dB", "at least 8 (LP)"),
    ("Supply power with bias and buffer", ("power_lp", "power_hl"), "mW", "at most 1.5 (LP), 4 (HL)"),
    ("S11, worst of 2.40, 2.44, 2.48 GHz", "s11", "dB", "at most -8"),
    ("Gain change at -26 dBm RF", "compression_hl", "dB", "within 1 (HL)"),
    ("M1 current, HL over LP", "range_current_ratio", "", "1.8 to 2.2 (project row)"),
    ("IF common mode, HL less LP", "range_if_cm", "mV", "within 50 (project row)"),
]


def read_values(folder):
    values = {}
    sources = {}
    for path in sorted(Path(folder).glob("*/spec/values.csv")):
        with open(path) as handle:
            for record in csv.DictReader(handle):
                where = record["where"]
                if not where.startswith("typical") or "sample" in where:
                    continue
                if "range_hl=1" in where:
                    column = "HL"
                elif "range_hl=0" in where:
                    column = "LP"
                else:
                    column = "both"
                values[(record["row"], column)] = float(record["value"])
                bench = path.parent.parent.name.rsplit(".", 1)[-1]
                sources[record["row"]] = f"sim {bench}, typical"
    return values, sources


def cell(values, row, column):
    if (row, column) in values:
        return f"{values[(row, column)]:.2f}"
    if (row, "both") in values and column == "LP":
        return f"{values[(row, 'both')]:.2f}"
    if (row, "both") in values:
        return "(both)"
    return "-"


def main(argv):
    folder = argv[1] if len(argv) > 1 else "build/signoff"
    values, sources = read_values(folder)
    if not values:
        print(f"results_table.py: no typical runs under {folder}; run `make typical` first", file=sys.stderr)
        return 1
    print("| Figure | LP | HL | Unit | Limit | Run |")
    print("|---|---|---|---|---|---|")
    missing = []
    for label, row, unit, limit in ROWS:
        low, high = row if isinstance(row, tuple) else (row, row)
        lp, hl = cell(values, low, "LP"), cell(values, high, "HL")
        if lp == "-" and hl == "-":
            missing.append(label)
        run = ", ".join(sorted({sources.get(low, "-"), sources.get(high, "-")}))
        print(f"| {label} | {lp} | {hl} | {unit} | {limit} | {run} |")
    if missing:
        print(f"results_table.py: no figure for {', '.join(missing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
