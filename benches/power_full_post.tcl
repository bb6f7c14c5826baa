# Hodtherm power bench, the whole conversion in one deck: average supply
# power in three windows (benches/power_full.sp, run by benches/power.tcl)

source [file join [file dirname [info script]] .. lib hod_log.tcl]
source [file join [file dirname [info script]] .. lib hod_conversion.tcl]

# Start rises at 120 us, as the deck sets it
set start 120e-6
set path [file join $env(SIGNOFF_DIR) power.txt]

set table [::hodmeas::read_table $path]
set times [dict get $table time]
set power [dict get $table power]
set logic [dict get $table logic]
set ready [dict get $table ready]

# Find ready
set rises [::hodmeas::crossings $times $ready 0.9 rise]
if {[llength $rises] == 0} {
    error "power: ready never rose"
}
set ready_time [lindex $rises 0]
if {$ready_time <= $start} {
    error "power: ready rose at $ready_time s, before start"
}

# Average each window
# The idle window has the rings stopped and start low, so the logic's share
# there is its static current: no clock edge reaches it.
set idle_from [expr {$start - 40e-6}]
set idle [::hodlog::average $times $power $idle_from $start]
set logic_static [::hodlog::average $times $logic $idle_from $start]
set converting [::hodlog::average $times $power $start $ready_time]
set logic_converting [::hodlog::average $times $logic $start $ready_time]
set done [::hodlog::average $times $power [expr {$ready_time + 10e-6}] [expr {$ready_time + 35e-6}]]
puts "idle_uw = [format %.4f [expr {$idle * 1e6}]]"
puts "logic_static_uw = [format %.5f [expr {$logic_static * 1e6}]]"
puts "ready_uw = [format %.4f [expr {$done * 1e6}]]"

# Check the counted code
# N=8; the code is read 0.5 us after ready and set against N x T_slow/T_fast
# of this run's own clocks. A conversion that ended before its window was
# counted is no conversion: its average is not printed as conversion power,
# so the power and power_code rows read no value. The idle and ready-high
# windows hold no conversion and stand either way.
if {[catch {::hodconv::judge $path 8 $start} result]} {
    puts "power: the conversion is broken, so its power is not printed: $result"
    exit 0
}
puts "power_uw = [format %.4f [expr {$converting * 1e6}]]"
puts "logic_uw = [format %.4f [expr {$logic_converting * 1e6}]]"
puts "code = [dict get $result code]"
puts "expected_code = [format %.3f [dict get $result expected]]"
puts "code_error_counts = [format %.3f [dict get $result error]]"
puts "f_fast_mhz = [format %.4f [expr {1e-6 / [dict get $result fast_period]}]]"
puts "f_slow_khz = [format %.4f [expr {1e-3 / [dict get $result slow_period]}]]"
