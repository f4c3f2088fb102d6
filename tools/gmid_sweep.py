#!/usr/bin/env python3
"""gm/ID tables for the SG13G2 low-voltage MOSFETs, swept with ngspice at tt, 27 C."""

import argparse
import csv
import math
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
OUT_DIR = ROOT / "build" / "gmid"
RUN_DIR = OUT_DIR / "run"

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
LENGTHS_UM = (0.13, 0.18, 0.25, 0.35, 0.5, 1.0, 2.0)
WIDTH_UM = 10.0
VDS = 0.6
VGS_STOP = 1.2
VGS_STEP = 0.01
TEMP_C = 27
OP_QUANTITIES = ("ids", "gm", "gds", "cgg")
COLUMNS = ("device", "l_um", "vgs", "id_a", "gm_s", "gds_s", "cgg_f",
           "gm_id", "id_w", "ft_hz", "gm_gds")
LOOKUP_KEYS = ("id_w", "ft_hz", "gm_gds", "vgs")


class SweepError(RuntimeError):
    pass


def op_vector(device, index, quantity):
    return f"@n.xm{index}.n{device}[{quantity}]"


def write_deck(device, path):
    # PMOS is swept as the mirror image, with gate and drain driven negative
    sign = -1 if device.endswith("pmos") else 1
    lines = [
        f"gm/ID sweep of {device}, VDS = {sign * VDS:g} V, W = {WIDTH_UM:g} um",
        ".lib cornerMOSlv.lib mos_tt",
        ".option method=gear reltol=1e-4",
        f".temp {TEMP_C}",
        "",
        "vg g 0 0",
    ]
    for index, length in enumerate(LENGTHS_UM):
        lines.append(f"vd{index} d{index} 0 {sign * VDS:g}")
        lines.append(f"xm{index} d{index} g 0 0 {device} "
                     f"w={WIDTH_UM:g}u l={length:g}u ng=1")

    lines += ["", ".control", "set num_threads=1", "set wr_singlescale"]
    for index in range(len(LENGTHS_UM)):
        vectors = " ".join(op_vector(device, index, q) for q in OP_QUANTITIES)
        lines.append(f"save {vectors}")
    lines.append(f"dc vg 0 {sign * VGS_STOP:g} {sign * VGS_STEP:g}")
    for index in range(len(LENGTHS_UM)):
        vectors = " ".join(op_vector(device, index, q) for q in OP_QUANTITIES)
        lines.append(f"wrdata {device}_l{index}.txt {vectors}")
    lines += ["quit", ".endc", ".end", ""]
    path.write_text("\n".join(lines))


def run_ngspice(device):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SweepError("PDK_ROOT is not set, so the SG13G2 models cannot be found")
    spiceinit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise SweepError(f"missing {spiceinit}")
    if shutil.which("ngspice") is None:
        raise SweepError("ngspice is not on PATH")

    RUN_DIR.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit, RUN_DIR / ".spiceinit")
    for index in range(len(LENGTHS_UM)):
        (RUN_DIR / f"{device}_l{index}.txt").unlink(missing_ok=True)

    deck = RUN_DIR / f"{device}.sp"
    write_deck(device, deck)
    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=RUN_DIR, env=env,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (RUN_DIR / f"{device}.log").write_text(log)

    # ngspice can report some deck errors and still exit 0
    errors = [line for line in log.splitlines() if line.lower().lstrip().startswith("error")]
    if result.returncode != 0 or errors:
        tail = "\n".join(log.splitlines()[-15:])
        raise SweepError(f"ngspice failed on {deck} (exit {result.returncode}):\n{tail}")


