"""Tests of the crossing table, read from signoff's outputs with no simulation."""

import json
import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from blocks import crossings  # noqa: E402
from blocks.crossings import NOT_RUN, CrossingError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "crossings"

PASSING = "bank_oxide_ff_cold_rc_wcs"
MISSING = "bank_oxide_vdd_high_vctl_low_ff_cold"


@pytest.fixture
def out(tmp_path):
    shutil.copytree(CASES / "band_bank", tmp_path / "band_bank")
    return tmp_path


def bank_entries(out, **folders):
    return crossings.block_entries("band_bank", out, {"returncode": 1}, **folders)


def by_row(entries):
    return {entry.row: entry for entry in entries if entry.row}


def write_report(path, items, name="band_bank_crossings"):
    path.write_text(json.dumps({"name": name, "verdict": "FAIL", "checks": {"spec": {"status": "fail", "items": items}}}))
    return path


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


def test_every_crossing_of_every_block_is_one_row_at_one_corner():
    for block in crossings.BLOCKS:
        config = crossings.load_toml(ROOT / "crossings" / f"{block}.toml")
        limits = crossings.load_toml(ROOT / "signoff" / f"{block}.limits.toml")
        assert crossings.copy_problems(config, limits) == []
        figure = crossings.locked_row(limits)["figure"]
        rows, _ = crossings.planned(block)
        names = [crossings.row_at(config, figure, corner, levels) for _, corner, levels in rows]
        assert len(set(names)) == len(names) == len(config["spec"])


# values.csv

def test_values_known_answer():
    values = crossings.read_values(CASES / "band_bank" / "spec" / "values.csv")
    assert len(values) == 12
    assert crossings.value_at(values, PASSING, "ff_cold_rc_wcs", unit="V") == 1.29
    levels = {"vdd": 1.89, "vctl": 1.14}
    assert crossings.value_at(values, MISSING, "ff_cold", levels) == 1.335
    with pytest.raises(CrossingError, match="no value"):
        crossings.value_at(values, MISSING, "ff_cold", {"vdd": 1.89})
    with pytest.raises(CrossingError, match="not mV"):
        crossings.value_at(values, "bank_oxide_tt", "tt", unit="mV")


def test_row_with_two_values_fails():
    values = {"bank_oxide_tt": [("tt", {}, 1.2, "V", "layout"), ("tt", {}, 1.3, "V", "layout")]}
    with pytest.raises(CrossingError, match="2 values of bank_oxide_tt"):
        crossings.value_at(values, "bank_oxide_tt", "tt")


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
    path.write_text("row,where,value\nbank_oxide_tt,tt,1.2\n")
    with pytest.raises(CrossingError, match="columns"):
        crossings.read_values(path)
    path.write_text("row,where,value,unit,netlist\nbank_oxide_tt,tt,1.2\n")
    with pytest.raises(CrossingError, match="5 fields"):
        crossings.read_values(path)
    path.write_text("row,where,value,unit,netlist\nbank_oxide_tt,tt,nan,V,layout\n")
    with pytest.raises(CrossingError, match="not finite"):
        crossings.read_values(path)


def test_schematic_value_is_refused():
    values = {"bank_oxide_tt": [("tt", {}, 1.2, "V", "schematic")]}
    with pytest.raises(CrossingError, match="not the extracted layout"):
        crossings.value_at(values, "bank_oxide_tt", "tt")


# report.json

def test_report_known_answer():
    name, items = crossings.read_report(CASES / "band_bank" / "report.json")
    assert name == "band_bank_crossings"
    assert len(items) == 13
    assert items[PASSING] == ("pass", "1.29 V (at most 1.32) at ff_cold_rc_wcs")
    assert items[MISSING] == ("fail", "1.335 V (at most 1.32) at ff_cold vctl=1.14 vdd=1.89")
    assert items["corners"][0] == "pass"


def test_missing_report_fails(tmp_path):
    with pytest.raises(CrossingError, match="no such file"):
        crossings.read_report(tmp_path / "report.json")


def test_garbled_report_fails():
    with pytest.raises(CrossingError, match="not valid JSON"):
        crossings.read_report(CASES / "garbled_report.json")


