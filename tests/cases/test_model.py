"""Known-answer tests of the model's equations (model/sylmix_model.py) and of the model bench's
reading of ngspice output (benches/model.py)."""
import copy
import importlib.util
import json
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)

from model import sylmix_model as sm  # noqa: E402

_spec = importlib.util.spec_from_file_location("model_bench", os.path.join(ROOT, "benches", "model.py"))
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

Y0 = 0.02                       # RF transadmittance into the switches (S)
EDGE = 0.002                    # width of the steering edge (V), far below the LO swing
SWING = 0.25                    # LO swing at the gates (V)
IF_GAIN = 1.5                   # IF volts per volt of EMF
A1 = 0.02                       # linear term of the transconductor (S)
CUBIC = -5.0                    # its a3/a1 (1/V^2)
TONE = 1e-3                     # two-tone EMF (V), small enough that 9/4 a3 A^2 is 1e-5 of a1
F_LO = 2.38e9
F_IF = 60e6


def two_tone(a1, a3, amplitude, phase_1=0.0, phase_2=0.0):
    """Fundamentals and IM3 products of y = a1 x + a3 x^3 driven by two equal tones."""
    fundamental = a1 * amplitude + 9.0 / 4.0 * a3 * amplitude ** 3
    im3 = 3.0 / 4.0 * a3 * amplitude ** 3
    return (fundamental * np.exp(1j * phase_1), fundamental * np.exp(1j * phase_2),
            im3 * np.exp(1j * (2 * phase_1 - phase_2)), im3 * np.exp(1j * (2 * phase_2 - phase_1)))


def noise_source_only(gain=3.0, temperature=290.0, harmonics=(1,)):
    """RF noise where the 50 ohm source is the only noise, at the run's temperature."""
    density = math.sqrt(4 * sm.BOLTZMANN * temperature * sm.R_SOURCE)
    freq = [f for k in harmonics for f in (k * F_LO - F_IF, k * F_LO + F_IF)]
    return {"rf_noise_freq": np.array(freq), "rf_noise_out": np.full(len(freq), density * gain),
            "rf_noise_in": np.full(len(freq), density), "temperature": temperature}


def hard_switched():
    """Switches with a sharp steering edge, a linear IF with gain IF_GAIN, one cubic term."""
    vd = np.linspace(-0.3, 0.3, 601)
    steer = np.tanh(vd / EDGE)
    t1, t2, low, high = two_tone(A1, A1 * CUBIC, TONE)
    params = {
        "lo_swing": SWING, "lo_frequency": F_LO, "vd": vd,
        "y_p": Y0 * (1 + steer) / 2 + 0j, "y_n": Y0 * (1 - steer) / 2 + 0j,
        "dc_p": 1e-3 * (1 + steer) / 2, "dc_n": 1e-3 * (1 - steer) / 2,
        "two_tone_emf": TONE, "tone_1": t1, "tone_2": t2, "im3_low": low, "im3_high": high,
        "if_emf": 0.03, "if_out": [IF_GAIN * 0.03 + 0j, IF_GAIN * 0.03 + 0j],
        "if_load": [2 * IF_GAIN * 0.03 + 0j, 2 * IF_GAIN * 0.03 + 0j],
        "if_im3_low": 0j, "if_im3_high": 0j,
        "if_noise_vd": np.linspace(0.0, 0.3, 11), "if_noise_parts": [{"bleed": 0.0} for _ in range(11)],
        "range_hl": 1, "load_drop": 0.3, "bleed_current": 1e-4, "bleed_gm": 2e-3,
        "mismatch": {"spread": {"switch": (1e-4, 0.0), "follower": (1e-4, 0.0), "sink": (1e-4, 0.0),
                                "bleed": (1e-4, 0.0), "res": (1e-3, 0.0)},
                     "counts": {"switch": 32, "follower": 24, "sink": 8, "bleed": 2, "load": 20},
                     "gm": {"switch": 1e-3, "follower": 1e-3, "sink": 1e-3, "bleed": 1e-3}},
    }
    params.update(noise_source_only())
    return params


