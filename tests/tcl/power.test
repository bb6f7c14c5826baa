# Power bench tests: the whole-conversion deck's post script, the power
# measurement procedures (lib/hod_power.tcl) and the bench's own figures
# (benches/power.tcl)

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass body error} {*}$argv

set root [file normalize [file join [file dirname [info script]] .. ..]]
set post [file join $root benches power_full_post.tcl]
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

# ---- power measurement procedures ------------------------------------------

source [file join $root lib hod_power.tcl]
source [file join $root benches power.tcl]
set cases [file join $root tests cases]

# A trapezoid clock from low to high: each period rises at a tenth of it,
# in rise seconds, and falls half a period later, in fall seconds
proc trapezoid {period count rise fall low high} {
    set times {}
    set values {}
    for {set cycle 0} {$cycle < $count} {incr cycle} {
        set up [expr {$cycle * $period + 0.1 * $period}]
        set down [expr {$up + 0.5 * $period}]
        lappend times [expr {$cycle * $period}] $up [expr {$up + $rise}] $down [expr {$down + $fall}]
        lappend values $low $low $high $high $low
    }
    lappend times [expr {$count * $period}]
    lappend values $low
    return [list $times $values]
}

proc rounded {values {digits 4}} {
    lmap value $values {format %.${digits}g $value}
}

test power-integral "energy of a constant and a ramp" -body {
    list [::hodpower::integral {0 1 2 3 4} {2 2 2 2 2} 1 3] \
        [::hodpower::integral {0 1 2 3 4} {0 1 2 3 4} 0 2]
} -result {4.0 2.0}

test power-integral-outside "a window past the data fails" -body {
    ::hodpower::integral {0 1 2} {1 1 1} 1 3
} -returnCodes error -match glob -result {*runs past the data*}

test power-real-rate "energy less its static share over the real time, plus static" -body {
    # 10 pJ over 2 us scaled, 1 uW static, 20 us real: 8 pJ / 20 us + 1 uW
    rounded [::hodpower::real_rate 10e-12 1e-6 2e-6 20e-6]
} -result {1.4e-06}

test power-real-rate-swapped "scaled and real times swapped leave less energy than static" -body {
    ::hodpower::real_rate 10e-12 1e-6 20e-6 2e-6
} -returnCodes error -match glob -result {*below its static share*}

test power-real-rate-garbled "a time that is no number fails" -body {
    ::hodpower::real_rate 10e-12 1e-6 two 20e-6
} -returnCodes error -match glob -result {*scaled conversion time is not a number*}

test power-edge-list "crossings of both directions in time order" -body {
    lassign [trapezoid 100e-9 2 2e-9 4e-9 0.1 1.7] times values
    lmap edge [::hodpower::edge_list $times $values 0.9 0 200e-9] {
        list [format %.4g [expr {[lindex $edge 0] * 1e9}]] [lindex $edge 1]
    }
} -result {{11 rise} {62 fall} {111 rise} {162 fall}}

test power-levels "low and high from the middle of each interval" -body {
    lassign [trapezoid 100e-9 3 2e-9 4e-9 0.1 1.7] times values
    rounded [::hodpower::levels $times $values 0.9 0 300e-9]
} -result {0.1 1.7}

test power-levels-flat "a signal with no interval both ways fails" -body {
    ::hodpower::levels {0 1 2 3} {0 0 1.8 1.8} 0.9 0 3
} -returnCodes error -match glob -result {*no high and low interval*}

test power-transitions "10 to 90% of a 2 ns rise and a 4 ns fall" -body {
    lassign [trapezoid 100e-9 3 2e-9 4e-9 0.1 1.7] times values
    set timed [::hodpower::transitions $times $values 0.1 1.7 0 300e-9]
    list [format %.4g [expr {[dict get $timed rise] * 1e9}]] [format %.4g [expr {[dict get $timed fall] * 1e9}]] \
        [dict get $timed rises] [dict get $timed falls]
} -result {1.6 3.2 3 3}

test power-transitions-window "only the edges whose middle lies in the window" -body {
    lassign [trapezoid 100e-9 3 2e-9 4e-9 0.1 1.7] times values
    set timed [::hodpower::transitions $times $values 0.1 1.7 100e-9 200e-9]
    list [dict get $timed rises] [dict get $timed falls]
} -result {1 1}

