"""Tests of the measurements behind the band_bank and varactor_pair block runs."""

import math
import re
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from blocks import bank_run, varactor_run  # noqa: E402
from blocks.bank_run import MeasureError  # noqa: E402
from tools import kitsim  # noqa: E402

OMEGA = 2 * math.pi * 77e9


def result_line(key, *values):
    return "RESULT " + key + " " + " ".join(f"{value:.10g}" for value in values)


def parallel_rc(resistance, capacitance):
    return 1 / resistance, OMEGA * capacitance


# C and Q from an admittance

def test_parallel_rc_gives_its_c_and_q():
    capacitance, quality = bank_run.side_figures(*parallel_rc(2e3, 10e-15))
    assert capacitance == pytest.approx(10e-15, rel=1e-9)
    assert quality == pytest.approx(OMEGA * 2e3 * 10e-15, rel=1e-9)


def test_series_rc_gives_its_q():
    resistance, capacitance = 50.0, 20e-15
    admittance = 1 / (resistance + 1 / (1j * OMEGA * capacitance))
    _, quality = bank_run.side_figures(admittance.real, admittance.imag)
    assert quality == pytest.approx(1 / (OMEGA * resistance * capacitance), rel=1e-9)


def test_inductive_or_lossless_admittance_fails():
    with pytest.raises(MeasureError, match="not capacitive"):
        bank_run.side_figures(1e-4, -1e-3)
    with pytest.raises(MeasureError, match="no loss"):
        bank_run.side_figures(0.0, 1e-3)


# RESULT lines

def test_results_reads_every_line_of_a_key():
    log = "\n".join(["noise", result_line("tp", 1, 2e-4, 3e-3), result_line("tp", 2, 4e-4, 5e-3)])
    assert bank_run.results(log, "tp", 3) == [(1, 2e-4, 3e-3), (2, 4e-4, 5e-3)]


@pytest.mark.parametrize("line", [
    "RESULT tp 1 2e-4",
    "RESULT tp 1 2e-4 abc",
    "RESULT tp 1 nan 3e-3",
])
def test_garbled_result_fails(line):
    with pytest.raises(MeasureError):
        bank_run.results(line, "tp", 3)


def test_missing_result_fails():
    with pytest.raises(MeasureError, match="no RESULT line for tp"):
        bank_run.results("ngspice ended early\n", "tp", 3)


# both sides of the tank

def side_log(label, positive, negative):
    return "\n".join([
        result_line("tp", label, *parallel_rc(*positive)),
        result_line("tn", label, *parallel_rc(*negative)),
    ])


@pytest.mark.parametrize("positive, negative", [
    ((1e3, 10e-15), (4e3, 10e-15)),
    ((4e3, 10e-15), (1e3, 10e-15)),
])
def test_side_table_keeps_the_lower_q(positive, negative):
    capacitance, quality = bank_run.side_table(side_log(0, positive, negative), [0])[0]
    assert capacitance == pytest.approx(10.0)
    assert quality == pytest.approx(OMEGA * 1e3 * 10e-15)


def test_side_table_fails_on_unequal_sides():
    with pytest.raises(MeasureError, match="differ"):
        bank_run.side_table(side_log(0, (1e3, 10e-15), (1e3, 11e-15)), [0])


def test_side_table_fails_on_a_missing_case():
    with pytest.raises(MeasureError, match="case 1"):
        bank_run.side_table(side_log(0, (1e3, 10e-15), (1e3, 10e-15)), [0, 1])


# the AC deck itself, on plain R and C

def test_ac_deck_measures_a_known_network(tmp_path):
    # 2 fF from tp to tn counts 4 fF on each side of the virtual ground
    body = "\n".join([
        "rp tp 0 2k",
        "cp tp 0 10f",
        "rn tn 0 2k",
        "cn tn 0 10f",
        "cx tp tn 2f",
    ])
    deck = bank_run.ac_deck("tt", "known network", body, [(0, [])])
    log = kitsim.run(deck, tmp_path)
    capacitance, quality = bank_run.side_table(log, [0])[0]
    assert capacitance == pytest.approx(14.0, rel=1e-3)
    assert quality == pytest.approx(OMEGA * 2e3 * 14e-15, rel=1e-3)


# transient figures

def write_table(path, names, columns):
    rows = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(rows) + "\n")


def test_read_named_reads_named_columns(tmp_path):
    path = tmp_path / "data.txt"
    time = [index * 1e-12 for index in range(20)]
    wave = [0.1 * index for index in range(20)]
    write_table(path, ["time", "v(a)"], [time, wave])
    data = bank_run.read_named(path)
    assert list(data["v(a)"]) == pytest.approx(wave)
    assert list(data["time"]) == pytest.approx(time)


