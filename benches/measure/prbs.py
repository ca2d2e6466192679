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


def settled_levels(time, current, start, bit, edges):
    """Low and high current read at the data edges that end the long runs, before the driver responds.

    Each level must hold within 5 % of the swing over the bit before its edge.
    """
    settled = {0: [], 1: []}
    spans = []
    for index, level in edges:
        edge = start + index * bit
        if edge > time[-1]:
            raise MeasureError(f"the run ends before the data edge after bit {index - 1}")
        before = numpy.interp(numpy.linspace(edge - bit, edge, 41), time, current)
        settled[1 - level].append(before[-1])
        spans.append((index, numpy.ptp(before)))
    if not settled[0] or not settled[1]:
        raise MeasureError("the pattern has no long run of each level")
    low, high = numpy.mean(settled[0]), numpy.mean(settled[1])
    if not high > low:
        raise MeasureError("the current is not higher during ones than during zeros")
    for index, span in spans:
        if span > 0.05 * (high - low):
            raise MeasureError(f"the current has not settled over the bit before the data edge after bit {index - 1}")
    return low, high


def edge_times(time, current, bits, start, bit):
    """20 to 80 % times of the edges after the long runs, between the levels held at the ends of those runs."""
    edges = long_run_edges(bits)
    low, high = settled_levels(time, current, start, bit, edges)
    twenty, eighty = low + 0.2 * (high - low), low + 0.8 * (high - low)
    times = []
    for index, level in edges:
        begin = start + index * bit
        if level:
            first, second = crossing(time, current, twenty, begin, True), crossing(time, current, eighty, begin, True)
        else:
            first, second = crossing(time, current, eighty, begin, False), crossing(time, current, twenty, begin, False)
        if not (begin < first < second < begin + 1.5 * bit):
            raise MeasureError(f"the edge after bit {index - 1} does not cross 20 and 80 % within 1.5 bits of its data edge")
        times.append(second - first)
    return times


def overshoot(time, current, bits, start, bit):
    """Largest rise of the current above its steady one over the pattern, as a fraction of the swing."""
    low, high = settled_levels(time, current, start, bit, long_run_edges(bits))
    window = (time >= start) & (time <= start + PATTERN * bit)
    if not window.any():
        raise MeasureError("the run does not cover the pattern")
    return (numpy.max(current[window]) - high) / (high - low)


def main():
    data = table(os.path.join(run_folder(), "prbs.txt"), ["time", "i_outp", "i_outn", "light", "idd"])
    time = data["time"]
    bits = prbs7.prbs7(PATTERN + 9)
    errors, delay = bit_errors(time, data["light"], bits, prbs7.START_S, prbs7.BIT_S)
    edges = edge_times(time, data["i_outp"], bits, prbs7.START_S, prbs7.BIT_S)
    rise = overshoot(time, data["i_outp"], bits, prbs7.START_S, prbs7.BIT_S)
    begin, end = prbs7.START_S, prbs7.START_S + PATTERN * prbs7.BIT_S
    grid = numpy.linspace(begin, end, 20 * PATTERN)
    window = (time >= begin) & (time <= end)
    figure("bit_errors", errors)
    figure("edge_ps", max(edges) * 1e12)
    figure("overshoot_pct", rise * 100)
    figure("peak_total_ma", numpy.max(data["i_outp"][window] + data["i_outn"][window]) * 1e3)
    figure("idd_ma", numpy.mean(numpy.interp(grid, time, data["idd"])) * 1e3)
    figure("latency_ps", delay * 1e12)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"prbs: {error}")
