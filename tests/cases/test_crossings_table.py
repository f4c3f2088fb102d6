import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import crossings_table  # noqa: E402

CORNER = {"name": "slow_cold_bcs", "process": "ss", "vdd": 1.08, "temp": -40, "res": "bcs"}
HEADROOM = {"m1": 60.0, "m2": 40.0, "m3": 380.0, "m4": 380.0, "sink_p": 300.0, "sink_n": 300.0}
STEERED = {("m1", "p"): 200.0, ("m2", "p"): 100.0, ("m3", "p"): 230.0,
           ("m1", "n"): 200.0, ("m2", "n"): 100.0, ("m4", "n"): 230.0}

VALUES = {
    "conv": ["gain_lp,{c} range_hl=0,10.0,dB", "function,{c} range_hl=0,10.0,dB", "function,{c} range_hl=1,6.0,dB",
             "power_lp,{c} range_hl=0,1.15,mW", "power_hl,{c} range_hl=1,1.82,mW",
             "gain_lp_iref,{c} iref=18u range_hl=0,9.6,dB", "gain_lp_iref,{c} iref=22u range_hl=0,10.5,dB",
             "mismatch_gain_lp,{c} sample 1,2.0,dB"],
    "s11": ["s11,{c} range_hl=0.0,-11.0,dB", "s11,{c} range_hl=1,-13.5,dB"],
    "compress": ["compression_hl,{c} range_hl=1,-0.05,dB"],
    "ranges": ["range_current_ratio,{c},1.97,", "range_if_cm,{c},-8.0,mV", "headroom,{c},{least},mV"],
}


def headroom_lines(hl_shift=0.0, balanced=HEADROOM, steered=STEERED):
    """The ranges bench's headroom figures; HL reads hl_shift higher than LP."""
    lines = []
    for band, shift in (("lp", 0.0), ("hl", hl_shift)):
        lines += [f"headroom_{device}_{band}_mv = {value + shift:.10e}" for device, value in balanced.items()]
        lines += [f"headroom_{device}_{band}_steer_{side}_mv = {value + shift:.10e}"
                  for (device, side), value in steered.items()]
    least = min(min(balanced.values()), min(steered.values())) + min(0.0, hl_shift)
    return lines + [f"headroom_min_mv = {least:.10e}"], least


def run_folder(root, balanced=HEADROOM, change=None, extra=(), log=True):
    """A made-up crossings run: every bench's values.csv, and the ranges bench's run.log."""
    lines, least = headroom_lines(5.0, balanced)
    for bench, records in VALUES.items():
        folder = root / f"crossings.sim.{bench}" / "spec"
        folder.mkdir(parents=True)
        text = [record.format(c=CORNER["name"], least=f"{least:g}") for record in records]
        if change:
            text = [change(record) for record in text]
        if bench == "compress":
            text += list(extra)
        (folder / "values.csv").write_text("row,where,value,unit,netlist\n"
                                           + "".join(f"{record},schematic\n" for record in text))
    if log:
        path = root / "crossings.sim.ranges" / "spec" / "ranges" / CORNER["name"] / "run.log"
        path.parent.mkdir(parents=True)
        path.write_text("Circuit: Sylmix ranges\n" + "\n".join(lines) + "\n")
    return root


@pytest.fixture(scope="module")
def rows():
    _corners, rows = crossings_table.read_config(crossings_table.CONFIG)
    return rows


def test_known_lines_from_a_run_folder(tmp_path, rows):
    lines, others = crossings_table.build_lines(run_folder(tmp_path), [CORNER], rows)
    lp, hl = lines
    assert (lp["range"], lp["gain"], lp["power"], lp["s11"], lp["change"]) == ("LP", 10.0, 1.15, -11.0, None)
    assert (hl["range"], hl["gain"], hl["power"], hl["s11"], hl["change"]) == ("HL", 6.0, 1.82, -13.5, -0.05)
    assert lp["ratio"] == hl["ratio"] == 1.97 and lp["cm_shift"] == -8.0
    assert lp["headroom"] == (40.0, "M2") and hl["headroom"] == (45.0, "M2")
    assert lp["missed"] == hl["missed"] == [] and lp["aims"] == hl["aims"] == []

    # the iref rows keep apart from gain_lp and from each other, and the samples stay out
    assert [(o["row"], o["settings"], o["value"]) for o in others] == [
        ("gain_lp_iref", (("iref", "18u"), ("range_hl", "0")), 9.6),
        ("gain_lp_iref", (("iref", "22u"), ("range_hl", "0")), 10.5),
    ]
    text = crossings_table.render(lines, others, [CORNER], rows)
    assert "     - 40.0 (M2)" in text and "     - iref=22u, range_hl=0" in text


