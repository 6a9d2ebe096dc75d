import ctypes
import math
import re
import sys

import numpy as np
import pytest

import ami_case
from model.budget import legal_settings

DT = 1e-12
UI = 40e-12


# LIBRARY

@pytest.fixture(scope="session")
def library(tmp_path_factory):
    handle = ctypes.CDLL(str(ami_case.library(tmp_path_factory.mktemp("ami"))))
    handle.AMI_Init.restype = ctypes.c_long
    handle.AMI_Init.argtypes = [ctypes.POINTER(ctypes.c_double), ctypes.c_long, ctypes.c_long, ctypes.c_double,
                                ctypes.c_double, ctypes.c_char_p, ctypes.POINTER(ctypes.c_char_p),
                                ctypes.POINTER(ctypes.c_void_p), ctypes.POINTER(ctypes.c_char_p)]
    handle.AMI_GetWave.restype = ctypes.c_long
    handle.AMI_GetWave.argtypes = [ctypes.POINTER(ctypes.c_double), ctypes.c_long, ctypes.POINTER(ctypes.c_double),
                                   ctypes.POINTER(ctypes.c_char_p), ctypes.c_void_p]
    handle.AMI_Close.restype = ctypes.c_long
    handle.AMI_Close.argtypes = [ctypes.c_void_p]
    return handle


class Session:
    def __init__(self, library, impulse, parameters, sample_interval=DT, bit_time=UI):
        self.library = library
        self.row = (ctypes.c_double * len(impulse))(*impulse)
        self.out = ctypes.c_char_p()
        self.memory = ctypes.c_void_p()
        self.msg = ctypes.c_char_p()
        self.status = library.AMI_Init(self.row, len(impulse), 0, sample_interval, bit_time, parameters.encode(),
                                       ctypes.byref(self.out), ctypes.byref(self.memory), ctypes.byref(self.msg))

    @property
    def impulse(self):
        return np.array(self.row[:])

    @property
    def message(self):
        return (self.msg.value or b"").decode()

    def get_wave(self, wave, chunk=None):
        wave = np.asarray(wave, dtype=float)
        chunk = chunk or len(wave)
        result = []
        clocks = (ctypes.c_double * 64)()
        for start in range(0, len(wave), chunk):
            piece = (ctypes.c_double * len(wave[start:start + chunk]))(*wave[start:start + chunk])
            assert self.library.AMI_GetWave(piece, len(piece), clocks, ctypes.byref(self.out), self.memory) == 1
            result.extend(piece)
        return np.array(result)

    def close(self):
        self.library.AMI_Close(self.memory)


# PARAMETER STRINGS

LEVELS = [(-1.0, 2.0, -0.5), (-0.8, 1.6, -0.4), (-1.2, 2.4, -0.6)]
CROSSINGS = [(12.0, 10.0, 13.0), (14.5, 11.0, 12.0), (10.0, 10.0, 10.0)]


def parameters(taps=(2, 22, 8), corner=0, ui_diff=0.0, table=None, reference=None, extra=""):
    if table is None:
        table = ami_case.unit_step(LEVELS, CROSSINGS).ravel()
    if reference is None:
        pre, main, post = LEVELS[corner]
        reference = 3 * abs(pre) + 21 * abs(main) + 8 * abs(post)
    values = " ".join(repr(float(value)) for value in table)
    return (f'(soartx_tx (tx_taps "{taps[0]}/{taps[1]}/{taps[2]}")(unit_step {values})'
            f"(unit_reference {reference})(corner_column {corner})(ui_diff {ui_diff}){extra})")


def delta(size=600, at=100):
    impulse = np.zeros(size)
    impulse[at] = 1 / DT
    return impulse


# INIT

