"""Known-answer tests of the bench figures in benches/measure.py."""
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402

STEP = 5e-12


def write_table(path, columns, stop=75e-9, step=STEP, start=0.0):
    t = np.arange(start, stop + step / 2, step)
    names = ["time"] + list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        values = [t] + [columns[name](t) for name in columns]
        for row in zip(*values):
            handle.write(" ".join(f"{x:.12e}" for x in row) + "\n")
    return path


def conv_columns(if_amp, offset=0.0, supply_a=1e-3):
    def if_p(t):
        return 0.5 + offset / 2 + if_amp / 2 * np.sin(2 * math.pi * 60e6 * t) + 0.01 * np.sin(2 * math.pi * 2.38e9 * t)

    def if_n(t):
        return 0.5 - offset / 2 - if_amp / 2 * np.sin(2 * math.pi * 60e6 * t) + 0.01 * np.sin(2 * math.pi * 2.38e9 * t)

    def supply(t):
        return -supply_a + 1e-4 * np.sin(2 * math.pi * 4.76e9 * t)

    return {"v(if_p)": if_p, "v(if_n)": if_n, "i(vdd)": supply}


def test_gain_of_a_known_tone(tmp_path):
    emf = measure.rf_emf(-40.0)
    amp = 3.0 * emf / 2                      # 9.54 dB over the available RF voltage
    table = measure.load_table(write_table(tmp_path / "conv.dat", conv_columns(amp)))
    figures = measure.conv_figures(table, vdd=1.2)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(3.0), abs=0.01)
    assert figures["gain_early_db"] == pytest.approx(20 * math.log10(3.0), abs=0.01)


def test_rf_emf_of_minus_40_dbm():
    # 0.1 uW into 50 ohm is 3.162 mV peak, so the EMF is twice that
    assert measure.rf_emf(-40.0) == pytest.approx(6.3246e-3, rel=1e-4)


def test_offset_sign_and_power(tmp_path):
    table = measure.load_table(write_table(tmp_path / "conv.dat", conv_columns(0.01, offset=5e-3, supply_a=1.1e-3)))
    figures = measure.conv_figures(table, vdd=1.2)
    assert figures["offset_mv"] == pytest.approx(5.0, abs=0.01)
    assert figures["power_mw"] == pytest.approx(1.32, rel=1e-3)


def test_settling_shows_in_the_early_window(tmp_path):
    columns = conv_columns(0.02)
    late_only = {
        "v(if_p)": lambda t: np.where(t >= measure.EARLY_WINDOW[1], columns["v(if_p)"](t), 0.5),
        "v(if_n)": lambda t: np.where(t >= measure.EARLY_WINDOW[1], columns["v(if_n)"](t), 0.5),
        "i(vdd)": columns["i(vdd)"],
    }
    table = measure.load_table(write_table(tmp_path / "conv.dat", late_only))
    with pytest.raises(measure.MeasureError):
        measure.conv_figures(table, vdd=1.2)     # no IF at all in the early window: no figure


def s11_columns(resistances):
    """A port of resistance R at each tone, driven by three tones of equal EMF."""
    emf = measure.rf_emf(-40.0)

    def rf_src(t):
        return sum(emf * np.sin(2 * math.pi * f * t) for f in measure.F_S11)

    def rf(t):
        return sum(emf * r / (r + 50.0) * np.sin(2 * math.pi * f * t) for f, r in zip(measure.F_S11, resistances))

    return {"v(rf)": rf, "v(rf_src)": rf_src}


def gamma_db(r):
    return 20 * math.log10(abs((r - 50.0) / (r + 50.0)))


@pytest.mark.parametrize("resistances", [(60.0, 75.0, 40.0), (75.0, 40.0, 60.0), (40.0, 60.0, 75.0)])
def test_s11_takes_the_worst_tone(tmp_path, resistances):
    table = measure.load_table(write_table(tmp_path / "s11.dat", s11_columns(resistances), stop=100e-9))
    figures = measure.s11_figures(table)
    for f, r in zip(measure.F_S11, resistances):
        assert figures[f"s11_{f / 1e6:.0f}_db"] == pytest.approx(gamma_db(r), abs=0.01)
    assert figures["s11_db"] == pytest.approx(gamma_db(75.0), abs=0.01)


def test_s11_sign_of_the_current(tmp_path):
    # 25 ohm and 100 ohm have the same |gamma|; a swapped current would give 1/|gamma|
    table = measure.load_table(write_table(tmp_path / "s11.dat", s11_columns((100.0, 100.0, 100.0)), stop=100e-9))
    assert measure.s11_figures(table)["s11_db"] == pytest.approx(gamma_db(100.0), abs=0.01)
    assert measure.s11_figures(table)["s11_db"] < 0


def test_missing_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.load_table(tmp_path / "none.dat")


@pytest.mark.parametrize("line", ["2.0e-07 0.5 oops 1e-3\n", "2.0e-07 0.5\n"])
def test_garbled_or_short_row_fails(tmp_path, line):
    path = write_table(tmp_path / "conv.dat", conv_columns(0.01))
    with open(path, "a") as handle:
        handle.write(line)
    with pytest.raises(measure.MeasureError):
        measure.load_table(path)


def test_short_run_fails(tmp_path):
    table = measure.load_table(write_table(tmp_path / "conv.dat", conv_columns(0.01), stop=0.9 * measure.CONV_WINDOW[1]))
    with pytest.raises(measure.MeasureError):
        measure.conv_figures(table, vdd=1.2)


