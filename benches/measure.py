#!/usr/bin/env python3
"""Figures of the Sylmix benches, read from the tables that the decks write.

Each deck writes its waveforms with ngspice's wrdata (one shared time column,
vector names on the first line, after linearize).  This script turns them into
the figures that the architecture's bench table defines:

  conv      gain_db       20 log10(|IF differential at 60 MHz| / (RF EMF / 2)), 25-75 ns
            gain_early_db the same over 10-60 ns, to show settling
            offset_mv     mean of if_p - if_n over 25-75 ns
            power_mw      vdd times the mean supply current over 25-75 ns
  compress  gain_change_db  gain at -26 dBm less gain at -40 dBm (each as conv's gain_db)
  s11       s11_db        worst over 2.40, 2.44 and 2.48 GHz of 20 log10 |(V - 50 I)/(V + 50 I)|,
                          from the Fourier terms of v(rf) and the port current, 50-100 ns
  wake      gain_change_db  gain over 2.00-2.05 us after en rises less the static gain
            wake_time_us  time for vb_cg to stay within 5 mV of its static value
  off       rest_off_ua   off current less the iref pin and the strings, from the deck's log

Every figure is printed as "name = number".  A table that is missing, short,
unevenly sampled or holds anything but numbers stops the script with a
non-zero exit and no figure, so that a broken run can never read as a pass.
"""
import math
import os
import re
import sys

import numpy as np

F_IF = 60e6                     # IF tone: 2.44 GHz RF less 2.38 GHz LO
F_S11 = (2.40e9, 2.44e9, 2.48e9)
R_PORT = 50.0                   # the RF source resistance
# The conv and compress decks run 75 ns. Over the 110 conv runs of the CI run of commit
# 26e6127 (then 100 ns long), gain over 25-75 ns lay 0.005 to 0.027 dB below gain over
# 50-100 ns. Each window holds three IF periods (50 ns at 60 MHz).
CONV_WINDOW = (25e-9, 75e-9)
EARLY_WINDOW = (10e-9, 60e-9)
# The s11 deck runs 75 ns as well. At slow_hot and fast_cold in both ranges, on commit 97fa4fd, the
# three tones' match over 25-75 ns lay within 0.011 dB of the 50-100 ns figures of the 100 ns deck.
S11_WINDOW = (25e-9, 75e-9)
# the wake bench's window, 2 us after en rises (t_wake in benches/wake.sp)
WAKE_WINDOW = (2.0e-6, 2.05e-6)
WAKE_BAND = 5e-3                # vb_cg within 5 mV of its static value


class MeasureError(Exception):
    """A table or window that cannot give a figure."""


