#!/usr/bin/env tclsh
# usage: tclsh benches/block.tcl DECK [CORNER] [name=value ...]
source [file join [file dirname [info script]] spice.tcl]

lassign $argv deck corner
if {$deck eq ""} { puts stderr "usage: block.tcl DECK \[CORNER\] \[param=value ...\]"; exit 2 }
if {$corner eq ""} { set corner tt }
set overrides {}
foreach pair [lrange $argv 2 end] {
    if {![regexp {^(\w+)=(\S+)$} $pair -> key value]} { puts stderr "bad parameter '$pair'"; exit 2 }
    dict set overrides $key $value
}

# temp= replaces the corner's temperature, and folder= names the run folder under build/run.
set temp {}
if {[dict exists $overrides temp]} {
    set temp [dict get $overrides temp]
    dict unset overrides temp
}
set name [file rootname [file tail $deck]]-$corner
if {[dict exists $overrides folder]} {
    set name [dict get $overrides folder]
    dict unset overrides folder
}
set folder [spice::folder $name]
set text [string map [list {$ROOT} $spice::root] [spice::slurp $deck]]

# The title stays the first line, and the corner's header follows it. Parameters given on the command line
# go last, because the last .param wins over a default in the deck.
set lines [split $text \n]
set extra {}
dict for {key value} $overrides { lappend extra ".param $key=$value" }
set body [lrange $lines 1 end]
set end [lsearch -regexp $body {^\s*\.end\s*$}]
if {$end < 0} { set end [llength $body] }
set body [linsert $body $end {*}$extra]
set text [join [concat [list [lindex $lines 0] ".include header.spice"] $body] \n]
set header [spice::header $corner $overrides]
if {$temp ne ""} { regsub -line {^\.temp .*$} $header ".temp $temp" header }
spice::spit [file join $folder header.spice] $header
spice::spit [file join $folder deck.sp] $text

set tstop {}
if {[regexp -nocase -line {^\s*\.?tran\s+\S+\s+(\S+)} $text -> stop]} {
    set tstop [string map {p e-12 n e-9 u e-6 f e-15} $stop]
}
if {[catch {spice::run_in $folder deck.sp $tstop} log]} { puts stderr $log; exit 1 }
dict for {key value} [spice::figures $log] { puts "$key = $value" }
