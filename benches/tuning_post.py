"""Frequency, output power and band margins of the tuning bench."""

import argparse
import os
import pathlib
import sys

import vcomeas

BANDS = range(8)
VTUNE_MV = (200, 600, 1000)
CENTRE_MV = 600


def parse_args(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        parser.error("no run folder: give --dir or set SIGNOFF_DIR")
    return pathlib.Path(folder)


def main(argv=None):
    folder = parse_args(argv)

    points, failures = {}, []
    for band in BANDS:
        for millivolts in VTUNE_MV:
            name = f"tuning_b{band}_v{millivolts}.dat"
            try:
                data = vcomeas.read_wrdata(folder / name, columns=4)
                points[band, millivolts] = vcomeas.measure_point(data)
            except vcomeas.MeasureError as error:
                failures.append(f"band {band} vtune {millivolts / 1000:.1f} V: {error}")

    if failures:
        for line in failures:
            print(f"tuning_post: {line}", file=sys.stderr)
        print(f"tuning_post: {len(failures)} of {len(BANDS) * len(VTUNE_MV)} points "
              f"not measured, no figures", file=sys.stderr)
        return 1

    # Table of points
    print("band  vtune    frequency     outp       outn       amplitude")
    for (band, millivolts), point in sorted(points.items()):
        print(f"{band:4d}  {millivolts / 1000:.1f} V  {point['frequency'] / 1e9:8.3f} GHz"
              f"  {point['pout_p']:6.2f} dBm  {point['pout_n']:6.2f} dBm"
              f"  {point['amplitude'] * 1e3:5.0f} mV")

    frequencies = {band: {mv: points[band, mv]["frequency"] for mv in VTUNE_MV} for band in BANDS}
    ranges = vcomeas.band_ranges(frequencies)
    centre = {band: frequencies[band][CENTRE_MV] for band in BANDS}

    print("band ranges:")
    for band, (low, high) in sorted(ranges.items()):
        print(f"  band {band}  {low / 1e9:.3f} to {high / 1e9:.3f} GHz")
    for lower, upper, overlap in vcomeas.junctions(ranges):
        kind = "overlap" if overlap >= 0 else "gap"
        print(f"  {kind} {lower / 1e9:.3f} to {upper / 1e9:.3f} GHz, {abs(overlap) / 1e6:.1f} MHz")

    coverage = vcomeas.coverage_margin(ranges)
    overlap = vcomeas.overlap_margin(ranges, centre)
    weakest = min(min(point["pout_p"], point["pout_n"]) for point in points.values())

    print(f"coverage_margin_mhz = {coverage / 1e6:.1f}")
    print(f"overlap_margin_mhz = {overlap / 1e6:.1f}")
    print(f"pout_min_dbm = {weakest:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
