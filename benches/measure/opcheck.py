"""How the whole driver's operating point from zero converged at each point of the opcheck grid."""

import argparse
import os
import re
import sys

import lv_terminals
from waves import MeasureError, figure, parse_number, run_folder

METHODS = ("direct", "gmin", "source", "transient", "failed")

POINT = re.compile(r"^opcheck_point (\d+) temp (\S+) vcore (\S+) tcstart (\S+) modset (\S+)\s*$")
DONE = re.compile(r"^opcheck_done (\d+)\s*$")
COUNT = re.compile(r"^opcheck_points = (\d+)\s*$")
TEMPERATURE = re.compile(r"^v\(temperature\) = (\S+)\s*$")
ITERATIONS = re.compile(r"^Total iterations = (\S+)\s*$")
SECONDS = re.compile(r"^Total analysis time \(seconds\) = (\S+)\s*$")

# ngspice's own notes, in the order in which it tries its fallbacks
STARTED = re.compile(r"Starting (dynamic gmin|true gmin|spice3 gmin|source) stepping|Transient op started", re.I)
COMPLETED = [
    ("gmin", re.compile(r"(dynamic|true|spice3) gmin stepping completed", re.I)),
    ("source", re.compile(r"source stepping completed", re.I)),
    ("transient", re.compile(r"transient op finished successfully", re.I)),
]
FAILED = re.compile(r"simulation\(s\) aborted|could not be simulated|transient op failed|"
                    r"vector temperature is not available", re.I)


def classify(lines, where):
    """The method that found one point, from the lines that ngspice printed for it."""
    text = "\n".join(lines)
    if FAILED.search(text):
        return "failed"
    found = [method for method, pattern in COMPLETED if pattern.search(text)]
    if found:
        return found[-1]
    if STARTED.search(text):
        raise MeasureError(f"{where}: a fallback started and neither completed nor failed")
    return "direct"


def lv_worst(lines, folder, found, where):
    """The largest sg13_lv terminal difference of one point, from the data file that the deck wrote for it."""
    files = [match[1] for match in map(lv_terminals.DATA.match, lines) if match]
    if len(files) != 1:
        raise MeasureError(f"{where}: {len(files)} lv data files announced, not one")
    path = os.path.join(folder, files[0])
    return lv_terminals.worst_in(lv_terminals.read(path, found), found, path)


def read_point(header, lines, where, folder=None, found=None):
    index, temp, vcore, tcstart, modset = header.groups()
    point = {
        "index": int(index),
        "temp": parse_number(temp, f"{where} temperature"),
        "vcore": parse_number(vcore, f"{where} vcore"),
        "tcstart": int(parse_number(tcstart, f"{where} tcstart")),
        "modset": int(parse_number(modset, f"{where} modset")),
        "method": classify(lines, where),
    }
    values = {}
    for name, pattern in (("iterations", ITERATIONS), ("seconds", SECONDS), ("printed", TEMPERATURE)):
        matches = [match for match in map(pattern.match, lines) if match]
        if len(matches) > 1:
            raise MeasureError(f"{where}: {name} printed {len(matches)} times")
        if matches:
            values[name] = parse_number(matches[0][1], f"{where} {name}")
    for name in ("iterations", "seconds"):
        if name not in values:
            raise MeasureError(f"{where}: no {name} from rusage")
    point["iterations"] = int(values["iterations"])
    point["seconds"] = values["seconds"]
    if point["method"] != "failed":
        if "printed" not in values:
            raise MeasureError(f"{where}: converged with no analysis temperature printed")
        if abs(values["printed"] - point["temp"]) > 0.01:
            raise MeasureError(f"{where}: analysed at {values['printed']:g} C, not {point['temp']:g} C")
        if found is not None:
            point["lv"] = lv_worst(lines, folder, found, where)
    return point