def test_init_places_each_tap_weight_at_its_delay(library):
    session = Session(library, delta(), parameters())
    assert session.status == 1, session.message
    assert session.message == ""
    out = session.impulse * DT
    session.close()

    # typ: reference 3 x 1 + 21 x 2 + 8 x 0.5 = 49, pre 2 ps and post 3 ps behind main
    expected = np.zeros(600)
    expected[100 + 2] = 2 * -1.0 / 49
    expected[100 + 40] = 22 * 2.0 / 49
    expected[100 + 80 + 3] = 8 * -0.5 / 49
    assert out == pytest.approx(expected, abs=1e-9)


def test_init_reads_the_corner_column_and_splits_a_fractional_delay(library):
    session = Session(library, delta(), parameters(taps=(3, 21, 8), corner=1))
    assert session.status == 1, session.message
    out = session.impulse * DT
    session.close()

    # min: pre 3.5 ps, post 1 ps behind main, reference 0.8 x 3 + 1.6 x 21 + 0.4 x 8 = 39.2
    reference = 39.2
    expected = np.zeros(600)
    expected[103] = expected[104] = 0.5 * 3 * -0.8 / reference
    expected[140] = 21 * 1.6 / reference
    expected[181] = 8 * -0.4 / reference
    assert out == pytest.approx(expected, abs=1e-9)


def test_init_reports_the_weights_it_used(library):
    session = Session(library, delta(), parameters())
    text = session.out.value.decode()
    session.close()
    assert text.startswith("(soartx_tx ")
    assert "(w_pre -0.0408163" in text
    assert "(w_main 0.897959" in text
    assert "(w_post -0.0816326" in text


def drooping(level, crossing_ps, peak, undershoot, time_ps=2.5 * np.arange(256)):
    """A 10 ps ramp to peak x level, a fall to level over the next UI, then a linear drift to undershoot x level
    at the end of the record."""
    rise = np.clip((time_ps - crossing_ps + 5.0) / 10.0, 0.0, 1.0) * peak
    top = crossing_ps + 5.0
    fall = np.interp(time_ps, [top, top + 40.0, time_ps[-1]], [peak, 1.0, undershoot])
    return level * np.where(time_ps < top, rise, fall)


def test_tap_level_is_the_peak_of_the_unit_pulse(library):
    # main overshoots to 1.2 and drifts to 0.9, post (negative) to 1.3 and 1.1, pre to 1.1 and 0.6
    time_ps = 2.5 * np.arange(256)
    columns = [time_ps]
    shapes = {"pre": (-1.0, 12.5, 1.1, 0.6), "main": (2.0, 10.0, 1.2, 0.9), "post": (-0.5, 15.0, 1.3, 1.1)}
    for _ in range(3):
        columns += [drooping(*shapes[tap]) for tap in ("pre", "main", "post")]
    table = np.column_stack(columns)

    # The pulse u(t) - u(t - 40 ps) peaks where the ramp tops out, before u(t - 40 ps) leaves zero
    peaks = {tap: shapes[tap][0] * shapes[tap][2] for tap in shapes}
    session = Session(library, delta(), parameters(table=table.ravel(), reference=50.0))
    assert session.status == 1, session.message
    text = session.out.value.decode()
    session.close()
    weights = {name: float(value) for name, value in re.findall(r"\(w_(pre|main|post) ([-+0-9.e]+)\)", text)}
    assert weights["pre"] == pytest.approx(2 * peaks["pre"] / 50.0, rel=1e-6)
    assert weights["main"] == pytest.approx(22 * peaks["main"] / 50.0, rel=1e-6)
    assert weights["post"] == pytest.approx(8 * peaks["post"] / 50.0, rel=1e-6)


