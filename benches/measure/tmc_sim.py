"""The test-mode controller's Icarus benches: failed checks around the model, and unknown outputs after reset."""

import os
import re
import subprocess
import sys

from waves import MeasureError, figure, run_folder

RTL = "rtl/test_mode_ctrl.sv"
MODEL = "model/vcsel_driver_model.sv"
BENCH = "tests/logic/test_mode_ctrl_tb.sv"
RESET_BENCH = "tests/logic/test_mode_ctrl_reset_tb.sv"
TIMEOUT_S = 300


def counts(text, names):
    """Counts that a bench prints once each as 'name = number'."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if not match or match[1] not in names:
            continue
        if match[1] in found:
            raise MeasureError(f"{match[1]} is printed twice")
        if not re.fullmatch(r"\d+", match[2]):
            raise MeasureError(f"{match[1]} is {match[2]!r}, not a count")
        found[match[1]] = int(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"the bench prints no {', '.join(missing)}")
    return found


def judged(text, total, failed):
    """Checks and failures of a bench, with one FAIL line for each failure."""
    found = counts(text, [total, failed])
    if found[total] == 0:
        raise MeasureError(f"the bench made no checks ({total} = 0)")
    listed = sum(1 for line in text.splitlines() if line.startswith("FAIL"))
    if listed != found[failed]:
        raise MeasureError(f"the bench counts {found[failed]} failures and lists {listed}")
    return found


def simulate(name, sources, folder):
    """Compiles and runs one bench; its output, which is also kept in the run folder."""
    for source in sources:
        if not os.path.isfile(source):
            raise MeasureError(f"{source}: no such file")
    image = os.path.join(folder, f"{name}.vvp")
    log = os.path.join(folder, f"{name}.log")
    steps = [["iverilog", "-g2012", "-o", image, *sources], ["vvp", "-n", image]]
    with open(log, "w") as handle:
        for step in steps:
            try:
                result = subprocess.run(step, capture_output=True, text=True, timeout=TIMEOUT_S, check=False)
            except FileNotFoundError:
                raise MeasureError(f"{step[0]} is not installed") from None
            except subprocess.TimeoutExpired:
                raise MeasureError(f"{name}: {step[0]} ran past {TIMEOUT_S} s") from None
            handle.write(result.stdout + result.stderr)
            if result.returncode != 0:
                raise MeasureError(f"{name}: {step[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def main():
    folder = run_folder()

    reset = judged(simulate("reset", [RTL, RESET_BENCH], folder), "samples", "unknowns")
    figure("reset_unknowns", reset["unknowns"])

    bench = judged(simulate("bench", [RTL, MODEL, BENCH], folder), "checks", "failures")
    figure("checks", bench["checks"])
    figure("failures", bench["failures"])


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        sys.exit(f"tmc_sim: {error}")
