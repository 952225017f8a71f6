import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import model  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"
DRIVE_HZ = 70e9


# pi sections of the rails

def pi_admittances(series, shunt_total):
    end = shunt_total / 2
    y_short = end + 1 / series
    y_open = end + end / (1 + series * end)
    return y_short, y_open


def test_pi_section_gives_back_a_known_section():
    omega = 2 * math.pi * model.FREQUENCIES_HZ
    series = 0.1 + 1j * omega * 9e-12
    shunt = 1e-6 + 1j * omega * 4e-15
    got_series, got_shunt = model.pi_section(*pi_admittances(series, shunt))
    assert np.allclose(got_series, series, rtol=1e-9)
    assert np.allclose(got_shunt, shunt, rtol=1e-9)


def test_pi_section_rejects_a_short_that_admits_less_than_the_open_end():
    y_short, y_open = pi_admittances(np.array([1 + 50j]), np.array([1e-6 + 1e-3j]))
    with pytest.raises(model.ModelError):
        model.pi_section(y_open, y_short)


# phasors

def test_phasor_of_a_sine_and_a_cosine():
    frequency = 70e9
    time = np.linspace(0, 6 / frequency, 6 * 200 + 1)
    signal = 0.3 * np.sin(2 * np.pi * frequency * time) + 0.1 * np.cos(2 * np.pi * frequency * time) + 2.0
    value = model.phasor(time, signal, frequency, 2 / frequency, 6 / frequency)
    assert value == pytest.approx(0.1 - 0.3j, abs=1e-4)


def test_phasor_needs_whole_periods():
    frequency = 70e9
    time = np.linspace(0, 6 / frequency, 1201)
    with pytest.raises(model.ModelError):
        model.phasor(time, np.sin(2 * np.pi * frequency * time), frequency, 2 / frequency, 5.5 / frequency)


def swing_file(path, names, current):
    frequency = DRIVE_HZ
    stop = (model.SETTLE_CYCLES + model.MEASURED_CYCLES) / frequency
    time = np.linspace(0, stop, 1201)
    rows = [" ".join(["time"] + [f"i(v{name}p)" for name in names])]
    for moment in time:
        rows.append(" ".join(f"{value:.12e}" for value in [moment] + [current(moment)] * len(names)))
    path.write_text("\n".join(rows) + "\n")


def test_swing_reads_a_capacitor_with_the_right_sign(tmp_path):
    # a 40 fF capacitor under v = A sin(w t) draws i = C A w cos(w t); the source's current is -i
    amplitude, capacitance = 0.4, 40e-15
    omega = 2 * math.pi * DRIVE_HZ
    path = tmp_path / "swing.dat"
    swing_file(path, ["pair0"], lambda t: -capacitance * amplitude * omega * math.cos(omega * t))
    admittance = model.read_swing(path, ["pair0"], amplitude, DRIVE_HZ)["pair0"]
    assert admittance.imag / omega == pytest.approx(capacitance, rel=1e-3)
    assert abs(admittance.real) < 1e-3 * admittance.imag


def test_swing_reads_a_negative_conductance(tmp_path):
    amplitude, conductance = 0.5, -8e-3
    omega = 2 * math.pi * DRIVE_HZ
    path = tmp_path / "swing.dat"
    swing_file(path, ["pair0"], lambda t: -conductance * amplitude * math.sin(omega * t))
    admittance = model.read_swing(path, ["pair0"], amplitude, DRIVE_HZ)["pair0"]
    assert admittance.real == pytest.approx(conductance, rel=1e-3)


def test_swing_file_missing_or_garbled(tmp_path):
    with pytest.raises(Exception):
        model.read_swing(tmp_path / "absent.dat", ["pair0"], 0.5, 70e9)
    path = tmp_path / "garbled.dat"
    path.write_text((CASES / "garbled_swing.dat").read_text())
    with pytest.raises(Exception):
        model.read_swing(path, ["pair0"], 0.5, 70e9)


def test_sweep_file_garbled_fails(tmp_path):
    path = tmp_path / "sweep.dat"
    path.write_text("frequency a_re a_im\n5e10 1 2\n5.5e10 1\n")
    with pytest.raises(model.ModelError):
        model.read_sweep(path, 3)
    with pytest.raises(model.ModelError):
        model.read_sweep(tmp_path / "absent.dat", 3)


def test_tail_currents_need_every_code():
    with pytest.raises(model.ModelError):
        model.read_tail_currents("TAIL 0 0.0038\nTAIL 1 0.0047\nTAIL 3 0.0064\n")
    with pytest.raises(model.ModelError):
        model.read_tail_currents("TAIL 0 abc\n")
    currents = model.read_tail_currents("TAIL 0 -0.0038\nTAIL 1 0.0047\nTAIL 2 0.0056\nTAIL 3 0.0064\n")
    assert currents[0] == pytest.approx(0.0038)


# figures

