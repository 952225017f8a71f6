"""Range edges and weakest output power of the edges bench."""

import argparse
import os
import pathlib
import sys

import vcomeas

# (band, vtune in mV) of each point the deck writes
TOP_POINTS = ((0, 200), (0, 1000))
BOTTOM_POINTS = ((7, 200), (7, 600), (7, 1000))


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
    for band, millivolts in TOP_POINTS + BOTTOM_POINTS:
        try:
            data = vcomeas.read_wrdata(folder / f"edges_b{band}_v{millivolts}.dat", columns=4)
            points[band, millivolts] = vcomeas.measure_point(data)
        except vcomeas.MeasureError as error:
            failures.append(f"band {band} vtune {millivolts / 1000:.1f} V: {error}")
    if failures:
        for line in failures:
            print(f"edges_post: {line}", file=sys.stderr)
        print(f"edges_post: {len(failures)} points not measured, no figures", file=sys.stderr)
        return 1

    print("band  vtune    frequency     outp       outn")
    for (band, millivolts), point in sorted(points.items()):
        print(f"{band:4d}  {millivolts / 1000:.1f} V  {point['frequency'] / 1e9:8.3f} GHz"
              f"  {point['pout_p']:6.2f} dBm  {point['pout_n']:6.2f} dBm")

    # Either tuning sense: the top is band 0's higher end, the bottom band 7's lowest point
    top = max(points[key]["frequency"] for key in TOP_POINTS)
    bottom = min(points[key]["frequency"] for key in BOTTOM_POINTS)
    margin = vcomeas.edge_margin(top, bottom)
    weakest = min(min(point["pout_p"], point["pout_n"]) for point in points.values())

    print(f"top {top / 1e9:.3f} GHz, bottom {bottom / 1e9:.3f} GHz")
    print(f"edge_margin_mhz = {margin / 1e6:.1f}")
    print(f"pout_min_dbm = {weakest:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