test power-transitions-short "an edge that stops short of 90% fails" -body {
    # the third rise reaches only 1.0 V
    lassign [trapezoid 100e-9 3 2e-9 4e-9 0.1 1.7] times values
    lset values 12 1.0
    lset values 13 1.0
    ::hodpower::transitions $times $values 0.1 1.7 0 300e-9
} -returnCodes error -match glob -result {*does not pass 10% and 90%*}

test power-thin "a point off the line stays only beyond the tolerance" -body {
    set points {0 0 1 0.505 2 1}
    list [::hodpower::thin $points 0.002] [::hodpower::thin $points 0.01]
} -result {{0 0 1 0.505 2 1} {0 0 2 1}}

# Shapes for the replay: a 2 ns rise, a 4 ns fall
set shapes [dict create rise {-1e-9 0 1e-9 1.8} fall {-2e-9 1.8 2e-9 0}]
set edges {{1e-6 rise} {1.5e-6 fall} {2e-6 rise}}

test power-replay "edges moved to begin + time / factor, drawn with their shapes" -body {
    set points [::hodpower::replay $edges $shapes 0 10e-6 10]
    lmap {time value} $points {list [format %.6g [expr {$time * 1e6}]] $value}
} -result {{0 0} {10.099 0} {10.101 1.8} {10.148 1.8} {10.152 0} {10.199 0} {10.201 1.8}}

test power-replay-factor "half the factor doubles the spacing" -body {
    set points [::hodpower::replay $edges $shapes 0 10e-6 5]
    lmap {time value} $points {format %.6g [expr {$time * 1e6}]}
} -result {0 10.199 10.201 10.298 10.302 10.399 10.401}

test power-replay-overlap "edges too close at the factor fail" -body {
    ::hodpower::replay $edges $shapes 0 10e-6 1000
} -returnCodes error -match glob -result {*overlaps the one before*}

test power-replay-repeat "two rises in a row fail" -body {
    ::hodpower::replay {{1e-6 rise} {2e-6 rise}} $shapes 0 10e-6 10
} -returnCodes error -match glob -result {*two rise edges follow*}

test power-replay-slow "a factor under 1 fails" -body {
    ::hodpower::replay $edges $shapes 0 10e-6 0.5
} -returnCodes error -match glob -result {*under 1*}

test power-pwl "a PWL source with its points" -body {
    ::hodpower::pwl_source vclock clock 0 {0 0 1e-9 1.8}
} -result "vclock clock 0 pwl(\n+ 0 0 1e-09 1.8\n+ )"

test power-pwl-backwards "times that do not rise fail" -body {
    ::hodpower::pwl_source vclock clock 0 {0 0 1e-9 1.8 1e-9 0}
} -returnCodes error -match glob -result {*must rise*}

test power-stage "the transistors that drive the output, nets renamed to ports" -body {
    set stage [::hodpower::output_stage [file join $cases power_restore.spice] hod_restore OUT {VDD VSS} stage]
    list [dict get $stage input] [dict get $stage subckt]
} -result [list sharp [join {
    {.subckt stage VDD VSS IN OUT}
    {xp2 OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26}
    {xn2 VSS IN OUT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42}
    {.ends stage}} \n]]

test power-stage-two-gates "output transistors on two gate nets fail" -body {
    ::hodpower::output_stage [file join $cases power_restore_two_gates.spice] hod_restore OUT {VDD VSS} stage
} -returnCodes error -match glob -result {*gates on sharp and slow*}

test power-stage-other-net "an output transistor that reaches an inner net fails" -body {
    ::hodpower::output_stage [file join $cases power_restore_other_net.spice] hod_restore OUT {VDD VSS} stage
} -returnCodes error -match glob -result {*reaches net tail*}

test power-stage-garbled "a restorer with no output stage fails" -body {
    ::hodpower::output_stage [file join $cases power_restore_garbled.spice] hod_restore OUT {VDD VSS} stage
} -returnCodes error -match glob -result {*no transistor of hod_restore drives out*}

