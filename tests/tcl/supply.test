# Supply bench post tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass body error} {*}$argv

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root benches supply_post.tcl]
set work [file join /tmp hodtherm_supply_[pid]]
file mkdir $work

# Write a table of two square clocks

# The fast clock runs at fast_early until the slow clock's second rising edge
# after the 2 us enable, then at fast_late; the slow clock at slow
# throughout, rising first at 3 us. Samples every 25 ns with square edges.
proc clock_table {path swing slow_period fast_early fast_late stop} {
    set channel [open $path w]
    puts $channel "time clk_fast clk_slow"
    set fast_phase 0.0
    set last 0.0
    for {set index 0} {$index * 25e-9 <= $stop} {incr index} {
        set time [expr {$index * 25e-9}]
        set period [expr {$time < 3e-6 + $slow_period ? $fast_early : $fast_late}]
        set fast_phase [expr {$fast_phase + ($time - $last) / $period}]
        set last $time
        set fast [expr {fmod($fast_phase, 1.0) < 0.5 ? $swing : 0.0}]
        set slow [expr {$time >= 3e-6 && fmod(($time - 3e-6) / $slow_period, 1.0) < 0.5 ? $swing : 0.0}]
        puts $channel [format "%.9e %.4f %.4f" $time $fast $slow]
    }
    close $channel
}

clock_table [file join $work settling.txt] 1.62 20e-6 1.25e-6 1e-6 250e-6
clock_table [file join $work short.txt] 1.62 20e-6 1e-6 1e-6 120e-6

# Period ratio

test ratio-known "the ratio after the skipped periods, not the first periods'" -body {
    set ratio [::supplypost::period_ratio [file join $work settling.txt] 1.62]
    format %.1f $ratio
} -result {20.0}

test ratio-short "a run with too few slow edges after the skipped periods fails" -body {
    ::supplypost::period_ratio [file join $work short.txt] 1.62
} -returnCodes error -match glob -result {*only * slow edges after the 2 skipped periods*}

test ratio-no-clock "a table without the slow clock fails" -setup {
    set path [file join $work no_slow.txt]
    set channel [open $path w]
    puts $channel "time clk_fast
0 0
1e-6 1.62"
    close $channel
} -body {
    ::supplypost::period_ratio $path 1.62
} -returnCodes error -match glob -result {*column clk_slow is missing*}

test ratio-missing "a missing table fails" -body {
    ::supplypost::period_ratio [file join $work no_such_table.txt] 1.62
} -returnCodes error -match glob -result {*}

test ratio-garbled "a garbled table fails" -setup {
    set path [file join $work garbled.txt]
    set channel [open $path w]
    puts $channel "time clk_fast clk_slow\n0 0 0\n1e-9 x 0"
    close $channel
} -body {
    ::supplypost::period_ratio $path 1.62
} -returnCodes error -match glob -result {*}

# First periods against the settled ratio

test first-known "the first period at a fast period 25% long reads -20%, the later ones 0% (to the table's 25 ns grid)" -body {
    lmap change [::supplypost::first_periods_pct [file join $work settling.txt] 1.62 \
        [::hodmeas::read_table [file join $work settling.txt]]] {expr {round($change)}}
} -result {-20 0 0}

test first-sign "a first period whose fast ring runs fast reads a positive change" -body {
    set path [file join $work fast_first.txt]
    clock_table $path 1.62 20e-6 0.8e-6 1e-6 250e-6
    lmap change [::supplypost::first_periods_pct $path 1.62 [::hodmeas::read_table $path]] {expr {round($change)}}
} -result {25 0 0}

test first-short "a run with too few slow edges fails" -body {
    ::supplypost::first_periods_pct [file join $work short.txt] 1.62 \
        [::hodmeas::read_table [file join $work short.txt]]
} -returnCodes error -match glob -result {*only * slow edges after the enable*}

# Largest move

test move-known "spread of the three ratios against the 1.62 V ratio" -body {
    format %.3f [::supplypost::move_pct 18.0 {17.5 18.2}]
} -result {3.889}

test move-either-order "the same move with the other two ratios swapped" -body {
    format %.3f [::supplypost::move_pct 18.0 {18.2 17.5}]
} -result {3.889}

test move-low-extreme "the 1.62 V ratio can be the extreme itself" -body {
    format %.3f [::supplypost::move_pct 17.0 {17.5 17.2}]
} -result {2.941}

cleanupTests
file delete -force $work
