"""Sylmix model: conversion gain, compression, IIP3, IF offset spread and DSB noise from block parameters.

Parameters come from block runs of the signoff netlists (benches/model.py). Amplitudes are
peak volts of the RF source EMF unless named otherwise; the available voltage is half of it.
"""
import math

import numpy as np

BOLTZMANN = 1.380649e-23
T_REFERENCE = 290.0             # noise figure reference temperature (K)
R_SOURCE = 50.0
R_IF_LOAD = 2e3                 # differential IF load of the benches
LO_PHASES = 720
BLEED_OFF = 1e-6                # bleed current (A) below which the bleeds are off


class ModelError(Exception):
    """A parameter that is missing or out of range, or a figure the equations can't give."""


class UndefinedFigure(ModelError):
    """A figure that these parameters do not define, such as a P1dB that is never reached."""


def need(params, *names):
    """The named parameters; a missing one, or a number that is nan or infinite, is an error."""
    missing = [n for n in names if n not in params]
    if missing:
        raise ModelError(f"missing parameters: {', '.join(missing)}")
    for name in names:
        value = params[name]
        if isinstance(value, (int, float, complex, np.number, np.ndarray)):
            if np.size(value) == 0 or not np.all(np.isfinite(value)):
                raise ModelError(f"parameter {name} is empty, nan or infinite")
    return [params[n] for n in names]


# LO-period averages over frozen gate states

def lo_phases():
    return np.linspace(0.0, 2.0 * math.pi, LO_PHASES, endpoint=False)


def at_states(grid, values, vd):
    grid = np.asarray(grid, dtype=float)
    values = np.asarray(values)
    if np.any(vd > grid[-1] * (1 + 1e-9)) or np.any(vd < grid[0] - 1e-9 * abs(grid[0])):
        raise ModelError("the LO swing runs past the frozen gate states")
    return np.interp(vd, grid, values.real) + 1j * np.interp(vd, grid, values.imag)


def harmonic(params, values, k, grid=None):
    """k-th Fourier coefficient over the LO period of a quantity tabled at frozen states vd."""
    swing, vd = need(params, "lo_swing", "vd")
    theta = lo_phases()
    return np.mean(at_states(vd if grid is None else grid, values, swing * np.sin(theta)) * np.exp(1j * k * theta))


def conversion(params, k=1):
    """IF current (i_p - i_n) per volt of RF EMF from the k-th LO harmonic.

    With the gates frozen at vd, i_p - i_n = y_d(vd) v_emf. The gates swing vd = A sin(theta),
    and the sideband at k f_LO less the RF is the k-th Fourier coefficient of y_d.
    """
    y_p, y_n = need(params, "y_p", "y_n")
    return harmonic(params, np.asarray(y_p) - np.asarray(y_n), k)


def steering(params, k):
    """k-th Fourier coefficient of the current steering (i_p - i_n) / (i_p + i_n) at RF."""
    y_p, y_n = (np.asarray(v) for v in need(params, "y_p", "y_n"))
    return harmonic(params, (y_p - y_n) / (y_p + y_n), k)


# two-tone ratios

def im3_ratio(tone_1, tone_2, im3):
    """3/4 a3/a1 A^2 from tones a1 A e^{j phi} and the product 3/4 a3 A^3 e^{j(2 phi1 - phi2)}."""
    return im3 * abs(tone_1) ** 2 / (tone_1 ** 2 * np.conj(tone_2))


def transconductor_cubic(params):
    """a3/a1 of the switches' IF current into held loads (M1 and the commutation), per volt^2 of EMF."""
    amplitude, t1, t2, low, high = need(params, "two_tone_emf", "tone_1", "tone_2", "im3_low", "im3_high")
    ratio = (im3_ratio(t1, t2, low) + im3_ratio(t2, t1, high)) / 2.0
    return 4.0 / 3.0 * ratio / amplitude ** 2


def if_ratio(params):
    out, low, high = need(params, "if_out", "if_im3_low", "if_im3_high")
    return (im3_ratio(out[0], out[1], low) + im3_ratio(out[1], out[0], high)) / 2.0


