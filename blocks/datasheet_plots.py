#!/usr/bin/env python3
"""The datasheet's plots, from recorded tuning, start-up and model runs."""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
for path in (ROOT, ROOT / "benches"):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))

import model  # noqa: E402
import vcomeas  # noqa: E402

BANDS = range(8)
TUNES_MV = (200, 600, 1000)
TUNING_CORNERS = ("tt", "ss_hot", "ff_cold")
MODEL_CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
SIZE = (6.4, 3.6)
DPI = 90


class PlotError(RuntimeError):
    pass


def corner_folder(root, corner):
    """The one run folder under root whose name is the corner, or starts with it and a parameter."""
    root = pathlib.Path(root)
    matches = [path for path in root.iterdir() if path.is_dir()
               and (path.name == corner or path.name.startswith(corner + "_p"))] if root.is_dir() else []
    if len(matches) != 1:
        raise PlotError(f"{root}: expected one run folder of corner {corner}, found {len(matches)}")
    return matches[0]


def tuning_points(folder):
    keys = [(band, millivolts) for band in BANDS for millivolts in TUNES_MV]
    points, failures = vcomeas.measure_points(folder, "tuning", keys)
    if failures:
        raise PlotError(f"{folder}: " + "; ".join(failures))
    return points


def plot_tuning(tuning_root, out):
    figure, axes = plt.subplots(1, len(TUNING_CORNERS), figsize=(9.6, 3.6), sharey=True)
    powers = {}
    for axis, corner in zip(axes, TUNING_CORNERS):
        points = tuning_points(corner_folder(tuning_root, corner))
        for band in BANDS:
            axis.plot([mv / 1000 for mv in TUNES_MV], [points[band, mv]["frequency"] / 1e9 for mv in TUNES_MV],
                      marker="o", markersize=3, label=f"band {band}")
        axis.axhspan(77, 82, color="0.9", zorder=0)
        axis.set_title(corner)
        axis.set_xlabel("vtune (V)")
        axis.grid(True, linewidth=0.3)
        powers[corner] = [min(points[band, 600]["pout_p"], points[band, 600]["pout_n"]) for band in BANDS]
    axes[0].set_ylabel("frequency (GHz)")
    axes[-1].legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(out / "tuning.png", dpi=DPI)
    plt.close(figure)

    figure, axis = plt.subplots(figsize=SIZE)
    for corner, values in powers.items():
        axis.plot(list(BANDS), values, marker="o", label=corner)
    axis.axhline(-12, color="k", linestyle="--", linewidth=0.8, label="-12 dBm")
    axis.set_xlabel("band code")
    axis.set_ylabel("output power a side at 0.6 V (dBm)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "output_power.png", dpi=DPI)
    plt.close(figure)


def plot_startup(startup_folder, out):
    data = vcomeas.read_wrdata(pathlib.Path(startup_folder) / "startup.dat", columns=2)
    held = vcomeas.read_wrdata(pathlib.Path(startup_folder) / "steady.dat", columns=2)
    settled = vcomeas.steady_amplitude(held[:, 0], held[:, 1])
    times, peaks = vcomeas.envelope(data[:, 0], data[:, 1])
    if len(times) < 10:
        raise PlotError(f"{startup_folder}: too few half cycles for an envelope")
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(data[:, 0] * 1e9, data[:, 1], linewidth=0.3, color="0.6")
    axis.plot(times * 1e9, peaks, color="C0", label="envelope")
    for bound in (0.9, 1.1):
        axis.axhline(bound * settled, color="C3", linewidth=0.6, linestyle="--")
    axis.axvline(1.7, color="0.3", linewidth=0.6, linestyle=":")
    axis.set_title(f"start-up, run {pathlib.Path(startup_folder).name}, dashed: 10 % of the held amplitude",
                   fontsize=9)
    axis.set_xlabel("time from the start of the supply ramp (ns)")
    axis.set_ylabel("v(tp) - v(tn) (V)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "startup.png", dpi=DPI)
    plt.close(figure)


def model_against_core(folder):
    folder = pathlib.Path(folder)
    log = folder / "model.log"
    if not log.is_file():
        raise PlotError(f"{log}: no such file")
    table, _, _ = model.read_model_output(log.read_text())
    core = model.core_frequencies(folder)
    return [table[band, model.CENTRE_MV] for band in BANDS], [core[band] for band in BANDS]


def plot_model(model_root, out):
    figure, axis = plt.subplots(figsize=SIZE)
    for index, corner in enumerate(MODEL_CORNERS):
        folder = pathlib.Path(model_root) / f"model_{corner}" / "spec" / "model" / corner
        predicted, measured = model_against_core(folder)
        axis.plot(list(BANDS), np.array(measured) / 1e9, marker="o", color=f"C{index}", label=f"{corner} core")
        axis.plot(list(BANDS), np.array(predicted) / 1e9, linestyle="--", color=f"C{index}", label=f"{corner} model")
    axis.set_xlabel("band code")
    axis.set_ylabel("frequency at 0.6 V tune (GHz)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(out / "model.png", dpi=DPI)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tuning", required=True, help="folder of the tuning bench's corner run folders")
    parser.add_argument("--startup", required=True, help="run folder of one start-up bench run")
    parser.add_argument("--model", required=True, help="folder of the model bench runs, model_<corner>/")
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots"))
    args = parser.parse_args(argv)
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        plot_tuning(args.tuning, out)
        plot_startup(args.startup, out)
        plot_model(args.model, out)
    except (PlotError, vcomeas.MeasureError, model.ModelError, OSError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
