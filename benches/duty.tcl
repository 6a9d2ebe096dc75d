source [file join [file dirname [info script]] spice.tcl]
set ::model_library 1
source [file join $spice::root benches model.tcl]

set root $spice::root
set python [file join $root build venv bin python]

foreach name {SIGNOFF_CORNER SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists ::env($name)]} {
        puts stderr "duty.tcl runs under signoff (signoff sim signoff/soartx.toml duty): $name is not set"
        exit 2
    }
}
set folder $::env(SIGNOFF_DIR)

# SETTINGS
set ui 40e-12
set seeds {1 2 3 4 5 6}
set seed_workers 3                              ;# one ngspice thread each
set sigma_mv 10
set clock_errors {3 -3}
set forced_seed 6
set forced_offset {xdriver.xselmain.np1=14}   ;# main pre-driver pair, the pulse-width case
set lead_bits 8
set history_bits 8
set window_bits 254                            ;# two PRBS7 periods, so every edge falls on both clock phases
set tail_bits 8
set clock_start 100e-12
set data_lead 25e-12                           ;# data edges near the tree's CK12 rise, E1 and O1 capture at its fall
set data_edge 15e-12
set coarse_codes {-64 0 63}
set window_half 8                               ;# fine codes at the expected code and this far either side
set split_pattern 1110000                       ;# each selector steps alone, on both clock phases over 14 bits
set settle_cycles 5                             ;# the DCC takes about four cycles to settle after a code step
set tap_settle_cycles 8
set measure_cycles 3
set split_cycles 7
set vdd $::env(SIGNOFF_VDD)
# The verifying transient stays trapezoidal at 1p, within 0.01 ps of 0.5p. Trap at 2p read 0.06 ps low,
# and gear at 1p 0.05 ps low at ff.
set verify_step 1p
set curve_step 2p

proc fail {message} {
    puts stderr "duty: $message"
    exit 1
}

proc run_python {args} {
    global python root
    set here [pwd]
    cd $root
    set status [catch {exec $python {*}$args 2>@1} result]
    cd $here
    if {$status} { fail "python $args: $result" }
    return $result
}

proc level {bit} { return [expr {$bit ? "{vdd}" : 0}] }

# DECKS
# The slice deck with every netlist include written in, so that the mismatch pass sees each subcircuit.
proc deck_text {template stimulus} {
    global root
    set lines {}
    foreach line [split [spice::slurp [file join $root benches duty $template]] \n] {
        if {![regexp {^\.include\s+(\S+)\s*$} $line -> path]} {
            lappend lines $line
            continue
        }
        switch -- $path {
            header.spice { lappend lines $line }
            cells.spice { lappend lines [spice::slurp $::env(SIGNOFF_NETLIST)] }
            stimulus.inc { lappend lines $stimulus }
            default { lappend lines [spice::slurp [string map [list {$ROOT} $root] $path]] }
        }
    }
    return [join $lines \n]\n
}

# Writes DIR/NAME.sp with the seed's threshold draws, and the header beside it.
proc build_deck {dir name stimulus seed {template slice.sp}} {
    global sigma_mv forced_seed forced_offset
    file mkdir $dir
    spice::spit [file join $dir .spiceinit] [join [list "set num_threads=1" "set ng_nomodcheck" "set numdgt=10" \
        "osdi $::env(PDK_ROOT)/asap7/models/osdi/bsimcmg.osdi"] \n]\n
    spice::spit [file join $dir header.spice] [spice::slurp $::env(SIGNOFF_HEADER)]
    spice::spit [file join $dir $name.source.sp] [deck_text $template $stimulus]
    set options [list --seed $seed --sigma-mv $sigma_mv --out [file join $dir $name.sp] \
        --draws [file join $dir $name.draws.txt]]
    if {$seed == $forced_seed && $template eq "slice.sp"} { lappend options --offset $forced_offset }
    return [run_python -m model.mismatch [file join $dir $name.source.sp] {*}$options]
}

proc clock_lines {duty_ps} {
    return [list ".param duty_ps=$duty_ps" \
        "vck12p ck12sp 0 pulse({vdd-cml_swing} {vdd} {clock_start} {tedge} {tedge} {40p-tedge+duty_ps*1p} 80p)" \
        "vck12n ck12sn 0 pulse({vdd} {vdd-cml_swing} {clock_start} {tedge} {tedge} {40p-tedge+duty_ps*1p} 80p)"]
}