def test_tap_level_keeps_the_larger_lobe_in_either_order(library):
    # main: +1 pulse with a -0.4 undershoot; post: -1 pulse with a +0.4 overshoot, the same shape mirrored
    time_ps = 2.5 * np.arange(256)
    main = 2.0 * np.clip((time_ps - 5.0) / 10.0, 0, 1) - 0.4 * 2.0 * np.clip((time_ps - 85.0) / 10.0, 0, 1)
    columns = [time_ps]
    for _ in range(3):
        columns += [-main / 2, main, -main / 2]
    session = Session(library, delta(), parameters(table=np.column_stack(columns).ravel(), reference=50.0))
    assert session.status == 1, session.message
    text = session.out.value.decode()
    session.close()
    assert "(w_main 0.88)" in text
    assert "(w_post -0.16)" in text
    assert "(w_pre -0.04)" in text


def test_tap_without_a_pulse_is_refused(library):
    table = ami_case.unit_step(LEVELS, CROSSINGS)
    table[:, 3] = 0.0
    session = Session(library, delta(), parameters(table=table.ravel()))
    assert session.status == 0
    assert "unit_step of post has no pulse" in session.message
    session.close()


# GETWAVE

def bits_wave(bits, per_ui=40):
    return np.repeat(np.asarray(bits, dtype=float) - 0.5, per_ui)


BITS = [0, 1, 1, 0, 1, 0, 0, 0, 1, 1, 1, 0, 1, 0, 1, 1, 0, 0, 1, 0]


@pytest.mark.parametrize("chunk", [None, 37, 80])
def test_get_wave_equals_the_init_convolution(library, chunk):
    table = ami_case.unit_step(LEVELS, [(12.5, 10.0, 13.0)] * 3).ravel()
    init = Session(library, delta(400, 0), parameters(table=table))
    kernel = init.impulse * DT
    init.close()

    wave = bits_wave(BITS)
    session = Session(library, delta(400, 0), parameters(table=table))
    out = session.get_wave(wave, chunk)
    session.close()
    assert out == pytest.approx(np.convolve(wave, kernel)[:len(wave)], abs=1e-12)


def crossings(wave):
    """Fractional sample indices where the wave changes sign."""
    index = np.nonzero(np.sign(wave[:-1]) * np.sign(wave[1:]) < 0)[0]
    return index + wave[index] / (wave[index] - wave[index + 1])


@pytest.mark.parametrize("ui_diff, odd_shift", [(4.0, 2.0), (-4.0, -2.0)])
def test_ui_diff_moves_odd_slot_edges(library, ui_diff, odd_shift):
    table = ami_case.unit_step(LEVELS, [(10.0, 10.0, 10.0)] * 3).ravel()
    wave = bits_wave([1, 0] * 8)
    edges = {}
    for value in (0.0, ui_diff):
        session = Session(library, delta(400, 0), parameters(taps=(0, 31, 0), table=table, ui_diff=value))
        assert session.status == 1, session.message
        edges[value] = crossings(session.get_wave(wave))
        session.close()

    # Slot p starts an edge after the one-UI latency, near sample 40 (p + 1)
    nominal = edges[0.0]
    slots = np.round(nominal / 40).astype(int) - 1
    assert list(slots) == list(range(1, 15))
    shift = edges[ui_diff][:len(nominal)] - nominal
    assert shift[slots % 2 == 1] == pytest.approx(odd_shift, abs=0.1)
    assert shift[slots % 2 == 0] == pytest.approx(0.0, abs=0.1)


# BAD PARAMETERS

@pytest.mark.parametrize("taps", [(4, 21, 7), (0, 32, 0), (3, 20, 8), (1, 30, 0), (2, 14, 16), (1, 21, 11)])
def test_illegal_taps_are_rejected(library, taps):
    impulse = delta()
    session = Session(library, impulse, parameters(taps=taps))
    assert session.status == 0
    assert f"taps {taps[0]}/{taps[1]}/{taps[2]} are not a legal setting" in session.message
    assert np.array_equal(session.impulse, impulse)
    session.close()


def test_ffe_off_is_legal(library):
    session = Session(library, delta(), parameters(taps=(0, 31, 0)))
    assert session.status == 1, session.message
    session.close()


GOOD = parameters()


