import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CHECK = ROOT / "benches" / "blocks" / "dcc_sweep.awk"
LINEAR = ROOT / "tests" / "cases" / "dcc_sweep_linear.txt"  # 0.35 ps a code, 0.33 V, 0.31 V at code 63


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


def test_doubled_step_reads_double(tmp_path):
    values = {name: (str(2 * float(value)) if name.startswith("ui_") else value)
              for name, value in figures(LINEAR).items()}
    status, printed, _ = check(write(tmp_path, values))
    assert status == 0
    assert float(printed["ss_step_ps"]) == pytest.approx(0.70, abs=1e-4)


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


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    status, _, _ = check(path)
    assert status == 1


def test_missing_file_fails(tmp_path):
    status, _, _ = check(tmp_path / "absent.txt")
    assert status != 0
