import json
import os

import cocotb

from harness import Bench, bring_up
from model.duty import DutyModel, load_blocks


@cocotb.test()
async def train(dut):
    duty = load_blocks(os.environ["LOGIC_BLOCKS"])["duty"]
    model = DutyModel(duty, clock_error_ps=float(os.environ["TRAIN_CLOCK_ERROR_PS"]),
                      det_offset_extra_mv=float(os.environ["TRAIN_DET_OFFSET_MV"]))
    taps = tuple(int(text) for text in os.environ["TRAIN_TAPS"].split(","))
    bench = Bench(dut, model)
    await bench.start()

    status = await bring_up(bench, taps)
    codes = await bench.codes()
    result = dict(status, **codes, ui_diff_prbs_ps=model.ui_diff_ps(codes["code"], taps, "prbs"))
    with open(os.environ["TRAIN_RESULT"], "w") as handle:
        json.dump(result, handle)
    assert status["state"] in ("run", "error"), f"bring-up did not finish: {status}"