@pytest.mark.parametrize("m1,m2,device", [(40.0, 50.0, "M1"), (50.0, 40.0, "M2")])
def test_the_least_headroom_in_either_order(tmp_path, rows, m1, m2, device):
    balanced = dict(HEADROOM, m1=m1, m2=m2)
    lines, _others = crossings_table.build_lines(run_folder(tmp_path, balanced), [CORNER], rows)
    assert lines[0]["headroom"] == (40.0, device)
    assert lines[1]["headroom"] == (45.0, device)


def test_a_steered_figure_can_set_the_headroom(tmp_path, rows, monkeypatch):
    monkeypatch.setitem(STEERED, ("m3", "p"), 20.0)
    lines, _others = crossings_table.build_lines(run_folder(tmp_path), [CORNER], rows)
    assert lines[0]["headroom"] == (20.0, "M3 steered")


def test_a_missed_row_is_named_on_its_line(tmp_path, rows):
    folder = run_folder(tmp_path, change=lambda record: record.replace("s11,slow_cold_bcs range_hl=1,-13.5",
                                                                      "s11,slow_cold_bcs range_hl=1,-7.5"))
    lines, _others = crossings_table.build_lines(folder, [CORNER], rows)
    assert lines[0]["missed"] == [] and lines[1]["missed"] == ["s11"]
    assert lines[1]["aims"] == ["S11"]


@pytest.mark.parametrize("old,new,message", [
    ("-11.0,dB", "-11.0 dB,dB", "is '-11.0 dB'"),
    ("-11.0,dB", "nan,dB", "is nan"),
    ("s11,slow_cold_bcs range_hl=0.0", "s11,slow_cold_bcs range_hl", "unread place"),
    ("power_hl,", "power_high,", "no configuration holds"),
    ("headroom,slow_cold_bcs,40", "headroom,slow_cold_bcs,30", "headroom_min_mv is 30"),
    ("range_if_cm,slow_cold_bcs,", "range_if_cm,slow_cold_bcs vdd=1.08,", "no figure for if_cm_diff_mv"),
])
def test_a_garbled_or_missing_value_fails(tmp_path, rows, old, new, message):
    folder = run_folder(tmp_path, change=lambda record: record.replace(old, new))
    with pytest.raises(crossings_table.TableError, match=message):
        crossings_table.build_lines(folder, [CORNER], rows)


@pytest.mark.parametrize("record,message", [
    ("compression_hl,slow_hot range_hl=1,-0.05,dB", "which is no crossing"),
    ("compression_hl,slow_cold_bcs range_hl=1.0,-0.25,dB", "twice"),
])
def test_a_stray_value_fails(tmp_path, rows, record, message):
    with pytest.raises(crossings_table.TableError, match=message):
        crossings_table.build_lines(run_folder(tmp_path, extra=[record]), [CORNER], rows)


def test_a_garbled_headroom_line_fails(tmp_path, rows):
    folder = run_folder(tmp_path)
    log = folder / "crossings.sim.ranges" / "spec" / "ranges" / CORNER["name"] / "run.log"
    log.write_text(log.read_text().replace("headroom_m3_hl_mv = ", "headroom_m3_hl_mv = x"))
    with pytest.raises(crossings_table.TableError, match="is no number"):
        crossings_table.build_lines(folder, [CORNER], rows)


def test_a_run_without_its_headroom_log_fails(tmp_path, rows):
    with pytest.raises(crossings_table.TableError, match="headroom_m1_lp_mv at slow_cold_bcs"):
        crossings_table.build_lines(run_folder(tmp_path, log=False), [CORNER], rows)


def test_the_command_fails_on_an_empty_folder(tmp_path):
    done = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "crossings_table.py"), str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stdout == ""
    assert "no figure for" in done.stderr
