# Trim search tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass body error} {*}$argv

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root trim hod_trim.tcl]

# Model the code against the word

# Codes follow rho ~ R^beta with R growing linearly in the word. The ratio
# 20.25 puts the 200-count target between words 9 and 10.
proc curve_code {word} {
    expr {round(8 * 20.25 * (1 + $word / 6.0) ** 0.22)}
}

proc curve {word n} {
    dict create word $word n $n code [curve_code $word] ovf 0
}

# Lower word 16 below word 15, as mismatch can at the carry
proc carry_dip {word n} {
    set code [curve_code $word]
    if {$word == 16} {
        set code [expr {[curve_code 15] - 3}]
    }
    dict create word $word n $n code $code ovf 0
}

# Drop the reading at one word
proc fail_at {bad_word kind word n} {
    if {$word != $bad_word} {
        return [curve $word $n]
    }
    switch -- $kind {
        missing {return ""}
        garbled {return [dict create word $word n $n code 20x ovf 0]}
        unbalanced {return "word $word n $n code"}
        range {return [dict create word $word n $n code 16384 ovf 0]}
        overflow {return [dict create word $word n $n code 16383 ovf 1]}
        echo {return [dict create word [expr {$word + 1}] n $n code 200 ovf 0]}
        size {return [dict create word $word n 256 code 200 ovf 0]}
        nokey {return [dict create word $word n $n ovf 0]}
        status {return [dict create word $word n $n code 200 ovf 0 status timeout]}
        raise {error "no ready within 20 ms"}
    }
}

# Find the nearest word by trying all 32
proc nearest {converter target} {
    set best 0
    set distance Inf
    for {set word 0} {$word < 32} {incr word} {
        set near [expr {abs([dict get [{*}$converter $word 8] code] - $target)}]
        if {$near < $distance} {
            set best $word
            set distance $near
        }
    }
    return $best
}

proc words {result} {
    lmap reading [dict get $result readings] {dict get $reading word}
}

# Search monotonic codes

test search-1 {a target between words lands on the nearest word} -body {
    set result [::hodtrim::search curve -target 200]
    list [dict get $result word] [dict get $result code] [dict get $result error_counts] \
        [dict get $result status] [nearest curve 200]
} -result {10 201 1 in_range 10}

test search-2 {every target in range finds the nearest word} -body {
    set misses {}
    for {set target [curve_code 0]} {$target <= [curve_code 31]} {incr target 3} {
        set result [::hodtrim::search curve -target $target]
        set word [dict get $result word]
        set expected [nearest curve $target]
        if {abs([curve_code $word] - $target) != abs([curve_code $expected] - $target)} {
            lappend misses $target
        }
    }
    set misses
} -result {}

