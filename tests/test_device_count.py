import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


def count(deck, folder):
    script = folder / "count.tcl"
    script.write_text(f"source {ROOT / 'benches' / 'spice.tcl'}\nputs [spice::device_count {deck}]\n")
    return subprocess.run(["tclsh", str(script)], capture_output=True, text=True)


def test_devices_through_includes_and_hierarchy(tmp_path):
    run = count(CASES / "device_count_top.sp", tmp_path)
    assert run.returncode == 0, run.stderr
    assert run.stdout.strip() == "11"    # x1 2, x2 4, x3 4, Nlone 1


@pytest.mark.parametrize("case, message", [("device_count_undefined.sp", "nand2"),
                                           ("device_count_missing.sp", "missing file")])
def test_bad_deck_fails(tmp_path, case, message):
    run = count(CASES / case, tmp_path)
    assert run.returncode != 0
    assert message in run.stderr
