# Hodtherm least-squares fits

source [file join [file dirname [info script]] hod_meas.tcl]

namespace eval ::hodfit {
    namespace export linear residuals
}

# Fit a linear model

# rows holds one list of basis values for each point, values the point's
# value. Returns the coefficients that minimise the squared residuals, from
# the normal equations solved with partial pivoting. Fewer points than
# coefficients, or a basis that the points can't tell apart, is an error.
proc ::hodfit::linear {rows values} {
    set values [::hodmeas::numbers $values values]
    if {[catch {llength $rows} count] || $count != [llength $values]} {
        error "hodfit: [llength $rows] rows against [llength $values] values"
    }
    set width [llength [lindex $rows 0]]
    if {$width == 0} {
        error "hodfit: rows have no basis values"
    }
    if {$count < $width} {
        error "hodfit: $count points can't fix $width coefficients"
    }
    set index 0
    foreach row $rows {
        if {[llength $row] != $width} {
            error "hodfit: row $index has [llength $row] values, not $width"
        }
        ::hodmeas::numbers $row "row $index"
        incr index
    }

    # Form the normal equations
    for {set i 0} {$i < $width} {incr i} {
        for {set j 0} {$j <= $width} {incr j} {
            set matrix($i,$j) 0.0
        }
    }
    foreach row $rows value $values {
        for {set i 0} {$i < $width} {incr i} {
            set a [lindex $row $i]
            for {set j 0} {$j < $width} {incr j} {
                set matrix($i,$j) [expr {$matrix($i,$j) + $a * [lindex $row $j]}]
            }
            set matrix($i,$width) [expr {$matrix($i,$width) + $a * $value}]
        }
    }

    # Eliminate with partial pivoting
    # A pivot far below its column's scale means two basis columns are the
    # same over these points.
    for {set i 0} {$i < $width} {incr i} {
        set scale($i) [expr {sqrt(abs($matrix($i,$i)))}]
    }
    for {set column 0} {$column < $width} {incr column} {
        set pivot $column
        for {set i [expr {$column + 1}]} {$i < $width} {incr i} {
            if {abs($matrix($i,$column)) > abs($matrix($pivot,$column))} {
                set pivot $i
            }
        }
        if {abs($matrix($pivot,$column)) <= 1e-12 * $scale($column) ** 2 || $scale($column) == 0} {
            error "hodfit: the points can't fix coefficient $column (singular fit)"
        }
        for {set j 0} {$j <= $width} {incr j} {
            set swap $matrix($column,$j)
            set matrix($column,$j) $matrix($pivot,$j)
            set matrix($pivot,$j) $swap
        }
        for {set i [expr {$column + 1}]} {$i < $width} {incr i} {
            set factor [expr {$matrix($i,$column) / $matrix($column,$column)}]
            for {set j $column} {$j <= $width} {incr j} {
                set matrix($i,$j) [expr {$matrix($i,$j) - $factor * $matrix($column,$j)}]
            }
        }
    }

    # Substitute back
    for {set i [expr {$width - 1}]} {$i >= 0} {incr i -1} {
        set sum $matrix($i,$width)
        for {set j [expr {$i + 1}]} {$j < $width} {incr j} {
            set sum [expr {$sum - $matrix($i,$j) * $solution($j)}]
        }
        set solution($i) [expr {$sum / $matrix($i,$i)}]
    }
    set result {}
    for {set i 0} {$i < $width} {incr i} {
        lappend result $solution($i)
    }
    return $result
}

# Residuals of a fit

# value minus fitted value, for each point in order
proc ::hodfit::residuals {rows values coefficients} {
    set result {}
    foreach row $rows value $values {
        set fitted 0.0
        foreach a $row c $coefficients {
            set fitted [expr {$fitted + $a * $c}]
        }
        lappend result [expr {$value - $fitted}]
    }
    return $result
}
