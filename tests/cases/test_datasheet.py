"""Known-answer tests of the datasheet figures: benches/datasheet_measure.py and tools/datasheet.py."""
import dataclasses
import json
import math
import os
import re
import subprocess
import sys
import tomllib

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import datasheet  # noqa: E402
import datasheet_measure as dm  # noqa: E402
import model_check  # noqa: E402
import measure  # noqa: E402

STEP = 5e-12
TWO_PI = 2 * math.pi


def write_table(path, columns, stop=200e-9, step=STEP, scale="time"):
    x = columns.pop(scale) if scale in columns else np.arange(0.0, stop + step / 2, step)
    names = [scale] + list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        values = [x] + [columns[name](x) if callable(columns[name]) else columns[name] for name in columns]
        for row in zip(*values):
            handle.write(" ".join(f"{v:.12e}" for v in row) + "\n")
    return path


def gamma_db(r):
    return 20 * math.log10(abs((r - 50.0) / (r + 50.0)))


# ---- conv at any power ----------------------------------------------------------------

def conv_columns(if_amp):
    return {
        "v(if_p)": lambda t: 0.5 + if_amp / 2 * np.sin(TWO_PI * 60e6 * t),
        "v(if_n)": lambda t: 0.5 - if_amp / 2 * np.sin(TWO_PI * 60e6 * t),
        "i(vdd)": lambda t: -1e-3 + 0 * t,
    }


def test_conv_gain_against_the_runs_own_power(tmp_path):
    amp = 3.0 * measure.rf_emf(-20.0) / 2          # 9.54 dB at -20 dBm
    table = measure.load_table(write_table(tmp_path / "conv.dat", conv_columns(amp)))
    figures = dm.conv_figures(table, 1.2, -20.0, -13.0, 1.0)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(3.0), abs=0.01)
    assert figures["gain_early_db"] == pytest.approx(20 * math.log10(3.0), abs=0.01)
    assert figures["prf_dbm"] == -20.0 and figures["range_hl"] == 1.0
    assert figures["lo_dbm"] == -13.0


def test_the_lo_sweeps_pass_lo_power():
    # the deck derives its LO EMF from lo_dbm, so the sweeps must not set lo_emf
    words = datasheet.command(datasheet.SWEEPS["gain_lo"])
    assert "lo_dbm=-15,-13,-11,-9,-7,-5,-3" in words
    assert "lo_dbm=-9" in datasheet.command(datasheet.SWEEPS["gain_rf"])
    assert not any("lo_emf" in word for name in datasheet.SWEEPS for word in datasheet.command(datasheet.SWEEPS[name]))


@pytest.mark.parametrize("name", sorted(datasheet.SWEEPS))
def test_every_swept_parameter_is_a_param_of_its_deck(name):
    # a parameter that the deck never reads changes nothing, and the run would quietly
    # repeat the deck's default
    with open(os.path.join(ROOT, "tools", "datasheet.toml"), "rb") as handle:
        decks = {bench["name"]: bench["deck"] for bench in tomllib.load(handle)["bench"]}
    sweep = datasheet.SWEEPS[name]
    with open(os.path.join(ROOT, decks[sweep.bench])) as handle:
        text = handle.read().lower()
    for parameter in sweep.at:
        assert re.search(rf"^\.param\b.*\b{parameter}=", text, re.M), f"{decks[sweep.bench]} has no .param {parameter}"


# ---- S11 across the band --------------------------------------------------------------

def s11_columns(tones, resistances, emf=measure.rf_emf(-40.0)):
    """A port of resistance R at each tone, each tone of the same EMF."""
    def rf_src(t):
        return sum(emf * np.sin(TWO_PI * f * t + 0.3 * k) for k, f in enumerate(tones))

    def rf(t):
        return sum(emf * r / (r + 50.0) * np.sin(TWO_PI * f * t + 0.3 * k) for k, (f, r) in enumerate(zip(tones, resistances)))

    return {"v(rf)": rf, "v(rf_src)": rf_src}


def ac_table(tmp_path, resistance=75.0):
    freq = np.linspace(2.30e9, 2.60e9, 31)
    gamma = (resistance - 50.0) / (resistance + 50.0) * np.exp(1j * 0.2)
    columns = {"frequency": freq, "real(gamma_ac)": np.full(31, gamma.real), "imag(gamma_ac)": np.full(31, gamma.imag)}
    return measure.load_table(write_table(tmp_path / "s11_ac.dat", columns, scale="frequency"))