def read_log(path, corner, lv=True):
    """Every point of one corner's run.log, in order, with its method, iterations, CPU seconds and, where lv is
    set, its largest sg13_lv terminal difference from the netlist and data files beside the log."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    folder = os.path.dirname(path)
    found = lv_terminals.devices([os.path.join(folder, "run.sp")]) if lv else None
    with open(path, errors="replace") as handle:
        lines = [line.rstrip("\n") for line in handle]
    points, header, block, count = [], None, [], None
    for number, line in enumerate(lines, 1):
        where = f"{path}:{number}"
        if match := POINT.match(line):
            if header:
                raise MeasureError(f"{where}: point {match[1]} begins before point {header[1]} is done")
            header, block = match, []
        elif match := DONE.match(line):
            if not header or match[1] != header[1]:
                raise MeasureError(f"{where}: point {match[1]} is done without its start")
            point = read_point(header, block, f"{path}, point {header[1]}", folder, found)
            if point["index"] != len(points):
                raise MeasureError(f"{where}: point {point['index']} where point {len(points)} was due")
            points.append(dict(point, corner=corner))
            header = None
        elif match := COUNT.match(line):
            count = int(match[1])
        elif header:
            block.append(line)
    if header:
        raise MeasureError(f"{path}: point {header[1]} never finished")
    if count is None:
        raise MeasureError(f"{path}: the grid did not finish (no opcheck_points line)")
    if count != len(points) or not points:
        raise MeasureError(f"{path}: {len(points)} points read where the deck ran {count}")
    return points


def counts(points):
    tally = dict.fromkeys(METHODS, 0)
    for point in points:
        tally[point["method"]] += 1
    return tally


def lv_text(point):
    if "lv" not in point:
        return "-"
    volts, path, _, (first, second) = point["lv"]
    return f"{volts:.3f} {path} {first}-{second}"


def report(points):
    print(f"{'corner':<10} {'temp':>5} {'vcore':>5} {'tcstart':>7} {'modset':>6}  {'method':<9} "
          f"{'iterations':>10} {'cpu_s':>7}  lv_v device pair")
    for point in points:
        print(f"{point['corner']:<10} {point['temp']:>5g} {point['vcore']:>5.2f} {point['tcstart']:>7d} "
              f"{point['modset']:>6d}  {point['method']:<9} {point['iterations']:>10d} {point['seconds']:>7.2f}"
              f"  {lv_text(point)}")
    print()
    solved = [point for point in points if "lv" in point]
    if solved:
        worst = max(solved, key=lambda point: point["lv"][0])
        print(f"lv largest of the grid: {lv_text(worst)} at {worst['corner']}, {worst['temp']:g} C, "
              f"vcore {worst['vcore']:.2f} V, tcstart {worst['tcstart']}, modset {worst['modset']}, "
              f"against {lv_terminals.LIMIT_V} V")
        print()
    corners = list(dict.fromkeys(point["corner"] for point in points))
    print(f"{'corner':<10} " + " ".join(f"{method:>9}" for method in METHODS) + f" {'iterations':>10} {'cpu_s':>7}")
    for corner in corners + ["all"]:
        chosen = [point for point in points if corner in ("all", point["corner"])]
        tally = counts(chosen)
        print(f"{corner:<10} " + " ".join(f"{tally[method]:>9d}" for method in METHODS)
              + f" {sum(point['iterations'] for point in chosen):>10d}"
              + f" {sum(point['seconds'] for point in chosen):>7.1f}")


def main(argv):
    parser = argparse.ArgumentParser(prog="opcheck.py")
    parser.add_argument("logs", nargs="*", help="run.log of each corner; without one, $SIGNOFF_DIR/run.log")
    parser.add_argument("--signoff-status", type=int, default=0,
                        help="exit status of the signoff sim that wrote the logs")
    options = parser.parse_args(argv[1:])
    if options.logs:
        points = []
        for log in options.logs:
            points += read_log(log, os.path.basename(os.path.dirname(os.path.abspath(log))))
    else:
        corner = os.environ.get("SIGNOFF_CORNER", "corner")
        points = read_log(os.path.join(run_folder(), "run.log"), corner)
    report(points)
    tally = counts(points)
    # signoff voids a run in which ngspice reported a failed point, and that alone may explain its status
    if options.signoff_status and not tally["failed"]:
        raise MeasureError(f"signoff sim exited {options.signoff_status} with every point converged; see its output")
    if not options.logs:
        for method in METHODS:
            figure(f"{method}_points", tally[method])
        figure("iterations", sum(point["iterations"] for point in points))
        figure("cpu_s", sum(point["seconds"] for point in points))
        solved = [point["lv"][0] for point in points if "lv" in point]
        if solved:
            figure("lv_max_v", max(solved))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MeasureError as error:
        sys.exit(f"opcheck: {error}")
