# Hodtherm gen bench: x and headroom

source [file join [file dirname [info script]] .. lib hod_log.tcl]
source [file join [file dirname [info script]] .. lib hod_live.tcl]

set log [expr {$argc > 0 ? [lindex $argv 0] : [file join $env(SIGNOFF_DIR) run.log]}]
set temps {0 35 70}
set names {}
foreach temp $temps {
    lappend names rho_$temp headroom_$temp
}
set figures [::hodlog::figures $log $names]

# Refuse runs that did not start from the live state
set move [::hodlive::check_log $log [list run {*}[lmap temp $temps {set temp t$temp}]]]
puts "live_move_pct = [format %.4f $move]"

# Fit x and pick the least headroom
set rhos {}
set rooms {}
foreach temp $temps {
    lappend rhos [dict get $figures rho_$temp]
    lappend rooms [dict get $figures headroom_$temp]
}
puts "x = [format %.4f [::hodmeas::fit_x $temps $rhos]]"
puts "headroom = [format %.4f [::hodmeas::worst_min $rooms]]"
