import math
import os
import re
import shutil
import subprocess

import pytest

BENCHES = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches")

MODSET = """modset search on a stand-in dac
.param modset=40
vcode code 0 {{modset}}
vmeas_n load 0 0
bdac 0 load i={current}
.control
let target = {target}
.include {include}
.endc
.end
"""

CEILSET = """ceilset search on a stand-in trim
.param vdd=3.0 vcore=1.08 data=-1 modset=13 tcstart=15 tcslope=0 ceilset=31
.csparam corner_vdd={{vdd}} corner_vcore={{vcore}}
.csparam deck_data={{data}} deck_modset={{modset}} deck_tcstart={{tcstart}} deck_tcslope={{tcslope}}
vceilset code 0 {{ceilset}}
btotal total 0 v={current}
btemperature temperature 0 v=temper
rtemperature temperature 0 1k
.control
set trim_total = "v(total)"
.include {include}
echo "restored = $&trim_vdd $&trim_modset $&trim_tcstart"
.endc
.end
"""

APCSET = """apcset search on a stand-in power loop
.param vdd=3.0 vcore=1.08 apcset=0 resp=0.15
.csparam deck_resp={{resp}}
vapcset code 0 {{apcset}}
blight light 0 v={current}
.control
let apc_vdd = 3.0
let apc_vcore = 1.08
let apc_resp = deck_resp
.include {include}
.endc
.end
"""


def run(tmp_path, text):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = tmp_path / "search.sp"
    deck.write_text(text)
    return subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=60)


def printed(output, name):
    found = re.findall(rf"^{name} = (\S+)\s*$", output, re.M)
    if not found:
        pytest.fail(f"the search printed no {name}:\n{output}")
    return float(found[-1])


def trials(output):
    return len(re.findall(r"^Total iterations = ", output, re.M))


def nearest(values, target):
    return min(range(len(values)), key=lambda code: abs(values[code] - target))


# code to current in ngspice's syntax and in python's
LINEAR = ("0.14m + 0.163m*v(code)", lambda code: 0.14e-3 + 0.163e-3 * code)
BENT = ("1m + 0.05m*v(code) + 1.2u*v(code)*v(code)", lambda code: 1e-3 + 0.05e-3 * code + 1.2e-6 * code * code)


@pytest.mark.parametrize("shape", [LINEAR, BENT], ids=["linear", "bent"])
@pytest.mark.parametrize("target", [2e-3, 6e-3, 10e-3, 12e-3])
def test_modset_is_the_nearest_code(tmp_path, shape, target):
    spice, python = shape
    result = run(tmp_path, MODSET.format(current=spice, target=target, include=os.path.join(BENCHES, "modset_bracket.inc")))
    assert result.returncode == 0, result.stdout + result.stderr
    values = [python(code) for code in range(128)]
    code = nearest(values, target)
    assert printed(result.stdout, "modset_code") == code
    assert math.isclose(printed(result.stdout, "modset_error_pct"), 100 * abs(values[code] / target - 1), rel_tol=1e-5)
    assert trials(result.stdout) <= 5


def test_modset_above_the_dac_takes_its_top(tmp_path):
    result = run(tmp_path, MODSET.format(current=LINEAR[0], target=30e-3, include=os.path.join(BENCHES, "modset_bracket.inc")))
    assert result.returncode == 0, result.stdout + result.stderr
    assert printed(result.stdout, "modset_code") == 127


def test_modset_without_a_bracket_fails(tmp_path):
    # a current that falls with the code never brackets the target between adjacent codes
    result = run(tmp_path, MODSET.format(current="20m - 0.1m*v(code)", target=10e-3, include=os.path.join(BENCHES, "modset_bracket.inc")))
    assert result.returncode != 0
    assert "no two adjacent codes bracket the target" in result.stdout


TRIMS = [
    ("15.65m + 0.2342m*v(code)", lambda code: 15.65e-3 + 0.2342e-3 * code),
    ("14.09m + 0.2134m*v(code)", lambda code: 14.09e-3 + 0.2134e-3 * code),
    ("16.45m + 0.2m*v(code)", lambda code: 16.45e-3 + 0.2e-3 * code),
]


