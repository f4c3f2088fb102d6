#!/usr/bin/env python3
"""The model against whole-mixer runs and the hand noise estimate, for doc/model.rst."""
import argparse
import csv
import dataclasses
import datetime
import json
import math
import re
import shutil
import statistics
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(ROOT))
import datasheet  # noqa: E402
from model import sylmix_model  # noqa: E402

OUT = ROOT / "build" / "model_check"
CONFIG = "signoff/sylmix.toml"
JOBS = 6
CORNERS = ("typical", "slow_cold", "slow_hot", "fast_cold", "fast_hot")
MISMATCH_CORNERS = ("slow_cold", "slow_hot")
MISMATCH_SAMPLES = 30
STEPS = ("model", "two_tone", "mismatch", "noise_hand")
MODEL_FIGURES = ("gain_model_db", "iip3_dbm", "p1db_dbm", "offset_sigma_mv", "nf_dsb_db", "gain_tran_db", "gain_error_db")
TWO_TONE_DBM = -25.0
LABEL = dict(datasheet.RANGES)


class CheckError(Exception):
    pass


def now():
    return datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def model_command(corners, jobs):
    return ["signoff", "sim", CONFIG, "model", "--corner", ",".join(corners), "--at", "range_hl=0,1",
            "--samples", "0", "-j", str(jobs), "--out", "build/model_check/model"]


def mismatch_command(jobs):
    return ["signoff", "sim", CONFIG, "conv", "--corner", ",".join(MISMATCH_CORNERS), "--at", "range_hl=0",
            "--samples", str(MISMATCH_SAMPLES), "-j", str(jobs), "--out", "build/model_check/mismatch"]


NOISE_COMMAND = [sys.executable, "tools/noise_hand.py"]


def two_tone_sweep(corners):
    """The datasheet's two-tone sweep at one level, -25 dBm a tone as in the model's block, at these corners."""
    return dataclasses.replace(datasheet.SWEEPS["two_tone"], corners=tuple(corners),
                               at={"ptone_dbm": (TWO_TONE_DBM,), "range_hl": (0, 1)},
                               about=f"two tones of {TWO_TONE_DBM:g} dBm at 2.44 and 2.46 GHz, IM3 at 40 and 100 MHz")


