"""Known-answer tests of the helpers in layout/drawing.py."""
import os
import sys

import gdstk
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "layout"))

from drawing import (METAL1, METAL2, METAL5, MIM, NSD, PSD, TOPMETAL1, TOPVIA1, TRACK, VIA1, VIA4, VMIM,  # noqa: E402
                     Channel, Drawing, Stub, finger_centroids, matched_leads, mim_plate, mirror_nets,
                     resistor_array, rhigh_strip, rppd_strip, series_links, via_stack)

DRAINS = dict(a="na", b="nb")


def test_pairs_share_drains_between_sources():
    gates, strips = mirror_nets([None, "a", "a", "b", "b", None], DRAINS, "g", "s")
    assert gates == ["s", "g", "g", "g", "g", "s"]
    assert strips == ["s", "s", "na", "s", "nb", "s", "s"]


def test_single_fingers_take_the_end_strips():
    _, strips = mirror_nets(["a", "b", "b", "a", "a", "b"], DRAINS, "g", "s")
    assert strips == ["na", "s", "nb", "s", "na", "s", "nb"]


def test_runs_of_one_device_pair_up():
    _, strips = mirror_nets(["a", "a", "a", "a", "a"], DRAINS, "g", "s")
    assert strips == ["na", "s", "na", "s", "na", "s"]


def test_single_finger_inside_is_refused():
    with pytest.raises(AssertionError):
        mirror_nets([None, "a", "b", "b", None], DRAINS, "g", "s")


def test_centroids_span_rows():
    rows = [dict(centres=[0, 10, 20, 30]), dict(centres=[100, 110])]
    owners = [["a", None, "b"], ["a"]]
    assert finger_centroids(rows, owners) == dict(a=55, b=25)


def layer_boxes(draw, layer):
    return sorted(tuple(map(tuple, polygon.bounding_box())) for polygon in draw.cell.polygons
                  if (polygon.layer, polygon.datatype) == layer)


def test_rhigh_is_rppd_under_nsd():
    rppd, rhigh = Drawing("a"), Drawing("b")
    heads = rppd_strip(rppd, 1000, 2000, 500, 18000)
    assert rhigh_strip(rhigh, 1000, 2000, 500, 18000) == heads
    assert heads == [(1250, 1720), (1250, 20280)]
    assert len(rhigh.cell.polygons) == len(rppd.cell.polygons) + 1
    assert layer_boxes(rhigh, NSD) == layer_boxes(rhigh, PSD) == [((0.82, 1.39), (1.68, 20.61))]


def shapes(draw, layer, x):
    """A layer's merged outlines within 1 um of x, as points in nm relative to x."""
    near = []
    for polygon in draw.cell.polygons:
        (x0, _), (x1, _) = polygon.bounding_box()
        if (polygon.layer, polygon.datatype) == layer and abs((x0 + x1) / 2 * 1000 - x) < 1000:
            near.append(polygon)
    merged = gdstk.boolean(near, [], "or")
    return sorted(sorted((round(px * 1000 - x), round(py * 1000)) for px, py in polygon.points) for polygon in merged)


def test_matched_leads_are_alike():
    draw = Drawing("pair")
    channel = Channel(1000, [("a", TRACK, METAL2), ("b", TRACK, METAL2)])
    matched_leads(draw, channel, [Stub("a", 0, 0, True), Stub("b", 5000, 0, True), Stub("c", 9000, 0, True)], ["a", "b"])
    assert shapes(draw, METAL1, 0) == shapes(draw, METAL1, 5000)
    assert shapes(draw, METAL1, 9000) == []
    # the via only on its own track
    assert [point[1] for point in shapes(draw, VIA1, 0)[0]] == [1105, 1295, 1105, 1295]
    assert [point[1] for point in shapes(draw, VIA1, 5000)[0]] == [1805, 1995, 1805, 1995]
    assert channel.tracks["a"][3:5] == channel.tracks["b"][3:5] == [-145, 5145]


def test_matched_leads_refuse_a_lead_from_the_far_side():
    channel = Channel(1000, [("a", TRACK, METAL2), ("b", TRACK, METAL2)])
    with pytest.raises(AssertionError):
        matched_leads(Drawing("pair"), channel, [Stub("a", 0, 0, False)], ["a", "b"])


def boxes(draw, layer):
    return sorted(tuple(round(v * 1000) for v in (*shape.bounding_box()[0], *shape.bounding_box()[1]))
                  for shape in draw.cell.polygons if (shape.layer, shape.datatype) == layer)


def test_mim_plate_as_the_kit_draws_it():
    # 51.6 um: 41 vias a side at 1.26 um pitch, 30 nm from the centre line to the MIM.d edge
    draw = Drawing("plate")
    plate = mim_plate(draw, 1000, 2000, 51600, 51600)
    assert plate["mim"] == (1000, 2000, 52600, 53600)
    assert plate["bottom"] == (400, 1400, 53200, 54200)
    assert plate["top"] == (970, 1970, 52630, 53630)
    vias = boxes(draw, VMIM)
    assert len(vias) == 41 * 41
    assert vias[0] == (1390, 2390, 1810, 2810)
    assert boxes(draw, MIM) == [plate["mim"]]


def test_small_mim_plate_keeps_its_vias_inside():
    draw = Drawing("plate")
    plate = mim_plate(draw, 0, 0, 8200, 8200)
    assert len(boxes(draw, VMIM)) == 36
    assert plate["top"] == (320, 320, 7880, 7880)


def test_via_stack_pads():
    draw = Drawing("stack")
    via_stack(draw, 0, 0, METAL2, TOPMETAL1)
    assert boxes(draw, METAL1) == []
    assert boxes(draw, METAL2) == [(-240, -240, 240, 240)]
    assert boxes(draw, METAL5) == [(-315, -315, 315, 315)]
    assert boxes(draw, TOPMETAL1) == [(-820, -820, 820, 820)]
    assert boxes(draw, TOPVIA1) == [(-210, -210, 210, 210)]
    low = Drawing("stack")
    via_stack(low, 0, 0, METAL1, METAL5)
    assert boxes(low, METAL5) == [(-240, -240, 240, 240)]
    assert len(boxes(low, VIA4)) == 1 and boxes(low, TOPVIA1) == []


def test_resistor_array_joins_its_strips_between_two_channels():
    draw = Drawing("array")
    links, ends = series_links([([0, 1, 2], 0)])
    heads, low, high = resistor_array(draw, 0, 0, 3, dict(w=1.0, l=9.05), rppd_strip, links,
                                      low_tracks=[("foot", TRACK, METAL2)], high_tracks=[("top", TRACK, METAL2)])
    assert len(heads) == 3
    assert low.top < min(head[0][1] for head in heads)
    assert high.bottom > max(head[1][1] for head in heads)
    assert "foot" in low.tracks and "top" in high.tracks
    assert ends == [((0, 0), (2, 1))]