proc code_lines {dcc_code taps} {
    set lines {}
    for {set bit 0} {$bit < 7} {incr bit} {
        lappend lines "vdc$bit dc$bit 0 [level [expr {(($dcc_code & 127) >> $bit) & 1}]]"
    }
    lassign $taps pre main post
    foreach {name count width} [list pre $pre 2 main $main 5 post $post 4] {
        for {set bit 0} {$bit < $width} {incr bit} {
            lappend lines "v${name}$bit $name$bit 0 [level [expr {($count >> $bit) & 1}]]"
        }
    }
    for {set bit 0} {$bit < 6} {incr bit} { lappend lines "vdt$bit dt$bit 0 0" }
    lappend lines "vden den 0 {vdd}" "vdswap dswap 0 0" "vdcal dcal 0 0" "vwck wck 0 0"
    return $lines
}

# Even and odd streams from the bench through 50 ohm, bit 2j on the even input and 2j+1 on the odd one.
proc data_lines {bits} {
    global clock_start data_lead data_edge
    set lines {}
    foreach {name parity} {ev 0 od 1} {
        set previous [string index $bits $parity]
        set pointsp [list 0 [expr {$previous ? "{vdd}" : "{vdd-cml_swing}"}]]
        set pointsn [list 0 [expr {$previous ? "{vdd-cml_swing}" : "{vdd}"}]]
        for {set index [expr {$parity + 2}]} {$index < [string length $bits]} {incr index 2} {
            set bit [string index $bits $index]
            if {$bit eq $previous} continue
            set time [expr {$clock_start + $data_lead + ($index / 2) * 80e-12}]
            set end [expr {$time + $data_edge}]
            lappend pointsp [format %.4e $time] [expr {$bit ? "{vdd-cml_swing}" : "{vdd}"}] \
                [format %.4e $end] [expr {$bit ? "{vdd}" : "{vdd-cml_swing}"}]
            lappend pointsn [format %.4e $time] [expr {$bit ? "{vdd}" : "{vdd-cml_swing}"}] \
                [format %.4e $end] [expr {$bit ? "{vdd-cml_swing}" : "{vdd}"}]
            set previous $bit
        }
        lappend lines "v${name}p ${name}sp 0 pwl([join $pointsp { }])" "r${name}p ${name}sp ${name}p 50"
        lappend lines "v${name}n ${name}sn 0 pwl([join $pointsn { }])" "r${name}n ${name}sn ${name}n 50"
    }
    return $lines
}

# VERIFYING TRANSIENT
# PRBS7 at the run taps with the codes that the loop found, both edge directions read from one run.
proc verify {dir seed duty_ps dcc_code taps} {
    global ui lead_bits history_bits window_bits tail_bits clock_start verify_step
    set prbs [run_python -m model.prbs [expr {$history_bits + $window_bits + $tail_bits}]]
    set bits [string repeat 1100 [expr {$lead_bits / 4}]]$prbs
    file mkdir $dir
    spice::spit [file join $dir sent.txt] $bits\n

    set tstop [expr {$clock_start + ([string length $bits] + 6) * $ui}]
    set lines [concat [clock_lines $duty_ps] [code_lines $dcc_code $taps] [data_lines $bits]]
    # The default solver here, because KLU found no operating point for seed 4 at ff.
    set control [list ".tran 1p [format %.4e $tstop] 0 $verify_step" ".control" "run" \
        "let tran_end = time\[length(time)-1\]" "print tran_end" \
        "let pad = v(txp)-v(txn)" "let clock = v(ck12p)-v(ck12n)" "let source = v(ck12sp)-v(ck12sn)" \
        "set wr_singlescale" "wrdata wave.txt pad clock source" ".endc"]
    build_deck $dir verify [join [concat $lines $control] \n] $seed
    if {[catch {spice::run_in $dir verify.sp $tstop} message]} {
        # Seed 4 at ff with code 33 at -3 ps found no operating point with the default solver either, and
        # 1 Tohm from every node to ground let it converge. Such a run is made once more with that shunt.
        # Runs that converge are left as they are.
        set log [file join $dir verify.log]
        if {![file readable $log] || ![regexp {Transient op failed|initial timepoint} [spice::slurp $log]]} {
            error $message
        }
        puts stderr "duty: seed $seed at $duty_ps ps: no operating point, verify.sp is run again with rshunt=1e12"
        file rename -force $log [file join $dir verify.no_op.log]
        build_deck $dir verify [join [concat $lines [list ".options rshunt=1e12"] $control] \n] $seed
        spice::run_in $dir verify.sp $tstop
        say seed${seed}_[expr {$duty_ps > 0 ? "p" : "m"}][expr {abs($duty_ps)}]_rshunt 1
    }

    set first [expr {$lead_bits + $history_bits}]
    set result [run_python -m measure.duty_measure run --wave [file join $dir wave.txt] --sent [file join $dir sent.txt] \
        --ui $ui --start-ns [expr {$clock_start * 1e9}] --first $first --count $window_bits]
    return $result
}