def run_command(name, words, log, runs):
    print(f"== {name}: {' '.join(words)}", flush=True)
    date, start, cpu, circuit = now(), time.monotonic(), datasheet.children_cpu_s(), datasheet.circuit_digest()
    with open(log, "w") as handle:
        done = subprocess.run(words, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    wall, cpu = time.monotonic() - start, datasheet.children_cpu_s() - cpu
    if datasheet.circuit_digest() != circuit:
        circuit = "changed during the run"
    print(f"   exit {done.returncode} in {wall:.0f} s, {cpu:.0f} CPU-s over {runs} runs", flush=True)
    if done.returncode != 0:
        print(f"FAILED {name}: exit {done.returncode}, see {log.relative_to(ROOT)}", flush=True)
    return {"name": name, "command": " ".join(words), "date": date, "wall_s": round(wall, 1),
            "cpu_s": round(cpu, 1), "runs": runs, "circuit": circuit, "exit": done.returncode}


def run(corners, jobs, steps):
    OUT.mkdir(parents=True, exist_ok=True)
    record_path = OUT / "run.json"
    record = {item["name"]: item for item in json.loads(record_path.read_text())} if record_path.is_file() else {}
    for step in steps:
        # runs left from an earlier circuit would pass for this one's
        shutil.rmtree(OUT / step, ignore_errors=True)
        if step == "model":
            record[step] = run_command(step, model_command(corners, jobs), OUT / "model.log", 2 * len(corners))
        elif step == "two_tone":
            sweep = two_tone_sweep(corners)
            failures = datasheet.run_sweep(sweep, OUT, jobs)
            meta = json.loads((OUT / f"{sweep.name}.json").read_text())
            record[step] = {"name": step, "command": meta["command"], "date": meta["date"], "wall_s": meta["wall_s"],
                            "cpu_s": meta["cpu_s"], "runs": meta["runs"], "circuit": meta["circuit"],
                            "exit": 1 if failures else 0}
            for failure in failures:
                print(f"FAILED {failure}", flush=True)
        elif step == "mismatch":
            record[step] = run_command(step, mismatch_command(jobs), OUT / "mismatch.log",
                                       MISMATCH_SAMPLES * len(MISMATCH_CORNERS))
        else:
            record[step] = run_command(step, NOISE_COMMAND, OUT / "noise_hand.txt", 1)
    record_path.write_text(json.dumps(list(record.values()), indent=1) + "\n")
    return sum(1 for step in steps if record[step]["exit"] != 0)


def model_folder(corner, hl):
    return OUT / "model" / "spec" / "model" / f"{corner}_range_hl_{hl:.1f}"


def model_figures(corner, hl):
    """{figure: value} from the model bench's command log of this corner and range."""
    log = model_folder(corner, hl) / "command.log"
    if not log.is_file():
        raise CheckError(f"{log.relative_to(ROOT)}: no such file (the model run failed or was not made)")
    text = log.read_text()
    figures = {}
    for name in MODEL_FIGURES:
        values = re.findall(rf"^{name} = (\S+)$", text, re.M)
        if len(values) != 1:
            raise CheckError(f"{log.relative_to(ROOT)}: {name} printed {len(values)} times, once expected")
        figures[name] = float(values[0])
    return figures


def model_two_tone_gain(corner, hl):
    """The model's gain at either fundamental of the two-tone run, from that run's model.json."""
    path = model_folder(corner, hl) / "model.json"
    if not path.is_file():
        raise CheckError(f"{path.relative_to(ROOT)}: no such file (the model run failed or was not made)")
    params = sylmix_model.from_json(json.loads(path.read_text()))
    try:
        return sylmix_model.two_tone_gain_db(params, TWO_TONE_DBM)
    except sylmix_model.ModelError as err:
        raise CheckError(f"{path.relative_to(ROOT)}: {err}") from None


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
    for corner in MISMATCH_CORNERS:
        if len(offsets.get(corner, [])) != MISMATCH_SAMPLES:
            raise CheckError(f"{path.relative_to(ROOT)}: {len(offsets.get(corner, []))} samples at {corner}, "
                             f"{MISMATCH_SAMPLES} expected")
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


def two_tone(corners):
    """({(corner, range_hl): figures}, meta) of the two-tone runs, every corner and range present."""
    sweep = two_tone_sweep(corners)
    meta, rows = datasheet.load_sweep(sweep.name, OUT)
    if meta["failures"]:
        raise CheckError(f"the two-tone runs had {len(meta['failures'])} failures: {meta['failures'][0]}")
    found = {}
    for (corner, hl, _), figures in datasheet.by_point(rows).items():
        if math.isclose(figures["ptone_dbm"], TWO_TONE_DBM):
            found[(corner, hl)] = figures
    if missing := [f"{corner} {LABEL[hl]}" for corner in corners for hl in (0, 1) if (corner, hl) not in found]:
        raise CheckError(f"the two-tone runs hold no {TWO_TONE_DBM:g} dBm point at {', '.join(missing)}")
    return found, meta


def p1db():
    meta, rows = datasheet.load_sweep("gain_rf")
    if meta["failures"]:
        raise CheckError(f"the gain_rf sweep had failures: {meta['failures'][0]}")
    found = {}
    for hl, figure, value, words in datasheet.derived("gain_rf", rows):
        if figure == "p1db_dbm":
            found[hl] = (value, words)
    return meta, found


def corner_table(corners):
    """[(corner, range, model IIP3, two-tone IIP3, model gain, two-tone gain)] and the failures."""
    found, meta = two_tone(corners)
    table, failures = [], []
    for corner in corners:
        for hl in (0, 1):
            try:
                ours = model_figures(corner, hl)["iip3_dbm"]
                gain = model_two_tone_gain(corner, hl)
            except CheckError as err:
                failures.append(f"{corner} {LABEL[hl]}: {err}")
                continue
            theirs = found[(corner, hl)]
            table.append((corner, LABEL[hl], ours, theirs["iip3_dbm"], gain, theirs["gain_60_db"]))
    return table, failures, meta


def corner_rst(table, meta, dated):
    """The list-table of IIP3 and gain at every corner for doc/model.rst."""
    head = ("Corner", "Range", "IIP3, model (dBm)", "IIP3, two tones (dBm)", "Difference (dB)",
            "Gain, model (dB)", "Gain, two tones (dB)", "Difference (dB)")
    lines = [f".. Written by tools/model_check.py. Two tones of {TWO_TONE_DBM:g} dBm a tone: "
             f"`{meta['short_command']}` on {meta['date']}; model runs on {dated.get('model', '?')}.", "",
             ".. list-table::", "   :header-rows: 1", ""]
    lines += [f"   {'*' if k == 0 else ' '} - {name}" for k, name in enumerate(head)]
    for corner, label, ours, theirs, gain, their_gain in table:
        cells = (corner, label, f"{ours:+.2f}", f"{theirs:+.2f}", f"{ours - theirs:+.2f}",
                 f"{gain:.2f}", f"{their_gain:.2f}", f"{gain - their_gain:+.2f}")
        lines += [f"   {'*' if k == 0 else ' '} - {cell}" for k, cell in enumerate(cells)]
    return "\n".join(lines) + "\n"


def same_circuit(*runs):
    """Fail unless every (name, circuit digest) ran on one circuit that held still during its run."""
    digests = {digest for _, digest in runs}
    if len(digests) != 1 or None in digests or "changed during the run" in digests:
        raise CheckError("the runs are not of one circuit: "
                         + ", ".join(f"{name} {digest or 'not recorded'}" for name, digest in runs))


def summary(corners):
    bad = 0
    lines = []   # (figure, range, corner, model, transistors or hand, difference, source)
    record = json.loads((OUT / "run.json").read_text()) if (OUT / "run.json").is_file() else []
    for item in record:
        if item["exit"] != 0:
            print(f"FAILED {item['name']}: exit {item['exit']} ({item['command']})")
            bad += 1
    dated = {item["name"]: item["date"] for item in record}
    commands = {item["name"]: item["command"] for item in record}
    circuits = {item["name"]: item.get("circuit") for item in record}

    # The design moves between runs, so a table is written only from runs of one circuit.
    (OUT / "iip3_corners.rst").unlink(missing_ok=True)
    try:
        table, failures, meta = corner_table(corners)
        for failure in failures:
            print(f"FAILED model: {failure}")
        bad += len(failures)
        source = f"whole-mixer two-tone at {TWO_TONE_DBM:g} dBm a tone; `{meta['short_command']}` on {meta['date']}"
        for corner, label, ours, theirs, gain, their_gain in table:
            lines.append(("iip3_dbm", label, corner, ours, theirs, ours - theirs, source))
            lines.append(("two_tone_gain_db", label, corner, gain, their_gain, gain - their_gain, source))
        same_circuit(("model", circuits.get("model")), ("two_tone", meta.get("circuit")))
        (OUT / "iip3_corners.rst").write_text(corner_rst(table, meta, dated))
    except (CheckError, datasheet.DatasheetError) as err:
        print(f"FAILED iip3_dbm: {err}")
        bad += 1

    try:
        meta, found = p1db()
        same_circuit(("model", circuits.get("model")), ("gain_rf", meta.get("circuit")))
        model = {hl: model_figures("typical", hl) for hl in (0, 1)}
        for hl in (0, 1):
            value, words = found[hl]
            ours = model[hl]["p1db_dbm"]
            lines.append(("p1db_dbm", LABEL[hl], "typical", ours, "none" if value is None else value,
                          "" if value is None else ours - value,
                          f"whole-mixer gain sweep: {words}; `{meta['short_command']}` on {meta['date']}"))
    except (CheckError, datasheet.DatasheetError) as err:
        print(f"FAILED p1db_dbm: {err}")
        bad += 1
    try:
        same_circuit(("model", circuits.get("model")), ("mismatch", circuits.get("mismatch")))
        offsets = mismatch_offsets()
        for corner in MISMATCH_CORNERS:
            values = offsets[corner]
            sigma = statistics.stdev(values)
            ours = model_figures(corner, 0)["offset_sigma_mv"]
            lines.append(("offset_sigma_mv", "LP", corner, ours, sigma, ours - sigma,
                          f"standard deviation of {MISMATCH_SAMPLES} samples (mean {statistics.mean(values):.2f} mV); "
                          f"`{commands.get('mismatch', '?')}` on {dated.get('mismatch', '?')}"))
    except CheckError as err:
        print(f"FAILED offset: {err}")
        bad += 1
    try:
        low, high = hand_noise()
        ours = model_figures("typical", 0)["nf_dsb_db"]
        lines.append(("nf_dsb_db", "LP", "typical", ours, low, ours - low,
                      f"tools/noise_hand.py, {high:.2f} dB with its gain gap ahead of the switches; on {dated.get('noise_hand', '?')}"))
    except CheckError as err:
        print(f"FAILED noise: {err}")
        bad += 1

    print(f"\n== The model against the transistors; model runs on {dated.get('model', '?')}")
    print(f"{'figure':16} {'range':5} {'corner':9} {'model':>8} {'other':>8} {'model-other':>11}  source")
    for figure, hl, corner, ours, theirs, diff, source in lines:
        shown = theirs if isinstance(theirs, str) else f"{theirs:8.2f}"
        delta = diff if isinstance(diff, str) else f"{diff:+11.2f}"
        print(f"{figure:16} {hl:5} {corner:9} {ours:8.2f} {shown:>8} {delta:>11}  {source}")
    for corner in corners:
        for hl in (0, 1):
            try:
                figures = model_figures(corner, hl)
            except CheckError:
                continue
            print(f"model {corner} {LABEL[hl]}: " + ", ".join(f"{k} = {v:.3f}" for k, v in figures.items()))
    for item in record:
        if item.get("runs"):
            print(f"{item['name']}: {item['cpu_s']:.0f} CPU-s and {item['wall_s']:.0f} s wall for {item['runs']} runs, "
                  f"{item['cpu_s'] / item['runs']:.0f} CPU-s a run ({item['date']})")
    with open(OUT / "results.csv", "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(["figure", "range", "corner", "model", "other", "difference", "source"])
        for line in lines:
            table.writerow([f"{v:.4g}" if isinstance(v, float) else v for v in line])
    print(f"\n{'FAILED: ' + str(bad) + ' failures above' if bad else 'every comparison made'}; "
          f"results in {(OUT / 'results.csv').relative_to(ROOT)}, the corner table in "
          f"{(OUT / 'iip3_corners.rst').relative_to(ROOT)}")
    return bad


def corner_list(text):
    corners = tuple(text.split(","))
    if unknown := [corner for corner in corners if corner not in CORNERS]:
        raise argparse.ArgumentTypeError(f"unknown corners {', '.join(unknown)}; corners: {', '.join(CORNERS)}")
    return corners


def main(argv):
    parser = argparse.ArgumentParser(prog="model_check.py", description=__doc__)
    sub = parser.add_subparsers(dest="action", required=True)
    for action in ("run", "summary"):
        one = sub.add_parser(action)
        one.add_argument("--corners", type=corner_list, default=CORNERS,
                         help="corners of the model and two-tone runs (default: all five)")
        if action == "run":
            one.add_argument("--jobs", type=int, default=JOBS, help=f"ngspice runs at a time (default {JOBS})")
            one.add_argument("steps", nargs="*", help=f"steps to run, of {', '.join(STEPS)} (default: all)")
    args = parser.parse_args(argv[1:])
    if args.action == "run":
        if unknown := [step for step in args.steps if step not in STEPS]:
            parser.error(f"unknown steps {', '.join(unknown)}; steps: {', '.join(STEPS)}")
        return 1 if run(args.corners, args.jobs, args.steps or STEPS) else 0
    return 1 if summary(args.corners) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
