# Datasheet plot input tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass body error} {*}$argv

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root scripts datasheet_plots.tcl]
set cases [file join $root tests cases]

# Model sweep

test sweep-known "reads the word, the largest error and each temperature in order" -body {
    set sweep [::sheetplot::model_sweep [file join $cases plot_model_log.txt]]
    set rows [dict get $sweep rows]
    list [dict get $sweep word] [dict get $sweep error_max_c] [llength $rows] \
        [lindex $rows 0] [lindex $rows 7] [lindex $rows end]
} -result {12 0.8 15 {0 9000.0 -0.1} {35 8300.0 -0.8} {70 7600.0 0.1}}

test sweep-missing "a sweep without one temperature's error fails" -body {
    ::sheetplot::model_sweep [file join $cases plot_model_log_short.txt]
} -returnCodes error -match glob -result {*error_c_t70 is missing*}

test sweep-no-log "a corner without its run log fails" -body {
    ::sheetplot::model_sweep [file join $cases no_such_model_log.txt]
} -returnCodes error -match glob -result {*cannot read*}

# Trim curve

test trim-known "reads I2/I1 at all 32 words in word order" -body {
    set rows [::sheetplot::trim_curve [file join $cases plot_trim_log.txt]]
    list [llength $rows] [lindex $rows 0] [lindex $rows 31]
} -result {32 {0 5.0} {31 12.5004}}

test trim-short "a curve that lacks words fails" -body {
    ::sheetplot::trim_curve [file join $cases plot_model_log.txt]
} -returnCodes error -match glob -result {*rho_word0 is missing*}

cleanupTests
