import copy
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

from model.duty import FFE_OFF, DutyModel, load_blocks
from model.train import read_trace

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
TYPED = CASES / "duty_tt.json"
RUN_TAPS = (3, 21, 8)


def run_traced(trace, blocks=TYPED):
    command = [sys.executable, "-m", "model.train", "--blocks", str(blocks), "--clock-error-ps", "3",
               "--taps", "3,21,8", "--trace", str(trace)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def test_trace_holds_every_read_of_the_loop(tmp_path):
    trace = tmp_path / "trace.csv"
    run = run_traced(trace)
    assert run.returncode == 0, run.stderr
    figures = dict(line.split(" = ") for line in run.stdout.splitlines())
    rows = read_trace(trace)

    # two trim tracks of 6 bits and a check, four code tracks of 7 bits and a check, twice
    assert Counter(row["stage"] for row in rows) == {"trim": 14, "run": 32, "ffe_off": 32}
    assert [row["read"] for row in rows] == list(range(1, len(rows) + 1))
    assert all(later["cycle"] > earlier["cycle"] for earlier, later in zip(rows, rows[1:]))
    first_run = next(row for row in rows if row["stage"] == "run")
    assert (first_run["code"], first_run["trim"]) == (0, int(figures["det_trim"]))

    model = DutyModel(copy.deepcopy(load_blocks(TYPED)["duty"]), clock_error_ps=3.0)
    for row in rows:
        taps = FFE_OFF if row["stage"] == "ffe_off" else RUN_TAPS
        expected = model.decision(row["code"], row["trim"], row["swap"], row["cal"], row["phase"], taps)
        assert row["decision"] == int(expected), row
        sign = row["decision"] if row["stage"] == "trim" else row["decision"] ^ row["swap"] ^ row["phase"]
        assert row["positive"] == sign, row


def test_trace_of_a_run_that_cannot_start_is_not_written(tmp_path):
    trace = tmp_path / "trace.csv"
    run = run_traced(trace, CASES / "duty_garbled.json")
    assert run.returncode != 0
    assert "model.train:" in run.stderr
    assert not trace.exists()


@pytest.mark.parametrize("text", ["read,cycle,stage\n1,2,trim\n",
                                  "read,cycle,stage,track,checking,swap,phase,cal,code,trim,decision,positive\n"
                                  "1,90,calibrate,0,0,0,0,1,0,0,1,1\n",
                                  "read,cycle,stage,track,checking,swap,phase,cal,code,trim,decision,positive\n"
                                  "1,90,trim,0,0,0,0,1,0,zero,1,1\n"])
def test_garbled_trace_is_refused(tmp_path, text):
    trace = tmp_path / "trace.csv"
    trace.write_text(text)
    with pytest.raises(ValueError):
        read_trace(trace)
