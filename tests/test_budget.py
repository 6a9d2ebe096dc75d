import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import budget
from model.channel import UI, channel
from model.prbs import prbs7_bits

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

STEP = 1e-12
EDGE = 4e-12
UNIT = 250e-6
PAD = 150e-15
LOAD = 50.0


# SYNTHETIC PULSES
# Flat-topped bits with 4 ps edges, so each cursor holds exactly over most of the UI.

def box(start, count):
    time = np.arange(count) * STEP
    rise = np.clip((time - start + EDGE / 2) / EDGE, 0, 1)
    fall = np.clip((time - start - UI + EDGE / 2) / EDGE, 0, 1)
    return rise - fall


def shaped(cursors, count=640, peak_ui=4):
    """Sum of boxes, cursor k being the response one UI later per k (k < 0 before the main one)."""
    pulse = np.zeros(count)
    for k, value in cursors.items():
        pulse += value * box((peak_ui + k) * UI - UI / 2, count)
    return pulse


def pulse_set(main=None, pre=None, post=None, count=640, peak_ui=4):
    empty = np.zeros(count)
    return {"t0_s": 0.0, "dt_s": STEP, "ui_s": UI,
            "pre": shaped(pre, count, peak_ui) if pre else empty,
            "main": shaped(main, count, peak_ui) if main else empty,
            "post": shaped(post, count, peak_ui) if post else empty}


def run_budget(data, taps, **options):
    return budget.budget(budget.Pulses.from_dict(data), taps, **options)


# IDEAL DRIVER THROUGH THE CHANNEL
# One 250 uA unit steered by an ideal current step, 50 ohm and 150 fF at each pad, odd mode of the
# channel model, 8 ps edges.

def ideal_pulses(name="channel14", step=0.5e-12, points=1 << 15):
    time = np.arange(points) * step
    start, edge = 100e-12, 8e-12
    source = np.interp(time, [0, start, start + edge, start + UI, start + UI + edge, time[-1]], [0, 0, 1, 1, 0, 0])
    f = np.fft.rfftfreq(points, step)
    band = f <= 300e9
    w = 2 * np.pi * np.maximum(f[band], 1e3)
    abcd = channel(name).mode_abcd(f[band])["odd"]
    a, b, c, d = abcd[:, 0, 0], abcd[:, 0, 1], abcd[:, 1, 0], abcd[:, 1, 1]
    load = 1 / (1 / LOAD + 1j * w * PAD)
    into_line = (a * load + b) / (c * load + d)
    near = 1 / (1 / LOAD + 1j * w * PAD + 1 / into_line)
    gain = np.zeros(len(f), dtype=complex)
    gain[band] = near / (a + b / load)
    gain[0] = gain[0].real
    main = np.fft.irfft(np.fft.rfft(source) * gain, points) * UNIT
    shift = int(round(UI / step))
    return {"t0_s": 0.0, "dt_s": step, "ui_s": UI, "main": main,
            "pre": -np.concatenate((main[shift:], np.zeros(shift))),
            "post": -np.concatenate((np.zeros(shift), main[:-shift]))}


@pytest.fixture(scope="module")
def channel_pulses():
    return budget.Pulses.from_dict(ideal_pulses())


def superpose(pulses, taps, bits):
    """Direct sum of the setting's pulse over the bits sent, one bit a UI."""
    pulse = pulses.combined(taps)
    wave = np.zeros(len(bits) * pulses.per_ui + len(pulse))
    for index, bit in enumerate(bits):
        start = index * pulses.per_ui
        wave[start:start + len(pulse)] += (1.0 if bit else -1.0) * pulse
    return wave


# KNOWN ANSWERS

def text(bits):
    return "".join(str(int(bit)) for bit in bits)


@pytest.mark.parametrize("post", [3e-3, -3e-3])
def test_single_post_cursor(post):
    figures, (one, zero) = run_budget(pulse_set(main={0: 10e-3, 1: post}), budget.FFE_OFF)
    assert figures["worst_eye_mv"] == pytest.approx(2 * 31 * 7.0, abs=0.01)
    assert figures["isi_mv"] == pytest.approx(2 * 31 * 3.0, abs=0.01)
    assert figures["signal_mv"] == pytest.approx(2 * 31 * 10.0, abs=0.01)
    # Crossings where the 4 ps edge is 35 % and 50 % through
    assert figures["worst_eye_ui"] == pytest.approx(0.985, abs=0.003)
    before = "0" if post > 0 else "1"
    assert text(one) == "0" * 6 + before + "1"
    assert text(zero) == "1" * 6 + ("1" if post > 0 else "0") + "0"
    assert figures["sequence_bits"] == budget.SEQUENCE_MIN_BITS == 8
    assert figures["sequence_sampled_bit"] == 7
    assert figures["sequence_isi_pct"] == pytest.approx(100.0)


def test_unequal_post_cursors_both_orders():
    first, (one_a, _) = run_budget(pulse_set(main={0: 10e-3, 1: 3e-3, 2: -1e-3}), budget.FFE_OFF)
    second, (one_b, _) = run_budget(pulse_set(main={0: 10e-3, 1: -1e-3, 2: 3e-3}), budget.FFE_OFF)
    assert first["worst_eye_mv"] == pytest.approx(2 * 31 * 6.0, abs=0.01)
    assert second["worst_eye_mv"] == pytest.approx(2 * 31 * 6.0, abs=0.01)
    assert text(one_a)[-3:] == "101"
    assert text(one_b)[-3:] == "011"


def test_pre_and_post_cursor_both_orders():
    early, (one_a, zero_a) = run_budget(pulse_set(main={-1: 3e-3, 0: 10e-3, 1: 1e-3}), budget.FFE_OFF)
    late, (one_b, zero_b) = run_budget(pulse_set(main={-1: 1e-3, 0: 10e-3, 1: 3e-3}), budget.FFE_OFF)
    assert early["worst_eye_mv"] == pytest.approx(2 * 31 * 6.0, abs=0.01)
    assert late["worst_eye_mv"] == pytest.approx(2 * 31 * 6.0, abs=0.01)
    for figures, one, zero in ((early, one_a, zero_a), (late, one_b, zero_b)):
        sampled = figures["sequence_sampled_bit"]
        assert sampled == len(one) - 2
        assert text(one[sampled - 1:sampled + 2]) == "010"
        assert text(zero[sampled - 1:sampled + 2]) == "101"


