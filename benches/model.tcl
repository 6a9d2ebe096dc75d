source [file join [file dirname [info script]] spice.tcl]

namespace eval model {
    variable root $spice::root
    variable python [file join $spice::root build venv bin python]
    variable history_bits 64          ;# the lane's lead-in, sent ahead of the compared bits
    variable compare_bits 127
    variable tail_bits 32
    variable lead_pattern 1100
}

proc model::python {args} {
    variable python
    variable root
    set here [pwd]
    cd $root
    set status [catch {exec -ignorestderr $python {*}$args 2>@stderr} result]
    cd $here
    if {$status} { error "python $args: $result" }
    return $result
}

# PRBS7 bits as the lane sends them: its lead-in, the compared bits and the tail
proc model::bits {} {
    variable history_bits
    variable compare_bits
    variable tail_bits
    variable lead_pattern
    set lead [string repeat $lead_pattern [expr {$history_bits / [string length $lead_pattern]}]]
    return $lead[model::python -m model.prbs [expr {$compare_bits + $tail_bits}]]
}

proc model::write_bits {path} { spice::spit $path [model::bits]\n }

# TAP CHOICE
# model.budget --choose over every legal setting. A near-tie of the worst-case eye goes to the lane model's
# eye on the bench's PRBS7 bits in bits_file (model::write_bits). Returns the figures and the choice table
# that the budget prints after them.
proc model::choose {blocks bits_file args} {
    variable history_bits
    variable compare_bits
    set output [model::python -m model.budget --blocks $blocks --choose --bits $bits_file \
        --history $history_bits --compare $compare_bits {*}$args]
    if {![regexp {\n(Tap choice at .*)$} $output -> table]} {
        error "model.budget --choose $args printed no tap choice"
    }
    set figures [spice::figures $output]
    foreach name {pre main post worst_eye_mv worst_eye_ui} {
        if {![dict exists $figures $name]} { error "model.budget --choose $args printed no $name" }
    }
    return [list $figures [string trimright $table]]
}

# Lane model eye on a given bit file, for example the lane's own sent bits
proc model::eye {blocks taps bits_file history compare {channel channel14}} {
    set figures [spice::figures [model::python -m model.lane_model --blocks $blocks --taps [join $taps ,] \
        --bits $bits_file --history $history --compare $compare --channel $channel]]
    foreach name {eye_height_mv eye_width_ui} {
        if {![dict exists $figures $name]} { error "model.lane_model printed no $name" }
    }
    return $figures
}

# Signed even less odd UI after trim (ps) of a corner, from the file that model.ibis reads too
proc model::duty_residual {corner {path {}}} {
    variable root
    if {$path eq {}} { set path [file join $root model duty_residual.txt] }
    if {[catch {open $path r} handle]} { error "cannot read the duty residual file $path: $handle" }
    set text [read $handle]
    close $handle
    set values [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "#"} continue
        if {![regexp {^(tt|ss|ff)\s+(\S+)$} $line -> name value] || ![string is double -strict $value] ||
            [regexp -nocase {inf|nan} $value]} {
            error "$path:$number: '$line' is not a line 'corner value' of tt, ss or ff"
        }
        if {[dict exists $values $name]} { error "$path:$number: corner $name is given twice" }
        dict set values $name $value
    }
    if {![dict exists $values $corner]} { error "$path gives no duty residual for corner $corner" }
    return [dict get $values $corner]
}

