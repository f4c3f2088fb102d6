#!/usr/bin/env python3
"""Draw sylmix_bleed on SG13G2 and write build/gds/sylmix_bleed.gds."""
import pathlib

from drawing import *  # noqa: F403

# xmb_p and xmb_n, each FINGERS fingers of FINGER_WIDTH x LENGTH (um) on vb_bleed
FINGERS = 8
FINGER_WIDTH = 10.0
LENGTH = 0.5
DRAINS = dict(xmb_p="out_p", xmb_n="out_n")
LETTERS = dict(A="xmb_p", B="xmb_n")

# channel over the gate bar, bottom up
TRACKS = ["vb_bleed/below", "out_p", "out_n", "vb_bleed/above"]
OUTPUTS = ["out_p", "out_n"]
JOIN_GAP = 400

GDS = pathlib.Path("build/gds/sylmix_bleed.gds")


def finger_owners():
    """A device per finger, west to east: two-finger units in ABBA order between two dummies."""
    units = abba(FINGERS)
    return [None] + [LETTERS[unit] for unit in units for _ in range(2)] + [None]


def bleed_row(draw, x, y):
    """Both bleeds in one diffusion, drains up through the bar, sources down to the ntap."""
    owners = finger_owners()
    finger, length = fingers(dict(w=FINGER_WIDTH, l=LENGTH, nf=1))
    gates, strips = mirror_nets(owners, DRAINS, "vb_bleed", "vdd")
    row = mos_row(draw, x, y, finger, length, gates, strips, set(DRAINS.values()), bar_up=True, pmos=True)
    dummy(draw, row, 0, 0)
    dummy(draw, row, len(owners) - 1, len(owners))

    counts = {name: owners.count(name) for name in DRAINS}
    assert counts == dict.fromkeys(DRAINS, FINGERS), f"bleed row holds {counts}"
    centroids = finger_centroids([row], [owners])
    assert max(centroids.values()) - min(centroids.values()) < 1, f"bleed centroids apart: {centroids}"
    return row


def floorplan():
    draw = Drawing("sylmix_bleed")
    inner = RING_PSD + RING + RING_GAP
    well_margin = PSD_OVER_PACTIV + NWELL_OVER_PACTIV

    # ntap under the row, both in one NWell
    tap_y = inner + NWELL_OVER_NTAP
    x = inner + well_margin
    row = bleed_row(draw, x, tap_y + RING + 500 + PSD_OVER_PACTIV)
    tie(draw, row["left"], tap_y, row["right"], tap_y + RING, nwell=True)
    draw.rect(NWELL, row["left"] - well_margin, tap_y - NWELL_OVER_NTAP, row["right"] + well_margin, row["top"] + well_margin)
    for stub in row["stubs"]:
        if stub.net == "vdd" and not stub.up:
            draw.rect(METAL1, stub.x - CONT_SIZE / 2, tap_y + RING / 2, stub.x + CONT_SIZE / 2, stub.y)

    # gate and drain tracks
    channel = Channel(row["bar"][1] + TRACK_SPACE, [(net, TRACK, METAL2) for net in TRACKS])
    channel.connect(draw, [stub for stub in row["stubs"] if stub.net not in OUTPUTS])
    matched_leads(draw, channel, row["stubs"], OUTPUTS)
    # Both gate tracks span the row, so that out_p and out_n each run beside one of them.
    for side in ("below", "above"):
        channel.reach(f"vb_bleed/{side}", channel.tracks["out_p"][3])
        channel.reach(f"vb_bleed/{side}", channel.tracks["out_p"][4])
    channel.join(draw, "vb_bleed", channel.tracks["out_p"][3] - JOIN_GAP)

    # ring, and the supplies on Metal2 over the ring and the ntap
    width = row["right"] + well_margin + RING_GAP + RING + RING_PSD
    height = channel.top + RING_GAP + RING + RING_PSD
    ring(draw, width, height)
    vss_track = Channel(RING_PSD + (RING - TRACK) / 2, [("vss", TRACK, METAL2)])
    vdd_track = Channel(tap_y + (RING - TRACK) / 2, [("vdd", TRACK, METAL2)])
    draw.via(VIA1, inner - RING_GAP / 2, vss_track.centre("vss"), 3)
    vss_track.reach("vss", inner)
    for x in (row["left"] + 1000, (row["left"] + row["right"]) / 2, row["right"] - 1000):
        draw.via(VIA1, x, vdd_track.centre("vdd"), 3)
    vdd_track.reach("vdd", row["right"] - 500)

    # outputs east, toward the loads; the rest west
    for net in OUTPUTS:
        port(draw, channel, net, width)
    port(draw, channel, "vb_bleed/below", 0)
    port(draw, vss_track, "vss", 0)
    port(draw, vdd_track, "vdd", 0)
    for one in (channel, vss_track, vdd_track):
        one.draw(draw)
    return draw


if __name__ == "__main__":
    floorplan().write(GDS)
