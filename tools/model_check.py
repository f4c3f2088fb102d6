#!/usr/bin/env python3
"""The model against whole-mixer runs and the hand noise estimate, for doc/model.rst."""
import csv
import datetime
import json
import math
import re
import statistics
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(Path(__file__).resolve().parent))
import datasheet  # noqa: E402

OUT = ROOT / "build" / "model_check"
CONFIG = "signoff/sylmix.toml"
JOBS = 6
MODEL_RUN = ["signoff", "sim", CONFIG, "model", "--corner", "typical,slow_cold,slow_hot",
             "--at", "range_hl=0,1", "--samples", "0", "-j", str(JOBS), "--out", "build/model_check/model"]
MISMATCH_RUN = ["signoff", "sim", CONFIG, "conv", "--corner", "slow_cold,slow_hot", "--at", "range_hl=0",
                "--samples", "30", "-j", str(JOBS), "--out", "build/model_check/mismatch"]
NOISE_RUN = [sys.executable, "tools/noise_hand.py"]
MODEL_FIGURES = ("gain_model_db", "iip3_dbm", "p1db_dbm", "offset_sigma_mv", "nf_dsb_db", "gain_tran_db", "gain_error_db")
TWO_TONE_DBM = -25.0


class CheckError(Exception):
    pass


