#!/usr/bin/env python3
"""Draw sylmix_coupling on SG13G2 and write build/gds/sylmix_coupling.gds."""
import pathlib

from drawing import *  # noqa: F403

# MIM sides (um), as in the schematic
RF_PLATE = 57.685
LO_PLATE = 51.6
CG_PLATE = 51.6
BYPASS_PLATE = 36.5             # xc_sink and xc_lo
IF_PLATE = 8.2
RF_PLATES = 2

# LO bias: identical rppd units, xr_lop1..4 and xr_lon1..4
UNIT = dict(w=1.0, l=9.25)
UNITS = 4

EDGE = RING_PSD + RING + RING_GAP       # cell edge to the plates' Metal5
LEAD = 2000
RF_LEAD = 10000
RF_ROW_GAP = 4000
LO_ROW_GAP = 6000
ARRAY_GAP = 5000                # LO plate to the resistor array, room for the gate stacks
RISER_OFFSET = 2000             # vb_lo and vb_cg risers, each side of the centre line
STACK_PITCH = 4000

GDS = pathlib.Path("build/gds/sylmix_coupling.gds")


def bottom_side(um):
    return nm(um) + 2 * METAL5_OVER_MIM


def plate(draw, x, y, side):
    """A square plate whose Metal5 starts at (x, y)."""
    return mim_plate(draw, x + METAL5_OVER_MIM, y + METAL5_OVER_MIM, nm(side), nm(side))


def metal(draw, layer, x0, y0, x1, y1):
    draw.rect(layer, x0, y0, x1, y1)


def vertical(draw, layer, x, y0, y1, width=LEAD):
    draw.rect(layer, x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))


def horizontal(draw, layer, y, x0, x1, width=LEAD):
    draw.rect(layer, min(x0, x1), y - width / 2, max(x0, x1), y + width / 2)


def resistors(draw, centre, top):
    """The rppd array centred at x = centre, its upper link channel just under the ring at top.
    Both strings enter and leave from below, where the lower channel carries vb_lo and the gates."""
    kinds = ["dummy"] + centroid_order(dict(p=UNITS, n=UNITS)) + ["dummy"]
    places = {kind: [k for k, one in enumerate(kinds) if one == kind] for kind in ("p", "n")}
    links, ((p_start, p_end), (n_start, n_end)) = series_links([(places["p"], 0), (places["n"], 0)])
    assert {p_start[1], p_end[1], n_start[1], n_end[1]} == {0}, "string ends on the wrong sides"

    head = RPPD_CONT_GAP + CONT_SIZE + RPPD_METAL_OVER_CONT
    upper_tracks = link_tracks(links, 1)
    upper_height = len(upper_tracks) * (TRACK + TRACK_SPACE) - TRACK_SPACE
    upper = Channel(top - TRACK_SPACE - upper_height, upper_tracks)
    width, length = nm(UNIT["w"]), nm(UNIT["l"])
    body = upper.bottom - TRACK_SPACE - head - length
    lower_tracks = [(net, TRACK, METAL2) for net in ("lo_gp", "lo_gn", "vb_lo")] + link_tracks(links, 0)
    lower_height = len(lower_tracks) * (TRACK + TRACK_SPACE) - TRACK_SPACE
    lower = Channel(body - head - TRACK_SPACE - lower_height, lower_tracks)

    x0 = centre - len(kinds) * RES_PITCH / 2
    heads = [rppd_strip(draw, x0 + k * RES_PITCH + (RES_PITCH - width) / 2, body, width, length) for k in range(len(kinds))]
    draw_links(draw, heads, links, (lower, upper))
    for net, (strip, side) in (("vb_lo", p_start), ("lo_gp", p_end), ("vb_lo", n_start), ("lo_gn", n_end)):
        x, y = heads[strip][side]
        lower.land(draw, net, x, y)

    # dummies: both heads on vss, up to the ring
    for k in (0, len(kinds) - 1):
        x = heads[k][0][0]
        draw.rect(METAL1, x - CONT_SIZE / 2, heads[k][0][1], x + CONT_SIZE / 2, top + RING / 2)
    return lower, upper


def lo_row(draw, y, inner_right, top):
    """xc_lop and xc_lon mirrored about the centre line, the bias array between them."""
    side = bottom_side(LO_PLATE)
    centre = (EDGE + inner_right) / 2
    lop = plate(draw, EDGE, y, LO_PLATE)
    lon = plate(draw, inner_right - side, y, LO_PLATE)
    lower, upper = resistors(draw, centre, top)

    # gates: a stack beside each plate, TopMetal1 onto the plate and up to the port
    for net, cap, sign in (("lo_gp", lop, -1), ("lo_gn", lon, 1)):
        x = centre + sign * (centre - EDGE - side - ARRAY_GAP / 2)
        y_track = lower.centre(net)
        lower.reach(net, x)
        via_stack(draw, x, y_track, METAL2, TOPMETAL1)
        plate_edge = cap["top"][2] if sign < 0 else cap["top"][0]
        horizontal(draw, TOPMETAL1, y_track, plate_edge + sign * LEAD, x)
        vertical(draw, TOPMETAL1, x, y_track, top + RING + RING_PSD)
        draw.label(TOPMETAL1, net, x, top + RING + RING_PSD - 300)

    # LO inputs on the bottom plates, out to the north edge
    for net, cap, sign in (("lo_p", lop, -1), ("lo_n", lon, 1)):
        x = (cap["bottom"][0] + cap["bottom"][2]) / 2 + sign * nm(LO_PLATE) / 4
        vertical(draw, METAL5, x, cap["bottom"][3] - LEAD, top + RING + RING_PSD, RF_LEAD)
        draw.label(METAL5, net, x, top + RING + RING_PSD - 300)

    # vb_lo: from the array's centre down to the track between the rows
    x = centre + RISER_OFFSET
    lower.reach("vb_lo", x)
    via_stack(draw, x, lower.centre("vb_lo"), METAL2, TOPMETAL1)
    for channel in (lower, upper):
        channel.draw(draw)
    return centre, x, lower.centre("vb_lo")


