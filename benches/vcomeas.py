"""Frequency, output power, band margins and start-up settle time of the VCO from ngspice waveforms."""

import argparse
import math
import os
import pathlib

import numpy as np

LOAD_OHM = 50.0
MIN_CYCLES = 20
# A tuning point starts near its settled swing, and its period settles within the first
# 0.2 ns of 0.6. The last 60 % keeps 20 whole cycles down to about 60 GHz.
SETTLED_FROM = 0.4
DEAD_AMPLITUDE_V = 0.1
COVERAGE_LOW_HZ = 77e9
COVERAGE_HIGH_HZ = 82e9


class MeasureError(Exception):
    pass


class DeadOscillator(MeasureError):
    pass


# Waveform files

def run_folder(argv, description):
    """The run folder of a post script: --dir, or else $SIGNOFF_DIR."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        parser.error("no run folder: give --dir or set SIGNOFF_DIR")
    return pathlib.Path(folder)


def read_wrdata(path, columns):
    """Read an ngspice wrdata file (wr_singlescale, wr_vecnames) into an array of shape (rows, columns)."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise MeasureError(f"{path}: empty file")

    header = lines[0].split()
    if not header or _is_number(header[0]):
        raise MeasureError(f"{path}: line 1 is not a header of vector names")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise MeasureError(f"{path}: line {number} has {len(fields)} fields, expected {columns}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not numeric: {line.strip()[:60]!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}: line {number} holds a value that is not finite")
        rows.append(values)

    if not rows:
        raise MeasureError(f"{path}: no data lines")
    data = np.array(rows)
    check_time_axis(data[:, 0], path)
    return data


def read_named(path):
    """A wrdata file as a dict of its columns by vector name."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    names = lines[0].split() if lines else []
    data = read_wrdata(path, len(names))
    return {name: data[:, index] for index, name in enumerate(names)}


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def check_time_axis(time, name="record", min_points=16):
    if len(time) < min_points:
        raise MeasureError(f"{name}: only {len(time)} time points")
    steps = np.diff(time)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0)) + 1
        raise MeasureError(f"{name}: time axis is not increasing at point {index} ({time[index]:.6e} s)")


# Crossings and amplitude

def rising_crossings(time, signal):
    """Rising zero crossings, linearly interpolated."""
    positive = signal >= 0
    index = np.nonzero(~positive[:-1] & positive[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 - v0 * (t1 - t0) / (v1 - v0)


def peak_amplitude(signal):
    return 0.5 * (np.max(signal) - np.min(signal))


def window(time, signal, start, stop):
    keep = (time >= start) & (time <= stop)
    return time[keep], signal[keep]


# Tuning point

def measure_frequency(time, vdiff, min_cycles=MIN_CYCLES):
    """Frequency from rising crossings over the last 60 % of the record.

    Returns (frequency, first crossing, last crossing, differential amplitude).
    """
    start = time[0] + SETTLED_FROM * (time[-1] - time[0])
    _, late = window(time, vdiff, start, time[-1])
    amplitude = peak_amplitude(late)
    if amplitude < DEAD_AMPLITUDE_V:
        raise DeadOscillator(
            f"oscillation is dead: differential amplitude {amplitude * 1e3:.1f} mV "
            f"after {start * 1e9:.3f} ns, under {DEAD_AMPLITUDE_V * 1e3:.0f} mV")

    crossings = rising_crossings(time, vdiff)
    crossings = crossings[crossings >= start]
    cycles = len(crossings) - 1
    if cycles < min_cycles:
        raise MeasureError(
            f"too few cycles: {max(cycles, 0)} whole cycles in the last "
            f"{(time[-1] - start) * 1e9:.3f} ns, need {min_cycles}")
    first, last = crossings[0], crossings[-1]
    return cycles / (last - first), first, last, amplitude


def fundamental(time, signal, frequency, start, stop):
    """Peak amplitude of the component at `frequency` over [start, stop], a whole number of periods.

    We integrate by the trapezoidal rule on ngspice's own time points. Resampling the
    record onto a uniform grid by linear interpolation instead reads about 0.01 dB low
    at 0.2 ps steps.
    """
    cycles = int(round((stop - start) * frequency))
    if cycles < 1 or abs((stop - start) * frequency - cycles) > 1e-6 * cycles:
        raise MeasureError("DFT window is not a whole number of periods")
    inner = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inner], [stop]))
    values = np.concatenate(([np.interp(start, time, signal)], signal[inner],
                             [np.interp(stop, time, signal)]))
    product = values * np.exp(-2j * np.pi * frequency * (points - start))
    integral = np.sum(0.5 * (product[1:] + product[:-1]) * np.diff(points))
    return 2.0 * abs(integral) / (stop - start)


def power_dbm(amplitude, load=LOAD_OHM):
    watts = amplitude**2 / (2.0 * load)
    if watts <= 0:
        return -math.inf
    return 10.0 * math.log10(watts / 1e-3)


def measure_point(data):
    """One tuning point from columns time, v(tp)-v(tn), v(outp), v(outn)."""
    time, vdiff = data[:, 0], data[:, 1]
    frequency, first, last, amplitude = measure_frequency(time, vdiff)
    powers = [power_dbm(fundamental(time, data[:, column], frequency, first, last))
              for column in (2, 3)]
    return {"frequency": frequency, "amplitude": amplitude,
            "pout_p": powers[0], "pout_n": powers[1]}


def measure_points(folder, prefix, keys, dead=None):
    """Tuning points from the files PREFIX_bBAND_vMV.dat of a run folder, and the reasons of those that fail.

    Where a list is given as dead, the keys whose oscillation died go there and not into the failures.
    """
    points, failures = {}, []
    for band, millivolts in keys:
        try:
            data = read_wrdata(pathlib.Path(folder) / f"{prefix}_b{band}_v{millivolts}.dat", columns=4)
            points[band, millivolts] = measure_point(data)
        except DeadOscillator as error:
            if dead is None:
                failures.append(f"band {band} vtune {millivolts / 1000:.1f} V: {error}")
            else:
                dead.append((band, millivolts))
        except MeasureError as error:
            failures.append(f"band {band} vtune {millivolts / 1000:.1f} V: {error}")
    return points, failures


def weakest_power(points):
    """The weaker output's power at the weakest point, dBm."""
    return min(min(point["pout_p"], point["pout_n"]) for point in points.values())