# conversion and gain

def test_hard_switching_converts_two_over_pi():
    assert abs(sm.conversion(hard_switched())) == pytest.approx(2 / math.pi * Y0, rel=5e-3)


def test_hard_switching_has_no_even_harmonic():
    assert abs(sm.conversion(hard_switched(), k=2)) < 1e-3 * Y0


def test_third_harmonic_is_a_third_of_the_first():
    params = hard_switched()
    assert abs(sm.conversion(params, k=3)) / abs(sm.conversion(params)) == pytest.approx(1 / 3, rel=1e-2)


def test_gain_is_twice_the_if_volts_per_emf():
    assert sm.gain_db(hard_switched()) == pytest.approx(20 * math.log10(2 * IF_GAIN), abs=1e-9)


def test_gain_takes_out_the_load_blocks_own_compression():
    params = hard_switched()
    fundamental = IF_GAIN * 0.03 * (1 + 9 / 4 * -2.0 * 0.03 ** 2)
    im3 = IF_GAIN * 0.03 * 3 / 4 * -2.0 * 0.03 ** 2
    params.update(if_out=[fundamental + 0j, fundamental + 0j], if_im3_low=im3 + 0j, if_im3_high=im3 + 0j)
    assert sm.gain_db(params) == pytest.approx(20 * math.log10(2 * IF_GAIN), abs=1e-3)


# third-order terms

def test_cubic_of_the_transconductor():
    assert sm.transconductor_cubic(hard_switched()).real == pytest.approx(CUBIC, rel=1e-3)


def test_cubic_does_not_hang_on_the_tones_phases():
    params = hard_switched()
    t1, t2, low, high = two_tone(A1, A1 * CUBIC, TONE, phase_1=0.7, phase_2=-1.2)
    params.update(tone_1=t1, tone_2=t2, im3_low=low, im3_high=high)
    assert sm.transconductor_cubic(params) == pytest.approx(CUBIC, rel=1e-3)


def test_iip3_of_a_known_cubic():
    # |a3/a1| = 5 /V^2: A = sqrt(4/3/5) = 0.516 V EMF, (A/2)^2/(2 x 50 ohm) = 0.667 mW
    assert sm.iip3_dbm(hard_switched()) == pytest.approx(10 * math.log10(2 / 3), abs=2e-3)


def test_p1db_lies_9_6_db_under_iip3_for_one_compressive_stage():
    params = hard_switched()
    assert sm.iip3_dbm(params) - sm.p1db_dbm(params) == pytest.approx(9.636, abs=0.01)


def load_block_with_cubic(params, cubic):
    """IF tones of a load block whose own a3/a1, per volt^2 of EMF, is `cubic`."""
    emf = params["if_emf"]
    ratio = 3.0 / 4.0 * cubic * emf ** 2
    params.update(if_out=[1.0 + 0j, 1.0 + 0j], if_im3_low=ratio + 0j, if_im3_high=ratio + 0j)


def test_cascade_adds_the_stages_cubics():
    params = hard_switched()
    load_block_with_cubic(params, CUBIC)
    assert sm.cubic(params).real == pytest.approx(2 * CUBIC, rel=1e-3)
    assert sm.iip3_dbm(params) == pytest.approx(10 * math.log10(2 / 3) - 10 * math.log10(2), abs=0.01)


def test_expanding_stages_give_no_p1db():
    params = hard_switched()
    t1, t2, low, high = two_tone(A1, -A1 * CUBIC, TONE)
    params.update(tone_1=t1, tone_2=t2, im3_low=low, im3_high=high)
    with pytest.raises(sm.ModelError, match="no 1 dB"):
        sm.p1db_dbm(params)


def test_an_expanding_load_block_holds_the_p1db_back():
    params = hard_switched()
    alone = sm.p1db_dbm(params)
    load_block_with_cubic(params, -CUBIC / 2)
    assert sm.p1db_dbm(params) > alone + 1.0


