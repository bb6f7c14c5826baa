# Calibration tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass body error} {*}$argv

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root trim hod_trim.tcl]

# Model a known ratio curve

# N/code = (T - offset) / (gain s(w)) with gain 2700 degC and offset -90 degC,
# and s(w) = 1 + (w - 10)/50 raising the code with the word. At word 10
# (s = 1) the N=8 code at 10 degC is 216, nearest the target 215, and the
# N=256 codes are whole: 6912 at 10 degC, 4608 at 60 degC, 4320 at 70 degC.
set die_c 10.0
set calls {}

proc curve_code {word n temp_c} {
    set scale [expr {1 + ($word - 10) / 50.0}]
    expr {round($n * 2700.0 * $scale / ($temp_c + 90.0))}
}

proc curve {word n} {
    lappend ::calls [list $word $n]
    dict create word $word n $n code [curve_code $word $n $::die_c] ovf 0
}

# Spoil the N=256 reading at one word
proc spoil {bad_word kind word n} {
    if {$n != 256 || $word != $bad_word} {
        return [curve $word $n]
    }
    set code [curve_code $word $n $::die_c]
    switch -- $kind {
        missing {return ""}
        garbled {return [dict create word $word n $n code 69x2 ovf 0]}
        overflow {return [dict create word $word n $n code 16383 ovf 1]}
        timeout {return [dict create word $word n $n status timeout]}
        raise {error "no ready within 29810 us"}
    }
}

# Return a fixed N=256 code at every word
proc flat {code word n} {
    if {$n != 256} {
        return [curve $word $n]
    }
    dict create word $word n $n code $code ovf 0
}

proc cold_at {temp_c {converter curve}} {
    set ::die_c $temp_c
    ::hodtrim::cold_insertion $converter $temp_c
}

proc hot_at {temp_c args} {
    set converter curve
    if {[llength $args] > 0 && [lindex $args 0] eq "-converter"} {
        set converter [lindex $args 1]
        set args [lrange $args 2 end]
    }
    set ::die_c $temp_c
    ::hodtrim::hot_insertion $converter $temp_c {*}$args
}

proc figures {calibration} {
    lmap key {word status cold_temp_c hot_temp_c gain_q offset_q gain offset} {
        dict get $calibration $key
    }
}

# Drop one word's reading from an insertion that read all 32
proc without_word {insertion word} {
    set kept {}
    foreach reading [dict get $insertion readings] {
        if {[dict get $reading word] != $word} {
            lappend kept $reading
        }
    }
    dict set insertion readings $kept
    return $insertion
}

# Run the insertions

test cold-1 {cold insertion searches at N=8 and reads N=256 at the word} -body {
    set calls {}
    set cold [cold_at 10]
    list [dict get $cold kind] [dict get $cold temp_c] [dict get $cold word] \
        [dict get $cold status] [dict get $cold reading] \
        [dict get $cold search word] [lindex $calls end] \
        [lsort -unique [lmap call [lrange $calls 0 end-1] {lindex $call 1}]]
} -result {cold 10.0 10 in_range {word 10 n 256 code 6912 ovf 0} 10 {10 256} 8}

test hot-1 {hot insertion with a word reads it once at N=256} -body {
    set calls {}
    set hot [hot_at 60 10]
    list [dict get $hot kind] [dict get $hot temp_c] [dict get $hot readings] $calls
} -result {hot 60.0 {{word 10 n 256 code 4608 ovf 0}} {{10 256}}}

test hot-2 {hot insertion that comes first reads all 32 words at N=256} -body {
    set calls {}
    set hot [hot_at 60]
    list [llength [dict get $hot readings]] [llength $calls] \
        [lsort -unique [lmap call $calls {lindex $call 1}]] \
        [lmap reading [dict get $hot readings] {dict get $reading word}] \
        [lindex [dict get $hot readings] 10]
} -result [list 32 32 256 [lsort -integer [lmap word [lrepeat 32 0] {incr counter; expr {$counter - 1}}]] \
    {word 10 n 256 code 4608 ovf 0}]

# Calibrate against the known curve

test calibrate-1 {cold first gives gain 2700 and offset -90 degC exactly} -body {
    set cold [cold_at 10]
    set hot [hot_at 60 [dict get $cold word]]
    figures [::hodtrim::calibrate $cold $hot]
} -result {10 in_range 10.0 60.0 691200 -23040 2700.0 -90.0}

