import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import op_table  # noqa: E402

DEVICES = [
    ("xdut.xcore.xsw.xm3", "sg13_lv_nmos", {"w": "160u", "l": "0.25u", "ng": "16"}),
    ("xdut.xbias.xsw_sink", "sg13_lv_pmos", {"w": "40u", "l": "0.13u", "ng": "4"}),
]


def figures(**changes):
    """One range's printed figures: the switch at 338.4 uA and gm/ID 20, the range switch off."""
    values = {name: 0.5 for name in op_table.printed_names(DEVICES)}
    values.update({"xdut_xcore_xsw_xm3_ids": 338.4e-6, "xdut_xcore_xsw_xm3_gm": 6.768e-3,
                   "xdut_xcore_xsw_xm3_vds": 0.478, "xdut_xcore_xsw_xm3_vdss": 0.124,
                   "xdut_xbias_xsw_sink_ids": -2e-11, "xdut_xbias_xsw_sink_gm": 1e-10,
                   "cap_out_p_ff": 640.0, "cap_out_n_ff": 640.0, "cap_across_ff": 102.0, "cap_rfn_ff": 294.0})
    values.update(changes)
    return values


def write_run(root, corner, range_hl, values, extra=()):
    folder = op_table.run_folder(root, corner, range_hl)
    folder.mkdir(parents=True)
    lines = ["Note: Simulation executed from .control section", "No. of Data Rows : 1"]
    lines += [f"{name} = {value:.6e}" if isinstance(value, float) else f"{name} = {value}"
              for name, value in values.items()]
    (folder / "op.log").write_text("\n".join(lines + list(extra)) + "\n")


def read_runs(root, corner):
    names = op_table.printed_names(DEVICES)
    return {hl: op_table.read_log(op_table.run_folder(root, corner, hl) / "op.log", names) for hl in (0, 1)}


def node_line(text, label):
    lines = [line for line in text.splitlines() if line.startswith(label)]
    assert len(lines) == 1, label
    return lines[0][len(label):].split()


def test_known_tables_from_a_run_folder(tmp_path):
    write_run(tmp_path, "typical", 0, figures())
    write_run(tmp_path, "typical", 1, figures(cap_out_p_ff=650.0, cap_out_n_ff=650.0))
    text = op_table.render("typical", DEVICES, read_runs(tmp_path, "typical"), "xc_if")
    switch = node_line(text, "xcore.xsw.xm3")
    assert switch[:6] == ["160/0.25/16", "338.4", "20.0", "0.478", "0.124", "338.4"]
    assert node_line(text, "xbias.xsw_sink")[1:3] == ["0.0", "off"]
    assert node_line(text, "load node capacitance, differential, at 60 MHz (fF, xc_if counted twice)") == \
        ["640", "650"]
    assert node_line(text, "load node capacitance, differential, at 60 MHz, without xc_if (fF)") == \
        ["436", "446"]
    assert node_line(text, "RF node capacitance at 2.44 GHz (fF)") == ["294", "294"]
    assert "sylmix_core holds 1 transistors with 16 fingers in all." in text


@pytest.mark.parametrize("p,n", [(630.0, 640.0), (640.0, 630.0)])
def test_the_larger_load_node_sets_the_figure(p, n):
    values = figures(cap_out_p_ff=p, cap_out_n_ff=n)
    assert op_table.load_capacitance(values) == pytest.approx((640.0, 436.0))


def test_the_capacitor_across_the_loads_is_found_through_the_top_cell():
    cells = {
        "sylmix": (["vdd", "vss"], [("xcpl", ["vss", "out_p", "out_n"], "sylmix_coupling", {}),
                                    ("xcore", ["out_p", "out_n"], "sylmix_core", {})]),
        "sylmix_coupling": (["vss", "a", "b"], [("xc_rf", ["a", "vss"], "cap_cmim", {"w": "80u", "l": "80u"}),
                                                ("xc_if", ["a", "b"], "cap_cmim", {"w": "8.2u", "l": "8.2u"})]),
        "sylmix_core": (["out_p", "out_n"], []),
    }
    assert op_table.load_capacitor(cells) == ("xcpl.xc_if", {"w": "8.2u", "l": "8.2u"})
    cells["sylmix_core"][1].append(("xc_spare", ["out_n", "out_p"], "cap_cmim", {"w": "2u", "l": "2u"}))
    with pytest.raises(op_table.OpError, match="2 capacitors across the load nodes"):
        op_table.load_capacitor(cells)
    del cells["sylmix_coupling"][1][1]
    del cells["sylmix_core"][1][0]
    with pytest.raises(op_table.OpError, match="0 capacitors across the load nodes"):
        op_table.load_capacitor(cells)


@pytest.mark.parametrize("name,text", [
    ("cap_out_n_ff", None),
    ("cap_out_n_ff", "nan"),
    ("cap_across_ff", "1.02e+02x"),
    ("xdut_xcore_xsw_xm3_gm", "inf"),
])
def test_a_missing_or_garbled_figure_fails(tmp_path, name, text):
    values = figures()
    if text is None:
        del values[name]
    else:
        values[name] = text
    write_run(tmp_path, "slow_hot", 0, values)
    write_run(tmp_path, "slow_hot", 1, figures())
    with pytest.raises(op_table.OpError, match=name):
        read_runs(tmp_path, "slow_hot")


def test_a_figure_printed_twice_fails(tmp_path):
    write_run(tmp_path, "typical", 0, figures(), extra=["cap_rfn_ff = 3.0e+02"])
    with pytest.raises(op_table.OpError, match="cap_rfn_ff printed 2 times"):
        read_runs(tmp_path, "typical")


def test_a_run_without_its_log_fails(tmp_path):
    write_run(tmp_path, "typical", 0, figures())
    with pytest.raises(op_table.OpError, match="no log"):
        read_runs(tmp_path, "typical")
