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
        "vbuf": "varactor_swing only loads vbuf with 10 kohm",
    },
    "tail_dac": {
        "vbuf": "tail_code has no vbuf",
    },
}

# statuses of signoff's items, and ours for a crossing that no row runs
STATUSES = ("pass", "fail", "error")
NOT_RUN = "not run"


class CrossingError(RuntimeError):
    pass


@dataclass
class Entry:
    block: str
    crossing: str
    corner: str = ""
    row: str = ""
    figure: str = ""
    status: str = ""
    text: str = ""
    problem: str = ""

    @property
    def failed(self):
        return bool(self.problem) or self.status == "error"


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


def copy_problems(config, limits):
    """Where the crossing configuration no longer copies the locked corners and row."""
    problems = []
    corners = {corner["name"]: corner for corner in config.get("corner", [])}
    for corner in limits.get("corner", []):
        if corners.get(corner["name"]) != corner:
            problems.append(f"corner {corner['name']} differs from the locked one")
    base = locked_row(limits)
    bounds = {key: base.get(key) for key in ("min", "max", "unit")}
    rows = [row for row in config.get("spec", []) if row.get("figure") == base["figure"]]
    if not rows:
        problems.append(f"no row of {base['figure']}")
    for row in rows:
        if {key: row.get(key) for key in bounds} != bounds:
            problems.append(f"row {row['name']} has another limit than the locked {base['name']}")
    return problems


def row_at(config, figure, corner, levels):
    """The name of the one row of this figure that runs at this corner alone, with these supplies."""
    found = []
    for row in config.get("spec", []):
        at = row.get("at", {})
        if any(isinstance(value, list) for value in at.values()):
            raise CrossingError(f"row {row['name']} sweeps its at; give each combination its own row")
        if row.get("figure") != figure or row.get("corners") != [corner]:
            continue
        if same_levels({name: float(value) for name, value in at.items()}, levels):
            found.append(row["name"])
    where = corner + (f" at {levels_text(levels)}" if levels else "")
    if len(found) != 1:
        raise CrossingError(f"{len(found)} rows of {figure} run at {where} alone, expected one")
    return found[0]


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
    """report.json's configuration name and the items of its spec check as {item: (status, text)}."""
    try:
        report = json.loads(pathlib.Path(path).read_text())
    except FileNotFoundError:
        raise CrossingError(f"no such file: {path}") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise CrossingError(f"{path} is not valid JSON: {error}") from None
    try:
        items = report["checks"]["spec"]["items"]
    except (KeyError, TypeError):
        raise CrossingError(f"{path} has no spec check with items") from None
    if not isinstance(items, list) or not items:
        raise CrossingError(f"{path} has no spec items")
    found = {}
    for item in items:
        try:
            name, status, text = item["name"], item["status"], item["text"]
        except (KeyError, TypeError):
            raise CrossingError(f"{path} has a spec item without name, status and text: {item!r}") from None
        if not all(isinstance(field, str) for field in (name, status, text)):
            raise CrossingError(f"{path} has a spec item that is not text: {item!r}")
        if status not in STATUSES:
            raise CrossingError(f"{path} gives {name} the status {status!r}, not one of {', '.join(STATUSES)}")
        if name in found:
            raise CrossingError(f"{path} has two spec items {name}")
        found[name] = (status, text)
    return report.get("name"), found


def value_at(values, row, corner, levels=None, unit=None):
    """The one extracted value of a row at a corner and supply levels."""
    found = [entry for entry in values.get(row, [])
             if entry[0] == corner and same_levels(entry[1], levels or {})]
    where = corner + (f" at {levels_text(levels)}" if levels else "")
    if not found:
        raise CrossingError(f"no value of {row} at {where}")
    if len(values[row]) > 1:
        raise CrossingError(f"{len(values[row])} values of {row}, expected one at {where}")
    _, _, value, printed, netlist = found[0]
    if netlist != "layout":
        raise CrossingError(f"{row} at {where} comes from the {netlist}, not the extracted layout")
    if unit is not None and printed != unit:
        raise CrossingError(f"{row} at {where} is in {printed}, not {unit}")
    return value


# a block's entries

def planned(block):
    """(crossing, corner, supply levels) of every crossing row, and (crossing, reason) of those not run."""
    rows = [(words, corner, {}) for corner, words in CROSSING_CORNERS.items()]
    skipped = []
    unused = UNUSED[block]
    for lone, levels in supply_crossings():
        crossing = levels_text(levels)
        if lone in unused:
            skipped.append((crossing, unused[lone]))
            continue
        tied = {name: level for name, level in levels.items() if name not in unused}
        if any(same_levels(tied, earlier) for _, _, earlier in rows):
            continue
        untied = [name for name in SUPPLIES if name in unused]
        words = levels_text(tied) + (f", {' and '.join(untied)} not tied" if untied else "")
        rows += [(words, corner, tied) for corner in LOCKED_CORNERS]
    return rows, skipped