def test_uneven_steps_fail(tmp_path):
    path = tmp_path / "conv.dat"
    t = np.sort(np.concatenate([np.arange(0, 200e-9, 5e-12), [50.0001e-9]]))
    with open(path, "w") as handle:
        handle.write("time v(if_p) v(if_n) i(vdd)\n")
        for x in t:
            handle.write(f"{x:.12e} 0.5 0.5 -1e-3\n")
    table = measure.load_table(path)
    with pytest.raises(measure.MeasureError, match="uneven"):
        measure.conv_figures(table, vdd=1.2)


def test_window_of_broken_periods_fails():
    t = np.arange(0, 200e-9, 5e-12)
    sel = np.arange(1000, 1000 + 7001)
    with pytest.raises(measure.MeasureError):
        measure.phasor(t, np.zeros_like(t), 60e6, sel)


def test_command_fails_without_its_table(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.2")
    for bench in ("conv", "compress", "s11", "wake", "off"):
        run = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "measure.py"), bench],
                             env=env, capture_output=True, text=True)
        assert run.returncode != 0
        assert "=" not in run.stdout


def test_command_prints_figures(tmp_path):
    emf = measure.rf_emf(-40.0)
    write_table(tmp_path / "conv.dat", conv_columns(2.0 * emf / 2))
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.2")
    run = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "measure.py"), "conv"],
                         env=env, capture_output=True, text=True, check=True)
    figures = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert float(figures["gain_db"]) == pytest.approx(6.02, abs=0.01)


def test_compression_sign(tmp_path):
    low = measure.rf_emf(-40.0) / 2 * 3.0
    high = measure.rf_emf(-26.0) / 2 * 3.0 * 10 ** (-0.5 / 20)     # 0.5 dB compressed
    write_table(tmp_path / "compress_m40.dat", conv_columns(low))
    write_table(tmp_path / "compress_m26.dat", conv_columns(high))
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.2")
    run = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "measure.py"), "compress"],
                         env=env, capture_output=True, text=True, check=True)
    figures = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert float(figures["gain_change_db"]) == pytest.approx(-0.5, abs=0.01)


def wake_tables(tmp_path, static_amp, wake_amp, cg_error=-0.02, tau=0.7e-6):
    static = write_table(tmp_path / "wake_static.dat", conv_columns(static_amp))
    columns = conv_columns(wake_amp)
    wake_columns = {"v(if_p)": columns["v(if_p)"], "v(if_n)": columns["v(if_n)"],
                    "cg_error": lambda t: cg_error + 0 * t, "rfn_error": lambda t: cg_error / 2 + 0 * t}
    wake = write_table(tmp_path / "wake.dat", wake_columns, start=1.95e-6, stop=2.05e-6)
    bias = write_table(tmp_path / "wake_bias.dat", {"cg_error": lambda t: -0.8 * np.exp(-t / tau)},
                       stop=8e-6, step=1e-9)
    return [measure.load_table(path) for path in (static, bias, wake)]


@pytest.mark.parametrize("change_db", [-0.3, 0.2])
def test_wake_gain_change_and_its_sign(tmp_path, change_db):
    amp = 3.0 * measure.rf_emf(-40.0) / 2
    figures = measure.wake_figures(*wake_tables(tmp_path, amp, amp * 10 ** (change_db / 20)))
    assert figures["gain_static_db"] == pytest.approx(20 * math.log10(3.0), abs=0.01)
    assert figures["gain_change_db"] == pytest.approx(change_db, abs=0.01)
    assert figures["vb_cg_error_mv"] == pytest.approx(-20.0, abs=1e-6)
    assert figures["rfn_error_mv"] == pytest.approx(-10.0, abs=1e-6)


def test_wake_time_of_an_exponential(tmp_path):
    # 0.8 V of error with 0.7 us comes within 5 mV after 0.7 us x ln(160)
    amp = measure.rf_emf(-40.0)
    figures = measure.wake_figures(*wake_tables(tmp_path, amp, amp))
    assert figures["wake_time_us"] == pytest.approx(0.7 * math.log(160), abs=2e-3)


def test_wake_time_takes_the_last_exit_from_the_band():
    t = np.arange(0, 8e-6, 1e-9)
    error = np.where(t < 1e-6, -0.8, 0.0) + np.where((t > 2e-6) & (t < 3e-6), 0.01, 0.0)
    assert measure.settle_time(t, error, measure.WAKE_BAND) == pytest.approx(3e-6, abs=2e-9)


def test_wake_time_fails_when_the_run_ends_outside_the_band():
    t = np.arange(0, 8e-6, 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(t, -0.8 * np.exp(-t / 3e-6), measure.WAKE_BAND)


def test_wake_window_outside_the_run_fails(tmp_path):
    amp = measure.rf_emf(-40.0)
    static, bias, wake = wake_tables(tmp_path, amp, amp)
    late = wake["time"] >= 2.01e-6            # a run that starts after the window does
    with pytest.raises(measure.MeasureError):
        measure.wake_figures(static, bias, {name: column[late] for name, column in wake.items()})


OFF_LOG = """Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
off_current_ua = 0.0491
iref_pin_ua = 0.0006
sense_string_ua = 0.0002
reference_string_ua = 0.0001
"""


def test_off_rest_of_the_current():
    assert measure.off_figures(OFF_LOG)["rest_off_ua"] == pytest.approx(0.0482, abs=1e-9)


def test_off_fails_on_a_transient_operating_point():
    log = OFF_LOG.replace("Note: Dynamic gmin stepping completed", "Note: Transient op started")
    with pytest.raises(measure.MeasureError):
        measure.off_figures(log)


@pytest.mark.parametrize("name", ["off_current_ua", "sense_string_ua"])
def test_off_fails_without_a_figure(name):
    log = "\n".join(line for line in OFF_LOG.splitlines() if not line.startswith(name))
    with pytest.raises(measure.MeasureError):
        measure.off_figures(log)