def test_cancelling_stages_give_no_iip3():
    params = hard_switched()
    load_block_with_cubic(params, -sm.transconductor_cubic(params))
    with pytest.raises(sm.ModelError, match="no third-order term"):
        sm.iip3_dbm(params)


def test_two_tones_compress_three_times_as_much_as_one():
    # each fundamental loses 9/4 a3/a1 A^2 with two tones against 3/4 with one
    params = hard_switched()
    emf = sm.emf_of_dbm(-25.0)
    expected = 20 * math.log10(2 * IF_GAIN) + 20 * math.log10(1 + 9 / 4 * CUBIC * emf ** 2)
    assert sm.two_tone_gain_db(params, -25.0) == pytest.approx(expected, abs=1e-4)
    single = sm.compression_db(params, -40.0)
    assert sm.two_tone_gain_db(params, -40.0) - sm.gain_db(params) == pytest.approx(3 * single, rel=1e-2)


def test_compression_is_small_far_below_p1db():
    params = hard_switched()
    p1db = sm.p1db_dbm(params)
    assert sm.compression_db(params, p1db) == pytest.approx(-1.0, abs=1e-6)
    assert -0.11 < sm.compression_db(params, p1db - 10) < -0.09


# offset

def test_follower_offset():
    params = hard_switched()
    params["mismatch"]["spread"]["follower"] = (1e-4, 1e-6)
    params["if_load"] = list(params["if_out"])
    # one sigma of each finger's current over gm, sqrt(2) for the pair, 12 fingers a side
    assert sm.offset_sigma_mv(params) == pytest.approx(1e3 * math.sqrt(2) * 1e-3 / math.sqrt(12), rel=1e-9)


def test_load_offset_follows_the_range():
    params = hard_switched()
    params["mismatch"]["spread"]["res"] = (1e-3, 1e-5)
    params["if_load"] = list(params["if_out"])
    high = sm.offset_sigma_mv(params)
    assert high == pytest.approx(1e3 * math.sqrt(2) * 0.01 / math.sqrt(10) * 0.3, rel=1e-9)
    params["range_hl"] = 0
    assert sm.offset_sigma_mv(params) == pytest.approx(high * math.sqrt(2), rel=1e-9)


def test_switch_offset_takes_sixteen_fingers_a_side():
    # a linear DC steering edge of 0.1 V: the LO spends 2/pi asin(0.1/0.25) of its period on it
    params = hard_switched()
    params["mismatch"]["spread"]["switch"] = (1e-4, 1e-6)
    params["if_load"] = list(params["if_out"])
    edge = np.clip(params["vd"] / 0.1, -1.0, 1.0)
    params["dc_p"], params["dc_n"] = 1e-3 * (1 + edge) / 2, 1e-3 * (1 - edge) / 2
    steer = 1e-3 / 0.1 * 2 / math.pi * math.asin(0.1 / SWING)
    z_if = IF_GAIN * math.pi / (2 * Y0)
    # with the array's two dummies counted, 17 a side would read 3 % low
    expected = 1e3 * math.sqrt(2) * 1e-3 / math.sqrt(16) * steer * z_if
    assert sm.offset_sigma_mv(params) == pytest.approx(expected, rel=1e-3)


def test_bleed_offset_at_the_bleeds_own_gm():
    # one device a side: 1 uA over 1 mS is 1 mV at the gate, sqrt(2) for the pair, 2 mS at the
    # operating point, into the loads of the hard-switched mixer with a buffer gain of one
    params = hard_switched()
    params["mismatch"]["spread"]["bleed"] = (1e-4, 1e-6)
    params["if_load"] = list(params["if_out"])
    z_if = IF_GAIN * math.pi / (2 * Y0)
    expected = 1e3 * math.sqrt(2) * 1e-3 * 2e-3 * z_if
    assert sm.offset_terms(params)["bleeds"] * 1e3 == pytest.approx(expected, rel=1e-3)
    assert sm.offset_sigma_mv(params) == pytest.approx(expected, rel=1e-3)


