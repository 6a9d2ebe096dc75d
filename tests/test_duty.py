import copy
import subprocess
import sys
from pathlib import Path

import pytest

from model.duty import FFE_OFF, DutyError, DutyModel, crossing_weights, load_blocks
from model.train import parse_taps

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
TYPED = CASES / "duty_tt.json"
RUN_TAPS = (3, 21, 8)


def duty():
    return copy.deepcopy(load_blocks(TYPED)["duty"])


# PADS

def test_ui_difference_adds_twice_the_clock_error():
    assert DutyModel(duty()).ui_diff_ps(0, RUN_TAPS) == pytest.approx(0.23)
    assert DutyModel(duty(), clock_error_ps=3.0).ui_diff_ps(0, RUN_TAPS) == pytest.approx(6.23)
    assert DutyModel(duty(), clock_error_ps=-3.0).ui_diff_ps(0, RUN_TAPS) == pytest.approx(-5.77)


@pytest.mark.parametrize("curve_error, run_error, added", [(3.0, 3.0, 0.0), (3.0, -3.0, -12.0), (-3.0, 3.0, 12.0),
                                                           (-3.0, -3.0, 0.0)])
def test_curve_taken_at_a_clock_error_adds_only_the_rest(curve_error, run_error, added):
    parameters = duty()
    parameters["dcc_clock_error_ps"] = curve_error
    assert DutyModel(parameters, clock_error_ps=run_error).ui_diff_ps(0, RUN_TAPS) == pytest.approx(0.23 + added)


def test_dcc_curve_is_interpolated_between_codes():
    model = DutyModel(duty())
    assert model.dcc_ps(4) == pytest.approx(0.69 + 3.0 / 7.0 * 3.2)
    assert model.dcc_ps(-64) == pytest.approx(-30.44)
    assert model.dcc_ps(63) == pytest.approx(30.34)


def test_crossing_weights():
    assert crossing_weights(RUN_TAPS, "1010") == pytest.approx([3 / 32, 21 / 32, 8 / 32])
    # on random data pre and post each move on half of the main crossings
    assert crossing_weights(RUN_TAPS, "prbs") == pytest.approx([0.0547, 0.8138, 0.1315], abs=5e-4)
    assert crossing_weights(FFE_OFF, "1010") == pytest.approx([0, 1, 0])
    assert crossing_weights(FFE_OFF, "prbs") == pytest.approx([0, 1, 0])


def test_selector_skew_by_pattern():
    parameters = duty()
    parameters["tap_skew_ps"] = {"pre": 2.4, "main": 0.0, "post": -4.8}
    model = DutyModel(parameters)
    assert model.skew_ps(RUN_TAPS, "1010") == pytest.approx(3 / 32 * 2.4 - 8 / 32 * 4.8)
    assert model.skew_ps(RUN_TAPS, "prbs") == pytest.approx(0.0547 * 2.4 - 0.1315 * 4.8, abs=2e-3)
    assert model.skew_ps(FFE_OFF) == 0.0
    parameters["tap_skew_ps"] = {"pre": -4.8, "main": 0.0, "post": 2.4}
    assert DutyModel(parameters).skew_ps(RUN_TAPS, "1010") == pytest.approx(-3 / 32 * 4.8 + 8 / 32 * 2.4)


# DETECTOR

def test_comparator_input_in_each_state():
    model = DutyModel(duty(), clock_error_ps=3.0, det_offset_extra_mv=5.0)
    pads = 1.436 * 6.23
    trim = 0.68
    assert model.comparator_mv(0, 0, 0, 0, 0, RUN_TAPS) == pytest.approx(pads + 0.8 + trim + 5.0)
    assert model.comparator_mv(0, 0, 0, 0, 1, RUN_TAPS) == pytest.approx(-pads + 0.8 + trim + 5.0)
    assert model.comparator_mv(0, 0, 1, 0, 0, RUN_TAPS) == pytest.approx(-pads - 0.8 + trim + 5.0)
    assert model.comparator_mv(0, 0, 1, 0, 1, RUN_TAPS) == pytest.approx(pads - 0.8 + trim + 5.0)
    assert model.comparator_mv(0, 0, 0, 1, 0, RUN_TAPS) == pytest.approx(trim + 5.0)
    assert model.comparator_mv(0, 0, 1, 1, 1, RUN_TAPS) == pytest.approx(trim + 5.0)
    assert model.comparator_mv(0, 0, 0, 0, 0, (0, 0, 0)) == pytest.approx(trim + 5.0)


@pytest.mark.parametrize("clock_error, sign", [(3.0, 1), (-3.0, 0)])
def test_decision_sign_is_out_xor_swap_xor_phase(clock_error, sign):
    model = DutyModel(duty(), clock_error_ps=clock_error)
    for swap in (0, 1):
        for phase in (0, 1):
            assert model.decision(0, 0, swap, 0, phase, RUN_TAPS) ^ swap ^ phase == sign


@pytest.mark.parametrize("offset, flip", [(42.0, -28), (-42.0, 28)])
def test_trim_flip_nulls_the_offset(offset, flip):
    model = DutyModel(duty(), det_offset_extra_mv=offset)
    for swap in (0, 1):
        assert model.decision(0, flip, swap, 1, 0, RUN_TAPS) == 1
        assert model.decision(0, flip - 1, swap, 1, 0, RUN_TAPS) == 0


# INPUTS

def test_missing_and_garbled_inputs_fail():
    with pytest.raises(DutyError, match="cannot read"):
        load_blocks(CASES / "no_such_blocks.json")
    with pytest.raises(DutyError, match="not JSON"):
        load_blocks(CASES / "duty_garbled.json")
    with pytest.raises(DutyError, match="pwd_mv"):
        DutyModel(load_blocks(CASES / "duty_no_pwd.json")["duty"])