# CURVE
# Transients of segments with main alone or at the run taps. Phase a is 1010 with the ones in the CK12-high
# bits, phase b is 0101, so that the pulse-width part can be taken out, and phase s is the split pattern.
# The coarse transient spans the DCC range with no clock error and takes each clock error at code 0 for
# the gain. The fine one measures, for each clock error, three codes about the code that the loop is
# expected to reach and the run taps at that code, with the clock error applied.
proc coarse_segments {} {
    global coarse_codes clock_errors
    set segments {}
    foreach code $coarse_codes {
        lappend segments [list main a $code 0]
        if {$code == 0} { lappend segments {main b 0 0} }
    }
    foreach duty_ps $clock_errors { lappend segments [list main a 0 $duty_ps] }
    return $segments
}

proc fine_segments {centres} {
    global clock_errors window_half
    set segments {}
    foreach duty_ps $clock_errors centre $centres {
        foreach code [list [expr {$centre - $window_half}] [expr {$centre + $window_half}] $centre] {
            lappend segments [list main a $code $duty_ps]
        }
        lappend segments [list main b $centre $duty_ps] [list run a $centre $duty_ps] \
            [list run b $centre $duty_ps] [list run s $centre $duty_ps]
    }
    return $segments
}

proc segment_bits {phase cycles} {
    global split_pattern
    switch -- $phase {
        a { set unit 10 }
        b { set unit 01 }
        s { set unit $split_pattern }
    }
    set bits [string repeat $unit [expr {2 * $cycles / [string length $unit] + 1}]]
    return [string range $bits 0 [expr {2 * $cycles - 1}]]
}

