#!/usr/bin/env python3
"""Model bench: block runs on the signoff netlists, the model's figures, and one conv run to compare."""
import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import measure  # noqa: E402
from model import sylmix_model as sm  # noqa: E402

F_RF = 2.44e9
F_RF2 = 2.46e9
F_LO = 2.38e9
F_IF = 60e6
F_IF2 = 80e6
LO_EMF = 0.1585                 # per side, -9 dBm differential
TWO_TONE_DBM = -25.0            # per tone
# The front-end two-tone has its loads held, so it settles fast: over the 10 model runs of the
# CI run of commit 1992f17 its tones over 25-75 ns lay within 0.003 dB (wanted) and 0.17 dB
# (third order) of those over 50-100 ns. Each window holds one period of the 20 MHz tone spacing.
# Over signoff sim model at typical and fast_cold, both ranges, the 75 ns, 10 ps run gave IIP3
# within 0.04 dB and P1dB within 0.03 dB of the 100 ns, 5 ps run, and the same gains, in half the
# block's time. A 12.5 ps step (33 points a period at 2.44 GHz) then gave IIP3 within 0.026 dB and
# P1dB within 0.021 dB of the 10 ps step, and the same gains, over signoff sim model at the five
# corners in both ranges on commit 00b2503, and cut the block's Newton iterations by 18 % (typical
# in LP and slow_hot in HL). A 15 ps step moved IIP3 by up to 0.059 dB.
FRONT_WINDOW = (25e-9, 75e-9)
FRONT_STEP = 12.5e-12
# The load block, with the common-mode loop in, still drifts at 50 ns, and its third-order tones
# follow the drift. On the tables of those runs on commit 00b2503, a 45-95 ns window moved IIP3
# by up to 0.50 dB, and a rerun of the block at a 15 ps step by up to 0.88 dB, so it keeps
# 50-100 ns and 10 ps.
LOAD_WINDOW = (50e-9, 100e-9)
# The model's own conv run stops at 60 ns and is read over 10-60 ns. In the same runs its gain lay
# within 0.016 dB of the 100 ns conv run read over 50-100 ns, and the run took about 35 %
# less CPU time. With the LO bias fault the pair does not commutate and the IF does not settle
# there, but the gain error still read 7.8 dB or more.
COMPARE_WINDOW = (10e-9, 60e-9)
STATES = 41                     # frozen LO states, both signs
NOISE_STATES = 11               # frozen LO states for IF noise, one sign
HARMONICS = (1, 3, 5)           # LO harmonics that fold RF-side noise
GATE_BIAS_OHM = 8e3             # least LO bias resistance expected; sets the gate current range
MISMATCH_COPIES = 64            # copies of each finger in the mismatch block
BLOCK_WORKERS = 4               # block runs side by side in one model run
BLEED_CELL = "sylmix_bleed"
CMFB_CELL = "sylmix_cmfb"
COUPLING_CELL = "sylmix_coupling"
RESISTORS = ("rsil", "rppd", "rhigh")
SUPPLIES = ("vdd", "vss")


class BenchError(Exception):
    """A block run that failed or printed no figure."""


# ---------------------------------------------------------------- netlists

def top_cell():
    """The sylmix cell's instance lines, split into fields (circuits/sylmix.spice)."""
    text = (ROOT / "circuits" / "sylmix.spice").read_text()
    body = re.search(r"^\.subckt sylmix .*?$(.*?)^\.ends", text, re.M | re.S)
    if not body:
        raise BenchError("circuits/sylmix.spice holds no sylmix subcircuit")
    lines = [line.split() for line in body.group(1).splitlines() if line.strip().lower().startswith("x")]
    return {fields[0]: fields for fields in lines}


def top_instances():
    """The sylmix cell's instances at the top level, vss on ground."""
    instances = {name: ["0" if net == "vss" else net for net in fields] for name, fields in top_cell().items()}
    for needed in ("xcore", "xbias", "xcpl"):
        if needed not in instances:
            raise BenchError(f"circuits/sylmix.spice: no instance {needed}")
    return "\n".join(" ".join(fields) for fields in instances.values())


def instance_of(cell):
    names = [name for name, fields in top_cell().items() if fields[-1] == cell]
    if len(names) != 1:
        raise BenchError(f"circuits/sylmix.spice: {len(names)} instances of {cell}, one expected")
    return names[0].lower()


def core_devices(path):
    """Devices of the drawn core in the signoff netlist: name -> (nets, model, w, l, ng)."""
    return cell_devices(path, "sylmix_core")


