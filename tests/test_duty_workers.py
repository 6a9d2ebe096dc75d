import os
import re
import subprocess
from pathlib import Path

from stubbed_bench import stubbed_bench

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "duty.tcl"
MARKER = "# SEED WORKER"

# The bench with its transistor runs replaced by stubs. Each seed burns 2 s of CPU in a child (user and
# system ticks at 100 a second, so a busy machine stretches the wall time only), logs when it ran, and
# prints its lines for both clock errors.
STUBS = r"""
rename run_python run_python_real
proc run_python {args} {
    global folder
    switch -- [lindex $args 1] {
        model.blocks { file mkdir $folder/blocks; spice::spit $folder/blocks/blocks.json "{}\n"; return "" }
        model.budget { spice::spit $folder/budget_call.txt $args\n; return "pre = 1\nmain = 21\npost = 10" }
    }
    return [run_python_real {*}$args]
}
proc seed_run {seed taps nominal} {
    global folder clock_errors
    set log [open [file join $folder starts.txt] a]
    puts $log "start $seed [clock milliseconds]"
    close $log
    if {$seed == $::env(STUB_FAIL)} { fail "stub failure" }
    if {$seed == $::env(STUB_ERROR)} { error "stub error" }
    exec [info nameofexecutable] << {
        proc seconds {} {
            set file [open /proc/self/stat]
            set text [read $file]
            close $file
            set fields [split [string range $text [expr {[string last ")" $text] + 2}] end] " "]
            return [expr {([lindex $fields 11] + [lindex $fields 12]) / 100.0}]
        }
        while {[seconds] < 2.0} {}
    }
    foreach duty_ps $clock_errors {
        set run seed${seed}_[expr {$duty_ps > 0 ? "p" : "m"}][expr {abs($duty_ps)}]
        set value [expr {0.1 * $seed * $duty_ps / 3.0}]
        say ${run}_dcc_done 1
        say ${run}_dcc_fail [expr {$seed == 2 && $duty_ps < 0}]
        say ${run}_ui_diff_worst_ps $value
        spice::spit [file join $folder seed$seed $run.txt] "ui_diff_worst_ps = $value\nclock_error_ps = $duty_ps.0\n"
    }
    set log [open [file join $folder starts.txt] a]
    puts $log "end $seed [clock milliseconds]"
    close $log
}
"""


def run_bench(tmp_path, fail=0, error=0):
    script = stubbed_bench(BENCH, MARKER, STUBS, tmp_path)
    folder = tmp_path / "run"
    environment = dict(os.environ, SIGNOFF_CORNER="tt", SIGNOFF_HEADER="header.spice",
                       SIGNOFF_NETLIST="cells.spice", SIGNOFF_DIR=str(folder), SIGNOFF_VDD="0.7",
                       STUB_FAIL=str(fail), STUB_ERROR=str(error))
    result = subprocess.run(["tclsh", str(script)], cwd=ROOT, env=environment, capture_output=True, text=True,
                            timeout=120)
    return result, folder


def figures(text):
    return {name: value for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)}


def test_seeds_in_order_with_summary(tmp_path):
    result, folder = run_bench(tmp_path)
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    seeds = [int(re.match(r"seed(\d)_", name).group(1)) for name in names if name.startswith("seed") and "_" in name]
    assert seeds == sorted(seeds) and set(seeds) == {1, 2, 3, 4, 5, 6}
    assert names[:3] == ["taps_pre", "taps_main", "taps_post"]
    assert names[-7:] == ["dcc_failures", "ui_diff_ps", "clock_error_ps", "seeds", "vt_sigma_mv",
                          "cpu_minutes", "wall_minutes"]
    values = figures(result.stdout)
    assert values["ui_diff_ps"] == "0.6000"
    assert values["clock_error_ps"] == "3.0000"
    assert values["dcc_failures"] == "1"
    assert values["seeds"] == "6"


def test_taps_take_the_model_bench_choice(tmp_path):
    result, folder = run_bench(tmp_path)
    assert result.returncode == 0, result.stderr
    call = (folder / "budget_call.txt").read_text()
    assert "--choose" in call and f"--bits {folder / 'model_bits.txt'} --history 64 --compare 127" in call
    assert (folder / "model_bits.txt").read_text() == (ROOT / "tests" / "cases" / "choice_bits.txt").read_text()


def test_at_most_three_workers_at_once(tmp_path):
    result, folder = run_bench(tmp_path)
    assert result.returncode == 0, result.stderr
    events = []
    for line in (folder / "starts.txt").read_text().splitlines():
        kind, seed, time = line.split()
        events.append((int(time), 0 if kind == "end" else 1))
    running, most = 0, 0
    for time, step in sorted(events):
        running += 1 if step else -1
        most = max(most, running)
    assert most == 3


def test_cpu_counts_the_workers(tmp_path):
    result, folder = run_bench(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    # Six seeds of 2 s each in children of the workers, against about 5 s of wall time.
    assert float(values["cpu_minutes"]) >= 0.15
    assert float(values["wall_minutes"]) < float(values["cpu_minutes"])


def test_failed_workers_fail_the_bench_with_their_messages(tmp_path):
    result, folder = run_bench(tmp_path, fail=3, error=5)
    assert result.returncode == 1
    assert "duty: seed 3: stub failure" in result.stderr
    assert "duty: seed 5: stub error" in result.stderr
    assert "ui_diff_ps" not in result.stdout
    # The other seeds still ran to their end.
    ended = {line.split()[1] for line in (folder / "starts.txt").read_text().splitlines() if line.startswith("end")}
    assert ended == {"1", "2", "4", "6"}
