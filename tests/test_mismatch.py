import re
from pathlib import Path

import numpy as np
import pytest

from model import mismatch
from model.mismatch import MismatchError

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["cml_latch", "seldrv", "duty_det"]


def deck(latches=2, extra=""):
    text = "* mismatch test deck\n.include header.spice\n"
    text += "".join((ROOT / "cells" / f"{cell}.sp").read_text() for cell in CELLS)
    text += "".join(f"xl{index} d dn ck ckn q{index} qn{index} vbn vdd 0 cml_latch\n" for index in range(latches))
    text += "xsel a an b bn ck ckn y yn vbn vdd 0 seldrv units=31\n"
    text += "xdet p n s c t0 t1 t2 t3 t4 t5 clk out vdd 0 duty_det dvt_a=0.021\n" + extra + ".end\n"
    return text


def draws_of(text):
    return {(path, device): value for path, device, value in mismatch.apply(text, 1, 10.0)[1]}


def test_same_seed_same_deck_and_another_seed_another():
    first, _ = mismatch.apply(deck(), 3, 10.0)
    again, _ = mismatch.apply(deck(), 3, 10.0)
    other, _ = mismatch.apply(deck(), 4, 10.0)
    assert first == again
    assert first != other


def test_sigma_over_many_draws():
    values = np.array([value for _, _, value in mismatch.apply(deck(latches=300), 11, 10.0)[1]])
    assert len(values) == 300 * 6 + 8 + 2
    assert values.std() == pytest.approx(10.0, abs=0.6)
    assert abs(values.mean()) < 0.75


def test_every_instance_draws_its_own():
    draws = draws_of(deck())
    assert draws[("xl0", "nd1")] != draws[("xl1", "nd1")]
    assert draws[("xl0", "nd1")] != draws[("xl0", "nd2")]


def test_draw_follows_the_device_not_the_deck():
    # A device keeps its draw when other blocks join the deck, so every deck of one seed agrees.
    small = draws_of(deck(latches=1))
    large = draws_of(deck(latches=5, extra="xlate d dn ck ckn ql qnl vbn vdd 0 cml_latch\n"))
    for key, value in small.items():
        assert large[key] == value


def test_only_pair_devices_are_drawn():
    text, draws = mismatch.apply(deck(latches=1), 1, 10.0)
    assert {device for _, device, _ in draws} == {"nd1", "nd2", "nx1", "nx2", "nc1", "nc2", "na1", "na2",
                                                   "nb1", "nb2", "np1", "np2", "npair_a", "npair_b"}
    latch = re.search(r"(?ms)^\.subckt cml_latch__xl0 .*?^\.ends", text).group(0)
    assert len(re.findall(r"(?m)^N\S+ .*delvtrand=", latch)) == 6
    assert re.search(r"(?m)^Nt tail vbn vss vss nmos_lvt l=20n nfin=22", latch)
    assert "delvtrand" not in re.search(r"(?m)^Nt tail .*$", latch).group(0)
    assert re.search(r"(?m)^xl0 .* cml_latch__xl0$", text)


def test_existing_shift_is_kept():
    text, draws = mismatch.apply(deck(latches=1), 1, 10.0)
    value = dict(((path, device), value) for path, device, value in draws)[("xdet", "npair_a")]
    assert f"delvtrand={{(dvt_a)+({value * 1e-3:.6e})}}" in text


def test_forced_offset_adds_to_the_draw():
    plain = draws_of(deck())
    _, forced = mismatch.apply(deck(), 1, 10.0, {"xsel.np1": 14.0})
    forced = {(path, device): value for path, device, value in forced}
    assert forced[("xsel", "np1")] == pytest.approx(plain[("xsel", "np1")] + 14.0)
    assert forced[("xsel", "np2")] == plain[("xsel", "np2")]


def test_forced_offset_on_no_device_fails():
    with pytest.raises(MismatchError):
        mismatch.apply(deck(), 1, 10.0, {"xsel.nt": 14.0})


def test_cell_without_its_pair_fails():
    text = deck().replace("Nd1 qn dp sd", "Nd9 qn dp sd")
    with pytest.raises(MismatchError, match="nd1"):
        mismatch.apply(text, 1, 10.0)


def test_unclosed_subcircuit_fails():
    with pytest.raises(MismatchError):
        mismatch.apply(deck().replace(".ends cml_latch", ""), 1, 10.0)


def test_command(tmp_path, capsys):
    source = tmp_path / "deck.sp"
    source.write_text(deck())
    assert mismatch.main([str(source), "--seed", "2", "--sigma-mv", "10", "--out", str(tmp_path / "out.sp"),
                          "--draws", str(tmp_path / "draws.txt")]) == 0
    output = capsys.readouterr().out
    assert "mismatch_devices = 22" in output
    assert len((tmp_path / "draws.txt").read_text().splitlines()) == 22


def test_command_fails_without_pairs_or_file(tmp_path):
    source = tmp_path / "deck.sp"
    source.write_text("* nothing\nr1 a 0 1k\n.end\n")
    assert mismatch.main([str(source), "--seed", "2", "--sigma-mv", "10", "--out", str(tmp_path / "o.sp")]) == 1
    assert mismatch.main([str(tmp_path / "absent.sp"), "--seed", "2", "--sigma-mv", "10",
                          "--out", str(tmp_path / "o.sp")]) == 1