def read_sweep(device, index):
    path = RUN_DIR / f"{device}_l{index}.txt"
    if not path.is_file():
        raise SweepError(f"ngspice wrote no {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SweepError(f"cannot parse {path}: {error}")

    points = round(VGS_STOP / VGS_STEP) + 1
    if data.shape != (points, 1 + len(OP_QUANTITIES)):
        raise SweepError(f"{path} has shape {data.shape}, expected ({points}, "
                         f"{1 + len(OP_QUANTITIES)})")
    vgs = np.abs(data[:, 0])
    if not np.allclose(vgs, np.arange(points) * VGS_STEP, atol=1e-6):
        raise SweepError(f"{path} does not hold the expected VGS grid")
    if not np.all(np.isfinite(data)):
        raise SweepError(f"{path} holds non-finite values")
    return vgs, np.abs(data[:, 1:])


def sweep_device(device):
    run_ngspice(device)
    rows = []
    for index, length in enumerate(LENGTHS_UM):
        vgs, values = read_sweep(device, index)
        ids, gm, gds, cgg = values.T
        if np.any(ids <= 0) or np.any(cgg <= 0) or np.any(gds <= 0):
            raise SweepError(f"{device} L={length:g} um has zero ID, gds or cgg")
        gm_id = gm / ids
        id_w = ids / (WIDTH_UM * 1e-6)
        ft = gm / (2 * math.pi * cgg)
        gm_gds = gm / gds
        for point in range(len(vgs)):
            rows.append((device, length, vgs[point], ids[point], gm[point], gds[point],
                         cgg[point], gm_id[point], id_w[point], ft[point], gm_gds[point]))
    return rows


def write_table(device, rows):
    OUT_DIR.mkdir(parents=True, exist_ok=True)
    path = OUT_DIR / f"{device}.csv"
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([row[0], f"{row[1]:g}", f"{row[2]:.3f}"]
                            + [f"{value:.6e}" for value in row[3:]])
    return path


# Table access

def load(device, directory=None):
    path = Path(directory or OUT_DIR) / f"{device}.csv"
    if not path.is_file():
        raise FileNotFoundError(f"no gm/ID table at {path}, run tools/gmid_sweep.py first")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = set(COLUMNS) - set(reader.fieldnames or ())
        if missing:
            raise ValueError(f"{path} lacks columns {sorted(missing)}")
        records = list(reader)
    if not records:
        raise ValueError(f"{path} has no rows")
    table = {"device": np.array([record["device"] for record in records])}
    for column in COLUMNS[1:]:
        table[column] = np.array([float(record[column]) for record in records])
    return table


def strong_branch(table, device, l_um):
    selected = (table["device"] == device) & np.isclose(table["l_um"], l_um)
    if not np.any(selected):
        lengths = sorted(set(table["l_um"][table["device"] == device].tolist()))
        raise ValueError(f"{device} has no L = {l_um} um in the table (have {lengths})")
    order = np.argsort(table["vgs"][selected])
    columns = {key: table[key][selected][order] for key in ("gm_id",) + LOOKUP_KEYS}

    # Stop the branch where gm/ID stops falling, so np.interp sees a monotonic axis
    peak = int(np.argmax(columns["gm_id"]))
    end = peak + 1
    while end < len(columns["gm_id"]) and columns["gm_id"][end] < columns["gm_id"][end - 1]:
        end += 1
    return {key: values[peak:end] for key, values in columns.items()}


def lookup(device, l_um, gm_id, table=None):
    if table is None:
        table = load(device)
    branch = strong_branch(table, device, l_um)
    axis = branch["gm_id"][::-1]
    if not axis[0] <= gm_id <= axis[-1]:
        raise ValueError(f"{device} L = {l_um} um spans gm/ID {axis[0]:.2f} to "
                         f"{axis[-1]:.2f} S/A on the strong-inversion side, not {gm_id}")

    # ID/W and fT span decades, so they are interpolated on a log scale
    result = {}
    for key in LOOKUP_KEYS:
        values = branch[key][::-1]
        if key in ("id_w", "ft_hz"):
            result[key] = float(np.exp(np.interp(gm_id, axis, np.log(values))))
        else:
            result[key] = float(np.interp(gm_id, axis, values))
    return result


# Plot

def plot(tables, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, 2, figsize=(9, 6), dpi=100, sharex=True)
    for row, device in enumerate(DEVICES):
        table = tables[device]
        for length in LENGTHS_UM:
            branch = strong_branch(table, device, length)
            label = f"L = {length:g} um"
            axes[row, 0].semilogy(branch["gm_id"], branch["id_w"], label=label)
            axes[row, 1].semilogy(branch["gm_id"], branch["ft_hz"] / 1e9, label=label)
        axes[row, 0].set_ylabel("ID/W (A/m)")
        axes[row, 1].set_ylabel("fT (GHz)")
        axes[row, 0].set_title(device, fontsize=10)
        axes[row, 1].set_title(device, fontsize=10)
    for axis in axes.flat:
        axis.grid(True, which="both", alpha=0.3)
    axes[1, 0].set_xlabel("gm/ID (S/A)")
    axes[1, 1].set_xlabel("gm/ID (S/A)")
    axes[0, 0].legend(fontsize=7, ncol=2, loc="upper right")
    figure.suptitle(f"SG13G2 LV MOS, tt, {TEMP_C} C, |VDS| = {VDS:g} V, "
                    f"W = {WIDTH_UM:g} um (generated by tools/gmid_sweep.py)", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


# Command line

def sweep_all():
    start = time.monotonic()
    tables = {}
    for device in DEVICES:
        path = write_table(device, sweep_device(device))
        tables[device] = load(device)
        print(f"wrote {path.relative_to(ROOT)}")
    plot_path = OUT_DIR / "gmid.png"
    plot(tables, plot_path)
    print(f"wrote {plot_path.relative_to(ROOT)}")
    print(f"done in {time.monotonic() - start:.1f} s")


def main():
    parser = argparse.ArgumentParser(description="gm/ID sweep of the SG13G2 LV MOSFETs")
    parser.add_argument("--lookup", nargs=3, metavar=("DEVICE", "L_UM", "GM_ID"),
                        help="print ID/W, fT, gm/gds and VGS at a gm/ID from the tables")
    arguments = parser.parse_args()

    try:
        if arguments.lookup:
            device, l_um, gm_id = arguments.lookup
            values = lookup(device, float(l_um), float(gm_id))
            print(f"{device} L = {float(l_um):g} um, gm/ID = {float(gm_id):g} S/A")
            print(f"  id_w   = {values['id_w']:.4g} A/m")
            print(f"  ft_hz  = {values['ft_hz']:.4g} Hz")
            print(f"  gm_gds = {values['gm_gds']:.4g}")
            print(f"  vgs    = {values['vgs']:.4f} V")
        else:
            sweep_all()
    except (SweepError, FileNotFoundError, ValueError) as error:
        print(f"gmid_sweep: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
