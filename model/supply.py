"""The model's change of the clock from 1.62 to 1.98 V beside the recorded transistor sweeps of
two corners that differ only in vdd."""

import argparse
import sys

import numpy as np

from .records import RecordError, read_rows
from .sweep import read_table


def read_curve(path):
    """{temperature: change in %} of a model's supply_curve.txt."""
    data = read_rows(path, 4)
    if len(np.unique(data[:, 0])) != len(data):
        raise RecordError(f"{path}: a temperature is listed twice")
    return {temp: change for temp, change in zip(data[:, 0], data[:, 3])}


def compare(record, curve, low, high):
    """Lines of the comparison, at every temperature that both transistor corners and the model give."""
    table = read_table(record)
    missing = [corner for corner in (low, high) if corner not in table]
    if missing:
        raise RecordError(f"{record}: no transistor rows of {', '.join(missing)}")
    model = read_curve(curve)
    low_temps, low_mhz, _ = table[low]
    high_temps, high_mhz, _ = table[high]
    lines = [f"temp_c {low}_mhz {high}_mhz transistor_change_pct model_change_pct"]
    for temp, at_low in zip(low_temps, low_mhz):
        match = np.nonzero(high_temps == temp)[0]
        if len(match) != 1 or temp not in model:
            continue
        at_high = high_mhz[match[0]]
        lines.append(f"{temp:g} {at_low:.5f} {at_high:.5f} {100 * (at_high / at_low - 1):.3f} {model[temp]:.3f}")
    if len(lines) == 1:
        raise RecordError(f"{record} and {curve} share no temperature")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="results/temperature_sweep.txt")
    parser.add_argument("curve", help="supply_curve.txt of a model run")
    parser.add_argument("--low", required=True, help="the corner at 1.62 V")
    parser.add_argument("--high", required=True, help="the same corner at 1.98 V")
    args = parser.parse_args(argv)
    try:
        lines = compare(args.record, args.curve, args.low, args.high)
    except RecordError as error:
        print(f"supply: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
