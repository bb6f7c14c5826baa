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
} -result [list 0 "carry_step_7_pct = 3.0000
carry_step_15_pct = -1.0000
carry_step_23_pct = 1.0000
carry_step_min_pct = -1.0000"]

test carry-post-missing-log "the script fails without a run log" -body {
    lindex [run_carries_post ""] 0
} -result 1

test carry-post-short-log "the script fails on a log short of a word" -body {
    lindex [run_carries_post log_carries_short.txt] 0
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
