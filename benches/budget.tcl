#!/usr/bin/env tclsh
# usage: tclsh benches/budget.tcl CORNER [TAPS]
source [file join [file dirname [info script]] spice.tcl]

namespace eval budget {
    variable root $spice::root
    variable python [file join $spice::root build venv bin python]
}

# CELL NETLIST
# Built as signoff builds $SIGNOFF_NETLIST: every cell of [library] from its own schematic, and a kit cell
# taken from the CDL with its device lines renamed to the N prefix that the OSDI models need.
proc budget::library {} {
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

proc budget::from_cdl {path cell} {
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

proc budget::netlist {path} {
    set parts [list "* cells of make budget"]
    foreach {cell source} [budget::library] {
        if {[string match -nocase *.cdl $source]} {
            lappend parts "* $cell" [budget::from_cdl $source $cell]
        } else {
            lappend parts "* $cell" [string trimright [spice::slurp $source]]
        }
    }
    spice::spit $path [join $parts \n]\n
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
    foreach name {blocks.json sequences.txt budget.png} { file delete -force [file join $folder $name] }
    spice::spit [file join $folder header.spice] $header
    budget::netlist [file join $folder cells.spice]
} message]} {
    puts stderr "make budget: $message"
    exit 1
}

puts [budget::python -m model.blocks --header [file join $folder header.spice] \
          --netlist [file join $folder cells.spice] --folder $folder]
set choice [expr {$taps eq "" ? "--choose" : "--taps=$taps"}]
puts [budget::python -m model.budget --blocks [file join $folder blocks.json] $choice \
          --sequences [file join $folder sequences.txt] --plot [file join $folder budget.png] --lane-check --table]
