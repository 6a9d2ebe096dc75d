# Runs the transistor lane at one corner for signoff (bench lane) and prints its figures.
source [file join [file dirname [info script]] spice.tcl]

set root $spice::root
set python [file join $root build venv bin python]

foreach name {SIGNOFF_CORNER SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists ::env($name)]} {
        puts stderr "lane.tcl runs under signoff (make lane, or signoff sim signoff/soartx.toml lane): $name is not set"
        exit 2
    }
}
set folder $::env(SIGNOFF_DIR)
set vdd $::env(SIGNOFF_VDD)

# SETTINGS
set ui 40e-12
set lead_bits 64                   ;# power-up, bias settling and ISI history ahead of the compared bits
set compare_bits 127
set tail_bits 32
set lane_start 200e-12            ;# first lane word, with the bench clocks
set lane_edge 20e-12
set serial_latency_ui 28           ;# lanes to pads; the tt lane measured 17 UI (latency_ui less the channel)
set taps {3 21 8}
set dcc_code 0
set duty_ps 0

# BITS
# A quarter-rate lead-in, one PRBS7 period and a tail. The lead-in is not PRBS7, so the latency search has one answer.
set prbs [exec $python -m model.prbs [expr {$compare_bits + $tail_bits}]]
set bits [string repeat 1100 [expr {$lead_bits / 4}]]$prbs
set words [expr {([string length $bits] + 15) / 16}]
set bits [string range $bits[string repeat 0 16] 0 [expr {16 * $words - 1}]]
spice::spit [file join $folder sent.txt] $bits\n

# LANE STIMULUS
# Word g carries serial bits 16g to 16g+15, lane j taking bit 16g+j, least significant first.
set word_time [expr {16 * $ui}]
set lines {}
for {set lane 0} {$lane < 16} {incr lane} {
    set points [list 0 [expr {[string index $bits $lane] ? "{vdd}" : 0}]]
    for {set word 1} {$word < $words} {incr word} {
        set before [string index $bits [expr {16 * ($word - 1) + $lane}]]
        set after [string index $bits [expr {16 * $word + $lane}]]
        if {$before eq $after} continue
        set time [expr {$lane_start + $word * $word_time}]
        lappend points [format %.4e $time] [expr {$before ? "{vdd}" : 0}]
        lappend points [format %.4e [expr {$time + $lane_edge}]] [expr {$after ? "{vdd}" : 0}]
    }
    lappend lines "vlane$lane lanein$lane 0 pwl([join $points { }])"
    lappend lines "xlanebuf$lane lanein$lane vddb 0 l$lane BUFx2_ASAP7_75t_R"
}

# CODES
proc level {bit} { return [expr {$bit ? "{vdd}" : 0}] }
lassign $taps pre main post
set enables {}
foreach {name count width} [list pre $pre 2 main $main 5 post $post 4] {
    for {set bit 0} {$bit < $width} {incr bit} {
        lappend lines "v${name}$bit $name$bit 0 [level [expr {($count >> $bit) & 1}]]"
    }
}
for {set bit 0} {$bit < 7} {incr bit} {
    lappend lines "vdc$bit dc$bit 0 [level [expr {(($dcc_code & 127) >> $bit) & 1}]]"
}
for {set bit 0} {$bit < 6} {incr bit} { lappend lines "vdt$bit dt$bit 0 0" }
lappend lines "vden den 0 {vdd}" "vdswap dswap 0 0" "vdcal dcal 0 0" ".param duty_ps=$duty_ps"

# RUN LENGTH
# The last compared bit leaves the pads serial_latency_ui after it entered, and crosses the channel.
set channel_delay [exec $python -m model.channel --delay channel14]
set tstop [expr {$lane_start + ($lead_bits + $compare_bits + $serial_latency_ui + 4) * $ui + $channel_delay}]
lappend lines ".tran 1p [format %.4e $tstop] 0 1p uic"
lappend lines ".control" "run" "let tran_end = time\[length(time)-1\]" "print tran_end" \
    "wrdata wave.txt v(farp) v(farn) i(vsense)" ".endc"
spice::spit [file join $folder stimulus.inc] [join $lines \n]\n

# DECK
set deck [string map [list {$ROOT} $root] [spice::slurp [file join $root benches lane.sp]]]
file copy -force $::env(SIGNOFF_HEADER) [file join $folder header.spice]
file copy -force $::env(SIGNOFF_NETLIST) [file join $folder cells.spice]
spice::spit [file join $folder lane.sp] $deck
if {[catch {spice::run_in $folder lane.sp $tstop} log]} { puts stderr $log; exit 1 }

# FIGURES
puts "run_ns = [format %.3f [expr {$tstop * 1e9}]]"
puts "duty_ps = $duty_ps"
set status [catch {exec $python -m model.lane_measure --wave [file join $folder wave.txt] \
    --sent [file join $folder sent.txt] --ui $ui --vdd $vdd --history $lead_bits --compare $compare_bits \
    --start-ns [expr {$lane_start * 1e9}] --min-latency 10 --max-latency 200 --plot [file join $folder eye.png]} result]
puts $result
if {$status} { exit 1 }
