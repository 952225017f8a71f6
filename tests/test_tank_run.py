"""Tests of the tank budget's measurement and arithmetic."""

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from blocks import tank_run  # noqa: E402
from blocks.bank_run import MeasureError  # noqa: E402
import vcomeas  # noqa: E402
from model import ModelError  # noqa: E402

FREQ = tank_run.FREQ
OMEGA = 2 * math.pi * FREQ


def write_pair_run(path, capacitance, conductance, swing, tail=-5e-3, step=0.1e-12, skew=0.0):
    """A wrdata file of the pair's side currents for a known admittance a side."""
    stop = (tank_run.SETTLE_CYCLES + tank_run.MEASURED_CYCLES) / FREQ
    time = np.arange(0, stop + step / 2, step)
    admittance = conductance + 1j * OMEGA * capacitance
    # side p is driven (swing/2) sin(wt), side n the opposite, and each source's current is the pair's negated
    drive = -1j * swing / 2 * np.exp(1j * OMEGA * time)
    current_p = -np.real((1 + skew) * admittance * drive)
    current_n = np.real(admittance * drive)
    lines = ["time i(vcp) i(vcn) i(vsense)"]
    lines += [f"{t:.9e} {p:.9e} {n:.9e} {tail:.9e}" for t, p, n in zip(time, current_p, current_n)]
    path.write_text("\n".join(lines) + "\n")


# phasor

@pytest.mark.parametrize("amplitude,phase", [(1.0, 0.0), (0.3, 1.1), (2.5, -2.0)])
def test_phasor_of_a_cosine(amplitude, phase):
    time = np.linspace(0, 20 / FREQ, 4001)
    signal = amplitude * np.cos(OMEGA * time + phase)
    value = tank_run.phasor(time, signal, FREQ, 4 / FREQ, 16 / FREQ)
    assert abs(value) == pytest.approx(amplitude, rel=1e-4)
    assert np.angle(value) == pytest.approx(phase, abs=1e-4)


def test_phasor_rejects_a_window_of_part_periods():
    time = np.linspace(0, 20 / FREQ, 4001)
    with pytest.raises(ModelError):
        tank_run.phasor(time, np.cos(OMEGA * time), FREQ, 4 / FREQ, 15.5 / FREQ)


def test_phasor_rejects_a_sparse_record():
    time = np.linspace(0, 20 / FREQ, 100)
    with pytest.raises(ModelError):
        tank_run.phasor(time, np.cos(OMEGA * time), FREQ, 4 / FREQ, 16 / FREQ)


# the pair's admittance from its driven currents

@pytest.mark.parametrize("capacitance,conductance", [(50e-15, -20e-3), (75e-15, -8e-3), (40e-15, 1e-3)])
def test_pair_point_reads_a_known_admittance(tmp_path, capacitance, conductance):
    path = tmp_path / "pair_a0.dat"
    write_pair_run(path, capacitance, conductance, 0.4)
    got_c, got_g, tail = tank_run.pair_point(path, 0.4)
    assert got_c == pytest.approx(capacitance, rel=2e-3)
    assert got_g == pytest.approx(conductance, rel=2e-3, abs=2e-5)
    assert tail == pytest.approx(-5e-3)


def test_pair_point_swing_sets_the_scale(tmp_path):
    # read with twice the drive it was made with, the admittance halves
    path = tmp_path / "pair_a0.dat"
    write_pair_run(path, 60e-15, -10e-3, 0.2)
    capacitance, conductance, _ = tank_run.pair_point(path, 0.4)
    assert capacitance == pytest.approx(30e-15, rel=2e-3)
    assert conductance == pytest.approx(-5e-3, rel=2e-3)


def test_pair_point_rejects_unequal_sides(tmp_path):
    path = tmp_path / "pair_a0.dat"
    write_pair_run(path, 60e-15, -10e-3, 0.2, skew=0.2)
    with pytest.raises(MeasureError):
        tank_run.pair_point(path, 0.2)


def test_pair_point_rejects_a_short_run(tmp_path):
    path = tmp_path / "pair_a0.dat"
    write_pair_run(path, 60e-15, -10e-3, 0.2)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(MeasureError):
        tank_run.pair_point(path, 0.2)