proc curve {dir seed taps segments} {
    global clock_start data_lead data_edge curve_step settle_cycles tap_settle_cycles measure_cycles split_cycles
    set units [dict create main {0 31 0} run $taps]
    set table {}
    set changes {}
    set duties {}
    set bits ""
    set cycle 0
    set previous_tap main
    foreach segment $segments {
        lassign $segment tap phase code duty_ps
        set measure [expr {$phase eq "s" ? $split_cycles : $measure_cycles}]
        set length [expr {($tap eq $previous_tap ? $settle_cycles : $tap_settle_cycles) + $measure}]
        lappend changes [list [expr {$clock_start + $cycle * 80e-12 + $data_lead}] $tap $code]
        for {set index 0} {$index < $length} {incr index} { lappend duties $duty_ps }
        append bits [segment_bits $phase $length]
        set stop [expr {$clock_start + ($cycle + $length) * 80e-12 + 40e-12}]
        set start [expr {$stop - $measure * 80e-12}]
        lappend table "${tap}_${phase}_${code}_$duty_ps $tap $phase $code $duty_ps [format %.5e $start] [format %.5e $stop]"
        incr cycle $length
        set previous_tap $tap
    }
    set tstop [expr {$clock_start + $cycle * 80e-12 + 60e-12}]
    file mkdir $dir
    spice::spit [file join $dir segments.txt] [join $table \n]\n

    # CK12 crossing to crossing, high 40 ps + duty_ps and low 40 ps - duty_ps in each cycle.
    set pointsp [list 0 "{vdd-cml_swing}"]
    set pointsn [list 0 "{vdd}"]
    set index 0
    foreach duty_ps [concat $duties 0] {
        set rise [expr {$clock_start + 5e-12 + $index * 80e-12}]
        set fall [expr {$rise + 40e-12 + $duty_ps * 1e-12}]
        foreach {time high} [list [expr {$rise - 5e-12}] 0 [expr {$rise + 5e-12}] 1 \
                                  [expr {$fall - 5e-12}] 1 [expr {$fall + 5e-12}] 0] {
            lappend pointsp [format %.5e $time] [expr {$high ? "{vdd}" : "{vdd-cml_swing}"}]
            lappend pointsn [format %.5e $time] [expr {$high ? "{vdd-cml_swing}" : "{vdd}"}]
        }
        incr index
    }
    set lines [list "vck12p ck12sp 0 pwl([join $pointsp { }])" "vck12n ck12sn 0 pwl([join $pointsn { }])"]

    # Every control is a CMOS step at the segment's start, the data the segment's bits as CML levels.
    set sources {}
    for {set bit 0} {$bit < 7} {incr bit} { dict set sources dc$bit {} }
    foreach {name width} {pre 2 main 5 post 4} {
        for {set bit 0} {$bit < $width} {incr bit} { dict set sources $name$bit {} }
    }
    foreach change $changes {
        lassign $change time tap code
        lassign [dict get $units $tap] pre main post
        set levels {}
        for {set bit 0} {$bit < 7} {incr bit} { dict set levels dc$bit [expr {(($code & 127) >> $bit) & 1}] }
        foreach {name count width} [list pre $pre 2 main $main 5 post $post 4] {
            for {set bit 0} {$bit < $width} {incr bit} { dict set levels $name$bit [expr {($count >> $bit) & 1}] }
        }
        dict for {node value} $levels {
            dict set sources $node [concat [dict get $sources $node] [list $time $value]]
        }
    }
    dict for {node steps} $sources {
        set current [lindex $steps 1]
        set points [list 0 [expr {$current ? "{vdd}" : 0}]]
        foreach {time value} [lrange $steps 2 end] {
            if {$value == $current} continue
            lappend points [format %.4e $time] [expr {$current ? "{vdd}" : 0}] \
                [format %.4e [expr {$time + $data_edge}]] [expr {$value ? "{vdd}" : 0}]
            set current $value
        }
        set value [expr {[llength $points] == 2 ? [lindex $points 1] : "pwl([join $points { }])"}]
        lappend lines "v$node $node 0 $value"
    }
    lappend lines {*}[data_lines $bits]
    for {set bit 0} {$bit < 6} {incr bit} { lappend lines "vdt$bit dt$bit 0 0" }
    lappend lines "vden den 0 {vdd}" "vdswap dswap 0 0" "vdcal dcal 0 0" "vwck wck 0 0"
    lappend lines ".options klu" ".tran 1p [format %.4e $tstop] 0 $curve_step" ".control" "run" \
        "let tran_end = time\[length(time)-1\]" "print tran_end" \
        "let pad = v(txp)-v(txn)" "let clock = v(ck12p)-v(ck12n)" "set wr_singlescale" \
        "wrdata wave.txt pad clock" ".endc"
    build_deck $dir curve [join $lines \n] $seed
    spice::run_in $dir curve.sp $tstop
}

# DETECTOR OFFSET
# cal gives both comparator inputs the same average, so the trim code at which out flips gives the offset.
proc decision {dir seed code} {
    global vdd
    set lines {}
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend lines "vdt$bit dt$bit 0 [level [expr {(($code & 63) >> $bit) & 1}]]"
    }
    lappend lines "vdswap dswap 0 0" "vdcal dcal 0 {vdd}" ".tran 2p 3.4n" ".control" "run" \
        "let tran_end = time\[length(time)-1\]" "print tran_end" \
        "meas tran out_second find v(det_out) at=2.05n" "meas tran out_third find v(det_out) at=3.33n" ".endc"
    set name trim[expr {$code < 0 ? "m[expr {-$code}]" : $code}]
    build_deck $dir $name [join $lines \n] $seed detector.sp
    set log [spice::run_in $dir $name.sp 3.4e-9]
    set figures [spice::figures $log]
    foreach name {out_second out_third} {
        if {![dict exists $figures $name]} { fail "the detector run at trim $code printed no $name (see $dir)" }
    }
    # The first decision starts from the operating point, not from a precharge, and near the flip it
    # can differ from the later ones, so it is not read.
    set second [expr {[dict get $figures out_second] > $vdd / 2}]
    set third [expr {[dict get $figures out_third] > $vdd / 2}]
    if {$second != $third} { fail "the detector gave two decisions at trim $code with equal inputs (see $dir)" }
    return $third
}

proc detector_flip {dir seed} {
    if {[decision $dir $seed -32] || ![decision $dir $seed 31]} {
        fail "the detector offset lies beyond the trim range, so the loop could not null it"
    }
    set low -32
    set high 31
    while {$high - $low > 1} {
        set middle [expr {($low + $high) >> 1}]
        if {[decision $dir $seed $middle]} { set high $middle } else { set low $middle }
    }
    return $high
}