def entries_for(block, config, limits, values, items):
    """Every crossing of one block, with signoff's status and text for its row."""
    base = locked_row(limits)
    unit = base.get("unit", "")
    entries = [Entry(block, "copy of the locked limits", problem=problem) for problem in copy_problems(config, limits)]
    rows, skipped = planned(block)
    used = set()
    for crossing, corner, levels in rows:
        entry = Entry(block, crossing, corner)
        entries.append(entry)
        try:
            entry.row = row_at(config, base["figure"], corner, levels)
        except CrossingError as error:
            entry.problem = str(error)
            continue
        used.add(entry.row)
        if entry.row not in items:
            entry.problem = f"report.json has no item {entry.row}"
            continue
        entry.status, entry.text = items[entry.row]
        try:
            entry.figure = f"{value_at(values, entry.row, corner, levels, unit):g} {unit}"
        except CrossingError as error:
            entry.problem = str(error)
    entries += [Entry(block, crossing, status=NOT_RUN, text=reason) for crossing, reason in skipped]
    for name, (status, text) in items.items():
        if name not in used:
            entries.append(Entry(block, "item of the configuration", row=name, figure="-", status=status, text=text))
    return entries


def block_entries(block, out, run, configs=CONFIGS, limits_folder=LIMITS):
    """A block's entries, or one failed entry when its run or its outputs can't be read."""
    try:
        limits = load_toml(pathlib.Path(limits_folder) / f"{block}.limits.toml")
        config = load_toml(pathlib.Path(configs) / f"{block}.toml")
        folder = pathlib.Path(out) / block
        if run is None:
            raise CrossingError(f"{RECORD} holds no run of {block}")
        if run.get("returncode") not in (0, 1):
            raise CrossingError(f"signoff exited with {run.get('returncode')}; see {folder}.log")
        name, items = read_report(folder / "report.json")
        expected = config.get("name", block)
        if name != expected:
            raise CrossingError(f"{folder}/report.json is a run of {name}, not {expected}")
        values = read_values(folder / "spec" / "values.csv")
        return entries_for(block, config, limits, values, items)
    except CrossingError as error:
        return [Entry(block, "every crossing", problem=str(error))]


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


def escaped(words):
    return words.replace("|", r"\|")


def signoff_cell(entry):
    if entry.status == NOT_RUN:
        return f"not run ({entry.text})"
    cell = entry.status if entry.status == "pass" else f"**{entry.status or 'no status'}**"
    if entry.text:
        cell += f", {escaped(entry.text)}"
    if entry.problem:
        cell += f" (**failed** here: {escaped(entry.problem)})"
    return cell


def report_text(entries, record, blocks, config, command):
    minutes = sum(block["seconds"] for block in record["blocks"].values()) / 60
    lines = [
        f"<!-- Generated by `{command}`; edits are overwritten. -->",
        "# Block crossings",
        "",
        "The sign-off runs of the four drawn blocks (signoff/NAME.toml) hold each block's row at the locked corners, "
        "where process, passives, bipolars, temperature and supplies all move to the same end. "
        "Here each block's own bench is run where they move apart, from the extracted layouts. "
        "The configurations are crossings/NAME.toml. They copy the locked corners and the limit of the locked row, "
        "and give every crossing a row of its own at one corner, so signoff judges each crossing and reports it as an item of its spec check. "
        "They do not include the locked limits files, so CI's loop over signoff/ never reads them and a whole `signoff run` of them fails its lock check. "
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
        "Each combination is a row at each of tt, ss_hot, ss_cold and ff_cold. "
        "A supply that the bench does not tie to its block is left at each corner's own level, so one row stands for both of its ends. "
        "The combination in which that supply alone is at the other end is not run, because it is the same circuit as every supply at one end.",
        "",
        *supply_table(blocks),
        "",
        "## Results",
        "",
        "The status and the text of each row are signoff's own, as its report.json gives them for the spec check, and the figure is the row's value in spec/values.csv. "
        "A row marked failed here gave no figure or could not be read, so it counts against the block. "
        "The specification sets tail_dac's core power at tt only, and its rows at the other corners carry the same 14 mW for information.",
        "",
        "| Block | Crossing | Corner | Row | Figure | Signoff |",
        "|---|---|---|---|---|---|",
    ]
    for entry in entries:
        figure = entry.figure or ("not run" if entry.status == NOT_RUN else "no figure")
        lines.append(f"| {entry.block} | {entry.crossing} | {entry.corner or '-'} | {entry.row or '-'} | {figure} | {signoff_cell(entry)} |")
    counts = {status: sum(entry.status == status for entry in entries) for status in (*STATUSES, NOT_RUN)}
    failed = sum(entry.failed for entry in entries)
    lines += [
        "",
        f"Signoff gives {counts['pass']} items pass, {counts['fail']} fail and {counts['error']} error. "
        f"{failed} entries failed here and {counts[NOT_RUN]} crossings were not run.",
    ]
    for entry in entries:
        if entry.status == "fail":
            lines.append(f"signoff fails {entry.block}'s row {entry.row} ({entry.crossing}) with {entry.text}.")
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
    failed = [entry for entry in entries if entry.failed]
    misses = [entry for entry in entries if entry.status == "fail"]
    print(f"wrote {args.document}: {len(misses)} failing items from signoff, {len(failed)} entries failed here")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
