# Measurement library tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass body error} {*}$argv

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root lib hod_meas.tcl]
set cases [file join $root tests cases]

# Build test signals

# Sine between 0 and 1.8 V, rising through mid-swing at 0.3 of each period.
proc sine {period count points} {
    set pi [expr {acos(-1)}]
    set times {}
    set values {}
    for {set i 0} {$i <= $count * $points} {incr i} {
        set time [expr {$i * $period / $points}]
        lappend times $time
        lappend values [expr {0.9 + 0.9 * sin(2 * $pi * ($time / $period - 0.3))}]
    }
    return [list $times $values]
}

# Square wave from 0 to 1.8 V, high for a quarter period, with 1 ns edges that
# start at phase 0.
proc square {period count} {
    set times {}
    set values {}
    for {set cycle 0} {$cycle < $count} {incr cycle} {
        set start [expr {$cycle * $period}]
        lappend times $start [expr {$start + 1e-9}]
        lappend values 0.0 1.8
        lappend times [expr {$start + $period / 4}] [expr {$start + $period / 4 + 1e-9}]
        lappend values 1.8 0.0
    }
    lappend times [expr {$count * $period}]
    lappend values 0.0
    return [list $times $values]
}

# Hold a bus value until switch_time, then drive the next
proc bus {first second switch_time} {
    set times [list 0.0 $switch_time [expr {$switch_time + 1e-9}] [expr {2 * $switch_time}]]
    set bits {}
    for {set bit 0} {$bit < 14} {incr bit} {
        set before [expr {($first >> $bit) & 1 ? 1.8 : 0.0}]
        set after [expr {($second >> $bit) & 1 ? 1.8 : 0.0}]
        lappend bits [list $before $before $after $after]
    }
    return [list $times $bits]
}

proc near {actual expected tolerance} {
    expr {abs($actual - $expected) <= $tolerance}
}

# Read tables

test read_table-1 {wrdata table gives named columns} -body {
    set table [::hodmeas::read_table [file join $cases wrdata_good.txt]]
    list [dict keys $table] [dict get $table v(out)] [llength [dict get $table time]]
} -result {{time v(clk) v(out)} {1.8 1.8 0.0 0.0} 4}

test read_table-2 {table written by ngspice gives the sine period} -body {
    set table [::hodmeas::read_table [file join $cases wrdata_sine_1khz.txt]]
    set period [::hodmeas::mean_period [dict get $table time] [dict get $table v(a)] 0.9]
    near $period 1e-3 1e-8
} -result 1

test read_table-3 {missing file fails} -body {
    ::hodmeas::read_table [file join $cases no_such_table.txt]
} -returnCodes error -match glob -result {*no readable table*}

test read_table-4 {short row fails} -body {
    ::hodmeas::read_table [file join $cases wrdata_short_row.txt]
} -returnCodes error -match glob -result {*line 3 has 2 fields, expected 3*}

test read_table-5 {non-number fails} -body {
    ::hodmeas::read_table [file join $cases wrdata_not_number.txt]
} -returnCodes error -match glob -result {*column v(out) is not a number*}

test read_table-6 {empty file fails} -body {
    ::hodmeas::read_table [file join $cases wrdata_empty.txt]
} -returnCodes error -match glob -result {*is empty*}

test read_table-7 {header without rows fails} -body {
    ::hodmeas::read_table [file join $cases wrdata_header_only.txt]
} -returnCodes error -match glob -result {*no rows*}

test read_table-8 {table without header fails} -body {
    ::hodmeas::read_table [file join $cases wrdata_no_header.txt]
} -returnCodes error -match glob -result {*no header line*}

test read_table-9 {one time column per vector fails} -body {
    ::hodmeas::read_table [file join $cases wrdata_two_scales.txt]
} -returnCodes error -match glob -result {*repeats a column name*}

# Find crossings

test crossings-1 {rising crossings of a sine fall at 0.3 of each period} -body {
    lassign [sine 1e-6 3 100] times values
    set edges [::hodmeas::crossings $times $values 0.9 rise]
    list [llength $edges] [near [lindex $edges 0] 0.3e-6 1e-10] [near [lindex $edges 2] 2.3e-6 1e-10]
} -result {3 1 1}

test crossings-2 {falling crossings of a sine fall at 0.8 of each period} -body {
    lassign [sine 1e-6 3 100] times values
    set edges [::hodmeas::crossings $times $values 0.9 fall]
    list [llength $edges] [near [lindex $edges 0] 0.8e-6 1e-10]
} -result {3 1}

