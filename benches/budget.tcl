#!/usr/bin/env tclsh
# usage: tclsh benches/budget.tcl CORNER [TAPS]
source [file join [file dirname [info script]] spice.tcl]
set ::model_library 1
source [file join [file dirname [info script]] model.tcl]

namespace eval budget {
    variable root $spice::root
    variable python [file join $spice::root build venv bin python]
}

# RUN
# A failed command ends the script with that command's own exit status, so bad taps still exit 2.
proc budget::python {args} {
    variable root
    variable python
    if {![file executable $python]} { error "no Python environment at $python (run make venv)" }
    set here [pwd]
    cd $root
    set status [catch {exec $python {*}$args 2>@1} output options]
    cd $here
    if {$status} {
        set code 1
        lassign [dict get $options -errorcode] kind pid exit
        if {$kind eq "CHILDSTATUS"} { set code $exit }
        set lines [lsearch -all -inline -not [split [string trim $output] \n] "child process exited abnormally"]
        puts stderr "make budget: [lindex $lines end]"
        exit $code
    }
    return $output
}

lassign $argv corner taps
if {$corner eq "" || [llength $argv] > 2} {
    puts stderr "usage: budget.tcl CORNER \[TAPS\]"
    exit 2
}

if {$taps ne ""} { budget::python -m model.budget --check --taps=$taps }
if {[catch {
    set header [spice::header $corner]
    set folder [spice::folder budget/$corner]
    foreach name {blocks.json sequences.txt budget.png model_bits.txt} {
        file delete -force [file join $folder $name]
    }
    spice::spit [file join $folder header.spice] $header
    spice::netlist [file join $folder cells.spice]

    # Without taps the choice takes the model bench's rule, with a near-tie broken on its PRBS7 bits
    set choice [list --taps=$taps]
    if {$taps eq ""} {
        set bits_file [file join $folder model_bits.txt]
        model::write_bits $bits_file
        set choice [list --choose --bits $bits_file --history $model::history_bits --compare $model::compare_bits]
    }
} message]} {
    puts stderr "make budget: $message"
    exit 1
}

puts [budget::python -m model.blocks --header [file join $folder header.spice] \
          --netlist [file join $folder cells.spice] --folder $folder]
puts [budget::python -m model.budget --blocks [file join $folder blocks.json] {*}$choice \
          --sequences [file join $folder sequences.txt] --plot [file join $folder budget.png] --lane-check --table]
