#!/usr/bin/env python3
"""The datasheet's curves, drawn from the tables that the benches of one signoff run left in its spec folder."""

import argparse
import glob
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches", "measure"))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

from temperature import coded_temperature, knee, own_ranges, sweeps  # noqa: E402
from waves import MeasureError, table  # noqa: E402

KNEE_CORNERS = ("typical", "slow_cold", "fast_cold")
CORNERS = ("typical", "slow_hot", "slow_cold", "fast_cold")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")


def folder_of(spec, bench, corner):
    path = os.path.join(spec, bench, corner)
    if not os.path.isdir(path):
        raise MeasureError(f"{path}: no run of {bench} at {corner}")
    return path


def printed(path):
    """Every "name = number" line of a log."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    found = {}
    with open(path) as handle:
        for line in handle:
            match = FIGURE.match(line)
            if match:
                try:
                    found[match.group(1)] = float(match.group(2))
                except ValueError:
                    continue
    return found


def knee_map(spec):
    result = {}
    for corner in KNEE_CORNERS:
        folder = folder_of(spec, "knee", corner)
        paths = [os.path.join(folder, f"knee_{code}.txt") for code in range(16)]
        paths += sorted(glob.glob(os.path.join(folder, "knee_*_high.txt")))
        found = own_ranges(sweeps(paths))
        result[corner] = [knee(temp, imod, coded_temperature(code), bound=True) for code, (temp, imod) in sorted(found.items())]
    return result


def draw_knee_map(spec, out):
    found = knee_map(spec)
    codes = numpy.arange(16)
    coded = numpy.array([coded_temperature(code) for code in codes])
    figure, axes = plt.subplots(figsize=(5.0, 3.0))
    for corner, knees in found.items():
        axes.plot(codes, numpy.array(knees) - coded, marker="o", markersize=3, label=corner)
    for limit in (-12.0, 12.0):
        axes.axhline(limit, color="0.3", linestyle="--", linewidth=0.8)
    axes.set_xlabel("TCSTART")
    axes.set_ylabel("knee - coded start (C)")
    axes.set_ylim(-14, 14)
    axes.set_title("Knee of IMOD against its coded start, TCSLOPE 15", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    save(figure, out, "knee_map.png")


def draw_imod(spec, out):
    data = table(os.path.join(folder_of(spec, "model", "typical"), "model_imod.txt"),
                 ["tcstart", "tcslope", "temp_c", "imod_transistor_ma", "imod_model_ma"])
    figure, axes = plt.subplots(figsize=(5.0, 3.4))
    cases = sorted(set(zip(data["tcstart"].round().astype(int), data["tcslope"].round().astype(int))))
    for start, slope in cases:
        rows = (data["tcstart"].round() == start) & (data["tcslope"].round() == slope)
        order = numpy.argsort(data["temp_c"][rows])
        line, = axes.plot(data["temp_c"][rows][order], data["imod_transistor_ma"][rows][order],
                          label=f"TCSTART {start}, TCSLOPE {slope}")
        axes.plot(data["temp_c"][rows][order], data["imod_model_ma"][rows][order], color=line.get_color(),
                  linestyle=":", linewidth=1.0)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("IMOD (mA)")
    axes.set_title("IMOD at typical, transistors (solid) and model (dotted)", fontsize=9)
    axes.legend(fontsize=6)
    axes.grid(alpha=0.3)
    save(figure, out, "imod_temperature.png")


def draw_er(spec, out):
    folder = folder_of(spec, "model", "typical")
    data = table(os.path.join(folder, "model_er.txt"), ["temp_c", "er_db"])
    found = printed(os.path.join(folder, "command.log"))
    missing = [name for name in ("fitted_tcstart", "fitted_tcslope", "er_variation_db") if name not in found]
    if missing:
        raise MeasureError(f"{folder}/command.log: no {', '.join(missing)}")
    order = numpy.argsort(data["temp_c"])
    figure, axes = plt.subplots(figsize=(5.0, 3.0))
    axes.plot(data["temp_c"][order], data["er_db"][order])
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("extinction ratio (dB)")
    axes.set_title(f"Extinction ratio at 2 mW, TCSTART {found['fitted_tcstart']:.0f}, TCSLOPE "
                   f"{found['fitted_tcslope']:.0f}, typical (model): {found['er_variation_db']:.2f} dB", fontsize=8)
    axes.grid(alpha=0.3)
    save(figure, out, "er_temperature.png")


def draw_prbs(spec, out, window_ns=40.0):
    data = table(os.path.join(folder_of(spec, "prbs", "typical"), "prbs.txt"), ["time", "i_outp"])
    time_ns = data["time"] * 1e9
    start = time_ns[-1] - window_ns
    keep = time_ns >= start
    figure, axes = plt.subplots(figsize=(5.0, 2.8))
    axes.plot(time_ns[keep] - start, data["i_outp"][keep] * 1e3, linewidth=0.8)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("I(OUTP) (mA)")
    axes.set_title("PRBS7 at 1.25 Gb/s, 10 mA modulation, typical", fontsize=9)
    axes.grid(alpha=0.3)
    save(figure, out, "prbs_current.png")


def draw_eye(spec, out):
    """Eye diagrams at 2.5 Gb/s at slow_hot after the reference receiver, at PESET 0 and at the recommended code."""
    folder = folder_of(spec, "prbs25", "slow_hot")
    code = printed(os.path.join(folder, "run.log")).get("peset")
    if code is None:
        raise MeasureError(f"{folder}: the run does not print its PESET code")
    figure, panels = plt.subplots(1, 2, figsize=(6.0, 2.6), sharey=True)
    for axes, name, title in ((panels[0], "eye_off.txt", "PESET 0"), (panels[1], "eye.txt", f"PESET {code:.0f}")):
        data = table(os.path.join(folder, name), ["bit", "phase_ps", "light_mw"])
        for index in numpy.unique(data["bit"]):
            keep = data["bit"] == index
            axes.plot(data["phase_ps"][keep], data["light_mw"][keep], color="C0", linewidth=0.4, alpha=0.5)
        axes.set_xlabel("time from the sampling instant (ps)")
        axes.set_title(title, fontsize=9)
        axes.grid(alpha=0.3)
    panels[0].set_ylabel("light after the receiver (mW)")
    figure.suptitle("PRBS7 at 2.5 Gb/s, slow_hot, package and dynamic laser", fontsize=9)
    save(figure, out, "prbs25_eye.png")


def draw_test_pin(spec, out):
    found, notes = {}, {}
    for corner in CORNERS:
        log = os.path.join(folder_of(spec, "testpin", corner), "post.log")
        found[corner] = printed(log)
        with open(log) as handle:
            notes[corner] = handle.read()
        if not any(name.endswith("_pct") and name != "error_pct" for name in found[corner]):
            raise MeasureError(f"testpin at {corner}: no case errors in its post.log")
    cases = sorted({name for corner in CORNERS for name in found[corner] if name.endswith("_pct") and name != "error_pct"})
    errors = {}
    for corner in CORNERS:
        errors[corner] = []
        for name in cases:
            if name in found[corner]:
                errors[corner].append(found[corner][name])
            elif f"{name[:-4]}: left out" in notes[corner]:
                # a tap whose loop is open at the corner's temperature is left out by the bench, and gets no bar
                errors[corner].append(numpy.nan)
            else:
                raise MeasureError(f"testpin at {corner}: case {name} is missing and was not left out by the bench")
    figure, axes = plt.subplots(figsize=(5.0, 3.0))
    width = 0.8 / len(CORNERS)
    for index, corner in enumerate(CORNERS):
        axes.bar(numpy.arange(len(cases)) + index * width, errors[corner], width, label=corner)
    axes.axhline(3.0, color="0.3", linestyle="--", linewidth=0.8)
    axes.set_xticks(numpy.arange(len(cases)) + 0.4 - width / 2)
    axes.set_xticklabels([name[:-4].replace("_", " ") for name in cases], fontsize=6, rotation=15)
    axes.set_ylabel("error (%)")
    axes.set_title("ATEST against one hundredth of the selected current", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3, axis="y")
    save(figure, out, "test_pin_error.png")


def save(figure, out, name):
    figure.tight_layout()
    figure.savefig(os.path.join(out, name), dpi=100)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("spec", help="a signoff run's spec folder, for example build/signoff/vcsel_driver/spec")
    parser.add_argument("out", help="folder for the PNG files")
    args = parser.parse_args(argv)
    if not os.path.isdir(args.spec):
        raise MeasureError(f"{args.spec}: no such folder")
    os.makedirs(args.out, exist_ok=True)
    for draw in (draw_imod, draw_knee_map, draw_prbs, draw_er, draw_test_pin, draw_eye):
        draw(args.spec, args.out)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"datasheet_plots: {error}")