def point_table(points):
    lines = ["band  vtune    frequency     outp       outn       amplitude"]
    for (band, millivolts), point in sorted(points.items()):
        lines.append(f"{band:4d}  {millivolts / 1000:.1f} V  {point['frequency'] / 1e9:8.3f} GHz"
                     f"  {point['pout_p']:6.2f} dBm  {point['pout_n']:6.2f} dBm"
                     f"  {point['amplitude'] * 1e3:5.0f} mV")
    return "\n".join(lines)


# Band margins

def band_ranges(frequencies):
    """{band: {vtune: frequency}} to {band: (lowest, highest)}, whichever way the band tunes."""
    return {band: (min(points.values()), max(points.values()))
            for band, points in frequencies.items()}


def junctions(ranges):
    """Gaps and overlaps of the union of ranges, as (lower edge, upper edge, overlap).

    We sweep the ranges by their low edge against the highest edge reached so far,
    so that a range nested inside another gives no false gap.
    """
    ordered = sorted(ranges.values())
    reach = ordered[0][1]
    found = []
    for low, high in ordered[1:]:
        found.append((min(reach, low), max(reach, low), reach - low))
        reach = max(reach, high)
    return found


def coverage_margin(ranges, low_edge=COVERAGE_LOW_HZ, high_edge=COVERAGE_HIGH_HZ):
    lowest = min(low for low, _ in ranges.values())
    highest = max(high for _, high in ranges.values())
    margins = [low_edge - lowest, highest - high_edge]

    # A junction counts when any part of it lies inside the band
    for lower, upper, overlap in junctions(ranges):
        if lower < high_edge and upper > low_edge:
            margins.append(overlap)
    return min(margins)


def edge_margin(top, bottom, low_edge=COVERAGE_LOW_HZ, high_edge=COVERAGE_HIGH_HZ):
    """The smaller of how far the highest point lies above the high edge and the lowest below the low edge."""
    if not math.isfinite(top) or not math.isfinite(bottom) or top <= 0 or bottom <= 0:
        raise MeasureError(f"range ends must be finite frequencies, got {top!r} and {bottom!r}")
    return min(top - high_edge, low_edge - bottom)


def overlap_margin(ranges, centre):
    """How far each neighbouring code's centre frequency lies inside a band's range, worst case."""
    margins = []
    for band, (low, high) in ranges.items():
        for neighbour in (band - 1, band + 1):
            if neighbour in centre:
                frequency = centre[neighbour]
                margins.append(min(frequency - low, high - frequency))
    if not margins:
        raise MeasureError("no neighbouring band codes to compare")
    return min(margins)


# Start-up

def envelope(time, signal):
    """Peak of |signal| in every whole half cycle, refined by a parabola through the top three samples."""
    magnitude = np.abs(signal)
    positive = signal >= 0
    edges = np.nonzero(positive[1:] != positive[:-1])[0] + 1

    # The pieces before the first and after the last crossing are partial half cycles
    peak_times, peak_values = [], []
    for begin, end in zip(edges[:-1], edges[1:]):
        top = begin + int(np.argmax(magnitude[begin:end]))
        when, value = time[top], magnitude[top]
        if begin < top < end - 1:
            when, value = _vertex(time[top - 1:top + 2], magnitude[top - 1:top + 2], when, value)
        peak_times.append(when)
        peak_values.append(value)
    return np.array(peak_times), np.array(peak_values)


