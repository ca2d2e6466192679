"""Optical eye of a PRBS7 run after the reference receiver: bit errors, vertical opening, crossing spread and the
laser's current floor above threshold."""

import argparse
import os
import sys

import numpy
from scipy import signal

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "tools"))
import prbs7  # noqa: E402
from waves import MeasureError, crossing, figure, run_folder, table  # noqa: E402

PATTERN = 127
# the analysed period starts late enough that no bit recalls the balanced data ahead of the pattern
FIRST = 8
# samples of the receiver's input a bit, and sampling phases tried a bit
OVERSAMPLE = 64
PHASES = 64
# latest accepted latency from the first rising data edge to the received light, in bits
LATENCY_BITS = 4


def threshold_ma(celsius):
    """Threshold current of the specification laser, which the dynamic laser shares."""
    return 0.8 + 1e-4 * (celsius - 20.0) ** 2


def receiver(rate, step):
    """Fourth-order Bessel-Thomson response, -3 dB at 0.75 times the bit rate, as second-order sections.

    This is the optical reference receiver of ITU-T Recommendation G.957, "Optical interfaces for equipments and
    systems relating to the synchronous digital hierarchy", Annex B, clause B.2, Transfer function of the optical
    reference receiver, through which transmitter eye masks are measured. The bilinear transform is prewarped at
    the corner, so the corner lies exactly there. At 64 samples a bit the warping moves the response below the
    corner by well under 0.1 %."""
    return signal.bessel(4, 0.75 * rate, btype="low", norm="mag", output="sos", fs=1.0 / step)


def resample(time, values, step):
    if numpy.any(numpy.diff(time) < 0):
        raise MeasureError("the time column goes backwards")
    grid = numpy.arange(time[0], time[-1], step)
    return grid, numpy.interp(grid, time, values)


def received(time, light, rate):
    """The light after the reference receiver on a uniform grid, started from its value at time zero."""
    step = 1.0 / (rate * OVERSAMPLE)
    grid, uniform = resample(time, light, step)
    sections = receiver(rate, step)
    state = signal.sosfilt_zi(sections) * uniform[0]
    output, _ = signal.sosfilt(sections, uniform, zi=state)
    return grid, output


def latency(time, light, bits, start, bit, threshold):
    first = bits.index(1)
    edge = start + first * bit
    when = crossing(time, light, threshold, edge, rising=True)
    if not when - edge < LATENCY_BITS * bit:
        raise MeasureError(f"the light does not follow the first rising data edge within {LATENCY_BITS} bits")
    return when - edge


def steady_levels(time, light, bits, start, bit, delay):
    """Light over the middle half of the last bit but one of the latest longest run of ones and of zeros.

    The last bit but one is read, so a latency that is a bit off still reads inside the run and an inverted light
    is found."""
    levels = {}
    for value in (0, 1):
        best, length, end = 0, 0, None
        for index, current in enumerate(bits):
            length = length + 1 if current == value else 0
            if length >= best:
                best, end = length, index
        if end is None:
            raise MeasureError(f"the pattern has no {value}")
        begin = start + (end - 0.75) * bit + delay
        window = (time >= begin) & (time <= begin + 0.5 * bit)
        if not window.any():
            raise MeasureError("the run ends before the last long run of the pattern")
        levels[value] = float(numpy.mean(light[window]))
    return levels[1], levels[0]


def threshold_crossings(time, light, threshold, begin, end, start, delay, bit):
    """Times of the threshold crossings over the analysed pattern, and their offsets from the circular mean."""
    window = (time >= begin + delay - 0.5 * bit) & (time <= end + delay - 0.5 * bit)
    above = light[window] >= threshold
    times = time[window]
    values = light[window]
    changes = numpy.nonzero(above[1:] != above[:-1])[0]
    if len(changes) < 2:
        raise MeasureError("the light crosses its threshold fewer than twice over the pattern")
    fraction = (threshold - values[changes]) / (values[changes + 1] - values[changes])
    crossings = times[changes] + fraction * (times[changes + 1] - times[changes])
    # the crossings are folded about their circular mean, so a wide spread is not cut at an arbitrary phase
    angles = 2 * numpy.pi * (crossings - start - delay) / bit
    centre = numpy.arctan2(numpy.mean(numpy.sin(angles)), numpy.mean(numpy.cos(angles)))
    offsets = numpy.angle(numpy.exp(1j * (angles - centre))) * bit / (2 * numpy.pi)
    return crossings, offsets


