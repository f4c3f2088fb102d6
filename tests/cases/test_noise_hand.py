"""Known-answer tests of the hand noise estimate in tools/noise_hand.py."""
import math
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SCRIPT = os.path.join(ROOT, "tools", "noise_hand.py")
sys.path.insert(0, os.path.join(ROOT, "tools"))

import noise_hand  # noqa: E402
from noise_hand import CHARGE, HandError, Mixer, TYPICAL_LP  # noqa: E402

TINY = 1e-30
# RL with the 110 kohm sense string across it
LOAD = 1 / (1 / 920.0 + 1 / 110e3)


def flat():
    """Typical constants with every capacitance gone, so each sideband sees the same network.

    M1 is matched (1/(gm + gmb) = 50 ohm), which makes the known answers short.
    """
    constants = dict(TYPICAL_LP)
    for name in ("rf_node_capacitance", "common_node_capacitance", "load_node_capacitance",
                 "if_load_capacitance"):
        constants[name] = TINY
    constants["rf_coupling"] = 1.0
    constants["m1_gm_over_id"] = 1 / (50.0 * 1.1 * constants["m1_current"])
    return constants


def rows(mixer):
    return {label.split(" (")[0]: density for label, density, _ahead in mixer.budget()}


# gain

def test_flat_gain_is_the_hard_switched_figure():
    constants = flat()
    mixer = Mixer(constants)
    follower = mixer.gm_follower / (1.1 * mixer.gm_follower + 2 / 2e3)
    # matched input: M1 carries EMF/(2 Rs), and 2/pi of it reaches the IF
    expected = 2 * LOAD * follower * (2 / math.pi) / (2 * 50.0)
    assert mixer.gain() == pytest.approx(expected, rel=1e-9)


def test_typical_gain_stays_near_its_hand_figure():
    assert 20 * math.log10(Mixer(TYPICAL_LP).gain()) == pytest.approx(15.41, abs=0.01)


# noise against the source

def test_only_the_source_gives_0_db():
    budget = Mixer(flat()).budget()
    assert noise_hand.nf_dsb_db(budget[:1]) == pytest.approx(0.0, abs=1e-12)


def test_source_counts_both_sidebands():
    mixer = Mixer(flat())
    kt = noise_hand.BOLTZMANN * TYPICAL_LP["temperature"]
    expected = 2 * 4 * kt * 50.0 * (mixer.gain() / 2) ** 2
    assert rows(mixer)["50 ohm source, RF and image"] == pytest.approx(expected, rel=1e-9, abs=0)


def test_harmonic_folding_is_a_ninth_and_a_25th():
    found = rows(Mixer(flat()))
    ratio = found["50 ohm source, 3rd and 5th LO harmonics"] / found["50 ohm source, RF and image"]
    assert ratio == pytest.approx(1 / 9 + 1 / 25, rel=1e-9)


def test_m1_and_m2_against_the_common_gate_formulas():
    mixer = Mixer(flat())
    found = rows(mixer)
    source = found["50 ohm source, RF and image"]
    folding = 1 + 1 / 9 + 1 / 25
    # M1: F - 1 = gamma gm / ((gm + gmb)^2 Rs); M2 at the source: gamma gm Rs
    m1 = mixer.gamma_m1 * mixer.gm1 / (mixer.g1 ** 2 * 50.0) * folding
    m2 = mixer.gamma_m2 * mixer.gm2 * 50.0 * folding
    assert found["M1 channel"] / source == pytest.approx(m1, rel=1e-9)
    assert found["M2 channel"] / source == pytest.approx(m2, rel=1e-9)


def test_loads_against_the_source():
    mixer = Mixer(flat())
    found = rows(mixer)
    # 4kT/RL on each side, against 4kT Rs on both sidebands
    expected = LOAD ** 2 / 920.0 * mixer.follower_gain() ** 2 / (50.0 * (mixer.gain() / 2) ** 2)
    assert found["rsil loads"] / found["50 ohm source, RF and image"] == pytest.approx(expected, rel=1e-9)


def test_bleeds_into_the_load_nodes():
    # At an inversion coefficient of 1 gamma is 7/12 of the slope factor, so each side
    # gives 4kT (7/12) n gm into LOAD.
    constants = flat()
    slope = 1 + constants["bleed_body_ratio"]
    kt = noise_hand.BOLTZMANN * TYPICAL_LP["temperature"]
    constants["bleed_gm_over_id"] = CHARGE / kt / (slope * (0.5 + math.sqrt(1.25)))
    mixer = Mixer(constants)
    gm = constants["bleed_gm_over_id"] * 87.3e-6
    expected = 2 * 4 * kt * 7 / 12 * slope * gm * LOAD ** 2 * mixer.follower_gain() ** 2
    assert rows(mixer)["PMOS bleeds"] == pytest.approx(expected, rel=1e-9, abs=0)


def test_sense_string_into_the_load_nodes():
    mixer = Mixer(flat())
    kt = noise_hand.BOLTZMANN * TYPICAL_LP["temperature"]
    expected = 2 * 4 * kt / 110e3 * LOAD ** 2 * mixer.follower_gain() ** 2
    assert rows(mixer)["rhigh sense string"] == pytest.approx(expected, rel=1e-9, abs=0)