def cell_devices(path, cell):
    text = Path(path).read_text()
    body = re.search(rf"^\.subckt {cell} .*?$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise BenchError(f"{path}: no {cell} subcircuit")
    devices = {}
    for line in body.group(1).splitlines():
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x"):
            continue
        model = next((f for f in fields[1:] if "=" not in f and f.startswith(("sg13_",) + RESISTORS)), None)
        if model is None:
            continue
        nets = fields[1:fields.index(model)]
        size = dict(f.split("=", 1) for f in fields if "=" in f)
        devices[fields[0].lower()] = (nets, model, size.get("w"), size.get("l"), size.get("ng", "1"))
    if not devices:
        raise BenchError(f"{path}: {cell} holds no devices")
    return devices


def bleed_devices(path):
    """The PMOS bleeds from vdd into the load nodes, by side."""
    sides = {"p": {}, "n": {}}
    for name, device in cell_devices(path, BLEED_CELL).items():
        nets, model = device[0], device[1]
        if model != "sg13_lv_pmos" or "vdd" not in nets[:3:2]:
            continue
        for side in sides:
            if f"out_{side}" in nets[:3:2]:
                sides[side][name] = device
    counts = [len(sides[side]) for side in sides]
    if counts[0] != counts[1] or not counts[0]:
        raise BenchError(f"bleeds: {counts[0]} on out_p and {counts[1]} on out_n, a balanced pair expected")
    return sides


def resistor_string(path, cell, starts, stops=()):
    """A cell's resistors reached from the start nets through resistors alone, balanced between them."""
    ends = {name: set(d[0][:2]) for name, d in cell_devices(path, cell).items() if d[1] in RESISTORS}

    def walk(nets):
        reached, string = set(nets), set()
        while True:
            more = {name for name in ends if name not in string and ends[name] & reached}
            if not more:
                return string
            string |= more
            reached |= {net for name in more for net in ends[name] if net not in SUPPLIES + tuple(stops)}

    sides = [sum(1 for name in ends if net in ends[name]) for net in starts]
    if len(set(sides)) != 1 or not sides[0]:
        counts = " and ".join(f"{side} on {net}" for side, net in zip(sides, starts))
        raise BenchError(f"{cell}: resistors {counts}, a balanced pair expected")
    lengths = [len(walk([net])) for net in starts]
    if len(set(lengths)) != 1:
        counts = " and ".join(f"{length} from {net}" for length, net in zip(lengths, starts))
        raise BenchError(f"{cell}: resistors reached {counts}, a balanced pair expected")
    return sorted(walk(starts))


def sense_string(path):
    """The common-mode amplifier's resistors that hang from the load nodes, down to the supplies."""
    return resistor_string(path, CMFB_CELL, ("out_p", "out_n"))


def lo_bias_string(path):
    """The coupling cell's resistors from the switch gates to vb_lo, in units or whole."""
    return resistor_string(path, COUPLING_CELL, ("lo_gp", "lo_gn"), stops=("vb_lo",))


def noise_sources(path):
    """Devices outside the core whose IF noise the model counts: instance path -> part."""
    # the amplifier's own noise is left out, since it reaches the loads only as common mode
    sources = {}
    bleed, cmfb = instance_of(BLEED_CELL), instance_of(CMFB_CELL)
    for side in bleed_devices(path).values():
        sources.update({f"{bleed}.{device}": "bleed" for device in side})
    sources.update({f"{cmfb}.{resistor}": "sense" for resistor in sense_string(path)})
    coupling = instance_of(COUPLING_CELL)
    sources.update({f"{coupling}.{resistor}": "gate" for resistor in lo_bias_string(path)})
    return sources


def role(nets, model):
    """Which part of the core a device belongs to, from the nets it touches."""
    if model == "rsil":
        return "load" if set(nets[:2]) != {"vss"} else "dummy"
    drain, gate, source = nets[:3]
    if gate in ("lo_gp", "lo_gn"):
        return "switch"
    # The row-end dummies (gate on vss) are no fingers of their rows. They stay in every block
    # run, where their junctions load the common and RF nodes.
    if gate == "vss":
        return "dummy"
    # the replica fingers at the row ends, known by their gate or by the rrf net
    if gate == "vb_lo" or "rrf" in (drain, source) or "vb_sink" in (drain, source):
        return "replica"
    if gate == "range_b":
        return "load"
    if gate in ("out_p", "out_n"):
        return "follower"
    if gate == "vb_buf":
        return "sink"
    if gate in ("vb_cg", "vb_sink"):
        return "rf"
    return "other"


SUPPLY = """
vdd vdd 0 {vdd}
ven en 0 {vdd}
iref vdd iref 20u
vrange range_src 0 {range_hl*vdd}
rrange range_src range_hl 1k
rif if_p if_n 2k
cif if_p if_n 0.5p
"""

# LO ports terminated, gates set to a frozen LO state by DC currents through the bias resistors
LO_QUIET = """
rlop lo_p 0 50
rlon lo_n 0 50
igp 0 lo_gp dc 0
ign 0 lo_gn dc 0
"""

LO_RUNNING = f"""
vlop lo_p_src 0 sin(0 {LO_EMF} {F_LO:g} 0 0 0)
vlon lo_n_src 0 sin(0 {LO_EMF} {F_LO:g} 0 0 180)
rlop lo_p_src lo_p 50
rlon lo_n_src lo_n 50
"""

# load nodes held at the operating point, so the sources read the switch currents
HELD = """
vhp out_p 0 dc @out_p@
vhn out_n 0 dc @out_n@
"""

# the same through chokes: free load nodes at IF, the operating point of the running mixer
CHOKED = """
lhp out_p hold_p 1k
lhn out_n hold_n 1k
vhp hold_p 0 dc @out_p@
vhn hold_n 0 dc @out_n@
"""


def nodesets(point):
    """Every node of the operating point block as a starting guess, the load nodes left to the block."""
    # Without guesses each op, and the op under each ac and noise analysis, starts from zero and
    # takes some 400 Newton iterations with gmin stepping. Over the ten model runs on commit
    # 00b2503 the guesses took the steering block from 95 to 19 CPU-seconds and the IF noise
    # block from 31 to 8, and moved gain_model_db, offset_sigma_mv and nf_dsb_db by 0.001 or
    # less. They must cover the inner nodes too: with the top-level nodes alone, every op of the
    # steering block still fell back to gmin stepping at slow_cold in HL under the LO bias fault.
    guesses = [f"v({node})={value:.6g}" for node, value in point.get("nodes", {}).items()
               if node not in ("out_p", "out_n")]
    return f".nodeset {' '.join(guesses)}\n" if guesses else ""


def deck(title, env, body, control):
    return (f"{title}\n.include {env['SIGNOFF_HEADER']}\n.include {env['SIGNOFF_NETLIST']}\n"
            f"{top_instances()}\n{body}\n"
            f".option method=gear reltol=1e-4\n.control\nset num_threads=1\n{control}\n.endc\n.end\n")


def fill(text, values):
    for key, value in values.items():
        text = text.replace(f"@{key}@", f"{value:.9g}" if isinstance(value, float) else str(value))
    if re.search(r"@\w+@", text):
        raise BenchError(f"unfilled field in a deck: {re.search(r'@w+@', text)}")
    return text


def run(name, text, folder):
    """One ngspice run; any error, or a log without its figures, stops the bench."""
    (folder / f"{name}.sp").write_text(text)
    log, errors = folder / f"{name}.log", folder / f"{name}.err"
    with open(log, "w") as out, open(errors, "w") as err:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=out, stderr=err)
    output = log.read_text(errors="replace")
    complaints = errors.read_text(errors="replace")
    if done.returncode != 0 or re.search(r"^\s*error\b|timestep too small|aborted|no convergence",
                                         output + "\n" + complaints, re.M | re.I):
        tail = "\n".join((output + complaints).splitlines()[-12:])
        raise BenchError(f"{name}: ngspice failed (exit {done.returncode}); see {log}\n{tail}")
    return output