@pytest.mark.parametrize("upper", [0, 1])
def test_s11_at_each_tone(tmp_path, upper):
    tones = dm.S11_UPPER if upper else dm.S11_LOWER
    resistances = [40.0 + 5.0 * k for k in range(len(tones))]
    table = measure.load_table(write_table(tmp_path / "s11.dat", s11_columns(tones, resistances), stop=100e-9))
    figures = dm.s11_sweep_figures(table, ac_table(tmp_path), upper)
    for f, r in zip(tones, resistances):
        if r != 50.0:
            assert figures[f"s11_{f / 1e6:.0f}_db"] == pytest.approx(gamma_db(r), abs=0.01)
    assert figures["s11_ac_2440_db"] == pytest.approx(gamma_db(75.0), abs=0.01)
    assert figures["s11_ac_band_db"] == pytest.approx(gamma_db(75.0), abs=0.01)
    if upper:
        # 2.40 to 2.48 GHz are the first five tones: 40 to 60 ohm, the worst is 40 ohm
        assert figures["s11_band_db"] == pytest.approx(gamma_db(40.0), abs=0.01)
    else:
        assert "s11_band_db" not in figures


def test_s11_sign_of_the_current(tmp_path):
    # 25 and 100 ohm have the same |gamma|; a swapped current would give 1/|gamma|, above 0 dB
    tones = dm.S11_UPPER
    table = measure.load_table(write_table(tmp_path / "s11.dat", s11_columns(tones, [100.0] * len(tones)), stop=100e-9))
    figures = dm.s11_sweep_figures(table, ac_table(tmp_path), 1)
    assert figures["s11_2440_db"] == pytest.approx(gamma_db(100.0), abs=0.01)
    assert figures["s11_2440_db"] < 0


@pytest.mark.parametrize("upper", [0, 1])
def test_s11_tones_that_the_run_lacks_fail(tmp_path, upper):
    # a table of the other set: the deck and the script disagree
    tones = dm.S11_LOWER if upper else dm.S11_UPPER
    table = measure.load_table(write_table(tmp_path / "s11.dat", s11_columns(tones, [60.0] * len(tones)), stop=100e-9))
    with pytest.raises(measure.MeasureError):
        dm.s11_sweep_figures(table, ac_table(tmp_path), upper)


def test_s11_both_sets_at_once_fail(tmp_path):
    tones = dm.S11_LOWER + dm.S11_UPPER
    table = measure.load_table(write_table(tmp_path / "s11.dat", s11_columns(tones, [60.0] * len(tones)), stop=100e-9))
    with pytest.raises(measure.MeasureError):
        dm.s11_sweep_figures(table, ac_table(tmp_path), 1)


# ---- two tones ------------------------------------------------------------------------

def two_tone_columns(amps):
    def vif(t):
        return 0 * t + sum(a * np.cos(TWO_PI * f * t + 0.1 * f / 1e7) for f, a in amps.items())

    return {"v(if_p)": lambda t: 0.5 + vif(t) / 2, "v(if_n)": lambda t: 0.5 - vif(t) / 2}


def test_two_tone_known_answer(tmp_path):
    emf = measure.rf_emf(-30.0)
    a60, a80 = 2.0 * emf / 2, 1.8 * emf / 2               # 6.02 and 5.11 dB of gain
    amps = {60e6: a60, 80e6: a80, 40e6: a60 * 10 ** (-50 / 20), 100e6: a80 * 10 ** (-46 / 20)}
    table = measure.load_table(write_table(tmp_path / "two_tone.dat", two_tone_columns(amps)))
    figures = dm.two_tone_figures(table, -30.0)
    assert figures["gain_60_db"] == pytest.approx(20 * math.log10(2.0), abs=0.01)
    assert figures["gain_80_db"] == pytest.approx(20 * math.log10(1.8), abs=0.01)
    assert figures["im3_40_dbc"] == pytest.approx(-50.0, abs=0.01)
    assert figures["im3_100_dbc"] == pytest.approx(-46.0, abs=0.01)
    assert figures["im3_dbc"] == pytest.approx(-46.0, abs=0.01)
    # input referred: one tone's power plus half the distance to the larger product
    assert figures["iip3_dbm"] == pytest.approx(-30.0 + 23.0, abs=0.01)
    assert figures["iip3_40_dbm"] == pytest.approx(-5.0, abs=0.01)
    assert figures["if_60_dbv"] == pytest.approx(20 * math.log10(a60), abs=0.01)


