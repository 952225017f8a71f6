"""Tests of the drift fit, the band search emulation and the temperature window, without ngspice."""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from blocks import drift, tuning_sweep  # noqa: E402
from blocks.tuning_sweep import MeasureError  # noqa: E402

GHZ = 1e9
MHZ = 1e6
TEMPS = [-40, 0, 27, 60, 90, 125]


# slopes

def test_slope_by_hand():
    # mean 10 and 50/3; sum of products 400 over sum of squares 200
    assert drift.slope([0, 10, 20], [0, 10, 40]) == pytest.approx(2.0)


def test_slope_of_a_falling_line():
    values = [80 * GHZ - 25 * MHZ * (temp - 27) for temp in TEMPS]
    assert drift.slope(TEMPS, values) == pytest.approx(-25 * MHZ)


def test_slope_fails_on_one_temperature():
    with pytest.raises(MeasureError, match="two temperatures"):
        drift.slope([27], [80 * GHZ])
    with pytest.raises(MeasureError, match="two temperatures"):
        drift.slope([27, 27], [80 * GHZ, 79 * GHZ])


def test_local_slope_uses_the_neighbours_of_27_c():
    # quadratic, so the neighbours' chord differs from the least-squares line
    values = [80 * GHZ - 20 * MHZ * (temp - 27) - 0.1 * MHZ * (temp - 27) ** 2 for temp in TEMPS]
    expected = (values[3] - values[1]) / 60
    assert drift.local_slope(TEMPS, values) == pytest.approx(expected)
    assert expected == pytest.approx(-20 * MHZ - 0.1 * MHZ * (33 - 27))
    assert drift.local_slope(TEMPS, values) != pytest.approx(drift.slope(TEMPS, values), rel=1e-3)


def test_local_slope_at_the_end_of_the_sweep():
    assert drift.local_slope([125, 27], [78 * GHZ, 80.45 * GHZ]) == pytest.approx(-25 * MHZ)


def test_local_slope_fails_without_27_c():
    with pytest.raises(MeasureError, match="no run at 27 C"):
        drift.local_slope([0, 60], [80 * GHZ, 79 * GHZ])


# search

def falling_bands(top, step):
    return {band: top - step * band for band in range(8)}


def test_search_picks_the_last_band_above_the_target():
    # 84.0, 82.8, 81.6, 80.4, 79.2, ... GHz: band 3 is the last above 79.5 GHz
    code, steps = drift.search(falling_bands(84 * GHZ, 1.2 * GHZ))
    assert code == 3
    assert [(bit, trial, keep) for bit, trial, _, keep in steps] == [(4, 4, False), (2, 2, True), (1, 3, True)]


def test_search_at_the_ends():
    assert drift.search(falling_bands(90 * GHZ, 1 * GHZ))[0] == 7
    assert drift.search(falling_bands(79 * GHZ, 1 * GHZ))[0] == 0
    assert drift.search(falling_bands(83.2 * GHZ, 0.5 * GHZ))[0] == 7
    # band 7 at exactly 79.5 GHz is not above it
    assert drift.search(falling_bands(83.0 * GHZ, 0.5 * GHZ))[0] == 6


def test_search_fails_on_a_missing_band():
    bands = falling_bands(84 * GHZ, 1.2 * GHZ)
    del bands[5]
    with pytest.raises(MeasureError, match="band 5"):
        drift.search(bands)


# window

def edges(low_27, high_27, drift_per_kelvin):
    lows = [low_27 + drift_per_kelvin * (temp - 27) for temp in TEMPS]
    highs = [high_27 + drift_per_kelvin * (temp - 27) for temp in TEMPS]
    return lows, highs


def test_window_of_a_band_falling_with_temperature():
    # the bottom reaches 79.5 GHz at 27 - 35 = -8 C, the top at 27 + 50 = 77 C
    lows, highs = edges(78.8 * GHZ, 80.5 * GHZ, -20 * MHZ)
    lower, upper, below, above = drift.window(TEMPS, lows, highs)
    assert (lower, upper) == (pytest.approx(-8.0), pytest.approx(77.0))
    assert (below, above) == ("bottom", "top")


