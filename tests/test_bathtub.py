import json
from pathlib import Path

import numpy as np
import pytest
from scipy.stats import norm

from model import bathtub, budget, lane_model
from model.prbs import prbs7_bits

CASES = Path(__file__).resolve().parent / "cases"

PS = 1e-12
UI = 40e-12
SIGMA = 0.4 * PS
OFFSETS = np.arange(-80, 81) * 0.5 * PS


def falling(edge):
    """Margin of one bit that holds until edge and fails after it, straight through zero."""
    return 1e9 * (edge - OFFSETS)[None, :]


def open_bit(left, right):
    """Margin of one bit that is correct between left and right alone."""
    return 1e9 * np.minimum(OFFSETS - left, right - OFFSETS)[None, :]


# ONE EDGE

@pytest.mark.parametrize("distance", [7.0, 2.83 / 0.4, 8.0])
def test_single_edge_is_the_q_function(distance):
    # Edge 2.83 ps off the 0.5 ps grid is crossed exactly; 8 sigma (1.2e-15) needs the tail kept exact
    ratio = bathtub.bathtub(OFFSETS, falling(distance * SIGMA), [0.0], SIGMA)
    assert ratio[0] == pytest.approx(norm.sf(distance), rel=1e-6)


def test_halving_sigma_moves_the_ratio():
    edge = 2.8 * PS
    wide = bathtub.bathtub(OFFSETS, falling(edge), [0.0], SIGMA)[0]
    narrow = bathtub.bathtub(OFFSETS, falling(edge), [0.0], SIGMA / 2)[0]
    assert wide == pytest.approx(norm.sf(7.0), rel=1e-6)
    assert narrow == pytest.approx(norm.sf(14.0), rel=1e-6)
    assert narrow < 1e-40


def test_phase_past_the_edge_mostly_fails():
    ratio = bathtub.bathtub(OFFSETS, falling(2.8 * PS), [3.2 * PS], SIGMA)
    assert ratio[0] == pytest.approx(norm.sf(-1.0), rel=1e-9)


def test_rising_margin_fails_before_its_edge():
    margin = -falling(-2.0 * PS)
    ratio = bathtub.bathtub(OFFSETS, margin, [0.0], SIGMA)
    assert ratio[0] == pytest.approx(norm.sf(5.0), rel=1e-6)


# TWO EDGES AND MANY BITS

def test_open_bit_sums_both_edges():
    ratio = bathtub.bathtub(OFFSETS, open_bit(-3 * PS, 2 * PS), [0.0, 0.5 * PS], SIGMA)
    assert ratio[0] == pytest.approx(norm.sf(7.5) + norm.sf(5.0), rel=1e-6)
    assert ratio[1] == pytest.approx(norm.sf(8.75) + norm.sf(3.75), rel=1e-6)


def test_ratio_is_the_mean_over_bits():
    margin = np.vstack((falling(2.8 * PS), falling(3.2 * PS)))
    ratio = bathtub.bathtub(OFFSETS, margin, [0.0], SIGMA)
    assert ratio[0] == pytest.approx((norm.sf(7.0) + norm.sf(8.0)) / 2, rel=1e-6)


def test_beyond_the_offsets_counts_as_error():
    offsets = np.arange(-4, 5) * PS
    margin = np.ones((1, len(offsets)))
    ratio = bathtub.bathtub(offsets, margin, [0.0], SIGMA)
    assert ratio[0] == pytest.approx(2 * norm.sf(10.0), rel=1e-6)


# WORST AND WIDTH

def test_worst_either_order():
    low = np.array([1e-15, 1e-3, 1e-20])
    high = np.array([1e-12, 1e-6, 1e-19])
    assert np.array_equal(bathtub.worst(low, high), [1e-12, 1e-3, 1e-19])
    assert np.array_equal(bathtub.worst(high, low), [1e-12, 1e-3, 1e-19])


