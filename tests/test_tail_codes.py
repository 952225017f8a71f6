"""Tests of the tail code sweep and of the run folders it reads, without ngspice."""

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from blocks import tail_codes, tuning_sweep  # noqa: E402
from blocks.tuning_sweep import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "tuning"
GHZ = 1e9
MHZ = 1e6


def run_deck(corner="tt", temp="27", tail=("1", "0"), override=True):
    """A run deck as signoff writes it, with --at ptail1 and ptail0 when override is set."""
    at = f".param ptail1={tail[0]}.0\n.param ptail0={tail[1]}.0\n" if override else ""
    return (f"* run at {corner}, 1.8 V, {temp} C\n"
            f".temp {temp}\n.param vdd=1.8\n.param vctl=1.2\n{at}.include cells.spice\n"
            ".subckt vco_top a b\n.param ptail1=7\n.ends vco_top\n"
            ".param pb2=0 pb1=0 pb0=0 pvt=600\n"
            ".param ptail1=1 ptail0=0\n"
            "vtail1 tail1_drive 0 {ptail1*vctl}\n"
            ".control\nalterparam pb2 = $b2\n.endc\n"
            f".param vdd=1.8\n{at}.end\n")


def ngspice_log(temp=27.0, tail=(1.2, 0.0), count=24):
    """The analysis and initial solution lines of an ngspice log of the tuning bench."""
    table = ("Doing analysis at TEMP = {temp:f} and TNOM = 27.000000\n\n"
             "Initial Transient Solution\n--------------------------\n\n"
             "Node                                   Voltage\n"
             "----                                   -------\n"
             "vctl                                       1.2\n"
             "tail1_drive                                {tail1:g}\n"
             "tail0_drive                                  {tail0:g}\n"
             "vtune_drive                                0.2\n"
             "l.xvco.xline.la1i#branch                     0\n\n"
             "No. of Data Rows : 6011\n")
    return table.format(temp=temp, tail1=tail[0], tail0=tail[1]) * count


# printed figures

def test_printed_figures_of_a_real_post_log():
    figures = tuning_sweep.printed_figures((CASES / "post.log").read_text())
    assert figures == {"coverage_margin_mhz": 2142.1, "overlap_margin_mhz": 792.5, "pout_min_dbm": -8.44}


def test_printed_figures_fail_on_a_missing_figure():
    text = (CASES / "post.log").read_text().replace("overlap_margin_mhz = 792.5\n", "")
    with pytest.raises(MeasureError, match="no figure overlap_margin_mhz"):
        tuning_sweep.printed_figures(text)


@pytest.mark.parametrize("garbled", ["pout_min_dbm = -8.4.4", "pout_min_dbm = nan",
                                     "pout_min_dbm = ", "pout_min_dbm = dBm"])
def test_printed_figures_fail_on_a_garbled_figure(garbled):
    text = (CASES / "post.log").read_text().replace("pout_min_dbm = -8.44", garbled)
    with pytest.raises(MeasureError):
        tuning_sweep.printed_figures(text)


def test_printed_figures_fail_on_a_figure_printed_twice():
    text = (CASES / "post.log").read_text() + "coverage_margin_mhz = 9999.0\n"
    with pytest.raises(MeasureError, match="twice"):
        tuning_sweep.printed_figures(text)


def test_run_figures_fail_without_a_post_log(tmp_path):
    with pytest.raises(MeasureError, match="no post.log"):
        tuning_sweep.run_figures(tmp_path)


def test_run_frequencies_fail_without_waveforms(tmp_path):
    with pytest.raises(MeasureError, match="24 points not measured"):
        tuning_sweep.run_frequencies(tmp_path)


# run decks

def test_deck_settings_take_the_last_definition():
    settings = tuning_sweep.deck_settings(run_deck(tail=("0", "1")))
    assert settings["corner"] == "tt"
    assert settings["temp"] == 27.0
    assert (settings["ptail1"], settings["ptail0"]) == (0.0, 1.0)


def test_deck_settings_keep_the_deck_default_without_override():
    settings = tuning_sweep.deck_settings(run_deck(corner="ss_hot", temp="125", override=False))
    assert (settings["corner"], settings["temp"]) == ("ss_hot", 125.0)
    assert (settings["ptail1"], settings["ptail0"]) == (1.0, 0.0)


