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

test search-3 {readings carry their word and N=8} -body {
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

test carry-2 {word read before the final bracket wins over it} -body {
    # Approximation reads 8 (184) early, then ends between 3 (177) and 4 (186),
    # where the neighbour step alone stopped 4 counts off
    set result [::hodtrim::search weak_carry -target 182]
    list [dict get $result word] [dict get $result error_counts] [words $result] \
        [nearest weak_carry 182]
} -result {8 2 {16 8 4 2 3 7 9} 8}

test carry-3 {final bracket wins over a farther word read before it} -body {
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

test search-7 {equal distances keep the lower word when it is read first} -body {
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

test reading-1 {missing reading fails} -body {
    ::hodtrim::search {fail_at 8 missing}
} -returnCodes error -result {hodtrim: missing reading at word 8}

test reading-2 {garbled code fails} -body {
    ::hodtrim::search {fail_at 8 garbled}
} -returnCodes error -match glob -result {*word 8 has a garbled code: '20x'}

test reading-3 {reading that is no dict fails} -body {
    ::hodtrim::search {fail_at 8 unbalanced}
} -returnCodes error -match glob -result {*garbled reading at word 8*}

test reading-4 {code beyond 14 bits fails} -body {
    ::hodtrim::search {fail_at 8 range}
} -returnCodes error -match glob -result {*code 16384 beyond 16383}

test reading-5 {overflowed reading fails} -body {
    ::hodtrim::search {fail_at 8 overflow}
} -returnCodes error -result {hodtrim: overflowed reading at word 8}

test reading-6 {wrong word echoed fails} -body {
    ::hodtrim::search {fail_at 8 echo}
} -returnCodes error -result {hodtrim: reading for word 8 came back from word 9}

test reading-7 {wrong N echoed fails} -body {
    ::hodtrim::search {fail_at 8 size}
} -returnCodes error -match glob -result {*N=256, not 8}

test reading-8 {reading without a code fails} -body {
    ::hodtrim::search {fail_at 8 nokey}
} -returnCodes error -match glob -result {*word 8 has no code*}

test reading-9 {time-out status fails} -body {
    ::hodtrim::search {fail_at 8 status}
} -returnCodes error -result {hodtrim: converter timed out at word 8}

test reading-10 {time-out raised by the converter fails} -body {
    ::hodtrim::search {fail_at 8 raise}
} -returnCodes error -result {hodtrim: converter failed at word 8: no ready within 20 ms}

test reading-11 {garbled reading in the neighbour step fails} -body {
    # Target 200 reads word 11 only in the neighbour step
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

test bound-1 {call limit stops a runaway search} -body {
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

cleanupTests
