#!/usr/bin/env python3
"""Draw sylmix_core on SG13G2 and write build/gds/sylmix_core.gds."""
import pathlib

from drawing import *  # noqa: F403

# device sizes: total width (um), length (um), fingers
M1 = dict(w=200.0, l=0.13, nf=16)           # common-gate transconductor
M2 = dict(w=96.0, l=0.2, nf=16)             # current sink under it
SWITCH = dict(w=160.0, l=0.25, nf=16)       # M3 and M4, each
RANGE_SWITCH = dict(w=20.0, l=0.13, nf=2)   # PMOS range switches, each
FOLLOWER = dict(w=120.0, l=0.5, nf=12)      # IF followers, each
FOLLOWER_SINK = dict(w=30.0, l=1.0, nf=4)   # follower sinks, each
LOAD = dict(w=1.0, l=131.0, segments=5)     # rsil RL and RL2, each

GDS = pathlib.Path("build/gds/sylmix_core.gds")


def floorplan():
    draw = Drawing("sylmix_core")
    inner = RING_PSD + RING + RING_GAP

    # load array, mirror-symmetric: RL_p and RL_n (and RL2_p, RL2_n) are mirror images about the
    # array's centre. With five segments each their centroids sit 1.4 pitches apart, so a gradient
    # across the array is not cancelled in their difference; an even count would make them
    # common-centroid.
    segments = LOAD["segments"]
    assert segments % 2, "an odd segment count puts the supply and the output at opposite ends"
    half = ["a", "b", "c", "d"] * (segments // 2) + ["a", "c"] * (segments % 2)
    partner = dict(a="b", b="a", c="d", d="c")
    order = half + [partner[name] for name in reversed(half)]
    loads = dict(a=("vdd", "out_p"), b=("vdd", "out_n"), c=("hl_p", "out_p"), d=("hl_n", "out_n"))

    # bottom part: left stack (M2, M1, switch pair) and right column (sinks, followers)
    sink_finger, sink_length = fingers(M2)
    cg_finger, cg_length = fingers(M1)
    switch_finger, switch_length = fingers(SWITCH)
    follower_finger, follower_length = fingers(FOLLOWER)
    fsink_finger, fsink_length = fingers(FOLLOWER_SINK)
    pmos_finger, pmos_length = fingers(RANGE_SWITCH)

    nf = M1["nf"]
    cg_gates, cg_strips = ["vb_cg"] * nf, ["rfn", "com"] * (nf // 2) + ["rfn"]
    nf = M2["nf"]
    sink_gates, sink_strips = ["vb_sink"] * nf, ["vss", "rfn"] * (nf // 2) + ["vss"]
    # two-finger units, source outside: A units are M3, B units M4
    units = abba(SWITCH["nf"])
    lo = {"A": "lo_gp", "B": "lo_gn"}
    drains = {"A": "out_n", "B": "out_p"}
    # an off dummy at each end: gate and outer side on vss, inner side shared with the first finger's com
    switch_gates = ["vss"] + [lo[unit] for unit in units for _ in range(2)] + ["vss"]
    switch_strips = ["vss", "com"] + [net for unit in units for net in (drains[unit], "com")] + ["vss"]
    follower_units = abba(FOLLOWER["nf"])
    gate_of = {"A": "out_p", "B": "out_n"}
    source_of = {"A": "if_p", "B": "if_n"}
    follower_gates = [gate_of[unit] for unit in follower_units for _ in range(2)]
    follower_strips = ["vdd"] + [net for unit in follower_units for net in (source_of[unit], "vdd")]
    fsink_drains = abba(FOLLOWER_SINK["nf"])
    fsink_gates = ["vb_buf"] * (2 * FOLLOWER_SINK["nf"])
    fsink_strips = ["vss"] + [net for unit in fsink_drains for net in (source_of[unit], "vss")]
    pmos_gates = ["range_b"] * (2 * RANGE_SWITCH["nf"])
    pmos_strips = ["vdd", "hl_p", "vdd", "hl_n", "vdd"]
    assert RANGE_SWITCH["nf"] == 2, "the range switch row is drawn for two fingers each"

    stack = max(row_width(len(sink_gates), sink_length), row_width(len(cg_gates), cg_length),
                row_width(len(switch_gates), switch_length))
    column = max(row_width(len(follower_gates), follower_length), row_width(len(fsink_gates), fsink_length))
    array = len(order) * RES_PITCH + 2 * RES_PITCH
    width = max(array, stack + 2 * COLUMN_GAP + RING + column)
    left = inner
    right = inner + width
    stack_mid = left + stack / 2
    column_mid = left + stack + 2 * COLUMN_GAP + RING + column / 2

    # left stack, bottom up
    y = RING_PSD + RING
    bottom_channel = Channel(y + TRACK_SPACE, [("vb_sink", TRACK, METAL2)])
    y = bottom_channel.top + TRACK_SPACE + BAR + BAR_GAP
    sink = mos_row(draw, stack_mid - row_width(len(sink_gates), sink_length) / 2, y, sink_finger, sink_length,
                   sink_gates, sink_strips, {"rfn"}, bar_up=False)
    rf_channel = Channel(sink["top"] + TRACK_SPACE, [("rfn", POWER_TRACK, METAL1)])
    y = rf_channel.top + TRACK_SPACE
    cg = mos_row(draw, stack_mid - row_width(len(cg_gates), cg_length) / 2, y, cg_finger, cg_length,
                 cg_gates, cg_strips, {"com"}, bar_up=True)
    com_channel = Channel(cg["bar"][1] + TRACK_SPACE, [("vb_cg", TRACK, METAL2), ("com", POWER_TRACK, METAL1),
                                                       ("lo_gp", TRACK, METAL2), ("lo_gn", TRACK, METAL2)])
    y = com_channel.top + TRACK_SPACE + BAR + BAR_GAP
    switch = mos_row(draw, stack_mid - row_width(len(switch_gates), switch_length) / 2, y, switch_finger, switch_length,
                     switch_gates, switch_strips, {"out_p", "out_n"}, bar_up=False)

    # dummies: off devices, gate and outer side tied to the substrate tie beside them. A dummy with its
    # gate and both sides on com would be dropped by LVS, but the extractor then gives its unshared side
    # the whole com node's junction area a second time (doc/design.rst, design failures)
    bar_low, bar_high = switch["bar"]
    mid_y = (switch["bottom"] + switch["top"]) / 2
    tie_left = left + stack + COLUMN_GAP
    for gate, strip, edge in ((0, 0, RING_PSD + RING), (len(switch_gates) - 1, len(switch_gates), tie_left)):
        x = switch["centres"][strip]
        gate_left = switch["centres"][gate] + CONT_SIZE / 2 + POLY_TO_CONT
        pad_left = min(x - CONT_SIZE / 2 - POLY_OVER_CONT, gate_left)
        pad_right = max(x + CONT_SIZE / 2 + POLY_OVER_CONT, gate_left + switch_length)
        draw.rect(GATPOLY, pad_left, bar_low, pad_right, bar_high)
        cont_y = bar_low + POLY_OVER_CONT
        draw.rect(CONT, x - CONT_SIZE / 2, cont_y, x + CONT_SIZE / 2, cont_y + CONT_SIZE)
        draw.rect(METAL1, x - CONT_SIZE / 2, cont_y - METAL1_ENDCAP, x + CONT_SIZE / 2, switch["bottom"])
        draw.rect(METAL1, min(edge, x), mid_y - CONT_SIZE / 2, max(edge, x), mid_y + CONT_SIZE / 2)

    # right column, top aligned with the switch pair
    follower_y = switch["top"] - follower_finger
    buffer_channel = Channel(RING_PSD + RING + TRACK_SPACE, [("vb_buf", TRACK, METAL2)])
    y = buffer_channel.top + TRACK_SPACE + BAR + BAR_GAP
    fsink = mos_row(draw, column_mid - row_width(len(fsink_gates), fsink_length) / 2, y, fsink_finger, fsink_length,
                    fsink_gates, fsink_strips, {"if_p", "if_n"}, bar_up=False)
    if_channel = Channel(fsink["top"] + TRACK_SPACE, [("if_p/below", TRACK, METAL2), ("if_n/below", TRACK, METAL2),
                                                       ("if_p/above", TRACK, METAL2), ("if_n/above", TRACK, METAL2)])
    assert if_channel.top + TRACK_SPACE <= follower_y, "the follower column is taller than the stack"
    follower = mos_row(draw, column_mid - row_width(len(follower_gates), follower_length) / 2, follower_y,
                       follower_finger, follower_length, follower_gates, follower_strips, {"vdd"}, bar_up=True)

    # channel under the loads, then the loads
    link_tracks = [(f"link{k}", TRACK, METAL2) for k in range(len(loads))]
    out_channel = Channel(follower["bar"][1] + TRACK_SPACE, [("out_n/below", TRACK, METAL2), ("vdd", POWER_TRACK, METAL2),
                                                             ("out_p/below", TRACK, METAL2), ("out_n/above", TRACK, METAL2),
                                                             ("out_p/above", TRACK, METAL2)] + link_tracks)
    body = out_channel.top + TRACK_SPACE + METAL1_ENDCAP + 120 + CONT_SIZE + TRACK_SPACE
    length = nm(LOAD["l"] / segments)
    assert length * segments == nm(LOAD["l"]), "load segments must add up to the load exactly"
    heads = []
    links = {0: [], 1: []}
    for k in range(len(order) + 2):
        x = left + k * RES_PITCH + (RES_PITCH - nm(LOAD["w"])) / 2
        heads.append(rsil_strip(draw, x, body, nm(LOAD["w"]), length))
    top_channel = Channel(heads[0][1][1] + CONT_SIZE / 2 + RSIL_METAL_OVER_CONT + TRACK_SPACE,
                          link_tracks
                          + [("vdd", POWER_TRACK, METAL2), ("hl_p/below", TRACK, METAL2), ("hl_n/below", TRACK, METAL2),
                             ("hl_p/above", TRACK, METAL2), ("hl_n/above", TRACK, METAL2), ("range_b", TRACK, METAL2)])

    # series links, alternating bottom and top; out at the left, supply side at the right
    for name, (supply, out) in loads.items():
        places = sorted((k + 1 for k, one in enumerate(order) if one == name), reverse=True)
        top_channel.connect(draw, [Stub(supply, *heads[places[0]][1], True)])
        out_channel.connect(draw, [Stub(out, *heads[places[-1]][0], False)])
        for n, (a, b) in enumerate(zip(places, places[1:])):
            links[n % 2].append((b, a))
    for side, spans in links.items():
        channel = out_channel if side == 0 else top_channel
        ends = []
        for a, b in sorted(spans):
            track = next(t for t in range(len(ends) + 1) if t == len(ends) or ends[t] < a)
            ends[track:track + 1] = [b]
            low, high, *_ = channel.tracks[f"link{track}"]
            for k in (a, b):
                x, y = heads[k][side]
                draw.via(VIA1, x, (low + high) / 2)
                draw.rect(METAL1, x - CONT_SIZE / 2, y, x + CONT_SIZE / 2, (low + high) / 2)
            draw.rect(METAL2, heads[a][side][0] - VIA_SIZE, low, heads[b][side][0] + VIA_SIZE, high)

    # load dummies: both heads on the ring
    for k in (0, len(order) + 1):
        for x, y in heads[k]:
            edge = RING_PSD if k == 0 else right + RING_GAP
            draw.rect(METAL1, min(edge, x), y - 100, max(edge + RING, x), y + 100)

    # range switches over the supply end of the loads, in their own NWell with an ntap above
    pmos_width = row_width(len(pmos_gates), pmos_length)
    pmos_x = (heads[len(order) - 3][1][0] + heads[len(order)][1][0]) / 2 - pmos_width / 2
    pmos_y = top_channel.top + TRACK_SPACE + BAR + BAR_GAP + NWELL_OVER_PACTIV
    pmos = mos_row(draw, pmos_x, pmos_y, pmos_finger, pmos_length, pmos_gates, pmos_strips, {"vdd"}, bar_up=False, pmos=True)
    top_channel.connect(draw, pmos["stubs"])
    ntap_y = pmos["top"] + PSD_OVER_PACTIV + 500
    strap_x = (pmos_x + pmos["right"]) / 2
    tie(draw, pmos_x, ntap_y, pmos["right"], ntap_y + RING, nwell=True)
    for stub in pmos["stubs"]:
        if stub.net == "vdd" and stub.up:
            draw.rect(METAL1, stub.x - CONT_SIZE / 2, stub.y, stub.x + CONT_SIZE / 2, ntap_y + RING / 2)
    draw.rect(NWELL, pmos_x - NWELL_OVER_PACTIV, pmos_y - NWELL_OVER_PACTIV,
              pmos["right"] + NWELL_OVER_PACTIV, ntap_y + RING + NWELL_OVER_NTAP)

    # vdd strap on Metal3 from the ntap down to the followers
    strap_top = ntap_y + RING / 2
    draw.via(VIA1, strap_x, strap_top, 3)
    draw.via(VIA2, strap_x, strap_top, 3)
    for channel in (top_channel, out_channel):
        channel.reach("vdd", strap_x - 1000)
        channel.reach("vdd", strap_x + 1000)
        draw.via(VIA2, strap_x, channel.centre("vdd"), 3)
    draw.rect(METAL3, strap_x - 700, out_channel.centre("vdd") - 300, strap_x + 700, strap_top + 300)
    draw.label(METAL3, "vdd", strap_x, strap_top)

    # wiring in each channel
    for channel, rows in ((bottom_channel, [sink]), (rf_channel, [sink, cg]), (com_channel, [cg, switch]),
                          (buffer_channel, [fsink]), (if_channel, [fsink, follower]), (out_channel, [switch, follower])):
        for row in rows:
            channel.connect(draw, row["stubs"])

    # sources of the sinks drop straight onto the ring
    outer_right = right + RING_GAP + RING + RING_PSD
    for row in (sink, fsink):
        for stub in row["stubs"]:
            if stub.net == "vss":
                draw.rect(METAL1, stub.x - CONT_SIZE / 2, RING_PSD, stub.x + CONT_SIZE / 2, stub.y)

    # the follower supply runs between the two outputs to keep their coupling down
    out_channel.reach("vdd", out_channel.tracks["out_p/below"][3])

    # split tracks joined beyond their leads
    for channel, nets, toward in ((out_channel, ("out_p", "out_n"), -1), (if_channel, ("if_p", "if_n"), 1),
                                  (top_channel, ("hl_p", "hl_n"), -1)):
        ends = [channel.tracks[f"{net}/{side}"][3 if toward < 0 else 4] for net in nets for side in ("below", "above")]
        edge = min(ends) if toward < 0 else max(ends)
        for n, net in enumerate(nets):
            channel.join(draw, net, edge + toward * (400 + 600 * n))

    # ports
    for channel, net in ((bottom_channel, "vb_sink"), (rf_channel, "rfn"), (com_channel, "vb_cg"), (com_channel, "lo_gp"),
                         (com_channel, "lo_gn"), (out_channel, "out_p/below"), (out_channel, "out_n/below")):
        port(draw, channel, net, 0)
    for channel, net in ((buffer_channel, "vb_buf"), (if_channel, "if_p/above"), (if_channel, "if_n/above"), (top_channel, "range_b")):
        port(draw, channel, net, outer_right)
    for channel in (bottom_channel, rf_channel, com_channel, buffer_channel, if_channel, out_channel, top_channel):
        channel.draw(draw)

    # substrate ties: the ring, and a strip between the stack and the column for LU.b
    outer_top = ntap_y + RING + NWELL_OVER_NTAP + RING_GAP + RING + RING_PSD
    edge = RING_PSD
    for x0, y0, x1, y1 in ((edge, edge, outer_right - edge, edge + RING), (edge, outer_top - edge - RING, outer_right - edge, outer_top - edge),
                           (edge, edge + RING, edge + RING, outer_top - edge - RING),
                           (outer_right - edge - RING, edge + RING, outer_right - edge, outer_top - edge - RING)):
        tie(draw, x0, y0, x1, y1)
    middle = left + stack + COLUMN_GAP + RING / 2
    tie(draw, middle - RING / 2, edge + RING, middle + RING / 2, switch["top"] - 2000)
    draw.label(METAL1, "vss", edge + RING / 2, edge + RING / 2)
    return draw


if __name__ == "__main__":
    floorplan().write(GDS)
