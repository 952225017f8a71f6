"""Frequency, output power and band margins of the tuning bench."""

import sys

import vcomeas

BANDS = range(8)
VTUNE_MV = (200, 600, 1000)
CENTRE_MV = 600


def main(argv=None):
    folder = vcomeas.run_folder(argv, __doc__)

    keys = [(band, millivolts) for band in BANDS for millivolts in VTUNE_MV]
    points, failures = vcomeas.measure_points(folder, "tuning", keys)

    if failures:
        for line in failures:
            print(f"tuning_post: {line}", file=sys.stderr)
        print(f"tuning_post: {len(failures)} of {len(BANDS) * len(VTUNE_MV)} points "
              f"not measured, no figures", file=sys.stderr)
        return 1

    print(vcomeas.point_table(points))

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
    weakest = vcomeas.weakest_power(points)

    print(f"coverage_margin_mhz = {coverage / 1e6:.1f}")
    print(f"overlap_margin_mhz = {overlap / 1e6:.1f}")
    print(f"pout_min_dbm = {weakest:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