def test_bleeds_that_are_off_add_no_offset():
    params = hard_switched()
    params["mismatch"]["spread"]["bleed"] = (1e-4, 1e-6)
    params.update(bleed_current=0.9e-6, bleed_gm=3e-5)
    assert sm.offset_terms(params)["bleeds"] == 0.0
    params["bleed_current"] = 1.1e-6
    assert sm.offset_terms(params)["bleeds"] > 0.0


@pytest.mark.parametrize("name,value", [("bleed_current", None), ("bleed_gm", None), ("bleed_gm", float("nan"))])
def test_a_missing_or_garbled_bleed_figure_is_an_error(name, value):
    params = hard_switched()
    if value is None:
        del params[name]
    else:
        params[name] = value
    with pytest.raises(sm.ModelError, match=name):
        sm.offset_sigma_mv(params)


def test_a_missing_bleed_spread_is_an_error():
    params = hard_switched()
    del params["mismatch"]["spread"]["bleed"]
    with pytest.raises(sm.ModelError, match="bleed"):
        sm.offset_sigma_mv(params)


@pytest.mark.parametrize("part,count", [("switch", 33), ("follower", 0), ("sink", -8), ("bleed", 1)])
def test_a_pair_of_odd_or_no_fingers_is_an_error(part, count):
    params = hard_switched()
    params["mismatch"]["counts"][part] = count
    with pytest.raises(sm.ModelError, match=part):
        sm.offset_sigma_mv(params)


# noise

def test_a_noiseless_mixer_has_a_0_db_noise_figure():
    assert sm.nf_dsb_db(hard_switched()) == pytest.approx(0.0, abs=1e-9)


def test_the_source_counts_at_290_k_whatever_the_run_temperature():
    params = hard_switched()
    params.update(noise_source_only(temperature=358.15))
    terms = sm.noise_terms(params)
    # the source's own noise at 358 K is no noise of the circuit's
    assert terms["rf_circuit"] == pytest.approx(0.0, abs=1e-12 * terms["source"])
    assert sm.nf_dsb_db(params) == pytest.approx(0.0, abs=1e-9)


def test_the_third_harmonic_folds_a_ninth_of_the_source():
    params = hard_switched()
    params.update(noise_source_only(harmonics=(1, 3)))
    assert sm.nf_dsb_db(params) == pytest.approx(10 * math.log10(1 + 1 / 9), abs=0.02)


def test_an_if_source_equal_to_the_rf_source_costs_3_db():
    params = hard_switched()
    source = sm.noise_terms(params)["source"]
    params["if_noise_parts"] = [{"load": source, "bleed": 0.0} for _ in range(11)]
    assert sm.nf_dsb_db(params) == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_bleeds_and_sense_string_count_as_if_sources():
    params = hard_switched()
    source = sm.noise_terms(params)["source"]
    params["if_noise_parts"] = [{"bleed": source / 4, "sense": source / 4} for _ in range(11)]
    terms = sm.noise_terms(params)
    assert terms["if_bleed"] == pytest.approx(source / 4, rel=1e-12)
    assert terms["if_sense"] == pytest.approx(source / 4, rel=1e-12)
    assert sm.nf_dsb_db(params) == pytest.approx(10 * math.log10(1.5), abs=1e-9)


def test_bleed_noise_that_grows_with_the_steering_averages_over_the_lo_period():
    # v^2 in proportion to |vd|, which the LO sweeps as |A sin(theta)| with a mean of 2A/pi
    params = hard_switched()
    source = sm.noise_terms(params)["source"]
    vd = params["if_noise_vd"]
    params["if_noise_parts"] = [{"bleed": source * v / SWING} for v in vd]
    assert sm.noise_terms(params)["if_bleed"] == pytest.approx(2 / math.pi * source, rel=1e-4)
    assert sm.nf_dsb_db(params) == pytest.approx(10 * math.log10(1 + 2 / math.pi), abs=1e-4)


def test_conducting_bleeds_without_their_noise_are_an_error():
    params = hard_switched()
    del params["if_noise_parts"][4]["bleed"]
    with pytest.raises(sm.ModelError, match="IF noise state 4 holds none of their noise"):
        sm.nf_dsb_db(params)
    params["bleed_current"] = 0.9e-6
    assert sm.nf_dsb_db(params) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("value", [float("nan"), -1e-18, "3.4e-9"])
