#!/usr/bin/env python3
"""Time a signoff run folder's deck with every finger of sylmix_core as its own transistor.

This stands in for the extracted core before the layout exists: the extracted
netlist holds one device per finger, which is what sets the simulation time.
Usage: finger_timing.py RUN_FOLDER   (for example build/signoff/sylmix/spec/conv/typical_range_hl_0)
"""
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

CORE_CELLS = ("sylmix_cg", "sylmix_switch", "sylmix_load", "sylmix_buffer", "sylmix_replica")


def unfold(text):
    out, cell, count = [], None, 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            cell = words[1]
        elif words and words[0].lower() == ".ends":
            cell = None
        match = re.match(r"^(x\S+)(.*\bsg13_lv_[np]mos\b.*)$", line)
        if cell in CORE_CELLS and match:
            width = float(re.search(r"\bw=([0-9.]+)u", line).group(1))
            fingers = int(re.search(r"\bng=(\d+)", line).group(1)) if "ng=" in line else 1
            body = re.sub(r"\bw=[0-9.]+u", f"w={width / fingers:g}u", match.group(2))
            body = re.sub(r"\bng=\d+", "ng=1", body)
            for index in range(fingers):
                out.append(f"{match.group(1)}_f{index}{body}")
                count += 1
            continue
        out.append(line)
    return "\n".join(out) + "\n", count


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    source = Path(argv[1])
    folder = Path("build") / "finger_timing" / source.name
    if folder.exists():
        shutil.rmtree(folder)
    shutil.copytree(source, folder)
    text, count = unfold((folder / "cells.spice").read_text())
    (folder / "cells.spice").write_text(text)

    # the deck's device probes name the folded instances, so they are dropped here
    deck = [line for line in (folder / "run.sp").read_text().splitlines() if "@n." not in line]
    (folder / "run.sp").write_text("\n".join(deck) + "\n")
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit",
                folder / ".spiceinit")
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0 or any(line.lower().startswith("error") for line in log.splitlines()):
        print(f"finger_timing.py: ngspice failed in {folder}", file=sys.stderr)
        return 1
    print(f"core_transistors = {count}")
    print(f"cpu_s = {cpu:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
