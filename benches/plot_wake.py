"""Plots of the wake_nodes records: gate lines, latch, kick, I_tot and v_cap through both wakes."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

SIGNALS = ["clk_out", "pd_int", "gate_p", "gate_c", "pbias", "nbias", "sx", "armed", "run", "live", "kick_b",
           "qa", "sense1", "qb", "sense2", "vcap", "vth", "i_tot"]
PANELS = [
    ("latch (V)", ["pd_int", "armed", "run", "live", "kick_b", "sx"]),
    ("gate lines and bias (V)", ["gate_p", "gate_c", "pbias", "nbias"]),
    ("core (V)", ["qa", "sense1", "qb", "sense2"]),
    ("I_tot (uA)", ["i_tot"]),
    ("oscillator (V)", ["vcap", "vth", "clk_out"]),
]


def plot(record, output, title, start, stop):
    time, columns = measure.read_record(record, len(SIGNALS))
    signals = dict(zip(SIGNALS, columns))
    signals["i_tot"] = signals["i_tot"] * 1e6
    inside = (time >= start) & (time <= stop)
    figure, axes = plt.subplots(len(PANELS), 1, figsize=(10, 11), sharex=True)
    for axis, (label, names) in zip(axes, PANELS):
        for name in names:
            axis.plot(time[inside] * 1e6, signals[name][inside], label=name, linewidth=0.8)
        axis.set_ylabel(label)
        axis.legend(loc="upper right", fontsize=7)
        axis.grid(alpha=0.3)
    axes[0].set_title(title)
    axes[-1].set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(output, dpi=60)
    plt.close(figure)


def figure_for_datasheet(runs, output, start, stop):
    figure, axes = plt.subplots(3, 1, figsize=(6.4, 5.6), sharex=True)
    for name, folder in runs:
        time, columns = measure.read_record(folder / "wake_nodes.txt", len(SIGNALS))
        signals = dict(zip(SIGNALS, columns))
        inside = (time >= start) & (time <= stop)
        time_us = time[inside] * 1e6
        line, = axes[0].plot(time_us, signals["pd_int"][inside], linewidth=0.8, label=name)
        axes[1].plot(time_us, signals["i_tot"][inside] * 1e6, linewidth=0.8, color=line.get_color())
        axes[2].plot(time_us, signals["vcap"][inside], linewidth=0.8, color=line.get_color())
    axes[0].set_ylabel("pd (V)")
    axes[1].set_ylabel("I_tot (uA)")
    axes[2].set_ylabel("v_cap (V)")
    axes[2].set_xlabel("time (us)")
    axes[0].legend(fontsize=7, loc="upper right")
    axes[0].set_title("Cold wake-up, mid trim codes")
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the --out folder of a signoff sim run of wake_nodes")
    parser.add_argument("output", help="folder for the plots")
    parser.add_argument("--window", type=float, nargs=2, default=(1.5e-6, 12e-6), metavar=("FROM", "TO"))
    parser.add_argument("--datasheet", nargs="+", metavar="RUN",
                        help="draw these runs (for example tt_temp_37) into one figure named by output instead")
    args = parser.parse_args(argv)
    if args.datasheet:
        runs = [(name, Path(args.run) / "spec" / "wake_nodes" / name) for name in args.datasheet]
        try:
            figure_for_datasheet(runs, args.output, *args.window)
        except measure.RecordError as error:
            print(f"plot_wake: {error}", file=sys.stderr)
            return 1
        return 0
    folders = sorted((Path(args.run) / "spec" / "wake_nodes").glob("*"))
    if not folders:
        print(f"plot_wake: no wake_nodes runs under {args.run}", file=sys.stderr)
        return 1
    Path(args.output).mkdir(parents=True, exist_ok=True)
    for folder in folders:
        for number, shift in ((1, 0.0), (2, 38e-6)):
            try:
                plot(folder / "wake_nodes.txt", Path(args.output) / f"{folder.name}_wake{number}.png",
                     f"{folder.name}, wake {number}", args.window[0] + shift, args.window[1] + shift)
            except measure.RecordError as error:
                print(f"plot_wake: {error}", file=sys.stderr)
                return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
