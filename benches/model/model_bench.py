"""Model bench: block simulations at the corner give the parameters of vcsel_driver_model.sv, which then gives the
extinction ratio over temperature at fitted codes and is held against a transistor sweep of IMOD."""

import os
import re
import resource
import subprocess
import sys

import numpy

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.join(ROOT, "benches", "measure"))
sys.path.insert(0, HERE)

import figures  # noqa: E402
import fits  # noqa: E402
from waves import MeasureError, table  # noqa: E402

MODEL = os.path.join(ROOT, "model", "vcsel_driver_model.sv")
TESTBENCH = os.path.join(HERE, "model_tb.sv")

ER_TEMPS = numpy.arange(-40.0, 106.0, 1.0)
SHAPER_TEMPS = (27.0, 105.0, -40.0)
DRIVER_START_CODES = (0, 7, 15)
DRIVER_SLOPE_CODES = (0, 15)
DAC_TEMPERATURE_CODE = 64

ERROR = re.compile(r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|no such command|"
                   r"unable to open|undefined parameter|too (few|many) parameters|is not a valid", re.I)
# the kit's rppd model warns of its own voltage range at every iteration, which says nothing here
NOISE = "voltage is greater than specified by vmax"


def environment():
    names = {name: os.environ.get(f"SIGNOFF_{name.upper()}") for name in ("dir", "header", "netlist", "corner")}
    missing = [f"SIGNOFF_{name.upper()}" for name, value in names.items() if not value]
    if missing:
        raise MeasureError(f"{', '.join(missing)} not set; the bench runs under signoff")
    for name in ("header", "netlist"):
        if not os.path.isfile(names[name]):
            raise MeasureError(f"{names[name]}: no such file")
    if not os.path.isdir(names["dir"]):
        raise MeasureError(f"{names['dir']}: no such folder")
    return names


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


INCLUDE = re.compile(r'^\s*\.include\s+"?([^"\s]+)"?\s*$', re.I)


def project_text(path, depth=0):
    """A project file with its project includes written in place and $ROOT set, as signoff does for its own decks.
    The controller's d_cosim library is named from $ROOT, which ngspice itself does not expand."""
    if depth > 8:
        raise MeasureError(f"{path}: includes nest deeper than 8")
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    lines = []
    with open(path) as handle:
        for line in handle:
            match = INCLUDE.match(line)
            target = os.path.normpath(os.path.join(os.path.dirname(path), match[1])) if match else None
            if target and os.path.commonpath([target, ROOT]) == ROOT:
                lines.append(project_text(target, depth + 1))
            else:
                lines.append(line.rstrip("\n").replace("$ROOT", ROOT))
    return "\n".join(lines)


def simulate(setup, name, title, parameters):
    """Writes a deck around a body in this folder, runs ngspice in the run folder and checks its log."""
    deck = os.path.join(setup["dir"], f"{name}.sp")
    lines = [title, f'.include "{setup["header"]}"', f'.include "{setup["netlist"]}"']
    lines += [f".param {key}={value:.10g}" for key, value in parameters.items()]
    lines += [project_text(os.path.join(HERE, name + ".inc")), ".end"]
    with open(deck, "w") as handle:
        handle.write("\n".join(lines) + "\n")

    # ngspice's notes go to stderr and the deck's echoes to stdout, so both share one line-buffered pipe to keep
    # each note under the analysis that it belongs to
    start = child_seconds()
    try:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck], cwd=setup["dir"], stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, timeout=1800)
    except FileNotFoundError:
        raise MeasureError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{name}: ngspice ran past 30 minutes") from None
    seconds = child_seconds() - start
    output = [line for line in done.stdout.split("\n") if NOISE not in line]
    with open(os.path.join(setup["dir"], f"{name}.log"), "w") as handle:
        handle.write("\n".join(output) + "\n")
    errors = [line.strip() for line in output if ERROR.search(line)]
    if done.returncode != 0 or errors:
        raise MeasureError(f"{name}: ngspice failed ({errors[0] if errors else f'exit code {done.returncode}'}); "
                           f"see {name}.log")

    text = "\n".join(output)
    iterations = re.findall(r"Total iterations\s*=\s*(\d+)", text)
    first, lost = points_from_zero(output)
    print(f"model bench: {name}: {text.count('Starting dynamic gmin stepping')} points by dynamic gmin stepping, "
          f"{text.lower().count('starting source stepping')} by source stepping, "
          f"{text.lower().count('transient op started')} by the transient fallback, "
          f"{iterations[-1] if iterations else 'no'} Newton iterations, {seconds:.1f} CPU s")
    print(f"{name}_points_from_zero = {first + lost} ({first} first points of analyses, {lost} lost continuations)")
    return seconds