def test_deck_settings_fail_on_a_garbled_deck():
    with pytest.raises(MeasureError, match="title"):
        tuning_sweep.deck_settings("* baobab-tank tuning\n.temp 27\n")
    with pytest.raises(MeasureError, match="garbled"):
        tuning_sweep.deck_settings(run_deck().replace(".param vdd=1.8", ".param vdd=", 1))
    with pytest.raises(MeasureError, match=".temp"):
        tuning_sweep.deck_settings(run_deck().replace(".temp 27\n", ""))


def make_run(folder, deck):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(deck)
    return folder


def test_pick_finds_the_one_matching_run(tmp_path):
    base = tmp_path / "spec" / "tuning"
    make_run(base / "tt_a", run_deck(tail=("1", "0")))
    wanted = make_run(base / "tt_b", run_deck(tail=("1", "1")))
    runs = tuning_sweep.run_folders(tmp_path)
    assert tuning_sweep.pick(runs, corner="tt", ptail1=1, ptail0=1) == wanted
    with pytest.raises(MeasureError, match="no run at corner ss_hot"):
        tuning_sweep.pick(runs, corner="ss_hot", ptail1=1, ptail0=1)
    make_run(base / "tt_c", run_deck(tail=("1", "1")))
    with pytest.raises(MeasureError, match="2 runs"):
        tuning_sweep.pick(tuning_sweep.run_folders(tmp_path), corner="tt", ptail1=1, ptail0=1)


# ngspice logs

def test_initial_solutions_of_every_transient():
    solutions = tuning_sweep.initial_solutions(ngspice_log(temp=-40.0, tail=(0.0, 1.2), count=3))
    assert len(solutions) == 3
    temp, nodes = solutions[2]
    assert temp == -40.0
    assert (nodes["tail1_drive"], nodes["tail0_drive"], nodes["vtune_drive"]) == (0.0, 1.2, 0.2)


def test_run_log_fails_on_a_short_garbled_or_failed_log(tmp_path):
    (tmp_path / "run.log").write_text(ngspice_log(count=23))
    with pytest.raises(MeasureError, match="23 transients, expected 24"):
        tuning_sweep.run_log(tmp_path)
    (tmp_path / "run.log").write_text(ngspice_log().replace("vtune_drive                                0.2",
                                                            "vtune_drive  0.2  garbage", 1))
    with pytest.raises(MeasureError, match="not a node and a voltage"):
        tuning_sweep.run_log(tmp_path)
    (tmp_path / "run.log").write_text(ngspice_log() + "Error: no such vector v(xvco.tp)\n")
    with pytest.raises(MeasureError, match="ngspice error"):
        tuning_sweep.run_log(tmp_path)
    (tmp_path / "run.log").unlink()
    with pytest.raises(MeasureError, match="no run.log"):
        tuning_sweep.run_log(tmp_path)


@pytest.mark.parametrize("code, levels", [(0, (0.0, 0.0)), (1, (0.0, 1.2)), (2, (1.2, 0.0)), (3, (1.2, 1.2))])
def test_tail_drive_matches_its_code(code, levels):
    tail_codes.check_tail_drive(tuning_sweep.initial_solutions(ngspice_log(tail=levels)), code, 1.2)


def test_tail_drive_of_another_code_fails():
    # a --at that did not reach the deck leaves code 2 in place
    solutions = tuning_sweep.initial_solutions(ngspice_log(tail=(1.2, 0.0)))
    with pytest.raises(MeasureError, match="tail0_drive at 0 V, but code 3 needs 1.2 V"):
        tail_codes.check_tail_drive(solutions, 3, 1.2)
    with pytest.raises(MeasureError, match="tail1_drive at 1.2 V, but code 1 needs 0 V"):
        tail_codes.check_tail_drive(solutions, 1, 1.2)


def test_run_folders_fail_on_an_empty_sweep(tmp_path):
    with pytest.raises(MeasureError, match="no runs"):
        tuning_sweep.run_folders(tmp_path)
    (tmp_path / "spec" / "tuning" / "tt").mkdir(parents=True)
    with pytest.raises(MeasureError, match="no run.sp"):
        tuning_sweep.run_folders(tmp_path)


def test_a_failing_signoff_sim_fails(monkeypatch, tmp_path):
    crashing = tmp_path / "crashing"
    crashing.write_text("#!/bin/sh\nexit 2\n")
    crashing.chmod(0o755)
    monkeypatch.setattr(tuning_sweep, "SIGNOFF", str(crashing))
    with pytest.raises(MeasureError, match="exited with 2; see the run logs under build/none"):
        tuning_sweep.run_sim(tuning_sweep.sim_command("build/none", ["tt"], {}, 1, "schematic"))


