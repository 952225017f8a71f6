"""Start-up settle time of the VCO after the supply ramp, against the amplitude of a held run."""

import argparse
import os
import pathlib
import sys

import vcomeas


def parse_args(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--ramp-end-ns", type=float, default=0.2,
                        help="end of the supply ramp (default 0.2)")
    args = parser.parse_args(argv)
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        parser.error("no run folder: give --dir or set SIGNOFF_DIR")
    if args.ramp_end_ns < 0:
        parser.error("--ramp-end-ns must not be negative")
    return pathlib.Path(folder), args.ramp_end_ns * 1e-9


def main(argv=None):
    folder, ramp_end = parse_args(argv)

    # startup.dat is the ramped run, steady.dat the same deck held at its operating point
    try:
        steady = vcomeas.read_wrdata(folder / "steady.dat", columns=2)
        settled = vcomeas.steady_amplitude(steady[:, 0], steady[:, 1])
        data = vcomeas.read_wrdata(folder / "startup.dat", columns=2)
        settle = vcomeas.settle_time(data[:, 0], data[:, 1], ramp_end, settled)
    except vcomeas.MeasureError as error:
        print(f"startup_post: {error}", file=sys.stderr)
        return 1

    # A dead oscillator must read as not measured, never as settled
    if settle is None:
        print(f"oscillator has not started: settled amplitude {settled * 1e3:.1f} mV differential, "
              f"or no swing over {vcomeas.DEAD_AMPLITUDE_V * 1e3:.0f} mV at the end of the ramped run, "
              "no settle time")
        return 0

    print(f"settled amplitude {settled * 1e3:.1f} mV differential, held run from 1.0 to 2.0 ns")
    print(f"settle_ns = {settle * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
