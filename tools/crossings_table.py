#!/usr/bin/env python3
"""Print the corner-crossing table of the design notes (RST) from `signoff sim tools/crossings.toml` runs."""
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "tools" / "crossings.toml"
BENCHES = ("conv", "s11", "compress", "ranges")
RANGES = (("LP", 0), ("HL", 1))

# design aims, tighter than the rows
GAIN_AIM_DB = 9.5
S11_AIM_DB = -10.0

HEADROOM_DEVICES = {
    "m1": "M1",
    "m2": "M2",
    "m3": "M3",
    "m4": "M4",
    "sink_p": "sink p",
    "sink_n": "sink n",
}


class TableError(Exception):
    pass


def read_config(path, seen=None):
    """Corners and rows of a configuration and everything it includes."""
    seen = seen if seen is not None else set()
    if path in seen:
        return [], {}
    seen.add(path)
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    corners, rows = [], {}
    include = data.get("include", [])
    for name in [include] if isinstance(include, str) else include:
        more_corners, more_rows = read_config(ROOT / name, seen)
        corners += more_corners
        rows.update(more_rows)
    corners += data.get("corner", [])
    rows.update({spec["name"]: spec for spec in data.get("spec", [])})
    return corners, rows


def crossing_corners(corners):
    """Corners defined in the crossings file itself, in its order."""
    with open(CONFIG, "rb") as handle:
        own = {corner["name"] for corner in tomllib.load(handle).get("corner", [])}
    return [corner for corner in corners if corner["name"] in own]


def read_values(folder):
    """{(row, corner, range): value} from every bench's values.csv."""
    values = {}
    for bench in BENCHES:
        path = folder / f"crossings.sim.{bench}" / "spec" / "values.csv"
        if not path.is_file():
            continue
        with open(path) as handle:
            for record in csv.DictReader(handle):
                words = record["where"].split()
                if not words or any(word.startswith("sample") for word in words):
                    continue
                setting = dict(word.split("=", 1) for word in words[1:] if "=" in word)
                where = int(setting["range_hl"]) if "range_hl" in setting else None
                try:
                    value = float(record["value"])
                except ValueError:
                    continue
                if math.isfinite(value):
                    values[(record["row"], words[0], where)] = value
    return values


def read_headroom(folder, corner):
    """{(device key, range): VDS less VDSsat in mV} from the ranges run's log."""
    log = folder / "crossings.sim.ranges" / "spec" / "ranges" / corner / "run.log"
    if not log.is_file():
        return {}
    pattern = re.compile(r"^headroom_(\w+)_(lp|hl)_mv\s*=\s*(\S+)")
    found = {}
    for line in log.read_text().splitlines():
        match = pattern.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(3))
        except ValueError:
            continue
        if math.isfinite(value):
            found[(match.group(1), match.group(2).upper())] = value
    return found


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        if low == -high:
            return f"within {high:g}"
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    return f"at most {high:g}"


def meets(row, value):
    return row.get("min", -float("inf")) <= value <= row.get("max", float("inf"))


def build_lines(folder, corners, rows):
    values = read_values(folder)
    missing = []
    checked = []

    def figure(figure_name, row, corner, where):
        key = (row, corner, where)
        if key not in values:
            label = corner if where is None else f"{corner} range_hl={where}"
            missing.append(f"{figure_name} ({row}) at {label}")
            return None
        return values[key]

    lines = []
    for corner in corners:
        name = corner["name"]
        headroom = read_headroom(folder, name)
        ratio = figure("m1_ratio", "range_current_ratio", name, None)
        cm_shift = figure("if_cm_diff_mv", "range_if_cm", name, None)
        headroom_min = figure("headroom_min_mv", "headroom", name, None)

        for label, where in RANGES:
            line = {"corner": name, "range": label, "missed": [], "aims": []}
            gain_row = "gain_lp" if where == 0 else "function"
            line["gain"] = figure("gain_db", gain_row, name, where)
            line["power"] = figure("power_mw", f"power_{label.lower()}", name, where)
            line["s11"] = figure("s11_db", "s11", name, where)
            line["change"] = figure("gain_change_db", "compression_hl", name, where) if where else None
            line["ratio"] = ratio
            line["cm_shift"] = cm_shift
            devices = []
            for key, device in HEADROOM_DEVICES.items():
                if (key, label) in headroom:
                    devices.append((headroom[(key, label)], device))
                else:
                    missing.append(f"headroom_{key}_{label.lower()}_mv at {name} (ranges run.log)")
            line["headroom"] = min(devices) if devices else None
            lines.append(line)

        if headroom_min is not None and len(headroom) == 2 * len(HEADROOM_DEVICES):
            checked.append((name, headroom_min, min(headroom.values())))

    if missing:
        raise TableError("no figure for " + "; ".join(missing))

    # the per-range split must agree with the judged figure
    for name, judged, smallest in checked:
        if abs(smallest - judged) > 1e-6 * max(1.0, abs(judged)):
            raise TableError(f"{name}: headroom_min_mv is {judged:g} but the least device figure is {smallest:g}")

    # rows and aims
    for line in lines:
        checks = [("s11", line["s11"])]
        if line["range"] == "LP":
            checks += [("gain_lp", line["gain"]), ("function", line["gain"]),
                       ("range_current_ratio", line["ratio"]), ("range_if_cm", line["cm_shift"])]
        else:
            checks += [("function", line["gain"]), ("compression_hl", line["change"])]
        checks.append(("headroom", line["headroom"][0]))
        line["missed"] = [row for row, value in checks if not meets(rows[row], value)]
        if line["range"] == "LP" and line["gain"] < GAIN_AIM_DB:
            line["aims"].append("LP gain")
        if line["s11"] > S11_AIM_DB:
            line["aims"].append("S11")
    return lines


