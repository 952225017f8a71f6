"""Tests of the noise bench's arithmetic and of its reading of ngspice output."""

import math
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import noise  # noqa: E402

CASES = ROOT / "tests" / "cases" / "noise"
KELVIN = 300.15
FOUR_KT = 4 * 1.380649e-23 * KELVIN


# Leeson, FM and FoM

def test_leeson_known_answer():
    # 2 F k T / P = 1.65678e-17, (f0 / 2 Q df)^2 = 385^2
    assert noise.leeson_dbchz(2, 300, 1e-3, 77e9, 10, 10e6) == pytest.approx(-116.0985, abs=0.005)


def test_leeson_scales_as_ten_log_of_noise_and_twenty_log_of_q():
    base = noise.leeson_dbchz(2, 300, 1e-3, 77e9, 10, 10e6)
    assert noise.leeson_dbchz(4, 300, 1e-3, 77e9, 10, 10e6) - base == pytest.approx(3.0103, abs=0.001)
    assert noise.leeson_dbchz(2, 300, 2e-3, 77e9, 10, 10e6) - base == pytest.approx(-3.0103, abs=0.001)
    assert noise.leeson_dbchz(2, 300, 1e-3, 77e9, 20, 10e6) - base == pytest.approx(-6.0206, abs=0.001)


def test_leeson_inside_the_resonator_bandwidth():
    # far below f0 / 2Q the sideband is the flat 2FkT/P
    assert noise.leeson_dbchz(1, 300, 1e-3, 1e6, 1e6, 1e3) == pytest.approx(
        10 * math.log10(2 * 1.380649e-23 * 300 / 1e-3), abs=1e-5)


@pytest.mark.parametrize("bad", [0, -1, math.nan, math.inf])
def test_leeson_refuses_a_bad_input(bad):
    with pytest.raises(noise.BenchError):
        noise.leeson_dbchz(bad, 300, 1e-3, 77e9, 10, 10e6)
    with pytest.raises(noise.BenchError):
        noise.leeson_dbchz(2, 300, bad, 77e9, 10, 10e6)


def test_fm_known_answer():
    # (1 GHz/V)^2 * 1e-16 V^2/Hz / (2 * (10 MHz)^2) = 5e-13
    assert noise.fm_dbchz(1e9, 1e-16, 10e6) == pytest.approx(-123.0103, abs=0.001)


def test_fm_takes_the_gain_squared_whatever_its_sign():
    assert noise.fm_dbchz(-2e9, 1e-16, 10e6) == pytest.approx(noise.fm_dbchz(1e9, 1e-16, 10e6) + 6.0206, abs=0.001)
    assert noise.fm_dbchz(1e9, 2e-16, 10e6) == pytest.approx(noise.fm_dbchz(1e9, 1e-16, 10e6) + 3.0103, abs=0.001)


@pytest.mark.parametrize("gain, density", [(0, 1e-16), (1e9, 0), (1e9, -1e-16), (1e9, math.nan)])
def test_fm_refuses_a_bad_input(gain, density):
    with pytest.raises(noise.BenchError):
        noise.fm_dbchz(gain, density, 10e6)


def test_power_sum_in_both_orders():
    assert noise.power_sum_db(-100, -100) == pytest.approx(-96.9897, abs=0.001)
    assert noise.power_sum_db(-100, -110) == pytest.approx(-99.5861, abs=0.001)
    assert noise.power_sum_db(-110, -100) == pytest.approx(-99.5861, abs=0.001)
    with pytest.raises(noise.BenchError):
        noise.power_sum_db()


def test_fom_known_answer():
    # -100 - 20 log(7700) + 10 log(10)
    assert noise.fom_dbchz(-100, 77e9, 10e6, 10e-3) == pytest.approx(-167.7298, abs=0.001)
    assert noise.fom_dbchz(-100, 77e9, 10e6, 1e-3) == pytest.approx(-177.7298, abs=0.001)
    with pytest.raises(noise.BenchError):
        noise.fom_dbchz(-100, 77e9, 10e6, 0)