@pytest.mark.parametrize("text, problem", [
    (GOOD[:-1], "ends inside a list"),
    (GOOD.replace('(tx_taps "2/22/8")', ""), "tx_taps is missing"),
    (GOOD.replace("(unit_reference 49.0)", "(unit_reference 7.0xA)"), "'7.0xA' is not a number"),
    (GOOD.replace('"2/22/8"', '"2.5/21.5/8"'), "'2.5/21.5/8' is not pre/main/post"),
    (GOOD.replace('"2/22/8"', '"2/22"'), "'2/22' is not pre/main/post"),
    (GOOD.replace('"2/22/8"', '"2/22/8/0"'), "'2/22/8/0' is not pre/main/post"),
    (GOOD.replace('"2/22/8"', '"-2/26/8"'), "'-2/26/8' is not pre/main/post"),
    (GOOD.replace('"2/22/8"', '"2/022/8"'), "'2/022/8' is not pre/main/post"),
    (GOOD.replace('"2/22/8"', '"2,22,8"'), "'2,22,8' is not pre/main/post"),
    (GOOD.replace('"2/22/8"', '"2/22/8" "1/21/10"'), "tx_taps must hold one value, not 2"),
    (GOOD.replace("(unit_step 0.0 ", "(unit_step "), "not a multiple of 10"),
    (GOOD.replace("(corner_column 0)", "(corner_column 3)"), "corner_column 3"),
    (GOOD.replace("(soartx_tx ", "(other_tx ", 1), "root is not soartx_tx"),
    (GOOD.replace("(ui_diff 0.0)", "(ui_diff 0.0)(ui_diff 1.0)"), "ui_diff is given twice"),
    ("", "does not start with '('"),
])
def test_malformed_parameters_are_rejected(library, text, problem):
    impulse = delta()
    session = Session(library, impulse, text)
    assert session.status == 0
    assert problem in session.message
    assert np.array_equal(session.impulse, impulse)
    session.close()


def spelt(taps):
    return "/".join(str(value) for value in taps)


INVERTED = {(2, 15, 15), (3, 15, 14), (3, 14, 15)}


def test_listed_settings_run_and_only_the_inverted_ones_carry_a_message(library):
    assert len(legal_settings()) == 64
    assert INVERTED == {taps for taps in legal_settings() if taps[1] < taps[0] + taps[2]}
    for taps in legal_settings():
        session = Session(library, delta(), parameters(taps=taps))
        assert session.status == 1, session.message
        assert np.all(np.isfinite(session.impulse))
        if taps in INVERTED:
            assert session.message == (f"taps {spelt(taps)} give an inverted low-frequency gain, because main "
                                       f"{taps[1]} is smaller than pre plus post {taps[0] + taps[2]}")
        else:
            assert session.message == ""
        session.close()


@pytest.mark.parametrize("taps", sorted(INVERTED))
def test_inverted_setting_runs_with_its_low_frequency_gain_inverted(library, taps):
    # Every unit steps 1 mV, pre and post negative, over a reference of 32 mV: the settled gain is
    # (main - pre - post) / 32, below zero on these three
    table = ami_case.unit_step([(-1.0, 1.0, -1.0)] * 3, [(10.0, 10.0, 10.0)] * 3).ravel()
    session = Session(library, delta(), parameters(taps=taps, table=table, reference=32.0))
    assert session.status == 1
    assert "inverted low-frequency gain" in session.message
    gain = np.sum(session.impulse) * DT
    assert gain == pytest.approx((taps[1] - taps[0] - taps[2]) / 32, abs=1e-12)
    assert gain < 0
    wave = session.get_wave(bits_wave([1] * 10))
    assert np.all(np.isfinite(wave))
    assert wave[-1] == pytest.approx(0.5 * gain, abs=1e-12)
    session.close()