def printed(output, name):
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", output, re.M)
    if len(found) != 1:
        raise BenchError(f"'{name}' printed {len(found)} times, once expected")
    try:
        value = float(found[0])
    except ValueError:
        raise BenchError(f"'{name}' is not a number: {found[0]}") from None
    if not math.isfinite(value):
        raise BenchError(f"'{name}' is not finite")
    return value


def rows(output, tag, width, count=None):
    """Lines `tag v1 v2 ...` echoed by a deck, as an array."""
    table = []
    for line in output.splitlines():
        fields = line.split()
        if fields and fields[0] == tag:
            if len(fields) != width + 1:
                raise BenchError(f"'{tag}' line with {len(fields) - 1} values, {width} expected: {line}")
            try:
                table.append([float(x) for x in fields[1:]])
            except ValueError:
                raise BenchError(f"'{tag}' line holds a word that is not a number: {line}") from None
    if not table or (count is not None and len(table) != count):
        raise BenchError(f"{len(table)} '{tag}' lines, {count if count else 'some'} expected")
    data = np.array(table)
    if not np.all(np.isfinite(data)):
        raise BenchError(f"'{tag}' lines hold nan or inf")
    return data


def echo(tag, names):
    """Control lines that echo scalar vectors on one tagged line."""
    return f"echo {tag} " + " ".join(f"$&{name}" for name in names)


def gate_currents(amplitude, count, both_signs=True):
    """Gate currents that span the LO swing with room to spare at the least bias resistance."""
    top = 1.3 * amplitude / 2.0 / GATE_BIAS_OHM
    return np.linspace(-top if both_signs else 0.0, top, count)


def state_lines(current):
    return f"alter igp dc = {current:.6g}\nalter ign dc = {-current:.6g}\n"