def test_swing_estimate():
    # (4/pi) 5 mA into 50 ohm a side
    assert noise.swing_estimate(5e-3, 100) == pytest.approx(0.31831, rel=1e-4)


# tank

def rlc(frequency, resistance, henry, farad):
    omega = 2 * np.pi * frequency
    return 1 / resistance + 1j * omega * farad + 1 / (1j * omega * henry)


def test_resonance_of_a_parallel_rlc():
    frequency = np.linspace(50e9, 100e9, 1001)
    henry, farad, resistance = 100e-12, 50e-15, 120.0
    tank = rlc(frequency, resistance, henry, farad)
    f0, q, rp = noise.resonance(frequency, tank, tank)
    assert f0 == pytest.approx(1 / (2 * math.pi * math.sqrt(henry * farad)), rel=1e-6)
    assert q == pytest.approx(resistance * math.sqrt(farad / henry), rel=1e-4)
    assert rp == pytest.approx(resistance, rel=1e-9)


def test_resonance_takes_q_from_the_tank_and_not_the_pair():
    frequency = np.linspace(50e9, 100e9, 1001)
    tank = rlc(frequency, 120.0, 100e-12, 50e-15)
    total = tank - 1 / 60.0
    f0, q, rp = noise.resonance(frequency, total, tank)
    assert rp == pytest.approx(120.0, rel=1e-9)
    assert q == pytest.approx(120.0 * math.sqrt(50e-15 / 100e-12), rel=1e-4)


def test_resonance_needs_one_crossing_inside_the_sweep():
    frequency = np.linspace(80e9, 100e9, 101)
    with pytest.raises(noise.BenchError):
        noise.resonance(frequency, rlc(frequency, 120.0, 100e-12, 50e-15), rlc(frequency, 120.0, 100e-12, 50e-15))
    frequency = np.linspace(50e9, 100e9, 1001)
    gaining = rlc(frequency, 120.0, 100e-12, 50e-15) - 1 / 60.0
    with pytest.raises(noise.BenchError, match="no loss"):
        noise.resonance(frequency, gaining, gaining)


def test_pair_capacitance_tunes_the_tank_to_the_oscillation():
    frequency = np.linspace(50e9, 100e9, 1001)
    henry, farad = 100e-12, 30e-15
    tank = rlc(frequency, 120.0, henry, farad)
    f0 = 1 / (2 * math.pi * math.sqrt(henry * 50e-15))
    added = noise.pair_capacitance(frequency, tank, f0)
    assert added == pytest.approx(20e-15, rel=1e-3)
    tuned, q, _ = noise.loaded(frequency, tank, added)
    assert tuned == pytest.approx(f0, rel=1e-4)
    assert q == pytest.approx(120.0 * math.sqrt(50e-15 / henry), rel=1e-3)
    with pytest.raises(noise.BenchError):
        noise.pair_capacitance(frequency, tank, 95e9)


# ngspice output

def good_log():
    return (CASES / "resistors.log").read_text()


def test_noise_section_reads_the_case():
    section = noise.noise_section(good_log(), "tank")
    assert section["frequency"] == 70e9
    assert section["inoise_spectrum"] == pytest.approx(6.1663440880e-12)
    assert section["onoise_r.xline.r1_thermal"] == pytest.approx(9.2201024104e-11)


def test_device_totals_drop_the_generators():
    totals = noise.device_totals(noise.noise_section(good_log(), "tank"))
    assert sorted(totals) == ["n.xvaractor.xgate.nr1", "r.xline.r1", "r.xpair.r1", "rground", "rtune"]


def test_blocks_read_four_kt_over_r():
    # 2k in the pair, 1k in the line, 4k as rtune, all across tp and tn at 27 C
    shares = noise.input_densities(noise.noise_section(good_log(), "tank"))
    assert shares["pair"] == pytest.approx(FOUR_KT / 2e3, rel=2e-3)
    assert shares["line"] == pytest.approx(FOUR_KT / 1e3, rel=2e-3)
    assert shares["tune"] == pytest.approx(FOUR_KT / 4e3, rel=2e-3)
    assert shares["varactor"] > 0


