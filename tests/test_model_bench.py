import os
import subprocess
from pathlib import Path

from stubbed_bench import stubbed_bench

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "model.tcl"
MARKER = "# BENCH\n"

# The bench with every Python step replaced by a stub that logs its arguments and prints canned figures.
# STUB_BUDGET_28G=short makes the budget at 28 Gb/s print no taps.
STUBS = r"""
proc model::python {args} {
    set log [open [file join $::env(STUB_LOG)] a]
    puts $log $args
    close $log
    set fast [expr {[lsearch $args *rate_28g*] >= 0}]
    switch -- [lindex $args 1] {
        model.blocks {
            if {[lsearch $args --rate-gbps] >= 0} {
                return "pulse_main_mv = 2.2\nui_even_ps = 35.8\nui_odd_ps = 35.6\ntree_delay_ps = 21\ndcc_m64_ps = -20.4\ndcc_p63_ps = 20.6"
            }
            return "pulse_main_mv = 2.4\nui_even_ps = 40.1\nui_odd_ps = 39.9"
        }
        model.budget {
            set line [expr {[lsearch $args channel17] >= 0 ? "channel17" : "channel14"}]
            set choice "\n\nTap choice at ss, $line, [expr {$fast ? 28 : 25}] Gb/s (model)\n\n| taps |"
            if {$fast && $::env(STUB_BUDGET_28G) eq "short"} { return "worst_eye_mv = 49$choice" }
            if {$fast && $::env(STUB_BUDGET_28G) eq "no_choice"} {
                return "pre = 1\nmain = 20\npost = 11\nworst_eye_mv = 49.3\nworst_eye_ui = 0.71"
            }
            if {$fast} { return "pre = 1\nmain = 20\npost = 11\nworst_eye_mv = 49.3\nworst_eye_ui = 0.71$choice" }
            return "pre = 0\nmain = 21\npost = 11\nworst_eye_mv = 59.5\nworst_eye_ui = 0.73$choice"
        }
        model.bathtub { return "eye_1e12_mv = 46.7\neye_1e12_ui = 0.659\nestimate with 0.4 ps rms jitter" }
        model.prbs { return [string repeat 10 80] }
        model.lane_model {
            if {$fast} { return "pre = 1\nmain = 20\npost = 11\neye_height_mv = 62.3\neye_width_ui = 0.853" }
            return "pre = 2\nmain = 19\npost = 11\neye_height_mv = 73.4\neye_width_ui = 0.854\neye_1e12_mv = 48.3"
        }
    }
    error "unexpected python $args"
}
"""


def run_bench(tmp_path, budget_28g="full"):
    script = stubbed_bench(BENCH, MARKER, STUBS, tmp_path)
    log = tmp_path / "calls.txt"
    environment = dict(os.environ, SIGNOFF_CORNER="ss", SIGNOFF_HEADER="header.spice",
                       SIGNOFF_NETLIST="cells.spice", SIGNOFF_DIR=str(tmp_path / "run"), STUB_LOG=str(log),
                       STUB_BUDGET_28G=budget_28g)
    result = subprocess.run(["tclsh", str(script)], cwd=ROOT, env=environment, capture_output=True, text=True,
                            timeout=60)
    calls = log.read_text().splitlines() if log.exists() else []
    return result, calls


def printed(result):
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = value
    return figures


def test_28g_figures_follow_the_25g_ones(tmp_path):
    result, calls = run_bench(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = printed(result)
    assert figures["eye_height_mv"] == "73.4" and figures["main"] == "21"
    assert figures["eye_28g_mv"] == "62.3" and figures["eye_28g_ui"] == "0.853"
    assert (figures["eye_28g_pre"], figures["eye_28g_main"], figures["eye_28g_post"]) == ("1", "20", "11")
    assert figures["eye_28g_budget_mv"] == "49.3" and figures["ui_even_28g_ps"] == "35.8"
    assert figures["dcc_p63_28g_ps"] == "20.6" and figures["pulse_main_28g_mv"] == "2.2"
    names = list(figures)
    assert names.index("eye_height_mv") < names.index("eye_28g_mv")

    fast = [call for call in calls if "rate_28g" in call]
    assert any("model.blocks" in call and "--rate-gbps 28" in call and "--driver-only" in call for call in fast)
    assert any("model.lane_model" in call and "--taps 1,20,11" in call for call in fast)
    assert not any("--rate-gbps" in call for call in calls if "rate_28g" not in call)


def test_28g_budget_without_taps_fails(tmp_path):
    result, _ = run_bench(tmp_path, budget_28g="short")
    assert result.returncode == 1
    assert "28 Gb/s" in result.stderr and "printed no pre" in result.stderr
    assert "eye_height_mv = 73.4" in result.stdout and "eye_28g_mv" not in result.stdout


def test_lane_library_takes_no_28g_step():
    script = f"set ::model_library 1\nsource {BENCH}\nputs [llength [info procs model::rate_28g]]\n"
    result = subprocess.run(["tclsh"], input=script, cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "0"


def test_every_choice_breaks_near_ties_on_the_bench_bits(tmp_path):
    result, calls = run_bench(tmp_path)
    assert result.returncode == 0, result.stderr
    choices = [call for call in calls if "model.budget" in call]
    assert len(choices) == 3
    bits = str(tmp_path / "run" / "model_bits.txt")
    for call in choices:
        assert "--choose" in call and f"--bits {bits} --history 64 --compare 127" in call
    assert (tmp_path / "run" / "model_bits.txt").read_text() == "1100" * 16 + "10" * 80 + "\n"
    eye = next(call for call in calls if "model.lane_model" in call and "rate_28g" not in call)
    assert f"--bits {bits} --history 64 --compare 127" in eye


def test_log_ends_with_every_tap_choice(tmp_path):
    result, _ = run_bench(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    titles = [line for line in lines if line.startswith("Tap choice at ")]
    last_figure = max(index for index, line in enumerate(lines) if " = " in line)
    assert lines.index(titles[0]) > last_figure
    assert titles == ["Tap choice at ss, channel14, 25 Gb/s (model)", "Tap choice at ss, channel17, 25 Gb/s (model)",
                      "Tap choice at ss, channel14, 28 Gb/s (model)"]


def test_choice_without_its_table_fails(tmp_path):
    result, _ = run_bench(tmp_path, budget_28g="no_choice")
    assert result.returncode == 1
    assert "28 Gb/s" in result.stderr and "printed no tap choice" in result.stderr
