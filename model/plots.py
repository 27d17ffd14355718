"""PNG plots of the recorded temperature sweep and of the model's trimmed error over seeds."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from .records import RecordError  # noqa: E402
from .seeds import read_errors  # noqa: E402
from .sweep import read_table  # noqa: E402


def sweep_plot(table, path):
    figure, axis = plt.subplots(figsize=(6.4, 4.2))
    for corner, (temps, transistor, model) in table.items():
        line, = axis.plot(temps, transistor, "o", markersize=4, label=f"{corner}, transistors")
        axis.plot(temps, model, "-", color=line.get_color(), linewidth=1, label=f"{corner}, model")
    axis.set_xlabel("temperature (°C)")
    axis.set_ylabel("clk_out (MHz)")
    axis.set_title("TFC clock at mid trim codes")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def seeds_plot(temps, errors, path):
    figure, axis = plt.subplots(figsize=(6.4, 4.2))
    for seed, error in errors.items():
        axis.plot(temps, error, linewidth=0.8)
    axis.axvline(32, color="grey", linewidth=0.5)
    axis.axvline(42, color="grey", linewidth=0.5)
    axis.set_xlabel("temperature (°C)")
    axis.set_ylabel("reading error after the fit (°C)")
    axis.set_title(f"Model at tt, fit at 32 and 42 °C, {len(errors)} mismatch seeds, counts at own phases", fontsize=9)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sweep", help="results/temperature_sweep.txt")
    parser.add_argument("seeds", help="results/model_seeds.txt")
    parser.add_argument("folder", help="where the PNGs go")
    args = parser.parse_args(argv)
    try:
        table = read_table(args.sweep)
        temps, errors = read_errors(args.seeds)
    except RecordError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    folder = Path(args.folder)
    sweep_plot(table, folder / "temperature_sweep.png")
    seeds_plot(temps, errors, folder / "model_seeds.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
