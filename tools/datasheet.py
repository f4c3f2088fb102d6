#!/usr/bin/env python3
"""Datasheet sweeps on the extracted core: run with signoff sim, collect, summarise."""
import csv
import dataclasses
import datetime
import hashlib
import itertools
import json
import math
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "tools/datasheet.toml"
OUT = ROOT / "build" / "datasheet"
GDS = ROOT / "build" / "gds" / "sylmix_core.gds"
JOBS = 3                            # ngspice runs at a time
RANGES = ((0, "LP"), (1, "HL"))
P1DB_REFERENCE_DBM = -50.0
BAND_HZ = (2.40e9, 2.48e9)


@dataclasses.dataclass(frozen=True)
class Sweep:
    name: str
    bench: str
    at: dict                        # parameter -> values, every combination is one run
    figures: tuple                  # figures that every run must print
    about: str
    corners: tuple = ("typical",)   # every point at each of these


SWEEPS = {
    sweep.name: sweep for sweep in (
        Sweep("gain_rf", "conv_power",
              {"prf_dbm": (-50, -46, -42, -40, -38, -34, -30, -26, -22, -20, -18, -16, -14, -12, -10),
               "lo_dbm": (-9,), "range_hl": (0, 1)},
              ("prf_dbm", "lo_dbm", "gain_db", "gain_early_db", "power_mw"),
              "conversion gain against RF power, -9 dBm LO"),
        Sweep("gain_lo", "conv_power",
              {"prf_dbm": (-40,), "lo_dbm": tuple(range(-15, -2, 2)), "range_hl": (0, 1)},
              ("prf_dbm", "lo_dbm", "gain_db", "gain_early_db", "power_mw"),
              "conversion gain against LO power, -40 dBm RF"),
        Sweep("s11", "s11_sweep", {"upper": (0, 1), "range_hl": (0, 1)},
              ("s11_ac_band_db",),
              "S11 from 2.30 to 2.60 GHz, tones of -40 dBm with the LO running, and .ac at the operating point"),
        Sweep("two_tone", "two_tone", {"ptone_dbm": (-30, -25), "range_hl": (0, 1)},
              ("ptone_dbm", "gain_60_db", "gain_80_db", "if_40_dbv", "if_100_dbv", "im3_dbc", "iip3_dbm", "iip3_early_dbm"),
              "two tones at 2.44 and 2.46 GHz, IM3 at 40 and 100 MHz"),
    )
}


class DatasheetError(Exception):
    pass


def show(path):
    """A path as the project names it, or whole where it lies outside the project."""
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def command(sweep, out=OUT, jobs=JOBS):
    words = ["signoff", "sim", CONFIG, sweep.bench, "--corner", ",".join(sweep.corners), "--samples", "0",
             "-j", str(jobs), "--out", show(out / sweep.name)]
    for name, values in sweep.at.items():
        words += ["--at", f"{name}=" + ",".join(f"{value:g}" for value in values)]
    return words


def short_command(words):
    """The command with each long --at list cut to its ends, for captions."""
    out = []
    for word in words:
        name, _, values = word.partition("=")
        parts = values.split(",")
        out.append(f"{name}={parts[0]},...,{parts[-1]}" if len(parts) > 3 else word)
    return " ".join(out)


def read_figures(path):
    """{name: value} from a post's output; any other line, or none at all, is an error."""
    if not path.is_file():
        raise DatasheetError(f"{show(path)}: no such file (the run or its post failed)")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        try:
            value = float(match.group(2)) if match else math.nan
        except ValueError:
            value = math.nan
        if not match or not math.isfinite(value):
            raise DatasheetError(f"{show(path)}:{number}: not a figure: {line.strip()[:120]}")
        figures[match.group(1)] = value
    if not figures:
        raise DatasheetError(f"{show(path)}: no figure")
    return figures


def read_conditions(deck):
    """The parameters that signoff set for a run: the .param lines after the deck's .endc."""
    if not deck.is_file():
        raise DatasheetError(f"{show(deck)}: no such deck")
    text = deck.read_text()
    tail = re.split(r"(?im)^\.endc\b", text)[-1]
    conditions = {}
    for name, value in re.findall(r"(?im)^\.param\s+(\w+)=(\S+)\s*$", tail):
        try:
            conditions[name.lower()] = float(value)
        except ValueError:
            raise DatasheetError(f"{show(deck)}: .param {name}={value} is not a number") from None
    return conditions


