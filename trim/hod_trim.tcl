# Hodtherm trim procedure

namespace eval ::hodtrim {
    namespace export search cold_insertion hot_insertion calibrate temperature timeout_us

    # N=8 code target at 10 degC: the code at the nominal word 14 at tt
    # (trimsearch conversion at word 14, tt, 10 degC, schematic: 215)
    variable target 215

    # Wait after a trim-word change before a conversion starts, so that the
    # generator's stacks have settled. Word 31 to 0 at 10 degC, extracted
    # core (trimsettle bench, whose case the trimsearch bench now runs):
    # 150 us left 1 count at ss_1v62 and ff_1v98, 250 us leaves 0 counts at
    # every corner.
    variable settle_us 250

    variable word_min 0
    variable word_max 31
    variable code_max 16383
    variable search_n 8

    # Base units of the two branches: M2 is 10 lvt units and M1 11 svt units
    # (spice/hod_gen.spice), so with the arrays (spice/hod_trim.spice)
    # R(w) = u (10 + w) / (11 + 31 - w).
    variable lvt_base 10
    variable svt_base 11

    # The lvt half moves ln rho more than the svt half. Fitting
    # ln rho(w) - ln rho(0) = b_lvt ln((10 + w)/10) - b_svt ln((42 - w)/42)
    # to the 32 words of `signoff sim signoff/hodtherm.toml trim --corner C
    # --at temp=10` (extracted hod_gen and hod_trim, schematic hod_mirror)
    # gives b_lvt/b_svt = 1.58 at tt, 1.51 at ss_1v62 and 1.62 at ff_1v98.
    # From the two end words, a single beta on ln R predicts the word of a
    # ratio up to 1.23, 1.11 and 1.30 words high in the middle of the range;
    # this weight brings it within 0.09, 0.19 and 0.08 words.
    variable lvt_weight 1.57

    # Conversions per search, the procedure's bound. A part whose code follows
    # the power law takes 5: both ends, then the predicted word and its two
    # neighbours. A prediction one word off takes one more, and so may each
    # carry that mismatch turns over.
    variable call_limit 12

    # Calibration readings
    variable reading_n 256
    variable calibration_apart_c 20

    # Fixed-point format of the calibration
    # gain_q and offset_q are signed integers in 1/256 degC, and the firmware
    # result is in 1/256 degC as well. Bounds keep gain_q x N plus half a
    # code inside a signed 32-bit word for N up to 256, and the result with it.
    variable gain_fraction_bits 8
    variable offset_fraction_bits 8
    variable result_fraction_bits 8
    variable gain_q_limit [expr {1 << 22}]
    variable offset_q_limit [expr {1 << 23}]

    # Slowest slow-ring period and the host's margin on it
    # N=8 conversions at 0 degC on the extracted core (span bench, word 14):
    # 21.8 us at ss_1v62, 29.1 us at tt, 40.7 us at ff_1v98; and 54.4 us at
    # ff_1v98 at word 31, where I1 is the smallest share of I_T (one
    # conversion through the trim search's converter). The ring is slowest
    # at ff, not at ss. The margin covers high resistors, which slowed it
    # about 1.3 times at ff and 70 degC (crossings record), and mismatch.
    variable slow_period_max_us 55.0
    variable timeout_margin 2.0

    # Slow periods of a conversion beyond its window: two to release the
    # reset, one of warm-up, up to the close time-out of eight and half a
    # period to the first edge, as rtl/hod_ctrl.sv counts them.
    variable overhead_cycles 12
}

# Check one reading

