# Hodtherm trim array bench: steps

source [file join [file dirname [info script]] .. lib hod_log.tcl]

# Lower word of each step that adds a group (2 to 3 adds group 0 to group 1)
set words {1 2 3 7 15}
set read_words {1 2 3 4 7 8 15 16}

# Fail a run that has not settled
set log [file join $env(SIGNOFF_DIR) run.log]
set s1 [::hodlog::settled $log $read_words i1_word i1_early_word 0.05]
set s2 [::hodlog::settled $log $read_words i2_word i2_early_word 0.05]
puts "settle_pct = [format %.4g [expr {max($s1, $s2)}]]"

set lvt [::hodlog::carry_steps $log $words i2_word rising]
set svt [::hodlog::carry_steps $log $words i1_word falling]
foreach word $words {
    puts "lvt_step_${word}_pct = [format %.4f [dict get $lvt $word]]"
    puts "svt_step_${word}_pct = [format %.4f [dict get $svt $word]]"
}
puts "step_min_pct = [format %.4f [::hodmeas::worst_min [concat [dict values $lvt] [dict values $svt]]]]"
