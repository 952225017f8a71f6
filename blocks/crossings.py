#!/usr/bin/env python3
"""Each drawn block's own bench at the crossings of process, passives, temperature and supplies."""

import argparse
import csv
import datetime
import json
import math
import os
import pathlib
import shutil
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass

ROOT = pathlib.Path(__file__).resolve().parent.parent

SCRIPT = "python3 blocks/crossings.py"
CONFIGS = ROOT / "crossings"
LIMITS = ROOT / "signoff"
DOCUMENT = ROOT / "doc" / "crossings.md"
RECORD = "runs.json"

BLOCKS = ("vco_pair", "band_bank", "varactor_pair", "tail_dac")
BENCHES = {
    "vco_pair": "pair_startup",
    "band_bank": "bank_swing",
    "varactor_pair": "varactor_swing",
    "tail_dac": "tail_code",
}

CROSSING_CORNERS = {
    "tt": "tt, for reference",
    "ff_hot_low": "ff at 125 C and vdd 1.71 V, passives and hbt bcs",
    "ff_cold_rc_wcs": "ff and hbt bcs against cap and res wcs, -40 C",
    "ss_hot_rc_bcs": "ss and hbt wcs against cap and res bcs, 125 C",
}
LOCKED_CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")

SUPPLIES = ("vdd", "vctl", "vbuf")
LOW = {"vdd": 1.71, "vctl": 1.14, "vbuf": 1.71}
HIGH = {"vdd": 1.89, "vctl": 1.26, "vbuf": 1.89}

# supplies that a bench leaves unconnected from its block
UNUSED = {
    "vco_pair": {
        "vctl": "pair_startup has no vctl",
        "vbuf": "pair_startup has no vbuf",
    },
    "band_bank": {
        "vbuf": "bank_swing only loads vbuf with 10 kohm",
    },
    "varactor_pair": {
        "vctl": "varactor_swing only loads vctl with 10 kohm",
        "vbuf": "varactor_swing only loads vbuf with 10 kohm",
    },
    "tail_dac": {
        "vbuf": "tail_code has no vbuf",
    },
}

PASS = "pass"
MISS = "miss"
FAILED = "failed"
NOT_RUN = "not run"


class CrossingError(RuntimeError):
    pass


@dataclass
class Entry:
    block: str
    crossing: str
    figure: str
    limit: str
    result: str
    row: str = ""
    detail: str = ""


# supply combinations

def supply_crossings():
    """The six combinations with exactly one supply at the other end from the two others."""
    combinations = []
    for lone in SUPPLIES:
        for lone_end, other_end in ((HIGH, LOW), (LOW, HIGH)):
            levels = {name: (lone_end if name == lone else other_end)[name] for name in SUPPLIES}
            combinations.append((lone, levels))
    return combinations


def levels_text(levels):
    return ", ".join(f"{name} {levels[name]:g}" for name in SUPPLIES if name in levels)


def same_levels(first, second):
    return first.keys() == second.keys() and all(math.isclose(first[name], second[name]) for name in first)


# configurations