def test_a_missed_row_in_signoff_sim_is_left_to_the_run_checks(monkeypatch):
    # signoff sim exits 1 when a row misses, as coverage does on this design
    monkeypatch.setattr(tuning_sweep, "SIGNOFF", "false")
    tuning_sweep.run_sim(tuning_sweep.sim_command("build/none", ["tt"], {}, 1, "schematic"))


def test_sim_command_sets_the_code_and_view():
    command = tuning_sweep.sim_command("out", ["tt", "ss_hot"], {"ptail1": [0], "ptail0": [1]}, 2, "schematic")
    assert command[1:4] == ["sim", "signoff/baobab_tank.toml", "tuning"]
    text = " ".join(command)
    assert "--corner tt,ss_hot" in text and "--samples 0" in text and "-j 2" in text
    assert "--at ptail1=0 --at ptail0=1" in text and command[-1] == "--schematic"
    assert "--schematic" not in tuning_sweep.sim_command("out", ["tt"], {}, 2, "extracted")


# codes

def test_code_bits():
    assert [tail_codes.code_bits(code) for code in range(4)] == [(0, 0), (0, 1), (1, 0), (1, 1)]
    with pytest.raises(MeasureError):
        tail_codes.code_bits(4)


def test_code_shifts_per_step_from_code_2():
    centre = {0: 81.0 * GHZ, 1: 80.4 * GHZ, 2: 80.0 * GHZ, 3: 79.8 * GHZ}
    shifts = tail_codes.code_shifts(centre)
    assert sorted(shifts) == [0, 1, 3]
    assert shifts[0] == pytest.approx(-500 * MHZ)
    assert shifts[1] == pytest.approx(-400 * MHZ)
    assert shifts[3] == pytest.approx(-200 * MHZ)


def test_code_shifts_fail_without_code_2():
    with pytest.raises(MeasureError, match="reference code 2"):
        tail_codes.code_shifts({1: 80 * GHZ, 3: 79 * GHZ})


def test_covering_codes_need_every_corner():
    # code 0 misses at the last corner, code 1 at the first, code 2 just holds
    coverage = {("tt", 0): 10.0, ("ss_hot", 0): -5.0,
                ("tt", 1): -5.0, ("ss_hot", 1): 10.0,
                ("tt", 2): 0.0, ("ss_hot", 2): 3.0}
    assert tail_codes.covering_codes(coverage, ["tt", "ss_hot"], [0, 1, 2]) == [2]


def test_covering_codes_fail_on_a_missing_run():
    coverage = {("tt", 2): 5.0, ("ss_hot", 2): 5.0, ("tt", 3): 5.0}
    with pytest.raises(MeasureError, match="ss_hot code 3"):
        tail_codes.covering_codes(coverage, ["tt", "ss_hot"], [2, 3])


# whole script on made-up runs

def fake_sweep(build, codes, corners, coverage=700.0):
    for code in codes:
        tail1, tail0 = tail_codes.code_bits(code)
        for corner in corners:
            folder = make_run(build / "schematic" / f"code{code}" / "spec" / "tuning" / corner,
                              run_deck(corner=corner, tail=(str(tail1), str(tail0))))
            (folder / "run.log").write_text(ngspice_log(tail=(1.2 * tail1, 1.2 * tail0)))
            (folder / "post.log").write_text(
                f"coverage_margin_mhz = {coverage - 300 * code}\noverlap_margin_mhz = 50.0\npout_min_dbm = -9.5\n")


# band 7 at 0.6 V dies at code 0 in the made-up runs
def fake_points(folder):
    code = int(folder.parent.parent.parent.name.removeprefix("code"))
    dead = [(7, 600)] if code == 0 else []
    points = {(band, mv): {"frequency": (82.0 - 0.5 * band - 0.2 * code - mv / 1000) * GHZ}
              for band in range(8) for mv in (200, 600, 1000) if (band, mv) not in dead}
    return points, dead


@pytest.fixture
def fake_build(tmp_path, monkeypatch):
    monkeypatch.setattr(tail_codes, "BUILD", tmp_path / "build")
    monkeypatch.setattr(tail_codes, "DOCUMENT", tmp_path / "tail_codes.md")
    monkeypatch.setattr(tuning_sweep, "run_points", fake_points)
    return tmp_path


