# Hodtherm ring bench: frequency

source [file join [file dirname [info script]] .. lib hod_ring.tcl]

# Usage: tclsh benches/ring_freq_post.tcl SKIP CYCLES
if {[llength $argv] != 2} {
    error "ring_freq_post: give the start-up periods to skip and the periods to time"
}
lassign $argv skip cycles
foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($name)]} {
        error "ring_freq_post: $name is not set"
    }
}
set result [::hodring::measure [file join $env(SIGNOFF_DIR) ring.txt] $env(SIGNOFF_VDD) $skip $cycles]
puts "f_mhz = [format %.6g [dict get $result f_mhz]]"
puts "swing_v = [format %.4f [dict get $result swing_v]]"
puts "clk_edges = [dict get $result clk_edges]"
