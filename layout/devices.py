#!/usr/bin/env python3
"""Device cells of tcc_core, drawn by the kit's own KLayout PCells, with the pin boxes that the Magic script places
and wires. Run with KLAYOUT_PATH set to the kit's klayout folder, under a Python that has the klayout module."""

import argparse
import os
import re
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

# name: (PCell, total width, length, fingers), the schematic's sizes folded to the rows' heights
TRANSISTORS = {
    "nsw": ("nmosHV", 1, 0.45, 1),  # tap switches and logic, the least hv size
    "psw": ("pmosHV", 1, 0.45, 1),  # logic and transmission gates
    "nbias": ("nmosHV", 2, 4, 1),  # mb1, mb2, mb4, mb5
    "pbias": ("pmosHV", 16, 4, 2),  # mb3, mb6, mat, map2 in 8 um fingers, the height of the pmos rows
    "ppair": ("pmosHV", 4, 4, 1),  # a quarter of the common-centroid input pair
    "nload": ("nmosHV", 4, 4, 1),  # first-stage loads
    "nstage": ("nmosHV", 8, 4, 2),  # mn2 in 4 um fingers, the height of its row
    "nsink": ("nmosHV", 4, 1, 1),  # mn1 and mk2
    "pmirror": ("pmosHV", 8, 2, 1),  # mp3a to mp3f
    "pcode": ("pmosHV", 0.5, 10, 1),  # weak pull-up of code
    "pkeep": ("pmosHV", 0.5, 20, 1),  # keep-alive source
    "nkeep": ("nmosHV", 0.5, 24, 1),  # replica sink mk3
}
TIES = {"ptap": "ptap1", "ntap": "ntap1"}
CAPACITOR = ("cmim", 45, 45)  # the 3 pF miller capacitor
LAYERS = {"metal1": (8, 0), "metal5": (67, 0), "topmetal1": (126, 0), "poly": (5, 0), "active": (1, 0), "thickox": (44, 0),
          "nwell": (31, 0), "resistor": (128, 0), "mim": (36, 0)}


def microns(value):
    return f"{value:g}u"


def made(pcell, parameters):
    """One PCell in a layout of its own, so that no two variants share a drawing."""
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    cell = layout.create_cell(pcell, "SG13_dev", parameters)
    if cell is None:
        sys.exit(f"devices: the kit has no PCell {pcell}")
    made.layouts.append(layout)  # a cell lives only as long as its layout
    return cell


made.layouts = []


def boxes(cell, layer):
    layout = cell.layout()
    index = layout.find_layer(*LAYERS[layer])
    if index is None:
        return []
    region = pya.Region(cell.begin_shapes_rec(index)).merged()
    return sorted(([box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000] for box in (shape.bbox() for shape in region.each())),
                  key=lambda box: (box[0], box[1]))


def extent(cell):
    box = cell.bbox()
    return [box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000]


def resistors(netlist):
    """{instance: length in nm} of the schematic's rppd segments, all 1 um wide."""
    with open(netlist) as stream:
        return {name: round(float(length) * 1e9) for name, length in re.findall(r"(?im)^(x\S+) .* rppd w=1e-6 l=(\S+)", stream.read())}


def tcl_list(values):
    return "{" + " ".join(tcl_list(value) if isinstance(value, list) else f"{value:.4f}".rstrip("0").rstrip(".") for value in values) + "}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("netlist", help="the schematic netlist, for the lengths of its rppd segments")
    parser.add_argument("gds", help="GDS file to write with every device cell")
    parser.add_argument("pins", help="Tcl file to write with each cell's pins")
    args = parser.parse_args(argv)

    output = pya.Layout()
    output.dbu = 0.001
    lines = []

    # cells are named apart from the kit's own, which Magic reads beside them
    def keep(name, cell, kind, **shapes):
        copy = output.create_cell(f"tcc_{name}")
        copy.copy_tree(cell)
        copy.flatten(True)
        lines.append(f"dict set device {name} [dict create kind {kind} extent {tcl_list(extent(copy))} "
                     + " ".join(f"{key} {tcl_list(value)}" for key, value in shapes.items()) + "]")

    for name, (pcell, width, length, fingers) in TRANSISTORS.items():
        cell = made(pcell, {"w": microns(width), "l": microns(length), "ng": fingers})
        keep(name, cell, "mos", strips=boxes(cell, "metal1"), gates=boxes(cell, "poly"), active=boxes(cell, "active")[-1:][0],
             thickox=boxes(cell, "thickox")[0])

    lengths = resistors(args.netlist)
    for length in sorted(set(lengths.values())):
        cell = made("rppd", {"w": "1u", "l": microns(length / 1000)})
        keep(f"rppd_{length}", cell, "rppd", heads=sorted(boxes(cell, "metal1"), key=lambda box: box[1]),
             body=boxes(cell, "resistor")[0])

    for name, pcell in TIES.items():
        cell = made(pcell, {})
        keep(name, cell, "tie", pad=boxes(cell, "metal1")[0])

    pcell, width, length = CAPACITOR
    cell = made(pcell, {"w": microns(width), "l": microns(length)})
    keep("cmim", cell, "cap", plate=boxes(cell, "metal5")[0], top=boxes(cell, "topmetal1")[0], mim=boxes(cell, "mim")[0])

    options = pya.SaveLayoutOptions()
    options.format, options.write_context_info = "GDS2", False
    output.write(args.gds, options)
    lines += [f"dict set resistor {name} {length}" for name, length in lengths.items()]
    with open(args.pins, "w") as stream:
        stream.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