def eye(time, light, bits, start, bit):
    """Figures of the eye of bits FIRST to FIRST + PATTERN - 1 in light already through the receiver."""
    if len(bits) < FIRST + PATTERN:
        raise MeasureError(f"the pattern has {len(bits)} bits, fewer than {FIRST + PATTERN}")
    begin, end = start + FIRST * bit, start + (FIRST + PATTERN) * bit
    if time[0] > begin or time[-1] < end:
        raise MeasureError("the run does not cover the analysed pattern")
    period = (time >= begin) & (time < end)
    threshold = float(numpy.mean(light[period]))
    delay = latency(time, light, bits, start, bit, threshold)
    one, zero = steady_levels(time, light, bits, start, bit, delay)
    oma = one - zero
    if not oma > 0:
        raise MeasureError("the light is not higher in a long run of ones than in one of zeros")

    indices = numpy.arange(FIRST, FIRST + PATTERN)
    expected = numpy.array(bits, dtype=bool)[indices]
    if start + (indices[-1] + 1) * bit + delay > time[-1]:
        raise MeasureError("the run ends before the last bit of the analysed pattern")
    phases = (numpy.arange(PHASES) + 0.5) / PHASES * bit
    openings, samples = [], []
    for phase in phases:
        sampled = numpy.interp(start + indices * bit + delay + phase, time, light)
        samples.append(sampled)
        openings.append(numpy.min(sampled[expected]) - numpy.max(sampled[~expected]))
    best = int(numpy.argmax(openings))
    errors = int(numpy.sum((samples[best] > threshold) != expected))

    _, offsets = threshold_crossings(time, light, threshold, begin, end, start, delay, bit)
    return {
        "bit_errors": errors,
        "eye_pct": 100.0 * openings[best] / oma,
        "jitter_ps": (numpy.max(offsets) - numpy.min(offsets)) * 1e12,
        "latency_ps": delay * 1e12,
        "sample_ps": phases[best] * 1e12,
        "oma_mw": oma * 1e3,
        "one_mw": one * 1e3,
        "zero_mw": zero * 1e3,
        "threshold_mw": threshold * 1e3,
    }


def floor(time, current, celsius, bits, start, bit):
    """Least current into the laser above its threshold over the analysed pattern, in mA."""
    window = (time >= start + FIRST * bit) & (time <= start + (FIRST + PATTERN) * bit)
    if not window.any():
        raise MeasureError("the run does not cover the analysed pattern")
    return float(numpy.min(current[window])) * 1e3 - threshold_ma(celsius)


def supply(time, idd, bits, start, bit):
    """Mean supply current over the analysed pattern, in mA."""
    grid = numpy.linspace(start + FIRST * bit, start + (FIRST + PATTERN) * bit, 20 * PATTERN)
    if grid[-1] > time[-1]:
        raise MeasureError("the run does not cover the analysed pattern")
    return float(numpy.mean(numpy.interp(grid, time, idd))) * 1e3


def traces(time, light, start, bit, delay, sample):
    """Two-bit traces of the received light, centred on the best sampling instant, for the eye diagram."""
    rows = []
    for index in range(FIRST, FIRST + PATTERN - 1):
        centre = start + index * bit + delay + sample
        phase = numpy.linspace(-bit, bit, 2 * PHASES + 1)
        values = numpy.interp(centre + phase, time, light)
        rows += [(index, at * 1e12, value * 1e3) for at, value in zip(phase, values)]
    return rows


def write_traces(path, rows):
    with open(path, "w") as handle:
        handle.write("bit phase_ps light_mw\n")
        handle.writelines(f"{index} {phase:.2f} {value:.6g}\n" for index, phase, value in rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--rate", type=float, default=2.5, help="bit rate in Gb/s")
    parser.add_argument("--data", default="prbs25.txt", help="table in the run folder")
    parser.add_argument("--against", help="table of the same pattern at pre-emphasis off, for the eye's gain")
    args = parser.parse_args(argv)
    rate = args.rate * 1e9
    bit = 1.0 / rate
    folder = run_folder()
    data = table(os.path.join(folder, args.data), ["time", "i_laser", "light", "temp_c", "idd"])
    celsius = float(numpy.median(data["temp_c"]))
    bits = prbs7.prbs7(FIRST + PATTERN + 1)
    time, light = received(data["time"], data["light"], rate)
    found = eye(time, light, bits, prbs7.START_S, bit)
    if args.against:
        off = table(os.path.join(folder, args.against), ["time", "i_laser", "light"])
        off_time, off_light = received(off["time"], off["light"], rate)
        off_eye = eye(off_time, off_light, bits, prbs7.START_S, bit)
        figure("eye_off_pct", off_eye["eye_pct"])
        figure("jitter_off_ps", off_eye["jitter_ps"])
        figure("eye_gain_pct", found["eye_pct"] - off_eye["eye_pct"])
        write_traces(os.path.join(folder, "eye_off.txt"), traces(off_time, off_light, prbs7.START_S, bit,
                                                                 off_eye["latency_ps"] * 1e-12,
                                                                 off_eye["sample_ps"] * 1e-12))
    for name, value in found.items():
        figure(name, value)
    figure("floor_ma", floor(data["time"], data["i_laser"], celsius, bits, prbs7.START_S, bit))
    figure("idd_ma", supply(data["time"], data["idd"], bits, prbs7.START_S, bit))
    rows = traces(time, light, prbs7.START_S, bit, found["latency_ps"] * 1e-12, found["sample_ps"] * 1e-12)
    write_traces(os.path.join(folder, "eye.txt"), rows)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"eye: {error}")