def buffer_cubic(params):
    """a3/a1 of loads and buffer with the LO running, per volt^2 of RF EMF."""
    emf, = need(params, "if_emf")
    return 4.0 / 3.0 * if_ratio(params) / emf ** 2


# gain

def if_gain(params, node="if_out"):
    """Small-signal IF volts per volt of RF EMF: the two-tone fundamental less its compression.

    The load block is fed the switches' output currents of the frozen-state table, so this is
    the conversion times the IF transimpedance, with the second path through the load nodes'
    RF common mode, which the LO ripple on the switches and followers mixes down as well.
    """
    emf, = need(params, "if_emf")
    tone = need(params, node)[0][0]
    return tone / emf / (1.0 + 3.0 * if_ratio(params))


def transimpedance(params, node="if_out"):
    """IF volts per ampere of differential switch current at IF."""
    return if_gain(params, node) / conversion(params)


def gain_db(params):
    """IF differential over the available RF voltage."""
    return 20.0 * math.log10(2.0 * abs(if_gain(params)))


def cubic(params):
    """Input-referred a3/a1 of the whole mixer per volt^2 of EMF: M1 and the switches, then loads and buffer."""
    return transconductor_cubic(params) + buffer_cubic(params)


def dbm_of_emf(emf):
    return 10.0 * math.log10((emf / 2.0) ** 2 / (2.0 * R_SOURCE) / 1e-3)


def emf_of_dbm(dbm):
    return 2.0 * math.sqrt(2.0 * R_SOURCE * 1e-3 * 10.0 ** (dbm / 10.0))


IIP3_CEILING_DBM = 30.0         # above this the stages' cubics have cancelled, and higher orders rule


def iip3_dbm(params):
    total = abs(cubic(params))
    if total < 4.0 / 3.0 / emf_of_dbm(IIP3_CEILING_DBM) ** 2:
        raise ModelError(f"no third-order term left (IIP3 above {IIP3_CEILING_DBM:+.0f} dBm), "
                         "so a third-order model gives no IIP3")
    return dbm_of_emf(math.sqrt(4.0 / 3.0 / total))


def stage_gains(params, emf, tones=1):
    """Gain factors of the two stages at one tone, or two equal tones, of this EMF each.

    The transconductor and switches see the EMF; loads and buffer see the current that the first
    stage delivers, so their drive, referred to the EMF, is the EMF times the first stage's gain
    factor. Both factors are 1 at small signal. With two tones, each fundamental is compressed by
    the other tone too, 9/4 a3/a1 A^2 in place of 3/4.
    """
    weight = {1: 0.75, 2: 2.25}[tones]
    first = 1.0 + weight * transconductor_cubic(params) * emf ** 2
    second = 1.0 + weight * buffer_cubic(params) * (emf * abs(first)) ** 2
    return first, second


def compression_db(params, prf_dbm):
    """Single-tone gain change of the cascade at prf_dbm, from the third-order terms."""
    first, second = stage_gains(params, emf_of_dbm(prf_dbm))
    return 20.0 * math.log10(abs(first * second))


def two_tone_gain_db(params, ptone_dbm):
    """Gain at either fundamental of two equal tones of ptone_dbm each."""
    first, second = stage_gains(params, emf_of_dbm(ptone_dbm), tones=2)
    return gain_db(params) + 20.0 * math.log10(abs(first * second))


P1DB_SEARCH_DBM = (-60.0, 10.0)


def p1db_dbm(params):
    """Input power where the cascade's third-order terms have taken 1 dB off the gain.

    A stage whose cubic expands the gain can hold the other's compression back, so the first
    crossing of -1 dB is searched for on a 0.1 dB grid and then bisected.
    """
    low, high = P1DB_SEARCH_DBM
    grid = np.arange(low, high + 1e-9, 0.1)
    below = [p for p in grid if compression_db(params, p) <= -1.0]
    if not below:
        raise UndefinedFigure(f"the cascade's third-order terms take no 1 dB off the gain below {high:+.0f} dBm")
    top = below[0]
    if top == grid[0]:
        raise ModelError(f"the gain is already 1 dB down at {low:.0f} dBm")
    bottom = top - 0.1
    for _ in range(40):
        middle = (bottom + top) / 2.0
        if compression_db(params, middle) <= -1.0:
            top = middle
        else:
            bottom = middle
    return (bottom + top) / 2.0


