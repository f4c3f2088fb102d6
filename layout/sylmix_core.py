#!/usr/bin/env python3
"""Draw sylmix_core on SG13G2 and write build/gds/sylmix_core.gds."""
import pathlib

from drawing import (BAR, BAR_GAP, COLUMN_GAP, CONT_SIZE, GATPOLY, METAL1, METAL1_ENDCAP, METAL2, METAL3, NWELL,
                     NWELL_OVER_NTAP, NWELL_OVER_PACTIV, POLY_OVER_CONT, POLY_TO_CONT, POWER_TRACK, PSD_OVER_PACTIV,
                     RES_PITCH, RING, RING_GAP, RING_PSD, RSIL_METAL_OVER_CONT, STRIP, TRACK, TRACK_SPACE, VIA1, VIA2,
                     Channel, Drawing, Stub, abba, draw_links, fingers, mos_row, nm, port, ring, row_width,
                     rsil_strip, series_links, strip_centres, tie)

# device sizes: total width (um), length (um), fingers
M1 = dict(w=200.0, l=0.13, nf=16)           # common-gate transconductor
M2 = dict(w=96.0, l=0.2, nf=16)             # current sink under it
SWITCH = dict(w=160.0, l=0.25, nf=16)       # M3 and M4, each
RANGE_SWITCH = dict(w=20.0, l=0.13, nf=2)   # PMOS range switches, each
FOLLOWER = dict(w=120.0, l=0.5, nf=12)      # IF followers, each
FOLLOWER_SINK = dict(w=30.0, l=1.0, nf=4)   # follower sinks, each
LOAD = dict(w=1.0, l=131.0, segments=5)     # rsil RL and RL2, each

# a lead's least distance from the outer strip of the row end that it passes, via pad included
LEAD_CLEARANCE = 400

GDS = pathlib.Path("build/gds/sylmix_core.gds")