def test_window_of_a_band_rising_with_temperature():
    # the top reaches 79.5 GHz at 27 - 50 = -23 C, the bottom at 27 + 35 = 62 C
    lows, highs = edges(78.8 * GHZ, 80.5 * GHZ, 20 * MHZ)
    lower, upper, below, above = drift.window(TEMPS, lows, highs)
    assert (lower, upper) == (pytest.approx(-23.0), pytest.approx(62.0))
    assert (below, above) == ("top", "bottom")


@pytest.mark.parametrize("bottom_at_90, top_at_90, upper, cause", [
    # top crosses a fifth of the way from 60 to 90 C, bottom half way
    (80.0, 79.02, 66.0, "top"),
    # bottom crosses half way, top three fifths of the way
    (80.0, 79.42, 75.0, "bottom"),
])
def test_window_takes_the_first_edge_to_cross_in_a_step(bottom_at_90, top_at_90, upper, cause):
    lows = [79.0 * GHZ] * 4 + [bottom_at_90 * GHZ] * 2
    highs = [79.62 * GHZ] * 4 + [top_at_90 * GHZ] * 2
    lower, found, below, above = drift.window(TEMPS, lows, highs)
    assert (lower, below) == (-40.0, "sweep end")
    assert (found, above) == (pytest.approx(upper), cause)


def test_window_interpolates_between_the_points_not_a_fit():
    lows = [78.0 * GHZ] * 6
    highs = [81.0 * GHZ, 80.0 * GHZ, 79.9 * GHZ, 79.7 * GHZ, 79.3 * GHZ, 78.0 * GHZ]
    lower, upper, below, above = drift.window(TEMPS, lows, highs)
    assert (lower, below) == (pytest.approx(-40.0), "sweep end")
    assert (upper, above) == (pytest.approx(60 + 30 * 0.2 / 0.4), "top")


def test_window_to_both_ends_of_the_sweep():
    lows, highs = edges(78.0 * GHZ, 81.0 * GHZ, 0.0)
    assert drift.window(TEMPS, lows, highs) == (-40.0, 125.0, "sweep end", "sweep end")


def test_window_is_none_when_27_c_misses_the_target():
    lows, highs = edges(79.6 * GHZ, 82.0 * GHZ, -20 * MHZ)
    assert drift.window(TEMPS, lows, highs) is None
    lows, highs = edges(77.0 * GHZ, 79.4 * GHZ, -20 * MHZ)
    assert drift.window(TEMPS, lows, highs) is None


def test_window_fails_without_27_c():
    lows, highs = edges(78.8 * GHZ, 80.5 * GHZ, -20 * MHZ)
    with pytest.raises(MeasureError, match="no run at 27 C"):
        drift.window([-40, 0, 26, 60, 90, 125], lows, highs)


# whole report

def results_of(bands_at_27, drift_per_kelvin, temps=TEMPS):
    """Made-up runs in which every band spans 2 GHz below its 0.2 V frequency."""
    results = {}
    for temp in temps:
        shift = drift_per_kelvin * (temp - 27)
        frequencies = {band: {200: top + shift, 600: top - 1 * GHZ + shift, 1000: top - 2 * GHZ + shift}
                       for band, top in bands_at_27.items()}
        results[temp] = (frequencies, f"build/drift/schematic/spec/tuning/tt_temp_{temp:.1f}")
    return results


def test_report_gives_the_window_of_the_band_found():
    # at 0.6 V and 27 C: 81.0, 80.4, 79.8, 79.2, ... GHz, so the search keeps band 2, 78.8 to 80.8 GHz
    bands = {band: 82.0 * GHZ - 0.6 * GHZ * band for band in range(8)}
    text = drift.report(results_of(bands, -20 * MHZ), "schematic", TEMPS, "python3 blocks/drift.py")
    assert text.splitlines()[0].startswith("Generated by `python3 blocks/drift.py` from the schematics")
    assert "partial" not in text
    assert "| 0 | 82.340 | 81.540 | 81.000 | 80.340 | 79.740 | 79.040 | -20.0 | -20.0 |" in text
    assert "The search at 27 C picks band 2." in text
    # the bottom rises to 79.5 GHz at 27 - 35 = -8 C, the top falls to it at 27 + 65 = 92 C
    assert "Band 2 holds 79.5 GHz from -8 C to 92 C" in text
    assert "At the cold end, -8 C, its lowest frequency rises above 79.5 GHz." in text
    assert "At the hot end, 92 C, its highest frequency falls below 79.5 GHz." in text


