# Power bench post script tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass body error} {*}$argv

set root [file normalize [file join [file dirname [info script]] .. ..]]
set post [file join $root benches power_post.tcl]
set scratch [file join /tmp hodtherm_power_[pid]]
file mkdir $scratch

# Write a power run's table

# The deck's start at 120 us; 0.3 uW idle (logic 4 nW), 5 uW of which 1 uW
# logic while converting, 0.2 uW once ready is high. A 1 us fast clock and a
# 20 us slow clock run from start; ready rises at ready_time with the code
# set from start on.
proc power_table {name ready_time code {garble 0}} {
    set dir [file join $::scratch $name]
    file mkdir $dir
    set columns [list time power logic ready clk_fast clk_slow]
    for {set bit 0} {$bit < 14} {incr bit} {
        lappend columns code$bit
    }
    set start 120e-6
    set channel [open [file join $dir power.txt] w]
    puts $channel [join $columns " "]
    set step 10e-9
    set stop [expr {$ready_time + 40e-6}]
    for {set index 0} {$index * $step <= $stop} {incr index} {
        set time [expr {$index * $step}]
        if {$time < $start} {
            set power 0.3e-6
            set logic 4e-9
        } elseif {$time < $ready_time} {
            set power 5e-6
            set logic 1e-6
        } else {
            set power 0.2e-6
            set logic 4e-9
        }
        set running [expr {$time >= $start && $time < $ready_time}]
        set row [list $time $power $logic [expr {$time >= $ready_time ? 1.8 : 0.0}] \
            [expr {$running ? [square $time 1e-6] : 0.0}] \
            [expr {$running ? [square $time 20e-6] : 0.0}]]
        for {set bit 0} {$bit < 14} {incr bit} {
            lappend row [expr {(($code >> $bit) & 1) ? 1.8 : 0.0}]
        }
        if {$garble && $index == 1000} {
            lset row 1 five
        }
        puts $channel [join $row " "]
    }
    close $channel
    return $dir
}

proc square {time period} {
    set position [expr {fmod($time / $period + 0.75, 1.0)}]
    return [expr {$position < 0.5 ? 1.8 : 0.0}]
}

proc run_post {dir} {
    set ::env(SIGNOFF_DIR) $dir
    return [exec [info nameofexecutable] $::post 2>@1]
}

proc figure {text name} {
    if {![regexp -line "^$name = (\\S+)$" $text -> value]} {
        return none
    }
    return $value
}

# Within 1% (or 0.02 of a count) of the expected figure: the windows'
# averages take half a table step of the next window at their ends
proc near {value expected} {
    if {$value eq "none"} {
        return none
    }
    set tolerance [expr {max(abs($expected) * 0.01, 0.02)}]
    return [expr {abs($value - $expected) <= $tolerance ? "ok" : "$value, not $expected"}]
}

# Known answers

test power-known "each window's average and the code against N x T_slow/T_fast" -body {
    set text [run_post [power_table known 400e-6 160]]
    lmap {name expected} {idle_uw 0.3 logic_static_uw 0.004 ready_uw 0.2 power_uw 5 logic_uw 1
                          code 160 expected_code 160 code_error_counts 0} {
        near [figure $text $name] $expected
    }
} -result {ok ok ok ok ok ok ok ok}

test power-wrong-code "a code the clocks do not give shows as its error" -body {
    set text [run_post [power_table wrong 400e-6 16383]]
    list [near [figure $text power_uw] 5] [near [figure $text code_error_counts] 16223]
} -result {ok ok}

test power-broken "a conversion that ended early prints idle and ready power, no conversion power" -body {
    set text [run_post [power_table broken 150e-6 100]]
    list [near [figure $text idle_uw] 0.3] [near [figure $text ready_uw] 0.2] [figure $text power_uw] \
        [figure $text code_error_counts] [string match "*conversion is broken*" $text]
} -result {ok ok none none 1}

# Bad input

test power-missing "a run with no table fails" -body {
    file mkdir [file join $scratch empty]
    run_post [file join $scratch empty]
} -returnCodes error -match glob -result {*power.txt*}

test power-garbled "a table with a value that is no number fails" -body {
    run_post [power_table garbled 400e-6 160 1]
} -returnCodes error -match glob -result {*five*}

cleanupTests
file delete -force $scratch