def test_a_garbled_if_noise_power_is_an_error(value):
    params = hard_switched()
    params["if_noise_parts"][2]["bleed"] = value
    with pytest.raises(sm.ModelError, match="IF noise state 2: bleed"):
        sm.nf_dsb_db(params)


def test_if_noise_states_that_miss_their_gate_voltages_are_an_error():
    params = hard_switched()
    params["if_noise_parts"].pop()
    with pytest.raises(sm.ModelError, match="10 IF noise states for 11 gate voltages"):
        sm.nf_dsb_db(params)


# missing and garbled parameters

@pytest.mark.parametrize("name", ["y_p", "lo_swing", "tone_1", "if_out", "rf_noise_out", "mismatch", "lo_frequency"])
def test_a_missing_parameter_is_an_error(name):
    params = hard_switched()
    del params[name]
    with pytest.raises(sm.ModelError, match=name):
        sm.figures(params)


@pytest.mark.parametrize("name,value", [("lo_swing", float("nan")), ("if_emf", float("inf")), ("vd", np.array([]))])
def test_a_number_that_is_no_number_is_an_error(name, value):
    params = hard_switched()
    params[name] = value
    with pytest.raises(sm.ModelError, match=name):
        sm.figures(params)


def test_a_missing_finger_count_is_an_error():
    params = hard_switched()
    del params["mismatch"]["counts"]["load"]
    with pytest.raises(sm.ModelError, match="load"):
        sm.offset_sigma_mv(params)


def test_an_lo_swing_past_the_frozen_states_is_an_error():
    params = hard_switched()
    params["lo_swing"] = 0.4
    with pytest.raises(sm.ModelError, match="past the frozen gate states"):
        sm.conversion(params)


def test_parameters_survive_json():
    params = hard_switched()
    back = sm.from_json(json.loads(json.dumps(sm.to_json(params))))
    assert sm.figures(back)[0] == pytest.approx(sm.figures(params)[0], rel=1e-12)


def test_a_p1db_never_reached_is_left_out_with_its_reason(monkeypatch):
    params = hard_switched()
    monkeypatch.setattr(sm, "compression_db", lambda params, prf_dbm: 0.0)
    found, undefined = sm.figures(params)
    assert "p1db_dbm" not in found and "gain_model_db" in found
    assert "no 1 dB off" in undefined["p1db_dbm"]


# the bench's reading of ngspice output

def test_a_figure_printed_twice_is_an_error():
    with pytest.raises(bench.BenchError, match="printed 2 times"):
        bench.printed("gate_re = 1.0\ngate_re = 2.0\n", "gate_re")


def test_a_figure_not_printed_is_an_error():
    with pytest.raises(bench.BenchError, match="printed 0 times"):
        bench.printed("gate_im = 1.0\n", "gate_re")


def test_a_figure_that_is_no_number_is_an_error():
    with pytest.raises(bench.BenchError, match="not a number"):
        bench.printed("gate_re = 1.0e\n", "gate_re")


def test_an_echoed_row_of_the_wrong_width_is_an_error():
    with pytest.raises(bench.BenchError, match="3 expected"):
        bench.rows("bias 0.1 0.2\n", "bias", 3)


def test_an_echoed_word_is_an_error():
    with pytest.raises(bench.BenchError, match="not a number"):
        bench.rows("bias 0.1 0.2 abc\n", "bias", 3)


def test_too_few_echoed_rows_is_an_error():
    with pytest.raises(bench.BenchError, match="1 'bias' lines, 2 expected"):
        bench.rows("bias 0.1 0.2 0.3\n", "bias", 3, 2)


