import json
import math

import numpy as np

TAPS = ("pre", "main", "post")
FFE_OFF = (0, 31, 0)
DCC_CODES = (-64, 63)
TRIM_CODES = (-32, 31)
KEYS = ("dcc_codes", "dcc_ui_diff_ps", "clock_gain", "det_gain_mv_per_ps", "det_offset_mv",
        "det_trim_codes", "det_trim_mv", "pwd_mv", "tap_skew_ps")


class DutyError(ValueError):
    pass


# INPUTS

def load_blocks(path):
    """Reads a blocks.json and returns it, raising DutyError when it cannot be used."""
    try:
        with open(path) as handle:
            blocks = json.load(handle)
    except OSError as error:
        raise DutyError(f"cannot read blocks file {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise DutyError(f"{path} is not JSON: {error.msg} at line {error.lineno}") from None
    if not isinstance(blocks, dict) or not isinstance(blocks.get("duty"), dict):
        raise DutyError(f"{path} has no 'duty' section")
    return blocks


def _number(duty, key):
    value = duty[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DutyError(f"duty.{key} is not a finite number")
    return float(value)


def _table(duty, codes_key, values_key, span):
    codes, values = duty[codes_key], duty[values_key]
    if not isinstance(codes, list) or not isinstance(values, list) or len(codes) != len(values):
        raise DutyError(f"duty.{codes_key} and duty.{values_key} must be lists of equal length")
    if len(codes) < 2:
        raise DutyError(f"duty.{codes_key} holds fewer than two codes")
    if not all(isinstance(code, int) and not isinstance(code, bool) for code in codes):
        raise DutyError(f"duty.{codes_key} holds a code that is not an integer")
    try:
        values = np.array(values, dtype=float)
    except (TypeError, ValueError):
        raise DutyError(f"duty.{values_key} holds a value that is not a number") from None
    if not np.all(np.isfinite(values)):
        raise DutyError(f"duty.{values_key} holds a value that is not finite")
    codes = np.array(codes, dtype=float)
    if np.any(np.diff(codes) <= 0):
        raise DutyError(f"duty.{codes_key} does not increase")
    if codes[0] > span[0] or codes[-1] < span[1]:
        raise DutyError(f"duty.{codes_key} covers {codes[0]:.0f} to {codes[-1]:.0f}, "
                        f"not the whole range {span[0]} to {span[1]}")
    return codes, values


def crossing_weights(taps, pattern="1010"):
    """Share of each selector in the zero crossings at the pads, as (pre, main, post).

    On 1010 every selector switches at every crossing, so each weighs as its units. On random data a
    crossing always moves main, and pre or post each switch with it on half of the crossings.
    """
    units = np.array(taps, dtype=float)
    if units.shape != (3,) or np.any(units < 0) or units[1] <= 0:
        raise DutyError(f"taps {taps} are not pre, main, post unit counts with main enabled")
    if pattern == "1010":
        return units / units.sum()
    if pattern == "prbs":
        weights = np.zeros(3)
        for pre_moves in (0, 1):
            for post_moves in (0, 1):
                moving = units * np.array([pre_moves, 1, post_moves])
                weights += moving / moving.sum() / 4
        return weights
    raise DutyError(f"unknown pattern '{pattern}' (1010 or prbs)")


# MODEL

class DutyModel:
    """Duty error at the pads and the duty detector's decision."""

    def __init__(self, duty, clock_error_ps=0.0, det_offset_extra_mv=0.0):
        if not isinstance(duty, dict):
            raise DutyError("the duty parameters are not a dictionary")
        missing = [key for key in KEYS if key not in duty]
        if missing:
            raise DutyError(f"duty parameters lack {', '.join(missing)}")

        self.dcc_codes, self.dcc_ui_diff = _table(duty, "dcc_codes", "dcc_ui_diff_ps", DCC_CODES)
        self.trim_codes, self.trim_mv_table = _table(duty, "det_trim_codes", "det_trim_mv", TRIM_CODES)
        self.clock_gain = _number(duty, "clock_gain")
        # A curve taken with a clock error applied carries that error, and the gain adds only the rest
        self.curve_error = _number(duty, "dcc_clock_error_ps") if "dcc_clock_error_ps" in duty else 0.0
        self.det_gain = _number(duty, "det_gain_mv_per_ps")
        self.det_offset = _number(duty, "det_offset_mv")
        self.pwd = _number(duty, "pwd_mv")
        skew = duty["tap_skew_ps"]
        if not isinstance(skew, dict) or any(tap not in skew for tap in TAPS):
            raise DutyError("duty.tap_skew_ps needs pre, main and post")
        self.tap_skew = np.array([_number(skew, tap) for tap in TAPS])
        if self.det_gain <= 0:
            raise DutyError("duty.det_gain_mv_per_ps must be positive")

        self.clock_error = float(clock_error_ps)
        self.offset = self.det_offset + float(det_offset_extra_mv)

    def dcc_ps(self, code):
        if not DCC_CODES[0] <= code <= DCC_CODES[1]:
            raise DutyError(f"DCC code {code} is outside {DCC_CODES[0]} to {DCC_CODES[1]}")
        return float(np.interp(code, self.dcc_codes, self.dcc_ui_diff))

    def trim_mv(self, code):
        if not TRIM_CODES[0] <= code <= TRIM_CODES[1]:
            raise DutyError(f"trim code {code} is outside {TRIM_CODES[0]} to {TRIM_CODES[1]}")
        return float(np.interp(code, self.trim_codes, self.trim_mv_table))

    def skew_ps(self, taps, pattern="1010"):
        return float(crossing_weights(taps, pattern) @ self.tap_skew)

    def ui_diff_ps(self, code, taps, pattern="1010"):
        """UI launched while CK12 is high less UI launched while it is low, at the pads."""
        clock = self.clock_gain * (self.clock_error - self.curve_error)
        return self.dcc_ps(code) + clock + self.skew_ps(taps, pattern)

    def comparator_mv(self, dcc_code, trim_code, swap, cal, phase, taps):
        """Comparator input a - b with trim and offset. Phase 0 is 1010 (a 1 while CK12 is high)."""
        if cal or sum(taps) == 0:
            # cal gives both filters padp, and a driver with no unit on leaves the pads equal
            pads = 0.0
        else:
            sign = 1.0 if phase == 0 else -1.0
            pads = sign * self.det_gain * self.ui_diff_ps(dcc_code, taps) + self.pwd
            if swap:
                pads = -pads
        return pads + self.trim_mv(trim_code) + self.offset

    def decision(self, dcc_code, trim_code, swap, cal, phase, taps):
        """The detector's out pin, before any xor with swap."""
        return 1 if self.comparator_mv(dcc_code, trim_code, swap, cal, phase, taps) > 0 else 0
