# Hodtherm trim bench: step and reach

source [file join [file dirname [info script]] .. lib hod_log.tcl]
source [file join [file dirname [info script]] .. lib hod_live.tcl]

# I2/I1 at the nominal word 14, tt, 10 degC: a constant of the design
# (trim bench, tt, schematic)
set rho_target 7.9922

# Three times the specification's 3% sigma of I2/I1
set three_sigma 0.09

set log [expr {$argc > 0 ? [lindex $argv 0] : [file join $env(SIGNOFF_DIR) run.log]}]
set names {}
for {set word 0} {$word < 32} {incr word} {
    lappend names rho_word$word
}
set figures [::hodlog::figures $log [concat $names off_lvt_pct off_svt_pct]]
# Refuse runs that did not start from the live state
set words {}
for {set word 0} {$word < 32} {incr word} {
    lappend words $word
}
puts "live_move_pct = [format %.4f [::hodlive::check_log $log $words word]]"

set rhos {}
foreach name $names {
    lappend rhos [dict get $figures $name]
}

# Largest step either way, and the most negative
set steps [::hodlog::steps $rhos]
puts "step_max_pct = [format %.4f [expr {abs([::hodmeas::worst_abs $steps])}]]"
puts "step_min_pct = [format %.4f [::hodmeas::worst_min $steps]]"

# Reach from this corner's ratio, 3 sigma each way
set lowest [lindex $rhos 0]
set highest [lindex $rhos end]
puts "reach_low_pct = [format %.4f [expr {100.0 * ($rho_target / ($lowest * (1 + $three_sigma)) - 1)}]]"
puts "reach_high_pct = [format %.4f [expr {100.0 * ($highest * (1 - $three_sigma) / $rho_target - 1)}]]"

# Larger leak of the two off arrays
puts "off_share_pct = [format %.4f [::hodmeas::worst_max [list [dict get $figures off_lvt_pct] [dict get $figures off_svt_pct]]]]"
