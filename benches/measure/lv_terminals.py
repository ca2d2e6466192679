"""Terminal voltages of every sg13_lv device of a flattened netlist: the save list for a deck, and the largest
difference between any two terminals over the analyses that a run wrote."""

import argparse
import itertools
import os
import re
import sys

import numpy

from waves import MeasureError, figure, parse_number, run_folder, table

LV_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
TERMINALS = ("drain", "gate", "source", "bulk")
PAIRS = list(itertools.combinations(range(4), 2))
GROUND = {"0", "gnd"}
LIMIT_V = 1.32

# the kit's model files are read by ngspice, not here
KIT = re.compile(r"ihp-sg13g2/libs\.tech|\.lib\b|\.osdi$", re.I)
DATA = re.compile(r"^lv_data (\S+) (.+?)\s*$")
SPAN = re.compile(r"^lv_span (\S+) (\S+) (\S+) (.+?)\s*$")
# a span's nodes must stay within this over its last fifth
SETTLE_V = 0.01
# devices listed by their own largest difference
RANKED = 6


def logical_lines(path, seen=()):
    """The netlist's lines with continuations joined, comments and control sections left out, and the project's
    .include files read in. xschem's commented subcircuit lines count as subcircuits."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path, errors="replace") as handle:
        raw = [line.rstrip("\n") for line in handle]
    joined = []
    for line in raw:
        stripped = line.strip()
        if re.match(r"^\*\*\.(subckt|ends)\b", stripped, re.I):
            stripped = stripped[2:]
        elif re.match(r"^\*\+ ", stripped) and joined and re.match(r"^\.subckt\b", joined[-1], re.I):
            stripped = stripped[1:]
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:].strip()
        elif stripped and not stripped.startswith("*"):
            joined.append(stripped)
    lines, control = [], False
    for line in joined:
        first = line.split()[0].lower()
        if first == ".control":
            control = True
        elif first == ".endc":
            control = False
        elif control:
            continue
        elif first in (".include", ".inc"):
            name = os.path.expandvars(line.split(None, 1)[1].strip().strip("'\""))
            if KIT.search(name):
                continue
            other = os.path.join(os.path.dirname(path), name)
            if not os.path.isfile(other):
                other = name
            if os.path.abspath(other) not in seen:
                lines += logical_lines(other, (*seen, os.path.abspath(path)))
        elif first == ".lib":
            continue
        else:
            lines.append(line)
    return lines


def split_instance(line):
    """Nodes and subcircuit of an x line, whose parameters follow the subcircuit as key=value words."""
    words = re.sub(r"\s*=\s*", "=", line).split()
    plain = []
    for word in words[1:]:
        if "=" in word or word.lower() == "params:":
            break
        plain.append(word)
    if len(plain) < 1:
        raise MeasureError(f"'{line}': an instance with no subcircuit")
    return words[0], plain[:-1], plain[-1]


def parse(lines):
    """Subcircuits by name (their first definition, as ngspice keeps) with their ports and instances, and the
    instances at the top."""
    subcircuits, top, inside = {}, [], None
    for line in lines:
        words = line.split()
        first = words[0].lower()
        if first == ".subckt":
            if inside:
                raise MeasureError(f"'{line}': a subcircuit inside {inside[0]}")
            ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
            inside = (words[1].lower(), ports, [])
        elif first == ".ends":
            if not inside:
                raise MeasureError(f"'{line}' outside any subcircuit")
            subcircuits.setdefault(inside[0], inside[1:])
            inside = None
        elif first[0] == "x":
            (inside[2] if inside else top).append(split_instance(line))
        elif any(model in line.lower() for model in LV_MODELS) and not first.startswith("."):
            raise MeasureError(f"'{line}': an sg13_lv device that is not a subcircuit instance")
    if inside:
        raise MeasureError(f"subcircuit {inside[0]} never ends")
    return subcircuits, top


def flatten(subcircuits, top):
    """Every sg13_lv device as (instance path, model, its four nodes as ngspice names them)."""
    found = []

    def walk(instances, prefix, mapping, depth):
        if depth > 20:
            raise MeasureError(f"subcircuits nested deeper than 20 under {prefix}")
        for name, nodes, model in instances:
            path = f"{prefix}{name}".lower()
            names = [node_name(node, prefix, mapping) for node in nodes]
            if model.lower() in LV_MODELS:
                if len(names) != 4:
                    raise MeasureError(f"{path}: {model} with {len(names)} nodes, not 4")
                found.append((path, model.lower(), tuple(names)))
            elif model.lower() in subcircuits:
                ports, inner = subcircuits[model.lower()]
                if len(ports) != len(names):
                    raise MeasureError(f"{path}: {len(names)} nodes for the {len(ports)} ports of {model}")
                walk(inner, f"{path}.", dict(zip((port.lower() for port in ports), names)), depth + 1)

    walk(top, "", {}, 0)
    return found


def node_name(node, prefix, mapping):
    node = node.lower()
    if node in GROUND:
        return "0"
    if node in mapping:
        return mapping[node]
    return f"{prefix}{node}"


def devices(paths):
    """The sg13_lv devices of the netlist that the files make together, in that order."""
    lines = []
    for path in paths:
        lines += logical_lines(path)
    found = flatten(*parse(lines))
    if not found:
        raise MeasureError(f"{', '.join(paths)}: no sg13_lv device")
    return found


def nodes(found):
    return sorted({node for _, _, terminals in found for node in terminals if node != "0"})


def save_list(found):
    return ("* the sg13_lv terminals of the flattened driver, written by benches/measure/lv_terminals.py from its"
            " netlists\n"
            f"set lv_nodes = ( {' '.join(nodes(found))} )\n"
            "save $lv_nodes\n")


def worst_in(columns, found, where, pairs=None, by_device=None):
    """(volts, device path, model, pair) of the largest terminal difference in one analysis. pairs and by_device,
    where given, keep the largest of each terminal pair and of each device over the calls."""
    best = None
    for path, model, terminals in found:
        for first, second in PAIRS:
            waves = []
            for terminal in (first, second):
                node = terminals[terminal]
                if node == "0":
                    waves.append(0.0)
                elif node in columns:
                    waves.append(columns[node])
                else:
                    raise MeasureError(f"{where}: the {TERMINALS[terminal]} node {node} of {path} was not saved")
            difference = abs(waves[0] - waves[1])
            volts = float(difference.max()) if hasattr(difference, "max") else float(difference)
            entry = (volts, path, model, (TERMINALS[first], TERMINALS[second]))
            if best is None or volts > best[0]:
                best = entry
            if pairs is not None and volts > pairs.get(entry[3], (-1,))[0]:
                pairs[entry[3]] = entry
            if by_device is not None and volts > by_device.get(path, (-1,))[0]:
                by_device[path] = entry
    return best


def analyses(folder, log):
    """The lv data files that the deck announced in its log, with what each analysis was, and the time spans
    within them as (file, start, stop, label)."""
    if not os.path.isfile(log):
        raise MeasureError(f"{log}: no such file")
    with open(log, errors="replace") as handle:
        lines = handle.readlines()
    announced = [match.groups() for match in map(DATA.match, lines) if match]
    if not announced:
        raise MeasureError(f"{log}: the deck wrote no lv data")
    files = [name for name, _ in announced]
    if len(set(files)) != len(files):
        raise MeasureError(f"{log}: an lv data file is announced twice")
    spans = []
    for name, start, stop, label in (match.groups() for match in map(SPAN.match, lines) if match):
        if name not in files:
            raise MeasureError(f"{log}: a span of {name}, which no lv data line announces")
        start, stop = parse_number(start, f"the start of span {label}"), parse_number(stop, f"the end of span {label}")
        if not stop > start:
            raise MeasureError(f"{log}: span {label} ends at {stop:g} s, not after its start")
        spans.append((os.path.join(folder, name), start, stop, label))
    return [(os.path.join(folder, name), label) for name, label in announced], spans


def in_span(columns, path, start, stop):
    """The columns within start to stop, with the span's last fifth marked."""
    time = columns["time"]
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise MeasureError(f"{path}: fewer than two points from {start:g} to {stop:g} s")
    if time[inside][-1] < stop - 1e-3 * (stop - start):
        raise MeasureError(f"{path}: the data ends at {time[-1]:g} s, before the span's end at {stop:g} s")
    tail = time[inside] >= stop - (stop - start) / 5
    if tail.sum() < 2:
        raise MeasureError(f"{path}: one point in the last fifth of the span from {start:g} to {stop:g} s")
    return {name: wave[inside] for name, wave in columns.items() if name != "time"}, tail