def core_netlist(path, dummies=True, lo_gn_fingers=16):
    """The drawn core's devices as the extraction writes them, one line a finger."""
    lines = [".subckt sylmix_core vdd vss rfn lo_gp lo_gn vb_cg vb_sink vb_buf range_b out_p out_n if_p if_n"]
    fingers = [("out_n", "lo_gp", "com")] * 16 + [("com", "lo_gn", "out_p")] * lo_gn_fingers
    fingers += [("com", "vb_cg", "rfn")] * 16 + [("vdd", "out_p", "if_p"), ("if_n", "out_n", "vdd")] * 12
    fingers += [("if_p", "vb_buf", "vss"), ("vss", "vb_buf", "if_n")] * 4
    if dummies:
        fingers += [("com", "vss", "vss"), ("vss", "vss", "com")]
    for k, (drain, gate, source) in enumerate(fingers):
        lines.append(f"X{k} {drain} {gate} {source} vss sg13_lv_nmos ad=1.9p pd=10.38u w=10u l=0.25u pre_layout=0")
    for k in range(20):
        lines.append(f"XR{k} out_{'pn'[k % 2]} net_{k} vss rsil w=1u l=26.2u")
    lines += ["XR20 vss vss vss rsil w=1u l=26.2u", "C0 com vss 4.9e-15", ".ends"]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_the_replica_fingers_and_their_dummies_belong_to_no_row():
    assert bench.role(["vb_cg", "vb_lo", "a_12_34#", "vss"], "sg13_lv_nmos") == "replica"
    assert bench.role(["a_12_34#", "vb_cg", "rrf", "vss"], "sg13_lv_nmos") == "replica"
    assert bench.role(["vb_sink", "vb_cg", "a_56_78#", "vss"], "sg13_lv_nmos") == "replica"
    assert bench.role(["rfn", "vss", "rrf", "vss"], "sg13_lv_nmos") == "dummy"
    assert bench.role(["com", "vb_cg", "rfn", "vss"], "sg13_lv_nmos") == "rf"


def test_the_switch_array_dummies_are_no_switch_fingers(tmp_path):
    devices = bench.core_devices(core_netlist(tmp_path / "cells.spice"))
    assert bench.role(["com", "vss", "vss", "vss"], "sg13_lv_nmos") == "dummy"
    assert bench.role(["vss", "vss", "com", "vss"], "sg13_lv_nmos") == "dummy"
    assert bench.finger_counts(devices) == {"switch": 32, "follower": 24, "sink": 8, "load": 20}
    without = bench.core_devices(core_netlist(tmp_path / "bare.spice", dummies=False))
    assert bench.finger_counts(without) == bench.finger_counts(devices)


@pytest.mark.parametrize("lo_gn_fingers", [15, 0])
def test_an_unbalanced_switch_pair_is_an_error(tmp_path, lo_gn_fingers):
    devices = bench.core_devices(core_netlist(tmp_path / "cells.spice", lo_gn_fingers=lo_gn_fingers))
    with pytest.raises(bench.BenchError, match="balanced pair"):
        bench.finger_counts(devices)


def bleed_netlist(path, sides=("out_p", "out_n")):
    lines = [".subckt sylmix_bleed vdd out_p out_n vb_bleed vss"]
    lines += [f"xmb_{k} {out} vb_bleed vdd vdd sg13_lv_pmos w=160u l=0.5u ng=16" for k, out in enumerate(sides)]
    lines += ["xw_p out_p vss cparasitic c=15f", ".ends sylmix_bleed"]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_the_bleeds_are_read_by_side_with_their_fingers(tmp_path):
    sides = bench.bleed_devices(bleed_netlist(tmp_path / "cells.spice"))
    assert list(sides["p"]) == ["xmb_0"] and list(sides["n"]) == ["xmb_1"]
    assert sides["p"]["xmb_0"][1:] == ("sg13_lv_pmos", "160u", "0.5u", "16")


@pytest.mark.parametrize("sides", [("out_p", "out_p"), ("out_n",)])
def test_an_unbalanced_or_missing_bleed_pair_is_an_error(tmp_path, sides):
    with pytest.raises(bench.BenchError, match="balanced pair"):
        bench.bleed_devices(bleed_netlist(tmp_path / "cells.spice", sides))


