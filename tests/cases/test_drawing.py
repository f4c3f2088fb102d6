"""Known-answer tests of the mirror helpers in layout/drawing.py."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "layout"))

from drawing import finger_centroids, mirror_nets  # noqa: E402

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
