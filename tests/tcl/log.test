# Run-log figure tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass body error} {*}$argv

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root lib hod_log.tcl]
set cases [file join $root tests cases]

# Read figures

test figures-known "reads the figures asked for and no others" -body {
    set figures [::hodlog::figures [file join $cases log_good.txt] {rho_0 rho_35}]
    list [dict get $figures rho_0] [dict get $figures rho_35] [dict size $figures]
} -result {12.5 9.0 2}

test figures-missing-name "a name the log lacks fails" -body {
    ::hodlog::figures [file join $cases log_good.txt] {rho_70}
} -returnCodes error -match glob -result {*rho_70 is missing*}

test figures-missing-file "a missing log fails" -body {
    ::hodlog::figures [file join $cases no_such_log.txt] {rho_0}
} -returnCodes error -match glob -result {*cannot read*}

test figures-repeated "a name written twice fails" -body {
    ::hodlog::figures [file join $cases log_repeated.txt] {rho_0}
} -returnCodes error -match glob -result {*more than once*}

test figures-garbled "a value that is no number fails" -body {
    ::hodlog::figures [file join $cases log_garbled.txt] {rho_0}
} -returnCodes error -match glob -result {*not a number*}

# Steps between words

test steps-known "steps of a known sequence, in order, with sign" -body {
    lmap step [::hodlog::steps {10.0 10.4 10.4 10.192}] {format %.2f $step}
} -result {4.00 0.00 -2.00}

test steps-largest-either-order "the largest step is found wherever it stands" -body {
    list [format %.1f [::hodmeas::worst_abs [::hodlog::steps {10 11 11.11}]]] \
        [format %.1f [::hodmeas::worst_abs [::hodlog::steps {10 10.1 11.11}]]]
} -result {10.0 10.0}

test steps-short "one value has no step" -body {
    ::hodlog::steps {10}
} -returnCodes error -match glob -result {*at least 2*}

test steps-garbled "a garbled value fails" -body {
    ::hodlog::steps {10 abc}
} -returnCodes error -match glob -result {*not a number*}

# Steps across carries

proc carry_figures {name} {
    set steps [::hodlog::carry_steps [file join $::cases $name] {7 15 23}]
    lmap word {7 15 23} {format %.2f [dict get $steps $word]}
}

test carry-steps-known "steps across three carries, with sign" -body {
    carry_figures log_carries.txt
} -result {3.00 -1.00 1.00}

test carry-steps-smallest-either-order "the smallest carry step is found wherever it stands" -body {
    list [carry_figures log_carries_reversed.txt] \
        [format %.2f [::hodmeas::worst_min [dict values [::hodlog::carry_steps [file join $cases log_carries.txt] {7 15 23}]]]] \
        [format %.2f [::hodmeas::worst_min [dict values [::hodlog::carry_steps [file join $cases log_carries_reversed.txt] {7 15 23}]]]]
} -result {{-1.00 3.00 5.00} -1.00 -1.00}

test carry-steps-missing-word "a word above a carry missing from the log fails" -body {
    carry_figures log_carries_short.txt
} -returnCodes error -match glob -result {*rho_word24 is missing*}

test carry-steps-garbled "a garbled ratio fails" -body {
    carry_figures log_carries_garbled.txt
} -returnCodes error -match glob -result {*rho_word16 is not a number*}

test carry-steps-bad-word "a carry word that is no whole number fails" -body {
    ::hodlog::carry_steps [file join $cases log_carries.txt] {7 x}
} -returnCodes error -match glob -result {*'x' is not a whole number*}

# Run the carries bench's script on a log

proc run_carries_post {log} {
    set dir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] carries_post_[pid]]
    file delete -force $dir
    file mkdir $dir
    if {$log ne ""} {
        file copy [file join $::cases $log] [file join $dir run.log]
    }
    set status [catch {exec env SIGNOFF_DIR=$dir [info nameofexecutable] \
        [file join $::root benches trim_carries_post.tcl] 2>@1} output]
    file delete -force $dir
    list $status $output
}