def test_a_netlist_without_the_bleed_cell_is_an_error(tmp_path):
    with pytest.raises(bench.BenchError, match="no sylmix_bleed subcircuit"):
        bench.bleed_devices(core_netlist(tmp_path / "cells.spice"))


def cmfb_netlist(path, sense_n=True):
    """The common-mode amplifier's resistor strings, with one device of the amplifier."""
    lines = [".subckt sylmix_cmfb vdd vss out_p out_n iref vb_bleed",
             "xrs_p1 out_p sp vss rhigh w=0.5u l=18u", "xrs_p2 sp cm vss rhigh w=0.5u l=18u"]
    if sense_n:
        lines += ["xrs_n1 out_n sn vss rhigh w=0.5u l=18u", "xrs_n2 sn cm vss rhigh w=0.5u l=18u"]
    lines += ["xrs_g1 cm sg1 vss rhigh w=0.5u l=18u", "xrs_g2 sg1 vss vss rhigh w=0.5u l=18u",
              "xrr_t1 vdd ref vss rhigh w=0.5u l=18u", "xrr_b1 ref vss vss rhigh w=0.5u l=18u",
              "xma da cm tail vss sg13_lv_nmos w=4u l=1u ng=1", ".ends sylmix_cmfb"]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_the_sense_string_runs_from_the_loads_to_ground_and_leaves_the_reference(tmp_path):
    netlist = cmfb_netlist(tmp_path / "cells.spice")
    assert bench.sense_string(netlist) == ["xrs_g1", "xrs_g2", "xrs_n1", "xrs_n2", "xrs_p1", "xrs_p2"]


def test_a_sense_string_on_one_load_is_an_error(tmp_path):
    with pytest.raises(bench.BenchError, match="1 on out_p and 0 on out_n"):
        bench.sense_string(cmfb_netlist(tmp_path / "cells.spice", sense_n=False))


def test_noise_outside_the_core_is_read_by_part():
    outside = {"xbleed.xmb_p": "bleed", "xcmfb.xrs_p1": "sense"}
    assert bench.noise_part("n.xbleed.xmb_p.nsg13_lv_pmos", {}, outside) == "bleed"
    assert bench.noise_part("n.xcmfb.xrs_p1.nr1", {}, outside) == "sense"
    assert bench.noise_part("n.xcmfb.xma.nsg13_lv_nmos", {}, outside) is None
    assert bench.noise_part("n.xbleed.xmb_p.nsg13_lv_pmos_idid", {}, outside) is None


def coupling_netlist(path, units_n=2):
    """The coupling cell's LO bias resistors in series units, with a capacitor and a bypass."""
    lines = [".subckt sylmix_coupling vss rf rfn lo_p lo_n lo_gp lo_gn vb_lo vb_cg vb_sink out_p out_n",
             "X0 vb_lo np1 vss rppd w=0.5u l=9.5u", "X1 np1 lo_gp vss rppd w=0.5u l=9.5u"]
    chain = ["vb_lo"] + [f"nn{k}" for k in range(1, units_n)] + ["lo_gn"]
    lines += [f"X{2 + k} {a} {b} vss rppd w=0.5u l=9.5u" for k, (a, b) in enumerate(zip(chain, chain[1:]))]
    lines += ["X9 lo_gp lo_p cap_cmim w=51.6u l=51.6u", "X10 vb_lo vss cap_cmim w=36.5u l=36.5u", ".ends sylmix_coupling"]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_the_lo_bias_string_runs_from_the_gates_to_vb_lo(tmp_path):
    assert bench.lo_bias_string(coupling_netlist(tmp_path / "cells.spice")) == ["x0", "x1", "x2", "x3"]


def test_an_unbalanced_lo_bias_string_is_an_error(tmp_path):
    with pytest.raises(bench.BenchError, match="reached 2 from lo_gp and 3 from lo_gn"):
        bench.lo_bias_string(coupling_netlist(tmp_path / "cells.spice", units_n=3))


