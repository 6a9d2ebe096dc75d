source [file join [file dirname [info script]] spice.tcl]
set ::model_library 1
source [file join [file dirname [info script]] model.tcl]

set root $spice::root
set python [file join $root build venv bin python]

foreach name {SIGNOFF_CORNER SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists ::env($name)]} {
        puts stderr "lane.tcl runs under signoff (make lane, or signoff sim signoff/soartx.toml lane): $name is not set"
        exit 2
    }
}
set corner $::env(SIGNOFF_CORNER)
set folder $::env(SIGNOFF_DIR)
set vdd $::env(SIGNOFF_VDD)

proc fail {message} {
    puts stderr "lane: $message"
    exit 1
}

# CHANNEL
# The 14 dB line unless the run sets channel_db (signoff sim ... --at channel_db=17). The model bench
# chooses taps for these two lines only.
set channel channel14
if {[info exists ::env(SIGNOFF_CHANNEL_DB)]} {
    set db $::env(SIGNOFF_CHANNEL_DB)
    if {![string is double -strict $db] || [format %g $db] ni {14 17}} {
        fail "there is no channel of '$db' dB: channel_db takes 14 or 17"
    }
    set channel channel[format %g $db]
}

# GEARBOX NETLIST
# Every kit cell of the synthesised gearbox must reach the deck through signoff's netlist.
set gearbox [file join $root build gearbox gearbox.sp]
if {![file readable $gearbox]} { fail "$gearbox is missing; run make gearbox" }
set cells [spice::slurp $::env(SIGNOFF_NETLIST)]
foreach {-> cell} [regexp -all -inline -line {^X\S+\s.*\s(\S+_ASAP7_75t_R)\s*$} [spice::slurp $gearbox]] {
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s" $cells]} {
        fail "the gearbox uses $cell, which is not in the lane's cells: list it as a \[\[cell\]\] in signoff/soartx.toml"
    }
}

proc figure {figures name source} {
    if {![dict exists $figures $name]} { fail "$source printed no $name" }
    return [dict get $figures $name]
}

# SETTINGS
set ui 40e-12
set duty_ps 3.0
set history_bits 16
set compare_bits $model::compare_bits
set lead_bits 128                  ;# slice start-up at ss (first matching bit 94 at 112) plus 16 UI of history
set word_bits 32
set word_edge 20e-12
set clock_start 200e-12
set reset_release 300e-12
set latency_ui 80                  ;# word to far-end pads with the channel, 51 or 67 UI by the divider's start
if {$channel eq "channel17"} { incr latency_ui 9 }   ;# its line is 345 ps longer
set max_step 2e-12                 ;# gear; 2.5 and 3 ps stop short in the gearbox flops (runs/lane_runtime.txt)

# TAPS, BUDGET AND MODEL
# The model bench at this corner chooses the taps and writes the budget's worst-case sequences.
if {[catch {model::run [file join $folder model] $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $corner} model]} {
    fail "model bench: $model"
}
set blocks [dict get $model blocks]
set model_figures [dict get $model figures]
if {$channel eq "channel14"} {
    lassign [dict get $model taps] pre main post
    set budget_eye [figure $model_figures budget_worst_eye_mv model.budget]
    set sequence_file [dict get $model sequences]
} else {
    lassign [dict get $model taps_17db] pre main post
    set budget_eye [figure $model_figures budget_17db_worst_eye_mv model.budget]
    set sequence_file [dict get $model sequences_17db]
}

# IBIS TABLES
# This corner's V-I, V-t and C_comp benches run beside the transistor lane, on a core of their own.
set ibis_folder [file join $folder ibis]
file mkdir $ibis_folder
set here [pwd]
cd $root
set ibis_bench [open |[list $python -m model.ibis bench --header $::env(SIGNOFF_HEADER) \
    --netlist $::env(SIGNOFF_NETLIST) --folder $ibis_folder 2>@1] r]
cd $here

set sequences {}
foreach line [split [spice::slurp $sequence_file] \n] {
    set line [string trim $line]
    if {$line eq ""} continue
    if {![regexp {^[01]+$} $line]} { fail "budget sequence '$line' is not 0/1 text" }
    append sequences $line
}
if {[string length $sequences] < 2} { fail "model.budget wrote no worst-case sequences" }