# FIGURES
proc figure {text name} {
    set figures [spice::figures $text]
    if {![dict exists $figures $name]} { fail "no $name in:\n$text" }
    return [dict get $figures $name]
}

proc say {name value} { puts "$name = $value" }

# ONE SEED
# Coarse curve, fine curve about each run's expected code and detector on transistors, then for each clock
# error the seed's parameters, the loop on the model and the verifying transient. Prints the seed's lines
# and writes one record a run.
proc seed_run {seed taps nominal} {
    global folder clock_errors window_half
    set taps_text [join $taps ,]
    set base [file join $folder seed$seed]
    set coarse [file join $base coarse]
    set fine [file join $base fine]
    curve $coarse $seed $taps [coarse_segments]
    set centres {}
    foreach duty_ps $clock_errors {
        set window [run_python -m measure.duty_measure window --wave [file join $coarse wave.txt] \
            --segments [file join $coarse segments.txt] --nominal $nominal --taps $taps_text \
            --clock-error-ps $duty_ps --half-width $window_half]
        lappend centres [expr {int([figure $window expected_code])}]
    }
    curve $fine $seed $taps [fine_segments $centres]
    set flip [detector_flip [file join $base detector] $seed]

    foreach duty_ps $clock_errors {
        set sign [expr {$duty_ps > 0 ? "p" : "m"}][expr {abs($duty_ps)}]
        set run seed${seed}_$sign
        set blocks [file join $base blocks_$sign.json]
        set measured [run_python -m measure.duty_measure seed --coarse-wave [file join $coarse wave.txt] \
            --coarse-segments [file join $coarse segments.txt] --wave [file join $fine wave.txt] \
            --segments [file join $fine segments.txt] --nominal $nominal --trim-flip $flip \
            --taps $taps_text --clock-error-ps $duty_ps --out $blocks]
        if {$duty_ps == [lindex $clock_errors 0]} {
            foreach name {ui_diff_code0_ps pwd_ps det_offset_mv} {
                say seed${seed}_$name [figure $measured $name]
            }
        }
        foreach name {window_low window_high ui_diff_centre_ps pwd_centre_ps clock_gain run_taps_skew_ps \
                      skew_pre_ps skew_post_ps split_closure_ps} {
            say ${run}_$name [figure $measured $name]
        }
        foreach tap {pre main post} {
            if {[dict exists [spice::figures $measured] split_${tap}_ps]} {
                say ${run}_split_${tap}_ps [figure $measured split_${tap}_ps]
            }
        }

        set trained [run_python -m model.train --blocks $blocks --clock-error-ps $duty_ps --taps $taps_text \
            --folder [file join $base train_$sign]]
        set code [expr {int([figure $trained dcc_code])}]
        set trim [expr {int([figure $trained det_trim])}]
        set flips [run_python -m measure.duty_measure flips --blocks $blocks --clock-error-ps $duty_ps --trim $trim \
            --taps $taps_text]
        foreach name {dcc_code det_trim dcc_done dcc_fail code_run_taps code_ffe_off} {
            say ${run}_$name [figure $trained $name]
        }
        # The model is measured with the clock error applied only inside the window, so say whether the
        # loop ended there.
        set inside [expr {$code >= [figure $measured window_low] && $code <= [figure $measured window_high]}]
        say ${run}_code_in_window $inside
        foreach read {plain swapped} {
            say ${run}_flip_${read}_found [figure $flips flip_${read}_found]
            if {[figure $flips flip_${read}_found]} { say ${run}_flip_$read [figure $flips flip_$read] }
        }

        set result [verify [file join $base verify_$sign] $seed $duty_ps $code $taps]
        foreach name {ui_diff_rise_ps ui_diff_fall_ps ui_diff_worst_ps clock_error_ps clock_error_pin_ps} {
            say ${run}_$name [figure $result $name]
        }
        spice::spit [file join $base $run.txt] $result\n
    }
}

# SEED WORKER
# The bench runs itself as 'duty.tcl seed N PRE MAIN POST' for each seed. A Tcl error is turned into a
# message on stderr and exit 1, so the parent can show it.
if {[lindex $argv 0] eq "seed"} {
    lassign $argv -> seed pre main post
    if {[catch {seed_run $seed [list $pre $main $post] [file join $folder blocks blocks.json]} message]} {
        fail $message
    }
    exit 0
}