def expected_points(sweep):
    names = list(sweep.at)
    return [dict(zip(names, values)) for values in itertools.product(*sweep.at.values())]


def same_point(conditions, point):
    return all(name in conditions and math.isclose(conditions[name], value, rel_tol=1e-9, abs_tol=1e-12)
               for name, value in point.items())


def point_text(point):
    return " ".join(f"{name}={value:g}" for name, value in point.items())


def run_corner(name, corners):
    """The corner of a run folder, which signoff names CORNER or CORNER_PARAMETERS, or None."""
    found = [corner for corner in corners if name == corner or name.startswith(corner + "_")]
    return found[0] if len(found) == 1 else None


def collect(sweep, folder):
    """[(corner, point, figures)] and [failure] for every corner and point of the sweep from its run folder."""
    runs = []
    bench_folder = folder / "spec" / sweep.bench
    for run in sorted(bench_folder.iterdir()) if bench_folder.is_dir() else []:
        if run.is_dir():
            corner = run_corner(run.name, sweep.corners)
            try:
                runs.append((run, corner, read_conditions(run / "run.sp")))
            except DatasheetError as err:
                runs.append((run, corner, {"error": str(err)}))
    found, failures = [], []
    for corner in sweep.corners:
        for point in expected_points(sweep):
            where = f"{sweep.name} {corner} {point_text(point)}"
            matches = [run for run, at, conditions in runs if at == corner and same_point(conditions, point)]
            if len(matches) != 1:
                failures.append(f"{where}: {len(matches)} runs in {show(folder)}, not 1")
                continue
            try:
                figures = read_figures(matches[0] / "post.log")
                if missing := [name for name in sweep.figures if name not in figures]:
                    raise DatasheetError(f"{show(matches[0])}/post.log lacks {', '.join(missing)}")
                found.append((corner, point, figures))
            except DatasheetError as err:
                failures.append(f"{where}: {err}")
    return found, failures


def circuit_digest():
    """A short digest of the schematics and the drawn cells, which tells runs of different circuits apart."""
    digest = hashlib.sha256()
    drawn = [ROOT / "build" / "gds" / f"{script.stem}.gds" for script in sorted((ROOT / "layout").glob("sylmix*.py"))]
    for path in sorted((ROOT / "circuits").glob("*.spice")) + drawn:
        digest.update(path.name.encode() + b"\0" + (path.read_bytes() if path.is_file() else b"missing") + b"\0")
    return digest.hexdigest()[:16]