test crossings-3 {edges of a square wave interpolate to mid-edge} -body {
    lassign [square 2e-6 2] times values
    set rise [::hodmeas::crossings $times $values 0.9 rise]
    set fall [::hodmeas::crossings $times $values 0.9 fall]
    list [near [lindex $rise 1] 2.0005e-6 1e-15] [near [lindex $fall 0] 0.5005e-6 1e-15]
} -result {1 1}

test crossings-4 {unknown edge fails} -body {
    lassign [sine 1e-6 3 100] times values
    ::hodmeas::crossings $times $values 0.9 up
} -returnCodes error -match glob -result {*edge must be rise or fall*}

test crossings-5 {unequal lengths fail} -body {
    ::hodmeas::crossings {0 1 2} {0 1} 0.5 rise
} -returnCodes error -match glob -result {*3 times against 2 values*}

test crossings-6 {garbled value fails} -body {
    ::hodmeas::crossings {0 1 2} {0 x 1} 0.5 rise
} -returnCodes error -match glob -result {*values\[1\] is not a number*}

test crossings-7 {time running backwards fails} -body {
    ::hodmeas::crossings {0 2 1} {0 1 0} 0.5 rise
} -returnCodes error -match glob -result {*time runs backwards*}

test crossings-8 {missing level fails} -body {
    ::hodmeas::crossings {0 1 2} {0 1 0} {} rise
} -returnCodes error -match glob -result {*level is not a number*}

# Measure periods

test mean_period-1 {sine period} -body {
    lassign [sine 1e-6 5 100] times values
    near [::hodmeas::mean_period $times $values 0.9] 1e-6 1e-12
} -result 1

test mean_period-2 {square wave period, not its high time} -body {
    lassign [square 2e-6 5] times values
    near [::hodmeas::mean_period $times $values 0.9] 2e-6 1e-15
} -result 1

test mean_period-3 {window keeps its own edges} -body {
    lassign [sine 1e-6 5 100] times values
    set spans [::hodmeas::periods $times $values 0.9 1e-6 3.5e-6]
    list [llength $spans] [near [lindex $spans 0] 1e-6 1e-12] [near [lindex $spans 1] 1e-6 1e-12]
} -result {2 1 1}

test mean_period-4 {one crossing fails} -body {
    lassign [sine 1e-6 5 100] times values
    ::hodmeas::mean_period $times $values 0.9 0 1.0e-6
} -returnCodes error -match glob -result {*1 rising crossings*need 2*}

test mean_period-5 {flat signal fails} -body {
    ::hodmeas::mean_period {0 1 2 3} {0.2 0.2 0.2 0.2} 0.9
} -returnCodes error -match glob -result {*0 rising crossings*}

test mean_period-6 {window beyond the data fails} -body {
    lassign [sine 1e-6 5 100] times values
    ::hodmeas::mean_period $times $values 0.9 0 6e-6
} -returnCodes error -match glob -result {*leaves the data*}

# Count edges

test count_edges-1 {rising edges of a square wave} -body {
    lassign [square 2e-6 5] times values
    ::hodmeas::count_edges $times $values 0.9 0 [lindex $times end]
} -result 5

test count_edges-2 {edge at the start counts and edge at the end does not} -body {
    lassign [square 2e-6 5] times values
    set rise [::hodmeas::crossings $times $values 0.9 rise]
    list [::hodmeas::count_edges $times $values 0.9 [lindex $rise 1] 5e-6] \
        [::hodmeas::count_edges $times $values 0.9 1e-6 [lindex $rise 2]]
} -result {2 1}

test count_edges-3 {falling edges are not counted} -body {
    lassign [square 2e-6 5] times values
    ::hodmeas::count_edges $times $values 0.9 0.1e-6 1.9e-6
} -result 0

test count_edges-4 {empty window fails} -body {
    lassign [square 2e-6 5] times values
    ::hodmeas::count_edges $times $values 0.9 4e-6 4e-6
} -returnCodes error -match glob -result {*is empty*}

test count_edges-5 {missing signal fails} -body {
    ::hodmeas::count_edges {} {} 0.9 0 1e-6
} -returnCodes error -match glob -result {*times is empty*}

# Read the bus

test read_bus-1 {known code, bit 0 first} -body {
    lassign [bus 10844 3 1e-6] times bits
    ::hodmeas::read_bus $times $bits 0.5e-6 1.8
} -result 10844

test read_bus-2 {value after the bus changes} -body {
    lassign [bus 10844 3 1e-6] times bits
    ::hodmeas::read_bus $times $bits 1.5e-6 1.8
} -result 3

test read_bus-3 {unsettled bit fails} -body {
    lassign [bus 10844 3 1e-6] times bits
    ::hodmeas::read_bus $times $bits 1.0005e-6 1.8
} -returnCodes error -match glob -result {*bit 0 is unsettled*}

