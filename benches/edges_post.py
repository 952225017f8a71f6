"""Range edges and weakest output power of the edges bench."""

import sys

import vcomeas

# (band, vtune in mV) of each point the deck writes
TOP_POINTS = ((0, 200), (0, 1000))
BOTTOM_POINTS = ((7, 200), (7, 600), (7, 1000))


def main(argv=None):
    folder = vcomeas.run_folder(argv, __doc__)

    points, failures = vcomeas.measure_points(folder, "edges", TOP_POINTS + BOTTOM_POINTS)
    if failures:
        for line in failures:
            print(f"edges_post: {line}", file=sys.stderr)
        print(f"edges_post: {len(failures)} points not measured, no figures", file=sys.stderr)
        return 1

    print(vcomeas.point_table(points))

    # Either tuning sense: the top is band 0's higher end, the bottom band 7's lowest point
    top = max(points[key]["frequency"] for key in TOP_POINTS)
    bottom = min(points[key]["frequency"] for key in BOTTOM_POINTS)
    margin = vcomeas.edge_margin(top, bottom)
    weakest = vcomeas.weakest_power(points)

    print(f"top {top / 1e9:.3f} GHz, bottom {bottom / 1e9:.3f} GHz")
    print(f"edge_margin_mhz = {margin / 1e6:.1f}")
    print(f"pout_min_dbm = {weakest:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
