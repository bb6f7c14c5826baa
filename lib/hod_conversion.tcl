# Hodtherm conversion judgement

source [file join [file dirname [info script]] hod_meas.tcl]

namespace eval ::hodconv {
    namespace export judge
    variable code_width 14
}

# Judge one conversion

# From a table with time, the two clocks, ready and the code bits: the code
# read 0.5 us after ready rises, against N x T_slow / T_fast with both periods
# taken over the window that the control counts in, from the slow edge that
# opens it (edge 'skip + 1' after start: two for the reset synchroniser and
# rtl/hod_ctrl.sv's one warm-up period) to ready.
proc ::hodconv::judge {path n start {skip 2} {swing 1.8}} {
    variable code_width
    set table [::hodmeas::read_table $path]
    foreach name {time clk_fast clk_slow ready} {
        if {![dict exists $table $name]} {
            error "hodconv: column $name is missing from $path"
        }
    }
    set times [dict get $table time]
    set fast [dict get $table clk_fast]
    set slow [dict get $table clk_slow]
    set ready [dict get $table ready]
    set level [expr {$swing / 2.0}]

    # Find ready
    set rises [::hodmeas::crossings $times $ready $level rise]
    set rises [lmap time $rises {expr {$time > $start ? $time : [continue]}}]
    if {[llength $rises] == 0} {
        error "hodconv: ready never rose after start at $start s"
    }
    set ready_time [lindex $rises 0]

    # Read the code
    set bits {}
    for {set bit 0} {$bit < $code_width} {incr bit} {
        if {![dict exists $table code$bit]} {
            error "hodconv: column code$bit is missing from $path"
        }
        lappend bits [dict get $table code$bit]
    }
    set code [::hodmeas::read_bus $times $bits [expr {$ready_time + 0.5e-6}] $swing]

    # Time both rings over the counted window
    set slow_edges [::hodmeas::crossings $times $slow $level rise]
    set slow_edges [lmap time $slow_edges {expr {$time > $start ? $time : [continue]}}]
    if {[llength $slow_edges] < $skip + 2} {
        error "hodconv: only [llength $slow_edges] slow edges after start"
    }
    set from [lindex $slow_edges $skip]
    set slow_period [::hodmeas::mean_period $times $slow $level $from $ready_time]
    set fast_period [::hodmeas::mean_period $times $fast $level $from $ready_time]
    set expected [expr {$n * $slow_period / $fast_period}]

    return [dict create code $code expected $expected \
        error [expr {abs($code - $expected)}] ready_time $ready_time \
        slow_period $slow_period fast_period $fast_period]
}