def test_read_named_fails_on_missing_or_garbled_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        bank_run.read_named(tmp_path / "absent.txt")
    path = tmp_path / "data.txt"
    lines = ["time v(a)"] + [f"{index}e-12 0.1" for index in range(20)]
    lines[5] = "4e-12 oops"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not numeric"):
        bank_run.read_named(path)
    lines[5] = "4e-12"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="fields, expected 2"):
        bank_run.read_named(path)


def test_ripple_of_a_sine():
    time = np.linspace(0, 40 / 77e9, 8001)
    wave = 0.05 + 0.016 * np.sin(OMEGA * time)
    assert bank_run.ripple(time, wave, 10 / 77e9) == pytest.approx(0.016, rel=1e-3)


def test_settle_time_of_an_exponential():
    tau, start = 100e-12, 200e-12
    time = np.linspace(0, 3e-9, 30001)
    wave = 0.6 + np.where(time < start, 0.0, 0.5 * np.exp(-(time - start) / tau))
    expected = tau * math.log(0.5 / 0.03)
    assert bank_run.settle_time(time, wave, 0.03, start) == pytest.approx(expected, abs=0.5e-12)


def test_settle_time_uses_a_given_final_value():
    tau, start = 400e-12, 200e-12
    time = np.linspace(0, 2e-9, 20001)
    wave = 1.15 + np.where(time < start, 0.0, 0.3 * np.exp(-(time - start) / tau))
    expected = tau * math.log(0.3 / 0.03)
    assert bank_run.settle_time(time, wave, 0.03, start, final=1.15) == pytest.approx(expected, abs=0.5e-12)
    with pytest.raises(MeasureError, match="not settled"):
        bank_run.settle_time(time, wave, 0.03, start, final=1.10)


def test_settle_time_fails_when_still_moving():
    time = np.linspace(0, 1e-9, 1001)
    wave = np.sin(2 * math.pi * time / 0.4e-9)
    with pytest.raises(MeasureError, match="not settled"):
        bank_run.settle_time(time, wave, 0.03, 0.2e-9)


# varactor analysis from a synthetic C-V

def cv_log(capacitance, q=20.0):
    """RESULT lines of a varactor run, one per vtune step from 0.2 to 1.0 V."""
    lines = []
    for step, value in zip(range(2, 11), capacitance):
        imag = OMEGA * value * 1e-15
        lines += [result_line("tp", step, imag / q, imag), result_line("tn", step, imag / q, imag)]
    return "\n".join(lines)


@pytest.mark.parametrize("capacitance, lower, upper, sense", [
    # falling frequency, weaker half above 0.6 V
    ([30, 31, 33, 35, 38, 40, 41, 42, 43], 8.0, 5.0, "falls"),
    # rising frequency, weaker half below 0.6 V
    ([43, 42, 41, 40, 38, 35, 33, 31, 30], 5.0, 8.0, "rises"),
])
def test_varactor_halves_in_both_senses(capacitance, lower, upper, sense):
    figures = varactor_run.analyse(cv_log(capacitance))
    assert figures["lower"] == pytest.approx(lower)
    assert figures["upper"] == pytest.approx(upper)
    assert figures["weaker"] == pytest.approx(min(lower, upper))
    assert figures["ratio"] == pytest.approx(43 / 30)
    assert figures["sense"] == sense
    assert figures["q_min"] == pytest.approx(20.0)


def test_varactor_fails_on_a_missing_step():
    log = "\n".join(line for line in cv_log([30.0 + step for step in range(9)]).splitlines()
                    if " 6 " not in line)
    with pytest.raises(MeasureError, match="case 6"):
        varactor_run.analyse(log)


def test_varactor_fails_on_a_garbled_line():
    log = cv_log([30.0 + step for step in range(9)]).replace("RESULT tp 4 ", "RESULT tp 4 x", 1)
    with pytest.raises(MeasureError, match="garbled"):
        varactor_run.analyse(log)


def test_svaricap_variant_replaces_every_cell():
    text = varactor_run.svaricap(varactor_run.CIRCUIT.read_text())
    assert not re.search(r"^xvar[pn]\d+ ", text, re.MULTILINE)
    assert text.count("sg13_hv_svaricap") == 1


def test_quasi_static_variant_drops_the_rf_form():
    assert "rfmode" not in varactor_run.quasi_static(varactor_run.CIRCUIT.read_text())


# the command line

@pytest.mark.parametrize("script", ["blocks/bank_run.py", "blocks/varactor_run.py"])
def test_run_without_the_kit_fails_clearly(script):
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = subprocess.run([sys.executable, script], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "PDK_ROOT is not set" in result.stderr
