# Hodtherm power bench: average supply power in three windows

source [file join [file dirname [info script]] .. lib hod_log.tcl]

# Start rises at 120 us, as the deck sets it
set start 120e-6

set table [::hodmeas::read_table [file join $env(SIGNOFF_DIR) power.txt]]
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
set idle [::hodlog::average $times $power [expr {$start - 40e-6}] $start]
set converting [::hodlog::average $times $power $start $ready_time]
set done [::hodlog::average $times $power [expr {$ready_time + 10e-6}] [expr {$ready_time + 35e-6}]]
puts "power_uw = [format %.4f [expr {$converting * 1e6}]]"
puts "logic_uw = [format %.4f [expr {[::hodlog::average $times $logic $start $ready_time] * 1e6}]]"
puts "idle_uw = [format %.4f [expr {$idle * 1e6}]]"
puts "ready_uw = [format %.4f [expr {$done * 1e6}]]"
