#!/usr/bin/env python3
"""Figures of the datasheet benches (tools/datasheet.toml), from the tables that their decks write."""
import argparse
import math
import os
import sys

import numpy as np

import measure
from measure import MeasureError, column, db20, emit, load_table, phasor, window

R_PORT = measure.R_PORT
F_LO = 2.38e9
S11_LOWER = (2.30e9, 2.32e9, 2.34e9, 2.36e9)              # below the LO; 2.38 GHz is the LO
S11_UPPER = tuple(2.40e9 + 20e6 * k for k in range(11))  # 2.40 to 2.60 GHz
BAND = (2.40e9, 2.48e9)
TONE_MIN_V = 1e-4           # a tone's EMF below this is taken as absent
ABSENT_MAX = 1e-3           # a tone that the run leaves out stays below this share of the others

F_FUND = (60e6, 80e6)       # 2.44 and 2.46 GHz less the 2.38 GHz LO
F_IM3 = (40e6, 100e6)       # 2 x 2.44 - 2.46 and 2 x 2.46 - 2.44 GHz, less the LO


def conv_figures(table, vdd, prf_dbm, lo_dbm, range_hl):
    figures = measure.conv_figures(table, vdd)
    figures["gain_db"] = measure.conv_gain_db(table, prf_dbm, *measure.CONV_WINDOW)
    figures["gain_early_db"] = measure.conv_gain_db(table, prf_dbm, *measure.EARLY_WINDOW)
    return {"prf_dbm": prf_dbm, "lo_dbm": lo_dbm, "range_hl": range_hl, **figures}


def s11_tones(upper):
    if upper not in (0, 1):
        raise MeasureError(f"upper is {upper:g}, not 0 or 1")
    return (S11_UPPER, S11_LOWER) if upper else (S11_LOWER, S11_UPPER)


def s11_sweep_figures(table, ac_table, upper):
    """S11 at each tone of the run (50 to 100 ns of the transient) and at each .ac frequency."""
    tones, absent = s11_tones(upper)
    t = column(table, "time")
    v = column(table, "v(rf)")
    source = column(table, "v(rf_src)")
    i = (source - v) / R_PORT          # current into the mixer's rf port
    sel = window(t, 50e-9, 100e-9)
    emf = [abs(phasor(t, source, freq, sel)) for freq in tones]
    if min(emf) < TONE_MIN_V:
        raise MeasureError(f"the run has no tone at {tones[int(np.argmin(emf))] / 1e9:.2f} GHz: the deck and this script disagree")
    stray = max(abs(phasor(t, source, freq, sel)) for freq in absent)
    if stray > ABSENT_MAX * min(emf):
        raise MeasureError(f"the run drives a tone that it should leave out ({stray:g} V): the deck and this script disagree")
    out = {}
    for freq in tones:
        vp = phasor(t, v, freq, sel)
        ip = phasor(t, i, freq, sel)
        out[f"s11_{freq / 1e6:.0f}_db"] = db20(abs((vp - R_PORT * ip) / (vp + R_PORT * ip)))
    in_band = [out[f"s11_{freq / 1e6:.0f}_db"] for freq in tones if BAND[0] - 1 <= freq <= BAND[1] + 1]
    if upper:
        if len(in_band) != 5:
            raise MeasureError(f"{len(in_band)} tones from 2.40 to 2.48 GHz, not 5")
        out["s11_band_db"] = max(in_band)
    freq = column(ac_table, "frequency")
    gamma = column(ac_table, "real(gamma_ac)") + 1j * column(ac_table, "imag(gamma_ac)")
    if freq[0] > 2.30e9 + 1 or freq[-1] < 2.60e9 - 1 or np.any(np.diff(freq) <= 0):
        raise MeasureError(f".ac table runs from {freq[0]:g} to {freq[-1]:g} Hz, not 2.30 to 2.60 GHz upwards")
    ac_band = []
    for f, g in zip(freq, gamma):
        value = db20(abs(g))
        out[f"s11_ac_{f / 1e6:.0f}_db"] = value
        if BAND[0] - 1 <= f <= BAND[1] + 1:
            ac_band.append(value)
    if not ac_band:
        raise MeasureError(".ac table has no frequency from 2.40 to 2.48 GHz")
    out["s11_ac_band_db"] = max(ac_band)
    return out


