"""Known-answer tests of the layout margins in tools/layout_margins.py."""
import os
import subprocess
import sys

import gdstk
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SCRIPT = os.path.join(ROOT, "tools", "layout_margins.py")

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)


def write_gds(path, shapes, cell="sylmix_core"):
    library = gdstk.Library()
    top = library.new_cell(cell)
    for (layer, datatype), corner, opposite in shapes:
        top.add(gdstk.rectangle(corner, opposite, layer=layer, datatype=datatype))
    library.write_gds(str(path))
    return path


def tie(x0, y0, x1, y1):
    return [(ACTIV, (x0, y0), (x1, y1)), (PSD, (x0 - 0.2, y0 - 0.2), (x1 + 0.2, y1 + 0.2))]


def nactive(x0, y0, x1, y1):
    return [(ACTIV, (x0, y0), (x1, y1))]


# A plain tie and N+ pair far from everything the metal cases draw
BASE = tie(-100, -100, -99, -99) + nactive(-97, -100, -96, -99)


def run(path):
    return subprocess.run([sys.executable, SCRIPT, str(path)], capture_output=True, text=True, timeout=120)


def figures(path):
    result = run(path)
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            values[name] = float(value)
    return values, result.stdout


# LU.b

def test_far_corner_sets_distance(tmp_path):
    # Far corner (2, 1.5) to the tie corner (-5.5, -8.5) is 7.5 by 10 um.
    # Centre to centre would give 12.0 and nearest corner 10.1.
    shapes = nactive(0, 0, 2, 1.5) + tie(-6.5, -9.5, -5.5, -8.5)
    # N+ in NWell is no concern of LU.b, however far it is from a tie
    shapes += [(NWELL, (50, -10), (70, 10))] + nactive(55, 0, 57, 2)
    values, _ = figures(write_gds(tmp_path / "lub.gds", shapes))
    assert values["lub_max_distance_um"] == pytest.approx(12.5, abs=0.01)
    assert values["lub_limit_um"] == 20
    assert values["lub_margin_um"] == pytest.approx(7.5, abs=0.01)
    assert (values["lub_worst_x_um"], values["lub_worst_y_um"]) == pytest.approx((2.0, 1.5), abs=0.01)


@pytest.mark.parametrize("far_first", [True, False])
def test_worst_area_wins(tmp_path, far_first):
    # Tie on the right of the far area (15 um) and on the left of the near one (7 um)
    far = nactive(-15, 0, -13, 2)
    near = nactive(5, 0, 8, 2)
    shapes = (far + near if far_first else near + far) + tie(0, 0, 1, 2)
    values, _ = figures(write_gds(tmp_path / "order.gds", shapes))
    assert values["lub_max_distance_um"] == pytest.approx(15.0, abs=0.01)
    assert values["lub_worst_x_um"] == pytest.approx(-15.0, abs=0.01)


def test_worst_point_inside_area(tmp_path):
    # Ties at both ends of a 30 um strip leave the worst point in the middle.
    shapes = nactive(0, 0, 30, 2) + tie(-2, 0, -1, 2) + tie(31, 0, 32, 2)
    values, _ = figures(write_gds(tmp_path / "strip.gds", shapes))
    assert values["lub_max_distance_um"] == pytest.approx(16.0, abs=0.01)
    assert values["lub_worst_x_um"] == pytest.approx(15.0, abs=0.05)


def test_pactive_in_nwell_is_not_a_tie(tmp_path):
    # The P+ area in NWell is 3 um away, the real tie 9 um.
    shapes = nactive(0, 0, 2, 2) + tie(5, 0, 6, 2) + [(NWELL, (4, -1), (7, 3))] + tie(11, 0, 12, 2)
    values, _ = figures(write_gds(tmp_path / "nwell.gds", shapes))
    assert values["lub_max_distance_um"] == pytest.approx(11.0, abs=0.01)


# M1.e and M2.e

