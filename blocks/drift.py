#!/usr/bin/env python3
"""Temperature drift of every band at 0.6 V tune, and the temperature window of the band that a search at 27 C picks."""

import argparse
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from blocks import tuning_sweep as sweep  # noqa: E402
from blocks.tuning_sweep import MeasureError, vcomeas  # noqa: E402

SCRIPT = "blocks/drift.py"
DOCUMENTS = {"extracted": ROOT / "doc" / "blocks" / "drift.md",
             "schematic": ROOT / "doc" / "blocks" / "drift_schematic.md"}
BUILD = ROOT / "build" / "drift"
CORNER = "tt"
TEMPS = (-40, 0, 27, 60, 90, 125)
SEARCH_TEMP = 27
TARGET_HZ = 79.5e9
SEARCH_BITS = (4, 2, 1)


# drift

def slope(temps, values):
    """Least-squares slope of values against temperature, per kelvin."""
    temps = np.asarray(temps, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(temps) != len(values):
        raise MeasureError("temperatures and values differ in number")
    if len(np.unique(temps)) < 2:
        raise MeasureError("a slope needs at least two temperatures")
    centred = temps - temps.mean()
    return float(np.sum(centred * (values - values.mean())) / np.sum(centred**2))


def local_slope(temps, values, at=SEARCH_TEMP):
    """Slope at one simulated temperature, from its neighbours on either side (one side at an end)."""
    order = np.argsort(temps)
    temps = np.asarray(temps, dtype=float)[order]
    values = np.asarray(values, dtype=float)[order]
    if len(temps) < 2:
        raise MeasureError("a slope needs at least two temperatures")
    matches = np.nonzero(np.isclose(temps, at))[0]
    if len(matches) != 1:
        raise MeasureError(f"no run at {at} C")
    index = int(matches[0])
    below = max(index - 1, 0)
    above = min(index + 1, len(temps) - 1)
    return float((values[above] - values[below]) / (temps[above] - temps[below]))


# search at one temperature

def search(centre, target=TARGET_HZ):
    """The band that the successive approximation from code 0 picks, and its steps.

    centre is {band: frequency at 0.6 V}. A bit is kept while the band stays above the
    target, because the frequency falls as the code rises.
    """
    missing = [band for band in sweep.BANDS if band not in centre]
    if missing:
        raise MeasureError(f"no 0.6 V frequency for band {', '.join(map(str, missing))}")
    code = 0
    steps = []
    for bit in SEARCH_BITS:
        trial = code | bit
        keep = centre[trial] > target
        steps.append((bit, trial, centre[trial], keep))
        if keep:
            code = trial
    return code, steps


# window

def window(temps, lows, highs, start=SEARCH_TEMP, target=TARGET_HZ):
    """Temperatures around start over which lows <= target <= highs, the edges linear between points.

    Returns None when the target is outside the range at start, else (lower end, upper end,
    what ends it below, what ends it above). An end is 'sweep end' when the range still holds
    the target at the last temperature run, 'bottom' when the band's lowest frequency rises
    above the target and 'top' when its highest falls below it.
    """
    order = np.argsort(temps)
    temps = np.asarray(temps, dtype=float)[order]
    lows = np.asarray(lows, dtype=float)[order]
    highs = np.asarray(highs, dtype=float)[order]
    matches = np.nonzero(np.isclose(temps, start))[0]
    if len(matches) != 1:
        raise MeasureError(f"no run at {start} C")
    index = int(matches[0])

    # room below the target for the bottom edge, above it for the top edge
    room = {"bottom": target - lows, "top": highs - target}
    if min(room["bottom"][index], room["top"][index]) < 0:
        return None

    ends = []
    for step in (-1, 1):
        here = index
        end, cause = temps[here], "sweep end"
        while 0 <= here + step < len(temps):
            after = here + step
            crossings = []
            for edge, margin in room.items():
                if margin[after] < 0:
                    fraction = margin[here] / (margin[here] - margin[after])
                    crossings.append((fraction, edge))
            if crossings:
                fraction, cause = min(crossings)
                end = temps[here] + fraction * (temps[after] - temps[here])
                break
            here = after
            end = temps[here]
        ends.append((float(end), cause))
    (lower, below), (upper, above) = ends
    return lower, upper, below, above


def check_temperature(solutions, temp):
    for number, (simulated, _) in enumerate(solutions, start=1):
        if abs(simulated - temp) > 1e-6:
            raise MeasureError(f"transient {number} ran at {simulated:g} C, not {temp:g} C")


# runs

def simulate(view, temps, jobs):
    settings = {"temp": temps}
    sweep.run_sim(sweep.sim_command(BUILD / view, [CORNER], settings, jobs, view))


def collect(view, temps):
    """{temperature: ({band: {vtune mV: frequency}}, run folder)}."""
    runs = sweep.run_folders(BUILD / view)
    results = {}
    for temp in temps:
        folder = sweep.pick(runs, corner=CORNER, temp=temp)
        solutions = sweep.run_log(folder)
        try:
            check_temperature(solutions, temp)
        except MeasureError as error:
            raise MeasureError(f"{sweep.shown(folder)}: {error}") from None
        results[temp] = (sweep.run_frequencies(folder), sweep.shown(folder))
    return results


# document

def temp_text(value):
    return f"{value:.0f} C" if abs(value - round(value)) < 0.05 else f"{value:.1f} C"


def report(results, view, temps, command):
    temps = sorted(temps)
    centre = {temp: {band: results[temp][0][band][sweep.CENTRE_MV] for band in sweep.BANDS} for temp in temps}
    ranges = {temp: vcomeas.band_ranges(results[temp][0]) for temp in temps}

    lines = [
        f"Generated by `{command}` from {sweep.VIEWS[view]}, do not edit.",
        "",
        "# Temperature drift",
        "",
        "The band search picks a band once, at the temperature where it runs, and after that only the tune voltage moves. "
        "If the die warms or cools afterwards, the band drifts, and 79.5 GHz must stay inside its 0.2 to 1.0 V range. "
        f"Here the tuning bench (benches/tuning.sp) is run at {CORNER} with the temperature set by `--at temp`, "
        "to give the drift of every band at 0.6 V tune and the temperatures over which the band picked at 27 C still holds 79.5 GHz.",
        "",
    ]
    if tuple(temps) != TEMPS:
        lines += [
            f"This is a partial sweep, at {sweep.joined(temp_text(temp) for temp in temps)} only. "
            f"`make drift` runs {sweep.joined(temp_text(temp) for temp in TEMPS)}.",
            "",
        ]

    header = " | ".join(f"{temp_text(temp)} (GHz)" for temp in temps)
    lines += [
        "## Drift at 0.6 V tune",
        "",
        "The least-squares drift is the slope of a straight line through every temperature. "
        "The drift at 27 C is the slope between the temperatures run on either side of it.",
        "",
        f"| Band | {header} | Drift, least squares (MHz/K) | Drift at 27 C (MHz/K) |",
        "|---|" + "---|" * (len(temps) + 2),
    ]
    for band in sweep.BANDS:
        values = [centre[temp][band] for temp in temps]
        cells = " | ".join(f"{value / 1e9:.3f}" for value in values)
        lines.append(f"| {band} | {cells} | {slope(temps, values) / 1e6:.1f} | "
                     f"{local_slope(temps, values) / 1e6:.1f} |")

    code, steps = search(centre[SEARCH_TEMP])
    lines += [
        "",
        "## Band found at 27 C",
        "",
        "The search starts from code 0 and tries bits 4, 2 and 1 in turn. "
        "It keeps a bit when that band's frequency at 0.6 V tune is still above 79.5 GHz, because the frequency falls as the code rises.",
        "",
        "| Bit | Code tried | At 0.6 V, 27 C (GHz) | Kept |",
        "|---|---|---|---|",
    ]
    for bit, trial, frequency, keep in steps:
        lines.append(f"| {bit} | {trial} | {frequency / 1e9:.3f} | {'yes' if keep else 'no'} |")
    lines += ["", f"The search at 27 C picks band {code}.", ""]

    holding = [band for band in sweep.BANDS if ranges[SEARCH_TEMP][band][0] <= TARGET_HZ <= ranges[SEARCH_TEMP][band][1]]
    lows = [ranges[temp][code][0] for temp in temps]
    highs = [ranges[temp][code][1] for temp in temps]
    found = window(temps, lows, highs)
    if not holding:
        lowest = min(low for low, _ in ranges[SEARCH_TEMP].values())
        highest = max(high for _, high in ranges[SEARCH_TEMP].values())
        lines.append(f"No band reaches 79.5 GHz at 27 C, because the bands run from {lowest / 1e9:.3f} to "
                     f"{highest / 1e9:.3f} GHz over 0.2 to 1.0 V, so there is no temperature window to give.")
    elif found is None:
        others = ("band " if len(holding) == 1 else "bands ") + sweep.joined(holding)
        lines.append(f"Band {code} does not hold 79.5 GHz over 0.2 to 1.0 V even at 27 C, so there is no temperature window to give. "
                     f"At 27 C, 79.5 GHz lies in {others}.")
    else:
        lower, upper, below, above = found
        causes = {"bottom": "its lowest frequency rises above 79.5 GHz",
                  "top": "its highest frequency falls below 79.5 GHz"}
        lines.append(f"Band {code} holds 79.5 GHz from {temp_text(lower)} to {temp_text(upper)}, "
                     "with the band edges interpolated linearly between the temperatures run.")
        for end, cause, side, extreme in ((lower, below, "cold", "coldest"), (upper, above, "hot", "hottest")):
            if cause == "sweep end":
                lines.append(f"At the {side} end the band still holds it at {temp_text(end)}, the {extreme} temperature run.")
            else:
                lines.append(f"At the {side} end, {temp_text(end)}, {causes[cause]}.")

    lines += [
        "",
        f"| Temperature | Band {code} lowest (GHz) | Band {code} highest (GHz) | Run folder |",
        "|---|---|---|---|",
    ]
    for temp in temps:
        low, high = ranges[temp][code]
        lines.append(f"| {temp_text(temp)} | {low / 1e9:.3f} | {high / 1e9:.3f} | {results[temp][1]} |")
    lines.append("")
    return "\n".join(lines)


# command line

def parse(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--view", choices=sorted(sweep.VIEWS), default="extracted")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="cores for signoff sim")
    parser.add_argument("--temps", default=",".join(map(str, TEMPS)), help="temperatures in C, with commas")
    parser.add_argument("--no-sim", action="store_true", help="read the runs of an earlier sweep")
    args = parser.parse_args(argv)
    try:
        args.temps = sorted({int(word) for word in args.temps.split(",") if word.strip()})
    except ValueError:
        parser.error(f"--temps must be whole degrees with commas, got {args.temps!r}")
    if SEARCH_TEMP not in args.temps or len(args.temps) < 2:
        parser.error(f"--temps must hold {SEARCH_TEMP} C, where the search runs, and one more temperature")
    if args.jobs < 1:
        parser.error("-j must be at least 1")
    return args


def canonical(args):
    argv = ["--view", args.view, "-j", str(args.jobs)]
    if tuple(args.temps) != TEMPS:
        argv.append("--temps=" + ",".join(map(str, args.temps)))
    if args.no_sim:
        argv.append("--no-sim")
    return sweep.script_command(SCRIPT, argv)


def main(argv=None):
    args = parse(argv)
    try:
        if not args.no_sim:
            simulate(args.view, args.temps, args.jobs)
        results = collect(args.view, args.temps)
        text = report(results, args.view, args.temps, canonical(args))
    except MeasureError as error:
        print(f"drift: {error}", file=sys.stderr)
        return 1
    sweep.write_document(DOCUMENTS[args.view], text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
