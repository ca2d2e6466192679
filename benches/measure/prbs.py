"""Bit errors, edge times and supply current of a PRBS7 run."""

import os
import sys

import numpy

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "tools"))
import prbs7  # noqa: E402
from waves import MeasureError, crossing, figure, run_folder, table  # noqa: E402

PATTERN = 127


def latency(time, light, bits, start, bit):
    """Delay from the first rising data edge to the light crossing its pattern mean."""
    first = bits.index(1)
    edge = start + first * bit
    window = (time >= start) & (time <= start + PATTERN * bit)
    mean = numpy.mean(numpy.interp(numpy.linspace(start, start + PATTERN * bit, 20 * PATTERN), time, light))
    if not window.any():
        raise MeasureError("the run does not cover the pattern")
    when = crossing(time, light, mean, edge, rising=True)
    if not when - edge < bit:
        raise MeasureError("the light does not follow the first rising data edge within one bit")
    return when - edge, mean


def bit_errors(time, light, bits, start, bit):
    delay, mean = latency(time, light, bits, start, bit)
    centres = start + (numpy.arange(PATTERN) + 0.5) * bit + delay
    if centres[-1] > time[-1]:
        raise MeasureError("the run ends before the last bit's centre")
    sampled = numpy.interp(centres, time, light) > mean
    return int(numpy.sum(sampled != numpy.array(bits[:PATTERN], dtype=bool))), delay


def long_run_edges(bits, shortest=6):
    """Indices of the bits that end a run of at least shortest equal bits, with the level after the edge."""
    found, length = [], 1
    for index in range(1, len(bits)):
        if bits[index] == bits[index - 1]:
            length += 1
            continue
        if length >= shortest:
            found.append((index, bits[index]))
        length = 1
    return found


def edge_times(time, current, bits, start, bit, delay):
    """20 to 80 % times of the edges after the long runs, between the levels settled at the ends of those runs."""
    edges = long_run_edges(bits)
    if not any(level for _, level in edges) or all(level for _, level in edges):
        raise MeasureError("the pattern has no long run of each level")
    settled = {}
    for index, level in edges:
        settled.setdefault(1 - level, []).append(numpy.interp(start + (index - 0.1) * bit + delay, time, current))
    low, high = numpy.mean(settled[0]), numpy.mean(settled[1])
    if not high > low:
        raise MeasureError("the current is not higher during ones than during zeros")
    twenty, eighty = low + 0.2 * (high - low), low + 0.8 * (high - low)
    times = []
    for index, level in edges:
        begin = start + (index - 0.5) * bit + delay
        if level:
            first, second = crossing(time, current, twenty, begin, True), crossing(time, current, eighty, begin, True)
        else:
            first, second = crossing(time, current, eighty, begin, False), crossing(time, current, twenty, begin, False)
        if not (first < second < begin + 1.5 * bit):
            raise MeasureError(f"the edge after bit {index - 1} does not cross 20 and 80 % within a bit")
        times.append(second - first)
    return times


def main():
    data = table(os.path.join(run_folder(), "prbs.txt"), ["time", "i_outp", "light", "idd"])
    time = data["time"]
    bits = prbs7.prbs7(PATTERN + 9)
    errors, delay = bit_errors(time, data["light"], bits, prbs7.START_S, prbs7.BIT_S)
    edges = edge_times(time, data["i_outp"], bits, prbs7.START_S, prbs7.BIT_S, delay)
    begin, end = prbs7.START_S, prbs7.START_S + PATTERN * prbs7.BIT_S
    grid = numpy.linspace(begin, end, 20 * PATTERN)
    figure("bit_errors", errors)
    figure("edge_ps", max(edges) * 1e12)
    figure("idd_ma", numpy.mean(numpy.interp(grid, time, data["idd"])) * 1e3)
    figure("latency_ps", delay * 1e12)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"prbs: {error}")