def points_from_zero(lines):
    """First points of the analyses and points of lost continuation, each found by dynamic gmin stepping. Every
    analysis in a block deck is announced by an echo of 'analysis NAME'."""
    first = lost = 0
    opened = False
    for line in lines:
        if line.startswith("analysis "):
            opened = True
        elif "Starting dynamic gmin stepping" in line:
            if opened:
                first += 1
            else:
                lost += 1
            opened = False
    return first, lost


def columns(setup, name, wanted):
    found = table(os.path.join(setup["dir"], name), wanted)
    return [found[column] for column in wanted]


def at_temperature(temp, expected, what):
    if numpy.any(numpy.abs(temp - expected) > 0.01):
        raise MeasureError(f"{what}: analysed at {temp[0]:g} C, not {expected:g} C")


def ptat(setup):
    temp, current = columns(setup, "ptat.txt", ["temperature", "ip_dac"])
    params, error = fits.fit_ptat(temp, current * 1e6)
    print(f"model bench: ptat {params['ptat_ua']:.4f} uA at 27 C, fitted within {100 * error:.3f} %")
    return params


def compensation(setup):
    found = {}
    for name, cases in (("compensation_codes.txt", range(16)), ("compensation_taps.txt", (16, 17))):
        case, temp, icomp = columns(setup, name, ["case", "temperature", "icomp"])
        for number in cases:
            rows = numpy.abs(case - number) < 1e-6
            if rows.sum() < 5:
                raise MeasureError(f"{name}: no sweep for case {number}")
            found[number] = (temp[rows], 1e6 * icomp[rows])
    params, error = fits.fit_compensation(found)
    print(f"model bench: compensation fitted within {error:.3f} uA, knees " +
          " ".join(f"{params[('knee_c', case)]:.1f}" for case in range(fits.CASES)) + " C")
    return params


def microamps(setup, name, wanted, temp_c=None):
    """A table's currents in uA, IMOD and IBIAS in mA, with the temperature checked where it is fixed."""
    found = dict(zip(wanted, columns(setup, name, wanted)))
    for column in wanted:
        if column in ("imod", "ibias"):
            found[column] = 1e3 * found[column]
        elif column not in ("path", "extra", "temperature"):
            found[column] = 1e6 * found[column]
    if temp_c is not None:
        at_temperature(found["temperature"], temp_c, name)
    return found


