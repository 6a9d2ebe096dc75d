import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CHECK = ROOT / "benches" / "blocks" / "dcc_sweep.awk"
LINEAR = ROOT / "tests" / "cases" / "dcc_sweep_linear.txt"  # 0.35 ps a code, 0.33 V, 0.31 V at code 63
# DCC output legs 0.300 and 0.305 V (0.280 V on outp at -64) against 0.32 V settled, core legs 0.260 and
# 0.262 V against 0.27 V, and +-6 ps at the pins giving 6.6 / -6.0 ps at the DCC and 6.9 / -6.5 ps at the tree


def tag(code):
    return f"m{-code}" if code < 0 else f"p{code}"


def figures(path):
    return {line.split(" = ")[0]: line.split(" = ")[1] for line in path.read_text().splitlines()}


def write(tmp_path, values):
    path = tmp_path / "sweep.txt"
    path.write_text("".join(f"{name} = {value}\n" for name, value in values.items()))
    return path


def check(path):
    result = subprocess.run(["awk", "-v", "corner=ss", "-f", str(CHECK), str(path)],
                            capture_output=True, text=True, timeout=60)
    printed = dict(re.findall(r"(?m)^(\w+) = (\S+)$", result.stdout))
    return result.returncode, printed, result.stderr


# KNOWN ANSWER
def test_linear_curve_passes():
    status, printed, _ = check(LINEAR)
    assert status == 0
    assert float(printed["ss_step_ps"]) == pytest.approx(0.35, abs=1e-4)
    assert float(printed["ss_min_step_ps"]) == pytest.approx(0.35, abs=1e-4)
    assert float(printed["ss_range_low_ps"]) == pytest.approx(-22.225, abs=1e-3)
    assert float(printed["ss_range_high_ps"]) == pytest.approx(22.225, abs=1e-3)
    assert float(printed["ss_swing_min_v"]) == pytest.approx(0.31)
    assert printed["ss_swing_min_code"] == "63"
    assert float(printed["ss_dcc_settled_pct"]) == pytest.approx(93.75, abs=0.06)
    assert float(printed["ss_core_settled_pct"]) == pytest.approx(96.3, abs=0.06)
    assert float(printed["ss_dcc_settled_end_pct"]) == pytest.approx(87.5, abs=0.06)
    assert float(printed["ss_dcc_swing_min_v"]) == pytest.approx(0.28)
    assert printed["ss_dcc_swing_min_code"] == "-64"
    assert float(printed["ss_core_swing_min_v"]) == pytest.approx(0.26)
    assert float(printed["ss_dcc_duty_gain"]) == pytest.approx(1.05, abs=1e-3)
    assert float(printed["ss_tree_duty_gain"]) == pytest.approx(1.117, abs=1e-3)


def test_swapped_codes_fail(tmp_path):
    values = figures(LINEAR)
    values["ui_m1"], values["ui_p0"] = values["ui_p0"], values["ui_m1"]
    status, printed, message = check(write(tmp_path, values))
    assert status == 1
    assert printed["ss_min_step_code"] == "0"
    assert float(printed["ss_min_step_ps"]) == pytest.approx(-0.35, abs=1e-4)
    assert "not monotonic" in message


def test_sign_reversed_fails(tmp_path):
    values = {name: (str(-float(value)) if name.startswith("ui_") else value)
              for name, value in figures(LINEAR).items()}
    status, _, message = check(write(tmp_path, values))
    assert status == 1
    assert "not monotonic" in message


# WORST SWING, BOTH ORDERS
@pytest.mark.parametrize("low, high, code", [(0.31, 0.32, "-64"), (0.32, 0.31, "63")])
def test_least_swing_found_either_end(tmp_path, low, high, code):
    values = figures(LINEAR)
    values["swing_m64"] = str(low)
    values["swing_p63"] = str(high)
    status, printed, _ = check(write(tmp_path, values))
    assert status == 0
    assert printed["ss_swing_min_code"] == code
    assert float(printed["ss_swing_min_v"]) == pytest.approx(0.31)


@pytest.mark.parametrize("first, second, code", [("0.2500", "0.2550", "5"), ("0.2550", "0.2500", "-5")])
def test_least_core_swing_either_order(tmp_path, first, second, code):
    values = figures(LINEAR)
    values["coren_swing_p5"] = first
    values["corep_swing_m5"] = second
    status, printed, _ = check(write(tmp_path, values))
    assert status == 0
    assert printed["ss_core_swing_min_code"] == code
    assert float(printed["ss_core_swing_min_v"]) == pytest.approx(0.25)


@pytest.mark.parametrize("name", ["swing_m64", "swing_p63"])
def test_low_swing_fails(tmp_path, name):
    values = figures(LINEAR)
    values[name] = "0.299"
    status, _, message = check(write(tmp_path, values))
    assert status == 1
    assert "under 0.30 V" in message


# RANGE
@pytest.mark.parametrize("half", ["negative", "positive"])
def test_short_range_fails(tmp_path, half):
    values = figures(LINEAR)
    for code in range(-64, 64):
        if (code < 0) == (half == "negative"):
            values[f"ui_{tag(code)}"] = str(float(values[f"ui_{tag(code)}"]) * 0.85)
    status, _, message = check(write(tmp_path, values))
    assert status == 1
    assert "does not reach" in message