def padded_forms():
    """Each listed setting with one or more of its one-digit fields given a leading zero."""
    forms = []
    for taps in legal_settings():
        for mask in range(1, 8):
            if all(taps[k] < 10 for k in range(3) if mask >> k & 1):
                forms.append("/".join(("0" if mask >> k & 1 else "") + str(taps[k]) for k in range(3)))
    return forms


def test_padded_forms_cover_every_two_digit_spelling():
    forms = padded_forms()
    assert len(forms) == len(set(forms)) == 144
    assert {"01/21/10", "00/31/00", "03/14/15", "0/31/00", "03/29/00"} <= set(forms)


MALFORMED_TAPS = [" 1/21/10", "1/21/10 ", "1 /21/10", "\t1/21/10", "+1/21/10", "1/+21/10", "1/21/-0", "-0/31/0",
                  "001/21/10", "1/021/10", "0x1/21/10", "1/2e1/10", "1//21/10", "1/21/10/", "/21/10", "1/21/", "",
                  "\uff11/21/10"]


@pytest.mark.parametrize("text", padded_forms() + MALFORMED_TAPS)
def test_tap_strings_outside_the_list_are_refused(library, text):
    impulse = delta()
    session = Session(library, impulse, parameters().replace('"2/22/8"', f'"{text}"'))
    assert session.status == 0
    assert f"tx_taps value '{text}' is not pre/main/post in units as the list spells them" in session.message
    assert np.array_equal(session.impulse, impulse)
    session.close()


def test_get_wave_after_failed_init_returns_zero(library):
    session = Session(library, delta(), parameters(taps=(1, 21, 11)))
    wave = (ctypes.c_double * 40)(*([0.5] * 40))
    clocks = (ctypes.c_double * 8)()
    assert library.AMI_GetWave(wave, 40, clocks, ctypes.byref(session.out), session.memory) == 0
    session.close()


def test_get_wave_with_a_leading_pre_tap_matches_init_within_one_call(library):
    # pre crosses 0.5 ps ahead of main, so the FIR looks half a sample ahead
    table = ami_case.unit_step(LEVELS, [(9.5, 10.0, 13.0)] * 3).ravel()
    init = Session(library, delta(400, 10), parameters(table=table))
    assert "(delay_pre_ps -0.5)" in init.out.value.decode()
    kernel = init.impulse * DT
    init.close()

    wave = bits_wave(BITS)
    session = Session(library, delta(400, 0), parameters(table=table))
    out = session.get_wave(wave)
    session.close()
    # The Init kernel starts 10 samples late. The last sample would need the stimulus after the call.
    expected = np.convolve(wave, kernel)[10:10 + len(wave)]
    assert out[:-1] == pytest.approx(expected[:-1], abs=1e-12)


# IMPOSSIBLE INPUT

def nested(depth):
    return "(" * depth + ")" * depth


@pytest.mark.parametrize("text", [
    GOOD[:-1] + "(deep " + nested(100_000) + "))",
    nested(100_000),
    GOOD[:-1] + nested(32) + ")",
])
def test_deep_nesting_is_refused(library, text):
    impulse = delta()
    session = Session(library, impulse, text)
    assert session.status == 0
    assert "nests lists deeper than 32 levels" in session.message
    assert np.array_equal(session.impulse, impulse)
    session.close()


def test_nesting_at_the_limit_is_read(library):
    # 32 levels in all: the root, then a parameter holding 30 more. It fails on its content, not its depth.
    session = Session(library, delta(), GOOD[:-1] + "(deep " + nested(30) + "))")
    assert session.status == 0
    assert "deep holds a nested list" in session.message
    session.close()


