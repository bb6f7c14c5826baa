# Hodtherm run-log figures

source [file join [file dirname [info script]] hod_meas.tcl]

namespace eval ::hodlog {
    namespace export figures steps carry_steps settled average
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

# For each lower word w, 100*(v(w+1)/v(w) - 1) from the figures <prefix><w>
# in a run log, as a dict from w to its step. With sense falling, for a
# figure that should fall as the word rises, the step is 100*(v(w)/v(w+1) - 1).
# Either way a negative step is one the wrong way.
proc ::hodlog::carry_steps {path words {prefix rho_word} {sense rising}} {
    if {[catch {llength $words} count] || $count == 0} {
        error "hodlog: carry_steps needs a list of words, not '$words'"
    }
    if {$sense ni {rising falling}} {
        error "hodlog: carry sense '$sense' is neither rising nor falling"
    }
    set names {}
    foreach word $words {
        if {![regexp {^[0-9]+$} $word]} {
            error "hodlog: carry word '$word' is not a whole number"
        }
        set word [scan $word %d]
        lappend names $prefix$word $prefix[expr {$word + 1}]
    }
    set figures [figures $path [lsort -unique $names]]
    set result [dict create]
    foreach word $words {
        set word [scan $word %d]
        set pair [list [dict get $figures $prefix$word] [dict get $figures $prefix[expr {$word + 1}]]]
        if {$sense eq "falling"} {
            set pair [lreverse $pair]
        }
        dict set result $word [lindex [steps $pair] 0]
    }
    return $result
}

# Check that a run has settled

# For each name, the figure late and the figure early<name's tail>: late is
# <prefix><w>, early <early_prefix><w>. Fails when any pair differs by more
# than tol_pct of the late figure; else returns the largest difference in %.
proc ::hodlog::settled {path words prefix early_prefix tol_pct} {
    set tol_pct [::hodmeas::number $tol_pct tol_pct]
    set names {}
    foreach word $words {
        lappend names $prefix$word $early_prefix$word
    }
    set figures [figures $path $names]
    set worst 0.0
    foreach word $words {
        set late [dict get $figures $prefix$word]
        set early [dict get $figures $early_prefix$word]
        if {$late == 0} {
            error "hodlog: $prefix$word is zero"
        }
        set change [expr {100.0 * abs($late - $early) / abs($late)}]
        if {$change > $tol_pct} {
            error "hodlog: $prefix$word has not settled: [format %.4g $change]% since $early_prefix$word"
        }
        set worst [expr {max($worst, $change)}]
    }
    return $worst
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