def cell(value, digits, missed):
    text = f"{value:.{digits}f}"
    return f"**{text}**" if missed else text


def render(lines, corners, rows):
    out = [
        "Corner crossings",
        "~~~~~~~~~~~~~~~~",
        "",
        "The locked corners pair slow with cold or hot at 1.08 V and fast with 1.32 V. The crossings",
        "below take other combinations from the same ranges. Every bench runs once at each of them,",
        "with the extracted core, through tools/crossings.toml (``make crossings``, outside CI).",
        "This table is written by tools/crossings_table.py from those runs.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Crossing",
        "     - Process",
        "     - Supply (V)",
        "     - Temperature (C)",
        "     - rsil, MIM, HBT",
    ]
    for corner in corners:
        passives = corner.get("res", "typical")
        out += [
            f"   * - {corner['name']}",
            f"     - {corner['process']}",
            f"     - {corner['vdd']:g}",
            f"     - {corner['temp']:g}",
            f"     - {passives}",
        ]

    gain_limit = f"{limit_text(rows['gain_lp'])} (LP), {limit_text(rows['function'])} (both)"
    out += [
        "",
        "A figure in bold misses its row. Power is printed for information, since its rows hold at",
        "the typical corner only. M1 ratio and IF common-mode shift compare the two ranges in one",
        "operating point, so they stand on the LP line. Headroom is the smallest VDS less VDSsat in",
        "that range, with the device that sets it. The design aims are at least",
        f"{GAIN_AIM_DB:g} dB of LP gain and an S11 of {S11_AIM_DB:g} dB or better.",
        "",
        ".. list-table::",
        "   :header-rows: 2",
        "",
        "   * - Crossing",
        "     - Range",
        "     - Gain (dB)",
        "     - Power (mW)",
        "     - S11 (dB)",
        "     - Gain change (dB)",
        "     - M1 ratio",
        "     - IF common-mode shift (mV)",
        "     - Headroom (mV)",
        "     - Rows missed",
        "     - Aims missed",
        "   * - Limit",
        "     -",
        f"     - {gain_limit}",
        "     - typical only",
        f"     - {limit_text(rows['s11'])}",
        f"     - {limit_text(rows['compression_hl'])} (HL)",
        f"     - {limit_text(rows['range_current_ratio'])}",
        f"     - {limit_text(rows['range_if_cm'])}",
        f"     - {limit_text(rows['headroom'])}",
        "     -",
        "     -",
    ]
    for line in lines:
        missed = set(line["missed"])
        lp = line["range"] == "LP"
        headroom, device = line["headroom"]
        out += [
            f"   * - {line['corner']}",
            f"     - {line['range']}",
            f"     - {cell(line['gain'], 2, missed & {'gain_lp', 'function'})}",
            f"     - {line['power']:.2f}",
            f"     - {cell(line['s11'], 2, 's11' in missed)}",
            f"     - {cell(line['change'], 2, 'compression_hl' in missed)}" if not lp else "     - n/a",
            f"     - {cell(line['ratio'], 3, 'range_current_ratio' in missed)}" if lp else "     - (both)",
            f"     - {cell(line['cm_shift'], 1, 'range_if_cm' in missed)}" if lp else "     - (both)",
            f"     - {cell(headroom, 1, 'headroom' in missed)} ({device})",
            f"     - {', '.join(line['missed']) or 'none'}",
            f"     - {', '.join(line['aims']) or 'none'}",
        ]
    return "\n".join(out) + "\n"


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "signoff"
    try:
        all_corners, rows = read_config(CONFIG)
        corners = crossing_corners(all_corners)
        if not corners:
            raise TableError(f"{CONFIG} defines no corners of its own")
        lines = build_lines(folder, corners, rows)
    except (TableError, OSError, KeyError, tomllib.TOMLDecodeError) as err:
        print(f"crossings_table.py: {err}", file=sys.stderr)
        return 1
    sys.stdout.write(render(lines, corners, rows))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