def children_cpu_s():
    """CPU seconds of every finished child process so far, ngspice runs under signoff included."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_sweep(sweep, out=OUT, jobs=JOBS):
    """Run one sweep, write SWEEP.csv and SWEEP.json in out, and return its failures."""
    words = command(sweep, out, jobs)
    folder = out / sweep.name
    out.mkdir(parents=True, exist_ok=True)
    date = datetime.datetime.now(datetime.timezone.utc)
    print(f"== {sweep.name}: {' '.join(words)}", flush=True)
    start, cpu, circuit = time.monotonic(), children_cpu_s(), circuit_digest()
    with open(out / f"{sweep.name}.log", "w") as log:
        done = subprocess.run(words, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    wall, cpu = time.monotonic() - start, children_cpu_s() - cpu
    if circuit_digest() != circuit:
        circuit = "changed during the run"
    failures = []
    if done.returncode != 0:
        lines = (out / f"{sweep.name}.log").read_text().splitlines()
        said = [line for line in lines if "fail" in line.lower() or "error" in line.lower()] or lines[-1:]
        failures.append(f"{sweep.name}: signoff sim exited {done.returncode}: " + " | ".join(said)[:600])
    found, lost = collect(sweep, folder)
    failures += lost
    with open(out / f"{sweep.name}.csv", "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(["sweep", "corner", "range_hl", "point", "figure", "value"])
        for corner, point, figures in found:
            rest = {name: value for name, value in point.items() if name != "range_hl"}
            for name, value in figures.items():
                table.writerow([sweep.name, corner, f"{point['range_hl']:g}", point_text(rest), name, repr(value)])
    runs = len(sweep.corners) * len(expected_points(sweep))
    meta = {"sweep": sweep.name, "about": sweep.about, "command": " ".join(words),
            "short_command": short_command(words), "date": date.strftime("%Y-%m-%d %H:%M UTC"),
            "wall_s": round(wall, 1), "cpu_s": round(cpu, 1), "circuit": circuit, "exit": done.returncode, "runs": runs,
            "measured": len(found), "failures": failures}
    (out / f"{sweep.name}.json").write_text(json.dumps(meta, indent=1) + "\n")
    print(f"   {len(found)} of {runs} runs measured in {wall:.0f} s, {cpu:.0f} CPU-s"
          + (f", {len(failures)} failures" if failures else ""), flush=True)
    return failures


MODEL_RUN = ["signoff", "sim", "signoff/sylmix.toml", "model", "--corner", "typical", "--at", "range_hl=0,1",
             "--samples", "0", "-j", "2", "--out", "build/datasheet/model"]


def run_model():
    """The model bench at typical in both ranges; returns its failures."""
    OUT.mkdir(parents=True, exist_ok=True)
    date = datetime.datetime.now(datetime.timezone.utc)
    print(f"== model: {' '.join(MODEL_RUN)}", flush=True)
    with open(OUT / "model.log", "w") as log:
        done = subprocess.run(MODEL_RUN, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    meta = {"command": " ".join(MODEL_RUN), "date": date.strftime("%Y-%m-%d %H:%M UTC"), "exit": done.returncode}
    (OUT / "model_run.json").write_text(json.dumps(meta, indent=1) + "\n")
    failures = [] if done.returncode == 0 else [f"model: signoff sim exited {done.returncode}, see {show(OUT / 'model.log')}"]
    for hl, _ in RANGES:
        try:
            model_parameters(hl)
        except DatasheetError as err:
            failures.append(str(err))
    return failures


def model_parameters(hl):
    """(the model's parameters at typical in this range, the run's record)."""
    record_path = OUT / "model_run.json"
    path = OUT / "model" / "spec" / "model" / f"typical_range_hl_{hl:.1f}" / "model.json"
    if not record_path.is_file() or not path.is_file():
        raise DatasheetError(f"model range_hl={hl}: no {show(path)} (run `tools/datasheet.py model`)")
    meta = json.loads(record_path.read_text())
    if meta["exit"] != 0:
        raise DatasheetError(f"model: its run exited {meta['exit']}")
    sys.path.insert(0, str(ROOT))
    from model import sylmix_model
    return sylmix_model.from_json(json.loads(path.read_text())), meta


# ---- reading the sweeps back ---------------------------------------------------------

def load_sweep(name, out=OUT):
    """(meta, rows) of a sweep that has been run; a sweep never run is an error."""
    meta_path, csv_path = out / f"{name}.json", out / f"{name}.csv"
    if not meta_path.is_file() or not csv_path.is_file():
        raise DatasheetError(f"sweep {name} has not been run (no {show(meta_path)})")
    meta = json.loads(meta_path.read_text())
    with open(csv_path, newline="") as handle:
        reader = csv.DictReader(handle)
        if "corner" not in (reader.fieldnames or []):
            raise DatasheetError(f"{show(csv_path)} has no corner column: run the sweep again")
        rows = list(reader)
    for row in rows:
        row["value"] = float(row["value"])
        row["range_hl"] = int(float(row["range_hl"]))
    return meta, rows


def by_point(rows):
    """{(corner, range_hl, point): {figure: value}}"""
    points = {}
    for row in rows:
        points.setdefault((row["corner"], row["range_hl"], row["point"]), {})[row["figure"]] = row["value"]
    return points


def one_corner(rows):
    corners = {row["corner"] for row in rows}
    if len(corners) > 1:
        raise DatasheetError(f"rows of {len(corners)} corners ({', '.join(sorted(corners))}) where one is expected")


def series(rows, x_name, y_name):
    """{range_hl: [(x, y)]} sorted by x, from the rows of one corner."""
    one_corner(rows)
    out = {}
    for (_, hl, _), figures in by_point(rows).items():
        if x_name in figures and y_name in figures:
            out.setdefault(hl, []).append((figures[x_name], figures[y_name]))
    return {hl: sorted(points) for hl, points in out.items()}


def p1db(points, reference=P1DB_REFERENCE_DBM):
    """(input power where the gain is 1 dB below its value at reference, or None; words).

    points are (prf_dbm, gain_db); between two points the gain is interpolated linearly."""
    points = sorted(points)
    if not points or not math.isclose(points[0][0], reference):
        raise DatasheetError(f"the gain sweep does not start at {reference:g} dBm")
    ref = points[0][1]
    for (x0, g0), (x1, g1) in zip(points, points[1:]):
        d0, d1 = g0 - ref + 1.0, g1 - ref + 1.0
        if d1 <= 0:
            x = x1 if d0 == d1 else x0 + (x1 - x0) * d0 / (d0 - d1)
            return x, f"{x:.1f} dBm (gain {ref:.2f} dB at {reference:g} dBm)"
    last_x, last_g = points[-1]
    return None, (f"not reached: the sweep ends at {last_x:g} dBm with the gain {ref - last_g:.2f} dB "
                  f"below its {reference:g} dBm value")


def s11_points(rows, prefix):
    """{range_hl: [(freq_hz, s11_db)]} from figures named PREFIX_FFFF_db."""
    out = {}
    pattern = re.compile(rf"{prefix}_(\d+)_db")
    for row in rows:
        match = pattern.fullmatch(row["figure"])
        if match:
            out.setdefault(row["range_hl"], {})[float(match.group(1)) * 1e6] = row["value"]
    return {hl: sorted(points.items()) for hl, points in out.items()}


def derived(name, rows):
    """[(range_hl, figure, value or None, words)] that the summary and results.csv add, from the rows of one corner."""
    one_corner(rows)
    out = []
    if name == "gain_rf":
        for hl, points in sorted(series(rows, "prf_dbm", "gain_db").items()):
            value, words = p1db(points)
            out.append((hl, "p1db_dbm", value, words))
    elif name == "s11":
        for hl, points in sorted(s11_points(rows, "s11").items()):
            band = [s for f, s in points if BAND_HZ[0] - 1 <= f <= BAND_HZ[1] + 1]
            if len(band) != 5:
                raise DatasheetError(f"s11 range_hl={hl}: {len(band)} tones from 2.40 to 2.48 GHz, not 5")
            out.append((hl, "s11_band_worst_db", max(band), "transient tones 2.40 to 2.48 GHz"))
        for hl, points in sorted(s11_points(rows, "s11_ac").items()):
            band = [s for f, s in points if BAND_HZ[0] - 1 <= f <= BAND_HZ[1] + 1]
            out.append((hl, "s11_ac_band_worst_db", max(band), ".ac 2.40 to 2.48 GHz"))
    elif name == "two_tone":
        for hl, _ in RANGES:
            levels = sorted((figures["ptone_dbm"], figures) for (_, h, _), figures in by_point(rows).items() if h == hl)
            if len(levels) < 2:
                continue
            (p0, low), (p1, high) = levels[0], levels[-1]
            step = p1 - p0
            im3 = max((high[f] - low[f]) / step for f in ("if_40_dbv", "if_100_dbv"))
            im3_low = min((high[f] - low[f]) / step for f in ("if_40_dbv", "if_100_dbv"))
            fund = (high["gain_60_db"] - low["gain_60_db"]) / step + 1.0
            out.append((hl, "im3_slope", im3, f"IM3 output in dB per dB of tone power, {p0:g} to {p1:g} dBm "
                        f"({im3_low:.2f} to {im3:.2f} over 40 and 100 MHz)"))
            out.append((hl, "fundamental_slope", fund, f"60 MHz output in dB per dB of tone power, {p0:g} to {p1:g} dBm"))
    return out


def write_results():
    """build/datasheet/results.csv from every sweep that has been run."""
    with open(OUT / "results.csv", "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(["sweep", "date", "range", "point", "figure", "value", "note"])
        for name in SWEEPS:
            try:
                meta, rows = load_sweep(name)
            except DatasheetError:
                continue
            label = dict(RANGES)
            for row in rows:
                table.writerow([name, meta["date"], label[row["range_hl"]], row["point"], row["figure"], f"{row['value']:.6g}", ""])
            try:
                extra = derived(name, rows)
            except DatasheetError as err:
                extra = [(None, "derived", None, str(err))]
            for hl, figure, value, words in extra:
                table.writerow([name, meta["date"], label.get(hl, ""), "", figure, "none" if value is None else f"{value:.6g}", words])
            for failure in meta["failures"]:
                table.writerow([name, meta["date"], "", "", "run", "failed", failure])


def summary(names):
    """Print the summary of these sweeps; return the number of failures and unread sweeps."""
    bad = 0
    label = dict(RANGES)
    print("\n== Datasheet sweeps, typical corner (tt, 1.2 V, 27 C), extracted core")
    for name in names:
        try:
            meta, rows = load_sweep(name)
        except DatasheetError as err:
            print(f"FAILED {name}: {err}")
            bad += 1
            continue
        print(f"\n{name} ({meta['about']}): {meta['date']}, {meta['wall_s']:.0f} s wall, "
              f"{meta['measured']} of {meta['runs']} runs measured")
        print(f"  {meta['command']}")
        if name in ("gain_rf", "gain_lo"):
            x_name = "prf_dbm" if name == "gain_rf" else "lo_dbm"
            for hl, points in sorted(series(rows, x_name, "gain_db").items()):
                print(f"  {label[hl]} gain_db at {x_name}: " + ", ".join(f"{x:.1f}: {g:.2f}" for x, g in points))
        elif name == "s11":
            for hl, points in sorted(s11_points(rows, "s11").items()):
                print(f"  {label[hl]} S11 dB (tones): " + ", ".join(f"{f / 1e9:.2f}: {s:.2f}" for f, s in points))
        elif name == "two_tone":
            for (_, hl, _), figures in sorted(by_point(rows).items(), key=lambda item: (item[0][1], item[1]["ptone_dbm"])):
                print(f"  {label[hl]} {figures['ptone_dbm']:g} dBm per tone: iip3_dbm = {figures['iip3_dbm']:.2f}, "
                      f"im3_dbc = {figures['im3_dbc']:.2f}, gain_60_db = {figures['gain_60_db']:.2f}, "
                      f"gain_80_db = {figures['gain_80_db']:.2f} (early window iip3 {figures['iip3_early_dbm']:.2f})")
        try:
            for hl, figure, value, words in derived(name, rows):
                shown = "none" if value is None else f"{value:.2f}"
                print(f"  {label[hl]} {figure} = {shown}: {words}" if value is not None else f"  {label[hl]} {figure}: {words}")
        except DatasheetError as err:
            print(f"FAILED {name}: {err}")
            bad += 1
        for failure in meta["failures"]:
            print(f"FAILED {failure}")
            bad += 1
    print(f"\n{'FAILED: ' + str(bad) + ' failures above' if bad else 'every run measured'}; "
          f"results in {show(OUT / 'results.csv')}")
    return bad


def main(argv):
    if argv[1:] == ["model"]:
        failures = run_model()
        for failure in failures:
            print(f"FAILED {failure}", file=sys.stderr)
        return 1 if failures else 0
    if len(argv) < 2 or argv[1] not in ("run", "summary") or any(name not in SWEEPS for name in argv[2:]) \
            or (argv[1] == "run" and len(argv) < 3):
        print(f"usage: datasheet.py run SWEEP ... | summary [SWEEP ...] | model; sweeps: {', '.join(SWEEPS)}", file=sys.stderr)
        return 2
    names = argv[2:] or [name for name in SWEEPS if (OUT / f"{name}.json").is_file()]
    if argv[1] == "run":
        if not GDS.is_file():
            print(f"datasheet.py: {show(GDS)} is missing: run make layout first", file=sys.stderr)
            return 1
        failures = [failure for name in names for failure in run_sweep(SWEEPS[name])]
        write_results()
        for failure in failures:
            print(f"FAILED {failure}", file=sys.stderr)
        return 1 if failures else 0
    if not names:
        print("datasheet.py: no sweep has been run", file=sys.stderr)
        return 1
    return 1 if summary(names) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
