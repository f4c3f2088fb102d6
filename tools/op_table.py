#!/usr/bin/env python3
"""Operating point of every Sylmix transistor at one corner, as an RST table for doc/design.rst.

The mixer is biased as in the conv bench (20 uA into iref, 50 ohm ports at rest)
and solved with .op in both ranges.  Two .ac runs then read capacitance from the
imaginary part of an admittance: a differential test current at 60 MHz (+i into
out_p, -i into out_n, as the IF sees the loads, with the common-mode loop left
alone) and a test current into the RF node at 2.44 GHz (rf port open).  The
capacitor across the loads counts twice in the load node's figure, so a copy of
it is measured on its own as well.  The inner nets are reached through a copy of
the top cell, written to the run folder, that brings them out as extra ports.
"""
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"
LIMITS = ROOT / "signoff" / "sylmix.limits.toml"
RUNS = ROOT / "build" / "op"
KIT_MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
QUANTITIES = ("ids", "gm", "vds", "vdss", "vgs", "vth")
PROBES = ("rfn", "out_p", "out_n")
LOADS = ("out_p", "out_n")
NODES = ("node_rfn", "node_out_cm", "node_if", "node_vb_cg", "node_vb_lo", "node_vb_sink", "node_com",
         "node_vb_bleed", "node_cmfb_sense", "node_cmfb_ref", "supply_ma")
CAPACITANCES = ("cap_out_p_ff", "cap_out_n_ff", "cap_across_ff", "cap_rfn_ff")


class OpError(Exception):
    pass


def read_subcircuits():
    """{name: (ports, [(instance, nodes, cell, params)])} from every file in circuits/."""
    cells = {}
    for path in sorted(CIRCUITS.glob("*.spice")):
        current = None
        for line in path.read_text().splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            key = words[0].lower()
            if key == ".subckt":
                current = words[1]
                cells[current] = (words[2:], [])
            elif key == ".ends":
                current = None
            elif current and key.startswith("x"):
                params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
                plain = [w for w in words[1:] if "=" not in w]
                cells[current][1].append((words[0], plain[:-1], plain[-1], params))
    return cells


def transistors(cells, cell="sylmix", prefix="xdut"):
    """Every kit MOS under cell, as (path, model, params)."""
    found = []
    for instance, _nodes, child, params in cells[cell][1]:
        path = f"{prefix}.{instance}"
        if child in KIT_MOS:
            found.append((path, child, params))
        elif child in cells:
            found.extend(transistors(cells, child, path))
    return found


def load_capacitor(cells, top="sylmix"):
    """The one cap_cmim across the load nodes, as (instance, params), wherever the top cell places it."""
    found = []
    for instance, nodes, child, _params in cells[top][1]:
        if child not in cells:
            continue
        ports = dict(zip(cells[child][0], nodes))
        for name, inner, cell, params in cells[child][1]:
            if cell == "cap_cmim" and sorted(ports.get(net) for net in inner) == sorted(LOADS):
                found.append((f"{instance}.{name}", params))
    if len(found) != 1:
        raise OpError(f"{len(found)} capacitors across the load nodes, one expected")
    return found[0]


def corner_lines(name):
    limits = tomllib.loads(LIMITS.read_text())
    for corner in limits["corner"]:
        if corner["name"] == name:
            break
    else:
        raise OpError(f"no corner {name} in the limits file")
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    passive = {"res": corner.get("res", "typ"), "cap": corner.get("cap", "typ")}
    lines = [
        f".lib {models}/cornerMOSlv.lib mos_{corner['process']}",
        f".lib {models}/cornerRES.lib res_{passive['res']}",
        f".lib {models}/cornerCAP.lib cap_{passive['cap']}",
        f".temp {corner['temp']}",
    ]
    return lines, corner["vdd"]


def probe_copy(folder):
    """Copy circuits/ into folder, with the inner probe nets added to the top cell's ports."""
    for path in CIRCUITS.glob("*.spice"):
        shutil.copy(path, folder / path.name)
    top = folder / "sylmix.spice"
    text, count = re.subn(r"^(\.subckt sylmix .*)$", r"\1 " + " ".join(PROBES), top.read_text(), flags=re.M)
    if count != 1:
        raise OpError("cannot find the top cell's .subckt line")
    top.write_text(text)


def tag(path, quantity):
    return f"{path.replace('.', '_')}_{quantity}"


def printed_names(devices):
    """Every figure that one run's log must hold, once."""
    return [tag(path, q) for path, _model, _params in devices for q in QUANTITIES] + list(NODES + CAPACITANCES)


