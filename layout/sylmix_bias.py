#!/usr/bin/env python3
"""Draw sylmix_bias on SG13G2 and write build/gds/sylmix_bias.gds."""
import pathlib

from drawing import *  # noqa: F403

# PMOS mirror: fingers of 27u x 0.5u on gate pd
MIRROR = dict(w=27.0, l=0.5, nf=1)
MIRROR_FINGERS = dict(xmp_d=6, xmp_cg=3, xmp_sink=11, xmp_sink2=11)
MIRROR_DRAINS = dict(xmp_d="pd", xmp_cg="vb_lo", xmp_sink="vb_sink", xmp_sink2="sh")
MIRROR_LETTERS = dict(d="xmp_d", c="xmp_cg", s="xmp_sink", h="xmp_sink2")
# One row of three diffusions from west to east, a letter a finger and x a dummy. The odd devices
# have their single fingers at the breaks, where a drain strip can end a diffusion.
MIRROR_ROW = ["xsshhddhhh", "sccssddsshhsshhc", "ddsshhx"]
# Strip to strip across each break, in finger pitches. With whole pitches the diode's three pairs
# cannot share a centroid with the odd devices, so the second break is half a pitch wider.
MIRROR_BREAKS = [1.0, 1.5]

# the other devices: total width (um), length (um), fingers
SINK_SWITCH = dict(w=40.0, l=0.13, nf=4)    # xsw_sink
REF_SWITCH = dict(w=10.0, l=0.13, nf=1)     # xsw_ref
REFERENCE = dict(w=4.0, l=1.0, nf=1)        # xmref and xmn_p, each
SMALL_NMOS = dict(w=1.0, l=0.13, nf=1)      # xpd_ref, xen_n, xinv_n
ENABLE_PMOS = dict(w=2.0, l=0.13, nf=1)     # xen_p, xinv_p
PULL_UP = dict(w=1.0, l=0.13, nf=1)         # xpu_pd

# replica resistors: identical rppd units, xr_lo1..4 and xr_rf1..13
UNIT = dict(w=1.0, l=9.05)
LO_UNITS = 4
RF_UNITS = 13

# main channel, bottom up above its link tracks
SIGNALS = ["rrf", "vb_cg", "vb_lo", "iref", "vb_ref", "en", "en_b", "range_hl", "range_b", "pd", "vb_sink", "sh"]
PORTS = ["iref", "en", "range_hl", "range_b", "vb_ref", "vb_cg", "vb_lo", "vb_sink", "rrf"]
# nets that rise from the main channel to the mirror's, west of the mirror
RISERS = ["pd", "vb_lo", "vb_sink", "sh"]
RISER_PITCH = 800
ROW_GAP = 1000

GDS = pathlib.Path("build/gds/sylmix_bias.gds")


def vertical(draw, x, y0, y1):
    draw.rect(METAL1, x - CONT_SIZE / 2, min(y0, y1), x + CONT_SIZE / 2, max(y0, y1))


def single(draw, x, y, device, drain, gate, source, pmos=False):
    """A one-finger device, its gate contacted over its source strip. The source leaves away from the
    channel, towards the ntap (PMOS, bar below) or the ring (NMOS, bar above)."""
    finger, length = fingers(device)
    row = mos_row(draw, x, y, finger, length, [gate], [drain, source], {source if pmos else drain}, not pmos, pmos)
    row["stubs"].append(gate_contact(draw, row, 0, row["centres"][1], gate))
    return row


def resistors(draw, x, bottom):
    """The rppd array between its two link channels, and the main channel over it. xr_lo runs from
    vb_lo to vb_cg and xr_rf from rrf to vss, both entered from the top."""
    kinds = ["dummy"] + centroid_order(dict(lo=LO_UNITS, rf=RF_UNITS)) + ["dummy"]
    places = {kind: [k for k, one in enumerate(kinds) if one == kind] for kind in ("lo", "rf")}
    links, ((lo_start, lo_end), (rf_start, rf_end)) = series_links([(places["lo"], 1), (places["rf"], 1)])
    assert (lo_start[1], lo_end[1], rf_start[1], rf_end[1]) == (1, 1, 1, 0), "string ends on the wrong sides"

    heads, low_channel, channel = resistor_array(draw, x, bottom, len(kinds), UNIT, rppd_strip, links,
                                                 high_tracks=[(net, TRACK, METAL2) for net in SIGNALS])
    channel.connect(draw, [Stub(net, *heads[k][1], True) for net, k in
                           (("vb_lo", lo_start[0]), ("vb_cg", lo_end[0]), ("rrf", rf_start[0]))])
    vertical(draw, heads[rf_end[0]][0][0], RING_PSD, heads[rf_end[0]][0][1])

    # dummies: both heads on vss, joined over the body
    for k in (0, len(kinds) - 1):
        vertical(draw, heads[k][1][0], RING_PSD, heads[k][1][1])
    # the small PMOS go between the vb_lo and vb_cg leads, where only link leads rise
    clear = (heads[places["lo"][1]][1][0] - RES_PITCH / 2, heads[lo_end[0]][1][0] - RES_PITCH)
    return low_channel, channel, x + len(kinds) * RES_PITCH, clear


