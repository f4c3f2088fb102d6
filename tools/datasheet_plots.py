#!/usr/bin/env python3
"""Datasheet plots in doc/ from the sweeps of tools/datasheet.py."""
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import datasheet  # noqa: E402

ROOT = datasheet.ROOT
DOC = ROOT / "doc"
GENERATOR = "tools/datasheet_plots.py"
SIZE = (6.0, 4.0)            # inches, at 100 dpi
DPI = 100
STYLE = {0: {"label": "LP", "color": "tab:blue", "marker": "o"},
         1: {"label": "HL", "color": "tab:red", "marker": "s"}}
S11_LIMIT_DB = -8.0          # the s11 row of the specification


def caption(meta, extra=""):
    text = f"{GENERATOR} from `{meta['short_command']}` on {meta['date']} (typical, extracted core){extra}"
    return "\n".join(textwrap.wrap(text, 110))


def new_figure(title):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    figure.subplots_adjust(left=0.12, right=0.97, top=0.91, bottom=0.25)
    axes.set_title(title, fontsize=10)
    axes.grid(True, color="0.88", linewidth=0.6)
    axes.tick_params(labelsize=8)
    return figure, axes


def finish(figure, axes, meta, path, extra=""):
    axes.legend(fontsize=7, loc="best", frameon=False)
    figure.text(0.01, 0.01, caption(meta, extra), fontsize=6, color="0.3", va="bottom", ha="left")
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path.relative_to(ROOT)} ({path.stat().st_size // 1024} kB)")


def plot_gain_vs_power(points, meta, path, p1db=None, model_curves=None):
    """Gain against RF power: transistor points {range_hl: [(prf_dbm, gain_db)]}, the P1dB of
    each range {range_hl: dBm or None}, and model_curves ({label: ([prf_dbm], [gain_db])}, the
    model run's record) as lines."""
    figure, axes = new_figure("Sylmix conversion gain against RF power, -9 dBm LO")
    for hl, pairs in sorted(points.items()):
        style = STYLE[hl]
        axes.plot([x for x, _ in pairs], [y for _, y in pairs], linestyle="none", marker=style["marker"],
                  markersize=4, color=style["color"], label=f"{style['label']}, transistors")
        if p1db and p1db.get(hl) is not None:
            axes.axvline(p1db[hl], color=style["color"], linestyle=":", linewidth=0.8,
                         label=f"{style['label']} P1dB {p1db[hl]:.1f} dBm")
    curves, model_meta = model_curves if model_curves else ({}, None)
    for label, (xs, ys) in curves.items():
        colour = STYLE[0 if label.startswith("LP") else 1]["color"]
        axes.plot(xs, ys, linewidth=1.0, color=colour, label=label)
    axes.set_xlabel("RF input power, available from 50 ohm (dBm)", fontsize=8)
    axes.set_ylabel("Conversion gain (dB)", fontsize=8)
    extra = f"; model lines from `{model_meta['command']}` on {model_meta['date']}" if model_meta else ""
    finish(figure, axes, meta, path, extra)


def plot_gain_vs_lo(points, meta, path):
    """Gain against LO power: {range_hl: [(lo_dbm, gain_db)]}."""
    figure, axes = new_figure("Sylmix conversion gain against LO power, -40 dBm RF")
    for hl, pairs in sorted(points.items()):
        style = STYLE[hl]
        axes.plot([x for x, _ in pairs], [y for _, y in pairs], marker=style["marker"], markersize=4,
                  linewidth=0.8, color=style["color"], label=f"{style['label']}, transistors")
    axes.set_xlabel("LO power, total differential, available from 2 x 50 ohm (dBm)", fontsize=8)
    axes.set_ylabel("Conversion gain (dB)", fontsize=8)
    finish(figure, axes, meta, path)


def plot_s11(tones, ac, meta, path):
    """S11: transient tones {range_hl: [(freq_hz, db)]} as points and .ac {range_hl: [(freq_hz, db)]} as lines."""
    figure, axes = new_figure("Sylmix RF input match, LO running (points) and at rest (.ac, lines)")
    axes.axvspan(datasheet.BAND_HZ[0] / 1e9, datasheet.BAND_HZ[1] / 1e9, color="0.93", label="2.40 to 2.48 GHz")
    axes.axhline(S11_LIMIT_DB, color="0.4", linestyle="--", linewidth=0.8, label="limit, -8 dB")
    for hl in sorted(tones):
        style = STYLE[hl]
        pairs = tones[hl]
        axes.plot([f / 1e9 for f, _ in pairs], [s for _, s in pairs], linestyle="none", marker=style["marker"],
                  markersize=4, color=style["color"], label=f"{style['label']}, tones with the LO")
        if hl in ac:
            axes.plot([f / 1e9 for f, _ in ac[hl]], [s for _, s in ac[hl]], linewidth=1.0, color=style["color"],
                      alpha=0.6, label=f"{style['label']}, .ac")
    axes.set_xlabel("Frequency (GHz)", fontsize=8)
    axes.set_ylabel("S11 (dB)", fontsize=8)
    finish(figure, axes, meta, path)


def model_curves():
    """The model's gain against RF power at typical, both ranges: small-signal gain plus the
    cascade's third-order compression (model/sylmix_model.py), from the datasheet's model run."""
    sys.path.insert(0, str(ROOT))
    from model import sylmix_model
    curves, meta = {}, None
    for hl in (0, 1):
        params, meta = datasheet.model_parameters(hl)
        try:
            gain = sylmix_model.gain_db(params)
            # a third-order model holds up to a few dB of compression, so the line stops at 3 dB
            powers, gains = [], []
            for power in [x / 4.0 for x in range(-200, -39)]:
                change = sylmix_model.compression_db(params, power)
                if change < -3.0:
                    break
                powers.append(power)
                gains.append(gain + change)
        except sylmix_model.ModelError as err:
            raise datasheet.DatasheetError(f"model range_hl={hl}: {err}") from None
        curves[f"{STYLE[hl]['label']}, model (third order, to 3 dB compression)"] = (powers, gains)
    return curves, meta


def sweep(name):
    meta, rows = datasheet.load_sweep(name)
    if meta["failures"]:
        raise datasheet.DatasheetError(f"sweep {name} had {len(meta['failures'])} failures: {meta['failures'][0]}")
    if not rows:
        raise datasheet.DatasheetError(f"sweep {name} has no figures")
    return meta, rows


def main():
    status = 0
    jobs = (
        ("gain_rf", lambda meta, rows: plot_gain_vs_power(
            datasheet.series(rows, "prf_dbm", "gain_db"), meta, DOC / "gain_vs_rf_power.png",
            p1db={hl: value for hl, figure, value, _ in datasheet.derived("gain_rf", rows) if figure == "p1db_dbm"},
            model_curves=model_curves())),
        ("gain_lo", lambda meta, rows: plot_gain_vs_lo(
            datasheet.series(rows, "lo_dbm", "gain_db"), meta, DOC / "gain_vs_lo_power.png")),
        ("s11", lambda meta, rows: plot_s11(
            datasheet.s11_points(rows, "s11"), datasheet.s11_points(rows, "s11_ac"), meta, DOC / "s11_vs_frequency.png")),
    )
    for name, draw in jobs:
        try:
            draw(*sweep(name))
        except datasheet.DatasheetError as err:
            print(f"datasheet_plots.py: {err}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