test calibrate-2 {hot first with 32 readings gives the same, in either argument order} -body {
    set hot [hot_at 60]
    set cold [cold_at 10]
    list [figures [::hodtrim::calibrate $hot $cold]] [figures [::hodtrim::calibrate $cold $hot]]
} -result {{10 in_range 10.0 60.0 691200 -23040 2700.0 -90.0} {10 in_range 10.0 60.0 691200 -23040 2700.0 -90.0}}

test calibrate-3 {both orders of insertion give equal dicts} -body {
    set cold [cold_at 10]
    set hot_second [hot_at 60 [dict get $cold word]]
    set hot_first [hot_at 60]
    string equal [::hodtrim::calibrate $cold $hot_second] [::hodtrim::calibrate $hot_first $cold]
} -result 1

test calibrate-4 {hot insertion at 70 degC gives the same line} -body {
    set cold [cold_at 10]
    figures [::hodtrim::calibrate [hot_at 70 [dict get $cold word]] $cold]
} -result {10 in_range 10.0 70.0 691200 -23040 2700.0 -90.0}

test calibrate-5 {format constants come with the result} -body {
    set cold [cold_at 10]
    set calibration [::hodtrim::calibrate $cold [hot_at 60 10]]
    lmap key {gain_fraction_bits offset_fraction_bits result_fraction_bits gain_q_limit offset_q_limit rounding} {
        dict get $calibration $key
    }
} -result {8 8 8 4194304 8388608 nearest_half_away_from_zero}

test calibrate-6 {saturated search passes its status on} -body {
    # At -10 degC word 0 (s = 0.8) gives the N=8 code 216, above the target
    # 215, and its line has the gain 2160 degC
    set cold [cold_at -10]
    figures [::hodtrim::calibrate $cold [hot_at 30 0]]
} -result {0 saturated_low -10.0 30.0 552960 -23040 2160.0 -90.0}

test calibrate-7 {temperatures 20 degC apart are enough} -body {
    set cold [cold_at 10]
    figures [::hodtrim::calibrate $cold [hot_at 30 10]]
} -result [list 10 in_range 10.0 30.0 691200 -23040 2700.0 -90.0]

test calibrate-8 {codes that rise with temperature give a negative gain} -body {
    # The cold code 4608 and the hot code 6912, the known curve's codes
    # swapped, give the line's mirror image: -2700 degC and 160 degC.
    set cold [dict create kind cold temp_c 10 word 10 status in_range search {} \
        reading {word 10 n 256 code 4608 ovf 0}]
    set hot [dict create kind hot temp_c 60 readings {{word 10 n 256 code 6912 ovf 0}}]
    figures [::hodtrim::calibrate $cold $hot]
} -result {10 in_range 10.0 60.0 -691200 40960 -2700.0 160.0}

# Apply the fixed-point calibration

test firmware-1 {the calibration points read back their temperatures} -body {
    set calibration [dict create gain_q 691200 offset_q -23040]
    list [::hodtrim::temperature $calibration 256 6912] [::hodtrim::temperature $calibration 256 4608] \
        [::hodtrim::temperature $calibration 8 216]
} -result {10.0 60.0 10.0}

test firmware-2 {a code between rounds the quotient to the nearest 1/256} -body {
    # 691200 x 256 / 5000 = 35389.44 rounds to 35389, and 35389 - 23040 = 12349
    set calibration [dict create gain_q 691200 offset_q -23040]
    list [::hodtrim::temperature $calibration 256 5000] [expr {12349 / 256.0}]
} -result {48.23828125 48.23828125}

test firmware-3 {division rounds to nearest, halves away from zero} -body {
    lmap pair {{5 2} {-5 2} {7 3} {8 3} {-8 3} {-7 3} {4 2} {0 7}} {
        ::hodtrim::divide_rounded {*}$pair
    }
} -result {3 -3 2 3 -3 -2 2 0}