def test_typical_bleeds_against_the_loads():
    # gamma 0.72 and 1.51 mS against 1/(920 ohm)
    found = rows(Mixer(TYPICAL_LP))
    assert found["PMOS bleeds"] / found["rsil loads"] == pytest.approx(0.998, abs=0.01)


# switching pair

def test_steering_window_of_a_large_lo():
    # 1 - tanh^2 integrates to 4 n UT / (pi A) when the LO is much larger than n UT
    window, _square = noise_hand.steering(2.0, 0.02)
    assert window == pytest.approx(4 * 0.02 / (math.pi * 2.0), rel=0.01)


def test_steering_window_of_a_small_lo():
    window, square = noise_hand.steering(1e-4, 0.05)
    assert window == pytest.approx(1.0, abs=1e-5)
    assert square == pytest.approx(1.0, abs=1e-5)


def test_lo_amplitude_through_the_bias_resistor_alone():
    # a huge coupling capacitor and no gate capacitance: 10 kohm against the 50 ohm port on each side
    constants = dict(TYPICAL_LP)
    constants["lo_coupling"] = 1.0
    constants["switch_gate_capacitance"] = TINY
    expected = 2 * 0.1585 * 10e3 / (10e3 + 50.0)
    assert Mixer(constants).lo_amplitude == pytest.approx(expected, rel=1e-9)


def test_pair_noise_of_a_large_lo():
    # With A much larger than n UT the pair gives 16 kT gamma I / (pi A) of differential
    # current, I being the tail current, whatever its gm/ID.
    constants = flat()
    constants["lo_emf"] = 20.0
    mixer = Mixer(constants)
    kt = noise_hand.BOLTZMANN * TYPICAL_LP["temperature"]
    tail = 2 * TYPICAL_LP["switch_current"]
    expected = 16 * kt * mixer.gamma_switch * tail / (math.pi * mixer.lo_amplitude)
    assert mixer.switch_noise() / mixer.if_transfer() ** 2 == pytest.approx(expected, rel=0.01, abs=0)


def test_gate_noise_of_a_flat_gate_network():
    # A huge coupling capacitor and no gate capacitance leave each gate on 10 kohm in
    # parallel with the 50 ohm port at every frequency, while the LO still steers the pair.
    constants = flat()
    constants["lo_coupling"] = 1.0
    constants["switch_gate_capacitance"] = TINY
    mixer = Mixer(constants)
    assert 0.05 < mixer.window < 0.5
    kt = noise_hand.BOLTZMANN * TYPICAL_LP["temperature"]
    gate = 10e3 * 50.0 / (10e3 + 50.0)
    expected = mixer.gm_switch ** 2 * mixer.window_square * 2 * 4 * kt * gate * mixer.if_transfer() ** 2
    assert mixer.gate_noise() == pytest.approx(expected, rel=1e-6, abs=0)


def test_followers_into_the_half_load():
    mixer = Mixer(flat())
    kt = noise_hand.BOLTZMANN * TYPICAL_LP["temperature"]
    side = 4 * kt * (mixer.gamma_follower * mixer.gm_follower + mixer.gamma_sink * mixer.gm_sink)
    expected = 2 * side / (1.1 * mixer.gm_follower + 1 / 1e3) ** 2
    assert mixer.follower_noise() == pytest.approx(expected, rel=1e-9, abs=0)


def test_gamma_limits():
    ut, slope = 0.025, 1.2

    def gm_over_id(coefficient):
        return 1 / (slope * ut * (0.5 + math.sqrt(0.25 + coefficient)))

    assert noise_hand.gamma(gm_over_id(1e-9), ut, slope) == pytest.approx(slope / 2, rel=1e-6)
    assert noise_hand.gamma(gm_over_id(1.0), ut, slope) == pytest.approx(slope * 7 / 12, rel=1e-9)
    assert noise_hand.gamma(gm_over_id(1e9), ut, slope) == pytest.approx(slope * 2 / 3, rel=1e-6)
    with pytest.raises(HandError):
        noise_hand.gamma(1 / (slope * ut), ut, slope)


# bad constants

@pytest.mark.parametrize("name", ["m1_current", "switch_gate_capacitance", "bleed_gm_over_id", "bleed_body_ratio",
                                  "sense_resistance", "measured_gain_db"])
def test_missing_constant_raises(name):
    constants = dict(TYPICAL_LP)
    del constants[name]
    with pytest.raises(HandError, match=name):
        Mixer(constants)


@pytest.mark.parametrize("name", ["source_resistance", "bleed_current", "sense_resistance"])
@pytest.mark.parametrize("value", [0.0, -50.0, math.nan, "50"])
def test_non_positive_value_raises(name, value):
    constants = dict(TYPICAL_LP)
    constants[name] = value
    with pytest.raises(HandError, match=name):
        Mixer(constants)


def test_script_prints_the_figure():
    result = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert "DSB NF" in result.stdout