def test_the_noise_sources_outside_the_core_are_the_bleeds_the_sense_string_and_the_lo_bias(tmp_path):
    netlist = tmp_path / "cells.spice"
    text = (bleed_netlist(tmp_path / "bleed.spice").read_text() + cmfb_netlist(tmp_path / "cmfb.spice").read_text()
            + coupling_netlist(tmp_path / "coupling.spice").read_text())
    netlist.write_text(text)
    sources = bench.noise_sources(netlist)
    assert {path for path, part in sources.items() if part == "bleed"} == {"xbleed.xmb_0", "xbleed.xmb_1"}
    assert len([part for part in sources.values() if part == "sense"]) == 6
    assert {path for path, part in sources.items() if part == "gate"} == {f"xcpl.x{k}" for k in range(4)}
    assert "xcmfb.xma" not in sources and "xcmfb.xrr_t1" not in sources


def noise_log(states, outside):
    """ngspice's noise summary of a few frozen states, one switch finger, one rsil and the outside devices."""
    lines = []
    for vd in states:
        lines += [f"noisestate {vd}", "onoise_n.xcore.x0.nsg13_lv_nmos = 2.0e-09",
                  "onoise_n.xcore.xr0.nr1 = 1.0e-09", "onoise_n.xcmfb.xma.nsg13_lv_nmos = 1.0e-12"]
        lines += [f"onoise_n.{path}.{'nr1' if part == 'sense' else 'nsg13_lv_pmos'} = 3.0e-09"
                  for path, part in outside.items()]
    return "\n".join(lines) + "\n"


@pytest.fixture
def noise_block(tmp_path, monkeypatch):
    """if_noise on a logged run, so that no ngspice is needed."""
    devices = {"x0": (["out_n", "lo_gp", "com", "vss"], "sg13_lv_nmos", "10u", "0.25u", "1"),
               "xr0": (["vdd", "out_p", "vss"], "rsil", "1u", "26.2u", "1")}
    outside = {"xbleed.xmb_p": "bleed", "xbleed.xmb_n": "bleed", "xcmfb.xrs_p1": "sense"}
    env = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}
    point = {"out_p": 0.96, "out_n": 0.96}

    def block(log):
        monkeypatch.setattr(bench, "run", lambda name, text, folder: log)
        return bench.if_noise(env, tmp_path, point, 0.2, devices, outside)
    return block, outside


def test_the_noise_block_sums_the_bleeds_and_the_sense_string(noise_block):
    block, outside = noise_block
    states = np.linspace(0.0, 0.26, bench.NOISE_STATES)
    parts = block(noise_log(states, outside))["parts"]
    assert parts[0]["bleed"] == pytest.approx(2 * 9e-18)
    assert parts[0]["sense"] == pytest.approx(9e-18)
    assert set(parts[0]) == {"switch", "load", "bleed", "sense"}


def test_a_noise_state_without_a_bleed_is_an_error(noise_block):
    block, outside = noise_block
    states = np.linspace(0.0, 0.26, bench.NOISE_STATES)
    log = noise_log(states, outside)
    cut = log.rindex("onoise_n.xbleed.xmb_n.nsg13_lv_pmos")
    log = log[:cut] + log[cut:].split("\n", 1)[1]
    with pytest.raises(bench.BenchError, match="state 10 holds no noise of xbleed.xmb_n"):
        block(log)


def test_an_ngspice_error_stops_the_bench(tmp_path):
    deck = "Broken deck\nv1 a 0 dc 1\nx1 a 0 nokit_cell\n.control\nop\n.endc\n.end\n"
    with pytest.raises(bench.BenchError, match="ngspice failed"):
        bench.run("broken", deck, tmp_path)


def test_the_bench_without_its_environment_exits_non_zero():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "model.py")], env=env,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "SIGNOFF_HEADER is not set" in done.stderr


def test_the_bench_on_a_netlist_with_no_core_exits_non_zero(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sylmix_bias a b\nr1 a b 1k\n.ends\n")
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    env = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(tmp_path),
               SIGNOFF_TEMP="27", SIGNOFF_VDD="1.2", SIGNOFF_RANGE_HL="1")
    done = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "model.py")], env=env,
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "no sylmix_core subcircuit" in done.stderr