def test_doubled_step_reads_double_and_fails(tmp_path):
    values = {name: (str(2 * float(value)) if name.startswith("ui_") else value)
              for name, value in figures(LINEAR).items()}
    status, printed, message = check(write(tmp_path, values))
    assert status == 1
    assert float(printed["ss_step_ps"]) == pytest.approx(0.70, abs=1e-4)
    assert "coarser than 0.35 ps" in message


# SETTLING
@pytest.mark.parametrize("node", ["out", "core"])
def test_doubled_settled_swing_fails(tmp_path, node):
    values = figures(LINEAR)
    for leg in "pn":
        name = f"{node}{leg}_settled_p0"
        values[name] = str(2 * float(values[name]))
    status, printed, message = check(write(tmp_path, values))
    assert status == 1
    assert "under 90 %" in message
    assert float(printed[f"ss_{'dcc' if node == 'out' else 'core'}_settled_pct"]) < 50


@pytest.mark.parametrize("low_leg, high_leg", [("outp", "outn"), ("outn", "outp")])
def test_settled_share_takes_the_lower_leg(tmp_path, low_leg, high_leg):
    values = figures(LINEAR)
    values[f"{low_leg}_swing_p0"] = "0.2890"
    values[f"{high_leg}_swing_p0"] = "0.3100"
    status, printed, _ = check(write(tmp_path, values))
    assert status == 0
    assert float(printed["ss_dcc_settled_pct"]) == pytest.approx(90.3, abs=0.06)


def test_settled_share_just_under_fails(tmp_path):
    values = figures(LINEAR)
    values["coren_swing_p0"] = "0.2420"
    status, printed, message = check(write(tmp_path, values))
    assert status == 1
    assert float(printed["ss_core_settled_pct"]) == pytest.approx(89.6, abs=0.06)
    assert "under 90 %" in message


@pytest.mark.parametrize("low, high, share", [("0.2720", "0.2900", 85.0), ("0.2900", "0.2720", 85.0)])
def test_end_share_takes_the_worse_end(tmp_path, low, high, share):
    values = figures(LINEAR)
    values["outp_swing_m64"] = low
    values["outp_swing_p63"] = high
    status, printed, _ = check(write(tmp_path, values))
    assert status == 0
    assert float(printed["ss_dcc_settled_end_pct"]) == pytest.approx(share, abs=0.06)


# DUTY GAIN
def test_gain_doubles_with_the_tree_error(tmp_path):
    values = figures(LINEAR)
    values["tree_hl_p3"] = "13.8000"
    values["tree_hl_m3"] = "-13.0000"
    status, printed, _ = check(write(tmp_path, values))
    assert status == 0
    assert float(printed["ss_tree_duty_gain"]) == pytest.approx(2.233, abs=1e-3)


def test_swapped_pin_sign_fails(tmp_path):
    values = figures(LINEAR)
    values["pin_hl_p3"], values["pin_hl_m3"] = values["pin_hl_m3"], values["pin_hl_p3"]
    status, _, message = check(write(tmp_path, values))
    assert status == 1
    assert "does not follow" in message


def test_inverted_tree_fails(tmp_path):
    values = figures(LINEAR)
    values["tree_hl_p3"], values["tree_hl_m3"] = values["tree_hl_m3"], values["tree_hl_p3"]
    status, printed, message = check(write(tmp_path, values))
    assert status == 1
    assert float(printed["ss_tree_duty_gain"]) == pytest.approx(-1.117, abs=1e-3)
    assert "not positive" in message


# MISSING OR GARBLED INPUT
def test_missing_code_fails(tmp_path):
    values = figures(LINEAR)
    del values["ui_p5"]
    status, _, message = check(write(tmp_path, values))
    assert status == 1
    assert "code 5" in message


def test_garbled_value_fails(tmp_path):
    values = figures(LINEAR)
    values["swing_m3"] = "0.3x3"
    status, _, message = check(write(tmp_path, values))
    assert status == 1
    assert "code -3" in message


@pytest.mark.parametrize("name", ["outn_swing_p17", "corep_settled_m64", "coren_settled_p63", "pin_hl_m3",
                                  "tree_hl_p3", "dcc_hl_m3"])
def test_missing_new_figure_fails(tmp_path, name):
    values = figures(LINEAR)
    del values[name]
    status, _, message = check(write(tmp_path, values))
    assert status == 1
    assert name in message


@pytest.mark.parametrize("name", ["outp_settled_p0", "dcc_hl_p3", "corep_swing_m2"])
def test_garbled_new_figure_fails(tmp_path, name):
    values = figures(LINEAR)
    values[name] = "0.3.1"
    status, _, message = check(write(tmp_path, values))
    assert status == 1
    assert name in message


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    status, _, _ = check(path)
    assert status == 1


def test_missing_file_fails(tmp_path):
    status, _, _ = check(tmp_path / "absent.txt")
    assert status != 0
