#!/usr/bin/env python3
"""Draw sylmix_cmfb on SG13G2 and write build/gds/sylmix_cmfb.gds."""
import pathlib

from drawing import *  # noqa: F403

# Metal2 to Metal5 landing pad
LANDING = 1000

# devices: total width (um), length (um), fingers
PAIR = dict(w=4.0, l=1.0, nf=2)             # xma and xmb, each
TAIL = dict(w=2.0, l=1.0, nf=1)             # xmt
MIRROR = dict(w=2.0, l=1.0, nf=1)           # xmc and xmd, each
FOOTER = dict(w=4.0, l=0.13, nf=1)          # xfoot_s and xfoot_r
PULL_UP = dict(w=1.0, l=0.13, nf=1)         # xpu_bleed
CAP = dict(w=18.0, l=18.0)                  # xc_comp

# rhigh units: each string's first and last net and its units, in order from the first
UNIT = dict(w=0.5, l=18.0)
STRINGS = dict(p=("out_p", "cm", ["xrs_p1", "xrs_p2"]),
               n=("out_n", "cm", ["xrs_n1", "xrs_n2"]),
               g=("cm", "foot_s", ["xrs_g1", "xrs_g2", "xrs_g3"]),
               t=("vdd", "ref", ["xrr_t1", "xrr_t2"]),
               b=("ref", "foot_r", ["xrr_b1", "xrr_b2", "xrr_b3"]))

# channels, bottom up: under the array, over it, and between the NMOS and the PMOS
FOOT_TRACKS = ["foot_s", "foot_r"]
SIGNALS = ["out_p", "out_n", "vdd", "ref", "cm", "en", "vb_ref", "tail", "vss"]
UPPER = ["ref", "da", "vb_bleed", "en"]
PORTS = ["out_p", "out_n", "vb_ref", "en"]
# nets that rise from the main channel at the west edge: to the upper channel, and vdd to its track
RISERS = ["ref", "en", "vdd"]
RISER_PITCH = 800
ROW_GAP = 1000
# The pair's cm bar lies under the B fingers' ends, so it keeps a poly space clear of them.
FAR_GAP = POLY_ENDCAP + POLY_SPACE

GDS = pathlib.Path("build/gds/sylmix_cmfb.gds")


def vertical(draw, x, y0, y1):
    draw.rect(METAL1, x - CONT_SIZE / 2, min(y0, y1), x + CONT_SIZE / 2, max(y0, y1))


def single(draw, x, y, device, drain, gate, source, pmos=False):
    """A one-finger device, its gate contacted over its source strip. The source leaves towards the
    ntap (PMOS, bar below) and the drain towards the channel over it (NMOS, bar above)."""
    finger, length = fingers(device)
    row = mos_row(draw, x, y, finger, length, [gate], [drain, source], {source if pmos else drain}, not pmos, pmos)
    row["stubs"].append(gate_contact(draw, row, 0, row["centres"][1], gate))
    return row


def stack(draw, x, y):
    """Vias from Metal2 up to Metal5 at (x, y), two by two, each cut with its pads."""
    span = 2 * VIA_SIZE + VIA_SPACE
    for cut in (VIA2, VIA3, VIA4):
        for i in range(2):
            for j in range(2):
                left = x - span / 2 + i * (VIA_SIZE + VIA_SPACE)
                low = y - span / 2 + j * (VIA_SIZE + VIA_SPACE)
                draw.rect(cut, left, low, left + VIA_SIZE, low + VIA_SIZE)
    for layer in (METAL2, METAL3, METAL4, METAL5):
        draw.rect(layer, x - LANDING / 2, y - LANDING / 2, x + LANDING / 2, y + LANDING / 2)


def array_order():
    """The units west to east, a letter a string, x a dummy. A string of three units has no
    common-centroid place in a row of twelve, so a dummy takes the middle place, and one more stands
    at each end."""
    counts = {kind: len(units) for kind, (_, _, units) in STRINGS.items()}
    return ["x"] + centroid_order(dict(counts, x=1)) + ["x"]