def nmos_column(draw, x, channel):
    """The NMOS east of the array, bars just under the channel, sources down to the ring."""
    bar_top = channel.bottom - TRACK_SPACE

    def below(device):
        return bar_top - BAR - BAR_GAP - fingers(device)[0]

    # matched pair: xmref and xmn_p on a shared source, each with a shorted dummy outside
    finger, length = fingers(REFERENCE)
    pair = mos_row(draw, x, below(REFERENCE), finger, length, ["vb_ref"] * 3 + ["pd"],
                   ["vb_ref", "vb_ref", "vss", "pd", "pd"], {"vb_ref", "pd"}, bar_up=True)
    # the outer dummy's gate joins its own pd strip beside the bar, so pd lands once at that strip
    strip = pair["centres"][4]
    pad = gate_contact(draw, pair, 3, strip + END_CONTACT, None)
    draw.rect(METAL1, strip, pad.y - CONT_SIZE / 2, pad.x, pad.y + CONT_SIZE / 2)
    rows = [pair]
    x = pair["right"] + END_CONTACT + ROW_GAP

    finger, length = fingers(REF_SWITCH)
    switch = mos_row(draw, x, below(REF_SWITCH), finger, length, ["en"], ["vb_ref", "iref"], {"vb_ref", "iref"}, bar_up=True)
    switch["stubs"].append(gate_contact(draw, switch, 0, switch["centres"][1] + END_CONTACT, "en"))
    rows.append(switch)
    x = switch["right"] + END_CONTACT + ROW_GAP

    for drain, gate in (("vb_ref", "en_b"), ("en_b", "en"), ("range_b", "range_hl")):
        rows.append(single(draw, x, below(SMALL_NMOS), SMALL_NMOS, drain, gate, "vss"))
        x = rows[-1]["right"] + ROW_GAP

    for row in rows:
        channel.connect(draw, row["stubs"])
        for stub in row["stubs"]:
            if stub.net == "vss":
                vertical(draw, stub.x, RING_PSD, stub.y)
    return rows[-1]["right"]


def pmos_row(draw, x, channel, clear):
    """xsw_sink and the small PMOS over the channel, bars down, sources up to the mirror's ntap."""
    y = channel.top + TRACK_SPACE + BAR + BAR_GAP
    finger, length = fingers(SINK_SWITCH)
    switch = mos_row(draw, x, y, finger, length, ["range_b"] * SINK_SWITCH["nf"],
                     ["vb_sink", "sh", "vb_sink", "sh", "vb_sink"], set(), bar_up=False, pmos=True)
    switch["stubs"].append(gate_contact(draw, switch, SINK_SWITCH["nf"] - 1, switch["centres"][-1] + END_CONTACT, "range_b"))
    rows = [switch]
    x = switch["right"] + END_CONTACT + ROW_GAP
    for device, drain, gate in ((PULL_UP, "pd", "en"), (ENABLE_PMOS, "en_b", "en"), (ENABLE_PMOS, "range_b", "range_hl")):
        rows.append(single(draw, x, y, device, drain, gate, "vdd", pmos=True))
        x = rows[-1]["right"] + ROW_GAP
    assert clear[0] <= switch["left"] and rows[-1]["right"] <= clear[1], "the PMOS reach a resistor lead"
    for row in rows:
        channel.connect(draw, row["stubs"])
    return rows