@pytest.mark.parametrize("key, value, message", [
    ("det_gain_mv_per_ps", float("nan"), "not a finite"),
    ("clock_gain", "2.0", "not a finite"),
    ("dcc_codes", [-64, 0, 0, 63], "equal length"),
    ("dcc_codes", [-64, -48, -32, -16, -8, -1, 0, 1, 8, 16, 48, 32, 63], "does not increase"),
    ("dcc_ui_diff_ps", [-30.44, -22.27, -14.55, -7.1, -3.43, -0.23, 0.23, 0.69, 3.89, 7.56, 15.01, 22.73, "x"],
     "not a number"),
    ("det_trim_codes", list(range(-31, 33)), "not the whole range"),
    ("tap_skew_ps", {"pre": 0.0, "main": 0.0}, "pre, main and post"),
    ("det_gain_mv_per_ps", -1.436, "positive"),
    ("dcc_clock_error_ps", "3", "not a finite"),
    ("dcc_clock_error_ps", float("inf"), "not a finite"),
])
def test_bad_parameters_fail(key, value, message):
    parameters = duty()
    parameters[key] = value
    with pytest.raises(DutyError, match=message):
        DutyModel(parameters)


def test_codes_out_of_range_fail():
    model = DutyModel(duty())
    with pytest.raises(DutyError):
        model.dcc_ps(64)
    with pytest.raises(DutyError):
        model.trim_mv(-33)


# TRAINING COMMAND

def test_taps_argument():
    assert parse_taps("3,21,8") == (3, 21, 8)
    assert parse_taps("-2,24,-6") == (2, 24, 6)
    assert parse_taps("0,31,0") == FFE_OFF
    for text in ("3,21,9", "0,30,0", "4,20,8", "3,21", "a,b,c"):
        with pytest.raises(DutyError):
            parse_taps(text)


def test_train_on_the_rtl():
    command = [sys.executable, "-m", "model.train", "--blocks", str(TYPED), "--clock-error-ps", "3", "--taps", "3,21,8"]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    figures = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert set(figures) == {"dcc_code", "det_trim", "dcc_done", "dcc_fail", "code_run_taps", "code_ffe_off",
                            "ui_diff_prbs_ps"}
    model = DutyModel(duty(), clock_error_ps=3.0)
    code = int(figures["dcc_code"])
    assert (figures["dcc_done"], figures["dcc_fail"]) == ("1", "0")
    assert model.ui_diff_ps(code - 1, RUN_TAPS) < 0 < model.ui_diff_ps(code + 1, RUN_TAPS)
    assert abs(float(figures["ui_diff_prbs_ps"])) < 1.0


def test_train_without_blocks_fails():
    for blocks in (CASES / "no_such_blocks.json", CASES / "duty_garbled.json"):
        command = [sys.executable, "-m", "model.train", "--blocks", str(blocks), "--clock-error-ps", "3"]
        run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        assert run.returncode != 0
        assert run.stdout == ""
        assert "model.train:" in run.stderr


# REFERENCE SEARCH

class FlipModel:
    """Detector whose flips sit at given codes, (swap, phase) order, for the run taps and for FFE off."""

    def __init__(self, run_flips, off_flips, trim_flips=(0, 0)):
        self.flips = {False: run_flips, True: off_flips}
        self.trim_flips = trim_flips

    def decision(self, code, trim, swap, cal, phase, taps):
        if cal:
            return int(trim >= self.trim_flips[swap])
        flip = self.flips[tuple(taps) == tuple(FFE_OFF)][2 * swap + phase]
        return int(code >= flip) ^ swap ^ phase


@pytest.mark.parametrize("run_flips, off_flips, code", [
    ((4, 4, 4, 4), (1, 1, 1, 1), 2),
    ((1, 1, 1, 1), (4, 4, 4, 4), 2),
    ((-5, -5, -5, -5), (-2, -2, -2, -2), -4),
    ((-2, -2, -2, -2), (-5, -5, -5, -5), -4),
    ((10, 11, 12, 14), (9, 9, 10, 10), 10),
])
def test_reference_rounds_all_eight_flips_once(run_flips, off_flips, code):
    sys.path.insert(0, str(ROOT / "benches" / "logic"))
    from harness import expected_calibration
    result = expected_calibration(FlipModel(run_flips, off_flips), RUN_TAPS)
    assert result["code"] == code
    assert result["code_run"] == sum(run_flips) // 4
    assert result["code_ffe_off"] == sum(off_flips) // 4
    assert not result["fail"]


def test_reference_end_stops():
    sys.path.insert(0, str(ROOT / "benches" / "logic"))
    from harness import expected_calibration
    assert expected_calibration(FlipModel((-64, 0, 0, 0), (0, 0, 0, 0)), RUN_TAPS)["code"] == -64
    result = expected_calibration(FlipModel((0, 0, 0, 0), (0, 64, 0, 0)), RUN_TAPS)
    assert result["fail"] and result["code"] == 63 and result["code_run"] == 0
    assert expected_calibration(FlipModel((0, 0, 0, 0), (0, 0, 0, 0), (-10, 6)), RUN_TAPS)["trim"] == -2


# LOGIC BENCH RESULTS

def test_results_count_failures_and_errors():
    sys.path.insert(0, str(ROOT / "benches" / "logic"))
    from run import count_results
    assert count_results(CASES / "logic_results_one_failure.xml") == (3, ["illegal_taps_write", "dcc_manual"])
    for name in ("logic_results_empty.xml", "logic_results_cut.xml", "no_such_results.xml"):
        with pytest.raises(Exception):
            count_results(CASES / name)