def test_taps_weight_their_own_pulses():
    data = pulse_set(main={0: 10e-3, 1: 2.5e-3}, post={1: -10e-3}, pre={-1: -10e-3})
    figures, _ = run_budget(data, (0, 26, 6))
    # 26 x 2.5 - 6 x 10 leaves 5 mV on the first post-cursor
    assert figures["worst_eye_mv"] == pytest.approx(2 * (260 - 5.0), abs=0.01)
    figures, _ = run_budget(data, (2, 24, 6))
    assert figures["worst_eye_mv"] == pytest.approx(2 * (240 - 0.0 - 20.0), abs=0.01)


# UI DIFFERENCE

@pytest.mark.parametrize("ui_diff", [4.0, -4.0])
def test_ui_difference_closes_width_by_half(ui_diff):
    data = pulse_set(main={0: 10e-3})
    clean, _ = run_budget(data, budget.FFE_OFF)
    skewed, _ = run_budget(data, budget.FFE_OFF, ui_diff_ps=ui_diff)
    assert clean["worst_eye_ui"] == pytest.approx(1.0, abs=0.003)
    assert skewed["worst_eye_ui"] == pytest.approx(0.95, abs=0.003)
    assert skewed["worst_eye_mv"] == pytest.approx(620.0, abs=0.01)


@pytest.mark.parametrize("tap", ["main", "post"])
def test_selector_skew_counts_on_its_own_tap(tap):
    data = pulse_set(main={0: 10e-3})
    figures, _ = run_budget(data, budget.FFE_OFF, tap_skew_ps={tap: 4.0})
    assert figures["worst_eye_ui"] == pytest.approx(0.95 if tap == "main" else 1.0, abs=0.003)


def test_duty_residual_enters_the_budget():
    figures, _ = run_budget(pulse_set(main={0: 10e-3}), budget.FFE_OFF, duty_residual_ps=4.0, jitter_rms_ps=0.0)
    assert figures["duty_ui"] == pytest.approx(0.05, abs=0.003)
    assert figures["duty_mv"] == pytest.approx(0.0, abs=0.01)
    assert figures["jitter_ui"] == 0.0
    assert figures["budget_eye_ui"] == pytest.approx(0.95, abs=0.003)
    assert figures["margin_mv"] == pytest.approx(620.0 - figures["tap_quantisation_mv"] - 40.0, abs=0.01)


# TAP CHOICE

def per_tap_case(main_cursors):
    return budget.Pulses.from_dict(pulse_set(main=main_cursors, post={1: -10e-3}, pre={-1: -10e-3}))


def test_choice_without_isi_is_ffe_off():
    _, ranked = budget.rank(per_tap_case({0: 10e-3}))
    assert ranked[0].taps == budget.FFE_OFF
    assert ranked[0].height[ranked[0].centre] == pytest.approx(0.62, abs=1e-5)
    assert len(ranked) == 64


def test_choice_with_post_cursor():
    # A first post-cursor of 0.25 main cancels at post 6.4 units, so post 6 comes first and 5 next
    _, ranked = budget.rank(per_tap_case({0: 10e-3, 1: 2.5e-3}))
    assert ranked[0].taps == (0, 26, 6)
    assert ranked[1].taps == (0, 27, 5)
    assert ranked[0].height[ranked[0].centre] == pytest.approx(2 * 255e-3, abs=1e-5)


def test_choice_with_pre_cursor_saturates_pre():
    _, ranked = budget.rank(per_tap_case({-1: 3e-3, 0: 10e-3}))
    assert ranked[0].taps == (3, 29, 0)
    assert ranked[1].taps == (2, 30, 0)


# NEAR-TIE
# Settings given by worst-case eye and width, with a lane model eye for each, all in mV.

def given_eye(taps, height_mv, width_ui=0.75):
    return budget.Eye(taps, np.array([height_mv * 1e-3]), np.array([0]), 0, width_ui)


def lane_eyes(values):
    called = []

    def lane(taps):
        called.append(taps)
        return values[taps]

    return lane, called


def winner_both_orders(eyes, values, band_mv=budget.TIE_BAND_MV):
    results = []
    for order in (eyes, eyes[::-1]):
        lane, called = lane_eyes(values)
        choice = budget.break_tie(list(order), lane, band_mv)
        assert sorted(called) == sorted(item.taps for item, _ in choice.candidates)
        results.append(choice)
    first, second = results
    assert [item.taps for item in first.ordered] == [item.taps for item in second.ordered]
    return first


def test_lane_eye_decides_inside_the_band():
    # The case of the tt flip: 0,21,11 leads the worst-case eye by 0.14 mV, 1,21,10 leads the lane model
    eyes = [given_eye((0, 21, 11), 68.04), given_eye((1, 21, 10), 67.90), given_eye((1, 20, 11), 65.00)]
    choice = winner_both_orders(eyes, {(0, 21, 11): 83.10, (1, 21, 10): 83.98})
    assert choice.winner.taps == (1, 21, 10)
    assert [(item.taps, lane) for item, lane in choice.candidates] == [((1, 21, 10), 83.98), ((0, 21, 11), 83.10)]
    assert choice.best_mv == pytest.approx(68.04) and choice.band_mv == budget.TIE_BAND_MV
    assert [item.taps for item in choice.ordered] == [(1, 21, 10), (0, 21, 11), (1, 20, 11)]


