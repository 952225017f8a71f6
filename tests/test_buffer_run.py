"""Tests of the measurements of the vco_buffer block run."""

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from blocks import buffer_run  # noqa: E402
from blocks.buffer_run import MeasureError  # noqa: E402

OMEGA = 2 * math.pi * 77e9


# RESULT lines

def test_results_reads_every_line_of_a_key():
    log = "noise\nRESULT yp 1e-3 2e-3\nRESULT yn 3 4\nRESULT yp 5 6\n"
    assert buffer_run.results(log, "yp", 2) == [(1e-3, 2e-3), (5.0, 6.0)]


@pytest.mark.parametrize("log", [
    "RESULT yp 1e-3\n",
    "RESULT yp 1e-3 2e-3 3e-3\n",
    "RESULT yp 1e-3 $&ypi\n",
    "RESULT yp nan 1\n",
])
def test_results_fails_on_a_garbled_line(log):
    with pytest.raises(MeasureError):
        buffer_run.results(log, "yp", 2)


def test_results_fails_without_the_key():
    with pytest.raises(MeasureError, match="no RESULT line for yp"):
        buffer_run.results("RESULT yn 1 2\n", "yp", 2)


# input, gain and power

def test_input_figures_of_a_parallel_rc():
    capacitance, conductance = buffer_run.input_figures(0.9e-3, OMEGA * 7.7e-15)
    assert capacitance == pytest.approx(7.7, rel=1e-9)
    assert conductance == pytest.approx(0.9, rel=1e-9)


def test_input_figures_fail_on_an_inductive_input():
    with pytest.raises(MeasureError, match="not capacitive"):
        buffer_run.input_figures(1e-3, -1e-3)


def test_side_gain_and_power():
    gain = buffer_run.side_gain(0.3, -0.4, 0.5)
    assert gain == pytest.approx(1.0)
    # 0.2 V differential is 0.1 V a side, 0.1 V into 50 ohm is -10 dBm
    assert buffer_run.power_dbm(gain, 0.2) == pytest.approx(-10.0, abs=1e-9)
    # and the swing for -10 dBm at that gain is 0.2 V back again
    assert buffer_run.swing_for_power(gain, dbm=-10.0) == pytest.approx(0.2, rel=1e-9)


def test_side_gain_fails_without_signal():
    with pytest.raises(MeasureError):
        buffer_run.side_gain(0.0, 0.0, 0.5)


# settling

def ramp_record(final=8e-3, tau=50e-12, stop=6e-9):
    time = np.linspace(0, stop, 6001)
    current = np.where(time < buffer_run.RAMP_S, 0.0,
                       final * (1 - np.exp(-(time - buffer_run.RAMP_S) / tau)))
    return time, current


def test_settling_of_an_exponential():
    time, current = ramp_record()
    final, settle, early, late = buffer_run.settling(time, current)
    assert final == pytest.approx(8e-3, rel=1e-6)
    # exp(-t/tau) = 0.05 at t = tau ln 20, to within a time step
    assert settle == pytest.approx(50e-12 * math.log(20), abs=1.1e-12)
    assert early == pytest.approx(1 - math.exp(-6), rel=1e-4)
    assert late == pytest.approx(1.0, rel=1e-6)


def test_settling_fails_while_still_moving():
    time, current = ramp_record(tau=3e-9)
    with pytest.raises(MeasureError, match="not settled"):
        buffer_run.settling(time, current)


@pytest.mark.parametrize("change", ["short", "backwards", "nan", "off"])
def test_settling_fails_on_a_broken_record(change):
    time, current = ramp_record()
    if change == "short":
        time, current = time[:10], current[:10]
    elif change == "backwards":
        time = time.copy()
        time[100] = time[99]
    elif change == "nan":
        current = current.copy()
        current[3000] = np.nan
    else:
        current = np.zeros_like(current)
    with pytest.raises(MeasureError):
        buffer_run.settling(time, current)


# worst of a table

@pytest.mark.parametrize("table", [
    {"tt": 0.56, "ss_hot": 0.49, "ff_cold": 0.61},
    {"ff_cold": 0.61, "ss_hot": 0.49, "tt": 0.56},
])
def test_worst_in_either_order(table):
    assert buffer_run.worst(table, min) == ("ss_hot", 0.49)
    assert buffer_run.worst(table, max) == ("ff_cold", 0.61)


def test_worst_fails_on_an_empty_table():
    with pytest.raises(MeasureError):
        buffer_run.worst({}, min)


# data file

def test_missing_data_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        buffer_run.read_named(tmp_path / "ramp.txt")


# iref shortfall

def test_shortfall_of_a_ramp():
    time = np.linspace(0, 1e-9, 1001)
    wave = np.minimum(time / 0.5e-9, 1.0)
    assert buffer_run.shortfall(time, wave, 0.1e-9, ramp=0.2e-9) == pytest.approx(0.4, rel=1e-9)


def test_shortfall_fails_past_the_record():
    time = np.linspace(0, 1e-9, 1001)
    with pytest.raises(MeasureError, match="ends before"):
        buffer_run.shortfall(time, time, 2e-9)
