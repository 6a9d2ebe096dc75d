import argparse
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model.channel import VARIANTS

TAP_NAMES = ("pre", "main", "post")
SLOT_OFFSET = {"pre": -1, "main": 0, "post": 1}  # UI slot that carries a bit on each tap
UNITS = 32
FFE_OFF = (0, 31, 0)
PRE_MAX = 3
MAIN_MAX = 31
POST_MAX = 15

EYE_LIMIT_MV = 40.0
EYE_LIMIT_UI = 0.35
DUTY_RESIDUAL_PS = 1.0
JITTER_RMS_PS = 0.4
Q_1E12 = 7.034  # Gaussian Q at a 1e-12 error rate
SEQUENCE_MIN_BITS = 8
SEQUENCE_MAX_BITS = 1024
OUTSIDE_LIMIT = 0.03  # ISI left outside a sequence, of the worst-case eye
POINTS_PER_UI = 80
PHASE_SPAN_UI = 1.5
TAIL_LIMIT = 0.02  # of the peak, at the end of a pulse record
EDGE_UI = 16  # bits back beyond which slot edge shifts are not applied

# The far-end record runs well past the 127-bit PRBS7 period, because peak distortion must count the
# channel's long tail that a PRBS7 eye never sees in full.
RECORD_UI = 480


class BudgetError(Exception):
    pass


class TapsError(BudgetError):
    pass


# TAP SETTINGS

def legal_settings():
    """Every setting the logic accepts, FFE off first."""
    settings = [FFE_OFF]
    for pre in range(PRE_MAX + 1):
        for post in range(POST_MAX + 1):
            main = UNITS - pre - post
            if main <= MAIN_MAX:
                settings.append((pre, main, post))
    return settings


def check_taps(pre, main, post):
    if not 0 <= pre <= PRE_MAX:
        raise TapsError(f"pre {pre} is outside 0..{PRE_MAX}")
    if not 0 <= post <= POST_MAX:
        raise TapsError(f"post {post} is outside 0..{POST_MAX}")
    if not 0 < main <= MAIN_MAX:
        raise TapsError(f"main {main} is outside 1..{MAIN_MAX}")
    if (pre, main, post) == FFE_OFF:
        return
    if pre + main + post != UNITS:
        if pre + post == 0:
            raise TapsError(f"FFE off is main {FFE_OFF[1]} alone, written 0,{FFE_OFF[1]},0")
        raise TapsError(f"pre + main + post is {pre + main + post}, not {UNITS}")


def parse_taps(text):
    """pre,main,post as unit counts. Pre and post may carry the minus sign of their inverted banks."""
    fields = [field.strip() for field in str(text).split(",")]
    if len(fields) != 3:
        raise TapsError(f"taps '{text}' must be three numbers pre,main,post (for example 3,21,8 or -3,21,-8)")
    values = []
    for name, field in zip(TAP_NAMES, fields):
        pattern = r"\d+" if name == "main" else r"-?\d+"
        if not re.fullmatch(pattern, field):
            raise TapsError(f"taps '{text}': {name} '{field}' is not a whole number of units"
                            + (" (main is never negative)" if name == "main" and field.startswith("-") else ""))
        values.append(abs(int(field)))
    check_taps(*values)
    return tuple(values)


def taps_text(taps):
    return ",".join(str(value) for value in taps)


# PULSES

@dataclass
class Pulses:
    """Per-unit far-end pulses of each tap on a grid of a whole number of points per UI."""

    ui: float
    dt: float
    per_ui: int
    taps: dict  # name -> array, V for one unit
    steps: dict  # name -> step response built from the pulse

    @classmethod
    def from_dict(cls, data):
        try:
            ui = float(data["ui_s"])
            dt = float(data["dt_s"])
            arrays = {name: np.asarray(data[name], dtype=float) for name in TAP_NAMES}
        except KeyError as error:
            raise BudgetError(f"pulses have no {error.args[0]}") from None
        except (TypeError, ValueError):
            raise BudgetError("pulses hold a value that is not a number") from None

        if not (math.isfinite(ui) and math.isfinite(dt) and ui > 0 and dt > 0):
            raise BudgetError(f"pulses need a positive ui_s and dt_s (got {ui}, {dt})")
        if ui / dt < 4:
            raise BudgetError(f"pulse step {dt * 1e12:g} ps is too coarse for a {ui * 1e12:g} ps UI")
        if any(array.ndim != 1 for array in arrays.values()) or len({len(a) for a in arrays.values()}) != 1:
            raise BudgetError("pre, main and post pulses must be flat arrays of one length")
        lengths = {len(array) for array in arrays.values()}
        length = lengths.pop()
        if length * dt < 8 * ui:
            raise BudgetError(f"pulse records hold {length} points, less than 8 UI")
        for name, array in arrays.items():
            if not np.all(np.isfinite(array)):
                raise BudgetError(f"{name} pulse holds a value that is not finite")

        main = arrays["main"]
        peak = float(np.max(main))
        if peak <= 0 or peak < abs(float(np.min(main))):
            raise BudgetError("main pulse has no positive peak")
        for name, array in arrays.items():
            if abs(array[-1]) > TAIL_LIMIT * peak:
                raise BudgetError(f"{name} pulse ends at {array[-1] / peak * 100:.1f} % of the main peak, "
                                  "so the record is cut before the response settles")

        # Resample to a whole number of points per UI, so each cursor falls on the grid
        per_ui = max(POINTS_PER_UI, int(round(ui / dt)))
        step = ui / per_ui
        if abs(step - dt) > 1e-9 * dt:
            source = np.arange(length) * dt
            grid = np.arange(int(math.floor(source[-1] / step)) + 1) * step
            arrays = {name: np.interp(grid, source, array) for name, array in arrays.items()}
        steps = {name: step_response(array, per_ui) for name, array in arrays.items()}
        return cls(ui, step, per_ui, arrays, steps)

    @property
    def length(self):
        return len(self.taps["main"])

    def combined(self, taps):
        return sum(weight * self.taps[name] for name, weight in zip(TAP_NAMES, taps))


