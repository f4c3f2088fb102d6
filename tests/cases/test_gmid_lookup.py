import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tools"))
import gmid_sweep  # noqa: E402

DEVICE = "sg13_lv_nmos"


def synthetic_table():
    # gm/ID rises from 20 to a peak of 25 at VGS = 0.3 V, then falls linearly to 7.
    # On the falling side ID/W and fT are exponential in gm/ID and VGS is linear,
    # so the lookup there has an exact answer.
    vgs = np.round(np.arange(121) * 0.01, 3)
    gm_id = np.where(vgs <= 0.3, 20 + 5 * vgs / 0.3, 25 - 20 * (vgs - 0.3))
    id_w = np.where(vgs <= 0.3, 1e-3 * np.exp(vgs), 50 * np.exp(-0.3 * (gm_id - 10)))
    ft_hz = np.where(vgs <= 0.3, 1e6, 40e9 * np.exp(-0.1 * (gm_id - 10)))
    gm_gds = np.where(vgs <= 0.3, 100.0, 2 * gm_id)
    rows = len(vgs)
    table = {
        "device": np.array([DEVICE] * rows),
        "l_um": np.full(rows, 0.13),
        "vgs": vgs,
        "gm_id": gm_id,
        "id_w": id_w,
        "ft_hz": ft_hz,
        "gm_gds": gm_gds,
    }
    other = {key: value.copy() for key, value in table.items()}
    other["l_um"] = np.full(rows, 0.5)
    other["id_w"] = 10 * other["id_w"]
    return {key: np.concatenate([table[key], other[key]]) for key in table}


def expected(gm_id):
    return {
        "id_w": 50 * np.exp(-0.3 * (gm_id - 10)),
        "ft_hz": 40e9 * np.exp(-0.1 * (gm_id - 10)),
        "gm_gds": 2 * gm_id,
        "vgs": 0.3 + (25 - gm_id) / 20,
    }


@pytest.mark.parametrize("gm_id", [22.0, 21.37, 15.0, 10.0, 7.5])
def test_lookup_strong_inversion_branch(gm_id):
    result = gmid_sweep.lookup(DEVICE, 0.13, gm_id, table=synthetic_table())
    for key, value in expected(gm_id).items():
        assert result[key] == pytest.approx(value, rel=1e-3), key


def test_lookup_selects_length(monkeypatch):
    monkeypatch.setattr(gmid_sweep, "load", lambda device: synthetic_table())
    short = gmid_sweep.lookup(DEVICE, 0.13, 15.0)
    long = gmid_sweep.lookup(DEVICE, 0.5, 15.0)
    assert long["id_w"] == pytest.approx(10 * short["id_w"], rel=1e-6)


def test_lookup_out_of_range():
    table = synthetic_table()
    with pytest.raises(ValueError):
        gmid_sweep.lookup(DEVICE, 0.13, 26.0, table=table)
    with pytest.raises(ValueError):
        gmid_sweep.lookup(DEVICE, 0.13, 5.0, table=table)
    with pytest.raises(ValueError):
        gmid_sweep.lookup(DEVICE, 0.25, 15.0, table=table)


def test_missing_table_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(gmid_sweep, "OUT_DIR", tmp_path)
    with pytest.raises(FileNotFoundError):
        gmid_sweep.load(DEVICE)
    with pytest.raises(FileNotFoundError):
        gmid_sweep.lookup(DEVICE, 0.13, 15.0)