# Block benches, tap choice and lane model at one corner. Returns blocks, taps, sequences and figures.
proc model::run {folder header netlist corner} {
    file mkdir $folder
    set blocks [file join $folder blocks.json]
    set sequences [file join $folder sequences.txt]
    set figures [spice::figures [model::python -m model.blocks --header $header --netlist $netlist --folder $folder]]

    # TAPS
    set bits_file [file join $folder model_bits.txt]
    model::write_bits $bits_file
    lassign [model::choose $blocks $bits_file --sequences $sequences] chosen choice
    set taps [list [dict get $chosen pre] [dict get $chosen main] [dict get $chosen post]]
    foreach name {worst_eye_mv worst_eye_ui} { dict set figures budget_$name [dict get $chosen $name] }

    # LANE MODEL
    variable history_bits
    variable compare_bits
    set eye [model::eye $blocks $taps $bits_file $history_bits $compare_bits]
    foreach name {eye_height_mv eye_width_ui} { dict set figures $name [dict get $eye $name] }
    set window [list --bits $bits_file --history $history_bits --compare $compare_bits]

    # STRETCH, 17 DB
    # The budget's taps for the lossier line, then the eye at 1e-12 and the bathtub of the lane model with
    # 0.4 ps rms random jitter and this corner's even/odd UI residual. The bathtub takes the worse of the two
    # signs, so it gets the residual's size.
    set duty_residual_ps [expr {abs([model::duty_residual $corner])}]
    set sequences_17db [file join $folder sequences_17db.txt]
    lassign [model::choose $blocks $bits_file --channel channel17 --sequences $sequences_17db] chosen_17db choice_17db
    set taps_17db [list [dict get $chosen_17db pre] [dict get $chosen_17db main] [dict get $chosen_17db post]]
    dict set figures budget_17db_worst_eye_mv [dict get $chosen_17db worst_eye_mv]
    set output [model::python -m model.bathtub --blocks $blocks --taps [join $taps_17db ,] {*}$window \
        --channel channel17 --jitter-rms-ps 0.4 --duty-residual-ps $duty_residual_ps \
        --plot [file join $folder bathtub_17db.png]]
    set stretch [spice::figures $output]
    foreach name {eye_1e12_mv eye_1e12_ui} {
        if {![dict exists $stretch $name]} { error "model.bathtub printed no $name on channel17" }
        dict set figures eye_17db_[string range $name 4 end] [dict get $stretch $name]
    }
    foreach name {pre main post} { dict set figures eye_17db_$name [dict get $chosen_17db $name] }
    set estimate [lindex [split [string trim $output] \n] end]

    return [dict create blocks $blocks taps $taps sequences $sequences bits $bits_file figures $figures \
        taps_17db $taps_17db sequences_17db $sequences_17db estimate_17db $estimate \
        choice [list $choice $choice_17db]]
}

# LANE STIMULUS
# The lane's sent bits and its word, reset and code sources: a lead-in ending in the model's history
# pattern, one PRBS7 period, the given sequences and a tail to the word boundary. Sent bit 32g+b is bit b
# of word g. Returns the bits, the deck lines and the time at which the first word is sent.
proc model::lane_stimulus {lead_bits sequences codes timing} {
    variable compare_bits
    variable lead_pattern
    set ui [dict get $timing ui]
    set word_bits [dict get $timing word_bits]
    set word_edge [dict get $timing word_edge]
    set word_time [expr {$word_bits * $ui}]

    set prbs [model::python -m model.prbs $compare_bits]
    set bits [string repeat $lead_pattern [expr {$lead_bits / [string length $lead_pattern]}]]$prbs$sequences
    set words [expr {([string length $bits] + $word_bits) / $word_bits}]
    set tail [string repeat $lead_pattern $word_bits]
    set bits [string range $bits$tail 0 [expr {$words * $word_bits - 1}]]

    # WORD STIMULUS
    # Words change half a CK1 period after a CK1 rising edge, so they are steady at the word clock's rising
    # edge whichever CK1 edge the divider starts on.
    set word_phase [expr {[dict get $timing clock_start] + 5e-12 + 320e-12}]
    set lines {}
    for {set bit 0} {$bit < $word_bits} {incr bit} {
        set points [list 0 [model::level [string index $bits $bit]]]
        for {set word 1} {$word < $words} {incr word} {
            set before [string index $bits [expr {$word_bits * ($word - 1) + $bit}]]
            set after [string index $bits [expr {$word_bits * $word + $bit}]]
            if {$before eq $after} continue
            set time [expr {$word_phase + ($word - 1) * $word_time}]
            lappend points [format %.4e $time] [model::level $before] \
                [format %.4e [expr {$time + $word_edge}]] [model::level $after]
        }
        lappend lines "vword$bit wordin$bit 0 pwl([join $points { }])"
        lappend lines "xwordbuf$bit wordin$bit vddb 0 w$bit BUFx2_ASAP7_75t_R"
    }
    set release [dict get $timing reset_release]
    lappend lines "vreset resetin 0 pwl(0 0 [format %.4e $release] 0 [format %.4e [expr {$release + $word_edge}]] {vdd})"
    lappend lines "xresetbuf resetin vddb 0 rst_n BUFx2_ASAP7_75t_R"

    # CODES
    foreach {name width} {pre 2 main 5 post 4} {
        set count [dict get $codes $name]
        for {set bit 0} {$bit < $width} {incr bit} {
            lappend lines "v${name}$bit $name$bit 0 [model::level [expr {($count >> $bit) & 1}]]"
        }
    }
    set dcc_code [dict get $codes dcc_code]
    for {set bit 0} {$bit < 7} {incr bit} {
        lappend lines "vdc$bit dc$bit 0 [model::level [expr {(($dcc_code & 127) >> $bit) & 1}]]"
    }
    set det_trim [dict get $codes det_trim]
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend lines "vdt$bit dt$bit 0 [model::level [expr {(($det_trim & 63) >> $bit) & 1}]]"
    }
    lappend lines "vden den 0 {vdd}" "vdswap dswap 0 0" "vdcal dcal 0 0"
    return [dict create bits $bits lines $lines word_phase $word_phase]
}