def test_worst_error_in_both_orders():
    core = {0: 80e9, 1: 79e9}
    worst, band = model.frequency_error_pct({0: 80.8e9, 1: 79.4e9}, core)
    assert (worst, band) == (pytest.approx(1.0), 0)
    worst, band = model.frequency_error_pct({0: 80.4e9, 1: 78.21e9}, core)
    assert (worst, band) == (pytest.approx(1.0), 1)


def test_error_needs_a_resonance_in_every_band():
    with pytest.raises(model.ModelError):
        model.frequency_error_pct({0: 0.0, 1: 79e9}, {0: 80e9, 1: 79e9})


def test_falling_steps():
    assert model.falling_steps({0: 82e9, 1: 81e9, 2: 80e9}) == []
    assert model.falling_steps({0: 82e9, 1: 83e9, 2: 80e9}) == [1]


def test_search_margin_inside_and_outside():
    table = {(3, 200): 78.0e9, (3, 600): 79.0e9, (3, 1000): 80.1e9, (4, 600): 70e9}
    assert model.search_margin_hz(table, 3) == pytest.approx(0.6e9)
    table = {(3, 200): 80.0e9, (3, 1000): 82.0e9}
    assert model.search_margin_hz(table, 3) == pytest.approx(-0.5e9)
    with pytest.raises(model.ModelError):
        model.search_margin_hz(table, 5)


def test_model_output_lines():
    text = "MODEL 0 0.600 8.0e10 0.5\nMODEL 1 0.600 7.9e10 0.5\n" + "".join(
        f"MODEL {band} 0.600 {80 - band}e9 0.5\n" for band in range(2, 8)) + "SEARCH 3 done\n"
    table, amplitude, final = model.read_model_output(text)
    assert final == 3
    assert table[1, 600] == 7.9e10
    with pytest.raises(model.ModelError):
        model.read_model_output(text.replace("SEARCH 3 done", "SEARCH 3 timeout"))
    with pytest.raises(model.ModelError):
        model.read_model_output(text.replace("SEARCH 3 done\n", ""))
    with pytest.raises(model.ModelError):
        model.read_model_output(text.replace("MODEL 1 0.600 7.9e10 0.5", "MODEL 1 0.600 nope 0.5"))


# the model in Icarus, on tables with a known answer

def lc_tables(inductance, capacitance, pair_conductance):
    """A lossless line, rails of no length, every block's capacitance on the bank."""
    points = len(model.FREQUENCIES_HZ)
    amplitudes = len(model.AMPLITUDES_V)
    tables = {"line_l": np.full(points, inductance), "line_r": np.zeros(points)}
    for index in range(len(model.RAILS)):
        tables[f"rail_l{index}"] = np.full(points, 1e-18)
        tables[f"rail_r{index}"] = np.zeros(points)
        tables[f"rail_c{index}"] = np.full(points, 1e-21)
    for band in model.BANDS:
        tables[f"bank_c{band}"] = np.full(points, capacitance * (1 + 0.1 * band))
        tables[f"bank_g{band}"] = np.full(points, 2e-3)
    for index in range(len(model.TUNES_V)):
        tables[f"varactor_c{index}"] = np.full(points, 1e-18)
        tables[f"varactor_g{index}"] = np.zeros(points)
        tables[f"varactor_kc{index}"] = np.ones(amplitudes)
        tables[f"varactor_kg{index}"] = np.ones(amplitudes)
    tables["buffer_c"] = np.full(points, 1e-18)
    tables["buffer_g"] = np.zeros(points)
    for code in model.TAIL_CODES:
        for drive in range(len(model.DRIVES_HZ)):
            tables[f"pair_c{code}_{drive}"] = np.full(amplitudes, 1e-18)
            tables[f"pair_g{code}_{drive}"] = pair_conductance(np.array(model.AMPLITUDES_V))
    return tables


def test_model_finds_lc_resonance_and_swing(tmp_path):
    inductance, capacitance = 40e-12, 100e-15
    # the net conductance, pair and bank, crosses zero at 0.45 V
    tables = lc_tables(inductance, capacitance, lambda swing: -6e-3 + 10e-3 * (swing - 0.05))
    (tmp_path / "vco_params.svh").write_text(model.parameter_file(tables, "tt", "a test"))
    table, amplitude, final = model.run_model(tmp_path)
    for band in model.BANDS:
        expected = 1 / (2 * math.pi * math.sqrt(inductance * capacitance * (1 + 0.1 * band)))
        assert table[band, 600] == pytest.approx(expected, rel=1e-4)
        assert amplitude[band, 600] == pytest.approx(0.45, abs=1e-3)
    # only band 0 lies above 79.5 GHz, so every compare is low and the search ends on code 0
    assert final == 0


def test_model_without_gain_gives_no_frequency(tmp_path):
    tables = lc_tables(40e-12, 100e-15, lambda swing: np.full(len(swing), -1e-3))
    (tmp_path / "vco_params.svh").write_text(model.parameter_file(tables, "tt", "a test"))
    table, amplitude, final = model.run_model(tmp_path)
    assert table[0, 600] == 0.0
    assert amplitude[0, 600] == 0.0


def test_model_needs_its_parameters(tmp_path):
    with pytest.raises(model.ModelError):
        model.run_model(tmp_path)
