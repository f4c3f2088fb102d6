"""Known-answer tests of the helpers in layout/drawing.py."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "layout"))

from drawing import (METAL1, METAL2, METAL5, MIM, TOPMETAL1, TOPVIA1, VIA4, VMIM, Drawing,  # noqa: E402
                     finger_centroids, mim_plate, mirror_nets, via_stack)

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