def test_poly_resistors_make_noise():
    section = noise.noise_section(good_log(), "tank")
    assert noise.poly_noise(section) == pytest.approx(6.7982090101e-11)
    silent = good_log().replace("onoise_n.xvaractor.xgate.nr1 = 6.7982090101e-11", "onoise_n.xvaractor.xgate.nr1 = 0")
    silent = silent.replace("onoise_spectrum = 1.3964415573e-10", "onoise_spectrum = 1.2205686e-10")
    with pytest.raises(noise.BenchError, match="no noise"):
        noise.poly_noise(noise.noise_section(silent, "tank"))


def test_a_truncated_log_fails():
    with pytest.raises(noise.BenchError, match="no noise section"):
        noise.noise_section((CASES / "truncated.log").read_text(), "tank")


@pytest.mark.parametrize("old, new", [
    ("onoise_r.xline.r1 = 9.2201024104e-11", "onoise_r.xline.r1 = nan"),
    ("onoise_r.xline.r1 = 9.2201024104e-11", "onoise_r.xline.r1 = -9.2201024104e-11"),
    ("onoise_r.xline.r1 = 9.2201024104e-11", "onoise_r.xline.r1 = 9.22O1024104e-11"),
    ("onoise_r.xline.r1 = 9.2201024104e-11", "onoise_r.xline.r1 9.2201024104e-11"),
    ("onoise_spectrum = 1.3964415573e-10\n", ""),
    ("inoise_spectrum = 6.1663440880e-12\n", ""),
    ("END tank", "END"),
])
def test_a_garbled_section_fails(old, new):
    log = good_log()
    assert old in log
    with pytest.raises(noise.BenchError):
        noise.device_totals(noise.noise_section(log.replace(old, new), "tank"))


def test_devices_that_do_not_add_up_fail():
    log = good_log().replace("onoise_r.xline.r1 = 9.2201024104e-11", "onoise_r.xline.r1 = 4.6100512052e-11")
    with pytest.raises(noise.BenchError, match="add up"):
        noise.device_totals(noise.noise_section(log, "tank"))


def test_block_names():
    assert noise.block_of("q.xpair.xq1.qnpn13g2") == "pair"
    assert noise.block_of("n.xtail.x10.nr1") == "tail"
    assert noise.block_of("r.xbus.xbank.rb1i") == "rails"
    assert noise.block_of("rtune") == "tune"
    assert noise.block_of("rloadn") == "load"
    assert noise.block_of("rref") == "bench"


def test_result_lines():
    log = "RESULT op tune 0.6 0.093 1e-15 0.0055\nRESULT op tune_low 0.55 0.093 2e-15 0.0055\nRESULT balance 1e-15\n"
    points = noise.result_values(log, "op", labelled=True)
    assert points["tune_low"] == [0.55, 0.093, 2e-15, 0.0055]
    assert noise.result_values(log, "balance") == [[1e-15]]
    with pytest.raises(noise.BenchError):
        noise.result_values(log, "missing")
    with pytest.raises(noise.BenchError):
        noise.result_values(log.replace("0.093 2e-15", "0.093 nan"), "op", labelled=True)
    with pytest.raises(noise.BenchError):
        noise.result_values(log + "RESULT op tune 0.6 0.093 1e-15 0.0055\n", "op", labelled=True)


def test_an_unbalanced_pair_fails():
    lines = [f"RESULT op {label} 0.6 0.093 1e-15 0.0055" for label in noise.AC_CASES]
    assert noise.operating_points("\n".join(lines))["tune"][3] == 0.0055
    lines[0] = "RESULT op tune 0.6 0.093 0.4 0.0055"
    with pytest.raises(noise.BenchError, match="balanced"):
        noise.operating_points("\n".join(lines))
    with pytest.raises(noise.BenchError, match="no operating point"):
        noise.operating_points("\n".join(lines[1:]))