def _vertex(times, values, when, value):
    x0, x1, x2 = times - times[1]
    y0, y1, y2 = values
    slope_left = (y1 - y0) / (x1 - x0)
    slope_right = (y2 - y1) / (x2 - x1)
    curvature = (slope_right - slope_left) / (x2 - x0)
    if curvature >= 0:
        return when, value
    x = 0.5 * (x0 + x1) - slope_left / (2.0 * curvature)
    if not x0 <= x <= x2:
        return when, value
    return times[1] + x, y0 + slope_left * (x - x0) + curvature * (x - x0) * (x - x1)


def steady_amplitude(time, vdiff, start=1.0e-9, stop=2.0e-9, drift=0.02, min_half_cycles=2 * MIN_CYCLES):
    """Mean envelope of a run held at its operating point from the start, from start to stop.

    The two halves of the window must agree within drift, so that a run that is still moving
    can't stand in for the settled amplitude.
    """
    if time[-1] < stop * (1 - 1e-9):
        raise MeasureError(f"steady record ends at {time[-1] * 1e9:.3f} ns, before {stop * 1e9:.1f} ns")
    _, late = window(time, vdiff, start, stop)
    if np.max(np.abs(late)) < DEAD_AMPLITUDE_V:
        return float(np.max(np.abs(late)))

    peak_times, peaks = envelope(time, vdiff)
    middle = 0.5 * (start + stop)
    halves = [peaks[(peak_times >= start) & (peak_times < middle)],
              peaks[(peak_times >= middle) & (peak_times <= stop)]]
    if min(len(half) for half in halves) < min_half_cycles // 2:
        raise MeasureError(
            f"too few cycles in the steady record: {len(halves[0]) + len(halves[1])} half cycles "
            f"from {start * 1e9:.1f} to {stop * 1e9:.1f} ns, need {min_half_cycles}")
    first, second = (float(np.mean(half)) for half in halves)
    if abs(second - first) > drift * max(first, second):
        raise MeasureError(
            f"steady record still moving: {first * 1e3:.1f} mV then {second * 1e3:.1f} mV "
            f"from {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    return float(np.mean(np.concatenate(halves)))


def settle_time(time, vdiff, ramp_end, settled, window_start=2.5e-9, window_stop=3.0e-9,
                tolerance=0.1, min_amplitude=DEAD_AMPLITUDE_V, min_half_cycles=2 * MIN_CYCLES):
    """Time after the supply ramp from which the envelope stays within tolerance of settled.

    settled is the amplitude of the same circuit held at its operating point. Returns None when
    the oscillator has not started, either in that run or by the end of this record.
    """
    if time[-1] < window_stop * (1 - 1e-9):
        raise MeasureError(
            f"record ends at {time[-1] * 1e9:.3f} ns, before the end of the "
            f"{window_start * 1e9:.1f} to {window_stop * 1e9:.1f} ns window")
    if time[0] > ramp_end:
        raise MeasureError(f"record starts at {time[0] * 1e9:.3f} ns, after the ramp end")
    if settled < min_amplitude:
        return None

    # A record without swing has no half cycles to count
    _, late = window(time, vdiff, window_start, window_stop)
    if np.max(np.abs(late)) < min_amplitude:
        return None

    peak_times, peaks = envelope(time, vdiff)
    inside = (peak_times >= window_start) & (peak_times <= window_stop)
    if np.count_nonzero(inside) < min_half_cycles:
        raise MeasureError(
            f"too few cycles: {np.count_nonzero(inside)} half cycles from "
            f"{window_start * 1e9:.1f} to {window_stop * 1e9:.1f} ns, need {min_half_cycles}")
    if np.mean(peaks[inside]) < min_amplitude:
        return None

    outside = (np.abs(peaks - settled) > tolerance * settled) & (peak_times > ramp_end)
    if not np.any(outside):
        return 0.0
    last = int(np.nonzero(outside)[0][-1])

    # Interpolate to where the envelope enters the band
    entry = peak_times[last]
    if last + 1 < len(peaks):
        bound = settled * (1 + tolerance if peaks[last] > settled else 1 - tolerance)
        step = peaks[last + 1] - peaks[last]
        if step != 0:
            fraction = min(max((bound - peaks[last]) / step, 0.0), 1.0)
            entry += fraction * (peak_times[last + 1] - peak_times[last])
    return max(entry - ramp_end, 0.0)