def output_path(setup, params):
    fitted = dict(params)

    dac = microamps(setup, "output_dac.txt", ["path", "temperature", "imodref", "imod", "iclamp"], 27.0)
    fitted.update(fits.fit_dac(dac["path"], dac["imodref"], fitted["ptat_ua"])[0])

    clamps, shapers = {}, {}
    for temp_c in SHAPER_TEMPS:
        clamps[temp_c] = microamps(setup, f"output_clamp_{temp_c:g}.txt",
                                   ["extra", "temperature", "imodref", "imod", "iclamp"], temp_c)
        shapers[temp_c] = microamps(setup, f"output_shaper_{temp_c:g}.txt",
                                    ["path", "temperature", "imodref", "imod", "iclamp"], temp_c)
    limit_share = float(numpy.max(clamps[27.0]["imodref"]) / numpy.mean(clamps[27.0]["iclamp"]))
    shaper_params, error = fits.fit_shaper(
        {temp_c: (sweep["path"], sweep["imodref"], sweep["iclamp"]) for temp_c, sweep in shapers.items()}, limit_share)
    fitted.update(shaper_params)
    print(f"model bench: shaper fitted within {error:.3f} uA")

    # clamp limit and droop at each temperature, as shares of the clamp current
    limits = {temp_c: fits.fit_clamp(fits.clamp_total(sweep["extra"], sweep["imodref"]), sweep["imodref"], sweep["iclamp"])
              for temp_c, sweep in clamps.items()}
    fitted["clamp_ratio"], fitted["clamp_droop"] = limits[27.0]

    # ceiling at ceilset 0 and 31, and the copy of imod_ref that the bias reference gives up, from the same
    # ceiling at modset 64 in the temperature sweep
    ceiling = microamps(setup, "output_ceiling.txt", ["path", "temperature", "ibiasref", "iclamp", "imodcopy"], 27.0)
    ends = [numpy.nonzero(numpy.abs(ceiling["path"] - end) < 1e-6)[0] for end in (0.0, 1.0)]
    if not all(len(end) for end in ends):
        raise MeasureError("ceiling: no point at ceilset 0 or 31")
    low, high = ends[0][0], ends[1][0]
    sweep = microamps(setup, "output_temperature.txt",
                      ["temperature", "imodref", "imod", "ibias", "ibiasref", "imodcopy", "monitor"])
    temp = sweep["temperature"]
    if temp.min() > -35 or temp.max() < 100:
        raise MeasureError("temperature sweep: does not span -40 to 105 C")
    biasref_27, _ = fits.relative_polynomial(temp, sweep["ibiasref"], "bias reference against temperature")
    copy_27, _ = fits.relative_polynomial(temp, sweep["imodcopy"], "imod copy against temperature")
    copy_gain = (ceiling["ibiasref"][high] - biasref_27) / (copy_27 - ceiling["imodcopy"][high])
    if not 0.5 < copy_gain < 1.5:
        raise MeasureError(f"ceiling: the imod copy takes {copy_gain:.3g} of imod_ref from the bias reference")
    reference = ceiling["ibiasref"] + copy_gain * ceiling["imodcopy"]
    step = (reference[high] - reference[low]) / 31
    fitted["copy_gain"] = copy_gain
    fitted["ceil_step_ua"] = step
    fitted["ceil_base"] = reference[low] / step
    fitted["clamp_share"] = ceiling["iclamp"][high] / reference[high]
    share_low = ceiling["iclamp"][low] / reference[low]
    if abs(share_low / fitted["clamp_share"] - 1) > 0.03:
        raise MeasureError(f"ceiling: the clamp takes {share_low:.4f} of the reference at ceilset 0 and "
                           f"{fitted['clamp_share']:.4f} at 31")
    _, (fitted["ceil_tc1"], fitted["ceil_tc2"]) = fits.relative_polynomial(
        temp, sweep["ibiasref"] + copy_gain * sweep["imodcopy"], "ceiling against temperature")

    # dac against temperature, below the clamp at ceilset 31
    fitted["dac_tc"] = 0.0
    base = sweep["imodref"] - fits.shaped_current(fitted, 0, fits.ICOMP_LOW, temp)
    fitted["dac_tc"] = fits.fit_dac_tc(fitted, temp, base, DAC_TEMPERATURE_CODE)

    # the clamp's limit against temperature at ceilset 31, on the fitted ceiling
    delta = numpy.array(SHAPER_TEMPS) - 27
    ceiling_31 = step * (fitted["ceil_base"] + 31) * (1 + fitted["ceil_tc1"] * delta + fitted["ceil_tc2"] * delta ** 2)
    limit = numpy.array([limits[temp_c][0] * numpy.mean(clamps[temp_c]["iclamp"]) for temp_c in SHAPER_TEMPS])
    nominal = fitted["clamp_ratio"] * fitted["clamp_share"] * ceiling_31
    (fitted["clamp_tc"],), _ = fits.least_squares([delta], limit / nominal - 1, "clamp against temperature")

    # output mirror from every sweep, clamped or not, since it sees imod_ref alone
    parts = [(part["imodref"], part["imod"], part["temperature"]) for part in list(clamps.values()) + list(shapers.values())]
    codes = [index for index, value in enumerate(dac["path"]) if abs(value - round(value)) < 1e-6 and 1 <= round(value) <= 7]
    parts.append((dac["imodref"][codes], dac["imod"][codes], dac["temperature"][codes]))
    parts.append((sweep["imodref"], sweep["imod"], temp))
    reference, imod, temps = (numpy.concatenate([part[column] for part in parts]) for column in range(3))
    output_params, error = fits.fit_output(reference, imod, temps)
    fitted.update(output_params)
    print(f"model bench: output ratio fitted within {100 * error:.2f} % from {len(reference)} points")

    # bias sink at 27 C, and against temperature at the ceiling
    bias = microamps(setup, "output_bias.txt", ["temperature", "ibiasref", "ibias"], 27.0)
    fitted.update(fits.fit_bias(bias["ibiasref"], bias["ibias"]))
    fitted["bias_ratio_tc"] = 0.0
    measured = 1e3 * sweep["ibias"] / sweep["ibiasref"]
    level_ratio = fits.bias_ratio(fitted, sweep["ibiasref"], 27.0)
    (fitted["bias_ratio_tc"],), _ = fits.least_squares([(temp - 27) * fitted[("bias_ratio", 0)]], measured - level_ratio,
                                                      "bias against temperature")

    # monitor target along apcset's bits at 27 C, and at apcset 7 against temperature
    monitor = microamps(setup, "output_apc.txt", ["path", "temperature", "monitor"], 27.0)
    fitted.update(fits.fit_apc(monitor["path"], monitor["monitor"]))
    _, (fitted["apc_tc1"], fitted["apc_tc2"]) = fits.relative_polynomial(temp, sweep["monitor"], "monitor target against temperature")
    return fitted