@pytest.mark.parametrize("below, taken", [(0.99, True), (1.01, False), (0.6, True), (2.5, False)])
def test_band_edge(below, taken):
    # Just inside and just outside the band, and well inside and outside, against a better lane model eye
    best = 68.0
    eyes = [given_eye((0, 21, 11), best), given_eye((1, 21, 10), best - below * budget.TIE_BAND_MV)]
    choice = winner_both_orders(eyes, {(0, 21, 11): 80.0, (1, 21, 10): 90.0})
    assert choice.winner.taps == ((1, 21, 10) if taken else (0, 21, 11))
    assert len(choice.candidates) == (2 if taken else 1)


def test_band_is_a_width_below_the_best():
    eyes = [given_eye((0, 21, 11), 68.0), given_eye((1, 21, 10), 67.0), given_eye((2, 21, 9), 66.0)]
    values = {(0, 21, 11): 80.0, (1, 21, 10): 85.0, (2, 21, 9): 90.0}
    assert winner_both_orders(eyes, values, band_mv=0.5).winner.taps == (0, 21, 11)
    assert winner_both_orders(eyes, values, band_mv=1.5).winner.taps == (1, 21, 10)
    assert winner_both_orders(eyes, values, band_mv=2.0).winner.taps == (2, 21, 9)


def test_single_best_setting_wins_alone():
    eyes = [given_eye((1, 21, 10), 70.0), given_eye((0, 21, 11), 70.0 - 2 * budget.TIE_BAND_MV)]
    choice = winner_both_orders(eyes, {(1, 21, 10): 80.0, (0, 21, 11): 95.0})
    assert choice.winner.taps == (1, 21, 10)
    assert [(item.taps, lane) for item, lane in choice.candidates] == [((1, 21, 10), 80.0)]


def test_equal_lane_eyes_go_to_the_worst_case_eye_then_the_width():
    eyes = [given_eye((0, 21, 11), 68.0), given_eye((1, 21, 10), 68.5), given_eye((1, 20, 11), 68.5, 0.76)]
    values = {(0, 21, 11): 84.0, (1, 21, 10): 84.0, (1, 20, 11): 84.0}
    choice = winner_both_orders(eyes, values)
    assert [item.taps for item, _ in choice.candidates] == [(1, 20, 11), (1, 21, 10), (0, 21, 11)]


def test_full_tie_goes_to_the_earlier_legal_setting():
    settings = budget.legal_settings()
    assert settings.index((0, 21, 11)) < settings.index((1, 21, 10))
    eyes = [given_eye((1, 21, 10), 68.0), given_eye((0, 21, 11), 68.0)]
    choice = winner_both_orders(eyes, {(0, 21, 11): 84.0, (1, 21, 10): 84.0})
    assert choice.winner.taps == (0, 21, 11)


@pytest.mark.parametrize("value", [float("nan"), float("inf")])
def test_lane_eye_not_finite_fails(value):
    eyes = [given_eye((0, 21, 11), 68.0), given_eye((1, 21, 10), 67.9)]
    with pytest.raises(budget.BudgetError, match="lane model eye at taps 1,21,10"):
        budget.break_tie(eyes, lambda taps: value if taps == (1, 21, 10) else 80.0)


def test_no_setting_fails():
    with pytest.raises(budget.BudgetError, match="no setting"):
        budget.break_tie([], lambda taps: 80.0)


# Pulses whose first pre-cursor and seventh pre-cursor the PRBS7 generator ties together: bit n + 7 is
# bit n + 1 xor bit n, so a one sees the two cursors cancel and only a zero sees their sum. In units of
# scale mV the worst-case eye is 2 (M m - |M b - p u| - M z) and the PRBS7 eye 2 (M m - max(|M b - p u|, M z))
# with m 10, b 1, z 1.5, u 10 and M = 32 - p: 491 and 493 at pre 3, 490 and 510 at pre 2, 485 and 527 at
# pre 1.
def hidden_pulses(scale_mv):
    k = scale_mv * 1e-3
    return pulse_set(main={-7: 1.5 * k, -1: k, 0: 10 * k}, pre={-1: -10 * k}, post={1: -10 * k}, peak_ui=8,
                     count=800)


def lane_model_choice(scale_mv, reverse=False):
    from model import lane_model
    data = hidden_pulses(scale_mv)
    bits = lane_model.read_bits(CASES / "choice_bits.txt")
    _, eyes = budget.rank(budget.Pulses.from_dict(data))
    return budget.break_tie(eyes[::-1] if reverse else eyes, budget.prbs_eye({}, data, bits, 64, 127))


@pytest.mark.parametrize("reverse", [False, True])
def test_lane_model_decides_against_the_worst_case_eye(reverse):
    scale = 0.5 * budget.TIE_BAND_MV
    choice = lane_model_choice(scale, reverse)
    assert [item.taps for item, _ in choice.candidates] == [(2, 30, 0), (3, 29, 0)]
    (chosen, chosen_lane), (other, other_lane) = choice.candidates
    assert budget.eye_mv(chosen) == pytest.approx(490 * scale, abs=1e-6)
    assert budget.eye_mv(other) == pytest.approx(491 * scale, abs=1e-6)
    assert chosen_lane == pytest.approx(510 * scale, abs=1e-6)
    assert other_lane == pytest.approx(493 * scale, abs=1e-6)
    assert choice.ordered[2].taps == (1, 31, 0)


@pytest.mark.parametrize("below, candidates, chosen_lane", [
    (0.99, [(1, 31, 0), (2, 30, 0), (3, 29, 0)], 527),
    (1.01, [(2, 30, 0), (3, 29, 0)], 510)])
def test_lane_model_setting_at_the_band_edge(below, candidates, chosen_lane):
    # Pre 1 lies 6 units below the best worst-case eye, with the best lane model eye
    scale = below * budget.TIE_BAND_MV / 6
    choice = lane_model_choice(scale)
    assert [item.taps for item, _ in choice.candidates] == candidates
    assert choice.candidates[0][1] == pytest.approx(chosen_lane * scale, abs=1e-6)