test power-stage-missing "a netlist without the cell fails" -body {
    ::hodpower::output_stage [file join $cases power_restore.spice] hod_ring2 OUT {VDD VSS} stage
} -returnCodes error -match glob -result {*has no subcircuit hod_ring2*}

test power-worst-error "the larger code error, in both orders" -body {
    list [::hodpower::worst_error 0.2 0.8] [::hodpower::worst_error 0.8 0.2]
} -result {1 0}

test power-worst-error-garbled "a code error that is no number fails" -body {
    ::hodpower::worst_error 0.2 nan
} -returnCodes error -match glob -result {*not a number*}

# ---- the bench's own figures -------------------------------------------------

test power-wire-load "the core's wire load on a clock net" -body {
    ::powerbench::wire_load CLK_FAST clk_fast
} -result {cw_clk_fast clk_fast 0 5f}

test power-wire-load-missing "a net with no wire load fails" -body {
    ::powerbench::wire_load NO_SUCH_NET x
} -returnCodes error -match glob -result {*0 wire loads on NO_SUCH_NET*}

test power-stopped "a stopped clock stands near the rail its first edge leaves" -setup {
    set ::powerbench::vdd 1.8
} -body {
    list [::powerbench::check_stopped fast 0.01 $shapes {{1e-6 rise} {2e-6 fall}}] \
        [::powerbench::check_stopped fast 1.79 $shapes {{1e-6 fall} {2e-6 rise}}] \
        [catch {::powerbench::check_stopped fast 0.9 $shapes {{1e-6 rise} {2e-6 fall}}} message] \
        [string match "*stands at 0.9 V before start*" $message] \
        [catch {::powerbench::check_stopped fast 1.79 $shapes {{1e-6 rise} {2e-6 fall}}} message]
} -result {{} {} 1 1 1}

test power-ramps "ramps whose 10-90% times are the rise and fall times, cut into pieces within the segment" -body {
    # a 1 ns and a 2 ns ramp, pieces of at most 1 ns: one piece and two
    set shapes [::hodpower::ramps 0 1.8 0.8e-9 1.6e-9 1e-9]
    list [rounded [dict get $shapes rise]] [rounded [dict get $shapes fall]]
} -result {{-5e-10 0 5e-10 1.8} {-1e-09 1.8 0 0.9 1e-09 0}}

test power-ramps-pieces "a shorter segment cuts the same ramp into more pieces" -body {
    llength [dict get [::hodpower::ramps 0 1.8 1.6e-9 1.6e-9 0.5e-9] rise]
} -result 10

test power-ramps-garbled "levels the wrong way round or a time that is no number fail" -body {
    list [catch {::hodpower::ramps 1.8 0 1e-9 1e-9 1e-9} one] [string match "*not above*" $one] \
        [catch {::hodpower::ramps 0 1.8 fast 1e-9 1e-9} two] [string match "*rise time is not a number*" $two]
} -result {1 1 1 1}

test power-extend "each direction's last edge repeated at the period" -body {
    set edges [::hodpower::extend {{1.0 rise} {1.4 fall} {2.0 rise} {2.4 fall}} 1.0 2.5 5.0]
    lmap edge $edges {list [format %.3g [lindex $edge 0]] [lindex $edge 1]}
} -result {{1 rise} {1.4 fall} {2 rise} {2.4 fall} {3 rise} {3.4 fall} {4 rise} {4.4 fall}}

test power-extend-period "half the period gives twice the edges" -body {
    llength [::hodpower::extend {{1.0 rise} {1.4 fall}} 0.5 1.5 3.0]
} -result 8

test power-extend-garbled "edges out of order, past the known time, or of one direction fail" -body {
    list [catch {::hodpower::extend {{2.0 rise} {1.0 fall}} 1.0 2.5 5.0} one] [string match "*in order*" $one] \
        [catch {::hodpower::extend {{1.0 rise} {3.0 fall}} 1.0 2.5 5.0} two] [string match "*before 2.5*" $two] \
        [catch {::hodpower::extend {{1.0 rise} {2.0 rise}} 1.0 2.5 5.0} three] [string match "*no fall edge*" $three]
} -result {1 1 1 1 1 1}