test firmware-4 {fixed point stays within 0.0042 degC of the exact line} -body {
    # Codes 6911 and 4607 make a line that 1/256 degC cannot hold exactly
    set cold [dict create kind cold temp_c 10 word 10 status in_range search {} \
        reading {word 10 n 256 code 6911 ovf 0}]
    set hot [dict create kind hot temp_c 60 readings {{word 10 n 256 code 4607 ovf 0}}]
    set calibration [::hodtrim::calibrate $cold $hot]
    set gain [expr {50.0 / (256.0 / 4607 - 256.0 / 6911)}]
    set offset [expr {10.0 - $gain * 256.0 / 6911}]
    set worst_exact 0.0
    set worst_stored 0.0
    for {set code 2000} {$code <= 16383} {incr code 7} {
        set firmware [::hodtrim::temperature $calibration 256 $code]
        set worst_exact [expr {max($worst_exact, abs($firmware - ($gain * 256.0 / $code + $offset)))}]
        set worst_stored [expr {max($worst_stored, abs($firmware - ([dict get $calibration gain] * 256.0 / $code
            + [dict get $calibration offset])))}]
    }
    list [expr {$worst_exact <= 0.0042}] [expr {$worst_stored <= 1.0 / 512}] \
        [expr {abs([dict get $calibration gain] - $gain) <= 1.0 / 512}] \
        [expr {$worst_exact > 0}]
} -result {1 1 1 1}

test firmware-5 {a garbled code fails} -body {
    ::hodtrim::temperature {gain_q 691200 offset_q -23040} 256 6x12
} -returnCodes error -output {} -result {hodtrim: code '6x12' is not 1 to 16383}

test firmware-6 {a zero code fails} -body {
    ::hodtrim::temperature {gain_q 691200 offset_q -23040} 256 0
} -returnCodes error -output {} -result {hodtrim: code '0' is not 1 to 16383}

test firmware-7 {a conversion length the logic cannot set fails} -body {
    ::hodtrim::temperature {gain_q 691200 offset_q -23040} 100 6912
} -returnCodes error -output {} -result {hodtrim: conversion length '100' is not one of 8 to 256}

test firmware-8 {a calibration without a whole gain fails} -body {
    ::hodtrim::temperature {gain_q 2700.0 offset_q -23040} 256 6912
} -returnCodes error -output {} -match glob -result {hodtrim: calibration has no whole gain_q*}

# Refuse bad readings

test reading-1 {missing N=256 reading in the cold insertion fails} -body {
    set die_c 10
    ::hodtrim::cold_insertion {spoil 10 missing} 10
} -returnCodes error -output {} -result {hodtrim: cold insertion: missing reading at word 10}

test reading-2 {garbled N=256 reading in the cold insertion fails} -body {
    set die_c 10
    ::hodtrim::cold_insertion {spoil 10 garbled} 10
} -returnCodes error -output {} -result {hodtrim: cold insertion: reading at word 10 has a garbled code: '69x2'}

test reading-3 {overflowed reading in the hot insertion fails} -body {
    hot_at 60 -converter {spoil 10 overflow} 10
} -returnCodes error -output {} -result {hodtrim: hot insertion: overflowed reading at word 10}

test reading-4 {timed-out reading in the hot insertion fails} -body {
    hot_at 60 -converter {spoil 10 timeout} 10
} -returnCodes error -output {} -result {hodtrim: hot insertion: converter timed out at word 10}

test reading-5 {missing reading among the 32 of a hot insertion fails} -body {
    hot_at 60 -converter {spoil 17 missing}
} -returnCodes error -output {} -result {hodtrim: hot insertion: missing reading at word 17}

test reading-6 {garbled reading among the 32 of a hot insertion fails} -body {
    hot_at 60 -converter {spoil 17 garbled}
} -returnCodes error -output {} -result {hodtrim: hot insertion: reading at word 17 has a garbled code: '69x2'}

test reading-7 {converter error in the cold insertion fails} -body {
    set die_c 10
    ::hodtrim::cold_insertion {spoil 10 raise} 10
} -returnCodes error -output {} -result {hodtrim: cold insertion: converter failed at word 10: no ready within 29810 us}

test reading-8 {listed miss (the cold search now reads words 0 and 31, then 9, 10 and 11, and never word 8, so no bad reading reaches it): bad reading in the cold search fails, naming the insertion} -body {
    set die_c 10
    ::hodtrim::cold_insertion {fail_search 8} 10
} -setup {
    proc fail_search {bad_word word n} {
        if {$word == $bad_word} {
            return ""
        }
        curve $word $n
    }
} -returnCodes error -output {} -result {hodtrim: cold insertion: missing reading at word 8}

test reading-8-round {bad reading in the cold search's first round fails, naming the insertion} -body {
    set die_c 10
    ::hodtrim::cold_insertion {fail_search 0} 10
} -setup {
    proc fail_search {bad_word word n} {
        if {$word == $bad_word} {
            return ""
        }
        curve $word $n
    }
} -returnCodes error -output {} -result {hodtrim: cold insertion: missing reading at word 0}