def resistors(draw, x, bottom):
    """The rhigh array between its two link channels, and the main channel over it. Every string is
    entered from the top. The two-unit strings end at the top too, and the three-unit ones at the
    bottom, on their footers' tracks."""
    kinds = array_order()
    places = {kind: [k for k, one in enumerate(kinds) if one == kind] for kind in STRINGS}
    links, ends = series_links([(places[kind], 1) for kind in STRINGS])

    heads, low_channel, channel = resistor_array(draw, x, bottom, len(kinds), UNIT, rhigh_strip, links,
                                                 low_tracks=[(net, TRACK, METAL2) for net in FOOT_TRACKS],
                                                 high_tracks=[(net, TRACK, METAL2) for net in SIGNALS])

    stubs = []
    for (first, last, _), (start, end) in zip(STRINGS.values(), ends):
        for net, (strip, side) in ((first, start), (last, end)):
            stubs.append(Stub(net, *heads[strip][side], side == 1))
    channel.connect(draw, stubs)
    low_channel.connect(draw, stubs)

    # dummies: both heads on vss, joined over the body
    for k, kind in enumerate(kinds):
        if kind == "x":
            vertical(draw, heads[k][1][0], RING_PSD, heads[k][1][1])
    return low_channel, channel, x + len(kinds) * RES_PITCH


def footers(draw, x, low_channel, channel):
    """The two power-down footers east of the array, low enough to keep within LU.b of the ring
    under them. Drains go down to their tracks under the array, sources to the ring, and the gates
    up to en in the main channel."""
    finger, length = fingers(FOOTER)
    y = low_channel.top + TRACK_SPACE + VIA_SIZE
    for drain in FOOT_TRACKS:
        row = mos_row(draw, x, y, finger, length, ["en"], [drain, "vss"], set(), bar_up=True)
        row["stubs"].append(gate_contact(draw, row, 0, row["centres"][1], "en"))
        low_channel.connect(draw, [stub for stub in row["stubs"] if stub.net == drain])
        channel.connect(draw, [stub for stub in row["stubs"] if stub.net == "en"])
        vertical(draw, row["centres"][1], RING_PSD, y)
        x = row["right"] + ROW_GAP
    return x - ROW_GAP


def pair_row(draw, x0, y0):
    """xma (A) and xmb (B) as ABBA on one diffusion, with a dummy finger at each end. The A fingers
    hang from the cm bar under the row and the B fingers from the ref bar over it. A dummy has both
    strips on da, and its gate is tied to its outer strip, so that LVS drops it as shorted."""
    finger, length = fingers(PAIR)
    gates = ["da", "cm", "ref", "ref", "cm", "da"]
    strips = ["da", "da", "tail", "vb_bleed", "tail", "da", "da"]
    up_nets = {"da", "vb_bleed"}
    centres = strip_centres(x0, len(gates), length)
    top = y0 + finger
    draw.rect(ACTIV, x0, y0, centres[-1] + STRIP / 2, top)
    stubs = []
    for x, net in zip(centres, strips):
        draw.contacts(x - STRIP / 2, y0, x + STRIP / 2, top, ACTIV_OVER_CONT)
        draw.rect(METAL1, x - CONT_SIZE / 2, y0, x + CONT_SIZE / 2, top)
        stubs.append(Stub(net, x, top if net in up_nets else y0, net in up_nets))

    low_bar = y0 - FAR_GAP - BAR
    high_bar = top + BAR_GAP

    def gate_left(i):
        return (centres[i] + centres[i + 1]) / 2 - length / 2

    for i, gate in enumerate(gates):
        low, high = (y0 - POLY_ENDCAP, high_bar + BAR) if gate == "ref" else (low_bar, top + POLY_ENDCAP)
        draw.rect(GATPOLY, gate_left(i), low, gate_left(i) + length, high)
    draw.rect(GATPOLY, gate_left(1), low_bar, gate_left(4) + length, low_bar + BAR)
    draw.rect(GATPOLY, gate_left(2), high_bar, gate_left(3) + length, high_bar + BAR)

    def contact(x, bar):
        cont_y = bar + POLY_OVER_CONT
        draw.rect(CONT, x - CONT_SIZE / 2, cont_y, x + CONT_SIZE / 2, cont_y + CONT_SIZE)
        draw.rect(METAL1, x - CONT_SIZE / 2, cont_y - METAL1_ENDCAP, x + CONT_SIZE / 2, cont_y + CONT_SIZE + METAL1_ENDCAP)
        return cont_y + CONT_SIZE / 2

    # cm under the vb_bleed strip, which leaves upwards, and ref over the first B finger
    stubs.append(Stub("cm", centres[3], contact(centres[3], low_bar), False))
    stubs.append(Stub("ref", (centres[2] + centres[3]) / 2, contact((centres[2] + centres[3]) / 2, high_bar), True))

    # dummies: a pad beside the cm bar, under the outer strip
    pad = CONT_SIZE / 2 + POLY_OVER_CONT
    for finger_index, strip in ((0, 0), (len(gates) - 1, len(strips) - 1)):
        x = centres[strip]
        draw.rect(GATPOLY, min(x - pad, gate_left(finger_index)), low_bar, max(x + pad, gate_left(finger_index) + length),
                  low_bar + BAR)
        vertical(draw, x, contact(x, low_bar), y0)

    owners = [[None, "xma", "xmb", "xmb", "xma", None]]
    centroids = finger_centroids([dict(centres=centres)], owners)
    assert abs(centroids["xma"] - centroids["xmb"]) < 1, f"pair centroids apart: {centroids}"
    return dict(stubs=stubs, left=x0, right=centres[-1] + STRIP / 2, bottom=y0, top=high_bar + BAR)


