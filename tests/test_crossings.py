"""Tests of the crossing table, read from signoff's outputs with no simulation."""

import json
import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from blocks import crossings  # noqa: E402
from blocks.crossings import FAILED, MISS, NOT_RUN, PASS, CrossingError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "crossings"


@pytest.fixture
def out(tmp_path):
    shutil.copytree(CASES / "band_bank", tmp_path / "band_bank")
    return tmp_path


def bank_entries(out):
    entries = crossings.block_entries("band_bank", out, {"returncode": 1})
    return {entry.crossing: entry for entry in entries}


# supply combinations

def test_six_supply_crossings_each_with_one_supply_alone():
    combinations = crossings.supply_crossings()
    assert len(combinations) == 6
    assert len({tuple(sorted(levels.items())) for _, levels in combinations}) == 6
    for lone, levels in combinations:
        ends = {name: levels[name] == crossings.HIGH[name] for name in crossings.SUPPLIES}
        others = {ends[name] for name in crossings.SUPPLIES if name != lone}
        assert len(others) == 1 and ends[lone] not in others
    assert ("vdd", {"vdd": 1.89, "vctl": 1.14, "vbuf": 1.71}) in combinations


# values.csv and report.json

def test_values_known_answer():
    values = crossings.read_values(CASES / "band_bank" / "spec" / "values.csv")
    assert sorted(values) == ["bank_oxide", "bank_oxide_vdd_high_vctl_low", "bank_oxide_vdd_low_vctl_high"]
    assert crossings.value_at(values, "bank_oxide", "ff_cold_rc_wcs", unit="V") == 1.29
    levels = {"vdd": 1.89, "vctl": 1.14}
    assert crossings.value_at(values, "bank_oxide_vdd_high_vctl_low", "ff_cold", levels) == 1.335
    with pytest.raises(CrossingError, match="no value"):
        crossings.value_at(values, "bank_oxide_vdd_high_vctl_low", "ff_cold", {"vdd": 1.89})
    with pytest.raises(CrossingError, match="not mV"):
        crossings.value_at(values, "bank_oxide", "tt", unit="mV")


def test_where_with_supplies():
    assert crossings.parse_where("ss_hot vctl=1.14 vdd=1.89") == ("ss_hot", {"vctl": 1.14, "vdd": 1.89})
    with pytest.raises(CrossingError, match="garbled"):
        crossings.parse_where("ss_hot vdd:1.89")


def test_missing_or_garbled_values_fail(tmp_path):
    with pytest.raises(CrossingError, match="no such file"):
        crossings.read_values(tmp_path / "values.csv")
    with pytest.raises(CrossingError, match="not a number"):
        crossings.read_values(CASES / "garbled_values.csv")
    path = tmp_path / "values.csv"
    path.write_text("row,where,value\nbank_oxide,tt,1.2\n")
    with pytest.raises(CrossingError, match="columns"):
        crossings.read_values(path)
    path.write_text("row,where,value,unit,netlist\nbank_oxide,tt,1.2\n")
    with pytest.raises(CrossingError, match="5 fields"):
        crossings.read_values(path)
    path.write_text("row,where,value,unit,netlist\nbank_oxide,tt,nan,V,layout\n")
    with pytest.raises(CrossingError, match="not finite"):
        crossings.read_values(path)


def test_schematic_value_is_refused():
    values = {"bank_oxide": [("tt", {}, 1.2, "V", "schematic")]}
    with pytest.raises(CrossingError, match="not the extracted layout"):
        crossings.value_at(values, "bank_oxide", "tt")


def test_report_known_answer_and_garbled(tmp_path):
    name, rows = crossings.read_report(CASES / "band_bank" / "report.json")
    assert name == "band_bank_crossings"
    assert rows["bank_oxide_vdd_high_vctl_low"][0] == "fail"
    with pytest.raises(CrossingError, match="not valid JSON"):
        crossings.read_report(CASES / "garbled_report.json")
    with pytest.raises(CrossingError, match="no such file"):
        crossings.read_report(tmp_path / "report.json")
    (tmp_path / "report.json").write_text(json.dumps({"name": "x", "checks": {}}))
    with pytest.raises(CrossingError, match="no spec items"):
        crossings.read_report(tmp_path / "report.json")


# pass and miss

@pytest.mark.parametrize("value, limit, result", [
    (1.31, {"max": 1.32}, PASS),
    (1.33, {"max": 1.32}, MISS),
    (1.32, {"max": 1.32}, PASS),
    (5.0, {"min": 0.0}, PASS),
    (-5.0, {"min": 0.0}, MISS),
    (20.5, {"min": 19.6, "max": 20.4}, MISS),
    (19.0, {"min": 19.6, "max": 20.4}, MISS),
])
def test_judge_both_ways(value, limit, result):
    assert crossings.judge(value, limit) == result


def test_negative_figure_under_a_lone_max_fails():
    with pytest.raises(CrossingError, match="negative"):
        crossings.judge(-0.1, {"max": 1.5})


def test_worst_follows_the_limit():
    readings = [(1.2, "tt"), (1.3, "ff_cold"), (1.1, "ss_hot")]
    assert crossings.worst(readings, {"max": 1.32}) == (1.3, "ff_cold")
    assert crossings.worst(readings, {"min": 1.0}) == (1.1, "ss_hot")