# waveforms

def write_columns(path, names, columns):
    lines = [" " + " ".join(f"{name:<16}" for name in names)]
    for row in np.column_stack(columns):
        lines.append(" " + " ".join(f"{value: .10e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def test_swing_of_a_known_sine(tmp_path):
    time = np.linspace(0, 0.6e-9, 6001)
    path = tmp_path / "swing_tune.dat"
    write_columns(path, ["time", "vd", "pcore", "vbias_tran"],
                  [time, 0.45 * np.sin(2 * np.pi * 70e9 * time), np.full_like(time, 10e-3), np.full_like(time, 0.093)])
    frequency, amplitude, power, vbias = noise.swing(path, 66e9)
    assert frequency == pytest.approx(70e9, rel=1e-4)
    assert amplitude == pytest.approx(0.45, rel=1e-3)
    assert power == pytest.approx(10e-3, rel=1e-9)
    assert vbias == pytest.approx(0.093, rel=1e-9)
    with pytest.raises(noise.BenchError, match="far from"):
        noise.swing(path, 30e9)


def test_a_missing_column_fails(tmp_path):
    time = np.linspace(0, 0.6e-9, 6001)
    path = tmp_path / "swing_tune.dat"
    write_columns(path, ["time", "vd", "pcore"], [time, np.sin(2 * np.pi * 70e9 * time), np.ones_like(time)])
    with pytest.raises(noise.BenchError, match="vbias_tran"):
        noise.swing(path, 70e9)
    with pytest.raises(noise.vcomeas.MeasureError):
        noise.swing(tmp_path / "missing.dat", 70e9)


def test_sweep_columns(tmp_path):
    frequency = np.linspace(50e9, 100e9, 21)
    path = tmp_path / "sweep_tune.dat"
    write_columns(path, ["frequency", "ytotal_real", "ytotal_imag", "ypair_real", "ypair_imag"],
                  [frequency, np.full(21, 0.002), np.full(21, 0.01), np.full(21, -0.01), np.full(21, 0.004)])
    _, total, tank = noise.read_sweep(path)
    assert total[0] == pytest.approx(0.002 + 0.01j)
    assert tank[0] == pytest.approx(0.012 + 0.006j)
    write_columns(path, ["frequency", "ytotal_real", "ytotal_imag"], [frequency, frequency, frequency])
    with pytest.raises(noise.BenchError, match="ypair_real"):
        noise.read_sweep(path)


# decks

def test_the_core_is_flattened_with_the_pair_behind_sense_sources():
    body = noise.flat_core(noise.TOP.read_text())
    assert "xpair pairp pairn pairtail 0 vco_pair" in body
    assert "vsensetail tail pairtail 0" in body
    assert not any(" gnd" in line or line.startswith(".") for line in body)


def test_a_top_without_its_pair_fails():
    text = noise.TOP.read_text()
    with pytest.raises(noise.BenchError):
        noise.flat_core(text.replace("xpair tp tn tail gnd vco_pair", "xpair tp tn tail gnd vco_pair_two"))
    with pytest.raises(noise.BenchError):
        noise.flat_core("\n".join(line for line in text.splitlines() if not line.startswith("xpair")))


def test_the_noise_deck_runs_on_the_sparse_solver():
    deck = noise.noise_deck("header.spice", "cells.spice", 70e9)
    assert deck.splitlines()[0].startswith("*")
    assert ".options sparse" in deck
    assert "noise v(tp, tn) iin lin 1 7e+10 7e+10 1" in deck
    assert "noise v(tailsense) iin lin 1 1.4e+11 1.4e+11 1" in deck
    assert deck.count("print all") == len(noise.NOISE_RUNS)


def test_main_fails_without_its_inputs(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    command = [sys.executable, str(ROOT / "benches" / "noise.py")]
    result = subprocess.run(command, env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    environment.update(SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_TEMP="27")
    result = subprocess.run(command, env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "missing" in result.stderr
    assert "pn_10mhz_dbchz" not in result.stdout