def nmos_level(draw, x, channel):
    """The pair and the tail over the main channel, bars at its edge. Everything but da, vb_bleed and
    ref leaves downwards."""
    rows = [pair_row(draw, x, channel.top + TRACK_SPACE + BAR + FAR_GAP)]
    x = rows[0]["right"] + ROW_GAP
    finger, length = fingers(TAIL)
    tail = mos_row(draw, x, channel.top + TRACK_SPACE + BAR + BAR_GAP, finger, length, ["vb_ref"], ["tail", "vss"],
                   set(), bar_up=False)
    tail["stubs"].append(gate_contact(draw, tail, 0, tail["centres"][1] + END_CONTACT, "vb_ref"))
    rows.append(tail)
    for row in rows:
        channel.connect(draw, row["stubs"])
    return rows


def pmos_level(draw, x, upper):
    """The mirror pair side by side, drains inwards, each on a diffusion of its own with an off dummy
    outside it, and then the pull-up. All sit over the upper channel with their bars at its edge
    and their sources up to the ntap. The gates are contacted past the drain strips, in the gap
    between the two diffusions."""
    y = upper.top + TRACK_SPACE + BAR + BAR_GAP
    finger, length = fingers(MIRROR)
    diode = mos_row(draw, x, y, finger, length, ["vdd", "da"], ["vdd", "vdd", "da"], {"vdd"}, bar_up=False, pmos=True)
    dummy(draw, diode, 0, 0)
    # the diode's gate joins its drain's lead beside the bar, so da lands once there
    drain = diode["centres"][2]
    pad = gate_contact(draw, diode, 1, drain + END_CONTACT, None)
    draw.rect(METAL1, drain, pad.y - CONT_SIZE / 2, pad.x, pad.y + CONT_SIZE / 2)
    gap = 2 * (END_CONTACT + CONT_SIZE / 2 + POLY_OVER_CONT) + POLY_SPACE
    copy = mos_row(draw, diode["right"] + gap, y, finger, length, ["da", "vdd"], ["vb_bleed", "vdd", "vdd"], {"vdd"},
                   bar_up=False, pmos=True)
    dummy(draw, copy, 1, 2)
    copy["stubs"].append(gate_contact(draw, copy, 0, copy["centres"][0] - END_CONTACT, "da"))
    pull_up = single(draw, copy["right"] + ROW_GAP, y, PULL_UP, "vb_bleed", "en", "vdd", pmos=True)
    rows = [diode, copy, pull_up]
    for row in rows:
        upper.connect(draw, row["stubs"])
    return rows


