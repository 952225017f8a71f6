"""Sweeps of the tuning bench through signoff sim, and the figures each run leaves behind."""

import math
import os
import pathlib
import re
import shlex
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
for path in (ROOT, ROOT / "benches"):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))

import vcomeas  # noqa: E402
from tools import kitsim  # noqa: E402
from vcomeas import MeasureError  # noqa: E402

SIGNOFF = os.environ.get("SIGNOFF", "signoff")
CONFIG = "signoff/baobab_tank.toml"
BENCH = "tuning"
BANDS = range(8)
VTUNE_MV = (200, 600, 1000)
CENTRE_MV = 600
FIGURES = ("coverage_margin_mhz", "overlap_margin_mhz", "pout_min_dbm")
LOCKED_CORNERS = tuple(kitsim.corners())
VIEWS = {
    "extracted": "the extracted layouts of the four drawn blocks (the signoff sim default)",
    "schematic": "the schematics of every block (signoff sim --schematic)",
}

TITLE = re.compile(r"^\* run at (\S+), ")
PARAM = re.compile(r"([A-Za-z_]\w*)\s*=\s*(\{[^}]*\}|[^\s{}]+)")
ANALYSIS_TEMP = re.compile(r"^Doing analysis at TEMP = (\S+)")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S*)\s*$")


# command lines

def sim_command(out, corners, settings, jobs, view):
    """signoff sim of the tuning bench, one --at a parameter, no mismatch samples."""
    if view not in VIEWS:
        raise MeasureError(f"unknown view {view!r}, expected one of {sorted(VIEWS)}")
    command = [SIGNOFF, "sim", CONFIG, BENCH, "--corner", ",".join(corners),
               "--samples", "0", "-j", str(jobs), "--out", str(shown(out))]
    for name, values in settings.items():
        command += ["--at", f"{name}=" + ",".join(str(value) for value in values)]
    if view == "schematic":
        command.append("--schematic")
    return command


def run_sim(command):
    """Run signoff sim. Exit 1 only says that a row missed or a run gave no value, and every
    run is checked again when it is read, so only another exit fails here."""
    print("$ " + shlex.join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT)
    if result.returncode not in (0, 1):
        out = command[command.index("--out") + 1] if "--out" in command else "the run folder"
        raise MeasureError(f"signoff sim exited with {result.returncode}; see the run logs under {out}")


def shown(path, root=ROOT):
    """A path relative to the project where it lies inside it."""
    path = pathlib.Path(path)
    return path.relative_to(root) if path.is_relative_to(root) else path


def joined(items):
    """1, 2 and 3."""
    items = [str(item) for item in items]
    if not items:
        raise MeasureError("nothing to list")
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def script_command(script, argv):
    return shlex.join(["python3", script, *argv])


# run folders

def deck_settings(text):
    """Corner, temperature and parameters of a run's deck, the last definition of each winning as in ngspice."""
    lines = text.splitlines()
    title = TITLE.match(lines[0]) if lines else None
    if not title:
        raise MeasureError("the deck has no signoff title line '* run at CORNER, ...'")
    settings = {"corner": title.group(1)}
    depth = 0
    for line in lines[1:]:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()

        # a subcircuit's own .param lines are local to it
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
        elif depth:
            continue
        elif keyword == ".temp" and len(words) == 2:
            settings["temp"] = _number(words[1], line)
        elif keyword == ".param":
            rest = line.split(None, 1)[1] if len(words) > 1 else ""
            pairs = PARAM.findall(rest)
            if not pairs or PARAM.sub("", rest).strip():
                raise MeasureError(f"garbled .param line: {line[:80]!r}")
            for name, value in pairs:
                if not value.startswith("{"):
                    settings[name.lower()] = _number(value, line)
    if "temp" not in settings:
        raise MeasureError("the deck has no .temp line")
    return settings


def _number(text, line):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"not a number in {line[:80]!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"not a finite number in {line[:80]!r}")
    return value


def folder_corner(name, corners):
    """The corner of a signoff run folder, named CORNER or CORNER_SETTINGS.

    The deck's title gives only the process (ss for both ss_hot and ss_cold), so the folder decides.
    """
    for corner in sorted(corners, key=len, reverse=True):
        if name == corner or name.startswith(corner + "_"):
            return corner
    raise MeasureError(f"run folder {name!r} names none of the corners {', '.join(sorted(corners))}")


