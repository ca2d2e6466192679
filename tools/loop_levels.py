#!/usr/bin/env python3
"""The driver's SPICE levels with its loops broken, for the loop testbenches.

Each break is LEVEL/INSTANCE.PIN:PROBE:PLUS:MINUS. In the product the pin shares one net with its partner. Here
the pin takes a net of its own, whichever of PLUS and MINUS it does not carry, and a zero-valued source PROBE
joins PLUS to MINUS beside the instance. Every other level is copied unchanged, so that includes still resolve.
"""

import argparse
import glob
import os
import re
import sys

BREAK = re.compile(r"^(\w+)/(\w+)\.(\w+):(\w+):(\w+):(\w+)$")


class LevelError(Exception):
    pass


def parse_break(text):
    match = BREAK.match(text)
    if not match:
        raise LevelError(f"'{text}': a break is LEVEL/INSTANCE.PIN:PROBE:PLUS:MINUS")
    level, instance, pin, probe, plus, minus = match.groups()
    if probe[0].lower() != "v":
        raise LevelError(f"'{text}': the probe {probe} must be a voltage source, named v...")
    if plus.lower() == minus.lower():
        raise LevelError(f"'{text}': the probe joins {plus} to itself")
    return {"level": level, "instance": instance, "pin": pin, "probe": probe, "plus": plus, "minus": minus}


def subcircuit_ports(paths):
    """Ports of every subcircuit defined in the files, xschem's commented headers included, by lower-case name."""
    ports = {}
    for path in paths:
        headers = []
        with open(path, errors="replace") as handle:
            for line in handle:
                stripped = line.strip()
                if re.match(r"^(\*\*)?\.subckt\s", stripped, re.I):
                    headers.append(stripped.lstrip("*").split()[1:])
                elif headers and re.match(r"^\*?\+", stripped) and headers[-1] is not None:
                    headers[-1] += stripped.lstrip("*").lstrip("+").split()
                else:
                    headers.append(None)
        for header in filter(None, headers):
            names = [word for word in header[1:] if "=" not in word and word.lower() != "params:"]
            ports.setdefault(header[0].lower(), names)
    return ports


def words(line):
    """(start, end) of each word of a physical line, a continuation's '+' left out."""
    spans = [match.span() for match in re.finditer(r"\S+", line)]
    if spans and line[spans[0][0]:spans[0][1]] == "+":
        spans = spans[1:]
    elif spans and line[spans[0][0]] == "+":
        spans[0] = (spans[0][0] + 1, spans[0][1])
    return spans


def level_span(lines, level):
    """First and last line index of the subcircuit LEVEL, its .subckt and .ends lines included."""
    start = None
    for index, line in enumerate(lines):
        first = line.split()[:2]
        if start is None and len(first) == 2 and first[0].lower() == ".subckt" and first[1].lower() == level.lower():
            start = index
        elif start is not None and first and first[0].lower() == ".ends":
            return start, index
    if start is not None:
        raise LevelError(f"subcircuit {level} never ends")
    return None