def tones(table, name, freqs, start, stop):
    t = table["time"]
    sel = measure.window(t, start, stop)
    return {f: measure.phasor(t, table[name], f, sel) for f in freqs}


def wrdata(name, vectors):
    return f"set wr_singlescale\nset wr_vecnames\nlinearize\nwrdata {name} {' '.join(vectors)}"


# ---------------------------------------------------------------- blocks

NODES = ("out_p", "out_n", "if_p", "if_n", "rfn", "xcore.com", "vb_lo", "vb_cg", "vb_sink", "vb_ref", "vb_bleed")


def operating_point(env, folder, bleeds):
    """Node voltages, and each side's bleed current and gm (magnitudes, the side's devices summed).

    Every node of the circuit goes in as well, under "nodes", as starting guesses for the blocks.
    """
    names = [f"node_{n.replace('.', '_')}" for n in NODES]
    lets = [f"let {name} = v({node})" for name, node in zip(names, NODES)]
    prefix = instance_of(BLEED_CELL)
    bleed_names = []
    for side, devices in bleeds.items():
        for device, (_nets, model, *_size) in devices.items():
            for quantity in ("ids", "gm"):
                bleed_names.append((side, quantity, f"bleed_{device}_{quantity}"))
                lets.append(f"let {bleed_names[-1][2]} = abs(@n.{prefix}.{device}.n{model}[{quantity}])")
    prints = "\n".join(f"print {name}" for name in names + [name for *_, name in bleed_names])
    body = SUPPLY + LO_QUIET + "rrf rf 0 50\n"
    control = "op\necho nodes_begin\nprint all\necho nodes_end\n" + "\n".join(lets) + "\n" + prints
    output = run("op", deck("Model block: operating point", env, body, control), folder)
    point = {node.replace("xcore.", ""): printed(output, name) for name, node in zip(names, NODES)}
    listing = re.search(r"^nodes_begin$(.*?)^nodes_end$", output, re.M | re.S)
    if not listing:
        raise BenchError("op: no node listing")
    point["nodes"] = {name: float(value) for name, value in re.findall(r"^(\S+) = (\S+)$", listing.group(1), re.M)
                      if "#" not in name}

    # the two sides agree at rest, so their mean stands for either
    for quantity in ("ids", "gm"):
        per_side = [sum(printed(output, name) for s, q, name in bleed_names if s == side and q == quantity)
                    for side in bleeds]
        point[f"bleed_{quantity}"] = sum(per_side) / len(per_side)
    return point


def lo_swing(env, folder, point):
    """Differential LO phasor at the gates, through 50 ohm and 2 pF, the switches balanced."""
    body = SUPPLY + nodesets(point) + "rrf rf 0 50\n" + f"""
vlop lo_p_src 0 dc 0 ac {LO_EMF}
vlon lo_n_src 0 dc 0 ac {LO_EMF} 180
rlop lo_p_src lo_p 50
rlon lo_n_src lo_n 50
"""
    control = (f"ac lin 1 {F_LO:g} {F_LO:g}\nlet gate = v(lo_gp) - v(lo_gn)\n"
               "let gate_re = real(gate)\nlet gate_im = imag(gate)\nprint gate_re gate_im")
    output = run("lo_swing", deck("Model block: LO path", env, body, control), folder)
    return complex(printed(output, "gate_re"), printed(output, "gate_im"))


def steering(env, folder, point, amplitude):
    """Switch currents at frozen LO states: DC steering and RF transadmittance from the EMF."""
    body = SUPPLY + LO_QUIET + fill(HELD, point) + nodesets(point) + "vrf rf_src 0 dc 0 ac 1\nrrf rf_src rf 50\n"
    loop = []
    for current in gate_currents(amplitude, STATES):
        loop.append(state_lines(current) + f"""op
let vd = v(lo_gp) - v(lo_gn)
let dc_p = -i(vhp)
let dc_n = -i(vhn)
{echo("bias", ["vd", "dc_p", "dc_n"])}
ac lin 1 {F_RF:g} {F_RF:g}
let yp = -i(vhp)
let yn = -i(vhn)
let yp_re = real(yp)
let yp_im = imag(yp)
let yn_re = real(yn)
let yn_im = imag(yn)
{echo("state", ["yp_re", "yp_im", "yn_re", "yn_im"])}
destroy all""")
    output = run("steering", deck("Model block: switches at frozen LO states", env, body, "\n".join(loop)), folder)
    bias = rows(output, "bias", 3, STATES)
    table = rows(output, "state", 4, STATES)
    order = np.argsort(bias[:, 0])
    vd = bias[order, 0]
    if np.any(np.diff(vd) <= 0) or vd[-1] < amplitude or vd[0] > -amplitude:
        raise BenchError(f"steering: gate states {vd[0]:.3f} to {vd[-1]:.3f} V do not span the LO swing {amplitude:.3f} V")
    return {
        "vd": vd,
        "dc_p": bias[order, 1], "dc_n": bias[order, 2],
        "y_p": (table[:, 0] + 1j * table[:, 1])[order],
        "y_n": (table[:, 2] + 1j * table[:, 3])[order],
    }


