"""How many points of a deck's run were found from zero, and why, from ngspice's notes in its run.log."""

import argparse
import os
import re
import sys

from opcheck import COMPLETED, FAILED, STARTED
from waves import MeasureError, figure, parse_number, run_folder

# the fallbacks of one point, in the order in which ngspice tries them
STAGES = ("dynamic gmin", "true gmin", "spice3 gmin", "source", "transient")
ANALYSIS = re.compile(r"^Doing analysis at TEMP = ")
ITERATIONS = re.compile(r"^Total iterations = (\S+)\s*$")
# ngspice counts a run's Newton iterations afresh each time that a reset loads the circuit again
RELOAD = re.compile(r"^Reset re-loads circuit")


def episodes(lines, path):
    """Each analysis as a list of its fallbacks, each 'completed' or 'failed', in the order of the log.

    A fallback runs from its first note to its completion or failure, so dynamic gmin, true gmin and source stepping
    and the transient fallback of one point count once, as do the several lines that report one failed point."""
    analyses, open_at, stage = [], None, -1
    for number, line in enumerate(lines, 1):
        if ANALYSIS.match(line):
            if open_at:
                raise MeasureError(f"{path}:{open_at}: a fallback started and neither completed nor failed")
            analyses.append([])
            continue
        started = STARTED.search(line)
        failed = FAILED.search(line)
        completed = any(pattern.search(line) for _, pattern in COMPLETED)
        if (started or failed or completed) and not analyses:
            raise MeasureError(f"{path}:{number}: a note of a fallback before any analysis")
        if started:
            # a fallback that starts again at its own stage or an earlier one means that the last one never ended
            reached = next(index for index, name in enumerate(STAGES) if name in started[0].lower())
            if open_at and reached <= stage:
                raise MeasureError(f"{path}:{open_at}: a fallback started and neither completed nor failed")
            open_at, stage = open_at or number, reached
        if failed:
            if open_at or analyses[-1][-1:] != ["failed"]:
                analyses[-1].append("failed")
            open_at, stage = None, -1
        elif completed:
            if not open_at:
                raise MeasureError(f"{path}:{number}: a fallback completed that never started")
            analyses[-1].append("completed")
            open_at, stage = None, -1
    if open_at:
        raise MeasureError(f"{path}:{open_at}: a fallback started and neither completed nor failed")
    return analyses


def count(path):
    """Points found from zero: the first point of each analysis, and each continuation that failed in a sweep.

    ngspice notes only the fallbacks, and prints nothing when direct Newton converges, so an analysis with fallbacks
    is taken to have spent its first one on its first point. That holds wherever direct Newton never converges from
    zero, as on the whole driver."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path, errors="replace") as handle:
        lines = [line.rstrip("\n") for line in handle]
    analyses = episodes(lines, path)
    if not analyses:
        raise MeasureError(f"{path}: no analysis")
    loads, newton = [[]], None
    for line in lines:
        if RELOAD.match(line):
            loads.append([])
        elif match := ITERATIONS.match(line):
            loads[-1].append(parse_number(match[1], f"{path} iterations"))
    for counts in loads:
        if any(later < earlier for earlier, later in zip(counts, counts[1:])):
            raise MeasureError(f"{path}: the Newton iterations fall between two resets")
    if any(loads):
        newton = sum(counts[-1] for counts in loads if counts)
    return {
        "first_points": len(analyses),
        "first_points_by_fallback": sum(1 for fallbacks in analyses if fallbacks),
        "failed_continuations": sum(max(len(fallbacks) - 1, 0) for fallbacks in analyses),
        "failed_points": sum(fallbacks.count("failed") for fallbacks in analyses),
        "newton_iterations": int(newton) if newton is not None else None,
    }


def main(argv):
    parser = argparse.ArgumentParser(prog="points.py")
    parser.add_argument("log", nargs="?", help="a run.log; without one, $SIGNOFF_DIR/run.log")
    options = parser.parse_args(argv[1:])
    tally = count(options.log or os.path.join(run_folder(), "run.log"))
    figure("points_from_zero", tally["first_points"] + tally["failed_continuations"])
    for name, value in tally.items():
        if value is not None:
            figure(name, value)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MeasureError as error:
        sys.exit(f"points: {error}")
