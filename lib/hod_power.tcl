# Hodtherm power measurements

# The power bench (benches/power.tcl) measures conversion power in parts: the
# analog core from a whole-circuit conversion, the restorers' clock edges
# from a run of the restorers alone, and the logic's energy per conversion
# from its gate netlist on transistors, clocked at a raised rate with those
# edges. These procedures measure each part and build the raised-rate clocks.

source [file join [file dirname [info script]] hod_meas.tcl]
source [file join [file dirname [info script]] hod_log.tcl]
source [file join [file dirname [info script]] hod_probe.tcl]

namespace eval ::hodpower {
    namespace export integral real_rate levels transitions edge_list \
        ramps extend replay pwl_source output_stage worst_error
}

# Integral of a sampled signal

# Trapezoids over [from, to]: energy from power, charge from current.
proc ::hodpower::integral {times values from to} {
    set average [::hodlog::average $times $values $from $to]
    return [expr {$average * ($to - $from)}]
}

# Logic power at the real rate

# The logic ran its conversion in scaled_time at a raised clock rate and drew
# energy over it; static is its power with the clocks stopped. The switching
# energy does not depend on the clock period, so at the real rate the same
# energy less the static share is spread over real_time, and the static
# power is added back.
proc ::hodpower::real_rate {energy static scaled_time real_time} {
    set energy [::hodmeas::number $energy energy]
    set static [::hodmeas::number $static "static power"]
    set scaled_time [::hodmeas::number $scaled_time "scaled conversion time"]
    set real_time [::hodmeas::number $real_time "real conversion time"]
    if {$scaled_time <= 0 || $real_time <= 0} {
        error "hodpower: conversion times must be positive, not $scaled_time and $real_time s"
    }
    if {$static < 0} {
        error "hodpower: static power $static W is negative"
    }
    set switching [expr {$energy - $static * $scaled_time}]
    if {$switching < 0} {
        error "hodpower: the conversion's energy $energy J is below its static share [expr {$static * $scaled_time}] J"
    }
    return [expr {$switching / $real_time + $static}]
}

# Edges of a clock

# Every crossing of level in [from, to], in time order, as {time rise} or
# {time fall}.
proc ::hodpower::edge_list {times values level from to} {
    lassign [::hodmeas::signal $times $values] times values
    lassign [::hodmeas::window $times $from $to] from to
    set edges {}
    foreach direction {rise fall} {
        foreach time [::hodmeas::crossings $times $values $level $direction] {
            if {$time >= $from && $time <= $to} {
                lappend edges [list $time $direction]
            }
        }
    }
    return [lsort -real -index 0 $edges]
}

# Levels of a clock

# The value midway between each crossing of level and the next, averaged
# over the high and the low intervals apart. Returns {low high}.
proc ::hodpower::levels {times values level from to} {
    lassign [::hodmeas::signal $times $values] times values
    set edges [edge_list $times $values $level $from $to]
    set highs {}
    set lows {}
    foreach earlier [lrange $edges 0 end-1] later [lrange $edges 1 end] {
        set middle [expr {0.5 * ([lindex $earlier 0] + [lindex $later 0])}]
        set value [value_at $times $values $middle]
        if {[lindex $earlier 1] eq "rise"} {
            lappend highs $value
        } else {
            lappend lows $value
        }
    }
    if {[llength $highs] == 0 || [llength $lows] == 0} {
        error "hodpower: [llength $edges] crossings of $level from $from to $to s give no high and low interval"
    }
    return [list [expr {[tcl::mathop::+ {*}$lows] / [llength $lows]}] \
        [expr {[tcl::mathop::+ {*}$highs] / [llength $highs]}]]
}

# Value at one time, interpolated
proc ::hodpower::value_at {times values time} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "hodpower: time $time is outside the data"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * double($time - $t0) / ($t1 - $t0)}]
}

# Rise and fall times of a clock