# DCC AND DETECTOR CODES
# The logic trains on the model at this corner with the lane's own clock error and taps.
if {[catch {model::python -m model.train --blocks $blocks --clock-error-ps $duty_ps \
        --taps $pre,$main,$post --folder [file join $folder train]} trained]} {
    fail "model.train: $trained"
}
set trained [spice::figures $trained]
set dcc_code [figure $trained dcc_code model.train]
set det_trim [figure $trained det_trim model.train]
set dcc_fail [figure $trained dcc_fail model.train]
set ui_diff_prbs [figure $trained ui_diff_prbs_ps model.train]

# BITS AND STIMULUS
set stimulus [model::lane_stimulus $lead_bits $sequences \
    [dict create pre $pre main $main post $post dcc_code $dcc_code det_trim $det_trim] \
    [dict create ui $ui word_bits $word_bits word_edge $word_edge clock_start $clock_start \
        reset_release $reset_release]]
set bits [dict get $stimulus bits]
set lines [dict get $stimulus lines]
set word_phase [dict get $stimulus word_phase]
set worst_first [expr {$lead_bits + $compare_bits}]
set worst_bits [string length $sequences]
spice::spit [file join $folder sent.txt] $bits\n
lappend lines ".param duty_ps=$duty_ps clock_start=[format %.4e $clock_start]"

# RUN LENGTH
set sent_bits [string length $bits]
set tstop [expr {$word_phase + ($worst_first + $worst_bits + $latency_ui + 2) * $ui}]
set duty_cycle [expr {int(($tstop - $clock_start) / 80e-12) - 2}]

# Only what the measures below and measure.lane_measure read. Saving every node held about 1.5 GB a run.
lappend lines ".save v(farp) v(farn) i(vsense) v(ck12p) v(ck12n)"
lappend lines ".tran [format %.4e $max_step] [format %.4e $tstop] 0 [format %.4e $max_step] uic"
lappend lines ".control" "run" "let tran_end = time\[length(time)-1\]" "print tran_end" "rusage all"

# CK12 DUTY
# Measured on the last whole CK12 cycle at the slice's clock pins, behind the 50 ohm sources.
lappend lines "let ck12 = v(ck12p) - v(ck12n)" \
    "meas tran ck12_rise_a when ck12=0 rise=$duty_cycle" \
    "meas tran ck12_fall when ck12=0 fall=$duty_cycle" \
    "meas tran ck12_rise_b when ck12=0 rise=[expr {$duty_cycle + 1}]" \
    "let ck12_high_minus_low_ps = (2 * ck12_fall - ck12_rise_a - ck12_rise_b) * 1e12" \
    "print ck12_high_minus_low_ps" \
    "wrdata wave.txt v(farp) v(farn) i(vsense)" ".endc"
spice::spit [file join $folder stimulus.inc] [join $lines \n]\n

# DECK
set deck [string map [list {$ROOT} $root {$CHANNEL} $channel] [spice::slurp [file join $root benches lane.sp]]]
file copy -force $::env(SIGNOFF_HEADER) [file join $folder header.spice]
file copy -force $::env(SIGNOFF_NETLIST) [file join $folder cells.spice]
file copy -force $gearbox [file join $folder gearbox.sp]
spice::spit [file join $folder lane.sp] $deck
if {[catch {spice::run_in $folder lane.sp $tstop} log]} { fail $log }
set run [spice::figures $log]

# FIGURES
set measure [list $python -m measure.lane_measure --wave [file join $folder wave.txt] \
    --sent [file join $folder sent.txt] --ui $ui --vdd $vdd --history $lead_bits --compare $compare_bits \
    --worst $worst_first $worst_bits --lead-required $history_bits \
    --start-ns [expr {$word_phase * 1e9}] --min-latency 20 --max-latency $latency_ui \
    --plot [file join $folder eye.png]]
set status [catch {exec {*}$measure 2>@stderr} result]
set lane [spice::figures $result]