def apply_break(lines, cut, ports):
    span = level_span(lines, cut["level"])
    if span is None:
        raise LevelError(f"no subcircuit {cut['level']}")
    start, end = span
    body = [index for index in range(start + 1, end)
            if lines[index].strip() and not lines[index].lstrip().startswith("*")]

    # the instance and its continuation lines
    found = [index for index in body if lines[index].split()[0].lower() == cut["instance"].lower()]
    if len(found) != 1:
        raise LevelError(f"{cut['level']}: {len(found)} instances named {cut['instance']}, not 1")
    physical = [found[0]]
    for index in range(found[0] + 1, end):
        stripped = lines[index].strip()
        if stripped.startswith("+"):
            physical.append(index)
        elif stripped and not stripped.startswith("*"):
            break
    places = [(index, span) for index in physical for span in words(lines[index])]
    texts = [lines[index][a:b] for index, (a, b) in places]
    plain = []
    for text in texts[1:]:
        if "=" in text or text.lower() == "params:":
            break
        plain.append(text)
    if not plain:
        raise LevelError(f"{cut['level']}/{cut['instance']}: an instance with no subcircuit")
    cell, nodes = plain[-1], plain[:-1]
    if cell.lower() not in ports:
        raise LevelError(f"{cut['level']}/{cut['instance']}: no ports known for {cell}")
    names = [port.lower() for port in ports[cell.lower()]]
    if len(names) != len(nodes):
        raise LevelError(f"{cut['level']}/{cut['instance']}: {len(nodes)} nodes for the {len(names)} ports of {cell}")
    if cut["pin"].lower() not in names:
        raise LevelError(f"{cut['level']}/{cut['instance']}: {cell} has no pin {cut['pin']}")
    position = names.index(cut["pin"].lower())

    # the pin's net must be one side of the probe, and the other side a net that the level does not have yet
    held = nodes[position].lower()
    sides = (cut["plus"].lower(), cut["minus"].lower())
    if held not in sides:
        raise LevelError(f"{cut['level']}/{cut['instance']}.{cut['pin']} is on {nodes[position]}, "
                         f"not on {cut['plus']} or {cut['minus']}")
    other = cut["minus"] if held == sides[0] else cut["plus"]
    level_words = {word.lower().lstrip("+") for index in range(start, end + 1)
                   if not lines[index].lstrip().startswith("*") for word in lines[index].split()}
    if other.lower() in level_words:
        raise LevelError(f"{cut['level']}: {other} is already a net or name in the level, so the break would join it")
    if cut["probe"].lower() in level_words:
        raise LevelError(f"{cut['level']}: {cut['probe']} is already a name in the level")

    index, (a, b) = places[position + 1]
    lines[index] = lines[index][:a] + other + lines[index][b:]
    lines.insert(physical[-1] + 1, f"{cut['probe']} {cut['plus']} {cut['minus']} 0")


def derive(levels, cells, out, breaks):
    sources = sorted(glob.glob(os.path.join(levels, "*.spice")))
    if not sources:
        raise LevelError(f"no SPICE levels under {levels}")
    cell_files = sorted(glob.glob(os.path.join(cells, "*.spice")))
    if not cell_files:
        raise LevelError(f"no cell netlists under {cells}")
    ports = subcircuit_ports(sources + cell_files)
    cuts = [parse_break(text) for text in breaks]
    if not cuts:
        raise LevelError("no break given")
    probes = [cut["probe"].lower() for cut in cuts]
    if len(set(probes)) != len(probes):
        raise LevelError("two breaks name the same probe")

    texts = {}
    for path in sources:
        with open(path) as handle:
            texts[path] = handle.read().split("\n")
    for cut in cuts:
        owners = [path for path, lines in texts.items() if level_span(lines, cut["level"])]
        if len(owners) != 1:
            raise LevelError(f"{len(owners)} files define {cut['level']}, not 1")
        apply_break(texts[owners[0]], cut, ports)

    os.makedirs(out, exist_ok=True)
    for path, lines in texts.items():
        name = os.path.basename(path)
        notes = [cut["probe"] for cut in cuts if level_span(lines, cut["level"])]
        mark = f"* generated by tools/loop_levels.py from spice/{name}"
        mark += f", loops broken at {', '.join(notes)}" if notes else ", unchanged"
        with open(os.path.join(out, name), "w") as handle:
            handle.write("\n".join([mark] + lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--levels", required=True, help="folder of the product's levels")
    parser.add_argument("--cells", required=True, help="folder of the leaf cells' netlists, for their pin order")
    parser.add_argument("--out", required=True, help="folder to write the broken levels to")
    parser.add_argument("breaks", nargs="*", help="LEVEL/INSTANCE.PIN:PROBE:PLUS:MINUS")
    args = parser.parse_args(argv)
    try:
        derive(args.levels, args.cells, args.out, args.breaks)
    except (LevelError, OSError) as error:
        print(f"loop_levels: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