def transconductor_two_tone(env, folder, point):
    """M1 with C_rf and M2 in place, the switches driven by the LO into held loads: two tones.

    The switches' difference current at IF carries the third-order terms of M1 and of the
    commutation; their sum at RF carries M1's alone.
    """
    emf = measure.rf_emf(TWO_TONE_DBM)
    body = SUPPLY + LO_RUNNING + fill(HELD, point) + nodesets(point) + f"""
vrf1 rf_src rf_mid sin(0 {emf:.6g} {F_RF:g})
vrf2 rf_mid 0 sin(0 {emf:.6g} {F_RF2:g})
rrf rf_src rf 50
"""
    control = (f"save i(vhp) i(vhn)\ntran 5p {FRONT_WINDOW[1] * 1e9:g}n 0 {FRONT_STEP * 1e12:g}p\nlet isum = -i(vhp) - i(vhn)\nlet idiff = -i(vhp) + i(vhn)\n"
               + wrdata("two_tone.dat", ["isum", "idiff"]))
    run("two_tone", deck("Model block: transconductor and switches, two tones", env, body, control), folder)
    table = measure.load_table(str(folder / "two_tone.dat"))
    return {"emf": emf,
            "rf": tones(table, "isum", (2.42e9, F_RF, F_RF2, 2.48e9), *FRONT_WINDOW),
            "if": tones(table, "idiff", (40e6, F_IF, F_IF2, 100e6), *FRONT_WINDOW)}


def switch_currents(params, emf, f_rf):
    """Current sources standing in for the switches' signal currents: each LO harmonic band of the
    frozen-state table for one RF tone, phased against the running LO (sine sources throughout)."""
    gate_phase = params["lo_phase"]
    lines = []
    for side, key in (("p", "y_p"), ("n", "y_n")):
        for k in range(-2, 3):
            band = emf * sm.harmonic(params, params[key], -k) * np.exp(1j * k * gate_phase)
            freq = f_rf + k * F_LO
            if freq < 0:
                freq, band = -freq, -np.conj(band)
            name = f"isw_{side}_{k + 2}_{f_rf / 1e6:.0f}"
            lines.append(f"{name} out_{side} 0 sin(0 {abs(band):.6g} {freq:.6g} 0 0 {math.degrees(np.angle(band)):.4f})")
    return "\n".join(lines)


def load_two_tone(env, folder, point, params):
    """Loads and buffer with the LO running, fed the switches' signal currents for two RF tones."""
    emf = measure.rf_emf(TWO_TONE_DBM)
    body = (SUPPLY + LO_RUNNING + nodesets(point) + "rrf rf 0 50\n" + switch_currents(params, emf, F_RF) + "\n"
            + switch_currents(params, emf, F_RF2) + "\n")
    control = (f"save v(out_p) v(out_n) v(if_p) v(if_n)\ntran 5p {LOAD_WINDOW[1] * 1e9:g}n 0 10p\n"
               "let vload = v(out_p) - v(out_n)\nlet vif = v(if_p) - v(if_n)\n"
               + wrdata("load_two_tone.dat", ["vload", "vif"]))
    run("load_two_tone", deck("Model block: load and buffer, LO running", env, body, control), folder)
    table = measure.load_table(str(folder / "load_two_tone.dat"))
    freqs = (40e6, F_IF, F_IF2, 100e6)
    return {"emf": emf,
            "load": tones(table, "vload", freqs, *LOAD_WINDOW),
            "out": tones(table, "vif", freqs, *LOAD_WINDOW)}


def rf_noise(env, folder, point):
    """Noise current into the switches near each LO harmonic, the switches balanced."""
    body = SUPPLY + LO_QUIET + fill(HELD, point) + nodesets(point) + """
vrf rf_src 0 dc 0 ac 1
rrf rf_src rf 50
hsp sense_p 0 vhp 1
hsn sense sense_p vhn 1
"""
    loop = []
    for k in HARMONICS:
        low, high = k * F_LO - F_IF, k * F_LO + F_IF
        loop.append(f"""noise v(sense) vrf lin 2 {low:g} {high:g}
setplot noise1
let f = real(frequency)
let so = onoise_spectrum
let si = inoise_spectrum
let f0 = f[0]
let f1 = f[1]
let so0 = so[0]
let so1 = so[1]
let si0 = si[0]
let si1 = si[1]
{echo("rfnoise", ["f0", "so0", "si0"])}
{echo("rfnoise", ["f1", "so1", "si1"])}
destroy all""")
    output = run("rf_noise", deck("Model block: RF-side noise into the switches", env, body, "\n".join(loop)), folder)
    table = rows(output, "rfnoise", 3, 2 * len(HARMONICS))
    return {"freq": table[:, 0], "onoise": table[:, 1], "inoise": table[:, 2]}