def test_lane_model_single_best_setting():
    choice = lane_model_choice(2 * budget.TIE_BAND_MV)
    assert [item.taps for item, _ in choice.candidates] == [(3, 29, 0)]
    assert choice.candidates[0][1] == pytest.approx(493 * 2 * budget.TIE_BAND_MV, abs=1e-6)


def test_legal_settings():
    settings = budget.legal_settings()
    assert len(settings) == len(set(settings)) == 64
    for pre, main, post in settings:
        budget.check_taps(pre, main, post)
    assert (0, 31, 0) in settings and (3, 14, 15) in settings and (0, 32, 0) not in settings


# CHANNEL CASE

def test_channel_worst_case_matches_direct_sum(channel_pulses):
    taps = (3, 21, 8)
    cursors = budget.Cursors.build(channel_pulses)
    eye = budget.eye(cursors, taps)
    row = eye.centre
    h = cursors.weighted(taps, 0)[row]
    bits = np.where(h < 0, 1, 0)
    sampled = cursors.centre_column
    bits[sampled] = 1
    wave = superpose(channel_pulses, taps, bits)
    phase = cursors.phases[row]
    sample = wave[sampled * channel_pulses.per_ui + phase]
    assert sample == pytest.approx(eye.height[row] / 2, rel=1e-9)


def test_channel_budget_below_prbs7(channel_pulses):
    taps = (3, 21, 8)
    figures, (one, zero) = budget.budget(channel_pulses, taps)
    assert 30 < figures["worst_eye_mv"] < 90
    assert 0.4 < figures["worst_eye_ui"] < 0.9
    assert len(one) == len(zero) == figures["sequence_bits"]
    assert np.array_equal(one, 1 - zero)
    assert figures["outside_isi_mv"] <= budget.OUTSIDE_LIMIT * figures["worst_eye_mv"]

    # One bit fewer leaves more than the limit outside
    shorter, _ = budget.budget(channel_pulses, taps, sequence_bits=len(one) - 1)
    assert shorter["outside_isi_mv"] > budget.OUTSIDE_LIMIT * figures["worst_eye_mv"]

    # PRBS7 repeated long enough to fill the pulse record, sampled at the budget's phase
    cursors = budget.Cursors.build(channel_pulses)
    row = budget.eye(cursors, taps).centre
    periods = channel_pulses.length // (127 * channel_pulses.per_ui) + 3
    bits = np.tile(prbs7_bits(127), periods)
    wave = superpose(channel_pulses, taps, bits)
    first = (periods - 2) * 127
    samples = wave[(first + np.arange(127)) * channel_pulses.per_ui + cursors.phases[row]]
    prbs_eye = samples[prbs7_bits(127) == 1].min() - samples[prbs7_bits(127) == 0].max()
    assert prbs_eye * 1e3 > figures["worst_eye_mv"] + 3


def test_channel_isi_beyond_prbs7_period_counts():
    data = ideal_pulses()
    full, _ = budget.budget(budget.Pulses.from_dict(data), (3, 21, 8))
    end = int(np.argmax(data["main"])) + 120 * 80
    cut = {key: value[:end] if isinstance(value, np.ndarray) else value for key, value in data.items()}
    short, _ = budget.budget(budget.Pulses.from_dict(cut), (3, 21, 8))
    assert full["cursors_after_peak"] > 300 and short["cursors_after_peak"] == 120
    assert full["worst_eye_mv"] < short["worst_eye_mv"] - 1.0


def test_lane_model_far_end_reaches_past_prbs7_period():
    # Pad pulses of one unit into the 100 ohm bench load, from a 100 ohm source, as model.blocks writes them
    count = 20 * 40
    pad = {"dt_s": STEP, "t0_s": 0.0, "load_ohm": 100.0,
           "source": {"f_hz": [1e6, 1e12], "re": [50.0, 50.0], "im": [0.0, 0.0]},
           "pre": (-12.5e-3 * box(3.5 * UI, count)).tolist(),
           "main": (12.5e-3 * box(4.5 * UI, count)).tolist(),
           "post": (-12.5e-3 * box(5.5 * UI, count)).tolist()}
    pulses = budget.Pulses.from_dict(budget.far_end({"corner": "tt", "ui_s": UI, "pad": pad}))
    figures, _ = budget.budget(pulses, (3, 21, 8))
    assert figures["cursors_after_peak"] > 400
    assert 0 < figures["worst_eye_mv"] < figures["signal_mv"]


@pytest.mark.parametrize("ui_diff", [2.0, -2.0])
def test_channel_ui_difference_either_sign(channel_pulses, ui_diff):
    clean, _ = budget.budget(channel_pulses, (3, 21, 8))
    skewed, _ = budget.budget(channel_pulses, (3, 21, 8), ui_diff_ps=ui_diff)
    assert skewed["worst_eye_mv"] < clean["worst_eye_mv"] - 0.5
    assert skewed["worst_eye_ui"] < clean["worst_eye_ui"] - 0.02


@pytest.mark.parametrize("ui_diff", [3.0, -3.0])
def test_ui_difference_matches_lane_model_superposition(ui_diff):
    # With the main tap alone both models time each bit by its own slot, so they must agree exactly
    from model import lane_model

    data = ideal_pulses()
    pulses = budget.Pulses.from_dict(data)
    cursors = budget.Cursors.build(pulses, ui_diff)
    row = budget.eye(cursors, budget.FFE_OFF).centre
    lows = []

    # Bits more than EDGE_UI back keep their nominal timing in the budget. The edge shifts dropped there
    # alternate in sign slot by slot, so about shift / UI of the largest far cursor is left over.
    nominal = budget.Cursors.build(pulses).weighted(budget.FFE_OFF, 0)[row]
    far = np.abs(nominal[cursors.offsets < -budget.EDGE_UI]).max()
    dropped = 2 * abs(ui_diff) / 2 * 1e-12 / UI * far
    assert 1e-5 < dropped < 1e-4
    for parity in (0, 1):
        h = cursors.weighted(budget.FFE_OFF, parity)[row]
        bits = np.where(h < 0, 1, 0)
        sampled = cursors.centre_column
        bits[sampled] = 1
        # lane_model launches even bits while CK12 is high, so the sampled bit takes the parity's place
        if sampled % 2 != parity:
            bits, sampled = np.concatenate(([0], bits)), sampled + 1
        time, wave = lane_model.waveform(None, budget.FFE_OFF, bits, ui_diff, pulses=data)
        sample = np.interp(sampled * UI + cursors.phases[row] * pulses.dt, time, wave)
        assert sample == pytest.approx(budget.opening(h, cursors.centre_column) / 2, abs=dropped)
        lows.append(sample)
    assert abs(lows[0] - lows[1]) > 1e-3