# 10% to 90% of the swing from low to high, for each edge whose middle
# crossing lies in [from, to], averaged over rising and falling edges apart.
# The 10% and 90% crossings must lie between the middle crossings of the
# edges before and after. Returns a dict: rise, fall (s), rises, falls
# (how many edges were timed).
proc ::hodpower::transitions {times values low high from to} {
    lassign [::hodmeas::signal $times $values] times values
    set low [::hodmeas::number $low low]
    set high [::hodmeas::number $high high]
    if {$high <= $low} {
        error "hodpower: high level $high is not above low level $low"
    }
    set swing [expr {$high - $low}]
    set middle [expr {$low + 0.5 * $swing}]
    set bottom [expr {$low + 0.1 * $swing}]
    set top [expr {$low + 0.9 * $swing}]
    set all [edge_list $times $values $middle [lindex $times 0] [lindex $times end]]
    foreach name {bottom top} {
        foreach direction {rise fall} {
            set crossed($name,$direction) [::hodmeas::crossings $times $values [set $name] $direction]
        }
    }
    set result [dict create rise {} fall {}]
    for {set index 0} {$index < [llength $all]} {incr index} {
        lassign [lindex $all $index] time direction
        if {$time < $from || $time > $to} {
            continue
        }
        set before [expr {$index > 0 ? [lindex $all $index-1 0] : [lindex $times 0]}]
        set after [expr {$index < [llength $all] - 1 ? [lindex $all $index+1 0] : [lindex $times end]}]
        if {$direction eq "rise"} {
            set first [last_before $crossed(bottom,rise) $time $before]
            set second [first_after $crossed(top,rise) $time $after]
        } else {
            set first [last_before $crossed(top,fall) $time $before]
            set second [first_after $crossed(bottom,fall) $time $after]
        }
        if {$first eq "" || $second eq ""} {
            error "hodpower: the $direction edge at $time s does not pass 10% and 90% of its swing"
        }
        dict lappend result $direction [expr {$second - $first}]
    }
    set rises [llength [dict get $result rise]]
    set falls [llength [dict get $result fall]]
    if {$rises == 0 || $falls == 0} {
        error "hodpower: $rises rising and $falls falling edges from $from to $to s, need one of each"
    }
    return [dict create rise [expr {[tcl::mathop::+ {*}[dict get $result rise]] / $rises}] \
        fall [expr {[tcl::mathop::+ {*}[dict get $result fall]] / $falls}] \
        rises $rises falls $falls]
}

proc ::hodpower::last_before {crossings time limit} {
    set found {}
    foreach crossing $crossings {
        if {$crossing > $limit && $crossing <= $time} {
            set found $crossing
        }
    }
    return $found
}

proc ::hodpower::first_after {crossings time limit} {
    foreach crossing $crossings {
        if {$crossing >= $time && $crossing < $limit} {
            return $crossing
        }
    }
    return {}
}

# Keep the points that straight lines need

# Ramer-Douglas-Peucker on {time value ...}: the first and last points stay,
# and a point stays where the line between its neighbours kept would miss
# a sample by more than tolerance.
proc ::hodpower::thin {points tolerance} {
    set count [expr {[llength $points] / 2}]
    if {$count <= 2} {
        return $points
    }
    set keep [lrepeat $count 0]
    lset keep 0 1
    lset keep end 1
    set stack [list [list 0 [expr {$count - 1}]]]
    while {[llength $stack] > 0} {
        lassign [lindex $stack end] a b
        set stack [lrange $stack 0 end-1]
        set ta [lindex $points [expr {2 * $a}]]
        set va [lindex $points [expr {2 * $a + 1}]]
        set tb [lindex $points [expr {2 * $b}]]
        set vb [lindex $points [expr {2 * $b + 1}]]
        set worst -1
        set worst_index -1
        for {set i [expr {$a + 1}]} {$i < $b} {incr i} {
            set t [lindex $points [expr {2 * $i}]]
            set v [lindex $points [expr {2 * $i + 1}]]
            set line [expr {$tb == $ta ? $va : $va + ($vb - $va) * double($t - $ta) / ($tb - $ta)}]
            set miss [expr {abs($v - $line)}]
            if {$miss > $worst} {
                set worst $miss
                set worst_index $i
            }
        }
        if {$worst > $tolerance} {
            lset keep $worst_index 1
            lappend stack [list $a $worst_index] [list $worst_index $b]
        }
    }
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        if {[lindex $keep $i]} {
            lappend result [lindex $points [expr {2 * $i}]] [lindex $points [expr {2 * $i + 1}]]
        }
    }
    return $result
}