def two_tone_window(table, ptone_dbm, start, stop):
    t = column(table, "time")
    vif = column(table, "v(if_p)") - column(table, "v(if_n)")
    sel = window(t, start, stop)
    amp = {freq: abs(phasor(t, vif, freq, sel)) for freq in F_FUND + F_IM3}
    for freq in F_FUND:
        if amp[freq] <= 0:
            raise MeasureError(f"no IF at {freq / 1e6:.0f} MHz")
    im3 = {
        F_IM3[0]: db20(amp[F_IM3[0]] / amp[F_FUND[0]]),      # 40 MHz against 60 MHz
        F_IM3[1]: db20(amp[F_IM3[1]] / amp[F_FUND[1]]),      # 100 MHz against 80 MHz
    }
    return amp, im3


def two_tone_figures(table, ptone_dbm):
    # The IF load's pole (2 kohm, 0.5 pF, 160 MHz) passes 40 and 100 MHz a few tenths of a dB
    # differently from 60 and 80 MHz. We leave that in, so IM3 is read as the IF load sees it.
    emf = measure.rf_emf(ptone_dbm)
    amp, im3 = two_tone_window(table, ptone_dbm, 150e-9, 200e-9)
    _, im3_early = two_tone_window(table, ptone_dbm, 100e-9, 150e-9)
    out = {"ptone_dbm": ptone_dbm}
    for freq in F_FUND:
        out[f"gain_{freq / 1e6:.0f}_db"] = db20(amp[freq] / (emf / 2.0))
    for freq in sorted(amp):
        out[f"if_{freq / 1e6:.0f}_dbv"] = db20(amp[freq])
    for freq in F_IM3:
        out[f"im3_{freq / 1e6:.0f}_dbc"] = im3[freq]
        out[f"iip3_{freq / 1e6:.0f}_dbm"] = ptone_dbm - im3[freq] / 2.0
    out["im3_dbc"] = max(im3.values())
    out["iip3_dbm"] = ptone_dbm - out["im3_dbc"] / 2.0
    out["iip3_early_dbm"] = ptone_dbm - max(im3_early.values()) / 2.0
    return out


def number(text):
    """A condition passed by the post line; an empty or unreadable one is an error."""
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number (is the parameter in signoff's --at?)") from None
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"{text!r} is not finite")
    return value


def parse(argv):
    parser = argparse.ArgumentParser(prog="datasheet_measure.py", description=__doc__)
    sub = parser.add_subparsers(dest="bench", required=True)
    conv = sub.add_parser("conv")
    conv.add_argument("--vdd", type=number, required=True)
    conv.add_argument("--prf-dbm", type=number, required=True)
    conv.add_argument("--lo-dbm", type=number, required=True)
    conv.add_argument("--range-hl", type=number, required=True)
    s11 = sub.add_parser("s11_sweep")
    s11.add_argument("--upper", type=number, required=True)
    tone = sub.add_parser("two_tone")
    tone.add_argument("--ptone-dbm", type=number, required=True)
    return parser.parse_args(argv)


def main(argv):
    args = parse(argv[1:])
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        if args.bench == "conv":
            table = load_table(os.path.join(folder, "conv.dat"))
            emit(conv_figures(table, args.vdd, args.prf_dbm, args.lo_dbm, args.range_hl))
        elif args.bench == "s11_sweep":
            emit(s11_sweep_figures(load_table(os.path.join(folder, "s11_sweep.dat")),
                                   load_table(os.path.join(folder, "s11_ac.dat")), args.upper))
        else:
            emit(two_tone_figures(load_table(os.path.join(folder, "two_tone.dat")), args.ptone_dbm))
    except MeasureError as err:
        print(f"datasheet_measure.py {args.bench}: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