def run_folders(out, corners=None):
    """{run folder: deck settings} for every run of the bench under a signoff sim --out folder."""
    corners = list(corners or LOCKED_CORNERS)
    base = pathlib.Path(out) / "spec" / BENCH
    folders = sorted(path for path in base.glob("*") if path.is_dir()) if base.is_dir() else []
    if not folders:
        raise MeasureError(f"no runs of {BENCH} under {shown(out)}")
    found = {}
    for folder in folders:
        deck = folder / "run.sp"
        if not deck.is_file():
            raise MeasureError(f"{folder}: no run.sp")
        try:
            settings = deck_settings(deck.read_text(errors="replace"))
            settings["corner"] = folder_corner(folder.name, corners)
        except MeasureError as error:
            raise MeasureError(f"{deck}: {error}") from None
        found[folder] = settings
    return found


def pick(runs, **wanted):
    """The one run folder whose settings match every wanted value."""
    matches = [folder for folder, settings in runs.items()
               if all(_same(settings.get(name), value) for name, value in wanted.items())]
    described = ", ".join(f"{name} {value}" for name, value in wanted.items())
    if not matches:
        raise MeasureError(f"no run at {described}")
    if len(matches) > 1:
        raise MeasureError(f"{len(matches)} runs at {described}: {', '.join(str(path) for path in matches)}")
    return matches[0]


def _same(setting, value):
    if setting is None or isinstance(value, str) or isinstance(setting, str):
        return setting == value
    return math.isclose(setting, value, abs_tol=1e-9)


# figures of one run

def printed_figures(text, names=FIGURES):
    """The 'name = number' lines of a post log, each of the wanted names exactly once."""
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        if name in found:
            raise MeasureError(f"line {number}: {name} printed twice")
        found[name] = _number(match.group(2), line)
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"no figure {', '.join(missing)}")
    return found


def run_figures(folder):
    log = pathlib.Path(folder) / "post.log"
    if not log.is_file():
        raise MeasureError(f"{folder}: no post.log, so the run did not finish")
    try:
        return printed_figures(log.read_text(errors="replace"))
    except MeasureError as error:
        raise MeasureError(f"{log}: {error}") from None


def initial_solutions(text):
    """(temperature, {node: volts}) of every transient in an ngspice log, from its initial solution tables."""
    lines = text.splitlines()
    found = []
    temp = None
    index = 0
    while index < len(lines):
        line = lines[index]
        match = ANALYSIS_TEMP.match(line)
        if match:
            temp = _number(match.group(1), line)
        elif line.strip() == "Initial Transient Solution":
            while index < len(lines) and lines[index].split()[:1] != ["Node"]:
                index += 1
            nodes = {}
            index += 2
            while index < len(lines) and lines[index].strip():
                fields = lines[index].split()
                if len(fields) != 2:
                    raise MeasureError(f"log line {index + 1} is not a node and a voltage: {lines[index][:60]!r}")
                nodes[fields[0]] = _number(fields[1], lines[index])
                index += 1
            if temp is None or not nodes:
                raise MeasureError(f"log line {index + 1}: an initial solution without its analysis or nodes")
            found.append((temp, nodes))
        index += 1
    return found


def run_log(folder):
    """The initial solutions of a run's ngspice log, one for each tuning point."""
    log = pathlib.Path(folder) / "run.log"
    if not log.is_file():
        raise MeasureError(f"{folder}: no run.log")
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if line.lstrip().lower().startswith("error")]
    if errors:
        raise MeasureError(f"{log}: ngspice error: {errors[0].strip()[:80]}")
    solutions = initial_solutions(text)
    expected = len(BANDS) * len(VTUNE_MV)
    if len(solutions) != expected:
        raise MeasureError(f"{log}: {len(solutions)} transients, expected {expected}")
    return solutions


def run_points(folder):
    """({(band, vtune mV): point}, [(band, vtune mV) where the oscillation died]) of one run.

    A dead point is a result of the circuit and is returned; any other failure raises.
    """
    keys = [(band, millivolts) for band in BANDS for millivolts in VTUNE_MV]
    dead = []
    points, failures = vcomeas.measure_points(folder, "tuning", keys, dead=dead)
    if failures:
        raise MeasureError(f"{shown(folder)}: {len(failures)} points not measured, first: {failures[0]}")
    return points, dead


def run_frequencies(folder):
    """{band: {vtune mV: frequency}} of one run, from its wrdata files; every point must oscillate."""
    points, dead = run_points(folder)
    if dead:
        band, millivolts = dead[0]
        raise MeasureError(f"{shown(folder)}: {len(dead)} points do not oscillate, first band {band} "
                           f"vtune {millivolts / 1000:.1f} V")
    return {band: {millivolts: points[band, millivolts]["frequency"] for millivolts in VTUNE_MV}
            for band in BANDS}


def write_document(document, text):
    document.parent.mkdir(parents=True, exist_ok=True)
    document.write_text(text)
    print(text)
    print(f"wrote {shown(document)}")