# A reading that is missing, garbled, overflowed or timed out stops the search,
# because a code taken from it would pick a wrong word without notice.
proc ::hodtrim::check_converted {word n reading} {
    variable code_max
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

# Take one reading

proc ::hodtrim::take_reading {convert word n} {
    if {[catch {{*}$convert $word $n} reading]} {
        error "hodtrim: converter failed at word $word: $reading"
    }
    return [check_converted $word $n $reading]
}

# Take a round of readings at once

# A batch converter takes a list of words and N, and returns one reading a
# word in the order asked, so that a bench can convert them side by side. A
# list of another length, or a reading from another word, stops the search
# as a bad reading does.
proc ::hodtrim::take_batch {batch words n} {
    if {[catch {{*}$batch $words $n} answer]} {
        error "hodtrim: batch converter failed at words [join $words {, }]: $answer"
    }
    if {[catch {llength $answer} count]} {
        error "hodtrim: batch converter gave a garbled list for words [join $words {, }]: '$answer'"
    }
    if {$count != [llength $words]} {
        error "hodtrim: batch converter gave $count readings for the [llength $words] words [join $words {, }]"
    }
    set readings {}
    foreach word $words reading $answer {
        lappend readings [check_converted $word $n $reading]
    }
    return $readings
}

# Take a round with whichever converter was given

# A one-word converter reads the round's words one after the other, in order.
proc ::hodtrim::take_round {convert batch words n} {
    if {$batch ne ""} {
        return [take_batch $batch $words $n]
    }
    set readings {}
    foreach word $words {
        lappend readings [take_reading $convert $word $n]
    }
    return $readings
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

# Give ln R at a word

# ln R(w) - ln u, from the arrays' unit counts
proc ::hodtrim::log_ratio {word} {
    variable lvt_base
    variable svt_base
    variable word_max
    return [expr {log(double($lvt_base + $word) / ($svt_base + $word_max - $word))}]
}

# Give the trim coordinate at a word

# ln code is close to a straight line in this coordinate: the lvt half's
# ln(10 + w) weighted by lvt_weight against the svt half's ln(42 - w).
proc ::hodtrim::coordinate {word} {
    variable lvt_base
    variable svt_base
    variable word_max
    variable lvt_weight
    return [expr {$lvt_weight * log(double($lvt_base + $word)) - log(double($svt_base + $word_max - $word))}]
}

# Give the word at a coordinate

# The inverse of coordinate, as a real number, by halving: the coordinate
# rises from minus to plus infinity between -10 and 42.
proc ::hodtrim::word_at_coordinate {value} {
    variable lvt_base
    variable svt_base
    variable word_max
    set low [expr {-double($lvt_base)}]
    set high [expr {double($svt_base + $word_max)}]
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[coordinate $middle] < $value} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# Measure beta

# The slope of ln code against ln R between two words. The N=8 code is close
# to proportional to I2/I1 = rho, and rho ~ R^beta.
proc ::hodtrim::beta {low code_low high code_high} {
    return [expr {(log($code_high) - log($code_low)) / ([log_ratio $high] - [log_ratio $low])}]
}

# Predict the word of a code

# The word, as a real number, where the line of ln code against the trim
# coordinate through the readings at two words reaches the goal. Between the
# ends its slope is the part's; between nearer words, the local one.
proc ::hodtrim::predict_word {low code_low high code_high goal} {
    if {$code_low < 1 || $code_high < 1 || $goal < 1 || $code_low == $code_high} {
        error "hodtrim: no prediction from code $code_low at word $low and code $code_high at word $high"
    }
    set fraction [expr {(log($goal) - log($code_low)) / (log($code_high) - log($code_low))}]
    return [word_at_coordinate [expr {[coordinate $low] + $fraction * ([coordinate $high] - [coordinate $low])}]]
}

# Find the words read around the goal

# Of the words read next to best (the nearest word above it and the nearest
# below it that have been read), the one whose code and best's enclose the
# goal, as {lower higher}; of two, the pair with fewer words between them,
# the lower pair on a tie. {} when neither encloses the goal.
proc ::hodtrim::bracket {codes best goal} {
    set words [lsort -integer [dict keys $codes]]
    set index [lsearch -exact -integer $words $best]
    if {$index < 0} {
        error "hodtrim: word $best has not been read"
    }
    set found {}
    foreach other [list [lindex $words [expr {$index - 1}]] [lindex $words [expr {$index + 1}]]] {
        if {$other eq ""} {
            continue
        }
        set low [expr {min($best, $other)}]
        set high [expr {max($best, $other)}]
        set code_low [dict get $codes $low]
        set code_high [dict get $codes $high]
        if {$code_low < 1 || $code_high < 1 || $code_low == $code_high
                || $goal < min($code_low, $code_high) || $goal > max($code_low, $code_high)} {
            continue
        }
        if {$found eq "" || $high - $low < [lindex $found 1] - [lindex $found 0]} {
            set found [list $low $high]
        }
    }
    return $found
}

# Search the trim word

# The N=8 code rises with the word: a larger word puts more lvt units beside
# M2 and takes svt units off M1, which raises R and so I2/I1. The search
# reads in rounds, so that a bench can convert a round's words side by side:
#
# 1. Both ends, 0 and 31. They tell saturation, and beta for this part.
# 2. While the goal lies between the codes of the nearest word read and a
#    word read two or more words from it, the word that the power law
#    through the two predicts (ln code a straight line in the trim
#    coordinate), and its two neighbours, of those that lie between the two.
# 3. Mismatch can make the code fall across a carry, so a word read early
#    may be nearer than the prediction: the nearest word read so far, lower
#    word on a tie, has its unread neighbours read, until both neighbours of
#    the nearest word have been read.
#
# Options: -target code, -n N, and -batch converter, which takes a round's
# words at once in place of the one-word converter (give convert as {}).
proc ::hodtrim::search {convert args} {
    variable target
    variable word_min
    variable word_max
    variable search_n
    variable call_limit
    variable code_max

    set options [dict create -target $target -n $search_n -batch {}]
    if {[llength $args] % 2} {
        error "hodtrim: options come in pairs: $args"
    }
    foreach {option value} $args {
        if {![dict exists $options $option]} {
            error "hodtrim: unknown option '$option'"
        }
        if {$option eq "-batch"} {
            dict set options $option $value
            continue
        }
        if {![regexp {^[0-9]+$} $value]} {
            error "hodtrim: $option needs a whole number, not '$value'"
        }
        dict set options $option [scan $value %d]
    }
    set goal [dict get $options -target]
    set n [dict get $options -n]
    set batch [dict get $options -batch]
    if {$n ni {8 16 32 64 128 256}} {
        error "hodtrim: -n must be a conversion length from 8 to 256, not $n"
    }
    if {$goal < 1 || $goal > $code_max} {
        error "hodtrim: -target must be a code from 1 to $code_max, not $goal"
    }
    if {($convert eq "") == ($batch eq "")} {
        error "hodtrim: give either a one-word converter or -batch, not [expr {$batch eq "" ? "neither" : "both"}]"
    }

    set codes [dict create]
    set readings {}
    set rounds {}
    set round [list $word_min $word_max]
    while 1 {
        if {[llength $readings] + [llength $round] > $call_limit} {
            error "hodtrim: no result within $call_limit conversions"
        }
        foreach reading [take_round $convert $batch $round $n] {
            lappend readings $reading
            dict set codes [dict get $reading word] [dict get $reading code]
        }
        lappend rounds $round

        # Check the ends
        if {[llength $rounds] == 1} {
            set code_low [dict get $codes $word_min]
            set code_high [dict get $codes $word_max]
            if {$code_low < 1} {
                error "hodtrim: code 0 at word $word_min, so the power law has no start"
            }
            if {$code_high <= $code_low} {
                error "hodtrim: code $code_high at word $word_max is not above code $code_low at word $word_min, so the word does not raise the code"
            }
            set beta [beta $word_min $code_low $word_max $code_high]
        }

        # Stop when the nearest word's neighbours are read
        set best [nearest_reading $readings $goal]
        set unread {}
        foreach neighbour [list [expr {$best - 1}] [expr {$best + 1}]] {
            if {$neighbour >= $word_min && $neighbour <= $word_max && ![dict exists $codes $neighbour]} {
                lappend unread $neighbour
            }
        }
        if {[llength $unread] == 0} {
            break
        }

        # Predict, or step to the neighbours
        # The predicted word lies in the pair, so at least one of it and its
        # neighbours lies between the pair's words.
        set pair [bracket $codes $best $goal]
        if {[llength $pair] == 2 && [lindex $pair 1] - [lindex $pair 0] >= 2} {
            lassign $pair low high
            set predicted [predict_word $low [dict get $codes $low] $high [dict get $codes $high] $goal]
            set centre [expr {round($predicted)}]
            set round {}
            foreach word [list [expr {$centre - 1}] $centre [expr {$centre + 1}]] {
                if {$word > $low && $word < $high} {
                    lappend round $word
                }
            }
        } else {
            set round $unread
        }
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
        status $status readings $readings conversions [llength $readings] \
        rounds $rounds beta [format %.4f $beta]]
}

# Give the host's time-out

# Microseconds that a host waits for ready before it gives up on a conversion
# of length N. Both rings dead never raise ready, so the host needs this.
proc ::hodtrim::timeout_us {n} {
    variable slow_period_max_us
    variable timeout_margin
    variable overhead_cycles
    if {![string is integer -strict $n] || $n ni {8 16 32 64 128 256}} {
        error "hodtrim: time-out asked for conversion length '$n', not one of 8 to 256"
    }
    return [expr {int(ceil($timeout_margin * ($n + $overhead_cycles) * $slow_period_max_us))}]
}

# Check a temperature

proc ::hodtrim::check_temperature {insertion temp_c} {
    if {![regexp {^\s*[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?\s*$} $temp_c]
            || [catch {expr {double($temp_c)}} value] || abs($value) > 1000.0} {
        error "hodtrim: $insertion insertion: temperature '$temp_c' is not a number of degC"
    }
    return $value
}

# Check a calibration reading

# A reading kept from an insertion is checked again here, since the insertion
# dicts may have been stored and read back on the tester. A code of 0 would
# divide by zero in the firmware.
proc ::hodtrim::check_reading {insertion reading} {
    variable reading_n
    variable code_max
    if {[string trim $reading] eq ""} {
        error "hodtrim: $insertion insertion: missing reading"
    }
    if {[catch {dict size $reading}]} {
        error "hodtrim: $insertion insertion: garbled reading '$reading'"
    }
    foreach key {word n code ovf} {
        if {![dict exists $reading $key]} {
            error "hodtrim: $insertion insertion: reading has no $key: '$reading'"
        }
        if {![regexp {^[0-9]+$} [dict get $reading $key]]} {
            error "hodtrim: $insertion insertion: reading has a garbled $key: '[dict get $reading $key]'"
        }
        set value($key) [scan [dict get $reading $key] %d]
    }
    if {$value(word) > 31} {
        error "hodtrim: $insertion insertion: reading has word $value(word), not 0 to 31"
    }
    if {$value(n) != $reading_n} {
        error "hodtrim: $insertion insertion: reading at word $value(word) has N=$value(n), not $reading_n"
    }
    if {$value(ovf) != 0} {
        error "hodtrim: $insertion insertion: overflowed reading at word $value(word)"
    }
    if {$value(code) < 1 || $value(code) > $code_max} {
        error "hodtrim: $insertion insertion: reading at word $value(word) has code $value(code), not 1 to $code_max"
    }
    return [dict create word $value(word) n $value(n) code $value(code) ovf 0]
}

# Take a calibration reading

proc ::hodtrim::insertion_reading {insertion convert word} {
    variable reading_n
    if {[catch {take_reading $convert $word $reading_n} reading]} {
        error "hodtrim: $insertion insertion: [regsub {^hodtrim: } $reading {}]"
    }
    return [check_reading $insertion $reading]
}

# Run the cold insertion

proc ::hodtrim::cold_insertion {convert temp_c} {
    set temp_c [check_temperature cold $temp_c]
    if {[catch {search $convert} search]} {
        error "hodtrim: cold insertion: [regsub {^hodtrim: } $search {}]"
    }
    set word [dict get $search word]
    set reading [insertion_reading cold $convert $word]
    return [dict create kind cold temp_c $temp_c word $word \
        status [dict get $search status] search $search reading $reading]
}

# Run the hot insertion

# Without a word the cold search has not run yet, so every word is read and
# calibrate keeps the one that the search picks later.
proc ::hodtrim::hot_insertion {convert temp_c args} {
    variable word_min
    variable word_max
    if {[llength $args] > 1} {
        error "hodtrim: hot insertion: takes one word at most, not '$args'"
    }
    set temp_c [check_temperature hot $temp_c]
    if {[llength $args] == 1} {
        set word [lindex $args 0]
        if {![regexp {^[0-9]+$} $word] || [scan $word %d] > $word_max} {
            error "hodtrim: hot insertion: trim word '$word' is not $word_min to $word_max"
        }
        set words [list [scan $word %d]]
    } else {
        set words {}
        for {set word $word_min} {$word <= $word_max} {incr word} {
            lappend words $word
        }
    }
    set readings {}
    foreach word $words {
        lappend readings [insertion_reading hot $convert $word]
    }
    return [dict create kind hot temp_c $temp_c readings $readings]
}

# Divide as the firmware does

# Rounds to the nearest integer, halves away from zero: C's truncating
# division of (numerator +- denominator/2) by a positive denominator.
proc ::hodtrim::divide_rounded {numerator denominator} {
    set half [expr {$denominator / 2}]
    if {$numerator >= 0} {
        return [expr {($numerator + $half) / $denominator}]
    }
    return [expr {-((-$numerator + $half) / $denominator)}]
}

# Round a real as the calibration does

proc ::hodtrim::round_half_away {value} {
    if {$value >= 0} {
        return [expr {entier(floor($value + 0.5))}]
    }
    return [expr {-entier(floor(-$value + 0.5))}]
}

# Check an insertion's dict

proc ::hodtrim::insertion_field {insertion kind key} {
    if {![dict exists $insertion $key]} {
        error "hodtrim: $kind insertion: no $key in '$insertion'"
    }
    return [dict get $insertion $key]
}

# Calibrate from the two insertions

# The line T = gain (N/code) + offset through the two readings at the cold
# search's word. gain_q is the gain rounded to 1/256 degC, and offset_q puts
# the line midway between the two points with that rounded gain, rounded to
# 1/256 degC. Against the exact line the firmware's result is off by at most
# 1/512 from each of offset_q and the division, and 1/512 times the distance
# of N/code from the two points' mean: under 0.0042 degC for N/code up to
# 0.128 (code 2000 at N=256).
proc ::hodtrim::calibrate {first second} {
    variable calibration_apart_c
    variable gain_fraction_bits
    variable offset_fraction_bits
    variable result_fraction_bits
    variable gain_q_limit
    variable offset_q_limit

    # Sort the insertions
    set kinds {}
    foreach insertion [list $first $second] name {first second} {
        if {[catch {dict size $insertion}] || ![dict exists $insertion kind]} {
            error "hodtrim: $name insertion is garbled: '$insertion'"
        }
        set kind [dict get $insertion kind]
        if {$kind ni {cold hot}} {
            error "hodtrim: $name insertion has kind '$kind', not cold or hot"
        }
        if {$kind in $kinds} {
            error "hodtrim: two $kind insertions, and no [expr {$kind eq "cold" ? "hot" : "cold"}] one"
        }
        lappend kinds $kind
        set insertions($kind) $insertion
    }

    # Check the cold insertion
    set cold_temp_c [check_temperature cold [insertion_field $insertions(cold) cold temp_c]]
    set word [insertion_field $insertions(cold) cold word]
    set status [insertion_field $insertions(cold) cold status]
    if {$status ni {in_range saturated_low saturated_high}} {
        error "hodtrim: cold insertion: trim status '$status' is not in_range, saturated_low or saturated_high"
    }
    set cold [check_reading cold [insertion_field $insertions(cold) cold reading]]
    if {![regexp {^[0-9]+$} $word] || [dict get $cold word] != $word} {
        error "hodtrim: cold insertion: reading at word [dict get $cold word] is not at the searched word '$word'"
    }
    set word [dict get $cold word]

    # Find the hot reading at the cold word
    set hot_temp_c [check_temperature hot [insertion_field $insertions(hot) hot temp_c]]
    set readings [insertion_field $insertions(hot) hot readings]
    if {[catch {llength $readings}] || [llength $readings] == 0} {
        error "hodtrim: hot insertion: missing readings: '$readings'"
    }
    set found {}
    set others {}
    foreach reading $readings {
        set reading [check_reading hot $reading]
        if {[dict get $reading word] == $word} {
            if {$found ne ""} {
                error "hodtrim: hot insertion: two readings at word $word"
            }
            set found $reading
        } else {
            lappend others [dict get $reading word]
        }
    }
    if {$found eq ""} {
        if {[llength $readings] == 1} {
            error "hodtrim: hot insertion: reading at word [lindex $others 0], not at the cold search's word $word"
        }
        error "hodtrim: hot insertion: no reading at the cold search's word $word among [llength $readings]"
    }
    set hot $found

    # Check the two points
    if {$hot_temp_c - $cold_temp_c < $calibration_apart_c} {
        error [format "hodtrim: hot insertion at %g degC is not %g degC above the cold insertion at %g degC" \
            $hot_temp_c $calibration_apart_c $cold_temp_c]
    }
    set cold_n [dict get $cold n]
    set cold_code [dict get $cold code]
    set hot_n [dict get $hot n]
    set hot_code [dict get $hot code]
    if {$cold_n * $hot_code == $hot_n * $cold_code} {
        error "hodtrim: hot insertion: N/code equals the cold insertion's ($hot_n/$hot_code against $cold_n/$cold_code)"
    }

    # Fit the line
    set cold_ratio [expr {double($cold_n) / $cold_code}]
    set hot_ratio [expr {double($hot_n) / $hot_code}]
    set gain_exact [expr {($hot_temp_c - $cold_temp_c) / ($hot_ratio - $cold_ratio)}]
    set gain_q [round_half_away [expr {$gain_exact * (1 << $gain_fraction_bits)}]]
    set gain [expr {double($gain_q) / (1 << $gain_fraction_bits)}]
    set offset_q [round_half_away [expr {(1 << $offset_fraction_bits)
        * (($cold_temp_c + $hot_temp_c) - $gain * ($cold_ratio + $hot_ratio)) / 2.0}]]
    set offset [expr {double($offset_q) / (1 << $offset_fraction_bits)}]

    # Check the format's range
    if {$gain_q == 0 || abs($gain_q) >= $gain_q_limit} {
        error [format "hodtrim: gain %.3f degC is outside the format's range (not 0, under %g degC either way)" \
            $gain_exact [expr {double($gain_q_limit) / (1 << $gain_fraction_bits)}]]
    }
    if {abs($offset_q) >= $offset_q_limit} {
        error [format "hodtrim: offset %.3f degC is outside the format's range (under %g degC either way)" \
            $offset [expr {double($offset_q_limit) / (1 << $offset_fraction_bits)}]]
    }

    return [dict create word $word status $status \
        cold_temp_c $cold_temp_c hot_temp_c $hot_temp_c \
        gain_q $gain_q offset_q $offset_q gain $gain offset $offset \
        gain_fraction_bits $gain_fraction_bits offset_fraction_bits $offset_fraction_bits \
        result_fraction_bits $result_fraction_bits \
        gain_q_limit $gain_q_limit offset_q_limit $offset_q_limit \
        rounding nearest_half_away_from_zero]
}

# Convert a code as the firmware does

# result_q = round(gain_q x N / code) + offset_q, in 1/256 degC, with the
# rounding of divide_rounded; offset_q and the result share the gain's 8
# fraction bits, so no shift is needed.
proc ::hodtrim::temperature {calibration n code} {
    variable code_max
    variable result_fraction_bits
    foreach key {gain_q offset_q} {
        if {[catch {dict get $calibration $key} value] || ![string is wide -strict $value]} {
            error "hodtrim: calibration has no whole $key: '$calibration'"
        }
    }
    if {![string is integer -strict $n] || $n ni {8 16 32 64 128 256}} {
        error "hodtrim: conversion length '$n' is not one of 8 to 256"
    }
    if {![string is integer -strict $code] || $code < 1 || $code > $code_max} {
        error "hodtrim: code '$code' is not 1 to $code_max"
    }
    set result_q [expr {[divide_rounded [expr {[dict get $calibration gain_q] * $n}] $code]
        + [dict get $calibration offset_q]}]
    return [expr {double($result_q) / (1 << $result_fraction_bits)}]
}