def metal_shapes():
    shapes = list(BASE)
    # Metal1, 0.5 um line with a neighbour 0.30 um away over 4 um
    shapes += [(METAL1, (0, 0), (4, 0.5)), (METAL1, (0, 0.8), (4, 1.0))]
    # Metal1, narrow lines 0.20 um apart, ignored
    shapes += [(METAL1, (10, 0), (15, 0.2)), (METAL1, (10, 0.4), (15, 0.6))]
    # Metal1, wide lines 0.25 um apart over 0.8 um, ignored
    shapes += [(METAL1, (20, 0), (20.8, 0.5)), (METAL1, (20, 0.75), (20.8, 1.25))]
    # Metal2, 0.35 um line 0.26 um from a neighbour, not wide on this layer
    shapes += [(METAL2, (0, 10), (5, 10.35)), (METAL2, (0, 10.61), (5, 10.81))]
    # Metal2, 0.5 um line with a neighbour 0.40 um away over 3 um
    shapes += [(METAL2, (10, 10), (13, 10.5)), (METAL2, (10, 10.9), (13, 11.1))]
    return shapes


def test_wide_space_both_metals(tmp_path):
    values, _ = figures(write_gds(tmp_path / "metal.gds", metal_shapes()))
    assert values["m1_wide_space_min_um"] == pytest.approx(0.30, abs=0.001)
    assert values["m1_wide_space_run_um"] == pytest.approx(4.0, abs=0.001)
    assert values["m1_wide_space_limit_um"] == pytest.approx(0.22)
    assert values["m1_wide_space_margin_um"] == pytest.approx(0.08, abs=0.001)
    assert values["m2_wide_space_min_um"] == pytest.approx(0.40, abs=0.001)
    assert values["m2_wide_space_run_um"] == pytest.approx(3.0, abs=0.001)
    assert values["m2_wide_space_limit_um"] == pytest.approx(0.24)
    assert values["m2_wide_space_margin_um"] == pytest.approx(0.16, abs=0.001)


def test_line_of_035_is_wide_on_metal1(tmp_path):
    shapes = BASE + [(METAL1, (0, 10), (5, 10.35)), (METAL1, (0, 10.61), (5, 10.81))]
    values, _ = figures(write_gds(tmp_path / "m1.gds", shapes))
    assert values["m1_wide_space_min_um"] == pytest.approx(0.26, abs=0.001)
    assert values["m1_wide_space_run_um"] == pytest.approx(5.0, abs=0.001)


def test_shielded_pair_is_skipped(tmp_path):
    # The far neighbour sits behind the near one, so the nearest pair counts.
    shapes = BASE + [(METAL1, (0, 0), (4, 0.5)), (METAL1, (0, 0.9), (4, 1.1)), (METAL1, (0, 1.3), (4, 1.5))]
    values, _ = figures(write_gds(tmp_path / "shield.gds", shapes))
    assert values["m1_wide_space_min_um"] == pytest.approx(0.40, abs=0.001)


def test_no_wide_line(tmp_path):
    shapes = BASE + [(METAL1, (10, 0), (15, 0.2)), (METAL1, (10, 0.4), (15, 0.6))]
    values, text = figures(write_gds(tmp_path / "narrow.gds", shapes))
    for prefix in ("m1", "m2"):
        assert f"{prefix}_wide_space_min_um" not in values
        assert f"{prefix}_wide_space_run_um" not in values
        assert f"{prefix}_wide_space: no " in text
    assert values["m1_wide_space_limit_um"] == pytest.approx(0.22)


# Bad input

def test_missing_file(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert len(result.stderr.strip().splitlines()) == 1


@pytest.mark.parametrize("content", [b"", b"not a stream file\n"], ids=["empty", "garbled"])
def test_unreadable_file(tmp_path, content):
    path = tmp_path / "bad.gds"
    path.write_bytes(content)
    result = run(path)
    assert result.returncode != 0
    assert len(result.stderr.strip().splitlines()) == 1


def test_no_cell(tmp_path):
    path = tmp_path / "nocell.gds"
    gdstk.Library().write_gds(str(path))
    assert run(path).returncode != 0


@pytest.mark.parametrize("shapes", [tie(0, 0, 1, 1), nactive(0, 0, 1, 1)], ids=["no_nactive", "no_tie"])
def test_missing_device_layers(tmp_path, shapes):
    result = run(write_gds(tmp_path / "part.gds", shapes + [(METAL1, (0, 0), (4, 0.5))]))
    assert result.returncode != 0
    assert len(result.stderr.strip().splitlines()) == 1