@pytest.mark.parametrize("sample_interval, bit_time, problem", [
    (math.inf, UI, "sample_interval must be positive, finite and no larger than bit_time"),
    (math.nan, UI, "sample_interval must be positive, finite and no larger than bit_time"),
    (-DT, UI, "sample_interval must be positive, finite and no larger than bit_time"),
    (0.0, UI, "sample_interval must be positive, finite and no larger than bit_time"),
    (41e-12, UI, "sample_interval must be positive, finite and no larger than bit_time"),
    (1e-300, UI, "sample_interval must be at least bit_time / 1048576"),
    (DT, math.inf, "bit_time must be positive and finite"),
    (DT, math.nan, "bit_time must be positive and finite"),
    (DT, -UI, "bit_time must be positive and finite"),
    (1.7e308, 1.7e308, "row_size x sample_interval is not finite"),
])
def test_impossible_time_steps_are_refused(library, sample_interval, bit_time, problem):
    impulse = delta()
    session = Session(library, impulse, GOOD, sample_interval, bit_time)
    assert session.status == 0
    assert problem in session.message
    assert np.array_equal(session.impulse, impulse)
    session.close()


def test_finest_time_step_is_accepted(library):
    session = Session(library, delta(), GOOD, UI / 1048576, UI)
    assert session.status == 1, session.message
    session.close()


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_non_finite_impulse_is_refused(library, value):
    impulse = delta()
    impulse[417] = value
    session = Session(library, impulse, GOOD)
    assert session.status == 0
    assert "impulse sample 417 is not finite" in session.message
    session.close()


def test_tap_delay_of_a_unit_interval_is_refused(library):
    table = ami_case.unit_step(LEVELS, [(12.0, 10.0, 51.0)] * 3).ravel()
    session = Session(library, delta(), parameters(table=table))
    assert session.status == 0
    assert "unit_step of post crosses half its level 41.0" in session.message
    session.close()


def extreme(size, start, count):
    """Samples alternating between +DBL_MAX and -DBL_MAX from start on."""
    values = np.zeros(size)
    values[start:start + count] = np.where(np.arange(start, start + count) % 2 == 0, 1.0, -1.0) * sys.float_info.max
    return values


def scaled_main(scale):
    table = ami_case.unit_step(LEVELS, CROSSINGS)
    table[:, 2] *= scale
    return table.ravel()


@pytest.mark.parametrize("impulse, text, problem", [
    (delta(), parameters(reference=1e-300), "not finite at sample 102 (3 of 600 samples"),
    (delta(), parameters(table=scaled_main(5e299)), "not finite at sample 140 (1 of 600 samples"),
    (extreme(600, 100, 80), parameters(taps=(3, 14, 15)), "not finite at sample 102 (160 of 600 samples"),
    (delta(), parameters(table=scaled_main(1e10), reference=1e-300), "the weight of main is not finite (22 units"),
])
def test_non_finite_init_results_are_refused(library, impulse, text, problem):
    session = Session(library, impulse, text)
    assert session.status == 0
    assert problem in session.message
    assert np.array_equal(session.impulse, impulse)
    assert session.out.value == b""
    session.close()


def test_tiny_unit_reference_names_the_count_and_the_first_sample(library):
    # Every weight is beyond 1e300, so each tap's sample of the 1e12 delta overflows
    session = Session(library, delta(), parameters(reference=1e-300))
    assert session.message == ("the impulse after the taps is not finite at sample 102 (3 of 600 samples, weights "
                               "-2e+300, 4.4e+301, -4e+300)")
    session.close()


def test_null_memory_handle_is_refused(library):
    row = (ctypes.c_double * 600)(*delta())
    out, message = ctypes.c_char_p(), ctypes.c_char_p()
    status = library.AMI_Init(row, 600, 0, DT, UI, GOOD.encode(), ctypes.byref(out), None, ctypes.byref(message))
    assert status == 0
    assert message.value == b"AMI_memory_handle is a null pointer, so no model was made"
    assert out.value == b""
    assert np.array_equal(np.array(row[:]), delta())


def wave_call(library, session, samples):
    piece = (ctypes.c_double * len(samples))(*samples)
    clocks = (ctypes.c_double * 8)()
    out = ctypes.c_char_p()
    status = library.AMI_GetWave(piece, len(samples), clocks, ctypes.byref(out), session.memory)
    return status, np.array(piece[:]), (out.value or b"").decode()


