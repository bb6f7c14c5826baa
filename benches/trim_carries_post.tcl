# Hodtherm trim carries bench: steps

source [file join [file dirname [info script]] .. lib hod_log.tcl]
source [file join [file dirname [info script]] .. lib hod_live.tcl]

# Lower word of each major carry
set carries {7 15 23}

set log [expr {$argc > 0 ? [lindex $argv 0] : [file join $env(SIGNOFF_DIR) run.log]}]
set steps [::hodlog::carry_steps $log $carries]

# Refuse runs that did not start from the live state
set words {}
foreach word $carries {
    lappend words $word [expr {$word + 1}]
}
puts "live_move_pct = [format %.4f [::hodlive::check_log $log $words word]]"
foreach word $carries {
    puts "carry_step_${word}_pct = [format %.4f [dict get $steps $word]]"
}
puts "carry_step_min_pct = [format %.4f [::hodmeas::worst_min [dict values $steps]]]"
