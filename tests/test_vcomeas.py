"""Tests of the VCO measurements, the tuning and startup post scripts and the kick generator."""

import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import vcomeas  # noqa: E402

GHZ = 1e9
MHZ = 1e6
NS = 1e-9
PS = 1e-12


# Synthetic records

def nonuniform_time(stop, mean_step, seed=7):
    rng = np.random.default_rng(seed)
    steps = mean_step * rng.uniform(0.3, 1.7, size=int(2 * stop / mean_step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < stop]
    return np.append(time, stop)


def write_wrdata(path, names, columns):
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    for row in np.column_stack(columns):
        lines.append(" " + " ".join(f"{value: .8e}" for value in row) + " ")
    path.write_text("\n".join(lines) + "\n")


def tuning_columns(frequency, swing=0.6, outp=0.2, outn=0.15, stop=0.6 * NS, seed=7):
    time = nonuniform_time(stop, 0.2 * PS, seed)
    phase = 2 * np.pi * frequency * time + 0.4
    vdiff = swing * np.sin(phase)
    vp = 0.05 + outp * np.sin(phase + 0.3) + 0.04 * np.sin(3 * phase)
    vn = -0.02 + outn * np.sin(phase + 0.3 + np.pi) + 0.03 * np.sin(2 * phase)
    return [time, vdiff, vp, vn]


def run_script(name, *args, env=None):
    return subprocess.run([sys.executable, f"benches/{name}", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, env=env, timeout=120)


def figures(stdout):
    found = {}
    for line in stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


# Frequency and power

def test_frequency_on_nonuniform_axis():
    frequency = 78.123 * GHZ
    time, vdiff, _, _ = tuning_columns(frequency)
    measured, first, last, amplitude = vcomeas.measure_frequency(time, vdiff)
    assert measured == pytest.approx(frequency, rel=1e-4)
    assert amplitude == pytest.approx(0.6, rel=1e-3)
    assert first >= 0.24 * NS and last <= 0.6 * NS


def test_frequency_follows_a_late_step():
    # The first 40 % runs at another frequency and must not count
    time = nonuniform_time(0.6 * NS, 0.2 * PS)
    early, late = 74 * GHZ, 80 * GHZ
    switch = 0.24 * NS
    phase = np.where(time < switch, 2 * np.pi * early * time,
                     2 * np.pi * (early * switch + late * (time - switch)))
    measured = vcomeas.measure_frequency(time, 0.5 * np.sin(phase))[0]
    assert measured == pytest.approx(late, rel=1e-4)


def test_low_band_has_enough_cycles():
    # 66.7 GHz puts 20.0 periods into the second half, so only 19 whole cycles lie
    # between its crossings there (ss_hot band 7 runs near 69 GHz)
    frequency = 66.7 * GHZ
    time, vdiff, _, _ = tuning_columns(frequency)
    assert vcomeas.measure_frequency(time, vdiff)[0] == pytest.approx(frequency, rel=1e-4)


def test_power_of_known_amplitudes():
    data = np.column_stack(tuning_columns(79 * GHZ, outp=0.2, outn=0.1))
    point = vcomeas.measure_point(data)
    assert point["pout_p"] == pytest.approx(-3.98, abs=0.01)
    assert point["pout_n"] == pytest.approx(-10.0, abs=0.01)


def test_power_formula():
    assert vcomeas.power_dbm(0.2) == pytest.approx(-3.979, abs=1e-3)
    assert vcomeas.power_dbm(math.sqrt(2 * 50 * 1e-3)) == pytest.approx(0.0, abs=1e-9)


def test_dead_point_fails():
    time, vdiff, _, _ = tuning_columns(79 * GHZ, swing=0.04)
    with pytest.raises(vcomeas.DeadOscillator):
        vcomeas.measure_frequency(time, vdiff)


def test_short_record_has_too_few_cycles():
    time, vdiff, _, _ = tuning_columns(79 * GHZ, stop=0.4 * NS)
    with pytest.raises(vcomeas.MeasureError, match="too few cycles"):
        vcomeas.measure_frequency(time, vdiff)


# Coverage and overlap margins

def ranges_ghz(*pairs):
    return {band: (low * GHZ, high * GHZ) for band, (low, high) in enumerate(pairs)}


@pytest.mark.parametrize("pairs, expected_mhz", [
    # Gap of 300 MHz low in the band, 100 MHz high
    (((81.0, 83.0), (78.5, 80.9), (76.0, 78.2)), -300),
    # The same gaps the other way round
    (((81.2, 83.0), (78.5, 80.9), (76.0, 78.4)), -300),
])
def test_coverage_gap_worst_in_both_orders(pairs, expected_mhz):
    margin = vcomeas.coverage_margin(ranges_ghz(*pairs))
    assert margin / MHZ == pytest.approx(expected_mhz, abs=1e-6)


@pytest.mark.parametrize("pairs, expected_mhz", [
    (((80.0, 82.4), (76.9, 80.5)), 100),
    (((80.0, 82.1), (76.6, 80.5)), 100),
])
def test_coverage_edges_in_both_orders(pairs, expected_mhz):
    margin = vcomeas.coverage_margin(ranges_ghz(*pairs))
    assert margin / MHZ == pytest.approx(expected_mhz, abs=1e-6)


def test_coverage_ignores_gap_outside_band():
    # Gaps below 77 GHz and an overlap above 82 GHz, none of which counts
    pairs = ((80.0, 84.0), (82.5, 83.0), (76.5, 80.6), (74.0, 76.0))
    margin = vcomeas.coverage_margin(ranges_ghz(*pairs))
    assert margin / MHZ == pytest.approx(600, abs=1e-6)


def test_coverage_counts_gap_across_band_edge():
    pairs = ((77.2, 83.0), (76.0, 76.9))
    margin = vcomeas.coverage_margin(ranges_ghz(*pairs))
    assert margin / MHZ == pytest.approx(-300, abs=1e-6)


def test_coverage_nested_range_makes_no_gap():
    # Taken pairwise, 77.5 to 78.0 and 79.0 to 83.0 would show a 1 GHz gap
    pairs = ((79.0, 83.0), (77.5, 78.0), (76.0, 80.3))
    margin = vcomeas.coverage_margin(ranges_ghz(*pairs))
    assert margin / MHZ == pytest.approx(1000, abs=1e-6)


def regular_bands(step=0.8, half_width=1.0, top=85.0):
    centre = {band: (top - step * band) * GHZ for band in range(8)}
    ranges = {band: (value - half_width * GHZ, value + half_width * GHZ)
              for band, value in centre.items()}
    return ranges, centre


@pytest.mark.parametrize("band0_mhz, band7_mhz", [(50, 120), (120, 50)])
def test_overlap_tightest_at_either_end(band0_mhz, band7_mhz):
    ranges, centre = regular_bands()
    low, high = ranges[0]
    ranges[0] = (centre[1] - band0_mhz * MHZ, high)
    low, high = ranges[7]
    ranges[7] = (low, centre[6] + band7_mhz * MHZ)
    margin = vcomeas.overlap_margin(ranges, centre)
    assert margin / MHZ == pytest.approx(50, abs=1e-6)


def test_overlap_negative_when_neighbour_outside():
    ranges, centre = regular_bands()
    low, high = ranges[4]
    ranges[4] = (low, centre[3] - 150 * MHZ)
    margin = vcomeas.overlap_margin(ranges, centre)
    assert margin / MHZ == pytest.approx(-150, abs=1e-6)


def test_band_range_with_falling_tuning():
    rising = vcomeas.band_ranges({0: {200: 80e9, 600: 81e9, 1000: 81.4e9}})
    falling = vcomeas.band_ranges({0: {200: 81.4e9, 600: 81e9, 1000: 80e9}})
    assert rising == falling == {0: (80e9, 81.4e9)}


# Tuning script

VTUNE_OFFSET_GHZ = {200: 0.0, 600: 0.7, 1000: 1.5}


def tuning_table():
    """Bands 0.6 GHz apart, each 1.5 GHz wide, band 3 tuning downwards."""
    table = {}
    for band in range(8):
        for millivolts, offset in VTUNE_OFFSET_GHZ.items():
            if band == 3:
                offset = 1.5 - offset
            table[band, millivolts] = (81.0 - 0.6 * band + offset) * GHZ
    return table


def write_tuning(folder, table, weak=None, dead=None, stop=0.6 * NS):
    for index, ((band, millivolts), frequency) in enumerate(sorted(table.items())):
        outn = 0.1 if (band, millivolts) == weak else 0.15
        swing = 0.03 if (band, millivolts) == dead else 0.6
        columns = tuning_columns(frequency, swing=swing, outn=outn, stop=stop, seed=index)
        write_wrdata(folder / f"tuning_b{band}_v{millivolts}.dat",
                     ["time", "v(tp)-v(tn)", "v(outp)", "v(outn)"], columns)


def test_tuning_script_figures(tmp_path):
    write_tuning(tmp_path, tuning_table(), weak=(5, 1000))
    result = run_script("tuning_post.py", "--dir", tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert set(found) == {"coverage_margin_mhz", "overlap_margin_mhz", "pout_min_dbm"}

    # Band 7 starts at 76.8 GHz, band 0 ends at 82.5 GHz, junctions overlap by 900 MHz
    assert found["coverage_margin_mhz"] == pytest.approx(200, abs=1)

    # Band b+1 at 0.6 V lies 100 MHz above band b's bottom
    assert found["overlap_margin_mhz"] == pytest.approx(100, abs=1)
    assert found["pout_min_dbm"] == pytest.approx(-10.0, abs=0.02)


def test_tuning_script_reads_signoff_dir(tmp_path):
    write_tuning(tmp_path, tuning_table())
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = run_script("tuning_post.py", env=env)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["pout_min_dbm"] == pytest.approx(-6.48, abs=0.02)


def test_tuning_script_needs_a_folder():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = run_script("tuning_post.py", env=env)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def test_tuning_script_dead_point(tmp_path):
    write_tuning(tmp_path, tuning_table(), dead=(6, 600))
    result = run_script("tuning_post.py", "--dir", tmp_path)
    assert result.returncode != 0
    assert "band 6 vtune 0.6 V" in result.stderr
    assert "dead" in result.stderr
    assert not figures(result.stdout)


@pytest.fixture
def tuning_folder(tmp_path):
    write_tuning(tmp_path, tuning_table())
    return tmp_path


def test_tuning_script_missing_file(tuning_folder):
    (tuning_folder / "tuning_b2_v1000.dat").unlink()
    result = run_script("tuning_post.py", "--dir", tuning_folder)
    assert result.returncode != 0
    assert "tuning_b2_v1000.dat" in result.stderr
    assert not figures(result.stdout)


def test_tuning_script_garbled_line(tuning_folder):
    path = tuning_folder / "tuning_b4_v200.dat"
    lines = path.read_text().splitlines()
    lines[500] = " 1.00000000e-10  abc  1.0e-01"
    path.write_text("\n".join(lines) + "\n")
    result = run_script("tuning_post.py", "--dir", tuning_folder)
    assert result.returncode != 0
    assert "line 501" in result.stderr


def test_tuning_script_short_record(tmp_path):
    write_tuning(tmp_path, tuning_table(), stop=0.35 * NS)
    result = run_script("tuning_post.py", "--dir", tmp_path)
    assert result.returncode != 0
    assert "too few cycles" in result.stderr


def test_tuning_script_time_not_increasing(tuning_folder):
    path = tuning_folder / "tuning_b0_v600.dat"
    lines = path.read_text().splitlines()
    lines[300], lines[301] = lines[301], lines[300]
    path.write_text("\n".join(lines) + "\n")
    result = run_script("tuning_post.py", "--dir", tuning_folder)
    assert result.returncode != 0
    assert "not increasing" in result.stderr


# Start-up settle time

RAMP_END = 0.2 * NS
STARTUP_FREQUENCY = 77 * GHZ
SETTLED = 0.6


def startup_record(amplitude, stop=3.0 * NS, seed=3):
    time = nonuniform_time(stop, 0.5 * PS, seed)
    noise = 1e-6 * np.random.default_rng(seed).standard_normal(len(time))
    return time, amplitude(time) * np.sin(2 * np.pi * STARTUP_FREQUENCY * time) + noise


def steady_record(amplitude=SETTLED, stop=2.0 * NS, drift=0.0):
    """A held run: the kick's swing from the start, drifting linearly by drift over the record."""
    return startup_record(lambda t: amplitude * (1 + drift * t / stop), stop=stop, seed=5)


def rise(tau, final=SETTLED):
    return lambda t: final * np.where(t > RAMP_END, 1 - np.exp(-(t - RAMP_END) / tau), 0.0)


def ringing(tau, ring):
    def amplitude(t):
        late = np.maximum(t - RAMP_END, 0.0)
        return np.where(t > RAMP_END,
                        SETTLED * (1 - np.exp(-late / tau) * np.cos(2 * np.pi * ring * late)), 0.0)
    return amplitude


def expected_settle(amplitude, settled=SETTLED):
    """Settle time read off the true envelope on a fine grid, against settled."""
    grid = np.linspace(RAMP_END, 3.0 * NS, 400001)
    outside = np.nonzero(np.abs(amplitude(grid) - settled) > 0.1 * settled)[0]
    return grid[outside[-1]] - RAMP_END if len(outside) else 0.0


@pytest.mark.parametrize("amplitude", [rise(30 * PS), rise(0.4 * NS), rise(0.7 * NS),
                                       ringing(0.25 * NS, 2 * GHZ)],
                         ids=["fast", "slow", "too_slow", "overshoot"])
def test_settle_time_known_envelopes(amplitude):
    settle = vcomeas.settle_time(*startup_record(amplitude), RAMP_END, SETTLED)
    assert settle == pytest.approx(expected_settle(amplitude), abs=1 / STARTUP_FREQUENCY)


def test_settle_time_fast_value():
    # 10 % of a 30 ps exponential is reached after 30 ps * ln 10
    settle = vcomeas.settle_time(*startup_record(rise(30 * PS)), RAMP_END, SETTLED)
    assert settle == pytest.approx(30 * PS * math.log(10), abs=1 / STARTUP_FREQUENCY)


def test_settle_time_overshoot_is_late():
    # The ringing leaves the band again after first entering it
    amplitude = ringing(0.25 * NS, 2 * GHZ)
    settle = vcomeas.settle_time(*startup_record(amplitude), RAMP_END, SETTLED)
    grid = np.linspace(RAMP_END, 3 * NS, 100001)
    first_entry = grid[np.argmax(amplitude(grid) > 0.54)] - RAMP_END
    assert settle > first_entry + 0.2 * NS


def test_settle_time_steady_from_start():
    settle = vcomeas.settle_time(*startup_record(lambda t: SETTLED + 0 * t), RAMP_END, SETTLED)
    assert settle == 0.0


@pytest.mark.parametrize("final", [1.15 * SETTLED, 0.85 * SETTLED], ids=["high", "low"])
def test_settle_time_against_the_held_amplitude(final):
    # A ramped run that levels off 15 % away from the held run never settles, however
    # flat its own end is, so it reads the end of the record
    settle = vcomeas.settle_time(*startup_record(rise(0.1 * NS, final)), RAMP_END, SETTLED)
    assert settle > 2.7 * NS


def test_settle_time_uses_the_given_amplitude():
    # The same record settles early against its own level and never against one 15 % lower
    record = startup_record(rise(0.1 * NS))
    early = vcomeas.settle_time(*record, RAMP_END, SETTLED)
    late = vcomeas.settle_time(*record, RAMP_END, SETTLED / 1.15)
    assert early < 0.5 * NS < 2.7 * NS < late


@pytest.mark.parametrize("amplitude", [lambda t: 1e-3 + 0 * t, lambda t: 0.095 + 0 * t],
                         ids=["silent", "weak"])
def test_settle_time_dead(amplitude):
    assert vcomeas.settle_time(*startup_record(amplitude), RAMP_END, SETTLED) is None


def test_settle_time_dead_held_run():
    # A ramped run that swings is no start-up when the held run itself does not oscillate
    assert vcomeas.settle_time(*startup_record(rise(0.1 * NS)), RAMP_END, 0.05) is None


def test_settle_time_weak_with_spike():
    # One spike over 100 mV must not make a weak oscillator read as started
    time, vdiff = startup_record(lambda t: 0.09 + 0 * t)
    vdiff[np.argmin(np.abs(time - 2.7 * NS))] = 0.15
    assert vcomeas.settle_time(time, vdiff, RAMP_END, SETTLED) is None


def test_steady_amplitude_known():
    assert vcomeas.steady_amplitude(*steady_record(0.4321)) == pytest.approx(0.4321, rel=0.002)


@pytest.mark.parametrize("drift", [0.1, -0.1], ids=["rising", "falling"])
def test_steady_amplitude_still_moving(drift):
    with pytest.raises(vcomeas.MeasureError, match="still moving"):
        vcomeas.steady_amplitude(*steady_record(drift=drift))


def test_steady_amplitude_dead():
    assert vcomeas.steady_amplitude(*steady_record(0.01)) < vcomeas.DEAD_AMPLITUDE_V


def test_steady_amplitude_short_record():
    with pytest.raises(vcomeas.MeasureError, match="steady record ends"):
        vcomeas.steady_amplitude(*steady_record(stop=1.5 * NS))


def write_startup(folder, time, vdiff, steady=None):
    write_wrdata(folder / "startup.dat", ["time", "v(tp)-v(tn)"], [time, vdiff])
    if steady is None:
        steady = steady_record()
    write_wrdata(folder / "steady.dat", ["time", "v(tp)-v(tn)"], list(steady))


def test_startup_script_settle(tmp_path):
    write_startup(tmp_path, *startup_record(rise(0.4 * NS)))
    result = run_script("startup_post.py", "--dir", tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert set(found) == {"settle_ns"}
    expected = expected_settle(rise(0.4 * NS)) / NS
    assert found["settle_ns"] == pytest.approx(expected, abs=1 / STARTUP_FREQUENCY / NS)


def test_startup_script_judges_by_the_held_run(tmp_path):
    # A ramped run that levels off 15 % above the held run reads late, the fault that a
    # window at the end of the ramped run missed
    write_startup(tmp_path, *startup_record(rise(0.1 * NS, 1.15 * SETTLED)))
    found = figures(run_script("startup_post.py", "--dir", tmp_path).stdout)
    assert found["settle_ns"] > 2.7


def test_startup_script_ramp_option(tmp_path):
    write_startup(tmp_path, *startup_record(rise(0.4 * NS)))
    default = figures(run_script("startup_post.py", "--dir", tmp_path).stdout)["settle_ns"]
    later = run_script("startup_post.py", "--dir", tmp_path, "--ramp-end-ns", "0.3")
    assert figures(later.stdout)["settle_ns"] == pytest.approx(default - 0.1, abs=1e-3)


def test_startup_script_dead(tmp_path):
    write_startup(tmp_path, *startup_record(lambda t: 2e-3 + 0 * t), steady=steady_record(2e-3))
    result = run_script("startup_post.py", "--dir", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "settle_ns" not in result.stdout
    assert "not started" in result.stdout


@pytest.mark.parametrize("name", ["startup.dat", "steady.dat"])
def test_startup_script_missing_file(tmp_path, name):
    write_startup(tmp_path, *startup_record(rise(30 * PS)))
    (tmp_path / name).unlink()
    result = run_script("startup_post.py", "--dir", tmp_path)
    assert result.returncode != 0
    assert name in result.stderr
    assert "settle_ns" not in result.stdout


def test_startup_script_moving_held_run(tmp_path):
    write_startup(tmp_path, *startup_record(rise(30 * PS)), steady=steady_record(drift=0.2))
    result = run_script("startup_post.py", "--dir", tmp_path)
    assert result.returncode != 0
    assert "still moving" in result.stderr


def test_startup_script_garbled_line(tmp_path):
    write_startup(tmp_path, *startup_record(rise(30 * PS)))
    path = tmp_path / "startup.dat"
    lines = path.read_text().splitlines()
    lines[2000] += " 0.5"
    path.write_text("\n".join(lines) + "\n")
    result = run_script("startup_post.py", "--dir", tmp_path)
    assert result.returncode != 0
    assert "line 2001" in result.stderr


def test_startup_script_short_record(tmp_path):
    write_startup(tmp_path, *startup_record(rise(30 * PS), stop=2.0 * NS))
    result = run_script("startup_post.py", "--dir", tmp_path)
    assert result.returncode != 0
    assert "record ends" in result.stderr
    assert "settle_ns" not in result.stdout


# Kick generator

def kick_values(path):
    text = path.read_text()
    fields = [field for field in text[text.index("PWL(") + 4:text.index("+ )")].split()
              if field != "+"]
    times = [float(field[:-1]) for field in fields[0::2]]
    values = [float(field) for field in fields[1::2]]
    return np.array(times), np.array(values)


def test_kick_repeats_for_a_seed(tmp_path):
    for name in ("first.sp", "second.sp"):
        result = run_script("kick.py", "--seed", 5, "--rms-ua", 0.3, tmp_path / name)
        assert result.returncode == 0, result.stderr
    assert (tmp_path / "first.sp").read_text() == (tmp_path / "second.sp").read_text()

    run_script("kick.py", "--seed", 6, "--rms-ua", 0.3, tmp_path / "other.sp")
    assert (tmp_path / "other.sp").read_text() != (tmp_path / "first.sp").read_text()


def test_kick_samples(tmp_path):
    path = tmp_path / "kick.sp"
    result = run_script("kick.py", "--rms-ua", 2.5, "--step-ps", 2, "--stop-ns", 0.4, path)
    assert result.returncode == 0, result.stderr
    text = path.read_text()
    assert text.startswith("* generated by python3 benches/kick.py --rms-ua 2.5 --seed 1")
    assert ".subckt startup_kick p n" in text

    times, values = kick_values(path)
    assert times[0] == 0 and times[-1] == 400
    assert np.allclose(np.diff(times), 2)
    assert values[0] == 0 and values[-1] == 0
    samples = values[1:-1]
    assert np.sqrt(np.mean(samples**2)) == pytest.approx(2.5e-6, rel=0.1)


@pytest.mark.parametrize("args", [
    ["--rms-ua", "-1"], ["--rms-ua", "0"], ["--step-ps", "0"], ["--stop-ns", "0.0005"],
    ["--stop-ns", "0.5", "--step-ps", "0.3"], ["--seed", "x"], [],
], ids=["negative_rms", "zero_rms", "zero_step", "one_step", "not_whole", "bad_seed", "no_output"])
def test_kick_bad_arguments(tmp_path, args):
    output = [] if not args else [tmp_path / "kick.sp"]
    result = run_script("kick.py", *args, *output)
    assert result.returncode != 0
    assert not (tmp_path / "kick.sp").exists()


def test_kick_runs_in_ngspice(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    run_script("kick.py", "--rms-ua", 1, tmp_path / "kick.sp")
    (tmp_path / "check.sp").write_text(
        "kick in a resistor\n.include kick.sp\nxkick 0 a startup_kick\nr1 a 0 1k\n"
        ".tran 0.5p 0.7n\n.control\nrun\n"
        "meas tran early max v(a) from=1p to=499p\n"
        "meas tran late max v(a) from=0.55n to=0.7n\n.endc\n.end\n")
    result = subprocess.run([ngspice, "-b", "check.sp"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=60)
    log = result.stdout + result.stderr
    early = float(re.search(r"early\s*=\s*(\S+)", log).group(1))
    late = float(re.search(r"late\s*=\s*(\S+)", log).group(1))
    assert early > 1e-3
    assert late == 0.0


# Edges script

EDGE_POINTS = {(0, 200): 84.5, (0, 1000): 82.3, (7, 200): 76.2, (7, 600): 75.4, (7, 1000): 74.9}


def write_edges(folder, table, weak=None):
    for index, ((band, millivolts), ghz) in enumerate(sorted(table.items())):
        outn = 0.1 if (band, millivolts) == weak else 0.15
        columns = tuning_columns(ghz * GHZ, outn=outn, seed=index)
        write_wrdata(folder / f"edges_b{band}_v{millivolts}.dat",
                     ["time", "v(tp)-v(tn)", "v(outp)", "v(outn)"], columns)


@pytest.mark.parametrize("top_ghz, bottom_ghz, expected_mhz", [
    (82.3, 76.2, 300.0),   # the top is the tighter end
    (83.5, 76.6, 400.0),   # the bottom is the tighter end
    (81.8, 76.0, -200.0),  # the top misses 82 GHz
])
def test_edge_margin_either_end(top_ghz, bottom_ghz, expected_mhz):
    assert vcomeas.edge_margin(top_ghz * GHZ, bottom_ghz * GHZ) / MHZ == pytest.approx(expected_mhz)


@pytest.mark.parametrize("top, bottom", [(math.nan, 76e9), (82.5e9, 0.0), (math.inf, 76e9)])
def test_edge_margin_refuses_bad_ends(top, bottom):
    with pytest.raises(vcomeas.MeasureError):
        vcomeas.edge_margin(top, bottom)


def test_edges_script_figures(tmp_path):
    # the top is band 0's highest point whichever way it tunes, the bottom band 7's lowest
    write_edges(tmp_path, EDGE_POINTS, weak=(7, 600))
    result = run_script("edges_post.py", "--dir", tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["edge_margin_mhz"] == pytest.approx(2100, abs=1)
    assert found["pout_min_dbm"] == pytest.approx(-10.0, abs=0.02)


def test_edges_script_rising_band(tmp_path):
    table = dict(EDGE_POINTS)
    table[0, 200], table[0, 1000] = 81.9, 82.2
    table[7, 200], table[7, 1000] = 76.9, 76.7
    write_edges(tmp_path, table)
    found = figures(run_script("edges_post.py", "--dir", tmp_path).stdout)
    assert found["edge_margin_mhz"] == pytest.approx(200, abs=1)


def test_edges_script_missing_point(tmp_path):
    write_edges(tmp_path, EDGE_POINTS)
    (tmp_path / "edges_b7_v600.dat").unlink()
    result = run_script("edges_post.py", "--dir", tmp_path)
    assert result.returncode != 0
    assert "edges_b7_v600.dat" in result.stderr
    assert not figures(result.stdout)


def test_edges_script_garbled_point(tmp_path):
    write_edges(tmp_path, EDGE_POINTS)
    path = tmp_path / "edges_b0_v1000.dat"
    lines = path.read_text().splitlines()
    lines[40] = "garbage"
    path.write_text("\n".join(lines) + "\n")
    result = run_script("edges_post.py", "--dir", tmp_path)
    assert result.returncode != 0
    assert not figures(result.stdout)