# Edge shapes as straight ramps

# From low to high and back, each a ramp whose 10% to 90% time is the rise
# or fall time given, centred on its middle crossing: the shapes that
# replay draws. Each ramp is cut into as few equal pieces as keep every
# piece within segment seconds, so that ngspice restarts its step inside a
# long ramp: with a 2 ns ramp's ends alone, the step had grown to 0.5 ns at
# the slow clock's middle, and a kit flop took its data there with its
# clock still low (design notes, "Power bench in parts").
proc ::hodpower::ramps {low high rise fall segment} {
    set low [::hodmeas::number $low low]
    set high [::hodmeas::number $high high]
    set rise [::hodmeas::number $rise "rise time"]
    set fall [::hodmeas::number $fall "fall time"]
    set segment [::hodmeas::number $segment segment]
    if {$high <= $low} {
        error "hodpower: high level $high is not above low level $low"
    }
    if {$rise <= 0 || $fall <= 0 || $segment <= 0} {
        error "hodpower: rise and fall times and the segment must be positive, not $rise, $fall and $segment s"
    }
    set shapes [dict create]
    foreach {direction time from to} [list rise $rise $low $high fall $fall $high $low] {
        set full [expr {$time / 0.8}]
        set pieces [expr {max(1, int(ceil($full / $segment - 1e-9)))}]
        set points {}
        for {set index 0} {$index <= $pieces} {incr index} {
            set share [expr {double($index) / $pieces}]
            lappend points [expr {($share - 0.5) * $full}] [expr {$from + ($to - $from) * $share}]
        }
        dict set shapes $direction $points
    }
    return $shapes
}

# Continue a clock's edges at its period

# edges ({time direction}, in order) are known up to the time known; each
# direction's last edge is repeated every period after it, up to until.
# Returns the known edges and the new ones, in order.
proc ::hodpower::extend {edges period known until} {
    set period [::hodmeas::number $period period]
    if {$period <= 0} {
        error "hodpower: the period $period s is not positive"
    }
    set last [dict create]
    set previous -1e300
    foreach edge $edges {
        lassign $edge time direction
        if {$direction ni {rise fall}} {
            error "hodpower: edge direction must be rise or fall, not '$direction'"
        }
        if {$time < $previous || $time > $known} {
            error "hodpower: the known edges must be in order and before $known s"
        }
        set previous $time
        dict set last $direction $time
    }
    foreach direction {rise fall} {
        if {![dict exists $last $direction]} {
            error "hodpower: no $direction edge to continue"
        }
    }
    set added {}
    foreach direction {rise fall} {
        set time [expr {[dict get $last $direction] + $period}]
        while {$time < $until} {
            if {$time > $previous} {
                lappend added [list $time $direction]
            }
            set time [expr {$time + $period}]
        }
    }
    return [concat $edges [lsort -real -index 0 $added]]
}

# Replay a clock at a raised rate

# edges are {time direction} from the whole-circuit run; each is moved to
# begin + (time - origin) / factor and drawn with the shape of its
# direction, shapes being a dict rise/fall of {offset value ...}. Between
# edges the clock holds the level that the last shape ended on; before the
# first it holds the level that the first shape starts from. Edges must
# alternate, and no shape may reach into its neighbour's. Returns
# {time value ...} from time 0.
proc ::hodpower::replay {edges shapes origin begin factor} {
    set factor [::hodmeas::number $factor factor]
    if {$factor < 1} {
        error "hodpower: the rate factor $factor is under 1"
    }
    if {[llength $edges] == 0} {
        error "hodpower: no edges to replay"
    }
    foreach direction {rise fall} {
        if {![dict exists $shapes $direction] || [llength [dict get $shapes $direction]] < 4} {
            error "hodpower: no $direction shape to replay"
        }
    }
    set points {}
    set previous {}
    set previous_end {}
    foreach edge $edges {
        lassign $edge time direction
        if {$direction eq $previous} {
            error "hodpower: two $direction edges follow each other at $time s"
        }
        set centre [expr {$begin + ($time - $origin) / $factor}]
        set shape [dict get $shapes $direction]
        set start [expr {$centre + [lindex $shape 0]}]
        if {$start <= 0} {
            error "hodpower: the edge at $time s would begin at $start s, before the replay"
        }
        if {$previous_end ne "" && $start <= $previous_end} {
            error "hodpower: the edge at $time s overlaps the one before it at a factor of $factor"
        }
        if {[llength $points] == 0} {
            lappend points 0 [lindex $shape 1]
        }
        foreach {offset value} $shape {
            lappend points [expr {$centre + $offset}] $value
        }
        set previous $direction
        set previous_end [expr {$centre + [lindex $shape end-1]}]
    }
    return $points
}

