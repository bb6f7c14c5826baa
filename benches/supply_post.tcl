# Hodtherm supply bench: period ratio against supply

source [file join [file dirname [info script]] .. lib hod_meas.tcl]

namespace eval ::supplypost {
    # Measure from 250 us, after the generator has settled
    # At ss_1v62 the ratio still rose by 4% between 100 and 250 us (supply
    # bench, extracted), so a window that starts at the enable's 60 us
    # averages the start-up in; 250 us is the trim procedure's settle time.
    variable settled 250e-6
}

# Measure one supply

proc ::supplypost::period_ratio {path supply} {
    variable settled
    set table [::hodmeas::read_table $path]
    set times [dict get $table time]
    set level [expr {$supply / 2.0}]
    set slow_edges [lmap time [::hodmeas::crossings $times [dict get $table clk_slow] $level rise] \
        {expr {$time >= $settled ? $time : [continue]}}]
    if {[llength $slow_edges] < 5} {
        error "supply: only [llength $slow_edges] slow edges after [expr {$settled * 1e6}] us at $supply V in $path"
    }
    set from [lindex $slow_edges 0]
    set to [lindex $slow_edges end]
    set slow [::hodmeas::mean_period $times [dict get $table clk_slow] $level $from $to]
    set fast [::hodmeas::mean_period $times [dict get $table clk_fast] $level $from $to]
    return [expr {$slow / $fast}]
}

# Largest move over the range

# The spread of the ratios at the three supplies, against the ratio at 1.62 V.
proc ::supplypost::move_pct {low others} {
    set ratios [list $low {*}$others]
    set spread [expr {[::hodmeas::worst_max $ratios] - [::hodmeas::worst_min $ratios]}]
    return [expr {100.0 * $spread / $low}]
}

proc ::supplypost::main {} {
    global env
    if {![info exists env(SIGNOFF_VDD)]} {
        error "supply: SIGNOFF_VDD is not set"
    }
    set ratios {}
    foreach {end supply} [list low 1.62 corner $env(SIGNOFF_VDD) high 1.98] {
        set ratio [period_ratio [file join $env(SIGNOFF_DIR) supply_$end.txt] $supply]
        puts "ratio_$end = [format %.5f $ratio]"
        lappend ratios $ratio
    }
    puts "move_pct = [format %.4f [move_pct [lindex $ratios 0] [lrange $ratios 1 end]]]"
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {::supplypost::main} message]} {
        puts stderr $message
        exit 1
    }
}