def test_eye_width_of_an_open_bit():
    # Each end sits Q(1e-12) = 7.034 sigma inside its edge
    phases = np.arange(-400, 401) * 0.05 * PS
    ratio = bathtub.bathtub(OFFSETS, open_bit(-10 * PS, 10 * PS), phases, SIGMA)
    width = bathtub.eye_width(phases, ratio)
    assert width == pytest.approx(2 * (10 * PS - norm.isf(1e-12) * SIGMA), abs=0.01 * PS)
    narrow = bathtub.bathtub(OFFSETS, open_bit(-10 * PS, 10 * PS), phases, SIGMA / 2)
    assert bathtub.eye_width(phases, narrow) == pytest.approx(2 * (10 * PS - norm.isf(1e-12) * SIGMA / 2),
                                                              abs=0.01 * PS)


def test_eye_width_uneven_edges_either_side():
    phases = np.arange(-400, 401) * 0.05 * PS
    left = bathtub.eye_width(phases, bathtub.bathtub(OFFSETS, open_bit(-12 * PS, 6 * PS), phases, SIGMA))
    right = bathtub.eye_width(phases, bathtub.bathtub(OFFSETS, open_bit(-6 * PS, 12 * PS), phases, SIGMA))
    assert left == pytest.approx(right, abs=1e-4 * PS)
    assert left == pytest.approx(18 * PS - 2 * norm.isf(1e-12) * SIGMA, abs=0.01 * PS)


def test_closed_eye_has_no_width():
    phases = np.arange(-40, 41) * 0.5 * PS
    ratio = bathtub.bathtub(OFFSETS, open_bit(-1 * PS, 1 * PS), phases, SIGMA)
    assert bathtub.eye_width(phases, ratio) == 0.0


# BAD INPUT

@pytest.mark.parametrize("case", ["short", "backwards", "shape", "nan", "sigma"])
def test_bad_margins_fail(case):
    offsets, margin, sigma = OFFSETS, falling(2 * PS), SIGMA
    if case == "short":
        offsets, margin = OFFSETS[:1], margin[:, :1]
    elif case == "backwards":
        offsets = OFFSETS[::-1]
    elif case == "shape":
        margin = margin[:, :-1]
    elif case == "nan":
        margin = margin.copy()
        margin[0, 3] = np.nan
    elif case == "sigma":
        sigma = 0.0
    with pytest.raises(bathtub.BathtubError):
        bathtub.bathtub(offsets, margin, [0.0], sigma)


def test_bad_curves_fail():
    with pytest.raises(bathtub.BathtubError):
        bathtub.worst(np.ones(3), np.ones(4))
    with pytest.raises(bathtub.BathtubError):
        bathtub.eye_width([0.0, 1.0], [np.nan, 1e-20])


# LANE MODEL

def pad_pulse(count=400, start=100, edge=8):
    """A lone bit at the pad of one unit, 1 UI wide with straight edges, on a 1 ps grid."""
    time = np.arange(count) * PS
    points = [0, start * PS, (start + edge) * PS, start * PS + UI, (start + edge) * PS + UI, time[-1]]
    return np.interp(time, points, [0, 0, 5.7e-3, 5.7e-3, 0, 0])


def synthetic_blocks():
    # The pre and post banks send a bit one UI before and after the main one, inverted
    pad = {"dt_s": PS, "t0_s": 0.0, "load_ohm": 100.0,
           "source": {"f_hz": [1e7, 2e11], "re": [50.0, 50.0], "im": [0.0, 0.0]},
           "pre": (-0.97 * pad_pulse(start=60)).tolist(), "main": pad_pulse().tolist(),
           "post": (-0.98 * pad_pulse(start=140)).tolist()}
    blocks = json.loads((CASES / "budget_blocks.json").read_text())
    blocks.update({"corner": "ss", "pad": pad, "pulses": {key: pad[key] for key in ("dt_s", "t0_s", "pre", "main", "post")}})
    return blocks


@pytest.fixture(scope="module")
def blocks_file(tmp_path_factory):
    path = tmp_path_factory.mktemp("bathtub") / "blocks.json"
    path.write_text(json.dumps(synthetic_blocks()))
    return path


@pytest.fixture(scope="module")
def bits_file(tmp_path_factory):
    path = tmp_path_factory.mktemp("bits") / "bits.txt"
    path.write_text("1100" * 16 + "".join(map(str, prbs7_bits(159))) + "\n")
    return path