def settling(columns, tail):
    """(volts, node) of the largest change of a node from its last value over the tail."""
    return max((float(numpy.abs(wave[tail] - wave[-1]).max()), name) for name, wave in columns.items())


def read(path, found):
    wanted = nodes(found)
    try:
        return table(path, wanted)
    except MeasureError as error:
        raise MeasureError(f"{error}: a terminal of an sg13_lv device was not saved") from None


def describe(worst):
    volts, path, model, (first, second) = worst
    return f"{volts:.4f} V from {first} to {second} of {path} ({model})"


def check(folder):
    """Largest terminal difference over every analysis of a run, from its own netlist and data files."""
    found = devices([os.path.join(folder, "run.sp")])
    results, pairs, by_device, data = [], {}, {}, {}
    announced, spans = analyses(folder, os.path.join(folder, "run.log"))
    for path, label in announced:
        data[path] = read(path, found)
        worst = worst_in(data[path], found, path, pairs, by_device)
        results.append((worst, label))
        print(f"lv largest in {label}: {describe(worst)}")
    for path, start, stop, label in spans:
        columns, tail = in_span({**data[path], **table(path, ["time"])}, path, start, stop)
        print(f"lv largest at {label}: {describe(worst_in(columns, found, path))}")
        volts, node = settling(columns, tail)
        print(f"lv settling at {label}: {1e3 * volts:.2f} mV on {node} over the last fifth")
        if volts > SETTLE_V:
            raise MeasureError(f"{label}: {node} still moves by {1e3 * volts:.1f} mV over the last fifth of its span,"
                               f" more than {1e3 * SETTLE_V:.0f} mV")
    for pair in sorted(pairs, key=lambda pair: -pairs[pair][0]):
        print(f"lv largest {pair[0]} to {pair[1]} of the run: {describe(pairs[pair])}")
    for device in sorted(by_device, key=lambda device: -by_device[device][0])[:RANKED]:
        volts, _, model, (first, second) = by_device[device]
        print(f"lv device {device} ({model}), its largest over the run: {volts:.4f} V from {first} to {second}")
    worst, label = max(results, key=lambda result: result[0][0])
    print(f"lv largest of the run, in {label}: {describe(worst)}, against {LIMIT_V} V")
    print(f"lv devices checked: {len(found)}, nodes saved: {len(nodes(found))}, analyses: {len(results)}")
    figure("lv_max_v", worst[0])
    return worst


def main(argv):
    parser = argparse.ArgumentParser(prog="lv_terminals.py")
    commands = parser.add_subparsers(dest="command", required=True)
    save = commands.add_parser("save", help="write the save list for the sg13_lv terminals of a netlist")
    save.add_argument("output")
    save.add_argument("netlists", nargs="+", help="cells first, then the deck's top file")
    commands.add_parser("check", help="largest terminal difference over the run in $SIGNOFF_DIR")
    options = parser.parse_args(argv[1:])
    if options.command == "save":
        text = save_list(devices(options.netlists))
        os.makedirs(os.path.dirname(os.path.abspath(options.output)), exist_ok=True)
        with open(options.output, "w") as handle:
            handle.write(text)
    else:
        check(run_folder())


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MeasureError as error:
        sys.exit(f"lv_terminals: {error}")
