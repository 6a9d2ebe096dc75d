import argparse
import csv
import json
import os
import sys
import tempfile
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge

from model.duty import DutyError, DutyModel, load_blocks

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "logic"

STAGES = ["trim", "run", "ffe_off"]
STEP_READ = 2
TRACE_FIELDS = ["read", "cycle", "stage", "track", "checking", "swap", "phase", "cal", "code", "trim", "decision",
                "positive"]


def parse_taps(text):
    """pre,main,post as unit counts; the signs written for pre and post are ignored."""
    try:
        pre, main, post = (abs(int(field)) for field in text.split(","))
    except ValueError:
        raise DutyError(f"taps '{text}' are not three integers pre,main,post") from None
    legal = (pre + main + post == 32 and pre <= 3 and post <= 15 and main <= 31) or (pre, main, post) == (0, 31, 0)
    if not legal:
        raise DutyError(f"taps {pre},{main},{post} break the 32-unit rule")
    return pre, main, post


def train(blocks_path, clock_error_ps, taps, det_offset_mv=0.0, folder=None, trace=None):
    """Runs the RTL bring-up in Icarus around the duty model and returns the register read-back.

    With trace, every detector read of the DCC loop is also written to that CSV file."""
    DutyModel(load_blocks(blocks_path)["duty"])
    environment = {"TRAIN_CLOCK_ERROR_PS": repr(float(clock_error_ps)),
                   "TRAIN_DET_OFFSET_MV": repr(float(det_offset_mv)),
                   "TRAIN_TAPS": ",".join(str(tap) for tap in taps)}
    if trace:
        environment["TRAIN_TRACE"] = str(Path(trace).resolve())
    if folder:
        return _simulate(Path(folder).resolve(), blocks_path, environment)
    with tempfile.TemporaryDirectory(dir=ROOT / "build") as scratch:
        return _simulate(Path(scratch), blocks_path, environment)


def _simulate(folder, blocks_path, environment):
    sys.path.insert(0, str(BENCH))
    from run import count_results, simulate

    # The traced run is the lane's own training case with a recorder beside it, loaded from this module.
    module = "model.train" if "TRAIN_TRACE" in environment else "train_case"
    trace_path = Path(environment["TRAIN_TRACE"]) if "TRAIN_TRACE" in environment else None
    if trace_path and trace_path.exists():
        trace_path.unlink()

    folder.mkdir(parents=True, exist_ok=True)
    result_path = folder / "train.json"
    results = simulate(folder, module, blocks_path, extra_env=dict(environment, TRAIN_RESULT=str(result_path)))
    cases, failed = count_results(results)
    if failed or not result_path.exists():
        raise RuntimeError(f"the bring-up did not finish, see {folder / (module + '.log')}")
    if trace_path and len(read_trace(trace_path)) == 0:
        raise RuntimeError(f"the trace {trace_path} holds no detector read")
    return json.loads(result_path.read_text())


# LOOP TRACE
# Runs inside the simulator. Each row is one detector read: the loop's settings while it waits, sampled
# at the falling word-clock edge before the rising edge that takes the synchronised decision.

def _signed(value, width):
    return value - (1 << width) if value & (1 << (width - 1)) else value


async def _record_reads(dut, path):
    loop = dut.loop
    reads = 0
    cycle = 0
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(TRACE_FIELDS)
        while True:
            await FallingEdge(dut.wck)
            cycle += 1
            if not (loop.busy.value.is_resolvable and int(loop.busy.value)):
                continue
            if int(loop.step.value) != STEP_READ:
                continue
            reads += 1
            row = [reads, cycle, STAGES[int(loop.stage.value)], int(loop.track.value),
                   int(loop.checking.value), int(loop.swap.value), int(loop.phase.value), int(loop.cal.value),
                   _signed(int(loop.code.value), 7), _signed(int(loop.trim.value), 6), int(loop.decision.value),
                   int(loop.positive.value)]
            writer.writerow(row)
            handle.flush()


@cocotb.test()
async def traced_training(dut):
    from train_case import train as lane_training

    cocotb.start_soon(_record_reads(dut, os.environ["TRAIN_TRACE"]))
    await lane_training.func(dut)


def read_trace(path):
    """Rows of a trace file as dicts of integers (stage kept as text); a garbled file raises ValueError."""
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != TRACE_FIELDS:
            raise ValueError(f"{path} is not a training trace")
        rows = []
        for row in reader:
            if row["stage"] not in STAGES:
                raise ValueError(f"{path}: unknown stage '{row['stage']}'")
            rows.append({name: (value if name == "stage" else int(value)) for name, value in row.items()})
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="RTL bring-up and DCC loop on the duty model")
    parser.add_argument("--blocks", required=True, help="blocks.json of one corner")
    parser.add_argument("--clock-error-ps", type=float, required=True, help="CK12 duty error (duty_ps)")
    parser.add_argument("--taps", default="3,21,8", help="pre,main,post")
    parser.add_argument("--det-offset-mv", type=float, default=0.0, help="detector offset added to the model's")
    parser.add_argument("--folder", help="run folder to keep (default: a temporary one)")
    parser.add_argument("--trace", help="CSV file for every detector read of the DCC loop")
    args = parser.parse_args(argv)

    try:
        taps = parse_taps(args.taps)
        result = train(args.blocks, args.clock_error_ps, taps, args.det_offset_mv, args.folder, args.trace)
    except (DutyError, RuntimeError, OSError, ValueError) as error:
        print(f"model.train: {error}", file=sys.stderr)
        return 1
    if result["timeout"]:
        print(f"model.train: the logic timed out in state {result['state']}", file=sys.stderr)
        return 1

    print(f"dcc_code = {result['code']}")
    print(f"det_trim = {result['trim']}")
    print(f"dcc_done = {result['dcc_done']}")
    print(f"dcc_fail = {result['dcc_fail']}")
    print(f"code_run_taps = {result['code_run']}")
    print(f"code_ffe_off = {result['code_ffe_off']}")
    print(f"ui_diff_prbs_ps = {result['ui_diff_prbs_ps']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