# a block's table

def test_band_bank_known_answer(out):
    entries = bank_entries(out)
    assert len(entries) == 10
    assert entries["ff and hbt bcs against cap and res wcs, -40 C"].figure == "1.29 V (ff_cold_rc_wcs)"
    assert entries["ff and hbt bcs against cap and res wcs, -40 C"].result == PASS
    high = entries["vdd 1.89, vctl 1.14, vbuf 1.71"]
    assert (high.figure, high.result, high.limit) == ("1.335 V (ff_cold)", MISS, "at most 1.32 V")
    assert entries["vdd 1.71, vctl 1.26, vbuf 1.89"].result == PASS
    assert entries["vdd 1.89, vctl 1.14, vbuf 1.89"].result == MISS
    shared = entries["vdd 1.71, vctl 1.26, vbuf 1.71"]
    assert (shared.row, shared.result) == ("bank_oxide_vdd_low_vctl_high", PASS)
    assert shared.detail == "run as vdd 1.71, vctl 1.26"
    for crossing in ("vdd 1.71, vctl 1.14, vbuf 1.89", "vdd 1.89, vctl 1.26, vbuf 1.71"):
        assert entries[crossing].result == NOT_RUN
        assert "vbuf" in entries[crossing].detail


def test_missing_figure_is_a_failure(out):
    path = out / "band_bank" / "spec" / "values.csv"
    lines = [line for line in path.read_text().splitlines() if not line.startswith("bank_oxide,ff_hot_low,")]
    path.write_text("\n".join(lines) + "\n")
    entry = bank_entries(out)["ff at 125 C and vdd 1.71 V, passives and hbt bcs"]
    assert (entry.figure, entry.result) == ("no figure", FAILED)
    assert "no value of bank_oxide at ff_hot_low" in entry.detail


def test_supply_row_missing_one_corner_is_a_failure(out):
    path = out / "band_bank" / "spec" / "values.csv"
    lines = [line for line in path.read_text().splitlines() if "ss_cold vctl=1.26" not in line]
    path.write_text("\n".join(lines) + "\n")
    entries = bank_entries(out)
    assert entries["vdd 1.71, vctl 1.26, vbuf 1.89"].result == FAILED
    assert entries["vdd 1.71, vctl 1.26, vbuf 1.71"].result == FAILED


def test_disagreement_with_signoff_fails(out):
    path = out / "band_bank" / "report.json"
    path.write_text(path.read_text().replace('"bank_oxide", "status": "pass"', '"bank_oxide", "status": "fail"'))
    entry = bank_entries(out)["tt, for reference"]
    assert entry.result == FAILED
    assert "signoff gives bank_oxide fail" in entry.detail


@pytest.mark.parametrize("damage", ["report", "values", "exit", "record"])
def test_unreadable_run_is_one_failure(out, damage):
    returncode = 1
    if damage == "report":
        shutil.copy(CASES / "garbled_report.json", out / "band_bank" / "report.json")
    elif damage == "values":
        (out / "band_bank" / "spec" / "values.csv").unlink()
    elif damage == "exit":
        returncode = 2
    run = None if damage == "record" else {"returncode": returncode}
    entries = crossings.block_entries("band_bank", out, run)
    assert len(entries) == 1
    assert (entries[0].result, entries[0].figure, entries[0].limit) == (FAILED, "no figure", "at most 1.32 V")


def test_changed_copy_of_the_limit_fails(out, tmp_path):
    configs = tmp_path / "configs"
    configs.mkdir()
    text = (ROOT / "crossings" / "band_bank.toml").read_text()
    (configs / "band_bank.toml").write_text(text.replace("max = 1.32", "max = 1.4", 1))
    entries = crossings.block_entries("band_bank", out, {"returncode": 1}, configs=configs)
    copy = [entry for entry in entries if entry.crossing == "copy of the locked limits"]
    assert [entry.result for entry in copy] == [FAILED]
    assert "bank_oxide has another limit" in copy[0].detail


# the document

def test_failures_are_written_then_exit_non_zero(out, tmp_path, monkeypatch):
    monkeypatch.delenv("MAKELEVEL", raising=False)
    shutil.copy(CASES / "runs.json", out / "runs.json")
    document = tmp_path / "crossings.md"
    status = crossings.main(["--no-run", "--out", str(out), "--document", str(document)])
    assert status == 1
    text = document.read_text()
    assert text.splitlines()[0].startswith("<!-- Generated by `python3 blocks/crossings.py --no-run")
    assert "2026-12-23 00:00 UTC" in text
    assert "| band_bank | vdd 1.89, vctl 1.14, vbuf 1.71 | 1.335 V (ff_cold) | at most 1.32 V | **miss** (run as vdd 1.89, vctl 1.14) |" in text
    for block in ("vco_pair", "varactor_pair", "tail_dac"):
        assert f"| {block} | every crossing | no figure |" in text
    assert "runs.json holds no run of tail_dac" in text
    assert "| | " not in text


def test_missing_run_record_writes_nothing(out, tmp_path):
    document = tmp_path / "crossings.md"
    assert crossings.main(["--no-run", "--out", str(out), "--document", str(document)]) == 1
    assert not document.exists()