@pytest.mark.parametrize("checks, message", [
    ({}, "no spec check"),
    ({"spec": {"status": "error"}}, "no spec check"),
    ({"spec": {"status": "fail", "items": []}}, "no spec items"),
    ({"spec": {"status": "fail", "items": [{"name": "bank_oxide_tt", "status": "pass"}]}}, "without name, status and text"),
    ({"spec": {"status": "fail", "items": [{"name": "bank_oxide_tt", "status": "met", "text": ""}]}}, "status 'met'"),
    ({"spec": {"status": "fail", "items": [{"name": "bank_oxide_tt", "status": "pass", "text": 1.2}]}}, "not text"),
    ({"spec": {"status": "fail", "items": [{"name": "a", "status": "pass", "text": ""}] * 2}}, "two spec items a"),
])
def test_report_without_readable_spec_items_fails(tmp_path, checks, message):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"name": "band_bank_crossings", "checks": checks}))
    with pytest.raises(CrossingError, match=message):
        crossings.read_report(path)


# a block's table

def test_band_bank_takes_signoff_status_and_text(out):
    entries = bank_entries(out)
    rows = by_row(entries)
    assert len(entries) == 4 + 2 * 4 + 2 + 1
    assert not any(entry.failed for entry in entries)

    passing = rows[PASSING]
    assert (passing.crossing, passing.corner, passing.figure) == ("ff and hbt bcs against cap and res wcs, -40 C", "ff_cold_rc_wcs", "1.29 V")
    assert (passing.status, passing.text) == ("pass", "1.29 V (at most 1.32) at ff_cold_rc_wcs")

    missing = rows[MISSING]
    assert (missing.crossing, missing.corner, missing.figure) == ("vdd 1.89, vctl 1.14, vbuf not tied", "ff_cold", "1.335 V")
    assert (missing.status, missing.text) == ("fail", "1.335 V (at most 1.32) at ff_cold vctl=1.14 vdd=1.89")

    assert rows["corners"].status == "pass"
    skipped = [entry for entry in entries if entry.status == NOT_RUN]
    assert [entry.crossing for entry in skipped] == ["vdd 1.71, vctl 1.14, vbuf 1.89", "vdd 1.89, vctl 1.26, vbuf 1.71"]
    assert all("vbuf" in entry.text for entry in skipped)


def test_statuses_follow_the_report_whatever_the_figure(out):
    path = out / "band_bank" / "report.json"
    report = json.loads(path.read_text())
    for item in report["checks"]["spec"]["items"]:
        item["status"] = {PASSING: "fail", MISSING: "pass"}.get(item["name"], item["status"])
    path.write_text(json.dumps(report))
    rows = by_row(bank_entries(out))
    assert (rows[PASSING].status, rows[MISSING].status) == ("fail", "pass")
    assert not rows[PASSING].failed and not rows[MISSING].failed


def test_error_item_is_a_failure(out):
    path = out / "band_bank" / "report.json"
    report = json.loads(path.read_text())
    for item in report["checks"]["spec"]["items"]:
        if item["name"] == "bank_oxide_tt":
            item.update(status="error", text="1 of 1 runs gave no value: at tt, ngspice stopped")
    path.write_text(json.dumps(report))
    entry = by_row(bank_entries(out))["bank_oxide_tt"]
    assert entry.failed
    assert entry.text.endswith("ngspice stopped")


def test_row_without_value_is_a_failure(out):
    path = out / "band_bank" / "spec" / "values.csv"
    lines = [line for line in path.read_text().splitlines() if not line.startswith("bank_oxide_ff_hot_low,")]
    path.write_text("\n".join(lines) + "\n")
    entry = by_row(bank_entries(out))["bank_oxide_ff_hot_low"]
    assert entry.failed and entry.figure == ""
    assert entry.status == "pass"
    assert "no value of bank_oxide_ff_hot_low at ff_hot_low" in entry.problem


def test_row_missing_from_the_report_is_a_failure(out):
    path = out / "band_bank" / "report.json"
    report = json.loads(path.read_text())
    report["checks"]["spec"]["items"] = [item for item in report["checks"]["spec"]["items"] if item["name"] != MISSING]
    path.write_text(json.dumps(report))
    entry = by_row(bank_entries(out))[MISSING]
    assert entry.failed and entry.status == ""
    assert entry.problem == f"report.json has no item {MISSING}"


