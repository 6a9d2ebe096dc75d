import argparse
import json
import sys
import tempfile
from pathlib import Path

from model.duty import DutyError, DutyModel, load_blocks

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "logic"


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


def train(blocks_path, clock_error_ps, taps, det_offset_mv=0.0, folder=None):
    """Runs the RTL bring-up in Icarus around the duty model and returns the register read-back."""
    DutyModel(load_blocks(blocks_path)["duty"])
    environment = {"TRAIN_CLOCK_ERROR_PS": repr(float(clock_error_ps)),
                   "TRAIN_DET_OFFSET_MV": repr(float(det_offset_mv)),
                   "TRAIN_TAPS": ",".join(str(tap) for tap in taps)}
    if folder:
        return _simulate(Path(folder).resolve(), blocks_path, environment)
    with tempfile.TemporaryDirectory(dir=ROOT / "build") as scratch:
        return _simulate(Path(scratch), blocks_path, environment)


def _simulate(folder, blocks_path, environment):
    sys.path.insert(0, str(BENCH))
    from run import count_results, simulate

    folder.mkdir(parents=True, exist_ok=True)
    result_path = folder / "train.json"
    results = simulate(folder, "train_case", blocks_path, extra_env=dict(environment, TRAIN_RESULT=str(result_path)))
    cases, failed = count_results(results)
    if failed or not result_path.exists():
        raise RuntimeError(f"the bring-up did not finish, see {folder / 'train_case.log'}")
    return json.loads(result_path.read_text())


def main(argv=None):
    parser = argparse.ArgumentParser(description="RTL bring-up and DCC loop on the duty model")
    parser.add_argument("--blocks", required=True, help="blocks.json of one corner")
    parser.add_argument("--clock-error-ps", type=float, required=True, help="CK12 duty error (duty_ps)")
    parser.add_argument("--taps", default="3,21,8", help="pre,main,post")
    parser.add_argument("--det-offset-mv", type=float, default=0.0, help="detector offset added to the model's")
    parser.add_argument("--folder", help="run folder to keep (default: a temporary one)")
    args = parser.parse_args(argv)

    try:
        taps = parse_taps(args.taps)
        result = train(args.blocks, args.clock_error_ps, taps, args.det_offset_mv, args.folder)
    except (DutyError, RuntimeError, OSError) as error:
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