def test_budget_line_defaults_to_14_db():
    blocks = synthetic_blocks()
    plain = budget.far_end(blocks)["main"]
    assert np.array_equal(plain, budget.far_end(blocks, "channel14")["main"])
    ratio = budget.far_end(blocks, "channel17")["main"].max() / plain.max()
    assert 0.5 < ratio < 0.95


def stretch(blocks_file, bits_file, residual, sigma_ps=0.4):
    blocks = lane_model.block_data.load(blocks_file)
    bits = lane_model.read_bits(bits_file)
    return bathtub.stretch(blocks, (0, 21, 11), bits, 64, 127, "channel17", sigma_ps, residual)


def test_stretch_duty_residual_and_jitter_close_the_eye(blocks_file, bits_file):
    plain = stretch(blocks_file, bits_file, 0.0)
    duty = stretch(blocks_file, bits_file, 2.0)
    quiet = stretch(blocks_file, bits_file, 0.0, 0.2)
    assert 0.3 < plain["eye_1e12_ui"] < 1.0
    assert duty["eye_1e12_ui"] < plain["eye_1e12_ui"] - 0.01
    assert duty["eye_1e12_mv"] < plain["eye_1e12_mv"]
    assert quiet["eye_1e12_ui"] > plain["eye_1e12_ui"] + 0.01
    assert plain["eye_1e12_mv"] < plain["eye_height_mv"]
    assert np.all(np.diff(plain["phases_ui"]) > 0) and plain["phases_ui"][0] == pytest.approx(-0.5)


def test_stretch_takes_the_worse_sign(blocks_file, bits_file, monkeypatch):
    # The curve of each sign alone, then the pair in either order inside stretch
    seen = []
    original = bathtub.bathtub

    def record(offsets, margin, phases, sigma):
        seen.append(original(offsets, margin, phases, sigma))
        return seen[-1]

    monkeypatch.setattr(bathtub, "bathtub", record)
    result = stretch(blocks_file, bits_file, 2.0)
    assert len(seen) == 2 and not np.array_equal(seen[0], seen[1])
    assert np.array_equal(result["ratio"], np.maximum(seen[0], seen[1]))


# COMMAND LINE

def test_command_line(blocks_file, bits_file, tmp_path, capsys):
    plot = tmp_path / "bathtub.png"
    assert bathtub.main(["--blocks", str(blocks_file), "--taps", "0,21,11", "--bits", str(bits_file),
                         "--history", "64", "--compare", "127", "--duty-residual-ps", "0.866",
                         "--plot", str(plot)]) == 0
    lines = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in lines if " = " in line and "Q = " not in line)
    assert 0.3 < float(figures["eye_1e12_ui"]) < 1.0
    assert float(figures["eye_1e12_mv"]) < float(figures["eye_height_mv"])
    assert figures["bits_in_eye"] == "127"
    assert lines[-1].startswith("estimate at 1e-12: no voltage noise")
    assert plot.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n" and plot.stat().st_size < 100_000


@pytest.mark.parametrize("case", ["missing_blocks", "truncated_blocks", "bad_bits", "channel", "taps", "window"])
def test_bad_input_fails(case, blocks_file, bits_file, capsys):
    arguments = {"--blocks": str(blocks_file), "--taps": "0,21,11", "--bits": str(bits_file),
                 "--history": "64", "--compare": "127", "--duty-residual-ps": "0.866"}
    if case == "missing_blocks":
        arguments["--blocks"] = str(CASES / "no_such_blocks.json")
    elif case == "truncated_blocks":
        arguments["--blocks"] = str(CASES / "model_blocks_truncated.json")
    elif case == "bad_bits":
        arguments["--bits"] = str(CASES / "sent_bad_character.txt")
    elif case == "channel":
        arguments["--channel"] = "channel20"
    elif case == "taps":
        arguments["--taps"] = "3,20,8"
    elif case == "window":
        arguments["--compare"] = "400"
    assert bathtub.main([word for pair in arguments.items() for word in pair]) == 1
    message = capsys.readouterr().err.strip()
    assert message.startswith("bathtub:") and "\n" not in message