@pytest.mark.parametrize("trim", TRIMS, ids=["typical", "slow", "steep"])
def test_ceilset_is_the_nearest_code(tmp_path, trim):
    spice, python = trim
    result = run(tmp_path, CEILSET.format(current=spice, include=os.path.join(BENCHES, "ceilset_bracket.inc")))
    assert result.returncode == 0, result.stdout + result.stderr
    values = [python(code) for code in range(32)]
    code = nearest(values, 20.5e-3)
    step = abs(values[code + 1] - values[code]) if code < 31 else abs(values[code] - values[code - 1])
    assert printed(result.stdout, "ceilset_code") == code
    assert math.isclose(printed(result.stdout, "trim_ma"), 1e3 * values[code], rel_tol=1e-5)
    assert math.isclose(printed(result.stdout, "trim_error_steps"), abs(values[code] - 20.5e-3) / step, rel_tol=1e-5)
    assert printed(result.stdout, "trim_temp_c") == 27
    assert trials(result.stdout) <= 4
    assert re.search(r"^restored = 3 13 15\s*$", result.stdout, re.M)


def test_ceilset_below_the_target_takes_code_31_with_its_last_step(tmp_path):
    result = run(tmp_path, CEILSET.format(current="14m + 0.2m*v(code)", include=os.path.join(BENCHES, "ceilset_bracket.inc")))
    assert result.returncode == 0, result.stdout + result.stderr
    assert printed(result.stdout, "ceilset_code") == 31
    assert math.isclose(printed(result.stdout, "trim_error_steps"), (20.5e-3 - 20.2e-3) / 0.2e-3, rel_tol=1e-5)


@pytest.mark.parametrize("gain", [0.9, 1.0, 1.25])
def test_apcset_is_the_nearest_code(tmp_path, gain):
    spice = f"{gain}*(50u + 37.1u*v(code))/0.15"
    values = [gain * (50e-6 + 37.1e-6 * code) / 0.15 for code in range(32)]
    result = run(tmp_path, APCSET.format(current=spice, include=os.path.join(BENCHES, "apcset_bracket.inc")))
    assert result.returncode == 0, result.stdout + result.stderr
    code = nearest(values, 2e-3)
    step = abs(values[code + 1] - values[code])
    assert printed(result.stdout, "apcset_code") == code
    assert math.isclose(printed(result.stdout, "apc_trim_mw"), 1e3 * values[code], rel_tol=1e-5)
    assert math.isclose(printed(result.stdout, "apc_trim_steps"), abs(values[code] - 2e-3) / step, rel_tol=1e-5)
    assert trials(result.stdout) <= 3


PATTERN_SEARCH = """modset search of the 2.5 gb/s deck on a stand-in dac
.param modset=40
vcode code 0 {{modset}}
vmeas_n load 0 0
bdac 0 load i={current}
btemperature temperature 0 v=temper
rtemperature temperature 0 1k
.control
let target = {first}
.include {include}
let target = {second}
.include {include}
.endc
.end
"""


def printed_all(output, name):
    return [float(value) for value in re.findall(rf"^{name} = (\S+)\s*$", output, re.M)]


@pytest.mark.parametrize("shape", [LINEAR, BENT], ids=["linear", "bent"])
def test_pattern_search_takes_the_nearest_code_for_both_patterns(tmp_path, shape):
    spice, python = shape
    first, second = 10e-3 / (1 - 0.025 * 4), 10e-3
    result = run(tmp_path, PATTERN_SEARCH.format(current=spice, first=first, second=second,
                                                 include=os.path.join(BENCHES, "prbs25_search.inc")))
    assert result.returncode == 0, result.stdout + result.stderr
    values = [python(code) for code in range(128)]
    assert printed_all(result.stdout, "modset_code") == [nearest(values, first), nearest(values, second)]
    # the second pattern starts from the first one's line, so it reads fewer codes
    reads = printed_all(result.stdout, "modset_reads")
    assert reads[1] < reads[0] <= 4


def test_pattern_search_reports_a_target_out_of_reach(tmp_path):
    # the dac tops out near 21 mA, so a 30 mA target ends at code 127 with its error printed for the post to judge
    result = run(tmp_path, PATTERN_SEARCH.format(current=LINEAR[0], first=30e-3, second=30e-3,
                                                 include=os.path.join(BENCHES, "prbs25_search.inc")))
    assert result.returncode == 0, result.stdout + result.stderr
    assert printed_all(result.stdout, "modset_code")[0] == 127
    assert printed(result.stdout, "modset_error_pct") > 3