# CPU of this process and of every child it has waited for, in seconds.
proc cpu_seconds {} {
    global clock_ticks
    set text [spice::slurp /proc/self/stat]
    set fields [split [string range $text [expr {[string last ")" $text] + 2}] end] " "]
    set total 0
    foreach index {11 12 13 14} { incr total [lindex $fields $index] }   ;# utime stime cutime cstime
    return [expr {double($total) / $clock_ticks}]
}

set clock_ticks [exec getconf CLK_TCK]
set started [clock milliseconds]

# NOMINAL BLOCKS
# The corner's block parameters without mismatch. Each seed replaces the keys that its draws move.
set nominal [file join $folder blocks blocks.json]
run_python -m model.blocks --header $::env(SIGNOFF_HEADER) --netlist $::env(SIGNOFF_NETLIST) \
    --folder [file join $folder blocks]
if {![file exists $nominal]} { fail "model.blocks wrote no $nominal" }

# TAPS
# The model bench's choice, a near-tie broken on its PRBS7 bits, so this bench verifies the lane's taps
set bits_file [file join $folder model_bits.txt]
if {[catch {model::write_bits $bits_file} message]} { fail $message }
set chosen [run_python -m model.budget --blocks $nominal --choose --bits $bits_file \
    --history $model::history_bits --compare $model::compare_bits]
set taps [list [figure $chosen pre] [figure $chosen main] [figure $chosen post]]
say taps_pre [lindex $taps 0]
say taps_main [lindex $taps 1]
say taps_post [lindex $taps 2]

# SEEDS
# At most seed_workers seeds run at once, one ngspice each. Every seed runs even after one has failed,
# and the bench fails once all have ended. The workers run at a lower priority, so that in a whole run
# the lane, the longest single run, keeps its core.
set script [file normalize [info script]]
set waiting $seeds
set running 0
array set output {}
array set status {}

proc start_seed {} {
    global waiting running script taps folder output
    set seed [lindex $waiting 0]
    set waiting [lrange $waiting 1 end]
    set base [file join $folder seed$seed]
    file mkdir $base
    set output($seed) ""
    set channel [open |[list nice -n 10 [info nameofexecutable] $script seed $seed {*}$taps 2> [file join $base worker.err]] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list read_seed $channel $seed]
    incr running
}

proc read_seed {channel seed} {
    global output status running
    append output($seed) [read $channel]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    set status($seed) [catch {close $channel}]
    incr running -1
}

while {[llength $waiting] || $running} {
    while {[llength $waiting] && $running < $seed_workers} { start_seed }
    vwait running
}

set failed {}
foreach seed $seeds {
    if {!$status($seed)} continue
    set message [string trim [spice::slurp [file join $folder seed$seed worker.err]]]
    if {$message eq ""} { set message "the worker exited with an error and printed nothing" }
    lappend failed "seed $seed: [regsub {^duty: } $message {}]"
}
if {[llength $failed]} { fail [join $failed "\nduty: "] }

# Each seed's lines in seed order, as one serial run would print them.
set records {}
set failures 0
foreach seed $seeds {
    puts -nonewline $output($seed)
    set printed [spice::figures $output($seed)]
    foreach duty_ps $clock_errors {
        set run seed${seed}_[expr {$duty_ps > 0 ? "p" : "m"}][expr {abs($duty_ps)}]
        foreach name {dcc_done dcc_fail} {
            if {![dict exists $printed ${run}_$name]} { fail "seed $seed printed no ${run}_$name" }
        }
        if {[dict get $printed ${run}_dcc_fail] != 0 || [dict get $printed ${run}_dcc_done] != 1} { incr failures }
        set record [file join $folder seed$seed $run.txt]
        if {![file exists $record]} { fail "seed $seed wrote no $record" }
        lappend records $record
    }
}

# SUMMARY
set total [run_python -m measure.duty_measure summary {*}$records]
say dcc_failures $failures
say ui_diff_ps [figure $total ui_diff_ps]
say clock_error_ps [figure $total clock_error_ps]
say seeds [llength $seeds]
say vt_sigma_mv $sigma_mv
say cpu_minutes [format %.1f [expr {[cpu_seconds] / 60.0}]]
say wall_minutes [format %.1f [expr {([clock milliseconds] - $started) / 60000.0}]]
