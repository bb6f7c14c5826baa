# Ring frequency tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass body error} {*}$argv

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root lib hod_ring.tcl]
set scratch [file join /tmp hodtherm_ring_[pid]]
file mkdir $scratch

# Write a ring table

# en rises at enable. Before it the ring rests; after it, op - on is a sine of
# the given periods in turn (the last one repeats), whose positive part lasts
# the share duty of each period, and clk rises once a period at its start.
# Options: clk_divide (one clock edge every N periods), clk_swing, drop (a
# column left out).
proc ring_table {enable periods stop args} {
    set options [dict merge {clk_divide 1 clk_swing 1.8 drop {} duty 0.5} $args]
    set columns [lmap name {time en op on clk} {expr {$name eq [dict get $options drop] ? [continue] : $name}}]
    set path [file join $::scratch ring_[incr ::table_count].txt]
    set channel [open $path w]
    puts $channel [join $columns " "]
    set step 10e-9
    set pi [expr {acos(-1)}]
    set duty [dict get $options duty]
    set start $enable
    set index 0
    set cycle 0
    for {set time 0.0} {$time <= $stop} {set time [expr {[incr index] * $step}]} {
        set period [lindex $periods [expr {min($cycle, [llength $periods] - 1)}]]
        while {$time >= $enable && $time >= $start + $period} {
            set start [expr {$start + $period}]
            incr cycle
            set period [lindex $periods [expr {min($cycle, [llength $periods] - 1)}]]
        }
        if {$time < $enable} {
            lassign {0.0 0.5 1.3 0.0} en op on clk
        } else {
            set phase [expr {($time - $start) / $period}]
            if {$phase < $duty} {
                set wave [expr {sin($pi * $phase / $duty)}]
            } else {
                set wave [expr {-sin($pi * ($phase - $duty) / (1.0 - $duty))}]
            }
            set en 1.8
            set op [expr {0.9 + 0.4 * $wave}]
            set on [expr {0.9 - 0.4 * $wave}]
            set high [expr {$cycle % [dict get $options clk_divide] == 0 && $phase < 0.5}]
            set clk [expr {$high ? [dict get $options clk_swing] : 0.0}]
        }
        set row {}
        foreach name $columns {
            lappend row [set $name]
        }
        puts $channel [join $row " "]
    }
    close $channel
    return $path
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Known answers

test ring-known "a 1 MHz ring reads 1 MHz" -body {
    set result [::hodring::measure [ring_table 1e-6 {1e-6} 12e-6] 1.8 2 5]
    list [near [dict get $result f_mhz] 1.0 0.002] [dict get $result clk_edges] \
        [format %.2f [dict get $result swing_v]]
} -result {1 5 0.80}

test ring-factor-two "a ring of twice the period reads half the frequency" -body {
    set result [::hodring::measure [ring_table 1e-6 {2e-6} 20e-6] 1.8 2 5]
    near [dict get $result f_mhz] 0.5 0.002
} -result 1

test ring-duty "an uneven duty still times rising edge to rising edge" -body {
    set result [::hodring::measure [ring_table 1e-6 {1e-6} 12e-6 duty 0.3] 1.8 2 5]
    near [dict get $result f_mhz] 1.0 0.002
} -result 1

test ring-skip "start-up periods are left out" -body {
    set path [ring_table 1e-6 {0.5e-6 0.5e-6 0.5e-6 1e-6} 12e-6]
    set skipped [dict get [::hodring::measure $path 1.8 3 5] f_mhz]
    set kept [dict get [::hodring::measure $path 1.8 0 5] f_mhz]
    list [near $skipped 1.0 0.002] [expr {$kept > 1.2}]
} -result {1 1}

# Bad runs fail

test ring-clock-lost "a restored clock that misses edges fails" -body {
    ::hodring::measure [ring_table 1e-6 {1e-6} 12e-6 clk_divide 2] 1.8 2 5
} -returnCodes error -match glob -result "*clock rose*"

test ring-clock-small "a restored clock short of full swing fails" -body {
    ::hodring::measure [ring_table 1e-6 {1e-6} 12e-6 clk_swing 1.2] 1.8 2 5
} -returnCodes error -match glob -result "*clock rose*"

test ring-too-short "too few periods after enable fail" -body {
    ::hodring::measure [ring_table 1e-6 {1e-6} 6e-6] 1.8 2 5
} -returnCodes error -match glob -result "*ring periods begin after enable*"

test ring-no-enable "a ring that is never enabled fails" -body {
    ::hodring::measure [ring_table 20e-6 {1e-6} 12e-6] 1.8 2 5
} -returnCodes error -match glob -result "*never rises*"

test ring-missing-column "a table without the clock fails" -body {
    ::hodring::measure [ring_table 1e-6 {1e-6} 12e-6 drop clk] 1.8 2 5
} -returnCodes error -match glob -result "*no column clk*"

test ring-garbled "a garbled table fails" -body {
    set path [file join $scratch garbled.txt]
    set channel [open $path w]
    puts $channel "time en op on clk\n0 0 0.5 1.3 0\n1e-9 0 0.5 x 0"
    close $channel
    ::hodring::measure $path 1.8 2 5
} -returnCodes error -match glob -result "*not a number*"

test ring-missing-file "a missing table fails" -body {
    ::hodring::measure [file join $scratch none.txt] 1.8 2 5
} -returnCodes error -match glob -result "*no readable table*"

file delete -force $scratch
cleanupTests