def bypass_row(draw, y_top, inner_right, width):
    """xc_sink, xc_cg and xc_lo, tops aligned under the LO row, bottom plates on vss."""
    sides = [bottom_side(BYPASS_PLATE), bottom_side(CG_PLATE), bottom_side(BYPASS_PLATE)]
    gap = (inner_right - EDGE - sum(sides)) / 2
    caps, x = [], EDGE
    for side, um in zip(sides, (BYPASS_PLATE, CG_PLATE, BYPASS_PLATE)):
        caps.append(plate(draw, x, y_top - side, um))
        x += side + gap
    sink, cg, lo = caps

    # bottom plates joined, and down to the ring at both ends
    low = y_top - sides[0]
    metal(draw, METAL5, sink["bottom"][2], low, lo["bottom"][0], y_top)
    for x_ring, x_plate in ((RING_PSD + RING / 2, sink["bottom"][0]), (width - RING_PSD - RING / 2, lo["bottom"][2])):
        metal(draw, METAL5, x_ring - STACK_PAD / 2, low, x_plate, y_top)
        y = low + STACK_PITCH / 2
        while y < y_top:
            via_stack(draw, x_ring, y, METAL1, METAL5)
            y += STACK_PITCH

    # vb_sink out to the west edge
    y = (sink["top"][1] + sink["top"][3]) / 2
    horizontal(draw, TOPMETAL1, y, 0, sink["top"][0] + LEAD)
    draw.label(TOPMETAL1, "vb_sink", 300, y)
    return sink, cg, lo


def rf_row(draw, inner_right, width):
    """The two C_rf plates, rf on the bottom plates from the west edge and rfn between them to
    the south edge, and xc_if at the east end."""
    side = bottom_side(RF_PLATE)
    if_side = bottom_side(IF_PLATE)
    gap = (inner_right - EDGE - RF_PLATES * side - if_side) / RF_PLATES
    plates = [plate(draw, EDGE + k * (side + gap), EDGE, RF_PLATE) for k in range(RF_PLATES)]
    first, last = plates[0], plates[-1]

    # rfn: top plates joined low in the row, so its lead to the south edge stays short, and rf:
    # bottom plates joined high in it
    metal(draw, TOPMETAL1, first["top"][2] - LEAD, EDGE + side / 8, last["top"][0] + LEAD, EDGE + side * 3 / 8)
    metal(draw, METAL5, first["bottom"][2], EDGE + side * 5 / 8, last["bottom"][0], EDGE + side * 7 / 8)
    y = EDGE + side * 3 / 4
    horizontal(draw, METAL5, y, 0, first["bottom"][0] + LEAD, RF_LEAD)
    draw.label(METAL5, "rf", 300, y)
    x = (first["bottom"][2] + last["bottom"][0]) / 2
    vertical(draw, TOPMETAL1, x, 0, EDGE + side / 4)
    draw.label(TOPMETAL1, "rfn", x, 300)

    # IF filter in the corner farthest from the LO, both plates out to the east edge
    cap = plate(draw, inner_right - if_side, EDGE, IF_PLATE)
    y = cap["bottom"][1] + LEAD / 2
    horizontal(draw, METAL5, y, cap["bottom"][2] - LEAD, width)
    draw.label(METAL5, "out_n", width - 300, y)
    y = cap["top"][3] - LEAD / 2
    horizontal(draw, TOPMETAL1, y, cap["top"][2] - LEAD, width)
    draw.label(TOPMETAL1, "out_p", width - 300, y)
    return EDGE + side


def floorplan():
    draw = Drawing("sylmix_coupling")
    lo_side = bottom_side(LO_PLATE)
    array_width = (2 * UNITS + 2) * RES_PITCH
    inner_right = EDGE + 2 * lo_side + 2 * ARRAY_GAP + array_width
    width = inner_right + EDGE

    rf_top = rf_row(draw, inner_right, width)
    bypass_top = rf_top + RF_ROW_GAP + bottom_side(CG_PLATE)
    sink, cg, lo = bypass_row(draw, bypass_top, inner_right, width)
    lo_bottom = bypass_top + LO_ROW_GAP
    height = lo_bottom + lo_side + EDGE
    ring_bottom = height - RING_PSD - RING
    centre, x_lo, y_lo = lo_row(draw, lo_bottom, inner_right, ring_bottom)
    ring(draw, width, height)

    # vb_cg west and vb_lo east on one TopMetal1 track between the bypass and LO rows
    y = bypass_top + LO_ROW_GAP / 2
    horizontal(draw, TOPMETAL1, y, 0, centre - RISER_OFFSET + LEAD / 2)
    vertical(draw, TOPMETAL1, centre - RISER_OFFSET, cg["top"][3] - LEAD, y)
    draw.label(TOPMETAL1, "vb_cg", 300, y)
    horizontal(draw, TOPMETAL1, y, x_lo - LEAD / 2, width)
    vertical(draw, TOPMETAL1, x_lo, y, y_lo)
    x = (lo["top"][0] + lo["top"][2]) / 2
    vertical(draw, TOPMETAL1, x, lo["top"][3] - LEAD, y)
    draw.label(TOPMETAL1, "vb_lo", width - 300, y)
    draw.label(METAL1, "vss", RING_PSD + RING / 2, height / 2)
    return draw


if __name__ == "__main__":
    floorplan().write(GDS)
