# Hodtherm time-step convergence

source [file join [file dirname [info script]] hod_meas.tcl]

namespace eval ::hodstep {
    namespace export change_pct settled
}

# Change of a figure between two steps

# 100 |coarse - fine| / |fine|, so the finer run is the reference.
proc ::hodstep::change_pct {coarse fine} {
    set coarse [::hodmeas::number $coarse coarse]
    set fine [::hodmeas::number $fine fine]
    if {$fine == 0.0} {
        error "hodstep: the finer figure is zero, so no relative change"
    }
    return [expr {100.0 * abs($coarse - $fine) / abs($fine)}]
}

# First settled pair of runs

# steps: the largest steps of the runs in order, each half the one before.
# runs: one dict of figures a run. The first pair in which every named figure
# moves by less than limit_pct gives the index of its coarser run; -1 means no
# pair has settled yet.
proc ::hodstep::settled {steps runs names limit_pct} {
    set steps [::hodmeas::numbers $steps steps]
    if {[llength $steps] != [llength $runs]} {
        error "hodstep: [llength $steps] steps against [llength $runs] runs"
    }
    if {[llength $names] == 0} {
        error "hodstep: no figure named"
    }
    foreach step [lrange $steps 0 end-1] next [lrange $steps 1 end] {
        if {$step <= 0.0 || abs($next / $step - 0.5) > 1e-6} {
            error "hodstep: step $next is not half of $step"
        }
    }
    foreach run $runs {
        foreach name $names {
            if {![dict exists $run $name]} {
                error "hodstep: a run lacks the figure $name"
            }
        }
    }
    for {set index 0} {$index < [llength $runs] - 1} {incr index} {
        set coarse [lindex $runs $index]
        set fine [lindex $runs [expr {$index + 1}]]
        set moved 0
        foreach name $names {
            if {[change_pct [dict get $coarse $name] [dict get $fine $name]] >= $limit_pct} {
                set moved 1
            }
        }
        if {!$moved} {
            return $index
        }
    }
    return -1
}