@pytest.mark.parametrize("taps, samples, problem", [
    ((2, 22, 8), np.where(np.arange(80) == 43, math.nan, 0.5), "wave sample 43 is not finite"),
    ((2, 22, 8), np.where(np.arange(80) == 0, math.inf, 0.5), "wave sample 0 is not finite"),
    ((2, 22, 8), np.where(np.arange(80) == 79, -math.inf, 0.5), "wave sample 79 is not finite"),
    ((3, 14, 15), extreme(80, 0, 80), "output sample"),
])
def test_non_finite_get_wave_is_refused_and_leaves_the_model_as_it_was(library, taps, samples, problem):
    wave = bits_wave(BITS)
    fresh = Session(library, delta(), parameters(taps=taps))
    expected = fresh.get_wave(wave)
    fresh.close()

    session = Session(library, delta(), parameters(taps=taps))
    first = session.get_wave(wave[:200])
    status, returned, text = wave_call(library, session, samples)
    assert status == 0
    assert text.startswith('(soartx_tx (message "') and problem in text
    assert np.array_equal(returned, samples, equal_nan=True)
    rest = session.get_wave(wave[200:])
    session.close()
    assert np.concatenate((first, rest)) == pytest.approx(expected, abs=1e-15)


def raw_get_wave(library, session, size, wave=True):
    samples = (ctypes.c_double * 40)(*([0.5] * 40)) if wave else None
    clocks = (ctypes.c_double * 8)()
    out = ctypes.c_char_p()
    status = library.AMI_GetWave(samples, size, clocks, ctypes.byref(out), session.memory)
    return status, (out.value or b"").decode()


def test_get_wave_refuses_a_negative_size(library):
    session = Session(library, delta(), GOOD)
    assert session.status == 1, session.message
    status, text = raw_get_wave(library, session, -5)
    assert status == 0
    assert text == '(soartx_tx (message "wave_size -5 is negative"))'
    status, text = raw_get_wave(library, session, 0)
    assert status == 1 and "(w_main " in text
    status, text = raw_get_wave(library, session, 40, wave=False)
    assert status == 0 and "no wave was given" in text
    session.close()


# DUTY SIGN

@pytest.mark.parametrize("ui_diff", [-0.472, 0.431])
def test_get_wave_ui_diff_is_even_less_odd_as_the_duty_bench_reads_it(library, ui_diff):
    # The duty bench's even_odd takes bit 2j as even, and GetWave's slot of input bit p is physical slot p
    from measure.duty_measure import even_odd

    table = ami_case.unit_step(LEVELS, [(10.0, 10.0, 10.0)] * 3).ravel()
    bits = [1, 0] * 10
    # Edges 10 samples long and centred 0.3 samples after the slot boundaries, so the sampled output crosses
    # where the warped stimulus does, between samples
    levels = np.asarray(bits, dtype=float) - 0.5
    knots = [0.0] + [40 * k + 0.3 + side for k in range(1, len(bits)) for side in (-5, 5)] + [40 * len(bits)]
    values = [levels[0]] + [levels[k + (side > 0)] for k in range(len(bits) - 1) for side in (-5, 5)] + [levels[-1]]
    wave = np.interp(np.arange(40 * len(bits)), knots, values)
    session = Session(library, delta(400, 0), parameters(taps=(0, 31, 0), table=table, ui_diff=ui_diff))
    assert session.status == 1, session.message
    edges = crossings(session.get_wave(wave))
    session.close()

    # Edge k starts input bit k + 1 and comes out one UI late
    index = np.arange(1, len(edges) + 1)
    residual = (edges - 40 * (index + 1)) * DT
    even, odd = even_odd(index, residual, UI)
    assert (even - odd) * 1e12 == pytest.approx(ui_diff, abs=0.01)