def deck(corner, vdd, range_hl, devices, across):
    header, _ = corner_lines(corner)
    quantities = []
    for path, model, _params in devices:
        for name in QUANTITIES:
            quantities.append((tag(path, name), f"@n.{path}.n{model}[{name}]"))
    lets = "\n".join(f"let {name} = {expr}" for name, expr in quantities)
    prints = "\n".join(f"print {name}" for name, _ in quantities)
    return f"""Sylmix operating point table
{chr(10).join(header)}
.include sylmix.spice
.param vdd={vdd} range_hl={range_hl}
xdut vdd 0 rf lo_p lo_n iref range_hl vdd if_p if_n {' '.join(PROBES)} sylmix
vdd vdd 0 {{vdd}}
iref vdd iref 20u
vrange range_src 0 {{range_hl*vdd}}
rrange range_src range_hl 1k
rlop lo_p 0 50
rlon lo_n 0 50
rif if_p if_n 2k
cif if_p if_n 0.5p
* The rf port stays open for the RF node's figure. Without a DC path there the .op fails and
* ngspice falls back to a transient one, so 1 Gohm holds the pad side.
rpad rf 0 1g
iload_p 0 out_p dc 0 ac 0
iload_n out_n 0 dc 0 ac 0
irf 0 rfn dc 0 ac 0
vacross across 0 dc 0 ac 1
xacross across 0 cap_cmim {' '.join(f'{key}={value}' for key, value in across[1].items())}
.option method=gear reltol=1e-4
.control
set num_threads=1
op
{lets}
{prints}
let node_rfn = v(rfn)
let node_out_cm = (v(out_p)+v(out_n))/2
let node_if = v(if_p)
let node_vb_cg = v(xdut.vb_cg)
let node_vb_lo = v(xdut.vb_lo)
let node_vb_sink = v(xdut.vb_sink)
let node_com = v(xdut.xcore.com)
let node_vb_bleed = v(xdut.vb_bleed)
let node_cmfb_sense = v(xdut.xcmfb.cm)
let node_cmfb_ref = v(xdut.xcmfb.ref)
let supply_ma = -i(vdd)*1e3
print node_rfn node_out_cm node_if node_vb_cg node_vb_lo node_vb_sink node_com
print node_vb_bleed node_cmfb_sense node_cmfb_ref supply_ma
alter iload_p acmag=1
alter iload_n acmag=1
ac lin 1 60meg 60meg
let cap_out_p_ff = 1e15*imag(1/v(out_p))/(2*pi*60e6)
let cap_out_n_ff = 1e15*imag(-1/v(out_n))/(2*pi*60e6)
let cap_across_ff = 1e15*imag(-i(vacross))/(2*pi*60e6)
print cap_out_p_ff cap_out_n_ff cap_across_ff
alter iload_p acmag=0
alter iload_n acmag=0
alter irf acmag=1
ac lin 1 2.44g 2.44g
let cap_rfn_ff = 1e15*imag(1/v(rfn))/(2*pi*2.44e9)
print cap_rfn_ff
.endc
.end
"""


def run_folder(root, corner, range_hl):
    return root / f"{corner}_range_hl_{range_hl}"


def simulate(corner, range_hl, devices, across):
    folder = run_folder(RUNS, corner, range_hl)
    folder.mkdir(parents=True, exist_ok=True)
    probe_copy(folder)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit",
                folder / ".spiceinit")
    _, vdd = corner_lines(corner)
    (folder / "op.sp").write_text(deck(corner, vdd, range_hl, devices, across))
    result = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"))
    log = result.stdout + result.stderr
    (folder / "op.log").write_text(log)
    errors = [line for line in log.splitlines() if line.lower().lstrip().startswith("error")]
    if result.returncode != 0 or errors:
        raise OpError(f"ngspice failed in {folder}: {errors[:3]}")


def read_log(path, names):
    """{name: value} of every printed figure in names; a figure missing, repeated or not a number fails."""
    if not path.is_file():
        raise OpError(f"no log {path}")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in names:
            found.setdefault(match.group(1), []).append(match.group(2))
    values = {}
    for name in names:
        texts = found.get(name, [])
        if len(texts) != 1:
            raise OpError(f"{path}: {name} printed {len(texts)} times, once expected")
        try:
            values[name] = float(texts[0])
        except ValueError:
            raise OpError(f"{path}: {name} = {texts[0]} is no number") from None
        if not math.isfinite(values[name]):
            raise OpError(f"{path}: {name} = {texts[0]}")
    return values


def load_capacitance(values):
    """The larger load node's capacitance under a differential current, with and without the capacitor across
    the loads, which counts twice there."""
    node = max(values["cap_out_p_ff"], values["cap_out_n_ff"])
    return node, node - 2 * values["cap_across_ff"]