def capacitor(draw, x, vb_bleed_y, vdd_y):
    """xc_comp east of the devices. Its top plate (vb_bleed) leaves west on TopMetal1 to a Metal5
    island, and its bottom plate (vdd) west on a Metal5 tab, each over a stack down to its Metal2
    track. Returns the stacks' x and the bottom plate's box."""
    width, length = nm(CAP["w"]), nm(CAP["l"])
    island = 2 * TOPVIA_SIZE + TOPVIA_SIZE + 2 * TOPMETAL_OVER_TOPVIA
    stack_x = x + island / 2
    plate_x = x + island + 1000 + METAL5_OVER_MIM
    plate_y = vdd_y - length + 2000
    assert plate_y + 2000 <= vb_bleed_y, "the top plate's lead misses the MIM"
    mim_plate(draw, plate_x, plate_y, width, length)

    # top plate lead: TopMetal1 from the plate over the island, two by two TopVia1 into it
    draw.rect(TOPMETAL1, x, vb_bleed_y - island / 2, plate_x + 2 * TOPMETAL_WIDTH, vb_bleed_y + island / 2)
    draw.rect(METAL5, x, vb_bleed_y - island / 2, x + island, vb_bleed_y + island / 2)
    for i in range(2):
        for j in range(2):
            left = x + TOPMETAL_OVER_TOPVIA + i * 2 * TOPVIA_SIZE
            low = vb_bleed_y - island / 2 + TOPMETAL_OVER_TOPVIA + j * 2 * TOPVIA_SIZE
            draw.rect(TOPVIA1, left, low, left + TOPVIA_SIZE, low + TOPVIA_SIZE)
    stack(draw, stack_x, vb_bleed_y)

    # bottom plate lead
    draw.rect(METAL5, stack_x - LANDING / 2, vdd_y - LANDING / 2, plate_x, vdd_y + LANDING / 2)
    stack(draw, stack_x, vdd_y)
    return stack_x, (plate_x - METAL5_OVER_MIM, plate_y - METAL5_OVER_MIM, plate_x + width + METAL5_OVER_MIM, plate_y + length + METAL5_OVER_MIM)


def floorplan():
    draw = Drawing("sylmix_cmfb")
    inner = RING_PSD + RING + RING_GAP
    west = inner + len(RISERS) * RISER_PITCH + 500

    low_channel, channel, array_right = resistors(draw, west, RING_PSD + RING)
    footer_right = footers(draw, array_right + COLUMN_GAP, low_channel, channel)
    nmos = nmos_level(draw, west, channel)
    upper = Channel(max(row["top"] for row in nmos) + TRACK_SPACE, [(net, TRACK, METAL2) for net in UPPER])
    for row in nmos:
        upper.connect(draw, row["stubs"])
    pmos_x = nmos[-1]["right"] + ROW_GAP
    pmos = pmos_level(draw, pmos_x, upper)

    # ntap over the PMOS, in one NWell with them
    tap_y = max(row["top"] for row in pmos) + PSD_OVER_PACTIV + 500
    tap_left = pmos_x - PSD_OVER_PACTIV - 500
    tap_right = pmos[-1]["right"] + PSD_OVER_PACTIV + 500
    tie(draw, tap_left, tap_y, tap_right, tap_y + RING, nwell=True)
    for row in pmos:
        for stub in row["stubs"]:
            if stub.net == "vdd" and stub.up:
                vertical(draw, stub.x, stub.y, tap_y + RING / 2)
    draw.rect(NWELL, pmos_x - PSD_OVER_PACTIV - NWELL_OVER_PACTIV, min(row["bottom"] for row in pmos) - NWELL_OVER_PACTIV,
              tap_right + NWELL_OVER_NTAP, tap_y + RING + NWELL_OVER_NTAP)
    vdd_track = Channel(tap_y + (RING - TRACK) / 2, [("vdd", TRACK, METAL2)])
    draw.via(VIA1, pmos_x, vdd_track.centre("vdd"), 3)
    vdd_track.reach("vdd", pmos_x + 500)

    # compensation capacitor, east of everything
    devices_right = max(footer_right, tap_right + NWELL_OVER_NTAP, max(row["right"] for row in pmos))
    stack_x, plate = capacitor(draw, devices_right + COLUMN_GAP, upper.centre("vb_bleed"), vdd_track.centre("vdd"))
    assert plate[1] > RING_PSD + RING + RING_GAP, "the capacitor reaches the ring"
    upper.reach("vb_bleed", stack_x)
    vdd_track.reach("vdd", stack_x)

    for k, net in enumerate(RISERS):
        riser(draw, channel, vdd_track if net == "vdd" else upper, net, inner + RISER_PITCH / 2 + k * RISER_PITCH)

    # ring, with vss onto its west side
    top = max(vdd_track.tracks["vdd"][1] + TRACK_SPACE, plate[3]) + RING_GAP
    right = plate[2] + RING_GAP + RING + RING_PSD
    ring(draw, right, top + RING + RING_PSD)
    draw.via(VIA1, RING_PSD + RING / 2, channel.centre("vss"))
    channel.reach("vss", RING_PSD)

    for net in PORTS:
        port(draw, channel, net, 0)
    port(draw, channel, "vss", 0)
    port(draw, upper, "vb_bleed", 0)
    port(draw, vdd_track, "vdd", 0)
    for one in (low_channel, channel, upper, vdd_track):
        one.draw(draw)
    return draw


if __name__ == "__main__":
    floorplan().write(GDS)