test power-charge-power "vdd times the charge delivered over the window, over its length" -setup {
    set ::powerbench::vdd 1.8
} -body {
    # the source delivers 2 pC a microsecond from 1 us on: its integral falls
    set times {0 1e-6 2e-6 3e-6}
    set charge {0 0 -2e-12 -4e-12}
    list [rounded [::powerbench::charge_power $times $charge 1e-6 3e-6]] \
        [rounded [::powerbench::charge_power $times $charge 0 1e-6]]
} -result {3.6e-06 0}

# ---- the bench's tables --------------------------------------------------------

# A synthetic conversion as the analog and logic runs write it: start at
# 10 us, a 1 us fast clock and a 10 us slow clock from start (10 ns edges),
# both standing high before start and after ready, ready at 95.2 us with
# code 80 = 8 x 10 us / 1 us. Supply power 0.3 uW before start, 1 uW while
# converting, 0.2 uW after ready, written as the integrated charge of a
# 1.8 V source; the enable input takes 60 fC 0.1 us after start.
proc clock_at {time edges} {
    # edges: {time direction ...} in order; 10 ns ramps centred on each
    set value 1.8
    foreach {edge direction} $edges {
        set from [expr {$edge - 5e-9}]
        set to [expr {$edge + 5e-9}]
        if {$time <= $from} {
            break
        }
        set target [expr {$direction eq "rise" ? 1.8 : 0.0}]
        if {$time >= $to} {
            set value $target
        } else {
            set value [expr {$value + ($target - $value) * ($time - $from) / 10e-9}]
            break
        }
    }
    return $value
}

proc conversion_edges {} {
    set fast {}
    for {set k 0} {$k < 85} {incr k} {
        lappend fast [expr {10.5e-6 + $k * 1e-6}] fall [expr {11.0e-6 + $k * 1e-6}] rise
    }
    set slow {}
    for {set k 0} {$k < 9} {incr k} {
        lappend slow [expr {11e-6 + $k * 10e-6}] fall [expr {16e-6 + $k * 10e-6}] rise
    }
    return [list $fast $slow]
}

proc conversion_power {time} {
    if {$time < 10e-6} {
        return 0.3e-6
    } elseif {$time < 95.2e-6} {
        return 1e-6
    }
    return 0.2e-6
}

# Charge of the supply source: minus the energy so far over 1.8 V
proc conversion_charge {time} {
    set energy [expr {0.3e-6 * min($time, 10e-6)}]
    if {$time > 10e-6} {
        set energy [expr {$energy + 1e-6 * (min($time, 95.2e-6) - 10e-6)}]
    }
    if {$time > 95.2e-6} {
        set energy [expr {$energy + 0.2e-6 * ($time - 95.2e-6)}]
    }
    return [expr {-$energy / 1.8}]
}

# Write the tables of a run into dir, up to stop, one row each step
proc conversion_tables {dir stop {step 20e-9}} {
    file mkdir $dir
    lassign [conversion_edges] fast slow
    set conversion [open [file join $dir conversion.txt] w]
    set power [open [file join $dir power.txt] w]
    set partial [open [file join $dir partial.txt] w]
    set names {time clk_fast clk_slow ready}
    for {set bit 0} {$bit < 14} {incr bit} {
        lappend names code$bit
    }
    puts $conversion [join $names " "]
    puts $power "time core_charge charge clk_fast clk_slow"
    puts $partial "time clk_fast clk_slow fast_p fast_n slow_p slow_n en_charge"
    for {set index 0} {$index * $step <= $stop + 1e-12} {incr index} {
        set time [expr {$index * $step}]
        set clk_fast [clock_at $time $fast]
        set clk_slow [clock_at $time $slow]
        set ready [expr {$time >= 95.2e-6 ? 1.8 : 0.0}]
        set row [list $time $clk_fast $clk_slow $ready]
        for {set bit 0} {$bit < 14} {incr bit} {
            lappend row [expr {$ready > 0 && ((80 >> $bit) & 1) ? 1.8 : 0.0}]
        }
        puts $conversion [join $row " "]
        set charge [conversion_charge $time]
        puts $power [join [list $time $charge $charge $clk_fast $clk_slow] " "]
        set ring [expr {0.9 + 0.5 * sin($time * 2e6)}]
        set en [expr {$time >= 10.1e-6 ? 60e-15 : 0.0}]
        puts $partial [join [list $time $clk_fast $clk_slow $ring [expr {1.8 - $ring}] $ring $ring $en] " "]
    }
    close $conversion
    close $power
    close $partial
    return $dir
}

