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

# the ranges bench's headroom figures: balanced, and steered by the LO to one side
BALANCED = {
    "m1": "M1",
    "m2": "M2",
    "m3": "M3",
    "m4": "M4",
    "sink_p": "sink p",
    "sink_n": "sink n",
}
STEERED = {
    ("m1", "p"): "M1",
    ("m2", "p"): "M2",
    ("m3", "p"): "M3",
    ("m1", "n"): "M1",
    ("m2", "n"): "M2",
    ("m4", "n"): "M4",
}
HEADROOM_PATTERN = re.compile(r"^headroom_(\w+?)_(lp|hl)(?:_steer_([pn]))?_mv\s*=\s*(\S+)$")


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


def plain(value):
    """A setting as one spelling, so that range_hl=0 and range_hl=0.0 are the same place."""
    try:
        return f"{float(value):g}"
    except ValueError:
        return value


def read_values(folder):
    """{(row, corner, settings): value} from every bench's values.csv, settings as sorted pairs."""
    values = {}
    for bench in BENCHES:
        path = folder / f"crossings.sim.{bench}" / "spec" / "values.csv"
        if not path.is_file():
            continue
        with open(path) as handle:
            for record in csv.DictReader(handle):
                words = record["where"].split()
                if words and "sample" in words:
                    continue
                if not words or any("=" not in word for word in words[1:]):
                    raise TableError(f"{path}: unread place '{record['where']}' of {record['row']}")
                settings = tuple(sorted((key, plain(value)) for key, value in
                                        (word.split("=", 1) for word in words[1:])))
                try:
                    value = float(record["value"])
                except ValueError:
                    raise TableError(f"{path}: {record['row']} at {record['where']} is '{record['value']}'") from None
                if not math.isfinite(value):
                    raise TableError(f"{path}: {record['row']} at {record['where']} is {value}")
                key = (record["row"], words[0], settings)
                if key in values:
                    raise TableError(f"{path}: {record['row']} at {record['where']} is given twice")
                values[key] = value
    return values


def read_headroom(folder, corner):
    """{(device, state, range): VDS less VDSsat in mV} from the ranges run's log, state "" or "p", "n"."""
    log = folder / "crossings.sim.ranges" / "spec" / "ranges" / corner / "run.log"
    if not log.is_file():
        return {}
    found = {}
    for line in log.read_text().splitlines():
        match = HEADROOM_PATTERN.match(line.strip())
        if not match:
            continue
        device, band, state, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise TableError(f"{log}: {line.strip()} is no number") from None
        if not math.isfinite(value):
            raise TableError(f"{log}: {line.strip()}")
        found[(device, state or "", band.upper())] = value
    return found


def headroom_devices():
    """Every headroom figure expected in one range, with its label."""
    expected = {(device, ""): label for device, label in BALANCED.items()}
    expected.update({(device, state): f"{label} steered" for (device, state), label in STEERED.items()})
    return expected


def condition_text(settings):
    return ", ".join(f"{key}={value}" for key, value in settings) or "both ranges"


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


def judged(row, corner):
    """A row that names its own corners holds there only, so elsewhere it is for information."""
    return "corners" not in row or corner in row["corners"]


