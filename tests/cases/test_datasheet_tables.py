"""Known-answer tests of the datasheet's row tables (tools/datasheet_tables.py)."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import datasheet_tables as dt  # noqa: E402

GAIN = {"name": "gain_lp", "figure": "conv.gain_db", "min": 8, "unit": "dB"}
NOISE = {"name": "nf_dsb_lp", "figure": "model.nf_dsb_db", "max": 22, "unit": "dB", "stretch": True}
OFFSET = {"name": "mismatch_offset_lp", "figure": "conv.offset_mv", "min": -40, "max": 40, "unit": "mV"}


def write_values(folder, lines):
    spec = folder / "spec"
    spec.mkdir()
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in lines))
    return folder


@pytest.mark.parametrize("values,expected", [
    ([9.0, 10.0], 9.0), ([10.0, 9.0], 9.0)])
def test_least_margin_under_a_minimum(values, expected):
    assert dt.worst(GAIN, values) == expected


@pytest.mark.parametrize("values,expected", [
    ([12.0, 10.0], 12.0), ([10.0, 12.0], 12.0)])
def test_least_margin_under_a_maximum(values, expected):
    assert dt.worst(NOISE, values) == expected


@pytest.mark.parametrize("values,expected", [
    ([-3.0, 2.0], -3.0), ([2.0, -3.0], -3.0), ([1.0, 2.5], 2.5)])
def test_least_margin_within_a_window(values, expected):
    assert dt.worst(OFFSET, values) == expected


def test_limits_in_words():
    assert dt.limit_text(GAIN) == "at least 8 dB"
    assert dt.limit_text(NOISE) == "at most 22 dB"
    assert dt.limit_text(OFFSET) == "within 40 mV"
    assert dt.limit_text({"min": 1.8, "max": 2.2}) == "1.8 to 2.2"


def test_source_follows_the_bench():
    assert dt.source(NOISE) == "model"
    assert dt.source(GAIN) == "every cell extracted"


def test_worst_corner_and_samples(tmp_path):
    folder = write_values(tmp_path, [
        "gain_lp,typical range_hl=0.0,11.3,dB,schematic",
        "gain_lp,slow_hot range_hl=0.0,10.2,dB,schematic",
        "gain_lp,fast_hot range_hl=0.0,10.6,dB,schematic",
        "mismatch_offset_lp,slow_cold range_hl=0.0 sample 1,2.8,mV,schematic",
        "mismatch_offset_lp,slow_cold range_hl=0.0 sample 2,-3.1,mV,schematic",
    ])
    values = dt.read_values(folder)
    lines = {(name, label): cells for name, label, cells, _, _ in dt.table_lines([GAIN, OFFSET], values)}
    assert lines[("gain_lp", "LP")]["slow_hot"] == "10.2"
    assert lines[("gain_lp", "LP")]["slow_cold"] == "-"
    assert lines[("mismatch_offset_lp", "LP")]["slow_cold"] == "-3.1 (worst of 2)"
    table = dt.markdown([GAIN], values, "a run")
    assert "| gain_lp (dB) | 11.3 | 10.2 (slow_hot) | - | - | at least 8 dB | every cell extracted |" in table
    assert "a run" in table.splitlines()[0]


def test_a_row_with_no_value_fails(tmp_path):
    folder = write_values(tmp_path, ["gain_lp,typical range_hl=0.0,11.3,dB,schematic"])
    with pytest.raises(dt.TableError, match="nf_dsb_lp has no value"):
        dt.table_lines([GAIN, NOISE], dt.read_values(folder))


def test_a_garbled_value_fails(tmp_path):
    folder = write_values(tmp_path, ["gain_lp,typical range_hl=0.0,eleven,dB,schematic"])
    with pytest.raises(dt.TableError, match="no number"):
        dt.read_values(folder)


def test_an_unread_place_fails(tmp_path):
    folder = write_values(tmp_path, ["gain_lp,typical, range_hl 0,11.3,dB,schematic"])
    with pytest.raises(dt.TableError):
        dt.read_values(folder)


def test_a_missing_run_fails(tmp_path):
    with pytest.raises(dt.TableError, match="no such file"):
        dt.read_values(tmp_path)


def test_an_empty_run_fails(tmp_path):
    with pytest.raises(dt.TableError, match="no values"):
        dt.read_values(write_values(tmp_path, []))


def test_every_locked_row_is_read():
    names = {row["name"] for row in dt.rows_of("signoff/sylmix.toml")}
    assert {"gain_lp", "iip3_hl", "model_gain_agreement", "nf_dsb_lp", "range_current_ratio"} <= names


def test_conditions_with_units_keep_apart(tmp_path):
    folder = write_values(tmp_path, [
        "gain_lp_iref,typical iref=18u range_hl=0,11.4,dB,schematic",
        "gain_lp_iref,typical iref=22u range_hl=0,12.1,dB,schematic",
        "gain_lp_iref,fast_cold iref=18u range_hl=0,10.6,dB,schematic",
    ])
    row = {"name": "gain_lp_iref", "figure": "conv.gain_db", "min": 8, "unit": "dB"}
    lines = {label: cells for _, label, cells, _, _ in dt.table_lines([row], dt.read_values(folder))}
    assert lines["LP, iref=18u"]["fast_cold"] == "10.6"
    assert lines["LP, iref=22u"]["typical"] == "12.1"
    assert "10.6 (fast_cold iref=18u)" in dt.markdown([row], dt.read_values(folder), "a run")


def test_a_garbled_condition_fails(tmp_path):
    folder = write_values(tmp_path, ["gain_lp_iref,typical iref=1.8.u range_hl=0,11.4,dB,schematic"])
    with pytest.raises(dt.TableError):
        dt.read_values(folder)