def if_noise(env, folder, point, amplitude, devices, outside):
    """IF noise at frozen LO states, split by the part of the mixer that makes it."""
    body = SUPPLY + LO_QUIET + fill(CHOKED, point) + nodesets(point) + "rrf rf 0 50\n"
    loop = []
    for current in gate_currents(amplitude, NOISE_STATES, both_signs=False):
        loop.append(state_lines(current) + f"""op
let vd = v(lo_gp) - v(lo_gn)
{echo("noisestate", ["vd"])}
noise v(if_p, if_n) vrf_dummy lin 1 {F_IF:g} {F_IF:g} 1
setplot noise1
print all
destroy all""")
    body += "vrf_dummy dummy 0 dc 0 ac 1\nrdummy dummy 0 1\n"
    output = run("if_noise", deck("Model block: IF noise at frozen LO states", env, body, "\n".join(loop)), folder)
    states = rows(output, "noisestate", 1, NOISE_STATES)[:, 0]
    groups = [dict() for _ in states]
    found = [set() for _ in states]
    index = -1
    for line in output.splitlines():
        fields = line.split()
        if fields and fields[0] == "noisestate":
            index += 1
            continue
        match = re.match(r"^onoise_(\S+?) = (\S+)$", line.strip())
        if not match or index < 0:
            continue
        name, value = match.group(1), float(match.group(2))
        part = noise_part(name, devices, outside)
        if part:
            groups[index][part] = groups[index].get(part, 0.0) + value ** 2
        if outside_path(name) in outside:
            found[index].add(outside_path(name))
    for index, group in enumerate(groups):
        if "switch" not in group or "load" not in group:
            raise BenchError(f"if_noise: state {index} holds no switch or load noise")
        missing = sorted(set(outside) - found[index])
        if missing:
            raise BenchError(f"if_noise: state {index} holds no noise of {', '.join(missing)}")
    return {"vd": states, "parts": groups}


def noise_part(name, devices, outside):
    """A device total in ngspice's noise summary, by the part of the mixer it belongs to."""
    match = re.fullmatch(r"[nr]\.xcore\.(x\w+)\.(?:nsg13_lv_[np]mos|nr1)", name)
    if match:
        device = devices.get(match.group(1))
        if device is None:
            raise BenchError(f"if_noise: {name} is no device of the core netlist")
        part = role(device[0], device[1])
        return {"switch": "switch", "load": "load", "follower": "buffer", "sink": "buffer",
                "rf": None, "dummy": None, "replica": None, "other": "other"}[part]
    if re.fullmatch(r"rlo[pn]", name):
        return "gate"
    if outside_path(name) in outside:
        return outside[outside_path(name)]
    # the RF side's IF noise is counted at RF, the IF load belongs to the next stage
    return None


def outside_path(name):
    """The instance path (cell.device) of a device total outside the core, or None."""
    match = re.fullmatch(r"n\.(x\w+\.x\w+)\.(?:nsg13_lv_[np]mos|nr1)", name)
    return match.group(1) if match else None