def build_lines(folder, corners, rows):
    """The main table's lines, one per crossing and range, and every other figure of the runs."""
    values = read_values(folder)
    for row, _corner, _settings in values:
        if row not in rows:
            raise TableError(f"values.csv names a row {row} that no configuration holds")
    missing = []
    checked = []
    shown = set()

    def figure(figure_name, row, corner, settings):
        key = (row, corner, settings)
        if key not in values:
            missing.append(f"{figure_name} ({row}) at {corner} {condition_text(settings)}")
            return None
        shown.add((rows[row]["figure"], corner, settings))
        return values[key]

    lines = []
    for corner in corners:
        name = corner["name"]
        headroom = read_headroom(folder, name)
        ratio = figure("m1_ratio", "range_current_ratio", name, ())
        cm_shift = figure("if_cm_diff_mv", "range_if_cm", name, ())
        headroom_min = figure("headroom_min_mv", "headroom", name, ())

        for label, where in RANGES:
            settings = (("range_hl", str(where)),)
            line = {"corner": name, "range": label, "settings": settings, "missed": [], "aims": []}
            gain_row = "gain_lp" if where == 0 else "function"
            line["gain"] = figure("gain_db", gain_row, name, settings)
            line["power"] = figure("power_mw", f"power_{label.lower()}", name, settings)
            line["s11"] = figure("s11_db", "s11", name, settings)
            line["change"] = figure("gain_change_db", "compression_hl", name, settings) if where else None
            line["ratio"] = ratio
            line["cm_shift"] = cm_shift
            devices = []
            for (device, state), text in headroom_devices().items():
                if (device, state, label) in headroom:
                    devices.append((headroom[(device, state, label)], text))
                else:
                    suffix = f"_steer_{state}" if state else ""
                    missing.append(f"headroom_{device}_{label.lower()}{suffix}_mv at {name} (ranges run.log)")
            line["headroom"] = min(devices) if devices else None
            lines.append(line)

        if headroom_min is not None and len(headroom) == 2 * len(headroom_devices()):
            checked.append((name, headroom_min, min(headroom.values())))

    if missing:
        raise TableError("no figure for " + "; ".join(missing))

    # the per-range split must agree with the judged figure
    for name, judged_figure, smallest in checked:
        if abs(smallest - judged_figure) > 1e-6 * max(1.0, abs(judged_figure)):
            raise TableError(f"{name}: headroom_min_mv is {judged_figure:g} but the least device figure is {smallest:g}")

    # Every row at a line's own conditions is judged there, those of one range on its line and
    # those of both ranges on the LP line. Headroom is judged on each range's own least figure.
    for line in lines:
        places = {line["settings"]} | ({()} if line["range"] == "LP" else set())
        for (row, corner, settings), value in sorted(values.items()):
            if corner != line["corner"] or settings not in places or not judged(rows[row], corner):
                continue
            if row != "headroom" and not meets(rows[row], value):
                line["missed"].append(row)
        if not meets(rows["headroom"], line["headroom"][0]):
            line["missed"].append("headroom")
        if line["range"] == "LP" and line["gain"] < GAIN_AIM_DB:
            line["aims"].append("LP gain")
        if line["s11"] > S11_AIM_DB:
            line["aims"].append("S11")

    # figures that the main table does not show, at other settings or of rows of their own
    order = {corner["name"]: index for index, corner in enumerate(corners)}
    for row, corner, _settings in values:
        if corner not in order:
            raise TableError(f"values.csv holds {row} at {corner}, which is no crossing")
    others = []
    for (row, corner, settings), value in sorted(values.items(), key=lambda item: (order[item[0][1]], item[0])):
        if (rows[row]["figure"], corner, settings) in shown:
            continue
        others.append({"corner": corner, "row": row, "settings": settings, "value": value,
                       "judged": judged(rows[row], corner), "met": meets(rows[row], value)})
    return lines, others


def cell(value, digits, missed):
    text = f"{value:.{digits}f}"
    return f"**{text}**" if missed else text


def render(lines, others, corners, rows):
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
        "that range, balanced or steered by a -6 dBm LO, with the device that sets it. The design",
        f"aims are at least {GAIN_AIM_DB:g} dB of LP gain and an S11 of {S11_AIM_DB:g} dB or better.",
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
    if not others:
        return "\n".join(out) + "\n"

    out += [
        "",
        "The other rows of the same runs follow, among them those at the ends of the reference-current",
        "and LO ranges. A row that names its own corners is shown for information only.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Crossing",
        "     - Row",
        "     - Setting",
        "     - Value",
        "     - Limit",
        "     - Result",
    ]
    for other in others:
        row = rows[other["row"]]
        unit = f" {row['unit']}" if row.get("unit") else ""
        if not other["judged"]:
            result = "information"
        else:
            result = "met" if other["met"] else "missed"
        digits = 3 if row.get("unit") == "V" else 2
        out += [
            f"   * - {other['corner']}",
            f"     - {other['row']}",
            f"     - {condition_text(other['settings'])}",
            f"     - {cell(other['value'], digits, result == 'missed')}",
            f"     - {limit_text(row)}{unit}",
            f"     - {result}",
        ]
    return "\n".join(out) + "\n"


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "signoff"
    try:
        all_corners, rows = read_config(CONFIG)
        corners = crossing_corners(all_corners)
        if not corners:
            raise TableError(f"{CONFIG} defines no corners of its own")
        lines, others = build_lines(folder, corners, rows)
    except (TableError, OSError, KeyError, tomllib.TOMLDecodeError) as err:
        print(f"crossings_table.py: {err}", file=sys.stderr)
        return 1
    sys.stdout.write(render(lines, others, corners, rows))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