def load_table(path):
    """Read a wrdata table (wr_singlescale, wr_vecnames) into {name: array}."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such table (did the simulation run?)")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(x) for x in fields])
            except ValueError as err:
                raise MeasureError(f"{path}:{number}: not a number ({err})") from None
    if len(header) < 2 or not rows:
        raise MeasureError(f"{path}: empty table")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: table holds nan or inf")
    return {name: data[:, i] for i, name in enumerate(header)}


def column(table, name):
    if name not in table:
        raise MeasureError(f"no column {name}; columns are {', '.join(table)}")
    return table[name]


def window(t, start, stop):
    """Indices of [start, stop): the window must lie inside the run and be evenly sampled."""
    if t[0] > start + 1e-15 or t[-1] < stop - 1e-15:
        raise MeasureError(f"window {start:g}-{stop:g} s lies outside the run ({t[0]:g}-{t[-1]:g} s)")
    sel = np.nonzero((t >= start - 1e-15) & (t < stop - 1e-15))[0]
    if len(sel) < 64:
        raise MeasureError(f"window {start:g}-{stop:g} s holds only {len(sel)} points")
    step = np.diff(t[sel])
    if np.max(step) - np.min(step) > 1e-3 * np.mean(step):
        raise MeasureError("time steps are uneven: the deck must linearize before wrdata")
    return sel


def phasor(t, x, freq, sel):
    """Complex amplitude of the tone at freq over a window of whole periods."""
    span = len(sel) * (t[sel[1]] - t[sel[0]])
    periods = span * freq
    if abs(periods - round(periods)) > 1e-3 or round(periods) < 1:
        raise MeasureError(f"window of {span:g} s holds {periods:.4f} periods of {freq:g} Hz, not a whole number")
    ts = t[sel]
    return 2.0 / len(sel) * np.sum(x[sel] * np.exp(-2j * math.pi * freq * ts))


def db20(x):
    if x <= 0:
        raise MeasureError(f"cannot take dB of {x:g}")
    return 20.0 * math.log10(x)


def rf_emf(prf_dbm):
    """Peak EMF of a 50 ohm source that makes prf_dbm available."""
    return 2.0 * math.sqrt(2.0 * R_PORT * 1e-3 * 10.0 ** (prf_dbm / 10.0))


def conv_gain_db(table, prf_dbm, start, stop):
    t = column(table, "time")
    vif = column(table, "v(if_p)") - column(table, "v(if_n)")
    sel = window(t, start, stop)
    return db20(abs(phasor(t, vif, F_IF, sel)) / (rf_emf(prf_dbm) / 2.0))


def conv_figures(table, vdd, prf_dbm=-40.0):
    t = column(table, "time")
    sel = window(t, *CONV_WINDOW)
    vif = column(table, "v(if_p)") - column(table, "v(if_n)")
    supply = -column(table, "i(vdd)")     # ngspice counts current into the source's + node
    return {
        "gain_db": conv_gain_db(table, prf_dbm, *CONV_WINDOW),
        "gain_early_db": conv_gain_db(table, prf_dbm, *EARLY_WINDOW),
        "offset_mv": 1e3 * float(np.mean(vif[sel])),
        "power_mw": 1e3 * vdd * float(np.mean(supply[sel])),
    }


def s11_figures(table):
    t = column(table, "time")
    v = column(table, "v(rf)")
    i = (column(table, "v(rf_src)") - v) / R_PORT     # current into the mixer's rf port
    sel = window(t, *S11_WINDOW)
    out = {}
    worst = -math.inf
    for freq in F_S11:
        vp = phasor(t, v, freq, sel)
        ip = phasor(t, i, freq, sel)
        gamma = (vp - R_PORT * ip) / (vp + R_PORT * ip)
        value = db20(abs(gamma))
        out[f"s11_{freq / 1e6:.0f}_db"] = value
        worst = max(worst, value)
    out["s11_db"] = worst
    return out


def settle_time(t, error, band):
    """Time after which |error| stays inside band; the run must end well inside it."""
    outside = np.nonzero(np.abs(error) >= band)[0]
    if len(outside) == 0:
        return float(t[0])
    last = outside[-1]
    if last >= len(t) - 1 or t[last] > t[0] + 0.8 * (t[-1] - t[0]):
        raise MeasureError(f"still outside {band * 1e3:g} mV at {t[last]:g} s of a run to {t[-1]:g} s")
    return float(t[last + 1])


def wake_figures(static, bias, wake):
    gain_static = conv_gain_db(static, -40.0, *CONV_WINDOW)
    gain_wake = conv_gain_db(wake, -40.0, *WAKE_WINDOW)
    t = column(wake, "time")
    sel = window(t, *WAKE_WINDOW)
    return {
        "gain_static_db": gain_static,
        "gain_wake_db": gain_wake,
        "gain_change_db": gain_wake - gain_static,
        "vb_cg_error_mv": 1e3 * float(np.mean(column(wake, "cg_error")[sel])),
        "rfn_error_mv": 1e3 * float(np.mean(column(wake, "rfn_error")[sel])),
        "wake_time_us": 1e6 * settle_time(column(bias, "time"), column(bias, "cg_error"), WAKE_BAND),
    }


def off_figures(log):
    """The rest of the off current, once the pin and the strings are taken out, from the deck's log."""
    # A failed operating point turns silently into a transient one, whose leakage-held nodes
    # have not settled, so such a run gives no figure.
    if re.search(r"transient op", log, re.I):
        raise MeasureError("the off state's operating point fell back to a transient one")
    values = {}
    for name in ("off_current_ua", "iref_pin_ua", "sense_string_ua", "reference_string_ua"):
        found = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.M)
        if len(found) != 1:
            raise MeasureError(f"'{name}' printed {len(found)} times in the log, once expected")
        values[name] = float(found[0])
    rest = values.pop("off_current_ua") - sum(values.values())
    return {"rest_off_ua": rest}


def emit(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv):
    if len(argv) != 2 or argv[1] not in ("conv", "compress", "s11", "wake", "off"):
        print("usage: measure.py conv|compress|s11|wake|off", file=sys.stderr)
        return 2
    bench = argv[1]
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    try:
        if bench == "conv":
            if not math.isfinite(vdd):
                raise MeasureError("SIGNOFF_VDD is not set: power needs the run's supply")
            emit(conv_figures(load_table(os.path.join(folder, "conv.dat")), vdd))
        elif bench == "compress":
            low = conv_gain_db(load_table(os.path.join(folder, "compress_m40.dat")), -40.0, *CONV_WINDOW)
            high = conv_gain_db(load_table(os.path.join(folder, "compress_m26.dat")), -26.0, *CONV_WINDOW)
            emit({"gain_m40_db": low, "gain_m26_db": high, "gain_change_db": high - low})
        elif bench == "off":
            path = os.path.join(folder, "run.log")
            if not os.path.isfile(path):
                raise MeasureError(f"{path}: no log (did the simulation run?)")
            with open(path, errors="replace") as handle:
                emit(off_figures(handle.read()))
        elif bench == "wake":
            tables = [load_table(os.path.join(folder, f"{name}.dat")) for name in ("wake_static", "wake_bias", "wake")]
            emit(wake_figures(*tables))
        else:
            emit(s11_figures(load_table(os.path.join(folder, "s11.dat"))))
    except MeasureError as err:
        print(f"measure.py {bench}: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
