# Hodtherm flow report readers

package require json
source [file join [file dirname [info script]] hod_meas.tcl]

namespace eval ::hodflow {
    namespace export read_text timing derate_pct metric violations worst

    # Metrics that count violations in the routed design
    variable violation_metrics {
        route route_drc detailedroute__route__drc_errors
        route antenna_nets detailedroute__antenna__violating__nets
        finish max_slew finish__timing__drv__max_slew
        finish max_capacitance finish__timing__drv__max_cap
        finish max_fanout finish__timing__drv__max_fanout
    }
}

proc ::hodflow::read_text {path} {
    return [::hodmeas::read_text $path report hodflow]
}

# Read one corner's timing report

# Takes the report of scripts/flow_timing.tcl. It must name its corner, pass
# the setup check, give each worst slack once and reach its last line; a tool
# error anywhere in it fails.
proc ::hodflow::timing {path} {
    set text [read_text $path]
    set found [dict create]
    set finished 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^(\[ERROR|Error)} $line]} {
            error "hodflow: tool error in $path: $line"
        }
        set key {}
        if {[regexp {^corner\s+(\S+)$} $line -> value]} {
            set key corner
        } elseif {[regexp {^setup check\s+(\S+)$} $line -> value]} {
            set key check
        } elseif {[regexp {^worst slack max\s+(\S+)$} $line -> value]} {
            set key setup
        } elseif {[regexp {^worst slack min\s+(\S+)$} $line -> value]} {
            set key hold
        } elseif {$line eq "end of timing"} {
            set finished 1
            continue
        } elseif {[regexp {^(corner|setup check|worst slack)\M} $line]} {
            error "hodflow: unparsed line in $path: $line"
        } else {
            continue
        }
        if {[dict exists $found $key]} {
            error "hodflow: $key stands more than once in $path"
        }
        dict set found $key $value
    }

    foreach key {corner check setup hold} {
        if {![dict exists $found $key]} {
            error "hodflow: $key is missing from $path"
        }
    }
    if {!$finished} {
        error "hodflow: $path ends before its last line"
    }
    if {[dict get $found check] ne "clean"} {
        error "hodflow: the setup check of $path is [dict get $found check]"
    }
    foreach key {setup hold} {
        dict set found $key [::hodmeas::number [dict get $found $key] "$key slack in $path"]
    }
    dict unset found check
    return $found
}

# Worst of several corners

# Returns the corner and value of the least entry of key among the timings.
proc ::hodflow::worst {timings key} {
    if {[llength $timings] == 0} {
        error "hodflow: no corners to compare"
    }
    set worst {}
    foreach timing $timings {
        set value [dict get $timing $key]
        if {$worst eq {} || $value < [lindex $worst 1]} {
            set worst [list [dict get $timing corner] $value]
        }
    }
    return $worst
}

# Read the derate from the final constraints

# Only whole-design derates (set_timing_derate -early F or -late F) are read;
# a derate on part of the delays is refused rather than taken for all. The
# percentage is the smaller of the early and the late one.
proc ::hodflow::derate_pct {path} {
    set text [read_text $path]
    set factors [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![string match set_timing_derate* $line]} {
            continue
        }
        if {![regexp {^set_timing_derate\s+-(early|late)\s+(\S+)$} $line -> sense value]} {
            error "hodflow: derate not read in $path: $line"
        }
        if {[dict exists $factors $sense]} {
            error "hodflow: $sense derate stands more than once in $path"
        }
        dict set factors $sense [::hodmeas::number $value "$sense derate in $path"]
    }
    foreach sense {early late} {
        if {![dict exists $factors $sense]} {
            error "hodflow: no $sense derate in $path"
        }
    }
    set early [expr {100.0 * (1.0 - [dict get $factors early])}]
    set late [expr {100.0 * ([dict get $factors late] - 1.0)}]
    return [expr {min($early, $late)}]
}

# Read one metric of the flow

proc ::hodflow::metric {path key} {
    set text [read_text $path]
    if {[catch {::json::json2dict $text} metrics]} {
        error "hodflow: $path is not JSON: $metrics"
    }
    if {![dict exists $metrics $key]} {
        error "hodflow: $key is missing from $path"
    }
    return [::hodmeas::number [dict get $metrics $key] "$key in $path"]
}

# Count violations of the routed design

# Returns a dict of each count and their total. The counts must be whole,
# non-negative numbers.
proc ::hodflow::violations {route_json finish_json} {
    variable violation_metrics
    set paths [dict create route $route_json finish $finish_json]
    set result [dict create]
    set total 0
    foreach {stage name key} $violation_metrics {
        set value [metric [dict get $paths $stage] $key]
        if {$value < 0 || $value != round($value)} {
            error "hodflow: $key is not a count: $value"
        }
        set value [expr {int(round($value))}]
        dict set result $name $value
        incr total $value
    }
    dict set result total $total
    return $result
}
