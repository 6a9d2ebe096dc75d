#!/usr/bin/env tclsh
# usage: tclsh benches/ibis.tcl [--jobs N]
source [file join [file dirname [info script]] spice.tcl]

namespace eval ibis {
    variable root $spice::root
    variable python [file join $spice::root build venv bin python]
    variable build [file join $spice::root build ibis]
    variable release [file join $spice::root ibis]
    variable corners {tt ss ff}
    variable running 0
    variable failed {}
    variable queue {}
}

proc ibis::fail {message} {
    puts stderr "make ibis: $message"
    exit 1
}

# CORNER RUNS
# Each corner runs its commands in turn through a pipe, and up to jobs corners run side by side. A corner's
# output goes to its own log, so a failure names the file to read.
proc ibis::start {} {
    variable queue
    variable running
    variable jobs
    while {$running < $jobs && [llength $queue] > 0} {
        set queue [lassign $queue corner]
        ibis::next $corner [ibis::commands $corner]
        incr running
    }
}

proc ibis::commands {corner} {
    variable build
    set folder [file join $build $corner]
    set common [list --header [file join $folder header.spice] --netlist [file join $folder cells.spice] \
                    --folder $folder]
    return [list [list -m model.blocks --driver-only {*}$common] [list -m model.ibis bench {*}$common]]
}

proc ibis::next {corner commands} {
    variable python
    variable build
    variable root
    set log [file join $build $corner run.log]
    set commands [lassign $commands command]
    set here [pwd]
    cd $root
    set pipe [open [list | nice -n 10 $python {*}$command 2>@1] r]
    cd $here
    set handle [open $log a]
    puts $handle "\$ python [join $command]"
    close $handle
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list ibis::collect $corner $pipe $log $commands]
}

proc ibis::collect {corner pipe log commands} {
    variable running
    variable failed
    set text [::read $pipe]
    set handle [open $log a]
    puts -nonewline $handle $text
    close $handle
    if {![eof $pipe]} return
    fconfigure $pipe -blocking 1
    if {[catch {close $pipe}]} {
        lappend failed $corner
        puts stderr "make ibis: the $corner run failed, see $log"
    } elseif {[llength $commands] > 0} {
        ibis::next $corner $commands
        return
    } else {
        puts "make ibis: $corner done"
    }
    incr running -1
    ibis::start
}

# Runs python in the repository and returns its output, or ends the script with its last line.
proc ibis::python {args} {
    variable root
    variable python
    set here [pwd]
    cd $root
    set status [catch {exec $python {*}$args 2>@1} output]
    cd $here
    if {$status} {
        set lines [lsearch -all -inline -not [split [string trim $output] \n] "child process exited abnormally"]
        ibis::fail [lindex $lines end]
    }
    return $output
}

proc ibis::commit {} {
    variable root
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} { ibis::fail "no git commit to name ($commit)" }
    if {[catch {exec git -C $root status --porcelain --untracked-files=no} changes]} {
        ibis::fail "git status failed ($changes)"
    }
    if {[string trim $changes] ne ""} { append commit -dirty }
    return $commit
}

# ARGUMENTS
set ibis::jobs 3
if {[llength $argv] == 2 && [lindex $argv 0] eq "--jobs" && [string is integer -strict [lindex $argv 1]] &&
    [lindex $argv 1] > 0} {
    set ibis::jobs [lindex $argv 1]
} elseif {[llength $argv] != 0} {
    puts stderr "usage: ibis.tcl \[--jobs N\]"
    exit 2
}
if {![file executable $ibis::python]} { ibis::fail "no Python environment at $ibis::python (run make venv)" }

# HEADERS AND CELLS
if {[catch {
    foreach corner $ibis::corners {
        set folder [file join $ibis::build $corner]
        file delete -force $folder
        file mkdir $folder
        spice::spit [file join $folder header.spice] [spice::header $corner]
        spice::netlist [file join $folder cells.spice]
    }
    foreach name {soartx.ibs soartx_tx.ami soartx_tx.so} { file delete -force [file join $ibis::build $name] }
} message]} {
    ibis::fail $message
}

# TRANSISTOR BENCHES
set ibis::queue $ibis::corners
ibis::start
while {$ibis::running > 0} { vwait ibis::running }
if {[llength $ibis::failed] > 0} { ibis::fail "no model written, because the [join $ibis::failed {, }] run failed" }
foreach corner $ibis::corners {
    puts "$corner:"
    foreach line [split [spice::slurp [file join $ibis::build $corner run.log]] \n] {
        if {[regexp {^(c_comp|i_sink|r_leg|rise|fall|v_|cpu)\w* = } $line]} { puts "  $line" }
    }
}

# MODEL FILES
set commit [ibis::commit]
set source "make ibis (tclsh benches/ibis.tcl, then python -m model.ibis write) at commit $commit."
set pairs {}
foreach corner $ibis::corners {
    set folder [file join $ibis::build $corner]
    lappend pairs [file join $folder ibis.json],[file join $folder blocks.json]
}
puts [ibis::python -m model.ibis write --typ [lindex $pairs 0] --min [lindex $pairs 1] --max [lindex $pairs 2] \
          --out $ibis::build --source $source --date [clock format [clock seconds] -format %Y-%m-%d]]

# AMI LIBRARY
set here [pwd]
cd $ibis::root
set status [catch {exec make --no-print-directory ami 2>@1} output]
cd $here
puts [join [lsearch -all -inline -not [split [string trim $output] \n] "child process exited abnormally"] \n]
if {$status} { ibis::fail "make ami failed, so the AMI library is not built; see the lines above" }
set library [file join $ibis::root build ami soartx_tx.so]
if {![file exists $library]} { ibis::fail "make ami left no $library" }
file copy -force $library [file join $ibis::build soartx_tx.so]

# CHECK
puts [ibis::python -m model.ibis check --folder $ibis::build]

# RELEASE COPY
file mkdir $ibis::release
foreach name {soartx.ibs soartx_tx.ami} {
    set text [spice::slurp [file join $ibis::build $name]]
    spice::spit [file join $ibis::release $name] "| Release copy of make ibis at commit $commit\n$text"
}
puts "make ibis: wrote [file join $ibis::build soartx.ibs], soartx_tx.ami and soartx_tx.so, and the release copy in\
      $ibis::release"