def load_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise CrossingError(f"no such file: {path}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise CrossingError(f"{path} is not valid TOML: {error}") from None


def locked_row(limits):
    rows = limits.get("spec", [])
    if len(rows) != 1:
        raise CrossingError(f"the locked limits hold {len(rows)} rows, expected the block's one")
    return rows[0]


def limit_of(row):
    limit = {key: float(row[key]) for key in ("min", "max") if key in row}
    if not limit:
        raise CrossingError(f"row {row.get('name')} has neither min nor max")
    return limit


def copy_problems(config, limits):
    """Where the crossing configuration no longer copies the locked corners and row."""
    problems = []
    corners = {corner["name"]: corner for corner in config.get("corner", [])}
    for corner in limits.get("corner", []):
        if corners.get(corner["name"]) != corner:
            problems.append(f"corner {corner['name']} differs from the locked one")
    base = locked_row(limits)
    rows = [row for row in config.get("spec", []) if row.get("figure") == base["figure"]]
    if not rows:
        problems.append(f"no row of {base['figure']}")
    for row in rows:
        if limit_of(row) != limit_of(base) or row.get("unit") != base.get("unit"):
            problems.append(f"row {row['name']} has another limit than the locked {base['name']}")
    return problems


def base_row(config, locked_name):
    for row in config.get("spec", []):
        if row["name"] == locked_name:
            if "at" in row:
                raise CrossingError(f"row {locked_name} must have no at")
            return row
    raise CrossingError(f"no row {locked_name}")


def supply_rows(config):
    """Rows with supplies in their at, as (row, levels)."""
    rows = []
    for row in config.get("spec", []):
        at = row.get("at", {})
        if any(name in at for name in SUPPLIES):
            if any(isinstance(value, list) for value in at.values()):
                raise CrossingError(f"row {row['name']} sweeps its at; give each combination its own row")
            rows.append((row, {name: float(value) for name, value in at.items()}))
    return rows


# signoff's outputs

def parse_where(text):
    """'ss_hot vctl=1.14 vdd=1.89' as ('ss_hot', {'vctl': 1.14, 'vdd': 1.89})."""
    words = text.split()
    if not words:
        raise CrossingError("empty where")
    levels = {}
    for word in words[1:]:
        name, equals, value = word.partition("=")
        if not equals or not name:
            raise CrossingError(f"garbled where {text!r}")
        try:
            levels[name] = float(value)
        except ValueError:
            raise CrossingError(f"garbled where {text!r}") from None
    return words[0], levels


def read_values(path):
    """spec/values.csv as {row: [(corner, levels, value, unit, netlist)]}."""
    try:
        text = pathlib.Path(path).read_text()
    except FileNotFoundError:
        raise CrossingError(f"no such file: {path}") from None
    reader = csv.DictReader(text.splitlines())
    wanted = ["row", "where", "value", "unit", "netlist"]
    if reader.fieldnames != wanted:
        raise CrossingError(f"{path} has columns {reader.fieldnames}, expected {wanted}")
    values = {}
    for number, line in enumerate(reader, start=2):
        if None in line or None in line.values():
            raise CrossingError(f"{path} line {number} does not have {len(wanted)} fields")
        try:
            value = float(line["value"])
        except ValueError:
            raise CrossingError(f"{path} line {number}: value {line['value']!r} is not a number") from None
        if not math.isfinite(value):
            raise CrossingError(f"{path} line {number}: value {line['value']} is not finite")
        corner, levels = parse_where(line["where"])
        values.setdefault(line["row"], []).append((corner, levels, value, line["unit"], line["netlist"]))
    return values


def read_report(path):
    """report.json's config name and its spec items as {row: (status, text)}."""
    try:
        report = json.loads(pathlib.Path(path).read_text())
    except FileNotFoundError:
        raise CrossingError(f"no such file: {path}") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise CrossingError(f"{path} is not valid JSON: {error}") from None
    try:
        items = report["checks"]["spec"]["items"]
        rows = {item["name"]: (item["status"], item["text"]) for item in items}
    except (KeyError, TypeError):
        raise CrossingError(f"{path} has no spec items") from None
    return report.get("name"), rows


def value_at(values, row, corner, levels=None, unit=None):
    """The one extracted value of a row at a corner and supply levels."""
    found = [entry for entry in values.get(row, [])
             if entry[0] == corner and same_levels(entry[1], levels or {})]
    where = corner + (f" at {levels_text(levels)}" if levels else "")
    if not found:
        raise CrossingError(f"no value of {row} at {where}")
    if len(found) > 1:
        raise CrossingError(f"{len(found)} values of {row} at {where}")
    _, _, value, printed, netlist = found[0]
    if netlist != "layout":
        raise CrossingError(f"{row} at {where} comes from the {netlist}, not the extracted layout")
    if unit is not None and printed != unit:
        raise CrossingError(f"{row} at {where} is in {printed}, not {unit}")
    return value


# judging

def judge(value, limit):
    if "max" in limit and "min" not in limit and value < 0:
        raise CrossingError(f"{value:g} meets a lone max only by being negative")
    low = limit.get("min", -math.inf)
    high = limit.get("max", math.inf)
    return PASS if low <= value <= high else MISS


def worst(readings, limit):
    """The reading furthest on the wrong side of the limit, as (value, corner)."""
    if "max" in limit:
        return max(readings, key=lambda reading: reading[0] - limit["max"])
    return min(readings, key=lambda reading: reading[0] - limit["min"])


def limit_text(limit, unit):
    if "min" in limit and "max" in limit:
        return f"{limit['min']:g} to {limit['max']:g} {unit}"
    if "max" in limit:
        return f"at most {limit['max']:g} {unit}"
    return f"at least {limit['min']:g} {unit}"


def figure_text(value, unit, where):
    return f"{value:g} {unit} ({where})"


def entries_for(block, config, limits, values, report):
    """Every crossing of one block, from its configuration and its run's outputs."""
    base = locked_row(limits)
    limit = limit_of(base)
    unit = base.get("unit", "")
    limit_words = limit_text(limit, unit)
    entries = [Entry(block, "copy of the locked limits", "no figure", limit_words, FAILED, detail=problem)
               for problem in copy_problems(config, limits)]

    row = base_row(config, base["name"])["name"]
    for corner, words in CROSSING_CORNERS.items():
        entry = Entry(block, words, "no figure", limit_words, FAILED, row=row)
        try:
            value = value_at(values, row, corner, unit=unit)
            entry.result = judge(value, limit)
            entry.figure = figure_text(value, unit, corner)
        except CrossingError as error:
            entry.detail = str(error)
        entries.append(entry)

    rows = supply_rows(config)
    unused = UNUSED[block]
    for lone, levels in supply_crossings():
        crossing = levels_text(levels)
        if lone in unused:
            entries.append(Entry(block, crossing, "not run", limit_words, NOT_RUN, detail=unused[lone]))
            continue
        tied = {name: level for name, level in levels.items() if name not in unused}
        entry = Entry(block, crossing, "no figure", limit_words, FAILED)
        matches = [supply_row for supply_row, at in rows if same_levels(at, tied)]
        if len(matches) != 1:
            entry.detail = f"{len(matches)} rows have {levels_text(tied)}, expected one"
            entries.append(entry)
            continue
        entry.row = matches[0]["name"]
        if sorted(matches[0].get("corners", [])) != sorted(LOCKED_CORNERS):
            entry.detail = f"row {entry.row} must run at exactly {', '.join(LOCKED_CORNERS)}"
            entries.append(entry)
            continue
        try:
            readings = [(value_at(values, entry.row, corner, tied, unit), corner) for corner in LOCKED_CORNERS]
            value, corner = worst(readings, limit)
            results = {judge(reading, limit) for reading, _ in readings}
            entry.result = MISS if MISS in results else PASS
            entry.figure = figure_text(value, unit, corner)
        except CrossingError as error:
            entry.detail = str(error)
        if tied != levels and entry.result != FAILED:
            entry.detail = f"run as {levels_text(tied)}"
        entries.append(entry)

    return agree_with_report(entries, report)


def agree_with_report(entries, report):
    """Fail every entry of a row on which signoff's own verdict disagrees with ours."""
    for row in {entry.row for entry in entries if entry.row}:
        own = [entry for entry in entries if entry.row == row]
        if row not in report:
            for entry in own:
                entry.result, entry.detail = FAILED, f"report.json has no row {row}"
            continue
        status, text = report[row]
        ours = "pass" if all(entry.result == PASS for entry in own) else "fail"
        if status != ours:
            for entry in own:
                if entry.result != FAILED:
                    entry.result = FAILED
                    entry.detail = f"signoff gives {row} {status}: {text}"
    return entries


def block_entries(block, out, run, configs=CONFIGS, limits_folder=LIMITS):
    """A block's entries, or one failed entry when its run or its outputs can't be read."""
    limit_words = "unknown"
    try:
        limits = load_toml(pathlib.Path(limits_folder) / f"{block}.limits.toml")
        row = locked_row(limits)
        limit_words = limit_text(limit_of(row), row.get("unit", ""))
        config = load_toml(pathlib.Path(configs) / f"{block}.toml")
        folder = pathlib.Path(out) / block
        if run is None:
            raise CrossingError(f"{RECORD} holds no run of {block}")
        if run.get("returncode") not in (0, 1):
            raise CrossingError(f"signoff exited with {run.get('returncode')}; see {folder}.log")
        name, report = read_report(folder / "report.json")
        expected = config.get("name", block)
        if name != expected:
            raise CrossingError(f"{folder}/report.json is a run of {name}, not {expected}")
        values = read_values(folder / "spec" / "values.csv")
        return entries_for(block, config, limits, values, report)
    except CrossingError as error:
        return [Entry(block, "every crossing", "no figure", limit_words, FAILED, detail=str(error))]


# runs

def signoff_command(block, jobs, out):
    return ["signoff", "run", f"crossings/{block}.toml", "--only", "spec",
            "-j", str(jobs), "--out", f"{out}/{block}"]


def run_blocks(blocks, jobs, out):
    """Run each block's configuration in turn, each with the given cores."""
    if shutil.which("signoff") is None:
        raise CrossingError("signoff is not on PATH")
    started = datetime.datetime.now(datetime.timezone.utc)
    record = {
        "started": started.strftime("%Y-%m-%d %H:%M UTC"),
        "command": f"{SCRIPT} -j {jobs} --out {out}",
        "jobs": jobs,
        "blocks": {},
    }
    folder = ROOT / out
    folder.mkdir(parents=True, exist_ok=True)
    for block in blocks:
        command = signoff_command(block, jobs, out)
        print(" ".join(command), flush=True)
        start = time.monotonic()
        with open(folder / f"{block}.log", "w") as log:
            result = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
        seconds = time.monotonic() - start
        print(f"  exit {result.returncode}, {seconds / 60:.1f} min", flush=True)
        record["blocks"][block] = {"returncode": result.returncode, "seconds": round(seconds, 1)}
    (folder / RECORD).write_text(json.dumps(record, indent=1) + "\n")
    return record


def read_record(out):
    path = ROOT / out / RECORD
    try:
        record = json.loads(path.read_text())
        record["started"], record["command"], record["jobs"], record["blocks"]
    except FileNotFoundError:
        raise CrossingError(f"no {path}; run without --no-run first") from None
    except (json.JSONDecodeError, KeyError, TypeError):
        raise CrossingError(f"{path} is not a record of a crossing run") from None
    return record


# document

def corner_table(config):
    lines = [
        "| Corner | MOS | res | cap | hbt | Temperature | vdd | vctl | vbuf |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    corners = {corner["name"]: corner for corner in config.get("corner", [])}
    for name in [*CROSSING_CORNERS, *LOCKED_CORNERS[1:]]:
        corner = corners.get(name)
        if corner is None:
            raise CrossingError(f"the configuration has no corner {name}")
        params = corner.get("params", {})
        lines.append(
            f"| {name} | {corner['process']} | {corner.get('res', 'typ')} | {corner.get('cap', 'typ')} | "
            f"{corner.get('hbt', 'typ')} | {corner['temp']:g} C | {corner['vdd']:g} V | "
            f"{params.get('vctl', 0):g} V | {params.get('vbuf', 0):g} V |"
        )
    return lines


def supply_table(blocks):
    lines = ["| Block | Bench | vdd | vctl | vbuf |", "|---|---|---|---|---|"]
    for block in blocks:
        unused = UNUSED[block]
        cells = [f"not tied ({unused[name]})" if name in unused else "tied" for name in SUPPLIES]
        lines.append(f"| {block} | {BENCHES[block]} | " + " | ".join(cells) + " |")
    return lines


def result_cell(entry):
    if entry.result == FAILED:
        return f"**failed** ({entry.detail})"
    if entry.result == MISS:
        return "**miss**" + (f" ({entry.detail})" if entry.detail else "")
    if entry.result == NOT_RUN:
        return f"not run ({entry.detail})"
    return PASS + (f" ({entry.detail})" if entry.detail else "")


def report_text(entries, record, blocks, config, command):
    minutes = sum(block["seconds"] for block in record["blocks"].values()) / 60
    lines = [
        f"<!-- Generated by `{command}`; edits are overwritten. -->",
        "# Block crossings",
        "",
        "The sign-off runs of the four drawn blocks (signoff/NAME.toml) hold each block's row at the locked corners, "
        "where process, passives, bipolars, temperature and supplies all move to the same end. "
        "Here each block's own bench is run where they move apart, from the extracted layouts, and judged against the limit of the block's locked row. "
        "The configurations are crossings/NAME.toml. They copy the locked corners and row but do not include the locked limits files, "
        "so CI's loop over signoff/ never reads them and a whole `signoff run` of them fails its lock check. "
        "They are run as `signoff run crossings/NAME.toml --only spec`, which is no sign-off.",
        "",
        f"Every figure below comes from the run started {record['started']} by `{record['command']}` "
        f"on {record['jobs']} cores, on the extracted layouts, and took {minutes:.1f} min.",
        "",
        "## Corners",
        "",
        "The first four corners are the crossings of process, passives and temperature, with tt as the reference. "
        "The last three are the locked extremes, and the supply crossings are run at these and at tt.",
        "",
        *corner_table(config),
        "",
        "## Supplies",
        "",
        "In a supply crossing one supply is at one end of its 5 % and the two others at the other end, "
        f"which gives six combinations of vdd ({LOW['vdd']:g} or {HIGH['vdd']:g} V), vctl ({LOW['vctl']:g} or {HIGH['vctl']:g} V) "
        f"and vbuf ({LOW['vbuf']:g} or {HIGH['vbuf']:g} V). "
        "Each combination is run at tt, ss_hot, ss_cold and ff_cold, and the worst of the four is given. "
        "A supply that the bench does not tie to its block is left at each corner's own level, and the combination in which it alone "
        "is at the other end is not run, because it is the same circuit as every supply at one end.",
        "",
        *supply_table(blocks),
        "",
        "## Results",
        "",
        "A miss is a measured figure outside the limit. A failure is a run that gave no figure, so it counts against the block. "
        "The specification sets tail_dac's core power at tt only, and its figures at the other corners are compared with the same 14 mW for information.",
        "",
        "| Block | Crossing | Figure | Limit | Result |",
        "|---|---|---|---|---|",
    ]
    for entry in entries:
        lines.append(f"| {entry.block} | {entry.crossing} | {entry.figure} | {entry.limit} | {result_cell(entry)} |")
    counts = {result: sum(entry.result == result for entry in entries) for result in (PASS, MISS, FAILED, NOT_RUN)}
    lines += [
        "",
        f"{counts[PASS]} crossings pass, {counts[MISS]} miss, {counts[FAILED]} failed and {counts[NOT_RUN]} were not run.",
    ]
    for entry in entries:
        if entry.result == MISS:
            lines.append(f"{entry.block} misses its row with {entry.figure}, against {entry.limit}.")
    lines.append("")
    return "\n".join(lines)


# command line

def parse(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--jobs", type=int, default=3, help="cores for each signoff run")
    parser.add_argument("--out", default="build/crossings", help="folder of the runs, one a block")
    parser.add_argument("--no-run", action="store_true", help="read the outputs of an earlier run")
    parser.add_argument("--document", default=str(DOCUMENT.relative_to(ROOT)), help="table to write")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("-j must be at least 1")
    return args


def main(argv=None):
    args = parse(argv)
    document = ROOT / args.document
    try:
        record = read_record(args.out) if args.no_run else run_blocks(BLOCKS, args.jobs, args.out)
        config = load_toml(CONFIGS / f"{BLOCKS[0]}.toml")
        entries = []
        for block in BLOCKS:
            entries += block_entries(block, ROOT / args.out, record["blocks"].get(block))
        command = "make crossings" if os.environ.get("MAKELEVEL") else f"{SCRIPT} {' '.join(argv or sys.argv[1:])}".strip()
        text = report_text(entries, record, BLOCKS, config, command)
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    document.parent.mkdir(parents=True, exist_ok=True)
    document.write_text(text)
    print(text)
    failed = [entry for entry in entries if entry.result == FAILED]
    misses = [entry for entry in entries if entry.result == MISS]
    print(f"wrote {args.document}: {len(misses)} misses, {len(failed)} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
