import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import mismatch_tail  # noqa: E402


def write(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    return str(path)


def run(corner, values):
    return mismatch_tail.tail(mismatch_tail.read_values(values), corner, values)


def test_known_tail(tmp_path):
    values = write(tmp_path / "values.csv", [
        "gain_lp,slow_hot range_hl=0,10.0,dB,schematic",
        "mismatch_gain_lp,slow_hot sample 1,9.0,dB,schematic",
        "mismatch_gain_lp,slow_hot sample 2,11.0,dB,schematic",
        "mismatch_gain_lp,slow_hot range_hl=0.0 sample 3,7.0,dB,schematic",
        "mismatch_gain_lp,slow_hot range_hl=1.0 sample 4,1.0,dB,schematic",
        "gain_lp,slow_cold range_hl=0,12.0,dB,schematic",
        "mismatch_gain_lp,slow_cold sample 1,1.0,dB,schematic",
        "mismatch_gain_lp,slow_cold sample 2,1.0,dB,schematic",
        "gain_lp_iref,slow_hot iref=22u range_hl=0,3.0,dB,schematic",
    ])
    figures = run("slow_hot", values)
    assert figures["samples"] == 3
    assert figures["least_db"] == pytest.approx(7.0)
    assert figures["mean_db"] == pytest.approx(9.0)
    assert figures["spread_db"] == pytest.approx(2.0)
    assert figures["mean_less_nominal_db"] == pytest.approx(-1.0)


def test_least_in_either_order(tmp_path):
    for order in ((8.5, 9.5), (9.5, 8.5)):
        values = write(tmp_path / "values.csv", [
            "gain_lp,slow_cold range_hl=0,10.0,dB,schematic",
            f"mismatch_gain_lp,slow_cold sample 1,{order[0]},dB,schematic",
            f"mismatch_gain_lp,slow_cold sample 2,{order[1]},dB,schematic",
        ])
        assert run("slow_cold", values)["least_db"] == pytest.approx(8.5)


@pytest.mark.parametrize("lines", [
    [],
    ["mismatch_gain_lp,slow_hot sample 1,9.0,dB,schematic", "mismatch_gain_lp,slow_hot sample 2,9.0,dB,schematic"],
    ["gain_lp,slow_hot range_hl=0,10.0,dB,schematic", "mismatch_gain_lp,slow_hot sample 1,9.0,dB,schematic"],
    ["gain_lp,slow_hot range_hl=0,10.0,dB,schematic", "mismatch_gain_lp,slow_hot sample 1,9.0,dB,schematic",
     "mismatch_gain_lp,slow_hot sample 2,nan,dB,schematic"],
    ["gain_lp,slow_hot range_hl=0,10.0,dB,schematic", "mismatch_gain_lp,slow_hot sample 1,9.0,dB,schematic",
     "mismatch_gain_lp,slow_hot sample 2,9 dB,dB,schematic"],
])
def test_short_or_garbled_fails(tmp_path, lines):
    values = write(tmp_path / "values.csv", lines)
    with pytest.raises(mismatch_tail.TailError):
        run("slow_hot", values)


def test_command_fails_without_its_file(tmp_path):
    done = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "mismatch_tail.py"), "slow_hot",
                           str(tmp_path / "missing.csv")], capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stdout == ""