puts "run_ns = [format %.3f [expr {$tstop * 1e9}]]"
puts "channel_db = [string range $channel 7 end]"
puts "sent_bits = $sent_bits"
puts "devices = [spice::device_count [file join $folder lane.sp]]"
puts "pre = $pre"
puts "main = $main"
puts "post = $post"
puts "dcc_code = $dcc_code"
puts "det_trim = $det_trim"
puts "dcc_fail = $dcc_fail"
puts "duty_ps = $duty_ps"
set measured_duty [figure $run ck12_high_minus_low_ps ngspice]
puts "ck12_high_minus_low_ps = [format %.3f $measured_duty]"
puts $result

# A lane that runs another clock error than it claims must not pass.
if {abs($measured_duty - 2 * $duty_ps) > 0.5} {
    fail "CK12 high minus low is $measured_duty ps at the slice, not [expr {2 * $duty_ps}] ps"
}

# MODEL AND BUDGET AGAINST THE TRANSISTORS
# With a closed transistor eye the two errors are left unprinted, so their rows fail as not measured while
# signoff still judges the bit errors and the eye.
set lane_eye [figure $lane eye_height_mv measure.lane_measure]
set worst_eye [figure $lane worst_eye_height_mv measure.lane_measure]
if {$lane_eye <= 0 || $worst_eye <= 0} {
    puts stderr "lane: the transistor eye is closed, so the model and budget errors cannot be read"
} else {
    if {[catch {model::eye $blocks [list $pre $main $post] [file join $folder sent.txt] $lead_bits $compare_bits \
            $channel} eye]} {
        fail "lane model: $eye"
    }
    set model_eye [dict get $eye eye_height_mv]
    puts "model_eye_height_mv = $model_eye"
    puts "model_eye_error_pct = [format %.3f [expr {abs($model_eye - $lane_eye) / $lane_eye * 100}]]"
    puts "budget_worst_eye_mv = $budget_eye"
    puts "budget_eye_error_pct = [format %.3f [expr {abs($budget_eye - $worst_eye) / $worst_eye * 100}]]"
}

# IBIS-AMI AGAINST THE TRANSISTORS
# A one-corner soartx.ibs and soartx_tx.ami from this corner's benches, beside the library, then a
# transmitter built from the parsed file and the library at the lane's taps on the same bits. It runs on the
# ladder that the lane runs, and GetWave takes the lane's own even/odd UI difference as the model predicts it
# for the trained DCC code, not the .ami's worst mismatch seed, which the lane does not have.
set ibis_failed 0
set ibis_log [read $ibis_bench]
if {[catch {close $ibis_bench} message]} {
    puts stderr "lane: model.ibis bench failed: [string trim $ibis_log]"
    set ibis_failed 1
}
set library [file join $root build ami soartx_tx.so]
if {!$ibis_failed && ![file readable $library]} {
    puts stderr "lane: the AMI library $library is missing; run make ami"
    set ibis_failed 1
}
if {!$ibis_failed && [catch {
    puts [string trim $ibis_log]
    model::python -m model.ibis write --typ [file join $ibis_folder ibis.json],$blocks --out $ibis_folder \
        --source "benches/lane.tcl at $corner (one corner)"
    file copy -force $library $ibis_folder
    set ami [spice::figures [model::python -m model.ami_tx --ibs [file join $ibis_folder soartx.ibs] --corner typ \
        --taps $pre,$main,$post --bits [file join $folder sent.txt] --history $lead_bits --compare $compare_bits \
        --channel $channel --ladder --ui-diff-ps $ui_diff_prbs]]
} message]} {
    puts stderr "lane: IBIS-AMI: $message"
    set ibis_failed 1
}
if {!$ibis_failed} {
    puts "ibis_errors = [figure $ami ibis_errors model.ami_tx]"
    set ami_eye [figure $ami ami_eye_height_mv model.ami_tx]
    puts "ami_ui_diff_ps = [figure $ami ami_ui_diff_ps model.ami_tx]"
    puts "ami_eye_height_mv = $ami_eye"
    puts "ami_eye_width_ui = [figure $ami ami_eye_width_ui model.ami_tx]"
    puts "ami_init_eye_height_mv = [figure $ami ami_init_eye_height_mv model.ami_tx]"
    if {$lane_eye > 0} {
        puts "ami_eye_error_pct = [format %.3f [expr {abs($ami_eye - $lane_eye) / $lane_eye * 100}]]"
    }
}

# The lead-in check of measure.lane_measure fails only after it has printed its figures.
if {$status || $ibis_failed} { exit 1 }