test carry-post-known "the script prints each carry step and the smallest" -body {
    run_carries_post log_carries.txt
} -result [list 0 "live_move_pct = 0.0000
carry_step_7_pct = 3.0000
carry_step_15_pct = -1.0000
carry_step_23_pct = 1.0000
carry_step_min_pct = -1.0000"]

test carry-post-drift "the script fails on a current that moved 2% from its operating point" -body {
    run_carries_post log_carries_drift.txt
} -match glob -result {1 *i2_word16 has not settled: 2%*}

test carry-post-missing-log "the script fails without a run log" -body {
    lindex [run_carries_post ""] 0
} -result 1

test carry-post-short-log "the script fails on a log short of a word" -body {
    lindex [run_carries_post log_carries_short.txt] 0
} -result 1

# Steps of the trim array bench

test array-steps-rising "the lvt branch's steps, named by prefix" -body {
    set steps [::hodlog::carry_steps [file join $cases log_array.txt] {1 15} i2_word rising]
    lmap word {1 15} {format %.2f [dict get $steps $word]}
} -result {100.00 6.67}

test array-steps-falling "the svt branch's steps, taken as it falls" -body {
    set steps [::hodlog::carry_steps [file join $cases log_array.txt] {1 15} i1_word falling]
    lmap word {1 15} {format %.2f [dict get $steps $word]}
} -result {3.45 6.67}

test array-steps-bad-sense "a sense other than rising or falling fails" -body {
    ::hodlog::carry_steps [file join $cases log_array.txt] {1} i1_word down
} -returnCodes error -match glob -result {*neither rising nor falling*}

test settled-known "the largest change between the windows, in %" -body {
    format %.4f [::hodlog::settled [file join $cases log_array.txt] {1 2 3 4 7 8 15 16} i2_word i2_early_word 0.05]
} -result 0.0100

test settled-drift "a figure that still moves by 1% fails" -body {
    ::hodlog::settled [file join $cases log_array_drift.txt] {1 16} i2_word i2_early_word 0.05
} -returnCodes error -match glob -result {*i2_word16 has not settled*}

proc run_array_post {log} {
    set dir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] array_post_[pid]]
    file delete -force $dir
    file mkdir $dir
    if {$log ne ""} {
        file copy [file join $::cases $log] [file join $dir run.log]
    }
    set status [catch {exec env SIGNOFF_DIR=$dir [info nameofexecutable] \
        [file join $::root benches trim_array_post.tcl] 2>@1} output]
    file delete -force $dir
    list $status $output
}

proc array_figure {log name} {
    lassign [run_array_post $log] status output
    if {$status != 0} {
        error $output
    }
    regexp -line "^$name = (\\S+)$" $output -> value
    return $value
}

test array-post-known "the script prints the smallest step, here the svt branch's first" -body {
    list [array_figure log_array.txt step_min_pct] [array_figure log_array.txt lvt_step_2_pct] \
        [array_figure log_array.txt svt_step_7_pct]
} -result {3.4483 50.0000 4.3478}

test array-post-lvt-wrong "a misplaced lvt unit turns the 15 to 16 step negative" -body {
    array_figure log_array_lvt_wrong.txt step_min_pct
} -result -6.2500

test array-post-svt-wrong "a misplaced svt unit turns the 1 to 2 step negative" -body {
    array_figure log_array_svt_wrong.txt step_min_pct
} -result -3.3333

test array-post-drift "the script fails on a run that has not settled" -body {
    lindex [run_array_post log_array_drift.txt] 0
} -result 1

test array-post-short-log "the script fails on a log short of a word" -body {
    lindex [run_array_post log_array_short.txt] 0
} -result 1

test array-post-missing-log "the script fails without a run log" -body {
    lindex [run_array_post ""] 0
} -result 1

# Time average

test average-ramp "a ramp averages to its middle, with interpolated ends" -body {
    format %.6f [::hodlog::average {0 1 2 4} {0 1 2 4} 0.5 3]
} -result 1.750000

test average-step "a step weighs each level by its time" -body {
    format %.6f [::hodlog::average {0 1 1 4} {2 2 6 6} 0 4]
} -result 5.000000

test average-outside "a window past the data fails" -body {
    ::hodlog::average {0 1 2} {1 1 1} 0 3
} -returnCodes error -match glob -result {*past the data*}

test average-garbled "a garbled sample fails" -body {
    ::hodlog::average {0 1 2} {1 x 1} 0 2
} -returnCodes error -match glob -result {*not a number*}

cleanupTests
