"""Band chosen by the search in the whole-circuit run, and how well its tune range holds 79.5 GHz."""

import math
import pathlib
import re
import sys

import numpy as np

import vcomeas

TARGET_HZ = 79.5e9
LOG_NAME = "tester.log"
WAVE_NAME = "whole_circuit.dat"
SEARCH_TUNE_MV = 600
RANGE_TUNE_MV = (200, 1000)
BITS = 3
# The tester sees an edge through the comparator bridge (1 ps) on the next accepted time
# point (at most 0.1 ps later), so its time must lie at most this far after our crossing.
EDGE_LAG_S = 2e-12
# Time points limit the tester to about 0.1 ps an edge, some 60 MHz over 20 periods.
AGREEMENT = 2e-3

WINDOW = re.compile(
    r"(?P<phase>search|range) code (?P<code>[0-7]) tune_mv (?P<tune>\d+) periods (?P<periods>\d+)"
    r" first_s (?P<first>\S+) last_s (?P<last>\S+) frequency_hz (?P<frequency>\S+) cmp (?P<cmp>[01])")
FINISHED = re.compile(r"finished code (?P<code>[0-7])")


def read_log(path):
    """The tester's windows and the code that it saw at the end."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise vcomeas.MeasureError(f"{path}: no such file")
    windows, final = [], None
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.strip():
            continue
        if final is not None:
            raise vcomeas.MeasureError(f"{path}: line {number} follows the finished line")
        match = WINDOW.fullmatch(line.strip())
        if match:
            try:
                first, last, frequency = (float(match[name]) for name in ("first", "last", "frequency"))
            except ValueError:
                raise vcomeas.MeasureError(f"{path}: line {number} is not numeric: {line.strip()[:60]!r}") from None
            if not all(math.isfinite(value) for value in (first, last, frequency)) or last <= first:
                raise vcomeas.MeasureError(f"{path}: line {number} holds an empty or unreadable window")
            windows.append({"phase": match["phase"], "code": int(match["code"]), "tune_mv": int(match["tune"]),
                            "periods": int(match["periods"]), "first": first, "last": last,
                            "tester_hz": frequency, "cmp": int(match["cmp"])})
            continue
        match = FINISHED.fullmatch(line.strip())
        if match:
            final = int(match["code"])
            continue
        raise vcomeas.MeasureError(f"{path}: line {number} is not a tester line: {line.strip()[:60]!r}")
    if final is None:
        raise vcomeas.MeasureError(f"{path}: no finished line, so the search and the range checks did not end in the run")
    return windows, final


def crossing_before(crossings, when, name):
    """Our rising crossing that the tester saw at `when`."""
    earlier = crossings[crossings <= when]
    if len(earlier) == 0 or when - earlier[-1] > EDGE_LAG_S:
        raise vcomeas.MeasureError(f"{name}: no rising crossing of the tank within "
                                   f"{EDGE_LAG_S * 1e12:.0f} ps before {when * 1e9:.4f} ns")
    return earlier[-1]


def measure_window(time, vdiff, window, crossings):
    """Frequency over the tester's window from our own interpolated crossings."""
    name = f"{window['phase']} window, code {window['code']} at {window['tune_mv'] / 1000:.1f} V"
    if window["first"] < time[0] or window["last"] > time[-1]:
        raise vcomeas.MeasureError(f"{name}: window lies outside the record")
    first = crossing_before(crossings, window["first"], name)
    last = crossing_before(crossings, window["last"], name)
    cycles = int(np.count_nonzero((crossings > first) & (crossings <= last)))
    if cycles != window["periods"]:
        raise vcomeas.MeasureError(f"{name}: {cycles} periods between the tester's edges, "
                                   f"it counted {window['periods']}")
    _, inside = vcomeas.window(time, vdiff, first, last)
    amplitude = vcomeas.peak_amplitude(inside)
    if amplitude < vcomeas.DEAD_AMPLITUDE_V:
        raise vcomeas.MeasureError(f"{name}: differential amplitude {amplitude * 1e3:.1f} mV")
    frequency = cycles / (last - first)
    if abs(window["tester_hz"] - frequency) > AGREEMENT * frequency:
        raise vcomeas.MeasureError(f"{name}: tester read {window['tester_hz'] / 1e9:.3f} GHz, "
                                   f"the record {frequency / 1e9:.3f} GHz")
    return frequency


def expected_codes(answers):
    """Codes that a successive approximation from code 4 applies for the given answers."""
    codes, code = [], 1 << (BITS - 1)
    for bit, answer in zip(range(BITS - 1, -1, -1), answers):
        codes.append(code)
        if not answer:
            code &= ~(1 << bit)
        if bit:
            code |= 1 << (bit - 1)
    return codes, code


def range_margin(frequencies, target=TARGET_HZ):
    """How far the target lies inside the range of the given frequencies, negative outside."""
    return min(max(frequencies) - target, target - min(frequencies))


def evaluate(folder):
    folder = pathlib.Path(folder)
    windows, final = read_log(folder / LOG_NAME)
    record = vcomeas.read_named(folder / WAVE_NAME)
    if "time" not in record or "vd" not in record:
        raise vcomeas.MeasureError(f"{folder / WAVE_NAME}: needs the columns time and vd")
    time, vdiff = record["time"], record["vd"]
    crossings = vcomeas.rising_crossings(time, vdiff)

    search = [window for window in windows if window["phase"] == "search"]
    ranges = [window for window in windows if window["phase"] == "range"]
    if len(search) != BITS or any(window["tune_mv"] != SEARCH_TUNE_MV for window in search):
        raise vcomeas.MeasureError(f"expected {BITS} search windows at {SEARCH_TUNE_MV} mV, "
                                   f"found {len(search)}")
    if sorted(window["tune_mv"] for window in ranges) != sorted(RANGE_TUNE_MV):
        raise vcomeas.MeasureError("expected one range window at each of 200 and 1000 mV")
    if any(window["code"] != final for window in ranges):
        raise vcomeas.MeasureError(f"a range window was not timed on the final code {final}")

    for window in windows:
        window["frequency"] = measure_window(time, vdiff, window, crossings)

    # the loop must have followed the tester's answers
    codes, chosen = expected_codes([window["cmp"] for window in search])
    applied = [window["code"] for window in search]
    if applied != codes or chosen != final:
        raise vcomeas.MeasureError(f"the search applied codes {applied} and ended on {final}, "
                                   f"the answers give {codes} and {chosen}")

    return {"search": search, "ranges": ranges, "final": final,
            "margin": range_margin([window["frequency"] for window in ranges])}


def main(argv=None):
    folder = vcomeas.run_folder(argv, __doc__)
    try:
        result = evaluate(folder)
    except vcomeas.MeasureError as error:
        print(f"whole_circuit_post: {error}", file=sys.stderr)
        return 1

    print("window  code  vtune  frequency    tester       cmp  from")
    for window in result["search"] + result["ranges"]:
        print(f"{window['phase']:<6}  {window['code']:4d}  {window['tune_mv'] / 1000:.1f} V"
              f"  {window['frequency'] / 1e9:8.3f} GHz  {window['tester_hz'] / 1e9:8.3f} GHz"
              f"  {window['cmp']:3d}  {window['first'] * 1e9:.3f} ns")
    low = min(window["frequency"] for window in result["ranges"])
    high = max(window["frequency"] for window in result["ranges"])
    print(f"final_band = {result['final']}")
    print(f"band {result['final']} runs from {low / 1e9:.3f} to {high / 1e9:.3f} GHz over 0.2 to 1.0 V")
    print(f"margin_mhz = {result['margin'] / 1e6:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
