"""Tests of the whole-circuit bench's frequency tester and post script."""

import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "whole_circuit"
sys.path.insert(0, str(ROOT / "benches"))

import vcomeas  # noqa: E402
import whole_circuit_post as post  # noqa: E402

GHZ = 1e9
PS = 1e-12

# band 2 found from codes 4, 2 and 3, as in tests/cases/whole_circuit/tester_bench.sv
SEARCH = [(4, 78.8 * GHZ, 0), (2, 79.9 * GHZ, 1), (3, 79.2 * GHZ, 0)]
FINAL = 2


# Frequency tester in Icarus

@pytest.fixture(scope="module")
def tester_log(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not installed")
    folder = tmp_path_factory.mktemp("tester")
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "bench.vvp"),
                    str(CASES / "tester_bench.sv"), str(ROOT / "benches" / "frequency_tester.sv")],
                   check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=folder, capture_output=True, text=True, timeout=60)
    assert "time-out" not in run.stdout
    return folder / "tester.log"


def test_tester_times_known_frequencies(tester_log):
    windows, final = post.read_log(tester_log)
    assert final == FINAL
    search = [window for window in windows if window["phase"] == "search"]
    assert [(window["code"], window["cmp"]) for window in search] == [(code, cmp) for code, _, cmp in SEARCH]
    for window, (_, frequency, _) in zip(search, SEARCH):
        assert window["tester_hz"] == pytest.approx(frequency, rel=1e-4)
        assert window["periods"] == 20
        assert window["last"] - window["first"] == pytest.approx(20 / frequency, rel=1e-4)
    ranges = {window["tune_mv"]: window["tester_hz"] for window in windows if window["phase"] == "range"}
    assert ranges[200] == pytest.approx(82.3 * GHZ, rel=1e-4)
    assert ranges[1000] == pytest.approx(77.6 * GHZ, rel=1e-4)


def test_tester_times_again_when_the_code_moves(tester_log):
    # The bench moves the code at 165 and 185 ps with a settle time of 100 ps
    windows, _ = post.read_log(tester_log)
    assert windows[0]["first"] >= 285 * PS


# Synthetic runs for the post script

def write_run(folder, search, final, ranges, lag=1.05 * PS, step=0.1 * PS, settle=0.3e-9, seed=3):
    """A tank record whose frequency steps at each window, and the tester's log of it.

    ranges: [(tune_mv, frequency)]. The tester's edges come `lag` after the record's crossings.
    """
    segments = [("search", code, 600, frequency) for code, frequency, _ in search]
    segments += [("range", final, millivolts, frequency) for millivolts, frequency in ranges]

    rng = np.random.default_rng(seed)
    length = settle + len(segments) * (settle + 0.35e-9)
    time = np.concatenate(([0.0], np.cumsum(step * rng.uniform(0.5, 1.0, int(length / (0.5 * step))))))
    time = time[time < length]
    frequency = np.full_like(time, segments[0][3])
    starts = []
    for index, segment in enumerate(segments):
        start = settle + index * (settle + 0.35e-9)
        frequency[time >= start - settle] = segment[3]
        starts.append(start)
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * np.diff(time))))
    vdiff = 0.4 * np.sin(phase - 1.0)
    crossings = vcomeas.rising_crossings(time, vdiff)

    lines = []
    for (phase_name, code, millivolts, _), start in zip(segments, starts):
        index = int(np.searchsorted(crossings, start))
        first, last = crossings[index] + lag, crossings[index + 20] + lag
        measured = 20 / (last - first)
        cmp = int(measured > post.TARGET_HZ)
        lines.append(f"{phase_name} code {code} tune_mv {millivolts} periods 20 first_s {first:.6e} "
                     f"last_s {last:.6e} frequency_hz {measured:.6e} cmp {cmp}")
    lines.append(f"finished code {final}")
    (folder / post.LOG_NAME).write_text("\n".join(lines) + "\n")

    rows = [" time              vd               "]
    rows += [f" {t: .10e} {v: .10e} " for t, v in zip(time, vdiff)]
    (folder / post.WAVE_NAME).write_text("\n".join(rows) + "\n")