def test_two_tone_without_tones_fails(tmp_path):
    table = measure.load_table(write_table(tmp_path / "two_tone.dat", two_tone_columns({})))
    with pytest.raises(measure.MeasureError):
        dm.two_tone_figures(table, -30.0)


# ---- the command line -----------------------------------------------------------------

def run_measure(tmp_path, *args):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "datasheet_measure.py"), *args],
                          env=env, capture_output=True, text=True)


@pytest.mark.parametrize("args", [
    ["conv", "--vdd", "1.2", "--prf-dbm", "-20", "--lo-dbm", "-9", "--range-hl", "0"],
    ["s11_sweep", "--upper", "1"],
    ["two_tone", "--ptone-dbm", "-30"],
])
def test_command_fails_without_its_table(tmp_path, args):
    run = run_measure(tmp_path, *args)
    assert run.returncode != 0
    assert "=" not in run.stdout


@pytest.mark.parametrize("empty", ["--prf-dbm", "--lo-dbm"])
def test_command_fails_on_an_empty_condition(tmp_path, empty):
    write_table(tmp_path / "conv.dat", conv_columns(0.01))
    conditions = {"--vdd": "1.2", "--prf-dbm": "-40", "--lo-dbm": "-9", "--range-hl": "0", empty: ""}
    run = run_measure(tmp_path, "conv", *[word for pair in conditions.items() for word in pair])
    assert run.returncode != 0
    assert "=" not in run.stdout


def test_command_fails_on_a_garbled_table(tmp_path):
    path = write_table(tmp_path / "two_tone.dat", two_tone_columns({60e6: 0.01, 80e6: 0.01}))
    with open(path, "a") as handle:
        handle.write("2.0e-07 0.5 oops\n")
    run = run_measure(tmp_path, "two_tone", "--ptone-dbm", "-30")
    assert run.returncode != 0
    assert "=" not in run.stdout


def test_command_prints_figures(tmp_path):
    write_table(tmp_path / "conv.dat", conv_columns(2.0 * measure.rf_emf(-10.0) / 2))
    run = run_measure(tmp_path, "conv", "--vdd", "1.2", "--prf-dbm", "-10", "--lo-dbm", "-5", "--range-hl", "1")
    assert run.returncode == 0, run.stderr
    figures = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert float(figures["gain_db"]) == pytest.approx(6.02, abs=0.01)
    assert float(figures["lo_dbm"]) == -5.0


# ---- P1dB and the collection of runs ---------------------------------------------------

def test_p1db_interpolates():
    # flat at 10 dB to -30 dBm, then 0.1 dB less per dB: 1 dB down at -20 dBm
    points = [(p, 10.0 - max(0.0, p + 30) * 0.1) for p in range(-50, -9, 4)]
    value, words = datasheet.p1db(points)
    assert value == pytest.approx(-20.0, abs=1e-9)
    assert "dBm" in words


def test_p1db_between_points():
    points = [(-50.0, 8.0), (-20.0, 7.8), (-10.0, 6.8)]         # 1 dB down 8/10 of the way
    value, _ = datasheet.p1db(points)
    assert value == pytest.approx(-12.0, abs=1e-9)


def test_p1db_not_reached_is_said():
    value, words = datasheet.p1db([(-50.0, 8.0), (-30.0, 7.9), (-10.0, 7.4)])
    assert value is None
    assert "not reached" in words and "0.60 dB" in words


def test_p1db_needs_its_reference_point():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.p1db([(-46.0, 8.0), (-10.0, 6.0)])


