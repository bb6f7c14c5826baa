# Live-state check tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass body error} {*}$argv

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root lib hod_live.tcl]
set cases [file join $root tests cases]

# Keep scratch files out of the project
set temporary [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] live_test_[pid]]
file mkdir $temporary
configure -tmpdir $temporary

# A table from the operating point at 0 to end, I1 and I2 from their
# operating-point values to their end values
proc table {i1_op i1_end i2_op i2_end {end 400e-6} {first 0.0}} {
    dict create time [list $first 1e-6 $end] \
        i1 [list $i1_op $i1_op $i1_end] i2 [list $i2_op $i2_op $i2_end]
}

set clean [makeFile "Doing analysis at TEMP = 27.000000\nInitial Transient Solution\n" clean.log]
set fallback [makeFile "Warning: source stepping failed\nTransient op started\nTransient op finished successfully\n" fallback.log]

test live-known "currents that hold give their figures, signed moves in per cent" -body {
    set figures [::hodlive::check [table 2e-9 2.01e-9 15e-9 14.94e-9] $clean]
    lmap name {i1_op_na i2_op_na i1_move_pct i2_move_pct transient_us} {
        format %.4f [dict get $figures $name]
    }
} -result {2.0000 15.0000 0.5000 -0.4000 400.0000}

test live-i1-moved-up "I1 that rose 2% fails" -body {
    ::hodlive::check [table 2e-9 2.04e-9 15e-9 15e-9] $clean
} -returnCodes error -match glob -result {*i1 moved 2.000% *not start from the live state*}

test live-i2-moved-down "I2 that fell 2% fails, whichever current moved" -body {
    ::hodlive::check [table 2e-9 2e-9 15e-9 14.7e-9] $clean
} -returnCodes error -match glob -result {*i2 moved -2.000% *}

test live-both-orders "the same move fails for either current" -body {
    list [catch {::hodlive::check [table 2e-9 2.03e-9 15e-9 15e-9] $clean}] \
        [catch {::hodlive::check [table 2e-9 2e-9 15e-9 15.45e-9] $clean}]
} -result {1 1}

test live-dead "a dead loop's zero current fails" -body {
    ::hodlive::check [table 0.0 0.0 15e-9 15e-9] $clean
} -returnCodes error -match glob -result {*i1 is not a positive current*}

test live-fallback "an operating point that fell back to a transient one fails" -body {
    ::hodlive::check [table 2e-9 2e-9 15e-9 15e-9] $fallback
} -returnCodes error -match glob -result {*fell back to a transient one*}

test live-short "a run that ends too soon after its operating point fails" -body {
    ::hodlive::check [table 2e-9 2e-9 15e-9 15e-9 3e-6] $clean
} -returnCodes error -match glob -result {*too short to tell*}

# A run whose word changes at 60 us: the currents hold until then and move after
set changed [dict create time {0.0 1e-6 60e-6 61e-6 400e-6} \
    i1 {2e-9 2e-9 2e-9 3e-9 3e-9} i2 {15e-9 15e-9 15e-9 12e-9 12e-9}]

test live-until-known "a run whose word changes is compared up to the change" -body {
    set figures [::hodlive::check $changed $clean 60e-6]
    lmap name {i1_move_pct i2_move_pct transient_us} {format %.3f [dict get $figures $name]}
} -result {0.000 0.000 60.000}

test live-until-missed "the same run compared to its end fails" -body {
    ::hodlive::check $changed $clean
} -returnCodes error -match glob -result {*i1 moved 50.000% *}

test live-until-drift "a run that drifts before its word changes fails" -body {
    ::hodlive::check [dict create time {0.0 1e-6 60e-6 61e-6 400e-6} \
        i1 {2e-9 2e-9 2.05e-9 3e-9 3e-9} i2 {15e-9 15e-9 15e-9 12e-9 12e-9}] $clean 60e-6
} -returnCodes error -match glob -result {*i1 moved 2.500% *}

test live-until-short "a change too soon after the operating point fails" -body {
    ::hodlive::check $changed $clean 10e-6
} -returnCodes error -match glob -result {*too short to tell*}

test live-not-op "a table that does not start at the operating point fails" -body {
    ::hodlive::check [table 2e-9 2e-9 15e-9 15e-9 400e-6 1e-9] $clean
} -returnCodes error -match glob -result {*not at the operating point*}

test live-no-column "a table without I2 fails" -body {
    ::hodlive::check [dict create time {0.0 400e-6} i1 {2e-9 2e-9}] $clean
} -returnCodes error -match glob -result {*no column i2*}

test live-garbled "a table that is no dict fails" -body {
    ::hodlive::check "time 0.0 i1" $clean
} -returnCodes error -match glob -result {*no column*}

test live-no-log "a missing log fails" -body {
    ::hodlive::check [table 2e-9 2e-9 15e-9 15e-9] [file join $temporary none.log]
} -returnCodes error -match glob -result {*no readable log*}

test live-probes "both currents are found in a netlist by their schematic devices" -body {
    set probes [::hodlive::probes [file join $root spice hod_gen.spice] [file join $root spice hod_gen.spice] xdut.xcore.xgen]
    join [list [dict get $probes i1] [dict get $probes i2] [dict get $probes save]] |
} -result {(@m.xdut.xcore.xgen.xn1c.msky130_fd_pr__nfet_01v8[id])|(@m.xdut.xcore.xgen.xn2c.msky130_fd_pr__nfet_01v8[id])|@m.xdut.xcore.xgen.xn1c.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xgen.xn2c.msky130_fd_pr__nfet_01v8[id]}

test live-probes-missing "a netlist without the generator fails" -body {
    ::hodlive::probes [file join $root spice hod_gen.spice] [file join $cases probe_extracted.spice] xdut.xcore.xgen
} -returnCodes error -match glob -result {*has no subcircuit hod_gen*}

cleanupTests
file delete -force $temporary