# IF offset spread

def offset_terms(params):
    """One-sigma IF offset of each pair (V), from finger spreads, finger counts and the circuit's gains."""
    mismatch, = need(params, "mismatch")
    spread, counts, gm = need(mismatch, "spread", "counts", "gm")
    for table, names in ((spread, ("switch", "follower", "sink", "bleed", "res")),
                         (counts, ("switch", "follower", "sink", "bleed", "load")),
                         (gm, ("switch", "follower", "sink", "bleed"))):
        need(table, *names)
    # counts hold both sides of a pair, the switch array's off dummies left out
    for part in ("switch", "follower", "sink", "bleed"):
        if counts[part] <= 0 or counts[part] % 2:
            raise ModelError(f"{counts[part]} {part} fingers, an even number above zero expected for a pair")
    vd, dc_p, dc_n, range_hl, load_drop = need(params, "vd", "dc_p", "dc_n", "range_hl", "load_drop")
    bleed_current, bleed_gm = need(params, "bleed_current", "bleed_gm")
    z_if = abs(transimpedance(params))
    # The load nodes' impedance at the IF, with the LO running, stands in for their DC resistance,
    # since it holds the switches' and bleeds' output conductance. At rest it reads about 8 % below
    # the DC figure (703 against 765 ohm at slow_hot in LP), so this term and the switches' read
    # that much low.
    r_load = abs(transimpedance(params, "if_load"))
    buffer = z_if / r_load

    def gate_sigma(part, per_device):
        mean, sigma = spread[part]
        return math.sqrt(2.0) * sigma / gm[part] / math.sqrt(per_device)

    # switches: a gate offset shifts the LO-averaged steering of the DC current
    slope = np.gradient(np.asarray(dc_n) - np.asarray(dc_p), vd)
    steer = abs(harmonic(params, slope, 0))
    switches = gate_sigma("switch", counts["switch"] / 2) * steer * z_if

    # loads: the ratio error of the rsil in use times their drop
    segments = counts["load"] / (2 if range_hl else 4)
    mean, sigma = spread["res"]
    loads = math.sqrt(2.0) * sigma / mean / math.sqrt(segments) * load_drop * buffer

    followers = gate_sigma("follower", counts["follower"] / 2) * buffer

    # sinks: a current error into the follower's output resistance and the IF load
    mean, sigma = spread["sink"]
    per_side = counts["sink"] / 2
    current_error = math.sqrt(2.0) * sigma * math.sqrt(per_side)
    r_out = 1.0 / (gm["follower"] * counts["follower"] / 2 + 2.0 / R_IF_LOAD)
    sinks = current_error * r_out

    # bleeds: their gate offset at the bleeds' own gm, a current error into the loads
    if bleed_current < BLEED_OFF:
        bleeds = 0.0
    else:
        bleed_error = gate_sigma("bleed", counts["bleed"] / 2) * bleed_gm
        bleeds = bleed_error * r_load * buffer
    return {"switches": switches, "loads": loads, "followers": followers, "sinks": sinks, "bleeds": bleeds}


def offset_sigma_mv(params):
    return 1e3 * math.sqrt(sum(v ** 2 for v in offset_terms(params).values()))


# DSB noise figure (estimate)

