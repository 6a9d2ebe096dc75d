import argparse
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
SOURCES = ["gearbox.sv", "prbs.sv", "regs.sv", "dcc_loop.sv", "sequencer.sv", "soartx_logic.sv"]

sys.path.insert(0, str(ROOT))
from model.duty import DutyModel, load_blocks


def simulate(folder, module, blocks, extra_env=None):
    """Builds soartx_logic in Icarus and runs a cocotb module, returning the path of its results file."""
    folder = Path(folder).resolve()
    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "rtl" / name for name in SOURCES], hdl_toplevel="soartx_logic",
                 build_dir=folder, build_args=["-g2012"], timescale=("1ps", "1ps"), always=True,
                 log_file=folder / "build.log")
    # The runner hands its own sys.path to the simulator's Python.
    for path in (str(HERE), str(ROOT)):
        if path not in sys.path:
            sys.path.insert(0, path)
    environment = {"LOGIC_BLOCKS": str(Path(blocks).resolve())}
    environment.update(extra_env or {})
    results = folder / f"{module}.xml"
    if results.exists():
        results.unlink()
    runner.test(test_module=module, hdl_toplevel="soartx_logic", build_dir=folder, test_dir=folder,
                results_xml=str(results), extra_env=environment,
                log_file=folder / f"{module}.log", seed=1)
    return results


def count_results(path):
    """Cases and failures in a cocotb results file; a missing or empty file is an error."""
    if not Path(path).exists():
        raise RuntimeError(f"cocotb wrote no results file {path}")
    cases, failed = 0, []
    for case in ElementTree.parse(path).iter("testcase"):
        cases += 1
        if case.find("failure") is not None or case.find("error") is not None:
            failed.append(case.get("name"))
    if cases == 0:
        raise RuntimeError(f"{path} holds no test case")
    return cases, failed


def main(argv=None):
    parser = argparse.ArgumentParser(description="self-checking logic bench around the duty model")
    parser.add_argument("--blocks", required=True, help="blocks.json with a duty section")
    parser.add_argument("--folder", required=True, help="run folder")
    args = parser.parse_args(argv)

    try:
        DutyModel(load_blocks(args.blocks)["duty"])
        results = simulate(args.folder, "test_cases", args.blocks)
        cases, failed = count_results(results)
    except Exception as error:
        print(f"logic bench could not run: {error}", file=sys.stderr)
        return 1

    for name in failed:
        print(f"failed case: {name}", file=sys.stderr)
    print(f"cases = {cases}")
    print(f"failures = {len(failed)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
