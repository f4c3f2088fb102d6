"""Drawing steps shared by the layout scripts: the kit's rules, shapes, MOS rows, resistor strips, ties."""
import datetime
import pathlib

import gdstk

# layers (sg13g2.lyp)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
PSD = (14, 0)
SALBLOCK = (28, 0)
NWELL = (31, 0)
POLYRES = (128, 0)
RES = (24, 0)
EXTBLOCK = (111, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
MIM = (36, 0)
VMIM = (129, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
LABEL = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), METAL5: (67, 25), TOPMETAL1: (126, 25)}

# rules in nm (main_rules.md, and the kit's PCell code for enclosures)
GRID = 5
CONT_SIZE = 160                 # Cnt.a
CONT_SPACE = 180                # Cnt.b
ACTIV_OVER_CONT = 70            # Cnt.c
POLY_OVER_CONT = 70             # Cnt.d
POLY_TO_CONT = 110              # Cnt.f, gate to diffusion contact
POLY_SPACE = 180                # Gat.b
POLY_ENDCAP = 180               # Gat.c, gate past the active
METAL1_SPACE = 180              # M1.b
METAL1_ENDCAP = 50              # M1.c1
VIA_SIZE = 190                  # V1.a, Vn.a
VIA_SPACE = 220                 # V1.b, Vn.b
VIA_SIDE = 10                   # V1.c
VIA_ENDCAP = 50                 # V1.c1, Vn.c1
PSD_OVER_PACTIV = 300           # pSD.c and pSD_i, as pmos_code.py draws it
NWELL_OVER_PACTIV = 310         # NW.c
NWELL_OVER_NTAP = 240           # NW.e
RSIL_HEAD = 120 + CONT_SIZE + POLY_OVER_CONT    # Rsil.b, contact, Cnt.d
RSIL_EXTBLOCK = 180             # Rsil.e
RSIL_METAL_OVER_CONT = 50       # rsil_met_over_cont, raised to M1.c1
RPPD_PSD = 180                  # Rppd.b, and the EXTBlock over the heads
RPPD_SALBLOCK = 200             # Sal.c, and the EXTBlock over the body
RPPD_CONT_GAP = 200             # Rppd.c, body to head contact
RPPD_METAL_OVER_CONT = 70       # rppd_met_over_cont
METAL5_OVER_MIM = 600           # MIM.c
MIM_OVER_VIA = 360              # MIM.d
TOPVIA_SIZE = 420               # TV1.a
TOPVIA_PITCH = TOPVIA_SIZE + 840    # cmim_code.py's via pitch over the MIM
TOPVIA_SPACE = 420              # TV1.b
METAL5_OVER_TOPVIA = 100        # TV1.c
TOPMETAL_OVER_TOPVIA = 420      # TV1.d
TOPMETAL_WIDTH = 1640           # TM1.a
TOPMETAL_SPACE = 1640           # TM1.b
STACK_PAD = 480                 # Metal2 to Metal4 pads, over the Mn.d area

# floorplan choices in nm
STRIP = CONT_SIZE + 2 * ACTIV_OVER_CONT         # contacted diffusion strip
BAR_GAP = 250                   # active to gate bar
BAR = CONT_SIZE + 2 * POLY_OVER_CONT
TRACK = 400                     # signal track on Metal2
POWER_TRACK = 800
TRACK_SPACE = 300
RING = 800                      # substrate tie ring, as wide as a ptap1 at its minimum
RING_PSD = 100
RING_GAP = 1500                 # ring to anything inside
COLUMN_GAP = 1500
RES_PITCH = 2000
END_CONTACT = 400               # gate contact past a row's end strip, clear of that strip's via pads


def snap(value):
    return int(round(value / GRID)) * GRID