def mismatch(env, folder, point, devices, bleeds):
    """Spread of switch, follower and sink fingers, of rsil segments and of the bleeds, from the kit's mismatch."""
    text = Path(env["SIGNOFF_HEADER"]).read_text()
    text, swapped = re.subn(r"(cornerMOSlv\.lib\s+mos_\w+)", r"\1_mismatch", text)
    text, swapped_res = re.subn(r"(cornerRES\.lib\s+res_\w+)", r"\1_mismatch", text)
    if swapped != 1 or swapped_res != 1:
        raise BenchError("mismatch: the header names no single MOS and resistor corner to switch to mismatch")
    header = folder / "header_mismatch.spice"
    header.write_text(text)

    def finger(part):
        sizes = {(d[2], d[3]) for d in devices.values() if role(d[0], d[1]) == part and d[1].startswith("sg13")}
        if len(sizes) != 1:
            raise BenchError(f"mismatch: {part} fingers come in {len(sizes)} sizes, one expected")
        return sizes.pop()

    lines = [f"vcom com 0 {point['com']:.6g}", f"vout out 0 {point['out_p']:.6g}", f"vgate gate 0 {point['vb_lo']:.6g}",
             f"vif ifn 0 {point['if_p']:.6g}", f"vbuf buf 0 {point['vb_ref']:.6g}", "vdd vdd 0 {vdd}",
             f"vbgate bleed_gate 0 {point['vb_bleed']:.6g}", "vr rtop 0 1"]
    parts = {"switch": ("out", "gate", "com"), "follower": ("vdd", "out", "ifn"), "sink": ("ifn", "buf", "0")}
    for part, (drain, gate, source) in parts.items():
        w, l = finger(part)
        for k in range(MISMATCH_COPIES):
            lines.append(f"v{part}{k} {drain} d{part}{k} 0")
            lines.append(f"x{part}{k} d{part}{k} {gate} {source} 0 sg13_lv_nmos w={w} l={l} ng=1")

    # The bleeds are copied as the netlist holds them. One instance of several fingers draws
    # its length error once, so it must not be split into fingers here.
    sizes = {tuple(d[2:]) for side in bleeds.values() for d in side.values()}
    if len(sizes) != 1:
        raise BenchError(f"mismatch: bleeds come in {len(sizes)} sizes, one expected")
    w, l, ng = sizes.pop()
    for k in range(MISMATCH_COPIES):
        lines.append(f"vbleed{k} out dbleed{k} 0")
        lines.append(f"xbleed{k} dbleed{k} bleed_gate vdd vdd sg13_lv_pmos w={w} l={l} ng={ng}")
    segments = [d for d in devices.values() if role(d[0], d[1]) == "load" and d[1] == "rsil"]
    rsizes = {(d[2], d[3]) for d in segments}
    if len(rsizes) != 1:
        raise BenchError(f"mismatch: rsil segments come in {len(rsizes)} sizes, one expected")
    w, l = rsizes.pop()
    for k in range(MISMATCH_COPIES):
        lines.append(f"vres{k} rtop r{k} 0")
        lines.append(f"xres{k} r{k} 0 0 rsil w={w} l={l}")
    names = []
    for part in ("switch", "follower", "sink", "bleed", "res"):
        for k in range(MISMATCH_COPIES):
            lines.append(f"let {part}_{k} = i(v{part}{k})")
            names.append(f"{part}_{k}")
    control = "op\n" + "\n".join(l for l in lines if l.startswith("let ")) + "\n"
    gm_lines = []
    for part in ("switch", "follower", "sink"):
        gm_lines.append(f"let gm_{part} = @n.x{part}0.nsg13_lv_nmos[gm]")
    gm_lines.append("let gm_bleed = abs(@n.xbleed0.nsg13_lv_pmos[gm])")
    control += "\n".join(gm_lines) + "\nprint gm_switch gm_follower gm_sink gm_bleed\n"
    for part in ("switch", "follower", "sink", "bleed", "res"):
        control += echo(f"mm_{part}", [f"{part}_{k}" for k in range(MISMATCH_COPIES)]) + "\n"
    netlist_lines = "\n".join(l for l in lines if not l.startswith("let "))
    text = (f"Model block: finger mismatch\n.include {header}\n.include {env['SIGNOFF_NETLIST']}\n"
            f"{netlist_lines}\n.option method=gear reltol=1e-4\n.control\nset num_threads=1\n{control}.endc\n.end\n")
    output = run("mismatch", text, folder)
    spread = {}
    for part in ("switch", "follower", "sink", "bleed", "res"):
        values = np.abs(rows(output, f"mm_{part}", MISMATCH_COPIES, 1)[0])
        spread[part] = (float(np.mean(values)), float(np.std(values, ddof=1)))
    gm = {part: printed(output, f"gm_{part}") for part in ("switch", "follower", "sink", "bleed")}
    counts = finger_counts(devices)
    counts["bleed"] = sum(len(side) for side in bleeds.values())
    return {"spread": spread, "counts": counts, "gm": gm}


def finger_counts(devices):
    """Fingers of each pair, both sides together, and the rsil segments of the loads."""
    counts = {part: sum(1 for d in devices.values() if role(d[0], d[1]) == part and d[1].startswith("sg13"))
              for part in ("switch", "follower", "sink")}
    counts["load"] = sum(1 for d in devices.values() if role(d[0], d[1]) == "load" and d[1] == "rsil")
    sides = [sum(1 for d in devices.values() if role(d[0], d[1]) == "switch" and d[0][1] == gate)
             for gate in ("lo_gp", "lo_gn")]
    if sides[0] != sides[1] or not sides[0]:
        raise BenchError(f"switch fingers: {sides[0]} on lo_gp and {sides[1]} on lo_gn, a balanced pair expected")
    return counts