def test_pair_point_fails_on_missing_and_garbled_runs(tmp_path):
    with pytest.raises(vcomeas.MeasureError):
        tank_run.pair_point(tmp_path / "absent.dat", 0.2)
    garbled = tmp_path / "pair_a0.dat"
    garbled.write_text("time i(vcp) i(vcn) i(vsense)\n0 1e-3 -1e-3\n1e-13 nan 1e-3 0\n")
    with pytest.raises(vcomeas.MeasureError):
        tank_run.pair_point(garbled, 0.2)


# settled swing

PAIR = [(0.05, 60e-15, -20e-3, 5e-3), (0.2, 55e-15, -16e-3, 5e-3), (0.4, 45e-15, -8e-3, 5e-3)]


def test_settled_swing_interpolates_between_driven_points():
    swing, capacitance = tank_run.settled_swing(PAIR, 12e-3)
    assert swing == pytest.approx(0.3)
    assert capacitance == pytest.approx(50e-15)


def test_settled_swing_no_start_and_beyond_the_last_point():
    assert tank_run.settled_swing(PAIR, 25e-3) is None
    assert tank_run.settled_swing(PAIR, 5e-3) == (0.4, 45e-15)
    with pytest.raises(MeasureError):
        tank_run.settled_swing(PAIR, 0.0)


# worst of two halves

@pytest.mark.parametrize("low,middle,high,expected", [
    (50e-15, 55e-15, 70e-15, 5e-15),
    (50e-15, 65e-15, 70e-15, 5e-15),
    (70e-15, 62e-15, 50e-15, 8e-15),
])
def test_weakest_half_in_both_orders(low, middle, high, expected):
    varactor = {2: (low, 9.0), 6: (middle, 7.0), 10: (high, 9.0)}
    assert tank_run.weakest_half(varactor) == pytest.approx(expected)


# ratio and shares

def test_ratio_needed_without_spread():
    assert tank_run.ratio_needed(0.0, 0.0) == pytest.approx((82.5 / 76.5) ** 2)


def test_ratio_needed_grows_with_each_spread():
    base = tank_run.ratio_needed(0.03, 0.03)
    assert tank_run.ratio_needed(0.06, 0.03) > base
    assert tank_run.ratio_needed(0.03, 0.06) > base
    with pytest.raises(MeasureError):
        tank_run.ratio_needed(-0.01, 0.03)


def test_shares_of_the_plan_example():
    # R 1.41 with a bank unit ratio of 1.9 and a varactor ratio of 1.35
    parts, total = tank_run.shares(1.41, 1.9, 1.35, 0.2, 0.1)
    assert parts["bank off"] == pytest.approx(0.32, abs=0.005)
    assert parts["varactor"] == pytest.approx(0.35, abs=0.005)
    assert total == pytest.approx(0.2 + 0.1 + parts["bank off"] + parts["varactor"])
    with pytest.raises(MeasureError):
        tank_run.shares(1.41, 1.0, 1.35, 0.2, 0.1)


# resonance on the rails

def test_resonance_of_a_lumped_tank():
    # rails of negligible length leave the line's L with every C at its end
    sections = [(tap, 1e-18, 1e-21) for tap in ("bank", "pair", "varactor", "buffer")]
    taps = {"bank": 80e-15, "pair": 50e-15, "varactor": 60e-15, "buffer": 10e-15}
    frequency = tank_run.resonance(20e-12, sections, taps)
    assert frequency == pytest.approx(1 / (2 * math.pi * math.sqrt(20e-12 * 200e-15)), rel=1e-6)


def test_resonance_falls_with_rail_between_line_and_capacitance():
    taps = {"bank": 80e-15, "pair": 50e-15, "varactor": 60e-15, "buffer": 10e-15}
    short = [(tap, 1e-18, 1e-21) for tap in taps]
    long = [("bank", 5e-12, 1e-21)] + short[1:]
    assert tank_run.resonance(20e-12, long, taps) < tank_run.resonance(20e-12, short, taps)


def test_resonance_rejects_a_missing_capacitance():
    sections = [(tap, 1e-12, 1e-15) for tap in ("bank", "pair", "varactor", "buffer")]
    with pytest.raises(MeasureError):
        tank_run.resonance(20e-12, sections, {"bank": 80e-15, "pair": 0.0, "varactor": 60e-15, "buffer": 10e-15})