def nm(um):
    return snap(um * 1000)


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=layer[0], datatype=layer[1]))

    def label(self, layer, text, x, y):
        number, kind = LABEL[layer]
        self.cell.add(gdstk.Label(text, (snap(x) / 1000, snap(y) / 1000), layer=number, texttype=kind))

    def contacts(self, x0, y0, x1, y1, over):
        """A row or column of contacts centred in a box, each `over` inside it."""
        pitch = CONT_SIZE + CONT_SPACE
        across = max(1, int((x1 - x0 - 2 * over + CONT_SPACE) // pitch))
        along = max(1, int((y1 - y0 - 2 * over + CONT_SPACE) // pitch))
        left = snap(x0 + (x1 - x0 - across * pitch + CONT_SPACE) / 2)
        bottom = snap(y0 + (y1 - y0 - along * pitch + CONT_SPACE) / 2)
        for i in range(across):
            for j in range(along):
                x, y = left + i * pitch, bottom + j * pitch
                self.rect(CONT, x, y, x + CONT_SIZE, y + CONT_SIZE)
        return left, bottom, left + across * pitch - CONT_SPACE, bottom + along * pitch - CONT_SPACE

    def via(self, cut, x, y, count=1):
        """Vias in a row along x, centred at (x, y), with their metal below and above."""
        below, above = {VIA1: (METAL1, METAL2), VIA2: (METAL2, METAL3)}[cut]
        span = count * VIA_SIZE + (count - 1) * VIA_SPACE
        left = x - span / 2
        for i in range(count):
            start = left + i * (VIA_SIZE + VIA_SPACE)
            self.rect(cut, start, y - VIA_SIZE / 2, start + VIA_SIZE, y + VIA_SIZE / 2)
        self.rect(below, left - VIA_SIDE, y - VIA_SIZE / 2 - VIA_ENDCAP, left + span + VIA_SIDE, y + VIA_SIZE / 2 + VIA_ENDCAP)
        self.rect(above, left - VIA_ENDCAP, y - VIA_SIZE / 2 - VIA_SIDE, left + span + VIA_ENDCAP, y + VIA_SIZE / 2 + VIA_SIDE)

    def write(self, path):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(self.cell)
        path = pathlib.Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        # a fixed date in the header, so the same script always writes the same bytes
        library.write_gds(path, timestamp=datetime.datetime(2026, 1, 1))


class Stub:
    """A vertical Metal1 lead from a device terminal to its track."""

    def __init__(self, net, x, y, up):
        self.net, self.x, self.y, self.up = net, x, y, up


def replica_spread(length):
    """How far a replica finger's strips stand out, so that a lead passes its gate contact's via."""
    pitch = length + 2 * POLY_TO_CONT + CONT_SIZE
    return max(0, METAL1_SPACE + CONT_SIZE / 2 + VIA_SIZE / 2 + VIA_SIDE - pitch / 2)


def strip_centres(x0, count, length, replicas=()):
    """Strip centres of a row of `count` fingers whose diffusion starts at x0."""
    pitch = length + 2 * POLY_TO_CONT + CONT_SIZE
    centres = [x0 + STRIP / 2]
    for i in range(count):
        centres.append(centres[-1] + pitch + (2 * replica_spread(length) if i in replicas else 0))
    return centres


def row_width(count, length, replicas=()):
    """Width of a row of `count` fingers of one length, with a contacted strip at each end."""
    return strip_centres(0, count, length, replicas)[-1] + STRIP / 2


def mos_row(draw, x0, y0, finger, length, gates, strips, up_nets, bar_up, pmos=False, straps=(), replicas=()):
    """Fingers sharing one diffusion. gates holds a net per finger and strips a net per contacted strip.
    Strips whose net is in up_nets leave upwards, the others downwards. The gate bar lies on the side
    bar_up names, and it is contacted over each strip that leaves the other way.

    Dummy fingers (gate "vss") inside a strap (first finger, last finger, strip) take their gates to a
    poly strap on the far side of the row, contacted over that strip. A finger in replicas stands alone
    on its gate net: its bar is contacted over the finger itself, and its two strips stand wider apart,
    so that their leads can pass the contact on either side."""
    pitch = length + 2 * POLY_TO_CONT + CONT_SIZE
    centres = strip_centres(x0, len(gates), length, replicas)
    assert len(centres) == len(strips), "a row has one strip more than it has fingers"
    width = centres[-1] + STRIP / 2 - x0
    top = y0 + finger
    stubs = []
    draw.rect(ACTIV, x0, y0, x0 + width, top)
    if pmos:
        draw.rect(PSD, x0 - PSD_OVER_PACTIV, y0 - PSD_OVER_PACTIV, x0 + width + PSD_OVER_PACTIV, top + PSD_OVER_PACTIV)

    for x, net in zip(centres, strips):
        draw.contacts(x - STRIP / 2, y0, x + STRIP / 2, top, ACTIV_OVER_CONT)
        draw.rect(METAL1, x - CONT_SIZE / 2, y0, x + CONT_SIZE / 2, top)
        stubs.append(Stub(net, x, top if net in up_nets else y0, net in up_nets))

    def gate_left(i):
        return (centres[i] + centres[i + 1]) / 2 - length / 2

    strapped = {i for first, last, _ in straps for i in range(first, last + 1) if gates[i] == "vss"}
    bar_y = top + BAR_GAP if bar_up else y0 - BAR_GAP - BAR
    far_gap = POLY_ENDCAP + POLY_SPACE
    strap_y = y0 - far_gap - BAR if bar_up else top + far_gap
    for i in range(len(gates)):
        if i in strapped:
            low, high = (strap_y, top + POLY_ENDCAP) if bar_up else (y0 - POLY_ENDCAP, strap_y + BAR)
        else:
            low = y0 - POLY_ENDCAP if bar_up else bar_y
            high = bar_y + BAR if bar_up else top + POLY_ENDCAP
        draw.rect(GATPOLY, gate_left(i), low, gate_left(i) + length, high)

    def gate_contact(x, y):
        draw.rect(CONT, x - CONT_SIZE / 2, y, x + CONT_SIZE / 2, y + CONT_SIZE)
        draw.rect(METAL1, x - CONT_SIZE / 2, y - METAL1_ENDCAP, x + CONT_SIZE / 2, y + CONT_SIZE + METAL1_ENDCAP)

    # bar segments: runs of fingers on one gate net
    start = 0
    for i in range(1, len(gates) + 1):
        if i < len(gates) and gates[i] == gates[start] and start not in strapped and i not in replicas and start not in replicas:
            continue
        if start in strapped:
            start = i
            continue
        left = gate_left(start)
        right = gate_left(i - 1) + length
        cont_y = bar_y + POLY_OVER_CONT
        if start in replicas:
            middle = (left + right) / 2
            left, right = min(left, middle - BAR / 2), max(right, middle + BAR / 2)
            gate_contact(middle, cont_y)
            stubs.append(Stub(gates[start], middle, cont_y + CONT_SIZE / 2, bar_up))
        draw.rect(GATPOLY, left, bar_y, right, bar_y + BAR)
        for j in range(start + 1, i):
            if (strips[j] in up_nets) != bar_up:
                gate_contact(centres[j], cont_y)
                stubs.append(Stub(gates[start], centres[j], cont_y + CONT_SIZE / 2, bar_up))
        start = i

    # far straps, contacted over their strip
    for first, last, strip in straps:
        x = centres[strip]
        left = min(gate_left(first), x - BAR / 2)
        right = max(gate_left(last) + length, x + BAR / 2)
        draw.rect(GATPOLY, left, strap_y, right, strap_y + BAR)
        cont_y = strap_y + POLY_OVER_CONT
        gate_contact(x, cont_y)
        edge = y0 if bar_up else top
        draw.rect(METAL1, x - CONT_SIZE / 2, edge, x + CONT_SIZE / 2, cont_y + (0 if bar_up else CONT_SIZE))
    return dict(stubs=stubs, left=x0, right=x0 + width, bottom=y0, top=top, centres=centres,
                bar=(bar_y, bar_y + BAR), pitch=pitch)


def rsil_strip(draw, x0, y0, width, length):
    """One straight rsil segment as rsil_code.py draws it, body from y0 up. Returns its two head centres."""
    top = y0 + length
    draw.rect(POLYRES, x0, y0, x0 + width, top)
    draw.rect(RES, x0, y0, x0 + width, top)
    draw.rect(GATPOLY, x0, y0 - RSIL_HEAD, x0 + width, y0)
    draw.rect(GATPOLY, x0, top, x0 + width, top + RSIL_HEAD)
    draw.rect(EXTBLOCK, x0 - RSIL_EXTBLOCK, y0 - RSIL_HEAD - RSIL_EXTBLOCK, x0 + width + RSIL_EXTBLOCK, top + RSIL_HEAD + RSIL_EXTBLOCK)
    heads = []
    for cont_y in (y0 - 120 - CONT_SIZE, top + 120):
        left, _, right, _ = draw.contacts(x0, cont_y, x0 + width, cont_y + CONT_SIZE, POLY_OVER_CONT)
        draw.rect(METAL1, left - METAL1_ENDCAP, cont_y - RSIL_METAL_OVER_CONT, right + METAL1_ENDCAP, cont_y + CONT_SIZE + RSIL_METAL_OVER_CONT)
        heads.append((x0 + width / 2, cont_y + CONT_SIZE / 2))
    return heads


def tie(draw, x0, y0, x1, y1, nwell=False):
    """A contacted tap strip with Metal1 over it: ptap in the substrate, or ntap in an NWell."""
    draw.rect(ACTIV, x0, y0, x1, y1)
    if nwell:
        draw.rect(NWELL, x0 - NWELL_OVER_NTAP, y0 - NWELL_OVER_NTAP, x1 + NWELL_OVER_NTAP, y1 + NWELL_OVER_NTAP)
    else:
        draw.rect(PSD, x0 - RING_PSD, y0 - RING_PSD, x1 + RING_PSD, y1 + RING_PSD)
    left, bottom, right, top = draw.contacts(x0, y0, x1, y1, ACTIV_OVER_CONT)
    draw.rect(METAL1, min(x0, left), min(y0, bottom - METAL1_ENDCAP), max(x1, right), max(y1, top + METAL1_ENDCAP))


def ring(draw, width, height):
    """The substrate tie ring around a cell of that outer size, its lower left corner at the origin."""
    edge = RING_PSD
    for x0, y0, x1, y1 in ((edge, edge, width - edge, edge + RING), (edge, height - edge - RING, width - edge, height - edge),
                           (edge, edge + RING, edge + RING, height - edge - RING),
                           (width - edge - RING, edge + RING, width - edge, height - edge - RING)):
        tie(draw, x0, y0, x1, y1)


class Channel:
    """Horizontal tracks stacked from y upwards, in the order given: (name, width, layer). A net that both
    neighbours use may take two tracks, "net/below" and "net/above", so that no lead crosses another."""

    def __init__(self, y, tracks):
        self.bottom = y
        self.tracks = {}
        for name, width, layer in tracks:
            self.tracks[name] = [y, y + width, layer, None, None]
            y += width + TRACK_SPACE
        self.top = y - TRACK_SPACE

    def centre(self, name):
        low, high, *_ = self.tracks[name]
        return (low + high) / 2

    def reach(self, name, x):
        track = self.tracks[name]
        track[3] = x if track[3] is None else min(track[3], x)
        track[4] = x if track[4] is None else max(track[4], x)

    def land(self, draw, name, x, y):
        low, high, layer, *_ = self.tracks[name]
        centre = (low + high) / 2
        if layer == METAL2:
            draw.via(VIA1, x, centre)
        draw.rect(METAL1, x - CONT_SIZE / 2, y, x + CONT_SIZE / 2, centre)
        self.reach(name, x - VIA_SIZE / 2 - VIA_ENDCAP)
        self.reach(name, x + VIA_SIZE / 2 + VIA_ENDCAP)

    def connect(self, draw, stubs):
        for stub in stubs:
            below = stub.y < self.bottom
            name = f"{stub.net}/{'below' if below else 'above'}"
            name = name if name in self.tracks else stub.net
            if name in self.tracks and stub.up == below:
                self.land(draw, name, stub.x, stub.y)

    def join(self, draw, net, x):
        """Tie the two tracks of a split net together at x."""
        self.land(draw, f"{net}/below", x, self.centre(f"{net}/above"))
        self.land(draw, f"{net}/above", x, self.centre(f"{net}/below"))

    def draw(self, draw):
        for low, high, layer, left, right in self.tracks.values():
            if left is not None:
                draw.rect(layer, left, low, right, high)


def port(draw, channel, name, x_edge):
    """Carry a track out to the block edge on Metal2 and label it there."""
    net = name.split("/")[0]
    low, high, layer, left, right = channel.tracks[name]
    y = (low + high) / 2
    if layer == METAL1:
        end = left + VIA_SIZE if x_edge < left else right - VIA_SIZE
        draw.via(VIA1, end, y)
        draw.rect(METAL2, x_edge, y - TRACK / 2, end, y + TRACK / 2)
    else:
        channel.reach(name, x_edge)
    draw.label(METAL2, net, x_edge + (300 if x_edge < left else -300), y)


def abba(units):
    assert units % 4 == 0, "a common-centroid row needs an even number of units per device"
    return ["ABBA"[k % 4] for k in range(units)]


def fingers(device):
    """Finger width and length in nm of a device given as total width, length and finger count in um."""
    finger = device["w"] / device["nf"]
    assert abs(finger * 100 - round(finger * 100)) < 1e-6, f"finger width {finger} um is off the 10 nm grid"
    return nm(finger), nm(device["l"])


def rppd_strip(draw, x0, y0, width, length):
    """One straight rppd segment as rppd_code.py draws it, body from y0 up, with the EXTBlock that Magic
    leaves out. Returns its two head centres."""
    top = y0 + length
    head = RPPD_CONT_GAP + CONT_SIZE + POLY_OVER_CONT
    draw.rect(POLYRES, x0, y0, x0 + width, top)
    draw.rect(SALBLOCK, x0 - RPPD_SALBLOCK, y0, x0 + width + RPPD_SALBLOCK, top)
    draw.rect(EXTBLOCK, x0 - RPPD_SALBLOCK, y0, x0 + width + RPPD_SALBLOCK, top)
    draw.rect(PSD, x0 - RPPD_PSD, y0 - head - RPPD_PSD, x0 + width + RPPD_PSD, top + head + RPPD_PSD)
    # The PCell puts one contact bar in each head; single contacts carry the same current here
    # and keep the head clear of the contact bar rules.
    heads = []
    for low, high, cont_y in ((y0 - head, y0, y0 - RPPD_CONT_GAP - CONT_SIZE), (top, top + head, top + RPPD_CONT_GAP)):
        draw.rect(GATPOLY, x0, low, x0 + width, high)
        draw.rect(EXTBLOCK, x0 - RPPD_PSD, min(low - RPPD_PSD, y0), x0 + width + RPPD_PSD, max(high + RPPD_PSD, top))
        draw.contacts(x0, cont_y, x0 + width, cont_y + CONT_SIZE, POLY_OVER_CONT)
        draw.rect(METAL1, x0 + POLY_OVER_CONT - METAL1_ENDCAP, cont_y - RPPD_METAL_OVER_CONT,
                  x0 + width - POLY_OVER_CONT + METAL1_ENDCAP, cont_y + CONT_SIZE + RPPD_METAL_OVER_CONT)
        heads.append((x0 + width / 2, cont_y + CONT_SIZE / 2))
    return heads


def series_links(chains):
    """Plan the links that join resistor strips in series, alternating ends. chains holds each string's
    strips in order and the end (0 below, 1 above) at which it starts. Returns the links as
    {side: [(a, b, track)]}, packed onto as few link tracks as they need, and each string's free ends
    as ((strip, side), (strip, side))."""
    spans = {0: [], 1: []}
    ends = []
    for places, side in chains:
        start = (places[0], side)
        for a, b in zip(places, places[1:]):
            side = 1 - side
            spans[side].append(tuple(sorted((a, b))))
        ends.append((start, (places[-1], 1 - side)))
    links = {}
    for side, pairs in spans.items():
        last, links[side] = [], []
        for a, b in sorted(pairs):
            track = next(t for t in range(len(last) + 1) if t == len(last) or last[t] < a)
            last[track:track + 1] = [b]
            links[side].append((a, b, track))
    return links, ends


def link_tracks(links, side):
    return [(f"link{k}", TRACK, METAL2) for k in range(1 + max((track for *_, track in links[side]), default=-1))]


def draw_links(draw, heads, links, channels):
    """Draw planned links on the link tracks of the channels below and above the strips."""
    for side, channel in enumerate(channels):
        for a, b, track in links[side]:
            low, high, *_ = channel.tracks[f"link{track}"]
            for k in (a, b):
                x, y = heads[k][side]
                draw.via(VIA1, x, (low + high) / 2)
                draw.rect(METAL1, x - CONT_SIZE / 2, y, x + CONT_SIZE / 2, (low + high) / 2)
            draw.rect(METAL2, heads[a][side][0] - VIA_SIZE, low, heads[b][side][0] + VIA_SIZE, high)


def resistor_array(draw, x, bottom, count, unit, strip, links, low_tracks=(), high_tracks=()):
    """A row of like resistor strips from x, between two channels whose link tracks join them in
    series: the low channel from bottom up, the strips, then the high channel. Returns the strips'
    heads and the two channels."""
    low = Channel(bottom + TRACK_SPACE, list(low_tracks) + link_tracks(links, 0))
    body = low.top + TRACK_SPACE + RPPD_METAL_OVER_CONT + CONT_SIZE + RPPD_CONT_GAP
    width, length = nm(unit["w"]), nm(unit["l"])
    heads = [strip(draw, x + k * RES_PITCH + (RES_PITCH - width) / 2, body, width, length) for k in range(count)]
    head_top = heads[0][1][1] + CONT_SIZE / 2 + RPPD_METAL_OVER_CONT
    high = Channel(head_top + TRACK_SPACE, link_tracks(links, 1) + list(high_tracks))
    draw_links(draw, heads, links, (low, high))
    return heads, low, high


def gate_contact(draw, row, finger, x, net):
    """Contact one finger's gate bar at x, over a strip of that finger which leaves away from the bar or
    past the row's end beside it, and return the lead's stub."""
    low, high = row["bar"]
    length = row["pitch"] - 2 * POLY_TO_CONT - CONT_SIZE
    left = row["centres"][finger] + CONT_SIZE / 2 + POLY_TO_CONT
    pad = CONT_SIZE / 2 + POLY_OVER_CONT
    draw.rect(GATPOLY, min(left, x - pad), low, max(left + length, x + pad), high)
    cont_y = low + POLY_OVER_CONT
    draw.rect(CONT, x - CONT_SIZE / 2, cont_y, x + CONT_SIZE / 2, cont_y + CONT_SIZE)
    draw.rect(METAL1, x - CONT_SIZE / 2, cont_y - METAL1_ENDCAP, x + CONT_SIZE / 2, cont_y + CONT_SIZE + METAL1_ENDCAP)
    return Stub(net, x, cont_y + CONT_SIZE / 2, low > row["top"])


def dummy(draw, row, finger, strip):
    """Tie an end finger's gate to its outer strip. With both of its strips on one net, LVS drops it as
    shorted, so the schematic needs no dummy. The outer strip must leave away from the bar."""
    x = row["centres"][strip]
    stub = gate_contact(draw, row, finger, x, None)
    edge = row["top"] if stub.up else row["bottom"]
    draw.rect(METAL1, x - CONT_SIZE / 2, min(edge, stub.y), x + CONT_SIZE / 2, max(edge, stub.y))


def riser(draw, lower, upper, net, x):
    """Join a net's tracks in two channels with a Metal1 riser at x."""
    lower.land(draw, net, x, upper.centre(net))
    upper.land(draw, net, x, lower.centre(net))


def centroid_order(counts):
    """An order of units, given as {device: count}, in which every device's centroid is the row's centre.
    Depth-first, trying first the device whose next unit is due soonest in an even spread, so the devices
    stay interleaved. Odd counts need no mirror symmetry this way."""
    total = sum(counts.values())
    # A device's position sum must be count * (total - 1) / 2, so an odd count in an even row has none.
    assert all(count * (total - 1) % 2 == 0 for count in counts.values()), f"no common-centroid order for {counts}"
    left = dict(counts)
    moment = dict.fromkeys(counts, 0)
    order = []
    steps = [0]

    def reachable(start):
        # twice each device's first moment, against what its remaining units can still add
        for name, count in left.items():
            need = counts[name] * (total - 1) - 2 * moment[name]
            if not count * (2 * start + count - 1) <= need <= count * (2 * total - count - 1):
                return False
        return True

    def place(position):
        if position == total:
            return True
        steps[0] += 1
        assert steps[0] < 100000, f"no common-centroid order for {counts} in 100000 steps"
        due = sorted((name for name in left if left[name]), key=lambda name: ((counts[name] - left[name] + 0.5) / counts[name], name))
        for name in due:
            left[name] -= 1
            moment[name] += position
            order.append(name)
            if reachable(position + 1) and place(position + 1):
                return True
            left[name] += 1
            moment[name] -= position
            order.pop()
        return False

    assert place(0), f"no common-centroid order for {counts}"
    return order


def mirror_nets(devices, drains, gate, source):
    """Gate and strip nets of one diffusion of a current mirror, from a device per finger (None for a
    dummy, whose gate and strips go to source). A run of one device's fingers shares its drain strips in
    pairs. A run of odd length must end the diffusion, where its single finger has its drain strip."""
    gates = [source if device is None else gate for device in devices]
    strips = [source] * (len(devices) + 1)
    start = 0
    while start < len(devices):
        end = start
        while end < len(devices) and devices[end] == devices[start]:
            end += 1
        device = devices[start]
        if device is not None:
            odd = (end - start) % 2 == 1
            assert not odd or start == 0 or end == len(devices), f"a single {device} finger inside the diffusion"
            first = start if odd and start == 0 else start + 1
            for strip in range(first, end + 1, 2):
                strips[strip] = drains[device]
        start = end
    return gates, strips


def finger_centroids(rows, owners):
    """Each device's mean finger position in x, over rows drawn by mos_row, from a device (or None) per
    finger of each row."""
    sums, counts = {}, {}
    for row, devices in zip(rows, owners):
        for i, device in enumerate(devices):
            if device is not None:
                sums[device] = sums.get(device, 0) + (row["centres"][i] + row["centres"][i + 1]) / 2
                counts[device] = counts.get(device, 0) + 1
    return {device: sums[device] / counts[device] for device in sums}


def rhigh_strip(draw, x0, y0, width, length):
    """One straight rhigh segment as rhigh_code.py draws it, body from y0 up. Returns its two head centres.

    rhigh is an rppd strip under nSD as well as pSD: its rules (Rhi.c, Rhi.d) equal rppd's (Rppd.b,
    Rppd.c), and Magic tells the two apart by the nSD."""
    heads = rppd_strip(draw, x0, y0, width, length)
    head = RPPD_CONT_GAP + CONT_SIZE + POLY_OVER_CONT
    draw.rect(NSD, x0 - RPPD_PSD, y0 - head - RPPD_PSD, x0 + width + RPPD_PSD, y0 + length + head + RPPD_PSD)
    return heads


def matched_leads(draw, channel, stubs, nets):
    """Land the leads of a matched set of nets (a differential pair) so that every net's wiring is alike.
    Each lead runs to the farthest of the nets' tracks and has a via-sized Metal1 pad under each of
    them, with the via only on its own, and the nets' tracks are given one common span."""
    centres = {net: channel.centre(net) for net in nets}
    pad_x = VIA_SIZE / 2 + VIA_SIDE
    pad_y = VIA_SIZE / 2 + VIA_ENDCAP
    for stub in stubs:
        if stub.net not in centres:
            continue
        below = stub.y < channel.bottom
        assert stub.up == below, f"a {stub.net} lead leaves away from its channel"
        far = max(centres.values()) if below else min(centres.values())
        channel.land(draw, stub.net, stub.x, stub.y)
        draw.rect(METAL1, stub.x - CONT_SIZE / 2, stub.y, stub.x + CONT_SIZE / 2, far)
        for net, y in centres.items():
            if net != stub.net:
                draw.rect(METAL1, stub.x - pad_x, y - pad_y, stub.x + pad_x, y + pad_y)
    spans = [channel.tracks[net][3:5] for net in nets if channel.tracks[net][3] is not None]
    for net in nets:
        channel.reach(net, min(left for left, _ in spans))
        channel.reach(net, max(right for _, right in spans))


def mim_plate(draw, x0, y0, width, length):
    """One cap_cmim as cmim_code.py draws it, its MIM from (x0, y0): the Metal5 bottom plate around it,
    the Vmim array and the TopMetal1 top plate over the vias. Returns the boxes of the MIM, the
    bottom plate and the top plate as (x0, y0, x1, y1)."""
    def vias(size):
        count = int((size - 2 * MIM_OVER_VIA + TOPVIA_PITCH - TOPVIA_SIZE) // TOPVIA_PITCH)
        span = count * TOPVIA_PITCH - (TOPVIA_PITCH - TOPVIA_SIZE)
        first = int((size - span - 2 * MIM_OVER_VIA) / 2 // GRID) * GRID + MIM_OVER_VIA
        return [first + k * TOPVIA_PITCH for k in range(count)]

    columns, rows = vias(width), vias(length)
    assert columns and rows, f"a {width} x {length} nm MIM holds no via"
    draw.rect(MIM, x0, y0, x0 + width, y0 + length)
    bottom = (x0 - METAL5_OVER_MIM, y0 - METAL5_OVER_MIM, x0 + width + METAL5_OVER_MIM, y0 + length + METAL5_OVER_MIM)
    draw.rect(METAL5, *bottom)
    for x in columns:
        for y in rows:
            draw.rect(VMIM, x0 + x, y0 + y, x0 + x + TOPVIA_SIZE, y0 + y + TOPVIA_SIZE)
    top = (x0 + columns[0] - TOPMETAL_OVER_TOPVIA, y0 + rows[0] - TOPMETAL_OVER_TOPVIA,
           x0 + columns[-1] + TOPVIA_SIZE + TOPMETAL_OVER_TOPVIA, y0 + rows[-1] + TOPVIA_SIZE + TOPMETAL_OVER_TOPVIA)
    draw.rect(TOPMETAL1, *top)
    return dict(mim=(x0, y0, x0 + width, y0 + length), bottom=bottom, top=top)


STACK = [METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1]
STACK_CUTS = {METAL2: VIA1, METAL3: VIA2, METAL4: VIA3, METAL5: VIA4, TOPMETAL1: TOPVIA1}


def via_stack(draw, x, y, low, high):
    """A stack of single vias centred at (x, y), from metal low up to metal high, with a square pad on
    each metal: STACK_PAD up to Metal4, and on Metal5 and TopMetal1 what TV1.c and TM1.a ask when
    the stack reaches TopMetal1."""
    levels = STACK[STACK.index(low):STACK.index(high) + 1]
    for metal in levels:
        if metal == TOPMETAL1:
            half = TOPMETAL_WIDTH / 2
        elif metal == METAL5 and high == TOPMETAL1:
            half = TOPVIA_SIZE / 2 + METAL5_OVER_TOPVIA + GRID
        else:
            half = STACK_PAD / 2
        draw.rect(metal, x - half, y - half, x + half, y + half)
    for metal in levels[1:]:
        cut = STACK_CUTS[metal]
        half = (TOPVIA_SIZE if cut == TOPVIA1 else VIA_SIZE) / 2
        draw.rect(cut, x - half, y - half, x + half, y + half)