set tables [conversion_tables [file join $scratch tables] 100e-6]

# Settings of the synthetic conversion
proc conversion_settings {} {
    set ::powerbench::vdd 1.8
    set ::powerbench::start_analog 10e-6
    set ::powerbench::start_logic 10e-6
    set ::powerbench::idle_window 5e-6
    set ::powerbench::ready_window {1e-6 4e-6}
    set ::powerbench::static_window 5e-6
    set ::powerbench::ready_hold 3e-6
    set ::powerbench::enable_window 2e-6
}

test power-partial "periods, edges, the enable load and the edge run's window from the partial table" -setup {
    conversion_settings
} -body {
    set partial [::powerbench::partial_figures [file join $tables partial.txt]]
    list [rounded [dict get $partial period_fast]] [rounded [dict get $partial period_slow]] \
        [rounded [dict get $partial en_load]] [rounded [dict get $partial edge_window]] \
        [dict get $partial stopped_fast] [rounded [lindex [dict get $partial edges_fast] 0 0]] \
        [llength [dict get $partial edges_slow]]
} -result {1e-06 1e-05 3.333e-14 {5.35e-05 6.85e-05 2.5e-06} 1.8 1.05e-05 18}

test power-partial-short "a partial table that ends before the warm-up is over fails" -setup {
    conversion_settings
    set short [conversion_tables [file join $scratch short] 50e-6 100e-9]
} -body {
    ::powerbench::partial_figures [file join $short partial.txt]
} -returnCodes error -match glob -result {*only 4 slow edges after start*}