def conv_run(env, folder):
    """benches/conv.sp on the same netlists, for the comparison."""
    lines = (ROOT / "benches" / "conv.sp").read_text().splitlines()
    body = "\n".join(line for line in lines[1:] if not line.lower().startswith(".include"))
    cell = (ROOT / "circuits" / "sylmix.spice").read_text()
    cell = "\n".join(line for line in cell.splitlines() if not line.lower().startswith(".include"))
    # the header comes last, so that its parameters win over the deck's defaults
    body = re.sub(r"^\.end\s*$", "", body, flags=re.M | re.I)
    body, runs = re.subn(r"^(tran\s+\S+\s+)\S+", rf"\g<1>{COMPARE_WINDOW[1] * 1e9:g}n", body, flags=re.M | re.I)
    if runs != 1:
        raise BenchError(f"benches/conv.sp: {runs} tran lines, one expected")
    text = (f"Model comparison: conv\n{cell}\n{body}\n"
            f".include {env['SIGNOFF_HEADER']}\n.include {env['SIGNOFF_NETLIST']}\n.end\n")
    run("conv", text, folder)
    return measure.conv_gain_db(measure.load_table(str(folder / "conv.dat")), -40.0, *COMPARE_WINDOW)


# ---------------------------------------------------------------- parameters

def parameters(env, folder, pool):
    devices = core_devices(env["SIGNOFF_NETLIST"])
    bleeds = bleed_devices(env["SIGNOFF_NETLIST"])
    point = operating_point(env, folder, bleeds)
    two_tone = pool.submit(transconductor_two_tone, env, folder, point)
    noise = pool.submit(rf_noise, env, folder, point)
    spread = pool.submit(mismatch, env, folder, point, devices, bleeds)
    swing = lo_swing(env, folder, point)
    quiet = pool.submit(if_noise, env, folder, point, abs(swing), devices, noise_sources(env["SIGNOFF_NETLIST"]))
    steer = steering(env, folder, point, abs(swing))
    params = {
        "temperature": float(env.get("SIGNOFF_TEMP", "nan")) + 273.15,
        "range_hl": float(env.get("SIGNOFF_RANGE_HL", "nan")),
        "load_drop": float(env.get("SIGNOFF_VDD", "nan")) - point["out_p"],
        "bleed_current": point["bleed_ids"],
        "bleed_gm": point["bleed_gm"],
        "lo_frequency": F_LO,
        "lo_swing": abs(swing),
        "lo_phase": float(np.angle(swing)),
        "vd": steer["vd"],
        "y_p": steer["y_p"], "y_n": steer["y_n"],
        "dc_p": steer["dc_p"], "dc_n": steer["dc_n"],
    }
    if not math.isfinite(params["temperature"]) or not math.isfinite(params["load_drop"]):
        raise BenchError("SIGNOFF_TEMP or SIGNOFF_VDD is not set")
    if params["range_hl"] not in (0.0, 1.0):
        raise BenchError(f"SIGNOFF_RANGE_HL is {env.get('SIGNOFF_RANGE_HL')!r}, not 0 or 1")
    params["range_hl"] = int(params["range_hl"])

    load = load_two_tone(env, folder, point, params)
    params.update(if_emf=load["emf"],
                  if_load=[load["load"][F_IF], load["load"][F_IF2]],
                  if_out=[load["out"][F_IF], load["out"][F_IF2]],
                  if_im3_low=load["out"][40e6], if_im3_high=load["out"][100e6])

    tt = two_tone.result()
    params.update(two_tone_emf=tt["emf"], tone_1=tt["if"][F_IF], tone_2=tt["if"][F_IF2],
                  im3_low=tt["if"][40e6], im3_high=tt["if"][100e6],
                  m1_tone_1=tt["rf"][F_RF], m1_tone_2=tt["rf"][F_RF2],
                  m1_im3_low=tt["rf"][2.42e9], m1_im3_high=tt["rf"][2.48e9])

    noise = noise.result()
    params.update(rf_noise_freq=noise["freq"], rf_noise_out=noise["onoise"], rf_noise_in=noise["inoise"])
    quiet = quiet.result()
    params.update(if_noise_vd=quiet["vd"], if_noise_parts=quiet["parts"])
    params.update(mismatch=spread.result())
    return params


def main():
    env = os.environ
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not env.get(key):
            print(f"model.py: {key} is not set", file=sys.stderr)
            return 2
    folder = Path(env["SIGNOFF_DIR"])
    try:
        # Blocks that don't wait on each other's results run side by side, so that a model run
        # with the machine to itself, as under a fault, takes the time of its longest chain
        # (operating point, LO swing, steering, load block) rather than of all its blocks.
        with ThreadPoolExecutor(max_workers=BLOCK_WORKERS) as pool:
            comparison = pool.submit(conv_run, env, folder)
            params = parameters(env, folder, pool)
            gain_tran = comparison.result()
        (folder / "model.json").write_text(json.dumps(sm.to_json(params), indent=1))
        figures, undefined = sm.figures(params)
    except (BenchError, measure.MeasureError, sm.ModelError, OSError) as err:
        print(f"model.py: {err}", file=sys.stderr)
        return 1
    for name, reason in undefined.items():
        print(f"model.py: {name} is left out: {reason}", file=sys.stderr)
    figures["gain_tran_db"] = gain_tran
    figures["gain_error_db"] = figures["gain_model_db"] - gain_tran
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"model.py: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