test read_bus-4 {time outside the data fails} -body {
    lassign [bus 10844 3 1e-6] times bits
    ::hodmeas::read_bus $times $bits 3e-6 1.8
} -returnCodes error -match glob -result {*outside the data*}

test read_bus-5 {bus without bits fails} -body {
    ::hodmeas::read_bus {0 1} {} 0.5 1.8
} -returnCodes error -match glob -result {*no bits*}

test read_bus-6 {garbled bit fails} -body {
    lassign [bus 10844 3 1e-6] times bits
    lset bits 5 1 high
    ::hodmeas::read_bus $times $bits 0.5e-6 1.8
} -returnCodes error -match glob -result {*not a number: 'high'*}

test read_bus-7 {short bit fails} -body {
    lassign [bus 10844 3 1e-6] times bits
    lset bits 13 {0.0 0.0 1.8}
    ::hodmeas::read_bus $times $bits 0.5e-6 1.8
} -returnCodes error -match glob -result {*4 times against 3 samples of bit 13*}

test read_bus-8 {value on a sample time} -body {
    lassign [bus 10844 3 1e-6] times bits
    list [::hodmeas::read_bus $times $bits 0 1.8] [::hodmeas::read_bus $times $bits 2e-6 1.8]
} -result {10844 3}

# Fit x

proc rho_curve {temps x} {
    set rhos {}
    foreach temp $temps {
        lappend rhos [expr {0.7 * exp($x * 308.15 / ($temp + 273.15))}]
    }
    return $rhos
}

test fit_x-1 {known x over three temperatures} -body {
    near [::hodmeas::fit_x {0 35 70} [rho_curve {0 35 70} 2.6]] 2.6 1e-9
} -result 1

test fit_x-2 {known x from two temperatures in either order} -body {
    list [near [::hodmeas::fit_x {70 0} [rho_curve {70 0} 2.6]] 2.6 1e-9] \
        [near [::hodmeas::fit_x {0 70} [rho_curve {0 70} 2.6]] 2.6 1e-9]
} -result {1 1}

test fit_x-3 {ratio rising with temperature gives negative x} -body {
    near [::hodmeas::fit_x {0 35 70} [rho_curve {0 35 70} -1.3]] -1.3 1e-9
} -result 1

test fit_x-4 {one point fails} -body {
    ::hodmeas::fit_x {35} {5.0}
} -returnCodes error -match glob -result {*at least 2 points*}

test fit_x-5 {non-positive ratio fails} -body {
    ::hodmeas::fit_x {0 35 70} {5.0 0 3.0}
} -returnCodes error -match glob -result {*ratio 0.0 is not positive*}

test fit_x-6 {equal temperatures fail} -body {
    ::hodmeas::fit_x {35 35} {5.0 4.0}
} -returnCodes error -match glob -result {*equal temperatures*}

test fit_x-7 {unequal lengths fail} -body {
    ::hodmeas::fit_x {0 35 70} {5.0 4.0}
} -returnCodes error -match glob -result {*3 temperatures against 2 ratios*}

# Pick the worst

test worst-1 {largest magnitude keeps its sign, both orders} -body {
    list [::hodmeas::worst_abs {1.5 -4.0 3.0}] [::hodmeas::worst_abs {3.0 -4.0 1.5}] \
        [::hodmeas::worst_abs {-1.5 4.0 -3.0}] [::hodmeas::worst_abs {-3.0 4.0 -1.5}]
} -result {-4.0 -4.0 4.0 4.0}

test worst-2 {largest and smallest, both orders} -body {
    list [::hodmeas::worst_max {2.0 7.0 -9.0}] [::hodmeas::worst_max {-9.0 7.0 2.0}] \
        [::hodmeas::worst_min {2.0 7.0 -9.0}] [::hodmeas::worst_min {-9.0 7.0 2.0}]
} -result {7.0 7.0 -9.0 -9.0}

test worst-3 {empty list fails} -body {
    ::hodmeas::worst_abs {}
} -returnCodes error -match glob -result {*values is empty*}

test worst-4 {garbled entry fails} -body {
    ::hodmeas::worst_max {1.0 abc 2.0}
} -returnCodes error -match glob -result {*values\[1\] is not a number*}

# Relative error

test error_pct-1 {errors above and below final} -body {
    list [::hodmeas::error_pct 101 100] [::hodmeas::error_pct 98 100] [::hodmeas::error_pct -102 -100]
} -result {1.0 2.0 2.0}

test error_pct-2 {zero final fails} -body {
    ::hodmeas::error_pct 1.0 0
} -returnCodes error -match glob -result {*final value is 0*}

test error_pct-3 {missing final fails} -body {
    ::hodmeas::error_pct 1.0 {}
} -returnCodes error -match glob -result {*final is not a number*}

cleanupTests
