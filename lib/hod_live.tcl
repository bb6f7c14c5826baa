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
source [file join [file dirname [info script]] hod_log.tcl]

namespace eval ::hodlive {
    namespace export probes check op_fallback check_log

    # Largest move of I1 or I2 from the operating point to the run's end, in %
    variable tolerance_pct 1.0

    # Least time over which the currents are compared, in s: the generator's
    # slowest settling after a trim-word change has a time constant of about
    # 40 us (design notes, "Start-up misses with the drawn generator")
    variable span_min 50e-6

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

# Refuse a run whose log shows a transient fallback of its operating point

# article is 'the' for a run with one operating point, 'an' for several.
proc ::hodlive::refuse_fallback {log article} {
    set line [op_fallback [::hodmeas::read_text $log log hodlive]]
    if {$line ne ""} {
        error "hodlive: $article operating point fell back to a transient one ('$line'), see $log"
    }
}

# Check that a run started from the live state

# table is a run's table as ::hodmeas::read_table gives it, with the columns
# time, i1 and i2: its first row is the operating point, its last the run's
# end. log is the run's ngspice log. The currents at the operating point are
# compared with those at the run's end, or, with until, at the last row at or
# before until: a run whose trim word changes at until holds its operating
# point's word only that long. The comparison spans at least span_min, so
# that the transient after the operating point is a long one. Returns the
# figures: i1_op_na, i2_op_na, i1_move_pct, i2_move_pct (signed, against the
# operating point), transient_us (the time compared over).
proc ::hodlive::check {table log {until {}}} {
    variable tolerance_pct
    variable span_min
    foreach name {time i1 i2} {
        if {[catch {dict exists $table $name} present] || !$present} {
            error "hodlive: the run's table has no column $name"
        }
    }
    set times [dict get $table time]
    if {[lindex $times 0] != 0.0} {
        error "hodlive: the run's table starts at [lindex $times 0] s, not at the operating point"
    }
    set last [expr {[llength $times] - 1}]
    if {$until ne ""} {
        while {$last > 0 && [lindex $times $last] > $until} {
            incr last -1
        }
    }
    set values [dict create time_end [lindex $times $last]]
    foreach name {i1 i2} {
        dict set values ${name}_op [lindex [dict get $table $name] 0]
        dict set values ${name}_end [lindex [dict get $table $name] $last]
    }
    refuse_fallback $log the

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
    if {$transient < $span_min} {
        error "hodlive: the currents are compared over [format %.4g $transient] s only, under [format %.4g $span_min] s, too short to tell the live state"
    }
    dict set figures transient_us [expr {$transient * 1e6}]
    return $figures
}

# Check a block run's log for the live state

# For the generator's block benches, which echo each current late and early
# in a run from the operating point: i1_KEYw and i1_early_KEYw, and the same
# for i2, for each w of words. Fails when the log shows a transient fallback
# of the operating point, or when a current moved by more than tolerance_pct
# from early to late; else returns the largest move in %.
proc ::hodlive::check_log {log words {key {}}} {
    variable tolerance_pct
    refuse_fallback $log an
    set worst 0.0
    foreach current {i1 i2} {
        if {[catch {::hodlog::settled $log $words ${current}_$key ${current}_early_$key $tolerance_pct} move]} {
            error "hodlive: not the live state: $move"
        }
        set worst [expr {max($worst, $move)}]
    }
    return $worst
}