# Write a PWL voltage source

# Continuation lines of a few points each; times to 1 fs.
proc ::hodpower::pwl_source {name plus minus points} {
    if {[llength $points] < 4 || [llength $points] % 2 != 0} {
        error "hodpower: a PWL source needs pairs of time and value, not [llength $points] numbers"
    }
    set lines [list "$name $plus $minus pwl("]
    set line "+"
    set count 0
    set previous -1
    foreach {time value} $points {
        if {$time <= $previous} {
            error "hodpower: PWL times must rise, not $previous then $time"
        }
        set previous $time
        append line [format " %.15g %.6g" [expr {round($time * 1e15) / 1e15}] $value]
        if {[incr count] % 6 == 0} {
            lappend lines $line
            set line "+"
        }
    }
    if {$line ne "+"} {
        lappend lines $line
    }
    lappend lines "+ )"
    return [join $lines \n]
}

# The restorer's output stage

# The kit transistors of cell in the netlist whose drain or source is the
# port out: their gates must share one net inside the cell, and their other
# terminals may be only out and the ports named in supplies. Returns a dict:
# input (that gate net) and subckt, a subcircuit NAME SUPPLIES... IN OUT with
# those devices, nets renamed to its ports.
proc ::hodpower::output_stage {netlist cell out supplies name} {
    set out [string tolower $out]
    set supplies [lmap supply $supplies {string tolower $supply}]
    set body [::hodprobe::subckt_body $netlist $cell hodpower]
    foreach port [concat $supplies [list $out]] {
        if {$port ni [dict get $body ports]} {
            error "hodpower: $cell in '$netlist' has no port $port"
        }
    }
    set devices {}
    foreach words [dict get $body lines] {
        set lower [lmap word $words {string tolower $word}]
        if {[string index [lindex $lower 0] 0] ne "x" || [llength $words] < 6} {
            continue
        }
        if {![regexp {^sky130_fd_pr__[np]fet_} [lindex $lower 5]]} {
            continue
        }
        lassign [lrange $lower 1 4] drain gate source body_net
        if {$drain eq $out || $source eq $out} {
            lappend devices [list $words $drain $gate $source $body_net]
        }
    }
    if {[llength $devices] == 0} {
        error "hodpower: no transistor of $cell drives $out"
    }
    set input [lindex $devices 0 2]
    if {$input in $supplies || $input eq $out} {
        error "hodpower: the stage driving $out in $cell has its gate on $input"
    }
    set body_text {}
    foreach device $devices {
        lassign $device words drain gate source body
        if {$gate ne $input} {
            error "hodpower: the transistors driving $out in $cell have gates on $input and $gate"
        }
        set nets {}
        foreach net [list $drain $gate $source $body] {
            if {$net eq $input} {
                lappend nets IN
            } elseif {$net eq $out} {
                lappend nets OUT
            } elseif {$net in $supplies} {
                lappend nets [string toupper $net]
            } else {
                error "hodpower: a transistor driving $out in $cell reaches net $net"
            }
        }
        append body_text [join [concat [list [lindex $words 0]] $nets [lrange $words 5 end]] " "] \n
    }
    set header ".subckt $name [join [lmap supply $supplies {string toupper $supply}] { }] IN OUT"
    return [dict create input $input subckt "$header\n$body_text.ends $name"]
}

# The worse of two code errors

# Both conversions must hold; returns the index (0 or 1) of the larger.
proc ::hodpower::worst_error {first second} {
    set first [::hodmeas::number $first "code error"]
    set second [::hodmeas::number $second "code error"]
    return [expr {$second > $first ? 1 : 0}]
}