proc model::level {bit} { return [expr {$bit ? "{vdd}" : 0}] }

# BENCH
# lane.tcl sets ::model_library before it sources this file, to take the procedures alone.
if {[info exists ::model_library]} return

foreach name {SIGNOFF_CORNER SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists ::env($name)]} {
        puts stderr "model.tcl runs under signoff (signoff sim signoff/soartx.toml model): $name is not set"
        exit 2
    }
}

# STRETCH, 28 GB/S
# The driver bench again at a 35.7 ps UI, the budget's best legal taps for it, and the lane model on the
# same bits. The detector bench is left out, because neither the budget nor the lane model reads it.
proc model::rate_28g {folder header netlist bits_file} {
    variable history_bits
    variable compare_bits
    file mkdir $folder
    set blocks [file join $folder blocks.json]
    set measured [spice::figures [model::python -m model.blocks --header $header --netlist $netlist \
        --folder $folder --rate-gbps 28 --driver-only]]
    lassign [model::choose $blocks $bits_file] chosen choice
    set taps [list [dict get $chosen pre] [dict get $chosen main] [dict get $chosen post]]
    set eye [model::eye $blocks $taps $bits_file $history_bits $compare_bits]

    set figures [dict create eye_28g_mv [dict get $eye eye_height_mv] eye_28g_ui [dict get $eye eye_width_ui]]
    foreach name {pre main post} value $taps { dict set figures eye_28g_$name $value }
    dict set figures eye_28g_budget_mv [dict get $chosen worst_eye_mv]
    dict set figures eye_28g_budget_ui [dict get $chosen worst_eye_ui]
    foreach name {pulse_main_mv ui_even_ps ui_odd_ps tree_delay_ps dcc_m64_ps dcc_p63_ps} {
        if {![dict exists $measured $name]} { error "model.blocks printed no $name at 28 Gb/s" }
        dict set figures [string map {_mv _28g_mv _ps _28g_ps} $name] [dict get $measured $name]
    }
    return [list $figures $choice]
}

if {[catch {model::run $::env(SIGNOFF_DIR) $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $::env(SIGNOFF_CORNER)} \
        result]} {
    puts stderr "model bench: $result"
    exit 1
}
lassign [dict get $result taps] pre main post
puts "pre = $pre"
puts "main = $main"
puts "post = $post"
dict for {name value} [dict get $result figures] { puts "$name = $value" }
puts "eye_17db_1e12_mv and eye_17db_1e12_ui are an [dict get $result estimate_17db]"

if {[catch {model::rate_28g [file join $::env(SIGNOFF_DIR) rate_28g] $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) \
        [dict get $result bits]} result_28g]} {
    puts stderr "model bench at 28 Gb/s: $result_28g"
    exit 1
}
lassign $result_28g figures_28g choice_28g
dict for {name value} $figures_28g { puts "$name = $value" }

# TAP CHOICES
foreach table [concat [dict get $result choice] [list $choice_28g]] { puts "\n$table" }