def noise_terms(params):
    """IF output noise, V^2/Hz differential, by source.

    Near each odd LO harmonic k, the RF side's noise current into the switches (both
    sidebands) is steered to the IF by the k-th coefficient of the steering. The 50 ohm
    source at the fundamental's sidebands, taken at 290 K, is the reference.

    The IF sources are tabled at frozen gate states vd. While both switches conduct, they and
    the LO bias network add IF noise directly. The loads, the bleeds, the sense string and the
    buffer add theirs at every state, more where one switch is off and its load node is left
    with a higher impedance. Each source x is averaged over the LO period, with the gates at
    vd = A sin(theta):

        v_x^2 = mean over theta of v_x^2(|A sin(theta)|)
    """
    freq, out, inp, temperature, f_lo = need(params, "rf_noise_freq", "rf_noise_out", "rf_noise_in",
                                             "temperature", "lo_frequency")
    z_if = abs(transimpedance(params))
    terms = {"source": 0.0, "source_harmonics": 0.0, "rf_circuit": 0.0}
    for f, so, si in zip(freq, out, inp):
        k = int(round(f / f_lo))
        gain2 = (so / si) ** 2
        source_sim = 4 * BOLTZMANN * temperature * R_SOURCE * gain2
        source_ref = 4 * BOLTZMANN * T_REFERENCE * R_SOURCE * gain2
        weight = abs(steering(params, k)) ** 2 * z_if ** 2
        terms["source" if k == 1 else "source_harmonics"] += weight * source_ref
        terms["rf_circuit"] += weight * max(so ** 2 - source_sim, 0.0)

    vd, parts, swing = need(params, "if_noise_vd", "if_noise_parts", "lo_swing")
    check_if_noise(params, vd, parts)
    theta = lo_phases()
    for name in sorted({n for state in parts for n in state}):
        values = np.array([state.get(name, 0.0) for state in parts])
        if np.abs(swing) > vd[-1]:
            raise ModelError("the LO swing runs past the IF noise states")
        terms[f"if_{name}"] = float(np.mean(np.interp(np.abs(swing * np.sin(theta)), vd, values)))
    return terms


def check_if_noise(params, vd, parts):
    """Every IF noise state must be a table of finite powers, with the bleeds' own when they conduct."""
    if len(parts) != len(vd):
        raise ModelError(f"{len(parts)} IF noise states for {len(vd)} gate voltages")
    bleed_current, = need(params, "bleed_current")
    for index, state in enumerate(parts):
        for name, value in state.items():
            if not isinstance(value, (int, float, np.floating)) or not math.isfinite(value) or value < 0:
                raise ModelError(f"IF noise state {index}: {name} is {value!r}, not a noise power")
        if bleed_current >= BLEED_OFF and "bleed" not in state:
            raise ModelError(f"the bleeds carry {bleed_current * 1e6:.1f} uA, but IF noise state {index} "
                             "holds none of their noise")


def nf_dsb_db(params):
    terms = noise_terms(params)
    if terms["source"] <= 0:
        raise ModelError("the source's noise reaches no output, so the noise figure is undefined")
    return 10.0 * math.log10(sum(terms.values()) / terms["source"])


# bench interface

def figures(params):
    """The model's figures, and the reason for each one that is not defined for these parameters.

    P1dB is undefined where the cubics never take 1 dB off the gain (a pair that does not
    commutate can do that). It is then left out, so that a row on it gets no value."""
    found = {
        "gain_model_db": gain_db(params),
        "iip3_dbm": iip3_dbm(params),
        "offset_sigma_mv": offset_sigma_mv(params),
        "nf_dsb_db": nf_dsb_db(params),
    }
    undefined = {}
    try:
        found["p1db_dbm"] = p1db_dbm(params)
    except UndefinedFigure as err:
        undefined["p1db_dbm"] = str(err)
    return found, undefined


def to_json(params):
    """Parameters as plain JSON, complex numbers as {"re": x, "im": y}."""
    def plain(value):
        if isinstance(value, dict):
            return {str(k): plain(v) for k, v in value.items()}
        if isinstance(value, (list, tuple, np.ndarray)):
            return [plain(v) for v in value]
        if isinstance(value, (complex, np.complexfloating)):
            return {"re": float(value.real), "im": float(value.imag)}
        if isinstance(value, (np.floating, np.integer)):
            return value.item()
        return value
    return plain(params)


def from_json(data):
    """The inverse of to_json; lists of numbers come back as arrays."""
    def restore(value):
        if isinstance(value, dict):
            if set(value) == {"re", "im"}:
                return complex(value["re"], value["im"])
            return {k: restore(v) for k, v in value.items()}
        if isinstance(value, list):
            items = [restore(v) for v in value]
            if items and all(isinstance(v, (int, float, complex)) for v in items):
                return np.array(items)
            return items
        return value
    return restore(data)