test reading-9 {garbled reading kept in an insertion fails in calibrate} -body {
    set cold [cold_at 10]
    set hot [hot_at 60 10]
    dict set hot readings {{word 10 n 256 code 46O8 ovf 0}}
    ::hodtrim::calibrate $cold $hot
} -returnCodes error -output {} -result {hodtrim: hot insertion: reading has a garbled code: '46O8'}

test reading-10 {missing reading kept in an insertion fails in calibrate} -body {
    set cold [cold_at 10]
    dict set cold reading {}
    ::hodtrim::calibrate $cold [hot_at 60 10]
} -returnCodes error -output {} -result {hodtrim: cold insertion: missing reading}

test reading-11 {overflowed reading kept in an insertion fails in calibrate} -body {
    set cold [cold_at 10]
    dict set cold reading {word 10 n 256 code 16383 ovf 1}
    ::hodtrim::calibrate $cold [hot_at 60 10]
} -returnCodes error -output {} -result {hodtrim: cold insertion: overflowed reading at word 10}

test reading-12 {N=8 reading in place of N=256 fails in calibrate} -body {
    set cold [cold_at 10]
    ::hodtrim::calibrate $cold [dict create kind hot temp_c 60 readings {{word 10 n 8 code 144 ovf 0}}]
} -returnCodes error -output {} -result {hodtrim: hot insertion: reading at word 10 has N=8, not 256}

test reading-13 {hot insertion with no readings fails} -body {
    set cold [cold_at 10]
    ::hodtrim::calibrate $cold [dict create kind hot temp_c 60 readings {}]
} -returnCodes error -output {} -result {hodtrim: hot insertion: missing readings: ''}

# Refuse bad pairs

