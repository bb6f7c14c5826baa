# Time-step convergence tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass body error} {*}$argv

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root lib hod_step.tcl]

proc run {power logic} {
    return [dict create power_uw $power logic_uw $logic]
}

# Relative change

test change-known "change against the finer figure" -body {
    list [format %.3f [::hodstep::change_pct 2.2 2.0]] [format %.3f [::hodstep::change_pct 1.8 2.0]]
} -result {10.000 10.000}

test change-reference "the finer figure is the reference, in both orders" -body {
    list [format %.3f [::hodstep::change_pct 4.0 2.0]] [format %.3f [::hodstep::change_pct 2.0 4.0]]
} -result {100.000 50.000}

test change-zero "a zero finer figure fails" -body {
    ::hodstep::change_pct 1.0 0.0
} -returnCodes error -match glob -result {*finer figure is zero*}

test change-garbled "a figure that is no number fails" -body {
    ::hodstep::change_pct nan 1.0
} -returnCodes error -match glob -result {*not a number*}

# Settled pair

test settled-known "the first pair under the limit gives its coarser run" -body {
    ::hodstep::settled {40e-9 20e-9 10e-9 5e-9} \
        [list [run 8.0 6.0] [run 4.0 2.2] [run 3.9 2.1] [run 3.85 2.08]] {power_uw logic_uw} 5
} -result 1

test settled-factor-two "a figure that halves with the step has not settled" -body {
    ::hodstep::settled {20e-9 10e-9 5e-9} \
        [list [run 4.0 2.0] [run 2.0 1.0] [run 1.0 0.5]] {power_uw logic_uw} 5
} -result -1

test settled-each-figure "one figure still moving holds the pair back, either figure" -body {
    list [::hodstep::settled {20e-9 10e-9} [list [run 3.0 2.0] [run 3.01 1.5]] {power_uw logic_uw} 5] \
        [::hodstep::settled {20e-9 10e-9} [list [run 3.0 2.0] [run 2.5 2.01]] {power_uw logic_uw} 5] \
        [::hodstep::settled {20e-9 10e-9} [list [run 3.0 2.0] [run 3.01 2.01]] {power_uw logic_uw} 5]
} -result {-1 -1 0}

test settled-edge "a move of exactly the limit has not settled" -body {
    ::hodstep::settled {20e-9 10e-9} [list [run 2.1 1.0] [run 2.0 1.0]] {power_uw} 5
} -result -1

test settled-not-halved "steps that are not halvings fail" -body {
    ::hodstep::settled {20e-9 5e-9} [list [run 3.0 2.0] [run 3.0 2.0]] {power_uw} 5
} -returnCodes error -match glob -result {*not half*}

test settled-missing-figure "a run without a named figure fails" -body {
    ::hodstep::settled {20e-9 10e-9} [list [run 3.0 2.0] [dict create power_uw 3.0]] {power_uw logic_uw} 5
} -returnCodes error -match glob -result {*lacks the figure logic_uw*}

test settled-count "unequal counts of steps and runs fail" -body {
    ::hodstep::settled {20e-9 10e-9 5e-9} [list [run 3.0 2.0] [run 3.0 2.0]] {power_uw} 5
} -returnCodes error -match glob -result {*3 steps against 2 runs*}

cleanupTests
