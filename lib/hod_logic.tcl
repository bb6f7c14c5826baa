# Hodtherm logic bench readers

source [file join [file dirname [info script]] hod_meas.tcl]

namespace eval ::hodlogic {
    namespace export summary scaled_params
}

# Read a bench's summary line

# The line is the label followed by name and whole-number pairs, for example
# 'LOGIC CHECKS 277 FAILURES 0' (label LOGIC). It must stand exactly once and carry every
# name asked for; a run without it did not finish.
proc ::hodlogic::summary {text label names} {
    set found {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![string match "$label *" $line]} {
            continue
        }
        if {$found ne {}} {
            error "hodlogic: '$label' stands more than once"
        }
        set fields [lrange [regexp -all -inline {\S+} $line] [llength $label] end]
        if {[llength $fields] != 2 * [llength $names]} {
            error "hodlogic: unparsed summary: $line"
        }
        set found [dict create]
        foreach {name value} $fields expected $names {
            if {$name ne $expected || ![regexp {^[0-9]+$} $value]} {
                error "hodlogic: unparsed summary: $line"
            }
            dict set found $name [scan $value %d]
        }
    }
    if {$found eq {}} {
        error "hodlogic: no '$label' summary, so the run did not finish"
    }
    return $found
}

# Write a parameter file with one value scaled

# Copies the model's parameter file line for line, with the one named value
# times factor and a first line that says so.
proc ::hodlogic::scaled_params {source target name factor} {
    set factor [::hodmeas::number $factor factor]
    if {![file isfile $source] || ![file readable $source]} {
        error "hodlogic: cannot read $source"
    }
    set channel [open $source r]
    set lines [split [read $channel] \n]
    close $channel

    set output [list "# Written by the logic bench from [file tail $source], $name times $factor"]
    set count 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} [lindex [split $line #] 0]]
        if {[lindex $words 0] eq $name} {
            if {[llength $words] != 2} {
                error "hodlogic: $name line is not 'name value': $line"
            }
            set value [::hodmeas::number [lindex $words 1] $name]
            set line "$name [expr {$value * $factor}]"
            incr count
        }
        lappend output $line
    }
    if {$count != 1} {
        error "hodlogic: $name stands $count times in $source, not once"
    }
    set channel [open $target w]
    puts -nonewline $channel [join $output \n]
    close $channel
    return $target
}
