#!/usr/bin/env python3
"""Latch-up and wide-metal spacing margins of the core layout, for the datasheet."""
import argparse
import os
import sys
from pathlib import Path

import gdstk
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_GDS = ROOT / "build" / "gds" / "sylmix_core.gds"

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)

LUB_LIMIT = 20.0
LUB_TOLERANCE = 1e-3
CHUNK = 4096
RUN_MIN = 1.0
# Same floor as the deck's projection limit, so a run of exactly 1.0 um is left out.
RUN_FLOOR = RUN_MIN + 1e-3
WIDE_RULES = (
    ("m1", "Metal1", METAL1, 0.3, 0.22),
    ("m2", "Metal2", METAL2, 0.39, 0.24),
)


class LayoutError(Exception):
    pass


def read_top(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"no GDS at {path}")
    if path.stat().st_size == 0:
        raise LayoutError(f"{path} is empty")

    # gdstk reports read errors on fd 2 by itself, so it is muted here to
    # keep the error down to the one line we print.
    saved = os.dup(2)
    null = os.open(os.devnull, os.O_WRONLY)
    os.dup2(null, 2)
    try:
        library = gdstk.read_gds(str(path), unit=1e-6)
    except Exception as error:
        raise LayoutError(f"cannot read {path}: {error}") from None
    finally:
        os.dup2(saved, 2)
        os.close(null)
        os.close(saved)

    tops = library.top_level()
    if len(tops) != 1:
        raise LayoutError(f"{path} has {len(tops)} top cells, expected one")
    return tops[0]


def layer(cell, key):
    polygons = cell.get_polygons(layer=key[0], datatype=key[1])
    for polygon in polygons:
        points = polygon.points
        steps = np.roll(points, -1, axis=0) - points
        skew = (np.abs(steps[:, 0]) > 1e-6) & (np.abs(steps[:, 1]) > 1e-6)
        if skew.any():
            x, y = points[np.argmax(skew)]
            raise LayoutError(f"non-Manhattan edge on layer {key[0]}/{key[1]} at ({x:.3f}, {y:.3f})")
    return polygons


def rectangles(polygons):
    """Split Manhattan polygons into boxes (x0, y0, x1, y1) on the grid of their own vertices."""
    boxes = []
    ys = np.unique([y for polygon in polygons for y in polygon.points[:, 1]])
    for strip in gdstk.slice(polygons, list(ys), "y"):
        xs = np.unique([x for polygon in strip for x in polygon.points[:, 0]])
        for column in gdstk.slice(strip, list(xs), "x") if strip else []:
            for piece in column:
                (x0, y0), (x1, y1) = piece.bounding_box()
                if x1 - x0 > 1e-6 and y1 - y0 > 1e-6:
                    boxes.append((x0, y0, x1, y1))
    return np.array(boxes).reshape(-1, 4)


# LU.b

def tie_distance(points, ties):
    result = np.empty(len(points))
    for start in range(0, len(points), CHUNK):
        x, y = points[start:start + CHUNK, 0:1], points[start:start + CHUNK, 1:2]
        dx = np.maximum(np.maximum(ties[:, 0] - x, x - ties[:, 2]), 0.0)
        dy = np.maximum(np.maximum(ties[:, 1] - y, y - ties[:, 3]), 0.0)
        result[start:start + CHUNK] = np.hypot(dx, dy).min(axis=1)
    return result


def worst_tie_distance(nactive, ties):
    """Largest distance from any point of nactive to the nearest tie, and where it is."""
    corners = np.concatenate([nactive[:, [0, 1]], nactive[:, [2, 1]], nactive[:, [0, 3]], nactive[:, [2, 3]]])
    distances = tie_distance(corners, ties)
    best = distances.max()
    where = corners[distances.argmax()]

    # Branch and bound over cells of the N+ rectangles. The distance is
    # 1-Lipschitz, so no point of a cell lies further than centre plus
    # half-diagonal, and cells that cannot beat the best by the tolerance go.
    centres = (nactive[:, :2] + nactive[:, 2:]) / 2
    halves = (nactive[:, 2:] - nactive[:, :2]) / 2
    while len(centres):
        distances = tie_distance(centres, ties)
        if distances.max() > best:
            best = distances.max()
            where = centres[distances.argmax()]
        keep = distances + np.hypot(halves[:, 0], halves[:, 1]) > best + LUB_TOLERANCE
        halves = np.repeat(halves[keep] / 2, 4, axis=0)
        signs = np.tile([[-1, -1], [1, -1], [-1, 1], [1, 1]], (keep.sum(), 1))
        centres = np.repeat(centres[keep], 4, axis=0) + signs * halves
    return best, where