def test_script_writes_a_partial_document(fake_build):
    fake_sweep(fake_build / "build", [2, 3], ["tt"])
    argv = ["--view", "schematic", "--codes", "2,3", "--corners", "tt", "--no-sim"]
    assert tail_codes.main(argv) == 0
    text = (fake_build / "tail_codes.md").read_text()
    assert text.splitlines()[0].startswith("Generated by `python3 blocks/tail_codes.py --view schematic -j 2 "
                                           "--codes 2,3 --corners tt --no-sim` from the schematics")
    assert "partial sweep" in text
    assert "| tt | 2 | 100.0 | 50.0 | -9.50 |" in text
    assert "| tt | 3 | -200.0 | 50.0 | -9.50 |" in text
    assert "Code 2 keeps coverage (a coverage margin of 0 MHz or more) at tt." in text
    assert "The other corners (ss_hot, ss_cold and ff_cold) were not run" in text
    assert "| tt | 2 | 81.000 | reference | 77.500 | reference |" in text
    assert "| tt | 3 | 80.800 | -200 | 77.300 | -200 |" in text


def test_script_records_a_code_that_does_not_oscillate(fake_build):
    fake_sweep(fake_build / "build", [0, 2], ["tt"], coverage=900.0)
    (fake_build / "build" / "schematic" / "code0" / "spec" / "tuning" / "tt" / "post.log").write_text(
        "tuning_post: 1 of 24 points not measured, no figures\n")
    argv = ["--view", "schematic", "--codes", "0,2", "--corners", "tt", "--no-sim"]
    assert tail_codes.main(argv) == 0
    text = (fake_build / "tail_codes.md").read_text()
    assert "| tt | 0 | no oscillation at 1 of 24 points (band 7 at 0.6 V) | not measured | not measured |" in text
    assert "| tt | 2 | 300.0 | 50.0 | -9.50 |" in text
    assert "Code 2 keeps coverage" in text
    # band 0 still runs at code 0, 0.4 GHz above code 2, so -200 MHz a step
    assert "| tt | 0 | 81.400 | -200 | no oscillation | not measured |" in text


def test_run_points_keep_dead_points_and_fail_on_others(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    time = np.linspace(0, 0.6e-9, 6001)
    live = 0.4 * np.sin(2 * np.pi * 78e9 * time)
    for band in range(8):
        for mv in (200, 600, 1000):
            swing = 0.01 if (band, mv) == (3, 1000) else 1.0
            columns = np.column_stack([time, swing * live, 0.1 * swing * live, -0.1 * swing * live])
            lines = [" time vd outp outn"] + [" " + " ".join(f"{value: .8e}" for value in row) for row in columns]
            (folder / f"tuning_b{band}_v{mv}.dat").write_text("\n".join(lines) + "\n")
    points, dead = tuning_sweep.run_points(folder)
    assert dead == [(3, 1000)]
    assert len(points) == 23
    assert points[0, 600]["frequency"] == pytest.approx(78e9, rel=1e-3)
    (folder / "tuning_b5_v200.dat").write_text(" time vd outp outn\n 0 garbled\n")
    with pytest.raises(MeasureError, match="band 5 vtune 0.2 V"):
        tuning_sweep.run_points(folder)


def test_script_fails_on_a_missing_run(fake_build):
    fake_sweep(fake_build / "build", [2], ["tt"])
    argv = ["--view", "schematic", "--codes", "2,3", "--corners", "tt", "--no-sim"]
    assert tail_codes.main(argv) == 1
    assert not (fake_build / "tail_codes.md").exists()


def test_folder_names_the_corner_that_the_title_does_not():
    corners = ["tt", "ss_hot", "ss_cold", "ff_cold"]
    assert tuning_sweep.folder_corner("ss_hot_ptail0_0.0_ptail1_0.0", corners) == "ss_hot"
    assert tuning_sweep.folder_corner("ss_cold", corners) == "ss_cold"
    assert tuning_sweep.folder_corner("tt_temp_-40.0", corners) == "tt"
    with pytest.raises(MeasureError, match="names none of the corners"):
        tuning_sweep.folder_corner("ss_ptail0_0.0", corners)
    with pytest.raises(MeasureError, match="names none of the corners"):
        tuning_sweep.folder_corner("ttx", corners)
