# Hodtherm trim procedure

namespace eval ::hodtrim {
    namespace export search

    # N=8 code target at 10 degC: the code at the nominal word 14 at tt
    # (trimsearch conversion at word 14, tt, 10 degC, schematic: 215)
    variable target 215

    # Wait after a trim-word change before a conversion starts, so that the
    # generator's stacks have settled. Trimsettle bench, word 31 to 0 at
    # 10 degC, extracted core: 150 us left 1 count at ss_1v62 and ff_1v98,
    # 250 us leaves 0 counts at every corner.
    variable settle_us 250

    variable word_min 0
    variable word_max 31
    variable code_max 16383
    variable search_n 8

    # Converter calls per search. Five go to the successive approximation,
    # one to word 0 if it ends there, and up to two to each neighbour step.
    variable call_limit 12
}

# Take one reading

# A reading that is missing, garbled, overflowed or timed out stops the search,
# because a code taken from it would pick a wrong word without notice.
proc ::hodtrim::take_reading {convert word n} {
    variable code_max
    if {[catch {{*}$convert $word $n} reading]} {
        error "hodtrim: converter failed at word $word: $reading"
    }
    if {[string trim $reading] eq ""} {
        error "hodtrim: missing reading at word $word"
    }
    if {[catch {dict size $reading}]} {
        error "hodtrim: garbled reading at word $word: '$reading'"
    }
    if {[dict exists $reading status]} {
        set status [dict get $reading status]
        if {$status eq "timeout"} {
            error "hodtrim: converter timed out at word $word"
        }
        if {$status ne "ok"} {
            error "hodtrim: reading at word $word has status '$status'"
        }
    }
    foreach key {word n code ovf} {
        if {![dict exists $reading $key]} {
            error "hodtrim: reading at word $word has no $key: '$reading'"
        }
        if {![regexp {^[0-9]+$} [dict get $reading $key]]} {
            error "hodtrim: reading at word $word has a garbled $key: '[dict get $reading $key]'"
        }
        set value($key) [scan [dict get $reading $key] %d]
    }
    if {$value(word) != $word} {
        error "hodtrim: reading for word $word came back from word $value(word)"
    }
    if {$value(n) != $n} {
        error "hodtrim: reading at word $word came back with N=$value(n), not $n"
    }
    if {$value(ovf) == 1} {
        error "hodtrim: overflowed reading at word $word"
    }
    if {$value(ovf) != 0} {
        error "hodtrim: reading at word $word has ovf $value(ovf)"
    }
    if {$value(code) > $code_max} {
        error "hodtrim: reading at word $word has code $value(code) beyond $code_max"
    }
    return [dict create word $word n $n code $value(code) ovf 0]
}

# Pick the nearest reading

# The word whose code lies nearest the goal; of equal distances the lower
# word, whatever order the readings came in.
proc ::hodtrim::nearest_reading {readings goal} {
    if {[llength $readings] == 0} {
        error "hodtrim: no readings to choose from"
    }
    set best {}
    foreach reading $readings {
        set word [dict get $reading word]
        set distance [expr {abs([dict get $reading code] - $goal)}]
        if {$best eq "" || $distance < $best_distance
                || ($distance == $best_distance && $word < $best)} {
            set best $word
            set best_distance $distance
        }
    }
    return $best
}

# Search the trim word

# The N=8 code rises with the word: a larger word puts more lvt units beside
# M2 and takes svt units off M1, which raises R and so I2/I1. Options:
# -target code, -n N.
proc ::hodtrim::search {convert args} {
    variable target
    variable word_min
    variable word_max
    variable search_n
    variable call_limit

    set options [dict create -target $target -n $search_n]
    if {[llength $args] % 2} {
        error "hodtrim: options come in pairs: $args"
    }
    foreach {option value} $args {
        if {![dict exists $options $option]} {
            error "hodtrim: unknown option '$option'"
        }
        if {![regexp {^[0-9]+$} $value]} {
            error "hodtrim: $option needs a whole number, not '$value'"
        }
        dict set options $option [scan $value %d]
    }
    set goal [dict get $options -target]
    set n [dict get $options -n]
    if {$n ni {8 16 32 64 128 256}} {
        error "hodtrim: -n must be a conversion length from 8 to 256, not $n"
    }

    set codes [dict create]
    set readings {}
    set measure {{word} {
        upvar 1 codes codes readings readings convert convert n n call_limit call_limit
        if {![dict exists $codes $word]} {
            if {[llength $readings] >= $call_limit} {
                error "hodtrim: no result within $call_limit converter calls"
            }
            set reading [::hodtrim::take_reading $convert $word $n]
            lappend readings $reading
            dict set codes $word [dict get $reading code]
        }
        return [dict get $codes $word]
    }}

    # Approximate successively
    set word $word_min
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        set trial [expr {$word | (1 << $bit)}]
        if {[apply $measure $trial] <= $goal} {
            set word $trial
        }
    }

    # Read the bracket
    # The approximation has read word + 1 already, and word itself unless it is 0.
    apply $measure $word
    if {$word < $word_max} {
        apply $measure [expr {$word + 1}]
    }

    # Step to a nearer neighbour
    # Mismatch can make the code fall across a carry, so a word read early in
    # the approximation may be nearer than its final bracket. Start from the
    # nearest word read so far, read both its neighbours, and repeat until no
    # reading is nearer.
    set best [nearest_reading $readings $goal]
    while 1 {
        foreach neighbour [list [expr {$best - 1}] [expr {$best + 1}]] {
            if {$neighbour >= $word_min && $neighbour <= $word_max} {
                apply $measure $neighbour
            }
        }
        set nearer [nearest_reading $readings $goal]
        if {$nearer == $best} {
            break
        }
        set best $nearer
    }
    set distance [expr {abs([dict get $codes $best] - $goal)}]

    # Report saturation
    set code [dict get $codes $best]
    if {$best == $word_min && $goal < $code} {
        set status saturated_low
    } elseif {$best == $word_max && $goal > $code} {
        set status saturated_high
    } else {
        set status in_range
    }

    return [dict create word $best code $code target $goal error_counts $distance \
        status $status readings $readings]
}
