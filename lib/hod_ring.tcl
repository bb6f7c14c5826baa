# Hodtherm ring frequency

source [file join [file dirname [info script]] hod_meas.tcl]

namespace eval ::hodring {
    namespace export measure measure_table
}

# Read a ring table

# The table holds time, en, op, on and clk.
proc ::hodring::read {path} {
    set table [::hodmeas::read_table $path]
    foreach name {time en op on clk} {
        if {![dict exists $table $name]} {
            error "hodring: $path has no column $name"
        }
    }
    return $table
}

# Find the enable edge and the ring edges after it

# Ring edges are rising zero crossings of op - on.
proc ::hodring::edges {table vdd} {
    set times [dict get $table time]
    set half [expr {$vdd / 2.0}]
    set enable [lindex [::hodmeas::crossings $times [dict get $table en] $half rise] 0]
    if {$enable eq ""} {
        error "hodring: en never rises through $half V"
    }
    set difference [lmap p [dict get $table op] n [dict get $table on] {expr {$p - $n}}]
    set edges [lmap time [::hodmeas::crossings $times $difference 0.0 rise] \
        {expr {$time > $enable ? $time : [continue]}}]
    return [list $enable $edges]
}

# Measure a ring after its enable edge

# Periods run between ring edges; the first skip periods after the enable
# edge are left out as start-up, and the next cycles periods are timed. The
# restored clock must swing to 90% of the supply and rise once in each of
# those periods.
proc ::hodring::measure {path vdd skip cycles} {
    return [measure_table [read $path] $vdd $skip $cycles]
}

proc ::hodring::measure_table {table vdd skip cycles} {
    set vdd [::hodmeas::number $vdd vdd]
    if {![string is integer -strict $skip] || $skip < 0 || ![string is integer -strict $cycles] || $cycles < 1} {
        error "hodring: skip '$skip' and cycles '$cycles' must be whole numbers, cycles at least 1"
    }
    set times [dict get $table time]
    set half [expr {$vdd / 2.0}]

    # time whole ring periods
    lassign [edges $table $vdd] enable edges
    set needed [expr {$skip + $cycles + 1}]
    if {[llength $edges] < $needed} {
        error "hodring: [llength $edges] ring periods begin after enable, $needed needed"
    }
    set from [lindex $edges $skip]
    set to [lindex $edges [expr {$skip + $cycles}]]
    set f_mhz [expr {$cycles / ($to - $from) / 1e6}]

    # check the swing and the restored clock over the same periods
    set low {}
    set high {}
    set clk_low {}
    set clk_high {}
    foreach time $times p [dict get $table op] c [dict get $table clk] {
        if {$time >= $from && $time <= $to} {
            if {$low eq "" || $p < $low} {set low $p}
            if {$high eq "" || $p > $high} {set high $p}
            if {$clk_low eq "" || $c < $clk_low} {set clk_low $c}
            if {$clk_high eq "" || $c > $clk_high} {set clk_high $c}
        }
    }
    set clk_edges [::hodmeas::count_edges $times [dict get $table clk] $half $from $to]
    if {$clk_high - $clk_low < 0.9 * $vdd || $clk_edges != $cycles} {
        error "hodring: the restored clock rose $clk_edges times over $cycles ring periods, swinging [format %.3f [expr {$clk_high - $clk_low}]] V"
    }
    return [dict create f_mhz $f_mhz swing_v [expr {$high - $low}] clk_edges $clk_edges]
}
