# Conversion judgement tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass body error} {*}$argv

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root lib hod_conversion.tcl]
set cases [file join $root tests cases]
set scratch [file join /tmp hodtherm_conversion_[pid]]
file mkdir $scratch

# Write a conversion table

# Square clocks of the given periods (1 ns edges, rising at whole periods plus
# a phase), ready rising at ready_time, and the code bits set from start on.
proc conversion_table {fast_period slow_period ready_time code {drop {}}} {
    set columns [list time clk_fast clk_slow ready]
    for {set bit 0} {$bit < 14} {incr bit} {
        lappend columns code$bit
    }
    set columns [lmap name $columns {expr {$name eq $drop ? [continue] : $name}}]
    set path [file join $::scratch conversion_[incr ::table_count].txt]
    set channel [open $path w]
    puts $channel [join $columns " "]
    set step 2e-9
    set stop [expr {$ready_time + 3e-6}]
    for {set index 0} {$index * $step <= $stop} {incr index} {
        set time [expr {$index * $step}]
        set row {}
        foreach name $columns {
            switch -glob -- $name {
                time {lappend row $time}
                clk_fast {lappend row [square $time $fast_period 0.1]}
                clk_slow {lappend row [square $time $slow_period 0.3]}
                ready {lappend row [expr {$time >= $ready_time ? 1.8 : 0.0}]}
                code* {
                    set bit [string range $name 4 end]
                    lappend row [expr {(($code >> $bit) & 1) ? 1.8 : 0.0}]
                }
            }
        }
        puts $channel [join $row " "]
    }
    close $channel
    return $path
}

proc square {time period phase} {
    set position [expr {fmod($time / $period + 1.0 - $phase, 1.0)}]
    return [expr {$position < 0.5 ? 1.8 : 0.0}]
}

# Known answers

test judge-known "code and N x T_slow / T_fast of known clocks" -body {
    set path [conversion_table 100e-9 1.7e-6 30e-6 136]
    set result [::hodconv::judge $path 8 2e-6]
    list [dict get $result code] [format %.2f [dict get $result expected]] \
        [format %.2f [dict get $result error]] [format %.3g [dict get $result fast_period]]
} -result {136 136.00 0.00 1e-07}

test judge-factor-two "a fast clock of half the period doubles the expected code" -body {
    set path [conversion_table 50e-9 1.7e-6 30e-6 136]
    set result [::hodconv::judge $path 8 2e-6]
    list [format %.2f [dict get $result expected]] [format %.2f [dict get $result error]]
} -result {272.00 136.00}

test judge-no-ready "a conversion whose ready never rises fails" -body {
    set path [conversion_table 100e-9 1.7e-6 30e-6 136]
    ::hodconv::judge $path 8 40e-6
} -returnCodes error -match glob -result {*ready never rose*}

test judge-missing-column "a table without a code bit fails" -body {
    set path [conversion_table 100e-9 1.7e-6 30e-6 136 code7]
    ::hodconv::judge $path 8 2e-6
} -returnCodes error -match glob -result {*code7 is missing*}

test judge-garbled "a garbled table fails" -body {
    ::hodconv::judge [file join $cases wrdata_not_number.txt] 8 2e-6
} -returnCodes error -match glob -result {*not a number*}

file delete -force $scratch
cleanupTests
