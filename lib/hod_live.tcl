# Hodtherm live-state check of a conversion run

# A conversion run starts from its operating point instead of a supply ramp.
# ngspice may fail to find that operating point and fall back to a transient
# one without an error, and a self-biased generator has a dead state as well,
# so each run writes the branch currents I1 and I2 (the bottom diodes of the
# two stacks) at its operating point and at its end, hundreds of
# microseconds later. A run whose currents moved by more than a per cent over
# that transient, or whose log shows the transient fallback, did not start
# from the live state, and its reading is refused.

source [file join [file dirname [info script]] hod_meas.tcl]
source [file join [file dirname [info script]] hod_probe.tcl]

namespace eval ::hodlive {
    namespace export probes check op_fallback

    # Largest move of I1 or I2 from the operating point to the run's end, in %
    variable tolerance_pct 1.0

    # Devices whose drain currents are I1 and I2, by schematic instance of hod_gen
    variable devices {i1 xn1c i2 xn2c}
}

# Probe expressions for a deck

# prefix is the hod_gen instance's path in the deck (xdut.xcore.xgen). Returns
# a dict: i1 and i2, the ngspice expressions of the two currents, and save,
# the vectors that a .save line needs for them.
proc ::hodlive::probes {schematic netlist prefix} {
    variable devices
    set result [dict create]
    set saves {}
    dict for {name device} $devices {
        set expression [::hodprobe::drain_current $schematic $netlist hod_gen $prefix.$device]
        dict set result $name $expression
        lappend saves {*}[split [string trim $expression ()] +]
    }
    dict set result save [join $saves " "]
    return $result
}

# Find a transient fallback of the operating point in a log's text

# Returns ngspice's line that says so, or nothing.
proc ::hodlive::op_fallback {text} {
    if {[regexp -nocase -line {^.*transient op started.*$} $text line]} {
        return [string trim $line]
    }
    return {}
}

# Check that a run started from the live state

# table is a run's table as ::hodmeas::read_table gives it, with the columns
# time, i1 and i2: its first row is the operating point, its last the run's
# end. log is the run's ngspice log, start the time at which the rings start;
# the run must go on at least as long again, so that the transient after the
# operating point is a long one. Returns the figures: i1_op_na, i2_op_na,
# i1_move_pct, i2_move_pct (signed, end against operating point),
# transient_us.
proc ::hodlive::check {table log start} {
    variable tolerance_pct
    foreach name {time i1 i2} {
        if {[catch {dict exists $table $name} present] || !$present} {
            error "hodlive: the run's table has no column $name"
        }
    }
    set times [dict get $table time]
    if {[lindex $times 0] != 0.0} {
        error "hodlive: the run's table starts at [lindex $times 0] s, not at the operating point"
    }
    set values [dict create time_end [lindex $times end]]
    foreach name {i1 i2} {
        dict set values ${name}_op [lindex [dict get $table $name] 0]
        dict set values ${name}_end [lindex [dict get $table $name] end]
    }
    if {![file isfile $log] || ![file readable $log]} {
        error "hodlive: no readable log '$log'"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set line [op_fallback $text]
    if {$line ne ""} {
        error "hodlive: the operating point fell back to a transient one ('$line'), see $log"
    }

    set figures [dict create]
    foreach name {i1 i2} {
        set op [dict get $values ${name}_op]
        set end [dict get $values ${name}_end]
        if {$op <= 0.0 || $end <= 0.0} {
            error "hodlive: $name is not a positive current ([format %.4g $op] A at the operating point, [format %.4g $end] A at the end)"
        }
        set move [expr {100.0 * ($end - $op) / $op}]
        if {abs($move) > $tolerance_pct} {
            error [format "hodlive: %s moved %.3f%% from the operating point (%.4g A) to the run's end (%.4g A), more than %.1f%%: the run did not start from the live state" \
                $name $move $op $end $tolerance_pct]
        }
        dict set figures ${name}_op_na [expr {$op * 1e9}]
        dict set figures ${name}_move_pct $move
    }
    set transient [dict get $values time_end]
    if {$transient < 2.0 * $start} {
        error "hodlive: the run ended at [format %.4g $transient] s, too soon after the conversion's start at [format %.4g $start] s to tell the live state"
    }
    dict set figures transient_us [expr {$transient * 1e6}]
    return $figures
}