def load_order():
    """The load segments left to right: RL_p, RL_n, RL2_p, RL2_n as a, b, c, d.

    The array is mirror-symmetric, so RL_p and RL_n (and RL2_p, RL2_n) are mirror images about its
    centre. With five segments each their centroids sit 1.4 pitches apart, so a gradient across the
    array is not cancelled in their difference; an even count would make them common-centroid."""
    segments = LOAD["segments"]
    assert segments % 2, "an odd segment count puts the supply and the output at opposite ends"
    half = ["a", "b", "c", "d"] * (segments // 2) + ["a", "c"] * (segments % 2)
    partner = dict(a="b", b="a", c="d", d="c")
    return half + [partner[name] for name in reversed(half)]


LOADS = dict(a=("vdd", "out_p"), b=("vdd", "out_n"), c=("hl_p", "out_p"), d=("hl_n", "out_n"))


class Core:
    def __init__(self):
        self.draw = Drawing("sylmix_core")
        self.order = load_order()
        inner = RING_PSD + RING + RING_GAP

        # sink row: M2, then its replica and an end dummy
        nf = M2["nf"]
        self.sink_gates = ["vb_sink"] * (nf + 1) + ["vss"]
        self.sink_strips = ["vss", "rfn"] * (nf // 2) + ["vss", "rsink", "vss"]

        # transconductor row: M1 between its two replicas, each with a dummy on either side
        nf = M1["nf"]
        self.cg_gates = ["vss", "vb_cg", "vss"] + ["vb_cg"] * nf + ["vss", "vb_cg", "vss"]
        self.cg_strips = ["vss", "rcom", "rrf"] + ["rfn", "com"] * (nf // 2) + ["rfn", "rsink", "vb_sink", "vss"]

        # switch row: two-finger units, source outside, A units M3 and B units M4. An off dummy at the left
        # end, and at the right the replica switch between two dummies.
        units = abba(SWITCH["nf"])
        lo = {"A": "lo_gp", "B": "lo_gn"}
        drains = {"A": "out_n", "B": "out_p"}
        self.switch_gates = ["vss"] + [lo[unit] for unit in units for _ in range(2)] + ["vss", "vb_lo", "vss"]
        self.switch_strips = (["vss", "com"] + [net for unit in units for net in (drains[unit], "com")]
                              + ["rcom", "vb_cg", "vss"])

        # follower column
        follower_units = abba(FOLLOWER["nf"])
        gate_of = {"A": "out_p", "B": "out_n"}
        self.source_of = {"A": "if_p", "B": "if_n"}
        self.follower_gates = [gate_of[unit] for unit in follower_units for _ in range(2)]
        self.follower_strips = ["vdd"] + [net for unit in follower_units for net in (self.source_of[unit], "vdd")]
        fsink_drains = abba(FOLLOWER_SINK["nf"])
        self.fsink_gates = ["vb_buf"] * (2 * FOLLOWER_SINK["nf"])
        self.fsink_strips = ["vss"] + [net for unit in fsink_drains for net in (self.source_of[unit], "vss")]

        assert RANGE_SWITCH["nf"] == 2, "the range switch row is drawn for two fingers each"
        self.pmos_gates = ["range_b"] * (2 * RANGE_SWITCH["nf"])
        self.pmos_strips = ["vdd", "hl_p", "vdd", "hl_n", "vdd"]

        # widths
        self.sink_size = fingers(M2)
        self.cg_size = fingers(M1)
        self.switch_size = fingers(SWITCH)
        self.follower_size = fingers(FOLLOWER)
        self.fsink_size = fingers(FOLLOWER_SINK)
        self.pmos_size = fingers(RANGE_SWITCH)
        self.cg_replicas = {1, len(self.cg_gates) - 2}
        self.switch_replicas = {len(self.switch_gates) - 2}
        stack = max(row_width(len(self.sink_gates), self.sink_size[1]),
                    row_width(len(self.cg_gates), self.cg_size[1], self.cg_replicas),
                    row_width(len(self.switch_gates), self.switch_size[1], self.switch_replicas))
        column = max(row_width(len(self.follower_gates), self.follower_size[1]),
                     row_width(len(self.fsink_gates), self.fsink_size[1]))
        array = len(self.order) * RES_PITCH + 2 * RES_PITCH
        width = max(array, stack + 2 * COLUMN_GAP + RING + column)
        self.left = inner
        self.right = inner + width
        self.stack = stack
        self.stack_mid = self.left + stack / 2
        self.column_mid = self.left + stack + 2 * COLUMN_GAP + RING + column / 2
        self.tie_x = self.left + stack + COLUMN_GAP + RING / 2
        self.outer_right = self.right + RING_GAP + RING + RING_PSD

    def row(self, x, y, size, gates, strips, up_nets, bar_up, **options):
        return mos_row(self.draw, x, y, size[0], size[1], gates, strips, up_nets, bar_up, **options)

    def place_stack(self):
        """M2, M1 and the switch pair bottom up, with the channels between them."""
        y = RING_PSD + RING
        self.bottom_channel = Channel(y + TRACK_SPACE, [("vb_sink", TRACK, METAL2)])
        y = self.bottom_channel.top + TRACK_SPACE + BAR + BAR_GAP
        x = self.stack_mid - row_width(len(self.sink_gates), self.sink_size[1]) / 2
        last = len(self.sink_gates) - 1
        self.sink = self.row(x, y, self.sink_size, self.sink_gates, self.sink_strips, {"rfn", "rsink"}, False,
                             straps=[(last, last, last + 1)])

        self.rf_channel = Channel(self.sink["top"] + TRACK_SPACE, [("rsink", TRACK, METAL2), ("rfn", POWER_TRACK, METAL1),
                                                                  ("rrf", TRACK, METAL2)])
        y = self.rf_channel.top + TRACK_SPACE

        # M1 stands so that its replica's rsink and vb_sink leads pass clear of the sink row's end strip
        last = len(self.cg_gates) - 1
        x = self.stack_mid - row_width(len(self.cg_gates), self.cg_size[1], self.cg_replicas) / 2
        centres = strip_centres(x, len(self.cg_gates), self.cg_size[1], self.cg_replicas)
        x += max(0, self.sink["centres"][-1] + LEAD_CLEARANCE - centres[-3])
        self.cg = self.row(x, y, self.cg_size, self.cg_gates, self.cg_strips, {"com", "rcom"}, True,
                           straps=[(0, 2, 0), (last - 2, last, last + 1)], replicas=self.cg_replicas)

        self.com_channel = Channel(self.cg["bar"][1] + TRACK_SPACE,
                                   [("vb_cg", TRACK, METAL2), ("rcom", TRACK, METAL2), ("com", POWER_TRACK, METAL1),
                                    ("vb_lo", TRACK, METAL2), ("lo_gp", TRACK, METAL2), ("lo_gn", TRACK, METAL2)])
        y = self.com_channel.top + TRACK_SPACE + BAR + BAR_GAP
        last = len(self.switch_gates) - 1
        x = self.left
        self.switch = self.row(x, y, self.switch_size, self.switch_gates, self.switch_strips, {"out_p", "out_n"}, False,
                               straps=[(0, 0, 0), (last - 2, last, last + 1)], replicas=self.switch_replicas)

        # the row ends' vss strips reach the ring on the left and the tie strip on the right
        for row in (self.cg, self.switch):
            mid_y = (row["bottom"] + row["top"]) / 2
            for x, edge in ((row["centres"][0], RING_PSD + RING), (row["centres"][-1], self.tie_x - RING / 2)):
                self.draw.rect(METAL1, min(edge, x), mid_y - CONT_SIZE / 2, max(edge, x), mid_y + CONT_SIZE / 2)

    def place_column(self):
        """Follower sinks and followers on the right, the followers' top level with the switch pair's."""
        follower_y = self.switch["top"] - self.follower_size[0]
        self.buffer_channel = Channel(RING_PSD + RING + TRACK_SPACE, [("vb_buf", TRACK, METAL2)])
        y = self.buffer_channel.top + TRACK_SPACE + BAR + BAR_GAP
        x = self.column_mid - row_width(len(self.fsink_gates), self.fsink_size[1]) / 2
        self.fsink = self.row(x, y, self.fsink_size, self.fsink_gates, self.fsink_strips, {"if_p", "if_n"}, False)
        self.if_channel = Channel(self.fsink["top"] + TRACK_SPACE,
                                  [("if_p/below", TRACK, METAL2), ("if_n/below", TRACK, METAL2),
                                   ("if_p/above", TRACK, METAL2), ("if_n/above", TRACK, METAL2)])
        assert self.if_channel.top + TRACK_SPACE <= follower_y, "the follower column is taller than the stack"
        x = self.column_mid - row_width(len(self.follower_gates), self.follower_size[1]) / 2
        self.follower = self.row(x, follower_y, self.follower_size, self.follower_gates, self.follower_strips, {"vdd"}, True)

    def place_loads(self):
        """The rsil array over the stack and the column, with a channel each side for its links."""
        self.link_tracks = [(f"link{k}", TRACK, METAL2) for k in range(len(LOADS))]
        self.out_channel = Channel(self.follower["bar"][1] + TRACK_SPACE,
                                   [("out_n/below", TRACK, METAL2), ("vdd", POWER_TRACK, METAL2),
                                    ("out_p/below", TRACK, METAL2), ("out_n/above", TRACK, METAL2),
                                    ("out_p/above", TRACK, METAL2)] + self.link_tracks)
        body = self.out_channel.top + TRACK_SPACE + METAL1_ENDCAP + 120 + CONT_SIZE + TRACK_SPACE
        segments = LOAD["segments"]
        length = nm(LOAD["l"] / segments)
        assert length * segments == nm(LOAD["l"]), "load segments must add up to the load exactly"
        self.heads = []
        for k in range(len(self.order) + 2):
            x = self.left + k * RES_PITCH + (RES_PITCH - nm(LOAD["w"])) / 2
            self.heads.append(rsil_strip(self.draw, x, body, nm(LOAD["w"]), length))
        self.top_channel = Channel(self.heads[0][1][1] + CONT_SIZE / 2 + RSIL_METAL_OVER_CONT + TRACK_SPACE,
                                   self.link_tracks
                                   + [("vdd", POWER_TRACK, METAL2), ("hl_p/below", TRACK, METAL2),
                                      ("hl_n/below", TRACK, METAL2), ("hl_p/above", TRACK, METAL2),
                                      ("hl_n/above", TRACK, METAL2), ("range_b", TRACK, METAL2)])

    def link_loads(self):
        """Series links, alternating bottom and top; out at the left, supply side at the right."""
        chains = []
        for name, (supply, out) in LOADS.items():
            places = sorted((k + 1 for k, one in enumerate(self.order) if one == name), reverse=True)
            self.top_channel.connect(self.draw, [Stub(supply, *self.heads[places[0]][1], True)])
            self.out_channel.connect(self.draw, [Stub(out, *self.heads[places[-1]][0], False)])
            chains.append((places, 1))
        links, _ = series_links(chains)
        draw_links(self.draw, self.heads, links, (self.out_channel, self.top_channel))

        # dummy segments: both heads on the ring
        for k in (0, len(self.order) + 1):
            for x, y in self.heads[k]:
                edge = RING_PSD if k == 0 else self.right + RING_GAP
                self.draw.rect(METAL1, min(edge, x), y - 100, max(edge + RING, x), y + 100)

    def place_range_switches(self):
        """The PMOS range switches over the supply end of the loads, in their own NWell with an ntap above."""
        n = len(self.order)
        width = row_width(len(self.pmos_gates), self.pmos_size[1])
        x = (self.heads[n - 3][1][0] + self.heads[n][1][0]) / 2 - width / 2
        y = self.top_channel.top + TRACK_SPACE + BAR + BAR_GAP + NWELL_OVER_PACTIV
        self.pmos = self.row(x, y, self.pmos_size, self.pmos_gates, self.pmos_strips, {"vdd"}, False, pmos=True)
        self.top_channel.connect(self.draw, self.pmos["stubs"])
        self.ntap_y = self.pmos["top"] + PSD_OVER_PACTIV + 500
        tie(self.draw, x, self.ntap_y, self.pmos["right"], self.ntap_y + RING, nwell=True)
        for stub in self.pmos["stubs"]:
            if stub.net == "vdd" and stub.up:
                self.draw.rect(METAL1, stub.x - CONT_SIZE / 2, stub.y, stub.x + CONT_SIZE / 2, self.ntap_y + RING / 2)
        self.draw.rect(NWELL, x - NWELL_OVER_PACTIV, y - NWELL_OVER_PACTIV,
                       self.pmos["right"] + NWELL_OVER_PACTIV, self.ntap_y + RING + NWELL_OVER_NTAP)

    def strap_supply(self):
        """vdd on Metal3 from the ntap down to the followers."""
        x = (self.pmos["left"] + self.pmos["right"]) / 2
        top = self.ntap_y + RING / 2
        self.draw.via(VIA1, x, top, 3)
        self.draw.via(VIA2, x, top, 3)
        for channel in (self.top_channel, self.out_channel):
            channel.reach("vdd", x - 1000)
            channel.reach("vdd", x + 1000)
            self.draw.via(VIA2, x, channel.centre("vdd"), 3)
        self.draw.rect(METAL3, x - 700, self.out_channel.centre("vdd") - 300, x + 700, top + 300)
        self.draw.label(METAL3, "vdd", x, top)

    def wire_channels(self):
        for channel, rows in ((self.bottom_channel, [self.sink]), (self.rf_channel, [self.sink, self.cg]),
                              (self.com_channel, [self.cg, self.switch]), (self.buffer_channel, [self.fsink]),
                              (self.if_channel, [self.fsink, self.follower]), (self.out_channel, [self.switch, self.follower])):
            for row in rows:
                channel.connect(self.draw, row["stubs"])

        # the replica's vb_sink lead passes the sink row's end down to its track
        lead = next(stub for stub in self.cg["stubs"] if stub.net == "vb_sink")
        self.bottom_channel.land(self.draw, "vb_sink", lead.x, lead.y)

        # sources of the sinks drop straight onto the ring
        for row in (self.sink, self.fsink):
            for stub in row["stubs"]:
                if stub.net == "vss":
                    self.draw.rect(METAL1, stub.x - CONT_SIZE / 2, RING_PSD, stub.x + CONT_SIZE / 2, stub.y)

        # the follower supply runs between the two outputs to keep their coupling down
        self.out_channel.reach("vdd", self.out_channel.tracks["out_p/below"][3])

        # split tracks joined beyond their leads
        for channel, nets, toward in ((self.out_channel, ("out_p", "out_n"), -1), (self.if_channel, ("if_p", "if_n"), 1),
                                      (self.top_channel, ("hl_p", "hl_n"), -1)):
            ends = [channel.tracks[f"{net}/{side}"][3 if toward < 0 else 4] for net in nets for side in ("below", "above")]
            edge = min(ends) if toward < 0 else max(ends)
            for n, net in enumerate(nets):
                channel.join(self.draw, net, edge + toward * (400 + 600 * n))

    def place_ports(self):
        for channel, net in ((self.bottom_channel, "vb_sink"), (self.rf_channel, "rfn"), (self.rf_channel, "rrf"),
                             (self.com_channel, "vb_cg"), (self.com_channel, "vb_lo"), (self.com_channel, "lo_gp"),
                             (self.com_channel, "lo_gn"), (self.out_channel, "out_p/below"), (self.out_channel, "out_n/below")):
            port(self.draw, channel, net, 0)
        for channel, net in ((self.buffer_channel, "vb_buf"), (self.if_channel, "if_p/above"), (self.if_channel, "if_n/above"),
                             (self.top_channel, "range_b")):
            port(self.draw, channel, net, self.outer_right)
        for channel in (self.bottom_channel, self.rf_channel, self.com_channel, self.buffer_channel, self.if_channel,
                        self.out_channel, self.top_channel):
            channel.draw(self.draw)

    def tie_substrate(self):
        """The ring, and a strip between the stack and the column for LU.b."""
        outer_top = self.ntap_y + RING + NWELL_OVER_NTAP + RING_GAP + RING + RING_PSD
        ring(self.draw, self.outer_right, outer_top)
        edge = RING_PSD
        tie(self.draw, self.tie_x - RING / 2, edge + RING, self.tie_x + RING / 2, self.switch["top"] - 2000)
        self.draw.label(METAL1, "vss", edge + RING / 2, edge + RING / 2)


def floorplan():
    core = Core()
    core.place_stack()
    core.place_column()
    core.place_loads()
    core.link_loads()
    core.place_range_switches()
    core.strap_supply()
    core.wire_channels()
    core.place_ports()
    core.tie_substrate()
    return core.draw


if __name__ == "__main__":
    floorplan().write(GDS)
