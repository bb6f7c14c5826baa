# Hodtherm run-log figures

source [file join [file dirname [info script]] hod_meas.tcl]

namespace eval ::hodlog {
    namespace export figures steps carry_steps average
}

# Read named figures

# Takes the lines 'name = number' that a deck echoes. Each name asked for must
# stand exactly once (a repeated name means two runs wrote into one log).
proc ::hodlog::figures {path names} {
    if {![file readable $path]} {
        error "hodlog: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S*)\s*$} $line -> name value]} {
            continue
        }
        if {$name ni $names} {
            continue
        }
        if {[dict exists $found $name]} {
            error "hodlog: $name stands more than once in $path"
        }
        dict set found $name [::hodmeas::number $value $name]
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "hodlog: $name is missing from $path"
        }
    }
    return $found
}

# Relative steps of a sequence

# Returns 100*(next/this - 1) for each adjacent pair, in order, so that a
# negative entry is a step the wrong way.
proc ::hodlog::steps {values} {
    set values [::hodmeas::numbers $values values]
    if {[llength $values] < 2} {
        error "hodlog: steps need at least 2 values"
    }
    set result {}
    foreach this [lrange $values 0 end-1] next [lrange $values 1 end] {
        if {$this <= 0} {
            error "hodlog: ratio $this is not positive"
        }
        lappend result [expr {100.0 * ($next / $this - 1.0)}]
    }
    return $result
}

# Steps across carries

# For each lower word w, 100*(rho(w+1)/rho(w) - 1) from the figures
# rho_word<w> in a run log, as a dict from w to its step.
proc ::hodlog::carry_steps {path words} {
    if {[catch {llength $words} count] || $count == 0} {
        error "hodlog: carry_steps needs a list of words, not '$words'"
    }
    set names {}
    foreach word $words {
        if {![regexp {^[0-9]+$} $word]} {
            error "hodlog: carry word '$word' is not a whole number"
        }
        set word [scan $word %d]
        lappend names rho_word$word rho_word[expr {$word + 1}]
    }
    set figures [figures $path [lsort -unique $names]]
    set result [dict create]
    foreach word $words {
        set word [scan $word %d]
        set pair [list [dict get $figures rho_word$word] [dict get $figures rho_word[expr {$word + 1}]]]
        dict set result $word [lindex [steps $pair] 0]
    }
    return $result
}

# Time average of a sampled signal

# Trapezoids over [from, to], with the ends interpolated.
proc ::hodlog::average {times values from to} {
    lassign [::hodmeas::signal $times $values] times values
    set from [::hodmeas::number $from from]
    set to [::hodmeas::number $to to]
    if {$to <= $from} {
        error "hodlog: average needs from < to, not $from to $to"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "hodlog: window $from to $to runs past the data"
    }
    set area 0.0
    set previous_time {}
    foreach time $times value $values {
        if {$previous_time ne "" && $time > $previous_time && $time > $from && $previous_time < $to} {
            set left [expr {max($previous_time, $from)}]
            set right [expr {min($time, $to)}]
            set slope [expr {($value - $previous_value) / ($time - $previous_time)}]
            set value_left [expr {$previous_value + $slope * ($left - $previous_time)}]
            set value_right [expr {$previous_value + $slope * ($right - $previous_time)}]
            set area [expr {$area + 0.5 * ($value_left + $value_right) * ($right - $left)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return [expr {$area / ($to - $from)}]
}
