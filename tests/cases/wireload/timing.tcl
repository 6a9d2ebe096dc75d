# Stands in for benches/timing.tcl: fixed figures, with the ser4 to 4:2 setup short at ss with doubled wires
lassign $argv corner setting
if {[llength $argv] != 2 || $corner ni {tt ss ff} || ![regexp {^wire_scale=(.+)$} $setting -> scale] ||
    ![string is double -strict $scale] || $scale <= 0} {
    puts stderr "timing: usage: tclsh benches/timing.tcl tt|ss|ff wire_scale=X"
    exit 2
}
set setup [expr {$corner eq "ss" && $scale > 1 ? 22.6 : 52.1}]
set misses [expr {$setup < 40 ? 3 : 0}]
puts "gearbox_ser4_setup_ps = 181.2"
puts "gearbox_ser4_setup_margin_ps = 81.2"
puts "gearbox_ser4_hold_ps = 12.5"
puts "ser4_to_42_setup_ps = $setup"
puts "ser4_to_42_setup_margin_ps = [expr {$setup - 40}]"
puts "ser4_to_42_hold_ps = 96.4"
puts "ser4_to_42_hold_margin_ps = 76.4"
puts "tap_sample_offset_ps = -6.5"
puts "tap_sample_offset_margin_ps = 13.5"
puts "selector_quiet_ps = 8.25"
puts "selector_quiet_margin_ps = 8.25"
puts "word_errors = 0"
puts "capture_misses = $misses"