def step_response(pulse, per_ui):
    """s[i] = sum over n of pulse[i - n * per_ui], so that pulse = s - s delayed by one UI."""
    count = -(-len(pulse) // per_ui)
    padded = np.zeros(count * per_ui)
    padded[:len(pulse)] = pulse
    return np.cumsum(padded.reshape(count, per_ui), axis=0).ravel()[:len(pulse)]


def step_at(step, per_ui, index):
    """Step response at fractional grid indices: zero before the record, repeating its last UI after it."""
    index = np.asarray(index, dtype=float)
    length = len(step)
    low = np.floor(index)
    fraction = index - low
    low = low.astype(np.int64)

    def value(i):
        last = length - per_ui
        wrapped = np.where(i >= length, last + np.mod(i - last, per_ui), i)
        return np.where(i < 0, 0.0, step[np.clip(wrapped, 0, length - 1)])

    return (1 - fraction) * value(low) + fraction * value(low + 1)


# CURSORS

@dataclass
class Cursors:
    """Response of the bit at offset k to the sample of bit 0, for each phase and each slot parity.

    matrix[name][parity] has one row a phase and one column a bit offset, for one unit of that tap."""

    pulses: Pulses
    phases: np.ndarray  # grid index of the sample of bit 0
    offsets: np.ndarray  # bit offsets, earlier bits negative
    matrix: dict

    @classmethod
    def build(cls, pulses, ui_diff_ps=0.0, tap_skew_ps=None):
        tap_skew_ps = tap_skew_ps or {}
        per_ui = pulses.per_ui
        peak = int(np.argmax(pulses.taps["main"]))
        span = int(round(PHASE_SPAN_UI * per_ui))
        phases = np.arange(max(peak - span, 0), min(peak + span, pulses.length - 1) + 1)
        offsets = np.arange(-((pulses.length - phases[0]) // per_ui) - 2, phases[-1] // per_ui + 3)

        # Slot j starts late by half the UI difference when (parity + j) is odd, so alternate slots are
        # long and short. Parity 0 puts bit 0 in a slot launched while CK12 is high. The worse parity is
        # taken later, which covers either sign of the difference.
        # A step built from lone-bit pulses keeps a ripple of one UI period for ever, because the pulses
        # carry pulse-width distortion. Two steps shifted apart leave that ripple in every later cursor
        # with alternating sign, which no settled circuit does, so bits more than EDGE_UI back take the
        # unshifted pulse. The edge shift that this drops is about shift / UI of an already small tail.
        far = offsets < -EDGE_UI
        matrix = {}
        for name in TAP_NAMES:
            shift = 0.5 * (ui_diff_ps + tap_skew_ps.get(name, 0.0)) * 1e-12 / pulses.dt
            rows = phases[:, None] - offsets[None, :] * per_ui
            plain = step_at(pulses.steps[name], per_ui, rows) - step_at(pulses.steps[name], per_ui, rows - per_ui)
            matrix[name] = []
            for parity in (0, 1):
                slot = parity + offsets + SLOT_OFFSET[name]
                start = shift * (slot % 2)
                end = shift * ((slot + 1) % 2)
                value = (step_at(pulses.steps[name], per_ui, rows - start[None, :])
                         - step_at(pulses.steps[name], per_ui, rows - per_ui - end[None, :]))
                matrix[name].append(np.where(far[None, :], plain, value))
        return cls(pulses, phases, offsets, matrix)

    @property
    def centre_column(self):
        return int(np.flatnonzero(self.offsets == 0)[0])

    def weighted(self, taps, parity):
        return sum(weight * self.matrix[name][parity] for name, weight in zip(TAP_NAMES, taps))


@dataclass
class Eye:
    taps: tuple
    height: np.ndarray  # worst-case opening at each phase, V
    parity: np.ndarray  # worse slot parity at each phase
    centre: int  # phase row of the sampling point
    width_ui: float


def opening(h, centre_column):
    """Lowest 1 minus highest 0 over every bit pattern, from cursors along the last axis."""
    main = h[..., centre_column]
    return 2 * (main - (np.abs(h).sum(axis=-1) - np.abs(main)))


def eye(cursors, taps):
    """Peak-distortion eye at each phase, the worse slot parity taken."""
    heights = np.array([opening(cursors.weighted(taps, parity), cursors.centre_column) for parity in (0, 1)])
    height = heights.min(axis=0)
    parity = heights.argmin(axis=0)

    best = int(np.argmax(height))
    if height[best] <= 0:
        return Eye(taps, height, parity, best, 0.0)
    first = best
    while first > 0 and height[first - 1] > 0:
        first -= 1
    last = best
    while last < len(height) - 1 and height[last + 1] > 0:
        last += 1
    left = float(first)
    if first > 0:
        left = first - height[first] / (height[first] - height[first - 1])
    right = float(last)
    if last < len(height) - 1:
        right = last + height[last] / (height[last] - height[last + 1])
    centre = int(round(0.5 * (left + right)))
    return Eye(taps, height, parity, centre, (right - left) / cursors.pulses.per_ui)


def worst_sequences(cursors, taps, phase_row, parity, bits=None, limit_v=None):
    """The bits that give the lowest 1 and the highest 0 at one phase, in the order sent.

    Each window is placed where it holds the most ISI. Without a length, the shortest window is taken
    whose cursors outside it add at most limit_v to the eye, so its early bits are its own preamble.
    Under linearity the highest 0 mirrors the lowest 1, so the second sequence is the complement of the
    first. Returns (one, zero, sampled bit, ISI left outside as a one-sided sum)."""
    h = cursors.weighted(taps, parity)[phase_row]
    centre = cursors.centre_column
    magnitude = np.abs(h)
    magnitude[centre] = 0.0
    total = magnitude.sum()

    # Windows of each length, padded so that they may run past the record
    size = len(h)
    padded = np.concatenate((np.zeros(size), magnitude, np.zeros(size)))
    cumulative = np.concatenate(([0.0], np.cumsum(padded)))

    def best_window(length):
        firsts = np.arange(centre + size - length + 1, centre + size + 1)
        captured = cumulative[firsts + length] - cumulative[firsts]
        pick = int(np.argmax(captured))
        return int(firsts[pick]) - size, float(captured[pick])

    if bits is None:
        lengths = range(SEQUENCE_MIN_BITS, SEQUENCE_MAX_BITS + 1)
    else:
        lengths = [bits]
    for length in lengths:
        first, captured = best_window(length)
        if bits is not None or 2 * (total - captured) <= limit_v:
            break
    else:
        raise BudgetError(f"{SEQUENCE_MAX_BITS} bits leave {2 * (total - captured) * 1e3:.3g} mV of ISI outside, "
                          f"more than {limit_v * 1e3:.3g} mV")

    offsets = np.arange(first, first + length)
    inside = (offsets >= 0) & (offsets < size)
    window = np.zeros(length)
    window[inside] = h[offsets[inside]]
    tiny = 1e-9 * max(abs(h[centre]), 1e-30)
    one = (window < -tiny).astype(np.int8)
    position = centre - first
    one[position] = 1
    zero = 1 - one
    return one, zero, position, total - captured


# BUDGET

def worse_sign(pulses, taps, ui_diff_ps, change_ps, tap_skew_ps):
    """Eye height and width with the UI difference moved by change_ps either way, the worse of each."""
    eyes = [eye(Cursors.build(pulses, ui_diff_ps + sign * change_ps, tap_skew_ps), taps) for sign in (1, -1)]
    return min(item.height[item.centre] for item in eyes), min(item.width_ui for item in eyes)


def budget(pulses, taps, ui_diff_ps=0.0, tap_skew_ps=None, dcc_step_ps=0.0,
           duty_residual_ps=DUTY_RESIDUAL_PS, jitter_rms_ps=JITTER_RMS_PS, cursors=None,
           sequence_bits=None):
    """Voltage and timing budget of one tap setting, as (figures, sequences)."""
    if cursors is None:
        cursors = Cursors.build(pulses, ui_diff_ps, tap_skew_ps)
    base = eye(cursors, taps)
    row = base.centre
    parity = int(base.parity[row])
    h = cursors.weighted(taps, parity)[row]
    main = float(h[cursors.centre_column])
    isi = float(np.abs(h).sum() - abs(main))

    # Residual duty, either sign
    duty_height, duty_width = worse_sign(pulses, taps, ui_diff_ps, duty_residual_ps, tap_skew_ps)
    duty_mv = max(0.0, base.height[row] - duty_height) * 1e3
    duty_ui = max(0.0, base.width_ui - duty_width)

    # Random jitter at 1e-12
    reach = int(math.ceil(Q_1E12 * jitter_rms_ps * 1e-12 / pulses.dt))
    window = base.height[max(row - reach, 0):row + reach + 1]
    jitter_mv = max(0.0, base.height[row] - window.min()) * 1e3
    jitter_ui = 2 * Q_1E12 * jitter_rms_ps * 1e-12 / pulses.ui

    # Half a DCC step, alone
    dcc_height, dcc_width = worse_sign(pulses, taps, ui_diff_ps, 0.5 * dcc_step_ps, tap_skew_ps)
    dcc_mv = max(0.0, base.height[row] - dcc_height) * 1e3
    dcc_ui = max(0.0, base.width_ui - dcc_width)

    # Half a unit on any one tap
    losses = [0.0]
    narrowing = [0.0]
    for index in range(3):
        for change in (0.5, -0.5):
            moved = list(taps)
            moved[index] += change
            if moved[index] < 0:
                continue
            worst = min(opening(cursors.weighted(moved, p)[row], cursors.centre_column) for p in (0, 1))
            losses.append(base.height[row] - worst)
            narrowing.append(base.width_ui - eye(cursors, moved).width_ui)
    tap_mv = max(losses) * 1e3
    tap_ui = max(narrowing)

    height_mv = base.height[row] * 1e3
    limit_v = OUTSIDE_LIMIT * (base.height[row] if base.height[row] > 0 else 2 * main)
    one, zero, position, left_out = worst_sequences(cursors, taps, row, parity, sequence_bits, limit_v)
    eye_mv = height_mv - duty_mv - jitter_mv - tap_mv
    eye_ui = base.width_ui - duty_ui - jitter_ui - tap_ui

    figures = {
        "pre": taps[0],
        "main": taps[1],
        "post": taps[2],
        "sample_offset_ps": (cursors.phases[row] - int(np.argmax(pulses.combined(taps)))) * pulses.dt * 1e12,
        "cursors_after_peak": (pulses.length - int(np.argmax(pulses.combined(taps)))) // pulses.per_ui,
        "signal_mv": 2 * main * 1e3,
        "isi_mv": 2 * isi * 1e3,
        "ui_diff_ps": ui_diff_ps,
        "worst_eye_mv": height_mv,
        "worst_eye_ui": base.width_ui,
        "duty_residual_ps": duty_residual_ps,
        "duty_mv": duty_mv,
        "duty_ui": duty_ui,
        "dcc_quantisation_ps": 0.5 * dcc_step_ps,
        "dcc_quantisation_mv": dcc_mv,
        "dcc_quantisation_ui": dcc_ui,
        "jitter_ps": jitter_rms_ps,
        "jitter_mv": jitter_mv,
        "jitter_ui": jitter_ui,
        "tap_quantisation_mv": tap_mv,
        "tap_quantisation_ui": tap_ui,
        "budget_eye_mv": eye_mv,
        "budget_eye_ui": eye_ui,
        "eye_limit_mv": EYE_LIMIT_MV,
        "eye_limit_ui": EYE_LIMIT_UI,
        "margin_mv": eye_mv - EYE_LIMIT_MV,
        "margin_ui": eye_ui - EYE_LIMIT_UI,
        "sequence_bits": len(one),
        "sequence_sampled_bit": position,
        "sequence_ck12_high": int(parity == 0),
        "sequence_isi_pct": 100.0 * (1 - left_out / isi) if isi > 0 else 100.0,
        "outside_isi_mv": 2 * left_out * 1e3,
        "outside_isi_pct": 200 * left_out / base.height[row] if base.height[row] > 0 else math.inf,
        "sequences_total_bits": 2 * len(one),
    }
    return figures, (one, zero)


def rank(pulses, ui_diff_ps=0.0, tap_skew_ps=None):
    """Every legal setting's eye, by worst-case eye height, then width."""
    cursors = Cursors.build(pulses, ui_diff_ps, tap_skew_ps)
    eyes = [eye(cursors, taps) for taps in legal_settings()]
    eyes.sort(key=lambda item: (-item.height[item.centre], -item.width_ui))
    return cursors, eyes


# TAP CHOICE
TIE_BAND_MV = 1.3  # spread of the budget's error against the transistor eye, +0.55 to +1.84 mV (CI of 27a1be0)


def eye_mv(item):
    return float(item.height[item.centre]) * 1e3


@dataclass
class Choice:
    band_mv: float
    best_mv: float  # best worst-case eye of all settings
    candidates: list  # (eye, lane model eye in mV) within the band, the winner first
    ordered: list  # every eye, the candidates first and then the rest by worst-case eye

    @property
    def winner(self):
        return self.candidates[0][0]


def break_tie(eyes, lane_eye_mv, band_mv=TIE_BAND_MV):
    """Every setting within band_mv of the best worst-case eye, the largest lane model eye first.

    Equal lane model eyes go to the higher worst-case eye, then the wider one, then the earlier legal
    setting, so the order in which the eyes arrive never matters."""
    if not eyes:
        raise BudgetError("there is no setting to choose from")
    if not (math.isfinite(band_mv) and band_mv >= 0):
        raise BudgetError(f"the tie band must be a finite, non-negative number of mV, not {band_mv}")
    heights = [eye_mv(item) for item in eyes]
    if not all(map(math.isfinite, heights)):
        raise BudgetError("a worst-case eye is not finite")
    best = max(heights)
    order = {taps: index for index, taps in enumerate(legal_settings())}
    inside = []
    for item, height in zip(eyes, heights):
        if height < best - band_mv:
            continue
        if item.taps not in order:
            raise BudgetError(f"taps {taps_text(item.taps)} are not a legal setting")
        value = float(lane_eye_mv(item.taps))
        if not math.isfinite(value):
            raise BudgetError(f"the lane model eye at taps {taps_text(item.taps)} is {value}")
        inside.append((item, value))
    inside.sort(key=lambda pair: (-pair[1], -eye_mv(pair[0]), -pair[0].width_ui, order[pair[0].taps]))

    chosen = {pair[0].taps for pair in inside}
    rest = sorted((item for item in eyes if item.taps not in chosen),
                  key=lambda item: (-eye_mv(item), -item.width_ui, order.get(item.taps, len(order))))
    return Choice(band_mv, best, inside, [pair[0] for pair in inside] + rest)


def choose(pulses, lane_eye_mv, ui_diff_ps=0.0, tap_skew_ps=None, band_mv=TIE_BAND_MV):
    """Best worst-case eye over every legal setting, a near-tie broken by lane_eye_mv(taps)."""
    cursors, eyes = rank(pulses, ui_diff_ps, tap_skew_ps)
    return cursors, break_tie(eyes, lane_eye_mv, band_mv)


def prbs_eye(blocks, far, bits, history, compare, ui_diff_ps=0.0):
    """Lane model eye height in mV for a setting, on the bits given and the far-end pulses of the line."""
    from model import lane_model

    def height(taps):
        try:
            result = lane_model.model_eye(blocks, taps, bits, ui_diff_ps, history, far, compare=compare)
        except lane_model.ModelError as error:
            raise BudgetError(f"lane model at taps {taps_text(taps)}: {error}") from None
        return result["eye_height_mv"]

    return height


def read_bits(path, history, compare):
    from model import lane_model
    if history is None or compare is None:
        raise BudgetError("--choose needs --history and --compare with its --bits")
    if history < 0 or compare < 1:
        raise BudgetError(f"--history {history} and --compare {compare} hold no compared bit")
    try:
        bits = lane_model.read_bits(path)
    except lane_model.ModelError as error:
        raise BudgetError(str(error)) from None
    if len(bits) < history + compare:
        raise BudgetError(f"{path} holds {len(bits)} bits, fewer than {history} history and {compare} compared ones")
    return bits


def choice_table(choice, place=None, compare=None):
    """The candidates of a tap choice with both eyes, and the first setting outside the band."""
    header = ["taps", "worst-case eye, mV", "below the best, mV", "lane model eye, mV", ""]
    body = []
    for index, (item, lane_mv) in enumerate(choice.candidates):
        body.append([taps_text(item.taps), f"{eye_mv(item):.2f}", f"{choice.best_mv - eye_mv(item):.2f}",
                     f"{lane_mv:.2f}", "chosen" if index == 0 else ""])
    widths = [max(len(line[column]) for line in body + [header]) for column in range(len(header))]
    bits = f"{compare} PRBS7 bits" if compare else "PRBS7 bits"
    count = len(choice.candidates)
    lines = [f"Tap choice at {place or 'an unnamed corner'} (model)", "",
             f"{count} setting{'s' if count > 1 else ''} within {choice.band_mv:.2f} mV of the best worst-case eye "
             f"({choice.best_mv:.2f} mV). The largest lane model eye on {bits} wins.", ""]
    lines.append("| " + " | ".join(f"{cell:<{width}}" for cell, width in zip(header, widths)) + " |")
    lines.append("|" + "|".join("-" * (width + 1) + (":" if 0 < column < 4 else "-")
                                for column, width in enumerate(widths)) + "|")
    for line in body:
        cells = [f"{cell:>{width}}" if 0 < column < 4 else f"{cell:<{width}}"
                 for column, (cell, width) in enumerate(zip(line, widths))]
        lines.append("| " + " | ".join(cells) + " |")
    if len(choice.ordered) > count:
        outside = choice.ordered[count]
        lines += ["", f"First setting outside the band: {taps_text(outside.taps)} at {eye_mv(outside):.2f} mV, "
                      f"{choice.best_mv - choice.band_mv - eye_mv(outside):.2f} mV beyond its edge."]
    return lines


# LANE CHECK
# The lane sends its lead-in pattern, one PRBS7 period and then the two sequences, and reads them at
# the phase of the PRBS7 eye (benches/lane.tcl, measure/lane_measure.py).
LANE_LEAD = "1100" * 32
LANE_PRBS_BITS = 127
LANE_WORD_BITS = 32


def lane_bits(sequences):
    """Bits as the lane sends them, and the index of the first sequence bit."""
    from model.prbs import prbs7_bits
    text = LANE_LEAD + "".join(map(str, prbs7_bits(LANE_PRBS_BITS)))
    first = len(text)
    text += "".join("".join(str(int(bit)) for bit in sequence) for sequence in sequences)
    words = (len(text) + LANE_WORD_BITS) // LANE_WORD_BITS
    text = (text + LANE_LEAD[:LANE_WORD_BITS])[:words * LANE_WORD_BITS]
    return np.frombuffer(text.encode(), dtype=np.uint8) - ord("0"), first


def lane_check(blocks, taps, sequences, sample_offset_s=None, channel="channel14"):
    """Lane model eye on the sequence bits as the lane sends and samples them, and at the budget's phase."""
    from model import lane_model
    from model.far_end import channel_network, far_end_pulses
    bits, first = lane_bits(sequences)
    count = sum(len(sequence) for sequence in sequences)
    try:
        pulses = far_end_pulses(blocks, lambda f: channel_network(f, channel), RECORD_UI)
        prbs = lane_model.model_eye(blocks, taps, bits, history=len(LANE_LEAD), compare=LANE_PRBS_BITS,
                                    pulses=pulses)
        time, v = lane_model.waveform(blocks, taps, bits, pulses=pulses)
    except lane_model.ModelError as error:
        raise BudgetError(f"lane model: {error}") from None
    ui = pulses["ui_s"]
    peak = pulses["t0_s"] + pulses["dt_s"] * int(np.argmax(lane_model.combine(pulses, taps)))
    chosen = np.arange(first, first + count)
    if np.all(bits[chosen] > 0) or np.all(bits[chosen] == 0):
        raise BudgetError("the sequences hold no 1 or no 0")

    def height(phase):
        samples = np.interp(peak + phase + chosen * ui, time, v)
        return (samples[bits[chosen] > 0].min() - samples[bits[chosen] == 0].max()) * 1e3

    result = {"lane_model_prbs_eye_mv": prbs["eye_height_mv"],
              "lane_model_phase_ps": prbs["sample_phase_s"] * 1e12,
              "lane_model_worst_eye_mv": height(prbs["sample_phase_s"])}
    if sample_offset_s is not None:
        result["lane_model_budget_phase_eye_mv"] = height(sample_offset_s)
    return result


# BLOCKS

def load_blocks(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BudgetError(f"cannot read blocks file {path}: {error.strerror}") from None
    try:
        blocks = json.loads(text)
    except json.JSONDecodeError as error:
        raise BudgetError(f"{path} is not JSON ({error.msg} at line {error.lineno})") from None
    if not isinstance(blocks, dict):
        raise BudgetError(f"{path} does not hold a JSON object")
    if "duty" not in blocks:
        raise BudgetError(f"{path} has no 'duty'")
    return blocks


def far_end(blocks, channel="channel14"):
    from model.far_end import channel_network, far_end_pulses
    try:
        return far_end_pulses(blocks, lambda f: channel_network(f, channel), RECORD_UI)
    except (KeyError, IndexError, TypeError, ValueError) as error:
        raise BudgetError(f"the lane model read no far-end pulses from the blocks ({error!r})") from None


def duty_terms(blocks):
    """Per-selector skew and the mean DCC step from the measured code curve."""
    duty = blocks["duty"]
    try:
        skew = {name: float(duty["tap_skew_ps"][name]) for name in TAP_NAMES}
        codes = np.asarray(duty["dcc_codes"], dtype=float)
        diffs = np.asarray(duty["dcc_ui_diff_ps"], dtype=float)
    except KeyError as error:
        raise BudgetError(f"blocks duty has no {error.args[0]}") from None
    except (TypeError, ValueError):
        raise BudgetError("blocks duty holds a value that is not a number") from None
    if codes.ndim != 1 or codes.shape != diffs.shape or len(codes) < 2:
        raise BudgetError("blocks duty needs two or more DCC codes, each with its UI difference")
    if not (np.all(np.isfinite(diffs)) and all(map(math.isfinite, skew.values()))):
        raise BudgetError("blocks duty holds a value that is not finite")
    order = np.argsort(codes)
    slope = np.diff(diffs[order]) / np.diff(codes[order])
    if np.any(~np.isfinite(slope)):
        raise BudgetError("blocks duty repeats a DCC code")
    return skew, float(np.mean(np.abs(slope)))


# COMMAND LINE

def write_figures(figures):
    for name, value in figures.items():
        if isinstance(value, (int, np.integer)):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4g}")


# TABLE

def table_value(figures, name):
    if name not in figures:
        raise BudgetError(f"the budget has no {name}, so its table cannot be written")
    try:
        value = float(figures[name])
    except (TypeError, ValueError):
        raise BudgetError(f"the budget's {name} '{figures[name]}' is not a number") from None
    if not math.isfinite(value):
        raise BudgetError(f"the budget's {name} is {value}")
    return value


def budget_table(figures, corner=None):
    """The budget as lines of a table: each term in mV and UI, the eye left and the margin to the limits."""
    def get(name):
        return table_value(figures, name)

    taps = ",".join(str(int(get(name))) for name in TAP_NAMES)
    signal = (get("signal_mv"), 1.0)
    isi = (-get("isi_mv"), get("worst_eye_ui") - 1.0)
    worst = (get("worst_eye_mv"), get("worst_eye_ui"))
    duty = (-get("duty_mv"), -get("duty_ui"))
    dcc = (-get("dcc_quantisation_mv"), -get("dcc_quantisation_ui"))
    jitter = (-get("jitter_mv"), -get("jitter_ui"))
    tap = (-get("tap_quantisation_mv"), -get("tap_quantisation_ui"))
    left = (get("budget_eye_mv"), get("budget_eye_ui"))
    limit = (get("eye_limit_mv"), get("eye_limit_ui"))
    margin = (get("margin_mv"), get("margin_ui"))

    # The rows must add up, so that a term left out of the sum or a margin of the wrong sign stops here.
    # The DCC term lies inside the duty residual and is not subtracted again.
    for label, shown, terms in (("worst-case eye", worst, (signal, isi)),
                                ("eye left after the budget", left, (worst, duty, jitter, tap)),
                                ("margin", margin, (left, tuple(-value for value in limit)))):
        total = [sum(term[column] for term in terms) for column in (0, 1)]
        if abs(shown[0] - total[0]) > 0.01 or abs(shown[1] - total[1]) > 0.001:
            raise BudgetError(f"the budget's {label} is {shown[0]:.2f} mV, {shown[1]:.3f} UI, but its terms give "
                              f"{total[0]:.2f} mV, {total[1]:.3f} UI")

    rows = [("main cursor (2 h0), whole UI", signal, ""),
            ("ISI, peak distortion", isi, ""),
            ("worst-case eye", worst, ""),
            (f"duty residual, {get('duty_residual_ps'):g} ps either sign", duty, ""),
            (f"DCC quantisation, {get('dcc_quantisation_ps'):.3g} ps (inside the duty residual)", dcc, "()"),
            (f"random jitter, {get('jitter_ps'):g} ps rms at 1e-12", jitter, ""),
            ("tap quantisation, half a unit", tap, ""),
            ("eye left after the budget", left, ""),
            ("limit of the specification", limit, ""),
            ("margin", margin, "+")]
    body = []
    for label, (volts, ui), form in rows:
        sign = "+" if form == "+" else ""
        cells = [f"{round(volts, 2) + 0.0:{sign}.2f}", f"{round(ui, 3) + 0.0:{sign}.3f}"]
        if form == "()":
            cells = [f"({cell})" for cell in cells]
        body.append([label, *cells])

    header = ["term", "mV", "UI"]
    widths = [max(len(line[column]) for line in body + [header]) for column in range(3)]
    lines = [f"Budget at {corner or 'an unnamed corner'}, taps {taps} (model)", ""]
    for line in [header, None] + body:
        if line is None:
            lines.append(f"|{'-' * (widths[0] + 2)}|{'-' * (widths[1] + 1)}:|{'-' * (widths[2] + 1)}:|")
        else:
            lines.append(f"| {line[0]:<{widths[0]}} | {line[1]:>{widths[1]}} | {line[2]:>{widths[2]}} |")
    return lines


def write_plot(path, pulses, cursors, taps, figures, title):
    """Worst-case eye against sampling phase, and the ISI cursors at the sampling phase, as a 800 x 330 PNG."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    result = eye(cursors, taps)
    row = result.centre
    phase_ui = (cursors.phases - cursors.phases[row]) / pulses.per_ui
    h = cursors.weighted(taps, int(result.parity[row]))[row] * 1e3
    shown = (cursors.offsets >= -24) & (cursors.offsets <= 4) & (cursors.offsets != 0)

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.3), dpi=100)
    left.plot(phase_ui, result.height * 1e3, color="tab:blue", label="worst case")
    left.axhline(EYE_LIMIT_MV, color="tab:red", linewidth=0.8, linestyle="--", label="eye height limit")
    left.axhline(0.0, color="black", linewidth=0.6)
    left.axvline(0.0, color="grey", linewidth=0.8, linestyle=":")
    left.set_xlim(-0.75, 0.75)
    left.set_ylim(bottom=min(0.0, figures["worst_eye_mv"] - 10))
    left.set_xlabel("sampling phase from the eye centre (UI)")
    left.set_ylabel("eye height (mV)")
    left.legend(fontsize=8, loc="lower center")
    left.grid(True, linewidth=0.3)

    right.bar(-cursors.offsets[shown], h[shown], width=0.6, color="tab:blue")
    right.axhline(0.0, color="black", linewidth=0.6)
    right.set_xlabel("cursor (UI after the bit, pre-cursors negative)")
    right.set_ylabel(f"ISI cursor (mV), main {h[cursors.centre_column]:.1f} mV")
    right.grid(True, linewidth=0.3)

    figure.suptitle(f"{title}: taps {taps_text(taps)}, worst-case eye {figures['worst_eye_mv']:.1f} mV, "
                    f"{figures['worst_eye_ui']:.3f} UI, sequences of {figures['sequence_bits']} bits "
                    f"({figures['outside_isi_mv']:.2f} mV outside)", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def write_sequences(path, sequences):
    text = "".join("".join(str(int(bit)) for bit in sequence) + "\n" for sequence in sequences)
    Path(path).write_text(text)


class Parser(argparse.ArgumentParser):
    def error(self, message):
        if "--taps" in message:
            raise TapsError(f"{message} (a negative pre is written --taps=-2,24,-6)")
        raise BudgetError(message)


def main(argv=None):
    parser = Parser(prog="python -m model.budget")
    parser.add_argument("--blocks", help="blocks.json from model.blocks")
    parser.add_argument("--check", action="store_true", help="only check --taps")
    mode = parser.add_mutually_exclusive_group(required=True)
    mode.add_argument("--taps", help="pre,main,post in units, for example 3,21,8 (use --taps=-2,24,-6)")
    mode.add_argument("--choose", action="store_true", help="choose the taps over every legal setting")
    parser.add_argument("--sequences", help="write the two worst-case bit sequences here")
    parser.add_argument("--ui-diff-ps", type=float, default=0.0, help="even minus odd UI at the pad")
    parser.add_argument("--duty-residual-ps", type=float, default=DUTY_RESIDUAL_PS)
    parser.add_argument("--jitter-ps", type=float, default=JITTER_RMS_PS, help="random jitter, rms")
    parser.add_argument("--sequence-bits", type=int,
                        help="length of each worst-case sequence (default: the shortest that leaves under "
                             f"{OUTSIDE_LIMIT * 100:g} % of the eye outside)")
    parser.add_argument("--channel", default="channel14", help="line between the pads (channel14 or channel17)")
    parser.add_argument("--plot", help="write a PNG of the eye against phase and the cursors")
    parser.add_argument("--lane-check", action="store_true",
                        help="also send the sequences through the lane model as the lane bench does")
    parser.add_argument("--table", action="store_true",
                        help="end with the budget as a table of mV and UI, and its margin to the limits")
    parser.add_argument("--bits", help="with --choose: bits as 0/1 text on which the lane model breaks a near-tie")
    parser.add_argument("--history", type=int, help="with --choose: leading bits of --bits sent but not compared")
    parser.add_argument("--compare", type=int, help="with --choose: bits of --bits compared after the history")

    try:
        arguments = parser.parse_args(argv)
        taps = parse_taps(arguments.taps) if arguments.taps is not None else None
        if arguments.check:
            if taps is None:
                raise BudgetError("--check needs --taps")
            print("\n".join(f"{name} = {value}" for name, value in zip(TAP_NAMES, taps)))
            return 0
        if not arguments.blocks:
            raise BudgetError("--blocks is required")
        if arguments.sequence_bits is not None and not (
                SEQUENCE_MIN_BITS <= arguments.sequence_bits <= SEQUENCE_MAX_BITS):
            raise BudgetError(f"--sequence-bits must lie in {SEQUENCE_MIN_BITS}..{SEQUENCE_MAX_BITS}")
        for name in ("ui_diff_ps", "duty_residual_ps", "jitter_ps"):
            if not math.isfinite(getattr(arguments, name)):
                raise BudgetError(f"--{name.replace('_', '-')} is not finite")
        if arguments.channel not in VARIANTS:
            raise BudgetError(f"there is no channel '{arguments.channel}' (there are {', '.join(VARIANTS)})")
        if taps is None and arguments.bits is None:
            raise BudgetError("--choose needs --bits, --history and --compare, the PRBS7 bits on which a near-tie "
                              "is broken")
        if taps is not None and (arguments.bits, arguments.history, arguments.compare) != (None, None, None):
            raise BudgetError("--bits, --history and --compare are read only with --choose")
        bits = read_bits(arguments.bits, arguments.history, arguments.compare) if taps is None else None
        blocks = load_blocks(arguments.blocks)
        skew, dcc_step = duty_terms(blocks)
        far = far_end(blocks, arguments.channel)
        pulses = Pulses.from_dict(far)

        choice = None
        if taps is None:
            lane_eye = prbs_eye(blocks, far, bits, arguments.history, arguments.compare, arguments.ui_diff_ps)
            cursors, choice = choose(pulses, lane_eye, arguments.ui_diff_ps, skew)
            taps = choice.winner.taps
        else:
            cursors = Cursors.build(pulses, arguments.ui_diff_ps, skew)
        figures, sequences = budget(pulses, taps, arguments.ui_diff_ps, skew, dcc_step,
                                    arguments.duty_residual_ps, arguments.jitter_ps, cursors,
                                    arguments.sequence_bits)
        if choice is not None:
            runner = choice.ordered[1]
            figures["settings"] = len(choice.ordered)
            figures["runner_up_pre"], figures["runner_up_main"], figures["runner_up_post"] = runner.taps
            figures["runner_up_eye_mv"] = eye_mv(runner)
            figures["runner_up_eye_ui"] = runner.width_ui
            figures["tie_band_mv"] = choice.band_mv
            figures["tie_candidates"] = len(choice.candidates)
            figures["best_worst_eye_mv"] = choice.best_mv
            figures["chosen_lane_eye_mv"] = choice.candidates[0][1]
        if arguments.lane_check:
            figures.update(lane_check(blocks, taps, sequences, figures["sample_offset_ps"] * 1e-12, arguments.channel))
            error = figures["lane_model_worst_eye_mv"] - figures["worst_eye_mv"]
            figures["lane_model_vs_budget_pct"] = 100.0 * error / figures["worst_eye_mv"]
        if arguments.sequences:
            write_sequences(arguments.sequences, sequences)
        if arguments.plot:
            write_plot(arguments.plot, pulses, cursors, taps, figures, f"corner {blocks.get('corner', '?')}")
        table = budget_table(figures, blocks.get("corner")) if arguments.table else []
        if choice is not None:
            place = f"{blocks.get('corner', 'an unnamed corner')}, {arguments.channel}, {1e-9 / pulses.ui:.3g} Gb/s"
            table = choice_table(choice, place, arguments.compare) + ([""] + table if table else [])
    except TapsError as error:
        print(f"model.budget: {error}", file=sys.stderr)
        return 2
    except BudgetError as error:
        print(f"model.budget: {error}", file=sys.stderr)
        return 1
    except ImportError as error:
        print(f"model.budget: cannot load the lane model ({error})", file=sys.stderr)
        return 1

    write_figures(figures)
    if table:
        print("\n" + "\n".join(table))
    return 0


if __name__ == "__main__":
    sys.exit(main())