test search-3 {listed miss (the search now reads 0 and 31, then the predicted word and its neighbours, not the successive approximation's 16, 8, 12, 10, 9, 11): readings carry their word and N=8} -body {
    set result [::hodtrim::search curve -target 200]
    set bad {}
    foreach reading [dict get $result readings] {
        if {[dict get $reading n] != 8 || [dict get $reading code] != [curve_code [dict get $reading word]]} {
            lappend bad $reading
        }
    }
    list $bad [words $result]
} -result {{} {16 8 12 10 9 11}}

test search-4 {converter calls stay within 12} -body {
    set most 0
    for {set target 150} {$target <= 280} {incr target} {
        set calls [llength [dict get [::hodtrim::search curve -target $target] readings]]
        set most [expr {max($most, $calls)}]
    }
    expr {$most <= 12}
} -result 1

test search-5 {conversion length reaches the converter} -body {
    set result [::hodtrim::search curve -n 256]
    lsort -unique [lmap reading [dict get $result readings] {dict get $reading n}]
} -result 256

test search-6 {equal distances keep the lower word} -body {
    set result [::hodtrim::search curve -target 210]
    list [curve_code 13] [curve_code 14] [dict get $result word] [dict get $result error_counts]
} -result {209 211 13 1}

# Search across a non-monotonic carry

test carry-1 {neighbour step leaves word 16 for the nearer word 15} -body {
    set result [::hodtrim::search carry_dip -target [curve_code 15]]
    list [dict get $result word] [dict get $result error_counts] [expr {16 in [words $result]}] \
        [nearest carry_dip [curve_code 15]]
} -result {15 0 1 15}

# Codes of an array whose bit 2 is 30 % strong and whose bit 3 is 40 % weak,
# from the same law: words 4 to 7 sit above word 8, and 3 to 4 jumps 9 counts.
set weak_carry_codes {
    162 168 173 177 186 189 193 196 184 188 191 195 201 204 206 209
    216 218 220 222 226 228 229 231 225 227 229 230 234 236 237 239
}

proc weak_carry {word n} {
    dict create word $word n $n code [lindex $::weak_carry_codes $word] ovf 0
}

test carry-2 {listed miss (the search now reads 0 and 31 first and then the predicted words, so the words read differ; the word and error still hold): word read before the final bracket wins over it} -body {
    # Approximation reads 8 (184) early, then ends between 3 (177) and 4 (186),
    # where the neighbour step alone stopped 4 counts off
    set result [::hodtrim::search weak_carry -target 182]
    list [dict get $result word] [dict get $result error_counts] [words $result] \
        [nearest weak_carry 182]
} -result {8 2 {16 8 4 2 3 7 9} 8}

test carry-3 {listed miss (the search now reads 0 and 31 first and then the predicted words, so the words read differ; the word and error still hold): final bracket wins over a farther word read before it} -body {
    # Approximation reads 8 (184) and 4 (186) early, then ends on 3 (177)
    set result [::hodtrim::search weak_carry -target 177]
    list [dict get $result word] [dict get $result error_counts] [words $result]
} -result {3 0 {16 8 4 2 3}}

# Check that the result is the nearest of the words read

# The search reads few words, so a curve as uneven as this one can still hide
# a nearer word it never read (target 226 ends on word 24, one count off,
# and word 20 holds 226 itself).
proc nearest_read_misses {converter low high} {
    set misses {}
    for {set target $low} {$target <= $high} {incr target} {
        set result [::hodtrim::search $converter -target $target]
        set best {}
        foreach reading [dict get $result readings] {
            set word [dict get $reading word]
            set distance [expr {abs([dict get $reading code] - $target)}]
            if {$best eq "" || $distance < $best_distance
                    || ($distance == $best_distance && $word < $best)} {
                set best $word
                set best_distance $distance
            }
        }
        if {[dict get $result word] != $best || [dict get $result error_counts] != $best_distance} {
            lappend misses $target
        }
    }
    return $misses
}

test carry-4 {every target ends on the nearest word read, lower word on a tie} -body {
    list [nearest_read_misses weak_carry 162 239] \
        [nearest_read_misses carry_dip [curve_code 0] [curve_code 31]] \
        [nearest_read_misses curve [curve_code 0] [curve_code 31]]
} -result {{} {} {}}

# Pick the nearest reading

proc reading {word code} {
    dict create word $word n 8 code $code ovf 0
}

test nearest-1 {nearer reading wins in either order} -body {
    list [::hodtrim::nearest_reading [list [reading 4 186] [reading 8 184]] 182] \
        [::hodtrim::nearest_reading [list [reading 8 184] [reading 4 186]] 182]
} -result {8 8}

test nearest-2 {reading above and below the goal are judged by distance} -body {
    list [::hodtrim::nearest_reading [list [reading 3 177] [reading 4 186]] 182] \
        [::hodtrim::nearest_reading [list [reading 4 186] [reading 3 177]] 182]
} -result {4 4}

test nearest-3 {equal distances give the lower word in either order} -body {
    list [::hodtrim::nearest_reading [list [reading 13 209] [reading 14 211]] 210] \
        [::hodtrim::nearest_reading [list [reading 14 211] [reading 13 209]] 210]
} -result {13 13}

test nearest-4 {no readings fail} -body {
    ::hodtrim::nearest_reading {} 182
} -returnCodes error -result {hodtrim: no readings to choose from}

test search-7 {listed miss (word 15 is now read a round before word 14, so the lower word is read last; the word and error still hold, and search-9 ties in both orders): equal distances keep the lower word when it is read first} -body {
    set result [::hodtrim::search curve -target 212]
    list [curve_code 14] [curve_code 15] [dict get $result word] [dict get $result error_counts] \
        [lsearch [words $result] 14] [lsearch [words $result] 15]
} -result {211 213 14 1 3 4}

# Saturate at either end

test saturate-1 {target below word 0} -body {
    set result [::hodtrim::search curve -target 150]
    list [dict get $result word] [dict get $result status] [dict get $result error_counts]
} -result [list 0 saturated_low [expr {[curve_code 0] - 150}]]

test saturate-2 {target above word 31} -body {
    set result [::hodtrim::search curve -target 260]
    list [dict get $result word] [dict get $result status] [dict get $result error_counts]
} -result [list 31 saturated_high [expr {260 - [curve_code 31]}]]

test saturate-3 {target on the code of word 0 is in range} -body {
    set result [::hodtrim::search curve -target [curve_code 0]]
    list [dict get $result word] [dict get $result status] [dict get $result error_counts]
} -result {0 in_range 0}

test saturate-4 {target on the code of word 31 is in range} -body {
    set result [::hodtrim::search curve -target [curve_code 31]]
    list [dict get $result word] [dict get $result status] [dict get $result error_counts]
} -result {31 in_range 0}

# Refuse bad readings

test reading-1 {listed miss (the search no longer reads word 8 at the default target; reading-13 to reading-22 refuse each kind in every round): missing reading fails} -body {
    ::hodtrim::search {fail_at 8 missing}
} -returnCodes error -result {hodtrim: missing reading at word 8}

test reading-2 {listed miss (the search no longer reads word 8 at the default target; reading-13 to reading-22 refuse each kind in every round): garbled code fails} -body {
    ::hodtrim::search {fail_at 8 garbled}
} -returnCodes error -match glob -result {*word 8 has a garbled code: '20x'}

test reading-3 {listed miss (the search no longer reads word 8 at the default target; reading-13 to reading-22 refuse each kind in every round): reading that is no dict fails} -body {
    ::hodtrim::search {fail_at 8 unbalanced}
} -returnCodes error -match glob -result {*garbled reading at word 8*}

test reading-4 {listed miss (the search no longer reads word 8 at the default target; reading-13 to reading-22 refuse each kind in every round): code beyond 14 bits fails} -body {
    ::hodtrim::search {fail_at 8 range}
} -returnCodes error -match glob -result {*code 16384 beyond 16383}

test reading-5 {listed miss (the search no longer reads word 8 at the default target; reading-13 to reading-22 refuse each kind in every round): overflowed reading fails} -body {
    ::hodtrim::search {fail_at 8 overflow}
} -returnCodes error -result {hodtrim: overflowed reading at word 8}

test reading-6 {listed miss (the search no longer reads word 8 at the default target; reading-13 to reading-22 refuse each kind in every round): wrong word echoed fails} -body {
    ::hodtrim::search {fail_at 8 echo}
} -returnCodes error -result {hodtrim: reading for word 8 came back from word 9}

test reading-7 {listed miss (the search no longer reads word 8 at the default target; reading-13 to reading-22 refuse each kind in every round): wrong N echoed fails} -body {
    ::hodtrim::search {fail_at 8 size}
} -returnCodes error -match glob -result {*N=256, not 8}

test reading-8 {listed miss (the search no longer reads word 8 at the default target; reading-13 to reading-22 refuse each kind in every round): reading without a code fails} -body {
    ::hodtrim::search {fail_at 8 nokey}
} -returnCodes error -match glob -result {*word 8 has no code*}

test reading-9 {listed miss (the search no longer reads word 8 at the default target; reading-13 to reading-22 refuse each kind in every round): time-out status fails} -body {
    ::hodtrim::search {fail_at 8 status}
} -returnCodes error -result {hodtrim: converter timed out at word 8}

test reading-10 {listed miss (the search no longer reads word 8 at the default target; reading-13 to reading-22 refuse each kind in every round): time-out raised by the converter fails} -body {
    ::hodtrim::search {fail_at 8 raise}
} -returnCodes error -result {hodtrim: converter failed at word 8: no ready within 20 ms}

test reading-11 {garbled reading in the neighbour step fails} -body {
    # Target 200 read word 11 only in the successive approximation's
    # neighbour step; the present search reads it in its third round
    ::hodtrim::search {fail_at 11 garbled} -target 200
} -returnCodes error -match glob -result {*word 11 has a garbled code: '20x'}

test reading-12 {missing reading in the neighbour step fails} -body {
    ::hodtrim::search {fail_at 11 missing} -target 200
} -returnCodes error -result {hodtrim: missing reading at word 11}

# Bound the search

# Codes that fall with the word send the search to word 31, and the
# neighbour steps back down would run past the call limit.
proc falling {word n} {
    dict create word $word n $n code [curve_code [expr {31 - $word}]] ovf 0
}

test bound-1 {listed miss (codes that fall with the word are now refused after the first round, with their own message; bound-5 runs a search past the limit): call limit stops a runaway search} -body {
    ::hodtrim::search falling -target 132
} -returnCodes error -result {hodtrim: no result within 12 converter calls}

test bound-2 {bad option fails} -body {
    ::hodtrim::search curve -target two
} -returnCodes error -match glob -result {*-target needs a whole number*}

test bound-3 {unknown option fails} -body {
    ::hodtrim::search curve -goal 200
} -returnCodes error -match glob -result {*unknown option '-goal'*}

test bound-4 {conversion length the logic cannot set fails} -body {
    ::hodtrim::search curve -n 12
} -returnCodes error -match glob -result {*-n must be a conversion length*}

# ---- the predicting search --------------------------------------------------

# Codes on the power law: ln code a straight line in the trim coordinate,
# 215 at word 14, about 2% a word in the middle of the range and x2.04 over
# the 32 words
proc law_real {word} {
    expr {215.0 * exp(0.2 * ([::hodtrim::coordinate $word] - [::hodtrim::coordinate 14]))}
}

proc law_code {word} {
    expr {round([law_real $word])}
}

proc law {word n} {
    dict create word $word n $n code [law_code $word] ovf 0
}

# The same codes with every word from 16 up lowered by 12 counts, so the
# 15 to 16 carry falls by about 8 counts
proc law_dip {word n} {
    set code [law_code $word]
    if {$word >= 16} {
        incr code -12
    }
    dict create word $word n $n code $code ovf 0
}

# A batch converter made of a one-word converter
proc batch_of {convert words n} {
    lmap word $words {{*}$convert $word $n}
}

# The nearest of all 32 words, lower word on a tie
proc nearest_all {converter target} {
    set readings {}
    for {set word 0} {$word < 32} {incr word} {
        lappend readings [{*}$converter $word 8]
    }
    ::hodtrim::nearest_reading $readings $target
}

# Read a trim bench case: I2/I1 at the 32 words
proc case_rhos {name} {
    set channel [open [file join $::root tests cases $name] r]
    set text [read $channel]
    close $channel
    set rhos {}
    foreach line [split $text \n] {
        if {[string match "#*" $line] || [string trim $line] eq ""} {
            continue
        }
        if {![regexp {^rho_word(\d+) = ([0-9.eE+-]+)$} $line -> word value] || $word != [llength $rhos]} {
            error "case $name: unreadable line '$line'"
        }
        lappend rhos $value
    }
    if {[llength $rhos] != 32} {
        error "case $name: [llength $rhos] words, not 32"
    }
    return $rhos
}

proc listed {name word n} {
    dict create word $word n $n code [lindex $::listed_codes($name) $word] ovf 0
}

# Predict the word

test predict-1 {the trim coordinate has its known values} -body {
    # 1.57 ln 24 - ln 28 = 4.98954 - 3.33220; with weight 1 it is ln R(0) = ln(10/42)
    set kept $::hodtrim::lvt_weight
    set weighted [format %.4f [::hodtrim::coordinate 14]]
    set ::hodtrim::lvt_weight 1
    set plain [format %.4f [::hodtrim::coordinate 0]]
    set ::hodtrim::lvt_weight $kept
    list $weighted $plain [format %.4f [::hodtrim::log_ratio 0]]
} -result {1.6573 -1.4351 -1.4351}

test predict-2 {the word of a coordinate inverts the coordinate} -body {
    lmap word {0 7.25 14 31} {
        expr {abs([::hodtrim::word_at_coordinate [::hodtrim::coordinate $word]] - $word) < 1e-6}
    }
} -result {1 1 1 1}

test predict-3 {on the power law the ends predict every word, from either end first} -body {
    set misses {}
    foreach word {1 4.5 9 14 22.25 30} {
        set forward [::hodtrim::predict_word 0 [law_real 0] 31 [law_real 31] [law_real $word]]
        set backward [::hodtrim::predict_word 31 [law_real 31] 0 [law_real 0] [law_real $word]]
        if {abs($forward - $word) > 1e-6 || abs($backward - $word) > 1e-6} {
            lappend misses $word
        }
    }
    set misses
} -result {}

test predict-4 {a pair of nearer words predicts on the same line} -body {
    format %.6f [::hodtrim::predict_word 12 [law_real 12] 20 [law_real 20] [law_real 17.5]]
} -result 17.500000

test predict-5 {beta of a code on R^0.25 is 0.25 from either end first} -body {
    # codes of 5000 (R/R(0))^0.25, whole counts: R(31)/R(0) = 15.6545, so
    # 5000 and 9946
    set low 5000
    set high [expr {round(5000 * exp(0.25 * ([::hodtrim::log_ratio 31] - [::hodtrim::log_ratio 0])))}]
    list $high [expr {abs([::hodtrim::beta 0 $low 31 $high] - 0.25) < 2e-4}] \
        [expr {abs([::hodtrim::beta 31 $high 0 $low] - 0.25) < 2e-4}]
} -result {9946 1 1}

test predict-6 {equal codes or a code of 0 give no prediction} -body {
    list [catch {::hodtrim::predict_word 0 200 31 200 210} one] $one \
        [catch {::hodtrim::predict_word 0 0 31 300 210} two] $two
} -result {1 {hodtrim: no prediction from code 200 at word 0 and code 200 at word 31} 1 {hodtrim: no prediction from code 0 at word 0 and code 300 at word 31}}

test predict-7 {the corners' ratios are predicted within 0.2 words from their ends, and not without the lvt weight} -body {
    set result {}
    foreach corner {tt ss_1v62 ff_1v98} {
        set rhos [case_rhos trim_rho_$corner.txt]
        foreach weight [list $::hodtrim::lvt_weight 1.0] {
            set kept $::hodtrim::lvt_weight
            set ::hodtrim::lvt_weight $weight
            set worst 0.0
            for {set word 1} {$word < 31} {incr word} {
                set predicted [::hodtrim::predict_word 0 [lindex $rhos 0] 31 [lindex $rhos 31] [lindex $rhos $word]]
                set worst [expr {max($worst, abs($predicted - $word))}]
            }
            set ::hodtrim::lvt_weight $kept
            lappend result [expr {$worst < 0.2}] [expr {$worst > 1.0}]
        }
    }
    set result
} -result {1 0 0 1 1 0 0 1 1 0 0 1}

test predict-8 {a case with a line short or garbled is refused} -setup {
    set short [makeFile "rho_word0 = 5.7\nrho_word1 = 5.9\n" trim_rho_short.txt [file join $root tests cases]]
    set garbled [makeFile "rho_word0 = 5.7\nrho_word1 = 5,9\n" trim_rho_garbled.txt [file join $root tests cases]]
} -cleanup {
    removeFile trim_rho_short.txt [file join $root tests cases]
    removeFile trim_rho_garbled.txt [file join $root tests cases]
} -body {
    list [catch {case_rhos trim_rho_short.txt} one] $one [catch {case_rhos trim_rho_garbled.txt} two] $two
} -result {1 {case trim_rho_short.txt: 2 words, not 32} 1 {case trim_rho_garbled.txt: unreadable line 'rho_word1 = 5,9'}}

# Find the pair around the goal

test bracket-1 {the pair of read words around the goal, on the side that holds it} -body {
    set codes {0 150 10 190 20 240 31 300}
    list [::hodtrim::bracket $codes 10 200] [::hodtrim::bracket $codes 10 170] \
        [::hodtrim::bracket $codes 31 310] [::hodtrim::bracket $codes 0 150]
} -result {{10 20} {0 10} {} {0 10}}

test bracket-2 {when both sides hold the goal the narrower pair wins, on either side} -body {
    list [::hodtrim::bracket {0 150 10 200 13 180 31 300} 10 190] \
        [::hodtrim::bracket {0 150 7 180 10 200 31 300} 10 190]
} -result {{10 13} {7 10}}

test bracket-3 {equal pairs on both sides give the lower pair} -body {
    ::hodtrim::bracket {0 150 10 200 20 180 31 300} 10 190
} -result {0 10}

test bracket-4 {a word not read fails} -body {
    ::hodtrim::bracket {0 150 31 300} 12 200
} -returnCodes error -result {hodtrim: word 12 has not been read}

# Search codes on the power law

test law-1 {a target on a word's code ends on that word in two rounds of at most five conversions} -body {
    set misses {}
    for {set word 1} {$word < 31} {incr word} {
        set result [::hodtrim::search law -target [law_code $word]]
        if {[dict get $result word] != $word || [dict get $result error_counts] != 0
                || [dict get $result conversions] > 5 || [llength [dict get $result rounds]] != 2
                || [lindex [dict get $result rounds] 0] ne {0 31}} {
            lappend misses $word
        }
    }
    set misses
} -result {}

test law-2 {every target in range ends on the nearest of all 32 words within six conversions and three rounds} -body {
    set misses {}
    set counts {}
    for {set target [law_code 0]} {$target <= [law_code 31]} {incr target} {
        set result [::hodtrim::search law -target $target]
        dict incr counts [dict get $result conversions]
        if {[dict get $result word] != [nearest_all law $target]
                || [dict get $result conversions] > 6 || [llength [dict get $result rounds]] > 3} {
            lappend misses $target
        }
    }
    list $misses [expr {[dict get $counts 5] > [llength $counts] && [dict get $counts 5] * 2 > [law_code 31] - [law_code 0]}]
} -result {{} 1}

test law-3 {a batch converter reads the same words in the same rounds as the one-word converter} -body {
    set differ {}
    for {set target [expr {[law_code 0] - 4}]} {$target <= [law_code 31] + 4} {incr target} {
        if {[::hodtrim::search law -target $target] ne [::hodtrim::search {} -batch {batch_of law} -target $target]} {
            lappend differ $target
        }
    }
    set differ
} -result {}

test law-4 {the result counts its conversions and rounds and measures beta} -body {
    set result [::hodtrim::search law -target [law_code 9]]
    set rounds [dict get $result rounds]
    list [dict get $result conversions] [llength [dict get $result readings]] \
        [llength [concat {*}$rounds]] [lindex $rounds 0] [dict get $result beta]
} -result [list 5 5 5 {0 31} [format %.4f [::hodtrim::beta 0 [law_code 0] 31 [law_code 31]]]]

test law-5 {beta of codes on R^0.25 reads 0.25, not half or twice it} -body {
    set beta [dict get [::hodtrim::search {apply {{word n} {
        dict create word $word n $n code [expr {round(5000 * exp(0.25 * ([::hodtrim::log_ratio $word] - [::hodtrim::log_ratio 0])))}] ovf 0
    }}} -target 7000] beta]
    expr {abs($beta - 0.25) < 5e-4}
} -result 1

# Search the trim bench's ratios

# Codes 26.85 rho, the N=8 code per unit of I2/I1 at word 14, tt, 10 degC
# (215 against 8.0087)
foreach corner {tt ss_1v62 ff_1v98} {
    set listed_codes($corner) [lmap rho [case_rhos trim_rho_$corner.txt] {expr {round(26.85 * $rho)}}]
}

test corners-1 {on the trim bench's ratios every target ends on the nearest word, mostly in five conversions and two rounds} -body {
    set result {}
    foreach corner {tt ss_1v62 ff_1v98} {
        set codes $listed_codes($corner)
        set misses 0
        set most 0
        set five 0
        set two 0
        set targets 0
        for {set target [lindex $codes 1]} {$target <= [lindex $codes 30]} {incr target} {
            set search [::hodtrim::search [list listed $corner] -target $target]
            if {[dict get $search word] != [nearest_all [list listed $corner] $target]} {
                incr misses
            }
            set most [expr {max($most, [dict get $search conversions])}]
            incr five [expr {[dict get $search conversions] <= 5}]
            incr two [expr {[llength [dict get $search rounds]] == 2}]
            incr targets
        }
        lappend result $corner $misses $most [expr {$five > 0.8 * $targets}] [expr {$two > 0.8 * $targets}]
    }
    set result
} -result {tt 0 6 1 1 ss_1v62 0 6 1 1 ff_1v98 0 6 1 1}

# Saturate and tie

test law-saturate-1 {a target below word 0 reads 0, 31 and 1, and saturates low} -body {
    set result [::hodtrim::search law -target [expr {[law_code 0] - 5}]]
    list [dict get $result word] [dict get $result status] [dict get $result error_counts] [dict get $result rounds]
} -result {0 saturated_low 5 {{0 31} 1}}

test law-saturate-2 {a target above word 31 reads 0, 31 and 30, and saturates high} -body {
    set result [::hodtrim::search law -target [expr {[law_code 31] + 5}]]
    list [dict get $result word] [dict get $result status] [dict get $result error_counts] [dict get $result rounds]
} -result {31 saturated_high 5 {{0 31} 30}}

test law-saturate-3 {targets on the end codes are in range} -body {
    list [dict get [::hodtrim::search law -target [law_code 0]] status] \
        [dict get [::hodtrim::search law -target [law_code 31]] status] \
        [dict get [::hodtrim::search law -target [law_code 0]] word] \
        [dict get [::hodtrim::search law -target [law_code 31]] word]
} -result {in_range in_range 0 31}

test law-tie-1 {a target midway between two words' codes ends on the lower word} -body {
    set misses {}
    set ties 0
    for {set word 0} {$word < 31} {incr word} {
        set sum [expr {[law_code $word] + [law_code [expr {$word + 1}]]}]
        if {$sum % 2} {
            continue
        }
        incr ties
        set result [::hodtrim::search law -target [expr {$sum / 2}]]
        if {[dict get $result word] != $word} {
            lappend misses $word
        }
    }
    list $misses [expr {$ties >= 5}]
} -result {{} 1}

# Over every target of these converters, each tie among the words read
# goes to the lower word, and ties come in both orders: the lower word read
# before the higher one, and after it.
test search-9 {ties go to the lower word whichever of the two was read first} -body {
    set misses {}
    set orders {}
    foreach converter {law law_dip curve carry_dip} {
        for {set target 140} {$target <= 320} {incr target} {
            if {[catch {::hodtrim::search $converter -target $target} result]} {
                continue
            }
            set words [lmap reading [dict get $result readings] {dict get $reading word}]
            set distances [lmap reading [dict get $result readings] {expr {abs([dict get $reading code] - $target)}}]
            set least [tcl::mathfunc::min {*}$distances]
            set tied {}
            foreach word $words distance $distances {
                if {$distance == $least} {
                    lappend tied $word
                }
            }
            if {[llength $tied] < 2} {
                continue
            }
            set lower [tcl::mathfunc::min {*}$tied]
            if {[dict get $result word] != $lower} {
                lappend misses $converter:$target
            }
            dict set orders [expr {[lindex $tied 0] == $lower ? "lower_first" : "lower_last"}] 1
        }
    }
    list $misses [lsort [dict keys $orders]]
} -result {{} {lower_first lower_last}}

# Search across a carry that falls

test law-dip-1 {every target across a falling carry ends on the nearest word read} -body {
    list [nearest_read_misses law_dip [law_code 0] [expr {[law_code 31] - 12}]]
} -result {{}}

test law-dip-2 {a word that a falling carry puts nearer, past the neighbours read, stays unread} -body {
    # Word 16 reads 212 (12 under its law code), the code of target 212,
    # but the search reads 13, 14, 15 and 12 and ends on word 13, 1 count off
    set result [::hodtrim::search law_dip -target 212]
    list [dict get [law_dip 16 8] code] [dict get $result word] [dict get $result error_counts] \
        [dict get $result rounds] [nearest_all law_dip 212]
} -result {212 13 1 {{0 31} {13 14 15} 12} 16}

# Codes with every word from 16 up raised by 12 counts: the 15 to 16 carry
# rises about 17 counts
proc law_bump {word n} {
    set code [law_code $word]
    if {$word >= 16} {
        incr code 12
    }
    dict create word $word n $n code $code ovf 0
}

test law-bump-1 {across a carry that rises too far the search comes back below the predicted words} -body {
    # the ends predict word 18 for target 237; words 17 to 19 all read above
    # it, and the pair of words 0 and 17 around it sends the search to 15 and 16
    set result [::hodtrim::search law_bump -target 237]
    list [dict get $result word] [dict get $result error_counts] [dict get $result rounds] \
        [nearest_all law_bump 237]
} -result {16 1 {{0 31} {17 18 19} {15 16}} 16}

test law-bump-2 {every target across a carry that rises too far ends on the nearest word read} -body {
    nearest_read_misses law_bump [law_code 0] [expr {[law_code 31] + 12}]
} -result {}

# Refuse bad readings in every round

# target 212 on curve reads in five rounds: {0 31} {19 20 21} {15 16 17} 14 13
proc round_misses {kind expected} {
    set clean [::hodtrim::search curve -target 212]
    set misses {}
    foreach round [dict get $clean rounds] {
        foreach word $round {
            set one_word [list [list fail_at $word $kind]]
            set batch [list {} -batch [list batch_of [list fail_at $word $kind]]]
            foreach converter [list $one_word $batch] {
                if {[catch {::hodtrim::search {*}$converter -target 212} message] != 1} {
                    lappend misses "$word: no error"
                    continue
                }
                set want [string map [list @W@ $word @W1@ [expr {$word + 1}] @ROUND@ [join $round {, }]] $expected]
                if {[lindex $converter 1] eq "-batch" && $kind eq "raise"} {
                    set want "hodtrim: batch converter failed at words [join $round {, }]: no ready within 20 ms"
                }
                if {$message ne $want} {
                    lappend misses "$word: $message"
                }
            }
        }
    }
    list [llength [dict get $clean rounds]] $misses
}

test reading-13 {a missing reading fails in every round, with either converter} -body {
    round_misses missing {hodtrim: missing reading at word @W@}
} -result {5 {}}

test reading-14 {a garbled code fails in every round, with either converter} -body {
    round_misses garbled {hodtrim: reading at word @W@ has a garbled code: '20x'}
} -result {5 {}}

test reading-15 {a reading that is no dict fails in every round, with either converter} -body {
    round_misses unbalanced {hodtrim: garbled reading at word @W@: 'word @W@ n 8 code'}
} -result {5 {}}

test reading-16 {a code beyond 14 bits fails in every round, with either converter} -body {
    round_misses range {hodtrim: reading at word @W@ has code 16384 beyond 16383}
} -result {5 {}}

test reading-17 {an overflowed reading fails in every round, with either converter} -body {
    round_misses overflow {hodtrim: overflowed reading at word @W@}
} -result {5 {}}

test reading-18 {a reading from another word fails in every round, with either converter} -body {
    round_misses echo {hodtrim: reading for word @W@ came back from word @W1@}
} -result {5 {}}

test reading-19 {a reading at another N fails in every round, with either converter} -body {
    round_misses size {hodtrim: reading at word @W@ came back with N=256, not 8}
} -result {5 {}}

test reading-20 {a reading without a code fails in every round, with either converter} -body {
    round_misses nokey {hodtrim: reading at word @W@ has no code: 'word @W@ n 8 ovf 0'}
} -result {5 {}}

test reading-21 {a timed-out reading fails in every round, with either converter} -body {
    round_misses status {hodtrim: converter timed out at word @W@}
} -result {5 {}}

test reading-22 {a converter that raises fails in every round, with either converter} -body {
    round_misses raise {hodtrim: converter failed at word @W@: no ready within 20 ms}
} -result {5 {}}

# Refuse a batch of the wrong shape

# Spoil the answer of one round (counted from 1) of a batch converter
proc spoil_round {kind spoiled words n} {
    incr ::batch_calls
    set readings [batch_of law $words $n]
    if {$::batch_calls != $spoiled} {
        return $readings
    }
    switch -- $kind {
        fewer {return [lrange $readings 0 end-1]}
        more {return [concat $readings [list [lindex $readings 0]]]}
        reversed {return [lreverse $readings]}
        other {return [lreplace $readings end end [law [expr {[lindex $words end] + 5}] $n]]}
        empty {return {}}
        unbalanced {return "\{word 0 n 8"}
        raise {error "ngspice stopped"}
    }
}

proc spoiled_search {kind round} {
    set ::batch_calls 0
    ::hodtrim::search {} -batch [list spoil_round $kind $round] -target [law_code 12]
}

test batch-1 {a batch that gives fewer readings fails, in the first and the second round} -body {
    # target on word 12 reads {0 31} and then {11 12 13}
    list [catch {spoiled_search fewer 1} one] $one [catch {spoiled_search fewer 2} two] $two
} -result {1 {hodtrim: batch converter gave 1 readings for the 2 words 0, 31} 1 {hodtrim: batch converter gave 2 readings for the 3 words 11, 12, 13}}

test batch-2 {a batch that gives more readings fails} -body {
    list [catch {spoiled_search more 1} one] $one [catch {spoiled_search more 2} two] $two
} -result {1 {hodtrim: batch converter gave 3 readings for the 2 words 0, 31} 1 {hodtrim: batch converter gave 4 readings for the 3 words 11, 12, 13}}

test batch-3 {a batch whose readings come in another order fails} -body {
    list [catch {spoiled_search reversed 1} one] $one [catch {spoiled_search reversed 2} two] $two
} -result {1 {hodtrim: reading for word 0 came back from word 31} 1 {hodtrim: reading for word 11 came back from word 13}}

test batch-4 {a batch with a reading for a word not asked fails} -body {
    list [catch {spoiled_search other 1} one] $one [catch {spoiled_search other 2} two] $two
} -result {1 {hodtrim: reading for word 31 came back from word 36} 1 {hodtrim: reading for word 13 came back from word 18}}

test batch-5 {an empty or garbled batch answer fails} -body {
    list [catch {spoiled_search empty 2} one] $one [catch {spoiled_search unbalanced 1} two] $two
} -result [list 1 {hodtrim: batch converter gave 0 readings for the 3 words 11, 12, 13} \
    1 "hodtrim: batch converter gave a garbled list for words 0, 31: '\{word 0 n 8'"]

test batch-6 {a batch converter that raises fails, naming the round's words} -body {
    list [catch {spoiled_search raise 2} message] $message
} -result {1 {hodtrim: batch converter failed at words 11, 12, 13: ngspice stopped}}

test batch-7 {the batch converter is called once a round with that round's words} -body {
    set ::batch_words {}
    set result [::hodtrim::search {} -batch {apply {{words n} {
        lappend ::batch_words $words
        batch_of law $words $n
    }}} -target [law_code 12]]
    list $::batch_words [dict get $result rounds]
} -result {{{0 31} {11 12 13}} {{0 31} {11 12 13}}}

test batch-8 {a one-word converter and -batch together, or neither, fail} -body {
    list [catch {::hodtrim::search law -batch {batch_of law}} one] $one \
        [catch {::hodtrim::search {}} two] $two
} -result {1 {hodtrim: give either a one-word converter or -batch, not both} 1 {hodtrim: give either a one-word converter or -batch, not neither}}

# Refuse ends that do not trim

test ends-1 {codes that fall from word 0 to word 31 fail after the first round} -body {
    set ::calls 0
    list [catch {::hodtrim::search {apply {{word n} {incr ::calls; falling $word $n}}}} message] $message $::calls
} -result {1 {hodtrim: code 162 at word 31 is not above code 242 at word 0, so the word does not raise the code} 2}

test ends-2 {equal codes at both ends fail} -body {
    ::hodtrim::search {apply {{word n} {dict create word $word n $n code 200 ovf 0}}}
} -returnCodes error -result {hodtrim: code 200 at word 31 is not above code 200 at word 0, so the word does not raise the code}

test ends-3 {a code of 0 at word 0 fails} -body {
    ::hodtrim::search {apply {{word n} {dict create word $word n $n code [expr {$word == 0 ? 0 : 230}] ovf 0}}}
} -returnCodes error -result {hodtrim: code 0 at word 0, so the power law has no start}

test bound-5 {the conversion limit stops a search that walks one word a round} -body {
    # a staircase one count a word from 101 between ends of 100 and 300: the
    # target 120 would take 20 conversions. Rounds {0 31} {3 4 5} {7 8 9}
    # {10 11 12} read 11, and the next, {13 14}, would pass 12.
    set ::calls 0
    list [catch {::hodtrim::search {apply {{word n} {
        incr ::calls
        set code [expr {$word == 0 ? 100 : ($word == 31 ? 300 : 100 + $word)}]
        dict create word $word n $n code $code ovf 0
    }}} -target 120} message] $message $::calls
} -result {1 {hodtrim: no result within 12 conversions} 11}

test bound-6 {the limit counts a batch's conversions} -setup {
    set kept $::hodtrim::call_limit
    set ::hodtrim::call_limit 4
} -cleanup {
    set ::hodtrim::call_limit $kept
} -body {
    # the second round holds three words: 2 + 3 is past 4
    ::hodtrim::search {} -batch {batch_of law} -target [law_code 12]
} -returnCodes error -result {hodtrim: no result within 4 conversions}

test bound-7 {a target of 0 or past 14 bits fails} -body {
    list [catch {::hodtrim::search law -target 0} one] $one [catch {::hodtrim::search law -target 16384} two] $two
} -result {1 {hodtrim: -target must be a code from 1 to 16383, not 0} 1 {hodtrim: -target must be a code from 1 to 16383, not 16384}}

cleanupTests
