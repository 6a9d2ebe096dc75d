set root [file normalize [file join [file dirname [info script]] ..]]
set python [file join $root build venv bin python]
cd $root

if {[info exists ::env(SIGNOFF_DIR)]} {
    set folder [file normalize $::env(SIGNOFF_DIR)]
} else {
    set folder [file join $root build run logic]
}
file mkdir $folder

proc fail {message} {
    puts stderr "logic bench: $message"
    exit 1
}

proc figure {text name} {
    if {![regexp -line "^$name = (\[0-9\]+)\$" $text -> value]} {
        fail "no '$name' in the output"
    }
    return $value
}

# DUTY PARAMETERS
# Under signoff the block benches run at this corner and give the model its parameters. Outside it a
# blocks file can be named, such as the typed case tests/cases/duty_tt.json.
if {[llength $argv] == 2 && [lindex $argv 0] eq "--blocks"} {
    set blocks [file normalize [lindex $argv 1]]
    if {![file readable $blocks]} { fail "missing $blocks" }
} elseif {[llength $argv] == 0 && [info exists ::env(SIGNOFF_HEADER)] && [info exists ::env(SIGNOFF_NETLIST)]} {
    set blocks_folder [file join $folder blocks]
    file mkdir $blocks_folder
    if {[catch {exec $python -m model.blocks --header $::env(SIGNOFF_HEADER) --netlist $::env(SIGNOFF_NETLIST) \
            --folder $blocks_folder 2>@ stderr} message]} {
        fail "model.blocks failed: $message"
    }
    set blocks [file join $blocks_folder blocks.json]
} else {
    fail "run under signoff (make logic), or as tclsh benches/logic.tcl --blocks FILE"
}

# ICARUS RESET TEST
# vvp exits 1 through \$fatal when it finds unknown outputs; the count it printed is still the figure.
set rtl [lsort [glob -directory [file join $root rtl] *.sv]]
set image [file join $folder reset_test.vvp]
if {[catch {exec iverilog -g2012 -o $image [file join $root benches logic reset_test.sv] {*}$rtl} message]} {
    fail "iverilog failed on the reset test: $message"
}
catch {exec vvp -n $image} reset_log
set unknown [figure $reset_log reset_unknown_outputs]

# COCOTB CASES
if {[catch {exec $python [file join $root benches logic run.py] --blocks $blocks \
        --folder [file join $folder cocotb] 2>@ stderr} cases_log]} {
    fail "cocotb bench did not run: $cases_log"
}
set cases [figure $cases_log cases]
set failures [figure $cases_log failures]

puts "failures = $failures"
puts "cases = $cases"
puts "reset_unknown_outputs = $unknown"
