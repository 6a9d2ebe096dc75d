import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def make_lane(tmp_path, status):
    """make lane with a stand-in signoff on the PATH that prints one line and exits with status."""
    stand_in = tmp_path / "signoff"
    stand_in.write_text(f'#!/bin/sh\necho "stand-in $*"\nexit {status}\n')
    stand_in.chmod(0o755)
    environment = dict(os.environ, PATH=f"{tmp_path}:{os.environ['PATH']}")
    return subprocess.run(["make", "-s", "-o", "venv", "-o", "gearbox", "-o", "ami", "lane", "CORNER=ss"], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def test_met_lane_exits_zero(tmp_path):
    result = make_lane(tmp_path, 0)
    assert result.returncode == 0
    assert result.stdout == "stand-in sim signoff/soartx.toml lane --corner ss --at wire_scale=1.0\n"
    assert result.stderr == ""


def test_missed_row_points_at_the_table_and_logs(tmp_path):
    result = make_lane(tmp_path, 1)
    assert result.returncode != 0
    lines = result.stderr.splitlines()
    assert lines[0].startswith("lane: signoff sim exited 1 at ss: a run failed or a row was missed or not measured")
    assert "build/signoff/soartx.sim.lane/spec/table.md" in lines[0]
    assert "build/signoff/soartx.sim.lane/spec/lane/*/command.log" in lines[0]
    assert "Error 1" in lines[1] and len(lines) == 2
    assert "IBIS" not in result.stderr


@pytest.mark.parametrize("status", [2, 3])
def test_other_status_passes_through(tmp_path, status):
    result = make_lane(tmp_path, status)
    assert result.returncode != 0
    assert result.stderr.splitlines()[0] == f"lane: signoff sim exited {status} at ss and judged nothing, see its message above"
    assert f"Error {status}" in result.stderr
