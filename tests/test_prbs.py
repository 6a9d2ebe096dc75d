import subprocess
import sys
from pathlib import Path

import numpy as np

from model.prbs import PERIOD, check_prbs7, prbs7_bits, to_text

ROOT = Path(__file__).resolve().parents[1]


def recurrence(count):
    history = [1] * 7
    for _ in range(count):
        history.append(history[-6] ^ history[-7])
    return history[7:]


def test_first_bits_from_all_ones():
    assert to_text(prbs7_bits(28)) == "0000001000001100001010001111"
    assert list(prbs7_bits(300)) == recurrence(300)


def test_period_and_balance():
    bits = prbs7_bits(3 * PERIOD)
    assert np.array_equal(bits[:PERIOD], bits[PERIOD:2 * PERIOD])
    assert np.array_equal(bits[:PERIOD], bits[2 * PERIOD:])
    assert int(bits[:PERIOD].sum()) == 64
    assert check_prbs7() == (127, 64)


def test_every_nonzero_state_is_visited():
    windows = {tuple(prbs7_bits(PERIOD + 6)[index:index + 7]) for index in range(PERIOD)}
    assert len(windows) == 127
    assert (0,) * 7 not in windows


def test_other_seed_is_a_shift():
    shifted = prbs7_bits(PERIOD, state=0b1000000)
    reference = to_text(prbs7_bits(PERIOD)) * 2
    assert to_text(shifted) in reference
    assert to_text(shifted) != reference[:PERIOD]


def test_command_line():
    run = subprocess.run([sys.executable, "-m", "model.prbs", "20"], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0
    assert run.stdout.strip() == "00000010000011000010"

    run = subprocess.run([sys.executable, "-m", "model.prbs", "many"], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0
    assert run.stdout == ""
