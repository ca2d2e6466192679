"""Droop of the sink current from 1.4 to 0.8 V at the cathode, and the output stack's margins at 0.8 V."""

import os
import sys

import numpy

from waves import MeasureError, figure, run_folder, table

DEVICES = ["tail", "cascode", "bias_sink", "bias_cascode"]
HIGH, LOW = 1.4, 0.8


def row(data, cathode):
    rows = numpy.nonzero(numpy.abs(data["cathode"] - cathode) < 1e-3)[0]
    if len(rows) != 1:
        raise MeasureError(f"the sweep holds {len(rows)} rows at {cathode:g} V, not one")
    return {name: values[rows[0]] for name, values in data.items()}


def droop_and_margin(data, total=20e-3, tolerance=0.02):
    high, low = row(data, HIGH), row(data, LOW)
    if abs(high["sink"] / total - 1.0) > tolerance:
        raise MeasureError(f"the sink at 1.4 V is {high['sink'] * 1e3:.3g} mA, not {total * 1e3:g} mA")
    margins = {device: low[device] for device in DEVICES}
    worst = min(margins, key=margins.get)
    return 100.0 * (high["sink"] - low["sink"]) / high["sink"], margins[worst], worst


def main():
    data = table(os.path.join(run_folder(), "compliance.txt"), ["cathode", "sink"] + DEVICES)
    droop, margin, _ = droop_and_margin(data)
    figure("droop_pct", droop)
    figure("margin_v", margin)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"compliance: {error}")
