# Flow report reader tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass body error} {*}$argv

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root lib hod_flow.tcl]
set cases [file join $root tests cases]

proc case {name} {
    return [file join $::cases $name]
}

# Read one corner's timing

test timing-known "reads the corner and both worst slacks of a report" -body {
    set timing [::hodflow::timing [case flow_timing_good.txt]]
    list [dict get $timing corner] [dict get $timing setup] [dict get $timing hold]
} -result {slow 7.7125 0.2727}

test timing-negative "a negative slack keeps its sign" -body {
    set timing [::hodflow::timing [case flow_timing_negative.txt]]
    list [dict get $timing setup] [dict get $timing hold]
} -result {3.5 -0.042}

test timing-garbled "a slack that is no number fails" -body {
    ::hodflow::timing [case flow_timing_garbled.txt]
} -returnCodes error -match glob -result {*not a number*}

test timing-truncated "a report that stops early fails" -body {
    ::hodflow::timing [case flow_timing_truncated.txt]
} -returnCodes error -match glob -result {*ends before its last line*}

test timing-warnings "a setup check with warnings fails" -body {
    ::hodflow::timing [case flow_timing_warnings.txt]
} -returnCodes error -match glob -result {*setup check*is warnings*}

test timing-tool-error "a tool error in the report fails" -body {
    ::hodflow::timing [case flow_timing_error.txt]
} -returnCodes error -match glob -result {*tool error*}

test timing-no-hold "a report without the hold slack fails" -body {
    ::hodflow::timing [case flow_timing_no_hold.txt]
} -returnCodes error -match glob -result {*hold is missing*}

test timing-twice "a slack given twice fails" -body {
    ::hodflow::timing [case flow_timing_twice.txt]
} -returnCodes error -match glob -result {*more than once*}

test timing-missing "a missing report fails" -body {
    ::hodflow::timing [case flow_timing_absent.txt]
} -returnCodes error -match glob -result {*no readable report*}

# Worst of both corners

test worst-either-order "the least slack is found in either order" -body {
    set slow [::hodflow::timing [case flow_timing_good.txt]]
    set fast [::hodflow::timing [case flow_timing_fast.txt]]
    list [::hodflow::worst [list $slow $fast] setup] [::hodflow::worst [list $fast $slow] setup] \
        [::hodflow::worst [list $slow $fast] hold] [::hodflow::worst [list $fast $slow] hold]
} -result {{slow 7.7125} {slow 7.7125} {fast 0.1403} {fast 0.1403}}

test worst-negative "a negative slack is the worst" -body {
    set slow [::hodflow::timing [case flow_timing_good.txt]]
    set fast [::hodflow::timing [case flow_timing_negative.txt]]
    ::hodflow::worst [list $slow $fast] hold
} -result {fast -0.042}

test worst-empty "no corners fail" -body {
    ::hodflow::worst {} setup
} -returnCodes error -match glob -result {*no corners*}

# Read the derate

test derate-known "5% early and late" -body {
    format %.2f [::hodflow::derate_pct [case flow_derate_good.sdc]]
} -result {5.00}

test derate-smaller-either-side "the smaller of early and late, whichever it is" -body {
    list [format %.2f [::hodflow::derate_pct [case flow_derate_early_small.sdc]]] \
        [format %.2f [::hodflow::derate_pct [case flow_derate_late_small.sdc]]]
} -result {3.00 3.00}

test derate-no-early "a missing early derate fails" -body {
    ::hodflow::derate_pct [case flow_derate_no_early.sdc]
} -returnCodes error -match glob -result {*no early derate*}

test derate-partial "a derate on cell delays alone is not taken for all" -body {
    ::hodflow::derate_pct [case flow_derate_cells_only.sdc]
} -returnCodes error -match glob -result {*derate not read*}

test derate-garbled "a garbled factor fails" -body {
    ::hodflow::derate_pct [case flow_derate_garbled.sdc]
} -returnCodes error -match glob -result {*not a number*}

test derate-missing "missing constraints fail" -body {
    ::hodflow::derate_pct [case flow_derate_absent.sdc]
} -returnCodes error -match glob -result {*no readable report*}

# Count violations

test violations-clean "a clean route counts none" -body {
    ::hodflow::violations [case flow_route_good.json] [case flow_finish_good.json]
} -result {route_drc 0 antenna_nets 0 max_slew 0 max_capacitance 0 max_fanout 0 total 0}

test violations-known "every count is read and summed" -body {
    ::hodflow::violations [case flow_route_drc.json] [case flow_finish_slew.json]
} -result {route_drc 3 antenna_nets 2 max_slew 4 max_capacitance 0 max_fanout 1 total 10}

test violations-fraction "a count that is not whole fails" -body {
    ::hodflow::violations [case flow_route_fraction.json] [case flow_finish_good.json]
} -returnCodes error -match glob -result {*not a count*}

test violations-missing-key "a missing count fails" -body {
    ::hodflow::violations [case flow_route_no_drc.json] [case flow_finish_good.json]
} -returnCodes error -match glob -result {*drc_errors is missing*}

test violations-garbled "metrics that are no JSON fail" -body {
    ::hodflow::violations [case flow_route_garbled.json] [case flow_finish_good.json]
} -returnCodes error -match glob -result {*not JSON*}

test violations-text "a count given as text fails" -body {
    ::hodflow::violations [case flow_route_good.json] [case flow_finish_text.json]
} -returnCodes error -match glob -result {*not a number*}

test violations-missing-file "missing metrics fail" -body {
    ::hodflow::violations [case flow_route_absent.json] [case flow_finish_good.json]
} -returnCodes error -match glob -result {*no readable report*}

cleanupTests