class Model:
    """vcsel_driver_model.sv under Icarus, at lists of points."""

    def __init__(self, folder, parameter_file):
        self.folder = folder
        self.parameter_file = parameter_file
        self.program = os.path.join(folder, "model.vvp")
        self.runs = 0
        self.run_tool(["iverilog", "-g2012", "-o", self.program, MODEL, TESTBENCH], "iverilog")

    def run_tool(self, command, what):
        try:
            done = subprocess.run(command, cwd=self.folder, capture_output=True, text=True, timeout=600)
        except FileNotFoundError:
            raise MeasureError(f"{command[0]} is not installed") from None
        text = done.stdout + done.stderr
        if done.returncode != 0 or re.search(r"error|fatal", text, re.I):
            raise MeasureError(f"{what} failed: {text.strip()[:400]}")
        return text

    def __call__(self, points):
        self.runs += 1
        points_path = os.path.join(self.folder, f"model_points_{self.runs}.txt")
        results_path = os.path.join(self.folder, f"model_results_{self.runs}.txt")
        with open(points_path, "w") as handle:
            handle.write("\n".join(figures.point_line(values) for values in points) + "\n")
        self.run_tool(["vvp", "-n", self.program, f"+vcsel_model_params={self.parameter_file}",
                       f"+points={points_path}", f"+results={results_path}"], "the model")
        with open(results_path) as handle:
            return figures.read_results(handle.readlines(), points)