def run_post(folder):
    return subprocess.run([sys.executable, "benches/whole_circuit_post.py", "--dir", str(folder)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def figures(stdout):
    return {match[1]: float(match[2]) for match in re.finditer(r"^(\w+) = (\S+)$", stdout, re.MULTILINE)}


@pytest.mark.parametrize("ranges, margin_mhz", [
    ([(200, 82.3 * GHZ), (1000, 77.6 * GHZ)], 1900.0),   # low side nearer
    ([(200, 80.1 * GHZ), (1000, 76.0 * GHZ)], 600.0),    # high side nearer
    ([(200, 77.6 * GHZ), (1000, 82.3 * GHZ)], 1900.0),   # tuning the other way
    ([(200, 73.4 * GHZ), (1000, 67.7 * GHZ)], -6100.0),  # 79.5 GHz above the band
])
def test_post_margin(tmp_path, ranges, margin_mhz):
    write_run(tmp_path, SEARCH, FINAL, ranges)
    run = run_post(tmp_path)
    assert run.returncode == 0, run.stderr
    found = figures(run.stdout)
    assert found["final_band"] == FINAL
    assert found["margin_mhz"] == pytest.approx(margin_mhz, abs=1.0)


def test_post_reads_every_window_from_the_record(tmp_path):
    write_run(tmp_path, SEARCH, FINAL, [(200, 82.3 * GHZ), (1000, 77.6 * GHZ)])
    result = post.evaluate(tmp_path)
    for window, (_, frequency, _) in zip(result["search"], SEARCH):
        assert window["frequency"] == pytest.approx(frequency, rel=2e-5)


def test_post_rejects_a_falling_edge(tmp_path):
    # edges half a period late, as a tester that timed the falling crossings would give
    write_run(tmp_path, SEARCH, FINAL, [(200, 82.3 * GHZ), (1000, 77.6 * GHZ)], lag=6.3 * PS)
    run = run_post(tmp_path)
    assert run.returncode != 0
    assert "no rising crossing" in run.stderr


def test_post_rejects_a_tester_off_by_a_factor_of_two(tmp_path):
    write_run(tmp_path, SEARCH, FINAL, [(200, 82.3 * GHZ), (1000, 77.6 * GHZ)])
    log = tmp_path / post.LOG_NAME
    lines = log.read_text().splitlines()
    fields = lines[0].split()
    fields[fields.index("frequency_hz") + 1] = f"{2 * float(fields[fields.index('frequency_hz') + 1]):.6e}"
    lines[0] = " ".join(fields)
    log.write_text("\n".join(lines) + "\n")
    assert run_post(tmp_path).returncode != 0


def test_post_rejects_a_loop_that_ignored_an_answer(tmp_path):
    # the second answer keeps bit 1, yet the search went on to code 1 (which is 2 with bit 1 cleared and bit 0 set)
    search = [(4, 78.8 * GHZ, 0), (2, 79.9 * GHZ, 1), (1, 79.2 * GHZ, 0)]
    write_run(tmp_path, search, 0, [(200, 82.3 * GHZ), (1000, 77.6 * GHZ)])
    run = run_post(tmp_path)
    assert run.returncode != 0
    assert "the answers give" in run.stderr


@pytest.mark.parametrize("damage", ["no log", "no record", "no finished line", "garbled line", "cut record"])
def test_post_fails_on_missing_or_garbled_input(tmp_path, damage):
    write_run(tmp_path, SEARCH, FINAL, [(200, 82.3 * GHZ), (1000, 77.6 * GHZ)])
    log, record = tmp_path / post.LOG_NAME, tmp_path / post.WAVE_NAME
    if damage == "no log":
        log.unlink()
    elif damage == "no record":
        record.unlink()
    elif damage == "no finished line":
        log.write_text("".join(log.read_text().splitlines(keepends=True)[:-1]))
    elif damage == "garbled line":
        log.write_text(log.read_text().replace("frequency_hz", "frequency hz", 1))
    elif damage == "cut record":
        lines = record.read_text().splitlines()
        record.write_text("\n".join(lines[: len(lines) // 2]) + "\n 1.0e-9 0.1\n")
    run = run_post(tmp_path)
    assert run.returncode != 0
    assert not figures(run.stdout)


def test_post_needs_a_run_folder():
    run = subprocess.run([sys.executable, "benches/whole_circuit_post.py"], cwd=ROOT, capture_output=True,
                         text=True, timeout=60, env={"PATH": "/usr/bin:/bin"})
    assert run.returncode != 0
