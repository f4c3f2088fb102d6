#!/usr/bin/env python3
"""Least, mean and spread of the LP gain over a long mismatch run, from signoff's values.csv."""
import csv
import math
import re
import statistics
import sys

SAMPLE_ROW = "mismatch_gain_lp"
NOMINAL_ROW = "gain_lp"


class TailError(Exception):
    pass


def read_values(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except FileNotFoundError:
        raise TailError(f"{path}: no such file (did the run finish?)") from None
    if not rows or not {"row", "where", "value"} <= set(rows[0]):
        raise TailError(f"{path}: no row, where and value columns")
    return rows


def number(text, path):
    try:
        value = float(text)
    except ValueError:
        raise TailError(f"{path}: value {text!r} is not a number") from None
    if not math.isfinite(value):
        raise TailError(f"{path}: value {text!r} is not finite")
    return value


def tail(rows, corner, path="values.csv"):
    """Figures of one corner: samples, least, mean, spread and the nominal run's gain."""
    samples, nominal = [], []
    for row in rows:
        where = row["where"].split()
        if not where or where[0] != corner:
            continue
        if row["row"] == SAMPLE_ROW and re.fullmatch(rf"{corner}(?: range_hl=0(?:\.0)?)? sample \d+", row["where"]):
            samples.append(number(row["value"], path))
        elif row["row"] == NOMINAL_ROW and all(word in ("range_hl=0", "range_hl=0.0") for word in where[1:]):
            nominal.append(number(row["value"], path))
    if len(samples) < 2:
        raise TailError(f"{path}: {len(samples)} samples of {SAMPLE_ROW} at {corner}, two at least needed")
    if len(nominal) != 1:
        raise TailError(f"{path}: {len(nominal)} nominal {NOMINAL_ROW} values at {corner}, one expected")
    mean = statistics.fmean(samples)
    return {"corner": corner, "samples": len(samples), "least_db": min(samples), "mean_db": mean,
            "spread_db": statistics.stdev(samples), "nominal_db": nominal[0], "mean_less_nominal_db": mean - nominal[0]}


def main(argv):
    if len(argv) < 3 or len(argv) % 2 == 0:
        print("usage: mismatch_tail.py CORNER VALUES_CSV [CORNER VALUES_CSV ...]", file=sys.stderr)
        return 2
    try:
        figures = [tail(read_values(path), corner, path) for corner, path in zip(argv[1::2], argv[2::2])]
    except TailError as err:
        print(f"mismatch_tail.py: {err}", file=sys.stderr)
        return 1
    print(f"{'corner':<10} {'samples':>7} {'least':>7} {'mean':>7} {'spread':>7} {'nominal':>8} {'mean-nom':>8}  (dB)")
    for item in figures:
        print(f"{item['corner']:<10} {item['samples']:>7} {item['least_db']:>7.2f} {item['mean_db']:>7.2f} "
              f"{item['spread_db']:>7.2f} {item['nominal_db']:>8.2f} {item['mean_less_nominal_db']:>+8.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