def mirror_row(draw, x, y):
    """The four mirror devices common-centroid in one row of diffusions, a dummy finger at each end."""
    finger, length = fingers(MIRROR)
    diffusions, owners = [], []
    for k, letters in enumerate(MIRROR_ROW):
        devices = [MIRROR_LETTERS.get(letter) for letter in letters]
        gates, strips = mirror_nets(devices, MIRROR_DRAINS, "pd", "vdd")
        row = mos_row(draw, x, y, finger, length, gates, strips, set(MIRROR_DRAINS.values()), bar_up=True, pmos=True)
        diffusions.append(row)
        owners.append(devices)
        if k < len(MIRROR_BREAKS):
            x = row["centres"][-1] + MIRROR_BREAKS[k] * row["pitch"] - STRIP / 2
    first, last = diffusions[0], diffusions[-1]
    dummy(draw, first, 0, 0)
    dummy(draw, last, len(owners[-1]) - 1, len(owners[-1]))

    counts = {name: sum(devices.count(name) for devices in owners) for name in MIRROR_FINGERS}
    assert counts == MIRROR_FINGERS, f"mirror row holds {counts}"
    centroids = finger_centroids(diffusions, owners)
    assert max(centroids.values()) - min(centroids.values()) < 1, f"mirror centroids apart: {centroids}"
    return dict(stubs=[stub for row in diffusions for stub in row["stubs"]], left=first["left"], right=last["right"],
                bar=first["bar"])


def mirror_block(draw, x, pmos):
    """The mirror between an ntap under its sources and one over its channel, in one NWell with the
    small PMOS. 27u fingers need an ntap on both sides for LU.a."""
    lower_tap = max(row["top"] for row in pmos) + PSD_OVER_PACTIV + 500
    mirror = mirror_row(draw, x, lower_tap + RING + 500 + PSD_OVER_PACTIV)
    channel = Channel(mirror["bar"][1] + TRACK_SPACE, [(net, TRACK, METAL2) for net in RISERS])
    channel.connect(draw, mirror["stubs"])
    upper_tap = channel.top + TRACK_SPACE
    east = mirror["right"] + PSD_OVER_PACTIV + 500
    for y in (lower_tap, upper_tap):
        tie(draw, x, y, east + RING, y + RING, nwell=True)
    draw.rect(METAL1, east, lower_tap + RING, east + RING, upper_tap)
    for stub in mirror["stubs"]:
        if stub.net == "vdd" and not stub.up:
            vertical(draw, stub.x, lower_tap + RING / 2, stub.y)
    for row in pmos:
        for stub in row["stubs"]:
            if stub.net == "vdd" and stub.up:
                vertical(draw, stub.x, stub.y, lower_tap + RING / 2)
    well_top = upper_tap + RING + NWELL_OVER_NTAP
    well_right = east + RING + NWELL_OVER_NTAP
    draw.rect(NWELL, x - PSD_OVER_PACTIV - NWELL_OVER_PACTIV, min(row["bottom"] for row in pmos) - NWELL_OVER_PACTIV,
              well_right, well_top)
    return channel, upper_tap, well_right, well_top


def floorplan():
    draw = Drawing("sylmix_bias")
    inner = RING_PSD + RING + RING_GAP
    west = inner + len(RISERS) * RISER_PITCH + 500

    low_channel, channel, array_right, clear = resistors(draw, west, RING_PSD + RING)
    nmos_right = nmos_column(draw, array_right + COLUMN_GAP, channel)
    pmos = pmos_row(draw, clear[0], channel, clear)
    mirror_channel, upper_tap, well_right, well_top = mirror_block(draw, west, pmos)
    for k, net in enumerate(RISERS):
        riser(draw, channel, mirror_channel, net, inner + RISER_PITCH / 2 + k * RISER_PITCH)

    # ring, and the supplies on Metal2 over the ring and the upper ntap
    right = max(nmos_right, well_right) + RING_GAP + RING + RING_PSD
    ring(draw, right, well_top + RING_GAP + RING + RING_PSD)
    vss_track = Channel(RING_PSD + (RING - TRACK) / 2, [("vss", TRACK, METAL2)])
    vdd_track = Channel(upper_tap + (RING - TRACK) / 2, [("vdd", TRACK, METAL2)])
    for supply, net, x in ((vss_track, "vss", inner), (vdd_track, "vdd", west + 1000)):
        draw.via(VIA1, x, supply.centre(net), 3)
        supply.reach(net, x + 500)

    # ports on the west edge
    for net in PORTS:
        port(draw, channel, net, 0)
    port(draw, vss_track, "vss", 0)
    port(draw, vdd_track, "vdd", 0)
    for one in (low_channel, channel, mirror_channel, vss_track, vdd_track):
        one.draw(draw)
    return draw


if __name__ == "__main__":
    floorplan().write(GDS)