def test_channel_choice_beats_ffe_off(channel_pulses):
    _, ranked = budget.rank(channel_pulses)
    heights = [item.height[item.centre] for item in ranked]
    assert heights == sorted(heights, reverse=True)
    off = next(item for item in ranked if item.taps == budget.FFE_OFF)
    assert ranked[0].taps != budget.FFE_OFF
    assert heights[0] > off.height[off.centre] + 10e-3


# BAD INPUTS

@pytest.mark.parametrize("taps", ["3,21", "3,21,8,0", "", "a,b,c", "3;21;8", "3.0,21,8", "3,-21,8", "+3,21,8",
                                  "4,20,8", "3,13,16", "3,20,8", "3,22,8", "0,32,0", "0,30,0", "31,0,0", "0,31"])
def test_bad_taps_exit_2(taps, capsys):
    assert budget.main(["--blocks", str(CASES / "budget_blocks.json"), f"--taps={taps}"]) == 2
    message = capsys.readouterr().err.strip()
    assert message.startswith("model.budget:") and "\n" not in message


def test_taps_forms():
    assert budget.parse_taps("3,21,8") == (3, 21, 8)
    assert budget.parse_taps("-2,24,-6") == (2, 24, 6)
    assert budget.parse_taps(" 0, 31, 0") == (0, 31, 0)
    assert budget.parse_taps("0,31,1") == (0, 31, 1)