def test_crossing_without_its_own_row_is_a_failure(out, tmp_path):
    configs = tmp_path / "configs"
    configs.mkdir()
    text = (ROOT / "crossings" / "band_bank.toml").read_text()
    (configs / "band_bank.toml").write_text(text.replace('corners = ["ss_cold"]', 'corners = ["ss_cold", "ff_cold"]', 1))
    entries = bank_entries(out, configs=configs)
    failed = [entry for entry in entries if entry.failed]
    assert [(entry.crossing, entry.corner) for entry in failed] == [("vdd 1.89, vctl 1.14, vbuf not tied", "ss_cold")]
    assert "0 rows of bank_swing.oxide_v run at ss_cold at vdd 1.89, vctl 1.14 alone" in failed[0].problem


@pytest.mark.parametrize("damage", ["report", "no report", "values", "exit", "record", "other run"])
def test_unreadable_run_is_one_failure(out, damage):
    returncode = 1
    report = out / "band_bank" / "report.json"
    if damage == "report":
        shutil.copy(CASES / "garbled_report.json", report)
    elif damage == "no report":
        report.unlink()
    elif damage == "values":
        (out / "band_bank" / "spec" / "values.csv").unlink()
    elif damage == "exit":
        returncode = 2
    elif damage == "other run":
        write_report(report, [{"name": "bank_oxide_tt", "status": "pass", "text": ""}], name="band_bank")
    run = None if damage == "record" else {"returncode": returncode}
    entries = crossings.block_entries("band_bank", out, run)
    assert len(entries) == 1
    assert entries[0].failed and (entries[0].crossing, entries[0].status) == ("every crossing", "")


def test_changed_copy_of_the_limit_fails(out, tmp_path):
    configs = tmp_path / "configs"
    configs.mkdir()
    text = (ROOT / "crossings" / "band_bank.toml").read_text()
    (configs / "band_bank.toml").write_text(text.replace("max = 1.32", "max = 1.4", 1))
    entries = bank_entries(out, configs=configs)
    copy = [entry for entry in entries if entry.crossing == "copy of the locked limits"]
    assert [entry.failed for entry in copy] == [True]
    assert "bank_oxide_tt has another limit" in copy[0].problem


# the document

def test_page_shows_signoff_words_then_exits_non_zero(out, tmp_path, monkeypatch):
    monkeypatch.delenv("MAKELEVEL", raising=False)
    shutil.copy(CASES / "runs.json", out / "runs.json")
    document = tmp_path / "crossings.md"
    status = crossings.main(["--no-run", "--out", str(out), "--document", str(document)])
    assert status == 1
    text = document.read_text()
    assert text.splitlines()[0].startswith("<!-- Generated by `python3 blocks/crossings.py --no-run")
    assert "2026-12-23 00:00 UTC" in text
    assert (f"| band_bank | vdd 1.89, vctl 1.14, vbuf not tied | ff_cold | {MISSING} | 1.335 V | "
            "**fail**, 1.335 V (at most 1.32) at ff_cold vctl=1.14 vdd=1.89 |") in text
    assert (f"| band_bank | ff and hbt bcs against cap and res wcs, -40 C | ff_cold_rc_wcs | {PASSING} | 1.29 V | "
            "pass, 1.29 V (at most 1.32) at ff_cold_rc_wcs |") in text
    for block in ("vco_pair", "varactor_pair", "tail_dac"):
        assert f"| {block} | every crossing | - | - | no figure | **no status** (**failed** here:" in text
    assert "runs.json holds no run of tail_dac" in text
    assert "Signoff gives 12 items pass, 1 fail and 0 error. 3 entries failed here and 2 crossings were not run." in text
    assert "| | " not in text


def test_page_of_a_readable_run_exits_zero_with_a_miss(out, tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "BLOCKS", ("band_bank",))
    shutil.copy(CASES / "runs.json", out / "runs.json")
    document = tmp_path / "crossings.md"
    assert crossings.main(["--no-run", "--out", str(out), "--document", str(document)]) == 0
    assert f"signoff fails band_bank's row {MISSING}" in document.read_text()


def test_missing_run_record_writes_nothing(out, tmp_path):
    document = tmp_path / "crossings.md"
    assert crossings.main(["--no-run", "--out", str(out), "--document", str(document)]) == 1
    assert not document.exists()
