# Shared procedures for the project's ngspice benches

namespace eval spice {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# CORNERS
# Read from the project's copy of the locked limits, so a bench can never disagree with signoff.
proc spice::corner {name} {
    variable root
    set text [spice::slurp [file join $root signoff soartx.limits.toml]]
    foreach block [split [regsub -all {\[\[corner\]\]} $text "\x01"] "\x01"] {
        if {![regexp {name\s*=\s*"([^"]+)"} $block -> found] || $found ne $name} continue
        set result [dict create name $name]
        foreach key {process vdd temp} {
            if {![regexp "\n$key\\s*=\\s*\"?(\[^\"\n\]+)\"?" $block -> value]} {
                error "corner $name has no $key in soartx.limits.toml"
            }
            dict set result $key [string trim $value]
        }
        set params {}
        if {[regexp {params\s*=\s*\{([^\}]*)\}} $block -> list]} {
            foreach pair [split $list ,] {
                lassign [split $pair =] key value
                dict set params [string trim $key] [string trim $value]
            }
        }
        dict set result params $params
        return $result
    }
    error "unknown corner '$name' (the limits file defines tt, ss and ff)"
}

# Models, temperature and parameters as signoff's header gives them.
proc spice::header {corner {overrides {}}} {
    set info [spice::corner $corner]
    set kit $::env(PDK_ROOT)/asap7/models/ngspice/7nm_[string toupper [dict get $info process]].pm
    set params [dict merge [dict get $info params] $overrides]
    set vdd [dict get $info vdd]
    if {[dict exists $overrides vdd]} { set vdd [dict get $overrides vdd] }
    set lines [list "* corner $corner" ".include $kit" ".temp [dict get $info temp]" ".param vdd=$vdd"]
    dict for {key value} $params {
        if {$key ne "vdd"} { lappend lines ".param $key=$value" }
    }
    return [join $lines \n]\n
}

proc spice::slurp {path} {
    if {![file readable $path]} { error "missing file $path" }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc spice::spit {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# CELL NETLIST
# Built as signoff builds $SIGNOFF_NETLIST: every cell of [library] from its own schematic, and a kit cell
# taken from the CDL with its device lines renamed to the N prefix that the OSDI models need.
proc spice::library {} {
    variable root
    set text [spice::slurp [file join $root signoff soartx.toml]]
    set sections [regsub -all -line {^\[} $text "\x01\["]
    set cells {}
    set pattern {}
    set sources {}
    foreach section [split $sections "\x01"] {
        if {[string match {\[library\]*} $section]} {
            if {![regexp {cells\s*=\s*\[([^\]]*)\]} $section -> list]} { error "signoff/soartx.toml lists no cells" }
            set cells [regexp -all -inline {[A-Za-z_]\w*} $list]
            regexp {schematic\s*=\s*"([^"]+)"} $section -> pattern
        } elseif {[string match {\[\[cell\]\]*} $section]} {
            if {[regexp {name\s*=\s*"([^"]+)"} $section -> name] &&
                [regexp {schematic\s*=\s*"([^"]+)"} $section -> path]} {
                dict set sources $name $path
            }
        }
    }
    if {$pattern eq ""} { error "signoff/soartx.toml gives no schematic pattern for its cells" }
    set result {}
    foreach cell $cells {
        if {[dict exists $sources $cell]} {
            set path [dict get $sources $cell]
        } else {
            set path [string map [list "{cell}" $cell] $pattern]
        }
        set path [string map [list {$PDK_ROOT} $::env(PDK_ROOT)] $path]
        if {[file pathtype $path] ne "absolute"} { set path [file join $root $path] }
        lappend result $cell $path
    }
    return $result
}

proc spice::from_cdl {path cell} {
    set text [spice::slurp $path]
    if {![regexp -nocase -indices -line "^\\.subckt\[ \t\]+$cell\[ \t\]" $text start]} {
        error "$cell is not in $path"
    }
    set start [lindex $start 0]
    if {![regexp -nocase -indices -line -start $start {^\.ends\M.*$} $text end]} {
        error "$cell has no .ends in $path"
    }
    set lines {}
    foreach line [split [string range $text $start [lindex $end 1]] \n] {
        if {[regexp -nocase {^M\S*\s} $line]} {
            regsub -nocase {\s+w=\S+} $line {} line
            set line N$line
        }
        lappend lines $line
    }
    return [join $lines \n]
}

proc spice::netlist {path} {
    set parts [list "* cells of the project library"]
    foreach {cell source} [spice::library] {
        if {[string match -nocase *.cdl $source]} {
            lappend parts "* $cell" [spice::from_cdl $source $cell]
        } else {
            lappend parts "* $cell" [string trimright [spice::slurp $source]]
        }
    }
    spice::spit $path [join $parts \n]\n
}

# RUN FOLDER
# One folder a run, with its own start-up file: one thread, and the kit's OSDI models.
proc spice::folder {name} {
    variable root
    set folder [file join $root build run $name]
    file mkdir $folder
    spice::spit [file join $folder .spiceinit] [join [list \
        "set num_threads=1" "set ng_nomodcheck" "set numdgt=10" \
        "osdi $::env(PDK_ROOT)/asap7/models/osdi/bsimcmg.osdi"] \n]\n
    return $folder
}

# Runs a deck and returns its log. Fails on any ngspice error, and on a transient that stopped short of
# its end time, because an aborted ASAP7 run still exits with code 0.
proc spice::run {folder deck {tstop {}}} {
    set log [file join $folder [file rootname [file tail $deck]].log]
    set status [catch {exec ngspice -b [file tail $deck] >& $log} message]
    set text [spice::slurp $log]
    if {$status} { error "ngspice failed on $deck ($message), see $log" }
    foreach pattern {{(?m)^\s*Error\y.*$} {(?m)^.*[Tt]imestep too small.*$} {(?m)^.*simulation\(s\) aborted.*$} \
                     {(?m)^.*Unable to open.*$} {(?m)^Undefined parameter.*$}} {
        if {[regexp $pattern $text line]} { error "ngspice on $deck: [string trim $line] (see $log)" }
    }
    if {$tstop ne ""} {
        if {![regexp {(?m)^[ \t]*tran_end[ \t]*=[ \t]*(\S+)} $text -> reached]} {
            error "$deck printed no tran_end, so the transient may not have finished (see $log)"
        }
        if {$reached < 0.999 * $tstop} {
            error "transient of $deck stopped at $reached s, short of $tstop s (see $log)"
        }
    }
    return $text
}

# Runs ngspice in the deck's own folder.
proc spice::run_in {folder deck {tstop {}}} {
    set here [pwd]
    cd $folder
    set status [catch {spice::run $folder $deck $tstop} result options]
    cd $here
    return -options $options $result
}

# Runs a deck in its folder, and once more with 1 Tohm from every node to ground when the transient found
# no operating point. Some fault patches leave an ASAP7 deck without one, and the shunt (1 pA at 1 V) lets
# it converge. Returns the log and whether the shunt was needed.
proc spice::run_shunted {folder deck tstop} {
    if {![catch {spice::run_in $folder $deck $tstop} log]} { return [list $log 0] }
    set path [file join $folder [file rootname [file tail $deck]].log]
    if {![file readable $path] || ![regexp {Transient op failed|initial timepoint} [spice::slurp $path]]} {
        error $log
    }
    file rename -force $path [file join $folder [file rootname [file tail $deck]].no_op.log]
    set text [spice::slurp [file join $folder $deck]]
    if {![regsub -nocase -line {^(\s*\.tran\s)} $text ".options rshunt=1e12\n\\1" text]} {
        error "$deck has no .tran line for the shunt"
    }
    spice::spit [file join $folder $deck] $text
    return [list [spice::run_in $folder $deck $tstop] 1]
}

# The 'name = number' lines of a log, as a dict.
proc spice::figures {text} {
    set result {}
    foreach {-> name value} [regexp -all -inline -line {^[ \t]*([A-Za-z_]\w*)[ \t]*=[ \t]*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(?:[ \t].*)?$} $text] {
        dict set result $name $value
    }
    return $result
}

# DEVICE COUNT
# Transistors (N lines) of a deck, through its .include files and the subcircuit hierarchy.
proc spice::device_count {deck} {
    set bodies {}
    set top {}
    spice::collect $deck bodies top
    set memo {}
    set total 0
    foreach line $top { incr total [spice::line_devices $line $bodies memo] }
    return $total
}

proc spice::collect {path bodiesName topName} {
    upvar $bodiesName bodies $topName top
    set text [regsub -all {\n\+} [spice::slurp $path] " "]
    set current {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set word [string tolower [lindex [split $line] 0]]
        if {$word eq ".include" || $word eq ".inc"} {
            set name [string trim [lindex $line 1] {"'}]
            if {[file pathtype $name] ne "absolute"} { set name [file join [file dirname $path] $name] }
            spice::collect $name bodies top
        } elseif {$word eq ".subckt"} {
            set current [string tolower [lindex $line 1]]
            dict set bodies $current {}
        } elseif {$word eq ".ends"} {
            set current {}
        } elseif {$current ne ""} {
            dict lappend bodies $current $line
        } else {
            lappend top $line
        }
    }
}

proc spice::line_devices {line bodies memoName} {
    upvar $memoName memo
    switch -- [string tolower [string index $line 0]] {
        n { return 1 }
        x {
            set words [lsearch -all -inline -not [lrange [split $line] 1 end] *=*]
            set cell [string tolower [lindex [lsearch -all -inline -not $words {}] end]]
            if {![dict exists $bodies $cell]} { error "subcircuit $cell of '$line' is not defined" }
            if {![dict exists $memo $cell]} {
                set count 0
                foreach inner [dict get $bodies $cell] { incr count [spice::line_devices $inner $bodies memo] }
                dict set memo $cell $count
            }
            return [dict get $memo $cell]
        }
    }
    return 0
}