def test_negative_taps_without_equals_sign():
    result = subprocess.run([sys.executable, "-m", "model.budget", "--blocks", str(CASES / "budget_blocks.json"),
                             "--taps", "-2,24,-6"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert "--taps=-2,24,-6" in result.stderr


@pytest.mark.parametrize("name", ["budget_missing.json", "budget_garbled.json", "budget_no_duty.json",
                                  "budget_duty_text.json", "budget_no_skew.json"])
def test_bad_blocks_fail(name, capsys, monkeypatch):
    monkeypatch.setattr(budget, "far_end", lambda blocks, channel="channel14": pulse_set(main={0: 10e-3}))
    assert budget.main(["--blocks", str(CASES / name), "--taps", "3,21,8"]) == 1
    message = capsys.readouterr().err.strip()
    assert message.startswith("model.budget:") and "\n" not in message


@pytest.mark.parametrize("change", ["no_main", "nan", "cut", "short", "lengths", "coarse", "negative"])
def test_bad_pulses_fail(change):
    data = pulse_set(main={0: 10e-3, 1: 2e-3})
    if change == "no_main":
        del data["main"]
    elif change == "nan":
        data["post"][100] = np.nan
    elif change == "cut":
        data = pulse_set(main={0: 10e-3, 1: 2e-3}, peak_ui=15)
    elif change == "short":
        data = {key: value[:200] if isinstance(value, np.ndarray) else value for key, value in data.items()}
    elif change == "lengths":
        data["pre"] = data["pre"][:-1]
    elif change == "coarse":
        data["dt_s"] = 15e-12
    elif change == "negative":
        data["main"] = -data["main"]
    with pytest.raises(budget.BudgetError):
        budget.Pulses.from_dict(data)



# SEQUENCE LENGTH

def tail_set(values):
    return pulse_set(main={0: 10e-3, **{k + 1: value for k, value in enumerate(values)}}, count=4000)


def test_sequence_length_from_the_tail():
    # Eye 2 x 31 x (10 - 4) = 372 mV, so 11.16 mV may stay outside. One 0.1 mV cursor (6.2 mV) may, two may not.
    figures, (one, zero) = run_budget(tail_set([0.1e-3] * 40), budget.FFE_OFF)
    assert figures["worst_eye_mv"] == pytest.approx(372.0, abs=0.01)
    assert figures["sequence_bits"] == 40
    assert figures["outside_isi_mv"] == pytest.approx(6.2, abs=0.01)
    assert figures["outside_isi_pct"] == pytest.approx(100 * 6.2 / 372, abs=0.01)
    assert figures["sequences_total_bits"] == 80
    assert text(one) == "0" * 39 + "1" and text(zero) == "1" * 39 + "0"


def test_sequence_length_unequal_tail_both_orders():
    # The small cursor may stay outside only when it is the last one
    late, (one_a, _) = run_budget(tail_set([0.3e-3] * 19 + [-0.1e-3]), budget.FFE_OFF)
    early, (one_b, _) = run_budget(tail_set([-0.1e-3] + [0.3e-3] * 19), budget.FFE_OFF)
    assert late["sequence_bits"] == 20 and early["sequence_bits"] == 21
    assert text(one_a) == "0" * 19 + "1"
    assert text(one_b) == "0" * 19 + "11"
    assert late["outside_isi_mv"] == pytest.approx(6.2, abs=0.01)
    assert early["outside_isi_mv"] == pytest.approx(0.0, abs=1e-9)


def test_sequence_length_beyond_the_limit_fails(monkeypatch):
    monkeypatch.setattr(budget, "SEQUENCE_MAX_BITS", 16)
    with pytest.raises(budget.BudgetError, match="16 bits leave"):
        run_budget(tail_set([0.1e-3] * 40), budget.FFE_OFF)


def test_far_cursors_settle_with_shifted_edges():
    # A 35 ps lone bit sums to a rippled step. Shifted slot edges must not turn that ripple into cursors
    # that never decay, so every cursor past the pulse is zero.
    data = pulse_set(main={0: 10e-3}, count=2400)
    data["main"] = np.roll(data["main"], -5) * (np.arange(2400) < 4 * 40 + 10)
    pulses = budget.Pulses.from_dict(data)
    cursors = budget.Cursors.build(pulses, ui_diff_ps=2.0)
    far = cursors.offsets < -budget.EDGE_UI
    for parity in (0, 1):
        h = cursors.weighted(budget.FFE_OFF, parity)
        assert np.abs(h[:, far]).max() < 1e-12
        assert np.abs(h[:, ~far & (cursors.offsets < -2)]).max() > 1e-6


# LANE CHECK

def test_lane_bits():
    bits, first = budget.lane_bits([np.array([0, 0, 1]), np.array([1, 1, 0])])
    assert first == 128 + 127
    assert text(bits[:128]) == "1100" * 32
    assert np.array_equal(bits[128:first], prbs7_bits(127))
    assert text(bits[first:first + 6]) == "001110"
    assert len(bits) == 288 and text(bits[first + 6:]) == "1100" * 6 + "110"


@pytest.mark.parametrize("post", [3e-3, -3e-3])
def test_lane_check_single_post_cursor(monkeypatch, post):
    from model import far_end
    data = pulse_set(main={0: 10e-3, 1: post})
    monkeypatch.setattr(far_end, "far_end_pulses", lambda blocks, line=None, span_ui=None: data)
    figures, sequences = run_budget(data, budget.FFE_OFF)
    result = budget.lane_check({}, budget.FFE_OFF, sequences, 0.0)
    assert result["lane_model_worst_eye_mv"] == pytest.approx(figures["worst_eye_mv"], abs=0.01)
    assert result["lane_model_budget_phase_eye_mv"] == pytest.approx(434.0, abs=0.01)
    assert result["lane_model_prbs_eye_mv"] == pytest.approx(434.0, abs=0.01)


def test_lane_check_needs_both_levels(monkeypatch):
    from model import far_end
    data = pulse_set(main={0: 10e-3, 1: 3e-3})
    monkeypatch.setattr(far_end, "far_end_pulses", lambda blocks, line=None, span_ui=None: data)
    with pytest.raises(budget.BudgetError, match="no 1 or no 0"):
        budget.lane_check({}, budget.FFE_OFF, [np.ones(8, dtype=int), np.ones(8, dtype=int)])


# COMMAND LINE

def test_command_line(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(budget, "far_end", lambda blocks, channel="channel14": pulse_set(main={0: 10e-3, 1: 3e-3}))
    out = tmp_path / "sequences.txt"
    assert budget.main(["--blocks", str(CASES / "budget_blocks.json"), "--taps=0,31,0",
                        "--sequences", str(out)]) == 0
    lines = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in lines)
    assert float(figures["worst_eye_mv"]) == pytest.approx(434.0, abs=0.01)
    assert float(figures["dcc_quantisation_ps"]) == pytest.approx(0.24, abs=1e-6)
    assert out.read_text() == "0" * 7 + "1\n" + "1" * 7 + "0\n"


def test_command_line_sequence_length(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(budget, "far_end", lambda blocks, channel="channel14": pulse_set(main={0: 10e-3, 1: 3e-3}))
    out = tmp_path / "sequences.txt"
    assert budget.main(["--blocks", str(CASES / "budget_blocks.json"), "--taps=0,31,0", "--sequence-bits", "12",
                        "--sequences", str(out)]) == 0
    assert out.read_text() == "0" * 11 + "1\n" + "1" * 11 + "0\n"
    assert budget.main(["--blocks", str(CASES / "budget_blocks.json"), "--taps=0,31,0",
                        "--sequence-bits", "4"]) == 1



def test_command_line_lane_check(capsys, monkeypatch):
    from model import far_end
    data = pulse_set(main={0: 10e-3, 1: 3e-3})
    monkeypatch.setattr(budget, "far_end", lambda blocks, channel="channel14": data)
    monkeypatch.setattr(far_end, "far_end_pulses", lambda blocks, line=None, span_ui=None: data)
    assert budget.main(["--blocks", str(CASES / "budget_blocks.json"), "--taps=0,31,0", "--lane-check"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["lane_model_worst_eye_mv"]) == pytest.approx(434.0, abs=0.01)
    assert float(figures["lane_model_vs_budget_pct"]) == pytest.approx(0.0, abs=0.01)


def choose_arguments(*extra, bits="choice_bits.txt"):
    return ["--blocks", str(CASES / "budget_blocks.json"), "--choose", "--bits", str(CASES / bits),
            "--history", "64", "--compare", "127", *extra]


def printed_figures(text):
    return dict(line.split(" = ") for line in text.split("\n\n", 1)[0].splitlines())


def test_command_line_choose(capsys, monkeypatch):
    data = pulse_set(main={0: 10e-3, 1: 2.5e-3}, post={1: -10e-3}, pre={-1: -10e-3})
    monkeypatch.setattr(budget, "far_end", lambda blocks, channel="channel14": data)
    assert budget.main(choose_arguments()) == 0
    figures = printed_figures(capsys.readouterr().out)
    assert (figures["pre"], figures["main"], figures["post"]) == ("0", "26", "6")
    assert (figures["runner_up_pre"], figures["runner_up_main"], figures["runner_up_post"]) == ("0", "27", "5")
    assert figures["settings"] == "64"
    assert figures["tie_band_mv"] == "1.3" and figures["tie_candidates"] == "1"
    assert figures["chosen_lane_eye_mv"] == "510" and figures["best_worst_eye_mv"] == "510"


def test_command_line_channel(capsys, monkeypatch):
    # The line named reaches the pulses: the post-cursor case on channel17, none on channel14
    cases = {"channel14": pulse_set(main={0: 10e-3}, post={1: -10e-3}, pre={-1: -10e-3}),
             "channel17": pulse_set(main={0: 10e-3, 1: 2.5e-3}, post={1: -10e-3}, pre={-1: -10e-3})}
    monkeypatch.setattr(budget, "far_end", lambda blocks, channel="channel14": cases[channel])
    for extra, taps in (([], ("0", "31", "0")), (["--channel", "channel17"], ("0", "26", "6")),
                        (["--channel", "channel14"], ("0", "31", "0"))):
        assert budget.main(choose_arguments(*extra)) == 0
        output = capsys.readouterr().out
        figures = printed_figures(output)
        assert (figures["pre"], figures["main"], figures["post"]) == taps
        assert f"Tap choice at tt, {extra[-1] if extra else 'channel14'}, 25 Gb/s (model)" in output


def test_command_line_prints_the_choice(capsys, monkeypatch):
    monkeypatch.setattr(budget, "far_end", lambda blocks, channel="channel14": hidden_pulses(0.5 * budget.TIE_BAND_MV))
    assert budget.main(choose_arguments("--table")) == 0
    figures_text, rest = capsys.readouterr().out.split("\n\n", 1)
    choice_text, table_text = rest.split("\n\nBudget at ")
    figures = printed_figures(figures_text)
    assert (figures["pre"], figures["main"], figures["post"]) == ("2", "30", "0")
    assert (figures["runner_up_pre"], figures["runner_up_main"], figures["runner_up_post"]) == ("3", "29", "0")
    assert figures["tie_candidates"] == "2" and figures["chosen_lane_eye_mv"] == "331.5"
    assert choice_text.startswith("Tap choice at tt, channel14, 25 Gb/s (model)\n")
    assert "2 settings within 1.30 mV of the best worst-case eye (319.15 mV)" in choice_text
    rows = [line.split() for line in choice_text.splitlines() if line.startswith("| ")]
    assert rows[1] == ["|", "2,30,0", "|", "318.50", "|", "0.65", "|", "331.50", "|", "chosen", "|"]
    assert rows[2] == ["|", "3,29,0", "|", "319.15", "|", "0.00", "|", "320.45", "|", "|"]
    assert len(rows) == 3
    assert choice_text.endswith("First setting outside the band: 1,31,0 at 315.25 mV, 2.60 mV beyond its edge.")
    assert table_text.startswith("tt, taps 2,30,0 (model)\n")


@pytest.mark.parametrize("arguments, message", [
    (["--blocks", str(CASES / "budget_blocks.json"), "--choose"], "--choose needs --bits"),
    (choose_arguments(bits="choice_bits_missing.txt"), "cannot read bits"),
    (choose_arguments(bits="choice_bits_garbled.txt"), "0 and 1 only"),
    (choose_arguments(bits="choice_bits_short.txt"), "holds 190 bits"),
    (choose_arguments()[:-2], "needs --history and --compare"),
    (choose_arguments()[:-4] + ["--compare", "127"], "needs --history and --compare"),
    (choose_arguments()[:-1] + ["0"], "no compared bit"),
    (["--blocks", str(CASES / "budget_blocks.json"), "--taps=1,21,10", "--bits", str(CASES / "choice_bits.txt")],
     "only with --choose"),
])
def test_choice_with_missing_or_garbled_bits_fails(arguments, message, capsys, monkeypatch):
    monkeypatch.setattr(budget, "far_end", lambda blocks, channel="channel14": pulse_set(main={0: 10e-3}))
    assert budget.main(arguments) == 1
    captured = capsys.readouterr()
    assert captured.err.startswith("model.budget:") and message in captured.err
    assert "\n" not in captured.err.strip() and captured.out == ""


def test_choice_bits_are_the_model_bench_bits():
    script = f"set ::model_library 1\nsource {ROOT / 'benches' / 'model.tcl'}\nputs [model::bits]\n"
    result = subprocess.run(["tclsh"], input=script, cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert result.stdout == (CASES / "choice_bits.txt").read_text()


def test_unknown_channel_fails(capsys):
    assert budget.main(choose_arguments("--channel", "channel20")) == 1
    message = capsys.readouterr().err.strip()
    assert message.startswith("model.budget:") and "channel20" in message and "\n" not in message


def test_plot(tmp_path, monkeypatch):
    monkeypatch.setattr(budget, "far_end", lambda blocks, channel="channel14": pulse_set(main={0: 10e-3, 1: 3e-3}))
    out = tmp_path / "budget.png"
    assert budget.main(["--blocks", str(CASES / "budget_blocks.json"), "--taps=0,31,0", "--plot", str(out)]) == 0
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


# TABLE
# A post tap of 26 units main and 6 post leaves cursor 0 at 260 mV and cursor 1 at 18 mV a leg. The 4 ps box
# edges put the early crossing 2 x 18 / 260 ps late, so the eye is 1 - 0.05 x 18 / 260 UI wide, and half a
# post unit (5 mV) moves that by 0.05 x 5 / 260 UI.

KNOWN = {"pre": 1, "main": 21, "post": 10, "signal_mv": 96.0, "isi_mv": 28.6, "worst_eye_mv": 67.4,
         "worst_eye_ui": 0.745, "duty_residual_ps": 1.0, "duty_mv": 3.2, "duty_ui": 0.02,
         "dcc_quantisation_ps": 0.17, "dcc_quantisation_mv": 0.58, "dcc_quantisation_ui": 0.004,
         "jitter_ps": 0.4, "jitter_mv": 6.3, "jitter_ui": 0.141, "tap_quantisation_mv": 2.9,
         "tap_quantisation_ui": 0.006, "budget_eye_mv": 55.0, "budget_eye_ui": 0.578, "eye_limit_mv": 40.0,
         "eye_limit_ui": 0.35, "margin_mv": 15.0, "margin_ui": 0.228}


def table_rows(lines):
    rows = {}
    for line in lines:
        if line.startswith("| ") and not line.startswith("| term"):
            label, volts, ui = (cell.strip() for cell in line.strip("|").split("|"))
            rows[label.split(",")[0].split(" (")[0]] = (volts, ui)
    return rows


def test_table_of_a_known_budget():
    lines = budget.budget_table(KNOWN, "tt")
    assert lines[0] == "Budget at tt, taps 1,21,10 (model)"
    assert table_rows(lines) == {
        "main cursor": ("96.00", "1.000"),
        "ISI": ("-28.60", "-0.255"),
        "worst-case eye": ("67.40", "0.745"),
        "duty residual": ("-3.20", "-0.020"),
        "DCC quantisation": ("(-0.58)", "(-0.004)"),
        "random jitter": ("-6.30", "-0.141"),
        "tap quantisation": ("-2.90", "-0.006"),
        "eye left after the budget": ("55.00", "0.578"),
        "limit of the specification": ("40.00", "0.350"),
        "margin": ("+15.00", "+0.228")}


@pytest.mark.parametrize("eye_mv, eye_ui, margin", [(38.6, 0.532, ("-1.40", "+0.182")),
                                                     (41.5, 0.330, ("+1.50", "-0.020"))])
def test_table_margin_sign_either_way(eye_mv, eye_ui, margin):
    figures = dict(KNOWN, budget_eye_mv=eye_mv, budget_eye_ui=eye_ui, margin_mv=eye_mv - 40.0,
                   margin_ui=eye_ui - 0.35, tap_quantisation_mv=67.4 - 3.2 - 6.3 - eye_mv,
                   tap_quantisation_ui=0.745 - 0.02 - 0.141 - eye_ui)
    assert table_rows(budget.budget_table(figures, "ss"))["margin"] == margin


@pytest.mark.parametrize("change, message", [
    ({"margin_mv": -15.0}, "margin is -15.00 mV"),
    ({"margin_ui": -0.228}, "margin is"),
    ({"budget_eye_mv": 57.9}, "eye left after the budget is 57.90 mV"),
    ({"budget_eye_ui": 0.584}, "eye left after the budget"),
    ({"jitter_ui": 5.64}, "eye left after the budget"),
    ({"worst_eye_mv": 124.6}, "worst-case eye is 124.60 mV"),
])
def test_table_that_does_not_add_up_fails(change, message):
    with pytest.raises(budget.BudgetError, match=message):
        budget.budget_table(dict(KNOWN, **change), "tt")


@pytest.mark.parametrize("name", ["jitter_ui", "tap_quantisation_mv", "margin_mv", "dcc_quantisation_ui", "post"])
def test_table_with_a_missing_term_fails(name):
    figures = dict(KNOWN)
    del figures[name]
    with pytest.raises(budget.BudgetError, match=f"the budget has no {name}, so its table cannot be written"):
        budget.budget_table(figures, "tt")


def test_table_with_a_garbled_term_fails():
    with pytest.raises(budget.BudgetError, match="isi_mv '28,6' is not a number"):
        budget.budget_table(dict(KNOWN, isi_mv="28,6"), "tt")
    with pytest.raises(budget.BudgetError, match="duty_ui is nan"):
        budget.budget_table(dict(KNOWN, duty_ui=float("nan")), "tt")


def test_tap_quantisation_narrows_the_eye():
    figures, _ = run_budget(pulse_set(main={0: 10e-3, 1: 3e-3}, post={1: -10e-3}), (0, 26, 6))
    assert figures["worst_eye_ui"] == pytest.approx(1 - 0.05 * 18 / 260, abs=1e-5)
    assert figures["tap_quantisation_mv"] == pytest.approx(10.0, abs=1e-6)
    assert figures["tap_quantisation_ui"] == pytest.approx(0.05 * 5 / 260, abs=1e-5)
    assert figures["budget_eye_ui"] == pytest.approx(figures["worst_eye_ui"] - figures["duty_ui"]
                                                     - figures["jitter_ui"] - figures["tap_quantisation_ui"], abs=1e-9)


def test_command_line_ends_with_the_table(capsys, monkeypatch):
    data = pulse_set(main={0: 10e-3, 1: 3e-3}, post={1: -10e-3})
    monkeypatch.setattr(budget, "far_end", lambda blocks, channel="channel14": data)
    assert budget.main(["--blocks", str(CASES / "budget_blocks.json"), "--taps=0,26,6", "--table"]) == 0
    text = capsys.readouterr().out
    pairs, table = text.split("\n\n", 1)
    figures = dict(line.split(" = ") for line in pairs.splitlines())
    rows = table_rows(table.splitlines())
    assert table.startswith("Budget at tt, taps 0,26,6 (model)\n")
    assert rows["main cursor"] == ("520.00", "1.000")
    assert rows["ISI"] == ("-36.00", "-0.003")
    assert rows["worst-case eye"] == ("484.00", "0.997")
    assert rows["tap quantisation"] == ("-10.00", "-0.001")
    assert rows["random jitter"] == ("0.00", "-0.141")
    assert float(rows["duty residual"][0]) == pytest.approx(-float(figures["duty_mv"]), abs=0.005)
    assert float(rows["duty residual"][1]) == pytest.approx(-float(figures["duty_ui"]), abs=0.0005)
    assert rows["margin"] == (f"{float(figures['margin_mv']):+.2f}", f"{float(figures['margin_ui']):+.3f}")
    assert float(figures["margin_mv"]) == pytest.approx(484.0 - 10.0 - float(figures["duty_mv"]) - 40.0, abs=0.01)


def test_command_line_table_with_a_missing_term_fails(capsys, monkeypatch):
    monkeypatch.setattr(budget, "far_end", lambda blocks, channel="channel14": pulse_set(main={0: 10e-3}))
    original = budget.budget

    def without_jitter(*args, **options):
        figures, sequences = original(*args, **options)
        del figures["jitter_mv"]
        return figures, sequences

    monkeypatch.setattr(budget, "budget", without_jitter)
    assert budget.main(["--blocks", str(CASES / "budget_blocks.json"), "--taps=0,31,0", "--table"]) == 1
    captured = capsys.readouterr()
    assert captured.err.strip() == "model.budget: the budget has no jitter_mv, so its table cannot be written"
    assert captured.out == ""