test pair-1 {equal readings fail} -body {
    set cold [cold_at 10 {flat 6912}]
    ::hodtrim::calibrate $cold [hot_at 60 -converter {flat 6912} 10]
} -returnCodes error -output {} -result {hodtrim: hot insertion: N/code equals the cold insertion's (256/6912 against 256/6912)}

test pair-2 {temperatures under 20 degC apart fail} -body {
    set cold [cold_at 10]
    ::hodtrim::calibrate $cold [hot_at 29.9 10]
} -returnCodes error -output {} -result {hodtrim: hot insertion at 29.9 degC is not 20 degC above the cold insertion at 10 degC}

test pair-3 {hot insertion colder than the cold one fails} -body {
    set cold [cold_at 60]
    ::hodtrim::calibrate [hot_at 10 [dict get $cold word]] $cold
} -returnCodes error -output {} -result {hodtrim: hot insertion at 10 degC is not 20 degC above the cold insertion at 60 degC}

test pair-4 {two cold insertions fail} -body {
    set cold [cold_at 10]
    ::hodtrim::calibrate $cold $cold
} -returnCodes error -output {} -result {hodtrim: two cold insertions, and no hot one}

test pair-5 {two hot insertions fail} -body {
    set hot [hot_at 60 10]
    ::hodtrim::calibrate $hot [hot_at 70 10]
} -returnCodes error -output {} -result {hodtrim: two hot insertions, and no cold one}

test pair-6 {hot reading at another word than the cold search's fails} -body {
    set cold [cold_at 10]
    ::hodtrim::calibrate $cold [hot_at 60 11]
} -returnCodes error -output {} -result {hodtrim: hot insertion: reading at word 11, not at the cold search's word 10}

test pair-7 {hot insertion first without the cold word among its readings fails} -body {
    set hot [without_word [hot_at 60] 10]
    ::hodtrim::calibrate $hot [cold_at 10]
} -returnCodes error -output {} -result {hodtrim: hot insertion: no reading at the cold search's word 10 among 31}

test pair-8 {cold reading at another word than its search picked fails} -body {
    set cold [cold_at 10]
    dict set cold reading word 11
    ::hodtrim::calibrate $cold [hot_at 60 10]
} -returnCodes error -output {} -result {hodtrim: cold insertion: reading at word 11 is not at the searched word '10'}

test pair-9 {two hot readings at the cold word fail} -body {
    set cold [cold_at 10]
    set hot [hot_at 60 10]
    dict lappend hot readings {word 10 n 256 code 4609 ovf 0}
    ::hodtrim::calibrate $cold $hot
} -returnCodes error -output {} -result {hodtrim: hot insertion: two readings at word 10}

test pair-10 {an insertion of unknown kind fails} -body {
    set cold [cold_at 10]
    ::hodtrim::calibrate $cold [dict create kind warm temp_c 60 readings {}]
} -returnCodes error -output {} -result {hodtrim: second insertion has kind 'warm', not cold or hot}

test pair-11 {an insertion that is no dict fails} -body {
    ::hodtrim::calibrate "kind cold temp_c" [hot_at 60 10]
} -returnCodes error -output {} -result {hodtrim: first insertion is garbled: 'kind cold temp_c'}

test pair-12 {an unknown search status fails} -body {
    set cold [cold_at 10]
    dict set cold status centred
    ::hodtrim::calibrate $cold [hot_at 60 10]
} -returnCodes error -output {} -result {hodtrim: cold insertion: trim status 'centred' is not in_range, saturated_low or saturated_high}

test pair-13 {a gain beyond the format fails} -body {
    # N/code 256/6912 against 256/6911 gives about 9.3e6 degC
    set cold [dict create kind cold temp_c 10 word 10 status in_range search {} \
        reading {word 10 n 256 code 6912 ovf 0}]
    ::hodtrim::calibrate $cold [dict create kind hot temp_c 60 readings {{word 10 n 256 code 6911 ovf 0}}]
} -returnCodes error -output {} -result {hodtrim: gain 9329850.000 degC is outside the format's range (not 0, under 16384 degC either way)}

test pair-14 {an offset beyond the format fails} -body {
    # N/code 4 at 10 degC and 256/63 at 1000 degC give the gain 15592.5 degC
    # and the offset -62360 degC
    set cold [dict create kind cold temp_c 10 word 10 status in_range search {} \
        reading {word 10 n 256 code 64 ovf 0}]
    ::hodtrim::calibrate $cold [dict create kind hot temp_c 1000 readings {{word 10 n 256 code 63 ovf 0}}]
} -returnCodes error -output {} -result {hodtrim: offset -62360.000 degC is outside the format's range (under 32768 degC either way)}

# Refuse bad temperatures

test temperature-1 {cold temperature that is not a number fails} -body {
    ::hodtrim::cold_insertion curve 1O
} -returnCodes error -output {} -result {hodtrim: cold insertion: temperature '1O' is not a number of degC}

test temperature-2 {hot temperature that is not a number fails} -body {
    ::hodtrim::hot_insertion curve {} 10
} -returnCodes error -output {} -result {hodtrim: hot insertion: temperature '' is not a number of degC}

test temperature-3 {hex, infinite and NaN temperatures fail} -body {
    lmap temp_c {0x3C Inf NaN 1e400} {
        catch {::hodtrim::hot_insertion curve $temp_c 10} message
        set message
    }
} -result [lmap temp_c {0x3C Inf NaN 1e400} {
    format "hodtrim: hot insertion: temperature '%s' is not a number of degC" $temp_c
}]

test temperature-4 {garbled temperature kept in an insertion fails in calibrate} -body {
    set cold [cold_at 10]
    set hot [hot_at 60 10]
    dict set hot temp_c 6O
    ::hodtrim::calibrate $cold $hot
} -returnCodes error -output {} -result {hodtrim: hot insertion: temperature '6O' is not a number of degC}

test temperature-5 {hot insertion without a temperature fails in calibrate} -body {
    set cold [cold_at 10]
    ::hodtrim::calibrate $cold [dict create kind hot readings {{word 10 n 256 code 4608 ovf 0}}]
} -returnCodes error -output {} -match glob -result {hodtrim: hot insertion: no temp_c in *}

test temperature-6 {hot word out of range fails} -body {
    ::hodtrim::hot_insertion curve 60 32
} -returnCodes error -output {} -result {hodtrim: hot insertion: trim word '32' is not 0 to 31}

# Time a conversion out

test timeout-1 {time-out covers N plus 12 slow periods at the slowest period, with the margin} -body {
    set period $::hodtrim::slow_period_max_us
    set margin $::hodtrim::timeout_margin
    list [expr {[::hodtrim::timeout_us 8] == int(ceil($margin * 20 * $period))}] \
        [expr {[::hodtrim::timeout_us 256] == int(ceil($margin * 268 * $period))}] \
        [expr {[::hodtrim::timeout_us 256] > 268 * $period}] \
        [expr {$margin >= 1.5}]
} -result {1 1 1 1}

test timeout-2 {a conversion length the logic cannot set fails} -body {
    ::hodtrim::timeout_us 300
} -returnCodes error -output {} -result {hodtrim: time-out asked for conversion length '300', not one of 8 to 256}

cleanupTests