def test_figures_of_a_post(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("gain_db = 11.34\npower_mw = 1.363\n\n")
    assert datasheet.read_figures(path) == {"gain_db": 11.34, "power_mw": 1.363}


@pytest.mark.parametrize("text", ["", "gain_db = 11.3\nTraceback (most recent call last):\n",
                                  "gain_db = nan\n", "gain_db = 11.3x\n"])
def test_unreadable_post_fails(tmp_path, text):
    path = tmp_path / "post.log"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_figures(path)


def test_missing_post_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_figures(tmp_path / "post.log")


def fake_run(folder, name, params, figures, bench="conv_power"):
    run = folder / "spec" / bench / name
    run.mkdir(parents=True)
    tail = "".join(f".param {key}={value}\n" for key, value in params.items())
    (run / "run.sp").write_text(f"title\n.param prf_dbm=-40\n.control\n.endc\n.param vdd=1.2\n{tail}.end\n")
    if figures is not None:
        (run / "post.log").write_text("".join(f"{key} = {value}\n" for key, value in figures.items()))


def test_collect_finds_each_point_and_names_the_missing(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    sweep = dataclasses.replace(datasheet.SWEEPS["gain_rf"], at={"prf_dbm": (-50, -10), "range_hl": (0, 1)})
    good = {"prf_dbm": -50, "lo_dbm": -9, "gain_db": 11.3, "gain_early_db": 11.3, "power_mw": 1.36}
    fake_run(tmp_path, "typical_a", {"prf_dbm": -50.0, "range_hl": 0.0}, good)
    fake_run(tmp_path, "typical_b", {"prf_dbm": -10.0, "range_hl": 0.0}, {**good, "prf_dbm": -10})
    fake_run(tmp_path, "typical_c", {"prf_dbm": -50.0, "range_hl": 1.0}, None)                 # its post failed
    found, failures = datasheet.collect(sweep, tmp_path)
    assert [point for _, point, _ in found] == [{"prf_dbm": -50, "range_hl": 0}, {"prf_dbm": -10, "range_hl": 0}]
    assert len(failures) == 2
    assert any("prf_dbm=-50 range_hl=1" in failure and "post.log" in failure for failure in failures)
    assert any("prf_dbm=-10 range_hl=1" in failure and "0 runs" in failure for failure in failures)


def test_collect_wants_every_figure(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    sweep = dataclasses.replace(datasheet.SWEEPS["gain_rf"], at={"prf_dbm": (-50,), "range_hl": (0,)})
    fake_run(tmp_path, "typical", {"prf_dbm": -50.0, "range_hl": 0.0}, {"prf_dbm": -50, "gain_db": 11.3})
    found, failures = datasheet.collect(sweep, tmp_path)
    assert not found and "lacks" in failures[0]


@pytest.mark.parametrize("name,corner", [("slow_hot_ptone_dbm_-25_range_hl_1.0", "slow_hot"), ("typical", "typical"),
                                         ("slow_hotter_range_hl_1.0", None), ("fast_hot", None)])
def test_the_corner_of_a_run_folder(name, corner):
    assert datasheet.run_corner(name, ("typical", "slow_cold", "slow_hot")) == corner


def test_collect_keeps_the_corners_apart(tmp_path, monkeypatch):
    # the same point at two corners; a run of a corner that the sweep does not ask for counts nowhere
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    sweep = dataclasses.replace(datasheet.SWEEPS["gain_rf"], at={"prf_dbm": (-50,), "range_hl": (1,)},
                                corners=("typical", "slow_hot", "fast_cold"))
    good = {"prf_dbm": -50, "lo_dbm": -9, "gain_db": 7.3, "gain_early_db": 7.3, "power_mw": 2.2}
    fake_run(tmp_path, "typical_range_hl_1.0", {"prf_dbm": -50.0, "range_hl": 1.0}, good)
    fake_run(tmp_path, "slow_hot_range_hl_1.0", {"prf_dbm": -50.0, "range_hl": 1.0}, {**good, "gain_db": 5.2})
    fake_run(tmp_path, "fast_hot_range_hl_1.0", {"prf_dbm": -50.0, "range_hl": 1.0}, good)
    found, failures = datasheet.collect(sweep, tmp_path)
    assert {corner: figures["gain_db"] for corner, _, figures in found} == {"typical": 7.3, "slow_hot": 5.2}
    assert len(failures) == 1 and "fast_cold" in failures[0] and "0 runs" in failures[0]


def test_a_gain_curve_of_two_corners_fails():
    rows = [{"corner": corner, "range_hl": 0, "point": "prf_dbm=-50", "figure": figure, "value": value}
            for corner in ("typical", "slow_hot") for figure, value in (("prf_dbm", -50.0), ("gain_db", 11.0))]
    assert datasheet.series(rows[:2], "prf_dbm", "gain_db") == {0: [(-50.0, 11.0)]}
    with pytest.raises(datasheet.DatasheetError, match="2 corners"):
        datasheet.series(rows, "prf_dbm", "gain_db")


# ---- the model check's two-tone runs at every corner --------------------------------------

CORNER_IIP3 = {("slow_hot", 0): -12.5, ("slow_hot", 1): -10.0, ("fast_cold", 0): -6.0, ("fast_cold", 1): 2.77}


def test_the_model_check_reads_two_tones_at_each_corner(tmp_path, monkeypatch):
    def signoff_sim(words, cwd, stdout, stderr):
        for (corner, hl), iip3 in CORNER_IIP3.items():
            figures = {"ptone_dbm": -25, "gain_60_db": 11.0 - 4 * hl, "gain_80_db": 10.9 - 4 * hl, "if_40_dbv": -60,
                       "if_100_dbv": -60, "im3_dbc": 2 * (-25 - iip3), "iip3_dbm": iip3, "iip3_early_dbm": iip3}
            fake_run(tmp_path / "model_check" / "two_tone", f"{corner}_ptone_dbm_-25_range_hl_{hl:.1f}",
                     {"ptone_dbm": -25.0, "range_hl": float(hl)}, figures, bench="two_tone")
        return subprocess.CompletedProcess(words, 0)

    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    monkeypatch.setattr(model_check, "ROOT", tmp_path)
    monkeypatch.setattr(model_check, "OUT", tmp_path / "model_check")
    monkeypatch.setattr(datasheet.subprocess, "run", signoff_sim)
    sweep = model_check.two_tone_sweep(("slow_hot", "fast_cold"))
    assert datasheet.run_sweep(sweep, tmp_path / "model_check", 2) == []
    words = json.loads((tmp_path / "model_check" / "two_tone.json").read_text())["command"].split()
    assert words[words.index("--corner") + 1] == "slow_hot,fast_cold"
    assert "ptone_dbm=-25" in words and words[words.index("-j") + 1] == "2"
    found, _ = model_check.two_tone(("slow_hot", "fast_cold"))
    assert {key: figures["iip3_dbm"] for key, figures in found.items()} == CORNER_IIP3
    with pytest.raises(model_check.CheckError, match="typical LP, typical HL"):
        model_check.two_tone(("typical", "slow_hot", "fast_cold"))


def test_the_corner_table_for_the_model_notes():
    meta = {"short_command": "signoff sim tools/datasheet.toml two_tone", "date": "today"}
    text = model_check.corner_rst([("slow_hot", "HL", -9.34, -10.00, 6.10, 6.45)], meta, {"model": "today"})
    rows = text.split("* - ")[1:]
    assert rows[0].split() == ["Corner", "-", "Range", "-", "IIP3,", "model", "(dBm)", "-", "IIP3,", "two", "tones", "(dBm)",
                               "-", "Difference", "(dB)", "-", "Gain,", "model", "(dB)", "-", "Gain,", "two", "tones", "(dB)",
                               "-", "Difference", "(dB)"]
    assert rows[1].split() == ["slow_hot", "-", "HL", "-", "-9.34", "-", "-10.00", "-", "+0.66", "-", "6.10", "-", "6.45",
                               "-", "-0.35"]


def test_a_model_log_without_its_figure_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model_check, "ROOT", tmp_path)
    monkeypatch.setattr(model_check, "OUT", tmp_path / "model_check")
    folder = model_check.model_folder("slow_hot", 1)
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("gain_model_db = 6.1\niip3_dbm = -9.34\n")
    with pytest.raises(model_check.CheckError, match="p1db_dbm printed 0 times"):
        model_check.model_figures("slow_hot", 1)
    with pytest.raises(model_check.CheckError, match="no such file"):
        model_check.model_figures("fast_cold", 1)


@pytest.mark.parametrize("digests", [("3f2a", "3f2a", "77c1"), ("3f2a", None, "3f2a"), ("changed during the run",) * 2])
def test_runs_of_different_circuits_are_not_compared(digests):
    with pytest.raises(model_check.CheckError, match="not of one circuit"):
        model_check.same_circuit(*[(f"run{k}", digest) for k, digest in enumerate(digests)])
    model_check.same_circuit(("model", "3f2a"), ("two_tone", "3f2a"))


def test_the_circuit_digest_follows_the_schematics(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    (tmp_path / "circuits").mkdir()
    (tmp_path / "circuits" / "sylmix_bias.spice").write_text("r1 a b 1k\n")
    first = datasheet.circuit_digest()
    assert datasheet.circuit_digest() == first
    (tmp_path / "circuits" / "sylmix_bias.spice").write_text("r1 a b 2k\n")
    assert datasheet.circuit_digest() != first