def transistor_sweep(setup):
    rows = []
    for slope in DRIVER_SLOPE_CODES:
        found = columns(setup, f"driver_slope_{slope}.txt", ["tcstart", "tcslope", "modset", "ceilset", "temperature", "imod"])
        rows.append(numpy.column_stack(found))
    data = numpy.vstack(rows)
    data[:, 0] = numpy.floor(data[:, 0] + 0.25)
    data[:, 1:4] = numpy.round(data[:, 1:4])
    cases = {(int(start), int(slope)) for start, slope in data[:, :2]}
    wanted = {(start, slope) for start in DRIVER_START_CODES for slope in DRIVER_SLOPE_CODES}
    if cases != wanted:
        raise MeasureError(f"transistor sweep: codes {sorted(cases)}, not {sorted(wanted)}")
    for start, slope in wanted:
        temp = data[(data[:, 0] == start) & (data[:, 1] == slope), 4]
        if temp.min() > -39.9 or temp.max() < 104.9:
            raise MeasureError(f"transistor sweep: tcstart {start}, tcslope {slope} does not span -40 to 105 C")
    return data


def main():
    setup = environment()
    start = child_seconds()
    print(f"model bench at {setup['corner']}: every figure below comes from the real-number model "
          f"vcsel_driver_model.sv, fitted to block simulations at this corner")

    simulate(setup, "ptat", "model bench: ptat_gen against temperature", {})
    params = ptat(setup)
    ptat_parameters = {name: params[name] for name in ("ptat_ua", "ptat_tc1", "ptat_tc2")}
    simulate(setup, "compensation", "model bench: tcc_core against temperature", ptat_parameters)
    simulate(setup, "output_path", "model bench: shaper, dac, apc_amp and output stage", ptat_parameters)
    params.update(compensation(setup))
    params = output_path(setup, params)

    parameter_file = os.path.join(setup["dir"], "model_parameters.txt")
    with open(parameter_file, "w") as handle:
        handle.write("\n".join(fits.parameter_lines(params)) + "\n")
    model = Model(setup["dir"], parameter_file)

    # the tester's ceilset and apcset at 27 C, then modset with the compensation open
    trim = [figures.point(modset=127, tcstart=0, tcslope=15, ceilset=code, resp=0.0) for code in range(32)]
    light = [figures.point(apcset=code, ceilset=31) for code in range(32)]
    found = model(trim + light)
    ceilset = figures.nearest_code(range(32), found["imod_ma"][:32] + found["ibias_ma"][:32], figures.TRIM_TOTAL_MA)
    average = (found["p_one_mw"][32:] + found["p_zero_mw"][32:]) / 2
    apcset = figures.nearest_code(range(32), average, figures.TARGET_LIGHT_MW)
    if params[("knee_c", 15)] <= 27.0:
        raise MeasureError("start code 15 has its knee below 27 C, so no code leaves the compensation open there")
    found = model([figures.point(modset=code, tcstart=15, apcset=apcset, ceilset=ceilset) for code in range(128)])
    if numpy.any(found["icomp_ma"] != 0):
        raise MeasureError("the compensation is not open at start code 15 and 27 C")
    modset = figures.nearest_code(range(128), found["imod_ma"], figures.TARGET_IMOD_MA)
    print(f"model bench: ceilset_code = {ceilset} (model)")
    print(f"model bench: apcset_code = {apcset} (model)")
    print(f"model bench: modset_code = {modset} (model), {found['imod_ma'][modset]:.3f} mA at 27 C")

    # every code pair over temperature
    pairs = [(tcstart, tcslope) for tcstart in range(16) for tcslope in range(16)]
    grid = [figures.point(modset=modset, tcstart=tcstart, tcslope=tcslope, apcset=apcset, ceilset=ceilset, temp_c=temp)
            for tcstart, tcslope in pairs for temp in ER_TEMPS]
    found = model(grid)
    best, variation, summary = figures.search_codes(ER_TEMPS, pairs, found)
    allowed = sum(1 for value in summary.values() if value[1] <= figures.RATING_MA)
    part = slice(pairs.index(best) * len(ER_TEMPS), (pairs.index(best) + 1) * len(ER_TEMPS))
    er = figures.extinction_db(found["p_one_mw"][part], found["p_zero_mw"][part])
    er_27 = float(er[list(ER_TEMPS).index(27.0)])
    with open(os.path.join(setup["dir"], "model_er.txt"), "w") as handle:
        handle.write("temp_c er_db imod_ma ibias_ma\n")
        for temp, value, imod, ibias in zip(ER_TEMPS, er, found["imod_ma"][part], found["ibias_ma"][part]):
            handle.write(f"{temp:g} {value:.4f} {imod:.5f} {ibias:.5f}\n")

    # the tester's readings at the test taps, 27 C, modset 0, with their slopes for the trim arithmetic
    taps = [figures.point(tcslope=slope, apcset=apcset, ceilset=ceilset, sel=sel, temp_c=temp)
            for slope, sel in ((0, 3), (0, 7), (15, 7)) for temp in (26.0, 27.0, 28.0)]
    reading = model(taps)["atest_ua"].reshape(3, 3) / 10.0

    simulate(setup, "driver", "model bench: whole driver imod against temperature", {"model_modset": modset})
    data = transistor_sweep(setup)
    if numpy.any(data[:, 2] != modset):
        raise MeasureError(f"transistor sweep: modset {int(data[0, 2])}, not {modset}")
    points = [figures.point(modset=modset, tcstart=int(row[0]), tcslope=int(row[1]), apcset=apcset, ceilset=int(row[3]),
                            temp_c=row[4]) for row in data]
    model_imod = model(points)["imod_ma"]
    error, worst = figures.agreement(1e3 * data[:, 5], model_imod)
    with open(os.path.join(setup["dir"], "model_imod.txt"), "w") as handle:
        handle.write("tcstart tcslope temp_c imod_transistor_ma imod_model_ma\n")
        for row, value in zip(data, model_imod):
            handle.write(f"{int(row[0])} {int(row[1])} {row[4]:g} {1e3 * row[5]:.5f} {value:.5f}\n")

    print(f"model bench: {allowed} of {len(pairs)} code pairs keep IBIAS + IMOD within {figures.RATING_MA:g} mA")
    print(f"fitted_tcstart = {best[0]} (model)")
    print(f"fitted_tcslope = {best[1]} (model)")
    print(f"er_27c_db = {er_27:.4g} (model)")
    print(f"er_max_temp_c = {ER_TEMPS[int(numpy.argmax(er))]:g} (model)")
    print(f"er_min_temp_c = {ER_TEMPS[int(numpy.argmin(er))]:g} (model)")
    print(f"er_variation_db = {variation:.4g} (model)")
    for name, row in (("tap_a", reading[0]), ("tap_b", reading[1]), ("tap_b_slope15", reading[2])):
        print(f"trim_{name}_ma = {row[1]:.5g} (model)")
        print(f"trim_{name}_ma_per_c = {(row[2] - row[0]) / 2.0:.5g} (model)")
    print(f"imod_worst_tcstart = {int(data[worst, 0])} (model against transistors)")
    print(f"imod_worst_tcslope = {int(data[worst, 1])} (model against transistors)")
    print(f"imod_worst_temp_c = {data[worst, 4]:g} (model against transistors)")
    print(f"imod_error_pct = {error:.4g} (model against transistors)")
    print(f"model bench: {child_seconds() - start:.1f} CPU s in ngspice and Icarus")
    if er_27 < figures.ER_FLOOR_DB:
        raise MeasureError(f"ER at 27 C is {er_27:.2f} dB at the fitted codes, under {figures.ER_FLOOR_DB:g} dB")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"model bench: {error}")
