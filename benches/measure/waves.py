"""Readers for what the testbenches write."""

import math
import os
import re

import numpy


class MeasureError(Exception):
    pass


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if not os.path.isdir(folder):
        raise MeasureError(f"run folder {folder} does not exist")
    return folder


def table(path, columns):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale, by name."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")
    header = [name.lower() for name in lines[0]]
    missing = [name for name in columns if name.lower() not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    try:
        rows = numpy.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(header):
        raise MeasureError(f"{path}: rows do not match the header's {len(header)} columns")
    if not numpy.all(numpy.isfinite(rows)):
        raise MeasureError(f"{path}: a value is not finite")
    return {name: rows[:, header.index(name.lower())] for name in columns}


def crossing(time, signal, level, start, rising):
    """First time at or after start where signal crosses level in the given direction, by linear interpolation."""
    above = signal >= level
    for index in range(max(1, int(numpy.searchsorted(time, start))), len(time)):
        if (above[index] and not above[index - 1]) if rising else (above[index - 1] and not above[index]):
            fraction = (level - signal[index - 1]) / (signal[index] - signal[index - 1])
            return time[index - 1] + fraction * (time[index] - time[index - 1])
    return math.nan


def figure(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def parse_number(text, what):
    match = re.fullmatch(r"\s*([-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?)\s*", text or "")
    if not match:
        raise MeasureError(f"{what}: {text!r} is not a number")
    return float(match[1])