def test_report_gives_the_sweep_ends_when_the_band_holds_throughout():
    bands = {band: 82.0 * GHZ - 0.6 * GHZ * band for band in range(8)}
    text = drift.report(results_of(bands, -5 * MHZ), "schematic", TEMPS, "python3 blocks/drift.py")
    assert "Band 2 holds 79.5 GHz from -40 C to 125 C" in text
    assert "At the cold end the band still holds it at -40 C, the coldest temperature run." in text
    assert "At the hot end the band still holds it at 125 C, the hottest temperature run." in text


def test_report_says_so_when_no_band_reaches_the_target():
    bands = {band: 75.0 * GHZ - 0.6 * GHZ * band for band in range(8)}
    text = drift.report(results_of(bands, -10 * MHZ), "extracted", TEMPS, "python3 blocks/drift.py")
    assert "No band reaches 79.5 GHz at 27 C" in text
    assert "holds 79.5 GHz from" not in text


def test_report_says_so_when_the_band_found_misses_the_target():
    # at 0.6 V: 81.4, 80.8, 80.2, 79.6, 79.0, ... GHz, so the search keeps band 3,
    # whose range stops at 79.55 GHz, while band 4 reaches up to 79.8 GHz
    bands = {band: 82.4 * GHZ - 0.6 * GHZ * band for band in range(8)}
    results = results_of(bands, -10 * MHZ)
    for temp, (frequencies, _) in results.items():
        shift = -10 * MHZ * (temp - 27)
        frequencies[3] = {200: 80.0 * GHZ + shift, 600: 79.6 * GHZ + shift, 1000: 79.55 * GHZ + shift}
        frequencies[4] = {200: 79.8 * GHZ + shift, 600: 79.0 * GHZ + shift, 1000: 78.5 * GHZ + shift}
    text = drift.report(results, "schematic", TEMPS, "python3 blocks/drift.py")
    assert "The search at 27 C picks band 3." in text
    assert "Band 3 does not hold 79.5 GHz over 0.2 to 1.0 V even at 27 C" in text
    assert "At 27 C, 79.5 GHz lies in bands 2 and 4." in text
    assert "holds 79.5 GHz from" not in text


def test_report_names_a_partial_sweep():
    bands = {band: 82.0 * GHZ - 0.6 * GHZ * band for band in range(8)}
    text = drift.report(results_of(bands, -10 * MHZ, [27, 125]), "schematic", [27, 125], "python3 blocks/drift.py")
    assert "partial sweep, at 27 C and 125 C only" in text


def test_temperature_of_every_transient_is_checked():
    drift.check_temperature([(125.0, {}), (125.0, {})], 125)
    with pytest.raises(MeasureError, match="transient 2 ran at 27 C, not 125 C"):
        drift.check_temperature([(125.0, {}), (27.0, {})], 125)


def test_script_fails_on_a_missing_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(drift, "BUILD", tmp_path)
    monkeypatch.setattr(drift, "DOCUMENTS", {"schematic": tmp_path / "drift.md"})
    monkeypatch.setattr(tuning_sweep, "run_frequencies", lambda folder: {})
    folder = tmp_path / "schematic" / "spec" / "tuning" / "tt_temp_27.0"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* run at tt, 1.8 V, 27 C\n.temp 27.0\n.param vdd=1.8\n.end\n")
    solution = ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
                "Initial Transient Solution\n\nNode  Voltage\n----  -------\nvcc  1.8\n\n")
    (folder / "run.log").write_text(solution * 24)
    assert drift.main(["--view", "schematic", "--temps=27,125", "--no-sim"]) == 1
    assert "no run at corner tt, temp 125" in capsys.readouterr().err
    assert not (tmp_path / "drift.md").exists()