def latchup(cell):
    activ = layer(cell, ACTIV)
    psd = layer(cell, PSD)
    outside = layer(cell, NWELL) + layer(cell, PWELL_BLOCK)

    # Derived as in the kit deck, where nactiv is Activ off pSD and nSD:block
    # and nact_fet and ptap are the parts in PWell. The deck's ptap needs no
    # Cont, so neither does a tie here.
    nactiv = gdstk.boolean(activ, psd + layer(cell, NSD_BLOCK), "not")
    nact_fet = gdstk.boolean(nactiv, outside, "not")
    ptap = gdstk.boolean(gdstk.boolean(activ, psd, "and"), outside, "not")
    if not nact_fet:
        raise LayoutError("no N+ Activ outside NWell")
    if not ptap:
        raise LayoutError("no substrate tie (pSD Activ outside NWell)")
    return worst_tie_distance(rectangles(nact_fet), rectangles(ptap))


# M1.e and M2.e

def edges(polygons):
    """Manhattan edges as rows of (normal axis, outward sign, position, low, high)."""
    rows = []
    for polygon in polygons:
        points = polygon.points
        x, y = points[:, 0], points[:, 1]
        turn = np.sign(np.sum(x * np.roll(y, -1) - np.roll(x, -1) * y))
        for (x0, y0), (x1, y1) in zip(points, np.roll(points, -1, axis=0)):
            if abs(y1 - y0) > 1e-6:
                rows.append((0, turn * np.sign(y1 - y0), x0, min(y0, y1), max(y0, y1)))
            elif abs(x1 - x0) > 1e-6:
                rows.append((1, -turn * np.sign(x1 - x0), y0, min(x0, x1), max(x0, x1)))
    return np.array(rows).reshape(-1, 5)


def facing_pairs(sides, others):
    """(space, side, other) of every edge pair facing across open space, nearest first."""
    found = []
    for start in range(0, len(sides), 256):
        a, b = sides[start:start + 256, None, :], others[None, :, :]
        space = (b[..., 2] - a[..., 2]) * a[..., 1]
        overlap = np.minimum(a[..., 4], b[..., 4]) - np.maximum(a[..., 3], b[..., 3])
        facing = (a[..., 0] == b[..., 0]) & (a[..., 1] == -b[..., 1]) & (space > 1e-6) & (overlap > RUN_FLOOR)
        i, j = np.nonzero(facing)
        found.append(np.column_stack([space[i, j], -overlap[i, j], start + i, j]))
    found = np.concatenate(found) if found else np.zeros((0, 4))
    found = found[np.lexsort((found[:, 1], found[:, 0]))]
    return [(space, int(i), int(j)) for space, _, i, j in found]


def clear_run(side, other, metal):
    """Longest stretch of the pair overlap with no metal in between."""
    axis, position = int(side[0]), side[2]
    near, far = sorted((position, other[2]))
    low, high = max(side[3], other[3]), min(side[4], other[4])
    corners = [(near, low), (far, high)] if axis == 0 else [(low, near), (high, far)]
    gap = gdstk.rectangle(*corners)

    # Metal inside the gap shields that stretch, as the deck's sep does.
    # This also drops wide-line edges that sit inside the metal, where a
    # narrow branch leaves the wide part.
    shadows = [(box[0][1 - axis], box[1][1 - axis])
               for box in (piece.bounding_box() for piece in gdstk.boolean(gap, metal, "and"))]
    cuts = np.unique([low, high] + [value for shadow in shadows for value in shadow])
    longest = 0.0
    for a, b in zip(cuts[:-1], cuts[1:]):
        middle = (a + b) / 2
        if not any(lo < middle < hi for lo, hi in shadows):
            longest = max(longest, b - a)
    return longest


def wide_space(cell, key, width):
    metal = gdstk.boolean(layer(cell, key), [], "or")
    wide = gdstk.offset(gdstk.offset(metal, -width / 2, use_union=True), width / 2)
    metal_edges, sides = edges(metal), edges(wide)
    for space, i, j in facing_pairs(sides, metal_edges):
        run = clear_run(sides[i], metal_edges[j], metal)
        if run > RUN_FLOOR:
            return space, run
    return None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default=str(DEFAULT_GDS))
    args = parser.parse_args()

    try:
        cell = read_top(args.gds)
        distance, (x, y) = latchup(cell)
        spaces = [wide_space(cell, key, width) for _, _, key, width, _ in WIDE_RULES]
    except LayoutError as error:
        sys.exit(f"layout_margins: {error}")

    print(f"lub_limit_um = {LUB_LIMIT:g}")
    print(f"lub_max_distance_um = {distance:.3f}")
    print(f"lub_margin_um = {LUB_LIMIT - distance:.3f}")
    print(f"lub_worst_x_um = {x:.3f}")
    print(f"lub_worst_y_um = {y:.3f}")
    for (prefix, name, _, width, limit), found in zip(WIDE_RULES, spaces):
        print(f"{prefix}_wide_space_limit_um = {limit:g}")
        if found is None:
            print(f"{prefix}_wide_space: no {name} line wider than {width:g} um runs along a neighbour for over {RUN_MIN:g} um")
            continue
        space, run = found
        print(f"{prefix}_wide_space_min_um = {space:.3f}")
        print(f"{prefix}_wide_space_run_um = {run:.3f}")
        print(f"{prefix}_wide_space_margin_um = {space - limit:.3f}")


if __name__ == "__main__":
    main()
