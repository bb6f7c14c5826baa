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