def now():
    return datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def run():
    OUT.mkdir(parents=True, exist_ok=True)
    record = []
    for name, words, log in (("model", MODEL_RUN, OUT / "model.log"), ("mismatch", MISMATCH_RUN, OUT / "mismatch.log"),
                             ("noise_hand", NOISE_RUN, OUT / "noise_hand.txt")):
        print(f"== {name}: {' '.join(words)}", flush=True)
        start, date = time.monotonic(), now()
        with open(log, "w") as handle:
            done = subprocess.run(words, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
        record.append({"name": name, "command": " ".join(words), "date": date,
                       "wall_s": round(time.monotonic() - start, 1), "exit": done.returncode})
        if done.returncode != 0:
            print(f"FAILED {name}: exit {done.returncode}, see {log.relative_to(ROOT)}", flush=True)
    (OUT / "run.json").write_text(json.dumps(record, indent=1) + "\n")
    return sum(1 for item in record if item["exit"] != 0)


def model_figures():
    """{(corner, range_hl): {figure: value}} from the model bench's command logs."""
    folder = OUT / "model" / "spec" / "model"
    found = {}
    for corner in ("typical", "slow_cold", "slow_hot"):
        for hl in (0, 1):
            log = folder / f"{corner}_range_hl_{hl:.1f}" / "command.log"
            if not log.is_file():
                raise CheckError(f"{log.relative_to(ROOT)}: no such file (the model run failed or was not made)")
            text = log.read_text()
            figures = {}
            for name in MODEL_FIGURES:
                values = re.findall(rf"^{name} = (\S+)$", text, re.M)
                if len(values) != 1:
                    raise CheckError(f"{log.relative_to(ROOT)}: {name} printed {len(values)} times, once expected")
                figures[name] = float(values[0])
            found[(corner, hl)] = figures
    return found


def mismatch_offsets():
    """{corner: [offset_mv of each sample]} from the mismatch run's values.csv."""
    path = OUT / "mismatch" / "spec" / "values.csv"
    if not path.is_file():
        raise CheckError(f"{path.relative_to(ROOT)}: no such file (the mismatch run failed or was not made)")
    offsets = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            if row["row"] != "mismatch_offset_lp":
                continue
            match = re.fullmatch(r"(\w+) range_hl=0(?:\.0)? sample (\d+)", row["where"])
            if not match:
                raise CheckError(f"{path.relative_to(ROOT)}: unread place '{row['where']}'")
            offsets.setdefault(match.group(1), []).append(float(row["value"]))
    for corner in ("slow_cold", "slow_hot"):
        if len(offsets.get(corner, [])) != 30:
            raise CheckError(f"{path.relative_to(ROOT)}: {len(offsets.get(corner, []))} samples at {corner}, 30 expected")
    return offsets


def hand_noise():
    path = OUT / "noise_hand.txt"
    if not path.is_file():
        raise CheckError(f"{path.relative_to(ROOT)}: no such file")
    text = path.read_text()
    low = re.findall(r"^DSB NF (\S+) dB$", text, re.M)
    high = re.findall(r"^DSB NF (\S+) dB with the gain gap put ahead of the switches$", text, re.M)
    if len(low) != 1 or len(high) != 1:
        raise CheckError(f"{path.relative_to(ROOT)}: the two DSB NF lines are not there once each")
    return float(low[0]), float(high[0])


def two_tone():
    meta, rows = datasheet.load_sweep("two_tone")
    if meta["failures"]:
        raise CheckError(f"the two_tone sweep had failures: {meta['failures'][0]}")
    found = {}
    for (hl, _), figures in datasheet.by_point(rows).items():
        if math.isclose(figures["ptone_dbm"], TWO_TONE_DBM):
            found[hl] = figures["iip3_dbm"]
    if set(found) != {0, 1}:
        raise CheckError(f"the two_tone sweep holds no {TWO_TONE_DBM:g} dBm point in both ranges")
    return meta, found


def p1db():
    meta, rows = datasheet.load_sweep("gain_rf")
    if meta["failures"]:
        raise CheckError(f"the gain_rf sweep had failures: {meta['failures'][0]}")
    found = {}
    for hl, figure, value, words in datasheet.derived("gain_rf", rows):
        if figure == "p1db_dbm":
            found[hl] = (value, words)
    return meta, found


def summary():
    bad = 0
    lines = []   # (figure, range, model, transistors or hand, difference, source)
    record = json.loads((OUT / "run.json").read_text()) if (OUT / "run.json").is_file() else []
    for item in record:
        if item["exit"] != 0:
            print(f"FAILED {item['name']}: exit {item['exit']} ({item['command']})")
            bad += 1
    try:
        model = model_figures()
    except CheckError as err:
        print(f"FAILED model: {err}")
        return bad + 1
    label = {0: "LP", 1: "HL"}
    dated = {item["name"]: item["date"] for item in record}

    checks = (
        ("iip3_dbm", two_tone, lambda found, hl: (found[hl], "whole-mixer two-tone at -25 dBm a tone")),
        ("p1db_dbm", p1db, lambda found, hl: (found[hl][0], "whole-mixer gain sweep: " + found[hl][1])),
    )
    for figure, reader, pick in checks:
        try:
            meta, found = reader()
        except (CheckError, datasheet.DatasheetError) as err:
            print(f"FAILED {figure}: {err}")
            bad += 1
            continue
        for hl in (0, 1):
            value, words = pick(found, hl)
            theirs = "none" if value is None else value
            diff = "" if value is None else model[("typical", hl)][figure] - value
            lines.append((figure, label[hl], "typical", model[("typical", hl)][figure], theirs, diff,
                          f"{words}; `{meta['short_command']}` on {meta['date']}"))
    try:
        offsets = mismatch_offsets()
        for corner, values in offsets.items():
            sigma = statistics.stdev(values)
            lines.append(("offset_sigma_mv", "LP", corner, model[(corner, 0)]["offset_sigma_mv"], sigma,
                          model[(corner, 0)]["offset_sigma_mv"] - sigma,
                          f"standard deviation of 30 samples (mean {statistics.mean(values):.2f} mV); "
                          f"`{' '.join(MISMATCH_RUN)}` on {dated.get('mismatch', '?')}"))
    except CheckError as err:
        print(f"FAILED offset: {err}")
        bad += 1
    try:
        low, high = hand_noise()
        ours = model[("typical", 0)]["nf_dsb_db"]
        lines.append(("nf_dsb_db", "LP", "typical", ours, low, ours - low,
                      f"tools/noise_hand.py, {high:.2f} dB with its gain gap ahead of the switches; on {dated.get('noise_hand', '?')}"))
    except CheckError as err:
        print(f"FAILED noise: {err}")
        bad += 1

    print(f"\n== The model against the transistors; model runs: `{' '.join(MODEL_RUN)}` on {dated.get('model', '?')}")
    print(f"{'figure':16} {'range':5} {'corner':9} {'model':>8} {'other':>8} {'model-other':>11}  source")
    for figure, hl, corner, ours, theirs, diff, source in lines:
        shown = theirs if isinstance(theirs, str) else f"{theirs:8.2f}"
        delta = diff if isinstance(diff, str) else f"{diff:+11.2f}"
        print(f"{figure:16} {hl:5} {corner:9} {ours:8.2f} {shown:>8} {delta:>11}  {source}")
    for corner in ("typical", "slow_cold", "slow_hot"):
        for hl in (0, 1):
            figures = model[(corner, hl)]
            print(f"model {corner} {label[hl]}: " + ", ".join(f"{k} = {v:.3f}" for k, v in figures.items()))
    with open(OUT / "results.csv", "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(["figure", "range", "corner", "model", "other", "difference", "source"])
        for line in lines:
            table.writerow([f"{v:.4g}" if isinstance(v, float) else v for v in line])
    print(f"\n{'FAILED: ' + str(bad) + ' failures above' if bad else 'every comparison made'}; "
          f"results in {(OUT / 'results.csv').relative_to(ROOT)}")
    return bad


def main(argv):
    if len(argv) != 2 or argv[1] not in ("run", "summary"):
        print("usage: model_check.py run | summary", file=sys.stderr)
        return 2
    return 1 if (run() if argv[1] == "run" else summary()) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