def table(corner):
    cells = read_subcircuits()
    devices = transistors(cells)
    across = load_capacitor(cells)
    for hl in (0, 1):
        simulate(corner, hl, devices, across)
    results = {hl: read_log(run_folder(RUNS, corner, hl) / "op.log", printed_names(devices)) for hl in (0, 1)}
    return render(corner, devices, results, across[0].split(".")[-1])


def render(corner, devices, results, across):
    """The RST tables of one corner from both ranges' figures."""
    out = [f"Operating point at {corner}, written by tools/op_table.py. VDS and VDSsat are magnitudes.", ""]
    head = ("Device", "W/L/ng (um)", "LP ID (uA)", "LP gm/ID", "LP VDS", "LP VDSsat",
            "HL ID (uA)", "HL gm/ID", "HL VDS", "HL VDSsat")
    rows = []
    for path, _model, params in devices:
        row = [path.removeprefix("xdut."), f"{params['w'].rstrip('u')}/{params['l'].rstrip('u')}/{params.get('ng', '1')}"]
        for hl in (0, 1):
            values = results[hl]
            try:
                ids, gm = abs(values[tag(path, "ids")]), abs(values[tag(path, "gm")])
                vds, vdss = abs(values[tag(path, "vds")]), abs(values[tag(path, "vdss")])
            except KeyError as err:
                raise OpError(f"no value {err} in the run at {corner}, range_hl={hl}") from None
            gmid = gm / ids if ids > 1e-12 else math.nan
            row += [f"{ids * 1e6:.1f}", "off" if math.isnan(gmid) or ids < 1e-7 else f"{gmid:.1f}",
                    f"{vds:.3f}", f"{vdss:.3f}"]
        rows.append(row)
    widths = [max(len(str(r[i])) for r in rows + [list(head)]) for i in range(len(head))]
    rule = " ".join("=" * w for w in widths)
    out += [rule, " ".join(h.ljust(w) for h, w in zip(head, widths)), rule]
    out += [" ".join(str(c).ljust(w) for c, w in zip(r, widths)) for r in rows]
    out += [rule, ""]
    figures = {hl: dict(results[hl]) for hl in (0, 1)}
    for hl, values in figures.items():
        try:
            values["cap_load_ff"], values["cap_load_bare_ff"] = load_capacitance(values)
        except KeyError as err:
            raise OpError(f"no value {err} in the run at {corner}, range_hl={hl}") from None
    nodes = ("node_rfn", "node_com", "node_out_cm", "node_if", "node_vb_cg", "node_vb_lo", "node_vb_sink",
             "node_vb_bleed", "node_cmfb_sense", "node_cmfb_ref", "supply_ma", "cap_load_ff", "cap_load_bare_ff",
             "cap_rfn_ff")
    labels = ("RF node (V)", "common node (V)", "load common mode (V)", "IF output (V)", "vb_cg (V)", "vb_lo (V)",
              "vb_sink (V)", "vb_bleed (V)", "common-mode sense tap (V)", "common-mode reference (V)",
              "supply current (mA)", f"load node capacitance, differential, at 60 MHz (fF, {across} counted twice)",
              f"load node capacitance, differential, at 60 MHz, without {across} (fF)",
              "RF node capacitance at 2.44 GHz (fF)")
    width = max(len(x) for x in labels)
    rule = "=" * width + " ======= ======="
    out += [rule, "Node".ljust(width) + " LP      HL", rule]
    for key, label in zip(nodes, labels):
        if key not in figures[0] or key not in figures[1]:
            raise OpError(f"no value {key} at {corner}")
        cells = [f"{figures[hl][key]:.3f}".removesuffix(".000").ljust(7) for hl in (0, 1)]
        out.append(" ".join([label.ljust(width)] + cells))
    out += [rule, ""]
    count = sum(1 for path, _m, _p in devices if path.startswith("xdut.xcore."))
    fingers = sum(int(p.get("ng", "1")) for path, _m, p in devices if path.startswith("xdut.xcore."))
    out.append(f"sylmix_core holds {count} transistors with {fingers} fingers in all.")
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("corner")
    parser.add_argument("--out", type=Path)
    args = parser.parse_args()
    if "PDK_ROOT" not in os.environ:
        print("op_table.py: PDK_ROOT is not set", file=sys.stderr)
        return 1
    try:
        text = table(args.corner)
    except OpError as err:
        print(f"op_table.py: {err}", file=sys.stderr)
        return 1
    if args.out:
        args.out.write_text(text)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
