"""Weight and delay of the pre-emphasis tap, from the dc sweep and the few bits of pe_tap.sp."""

import os
import sys

import numpy

from waves import MeasureError, figure, run_folder, table

STEP = 0.025
CODES = (1, 4, 7)
GROUPS = 3


def level_at(peset, data, i_outn, code, level):
    """I(OUTN) at the point of the sweep with the code at code and the data at level."""
    at = (numpy.abs(peset - code) < 1e-3) & (numpy.abs(data - level) < 1e-3)
    if at.sum() != 1:
        raise MeasureError(f"the sweep has {at.sum()} points at peset {code} with data {'high' if level > 0 else 'low'}")
    return float(i_outn[at][0])


def weights(peset, data, i_outn):
    """Tap current against w IMOD at each code, in percent, with IMOD read at the same code with data low."""
    errors = {}
    for code in CODES:
        imod = level_at(peset, data, i_outn, code, -1.0)
        tap = level_at(peset, data, i_outn, code, 1.0)
        if not imod > 0:
            raise MeasureError(f"IMOD at peset {code} is {imod:.4g} A, not positive")
        expected = STEP * code * imod
        errors[code] = (100.0 * abs(tap - expected) / expected, tap)
    return errors


def crossings(time, signal, start):
    """Times and directions of the zero crossings of a differential after start.

    A pair splits its current in half where its two gates are equal, so the differential's 50 % point is its zero
    and not the middle of its two levels, which an offset between the two sides moves."""
    if (time >= start).sum() < 2:
        raise MeasureError("the run ends before the bits start")
    level = 0.0
    above = signal >= level
    found = []
    for index in numpy.flatnonzero(above[1:] != above[:-1]) + 1:
        if time[index - 1] < start:
            continue
        fraction = (level - signal[index - 1]) / (signal[index] - signal[index - 1])
        found.append((time[index - 1] + fraction * (time[index] - time[index - 1]), bool(above[index])))
    return found


def delays(time, main, tap, start=0.0):
    """Delay from each crossing of the main gates' differential to the tap's next crossing in the same direction.

    A tap driven the wrong way round reads a delay of more than a run of bits, which its row then refuses."""
    main_edges = crossings(time, main, start)
    tap_edges = crossings(time, tap, start)
    if len(main_edges) < 2:
        raise MeasureError("the main gates cross fewer than twice")
    if len(tap_edges) != len(main_edges):
        raise MeasureError(f"{len(tap_edges)} tap edges against {len(main_edges)} main edges")
    found = []
    for when, rising in main_edges:
        later = [edge_time for edge_time, edge_rising in tap_edges if edge_time > when and edge_rising == rising]
        if later:
            found.append(later[0] - when)
    if not found:
        raise MeasureError("no tap edge follows a main edge in the same direction")
    return found


def main():
    folder = run_folder()
    sweep = table(os.path.join(folder, "pe_tap_dc.txt"), ["peset", "data", "i_outn"])
    errors = weights(sweep["peset"], sweep["data"], sweep["i_outn"])
    for code, (error, tap) in errors.items():
        figure(f"tap_{code}_ma", tap * 1e3)
        figure(f"weight_{code}_error_pct", error)
    figure("weight_error_pct", max(error for error, _ in errors.values()))

    names = ["time", "gp", "gn"] + [f"{side}{group}" for group in range(GROUPS) for side in ("tp", "tn")]
    bits = table(os.path.join(folder, "pe_tap_bits.txt"), names)
    main_gates = bits["gp"] - bits["gn"]
    found = []
    for group in range(GROUPS):
        # the tap follows the delayed data inverted, so its tn side rises with gp
        group_delays = delays(bits["time"], main_gates, bits[f"tn{group}"] - bits[f"tp{group}"])
        figure(f"tau_{group}_ps", numpy.mean(group_delays) * 1e12)
        found.extend(group_delays)
    figure("tau_ps", min(found) * 1e12)
    figure("tau_ps", max(found) * 1e12)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"pe_tap: {error}")