test power-partial-garbled "a partial table without the enable charge fails" -setup {
    conversion_settings
    set channel [open [file join $tables partial.txt] r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set channel [open [file join $scratch partial_no_en.txt] w]
    foreach line $lines {
        puts $channel [join [lrange [regexp -all -inline {\S+} $line] 0 end-1] " "]
    }
    close $channel
} -body {
    ::powerbench::partial_figures [file join $scratch partial_no_en.txt]
} -returnCodes error -match glob -result {*column en_charge is missing*}

test power-analog "the core's power in its three windows and the code against its clocks" -setup {
    conversion_settings
} -body {
    set analog [::powerbench::analog_figures [file join $tables conversion.txt] [file join $tables power.txt] \
        [dict create stopped_fast 1.8 stopped_slow 1.8]]
    list [rounded [dict get $analog idle]] [rounded [dict get $analog converting]] \
        [rounded [dict get $analog ready_high]] [rounded [dict get $analog ready]] \
        [dict get $analog judged code] [rounded [dict get $analog judged expected]] \
        [dict get $analog edge_count_fast] [dict get $analog edge_count_slow]
} -result {3e-07 1e-06 2e-07 9.519e-05 80 80 85 8}

test power-analog-stops-elsewhere "clocks that stop at another level than before start fail" -setup {
    conversion_settings
} -body {
    ::powerbench::analog_figures [file join $tables conversion.txt] [file join $tables power.txt] \
        [dict create stopped_fast 0.0 stopped_slow 1.8]
} -returnCodes error -match glob -result {*fast clock stops at 1.8 V after ready, not at 0.0 V*}

# The 10 ns ramps sampled every 20 ns read as 40 ns ramps: 32 ns from 10%
# to 90%. Ready is read where it crosses half the supply, halfway between
# two samples, at 95.19 us.
test power-logic "static power, energy to ready and the ready-high power" -setup {
    conversion_settings
} -body {
    set logic [::powerbench::logic_figures [file join $tables conversion.txt] [file join $tables power.txt]]
    list [rounded [dict get $logic static]] [rounded [dict get $logic energy]] \
        [rounded [dict get $logic ready_high]] [dict get $logic judged code] \
        [rounded [dict get $logic transitions_fast rise]] [dict get $logic edge_count_fast]
} -result {3e-07 8.519e-11 2e-07 80 3.2e-08 85}

test power-logic-missing "a logic run without its power table fails" -setup {
    conversion_settings
} -body {
    ::powerbench::logic_figures [file join $tables conversion.txt] [file join $tables nothing.txt]
} -returnCodes error -match glob -result {*no readable table*nothing.txt*}

test power-edges "the restorers' levels and 10-90% times from the edge run's table" -setup {
    conversion_settings
    lassign [trapezoid 100e-9 20 2e-9 4e-9 0.0 1.8] times fast
    lassign [trapezoid 400e-9 5 1e-9 3e-9 0.0 1.8] slow_times slow_values
    set channel [open [file join $scratch edges.txt] w]
    puts $channel "time clk_fast clk_slow"
    # both clocks on the union of their corners
    foreach time [lsort -real -unique [concat $times $slow_times]] {
        puts $channel "$time [::hodpower::value_at $times $fast $time] [::hodpower::value_at $slow_times $slow_values $time]"
    }
    close $channel
} -body {
    set edges [::powerbench::edge_figures [file join $scratch edges.txt] 100e-9]
    list [rounded [dict get $edges levels_fast]] [rounded [dict get $edges transitions_fast rise]] \
        [rounded [dict get $edges transitions_fast fall]] [rounded [dict get $edges transitions_slow rise]] \
        [rounded [dict get $edges transitions_slow fall]]
} -result {{0 1.8} 1.6e-09 3.2e-09 8e-10 2.4e-09}

# Runs as benches/power.tcl measures them: 1 uW of core while converting
# for 20 us, 10 pJ of logic over 2 us scaled with 1 uW static
proc power_runs {analog_error logic_error} {
    set analog [dict create start 120e-6 ready 140e-6 converting 1e-6 idle 0.3e-6 \
        ready_high 0.2e-6 en_load 12e-15 edge_count_fast 22 edge_count_slow 2 \
        time_points 1000 seconds 60 \
        judged [dict create code 100 expected [expr {100 + $analog_error}] error $analog_error \
            fast_period 1e-6 slow_period 25e-6]]
    set edges [dict create time_points 100 seconds 5]
    set logic [dict create start 10e-6 ready 12e-6 static 1e-6 energy 10e-12 ready_high 0.01e-6 \
        edge_count_fast 22 edge_count_slow 2 time_points 2000 seconds 90 \
        judged [dict create code 101 expected [expr {101 - $logic_error}] error $logic_error \
            fast_period 0.1e-6 slow_period 2.5e-6]]
    foreach clock {fast slow} {
        dict set edges levels_$clock {0.001 1.799}
        dict set edges transitions_$clock {rise 0.5e-9 fall 0.4e-9 rises 3 falls 3}
        dict set logic transitions_$clock {rise 0.6e-9 fall 0.45e-9 rises 20 falls 20}
    }
    set partial [dict create en_load 12e-15]
    dict set edges r_out {r_out_n 3000 r_out_p 4000}
    return [::powerbench::figures $analog $partial $edges $logic]
}

test power-figures "the parts, their sum and the code of the worse run" -body {
    set figures [power_runs 0.2 0.7]
    lmap name {power_uw analog_uw logic_uw logic_static_uw logic_energy_pj idle_uw ready_uw
               code expected_code code_error_counts code_error_counts_analog code_error_counts_logic
               f_fast_mhz clk_fast_rise_ns clk_fast_fall_ns} {
        dict get $figures $name
    }
} -result {2.4000 1.0000 1.4000 1.00000 10.000 1.3000 0.2100 101 100.300 0.700 0.200 0.700 1.0000 0.5000 0.4000}

test power-figures-other-order "the worse code error from the analog run" -body {
    set figures [power_runs 0.7 0.2]
    lmap name {code expected_code code_error_counts} {dict get $figures $name}
} -result {100 100.700 0.700}

test power-figures-garbled "a run whose energy is no number fails" -body {
    set analog [dict create start 120e-6 ready 140e-6 converting 1e-6]
    set logic [dict create start 10e-6 ready 12e-6 static 1e-6 energy lots]
    ::powerbench::figures $analog {} {} $logic
} -returnCodes error -match glob -result {*energy is not a number*}

cleanupTests
file delete -force $scratch
