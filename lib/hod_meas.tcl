# Hodtherm bench measurements

namespace eval ::hodmeas {
    namespace export read_text read_table crossings periods mean_period count_edges \
        read_bus fit_x worst_abs worst_max worst_min error_pct

    variable kelvin_offset 273.15
    variable x_reference_k 308.15
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# Check one number

# Tcl's own parsers accept hex, NaN and Inf and read 010 as octal, so each
# value is matched as a decimal and converted with scan.
proc ::hodmeas::number {value what} {
    variable number_pattern
    if {![regexp $number_pattern $value]} {
        error "hodmeas: $what is not a number: '$value'"
    }
    set result [scan $value %f]
    if {abs($result) > 1.7976931348623157e308} {
        error "hodmeas: $what is out of range: '$value'"
    }
    return $result
}

proc ::hodmeas::numbers {values what} {
    if {[catch {llength $values} count]} {
        error "hodmeas: $what is not a list"
    }
    if {$count == 0} {
        error "hodmeas: $what is empty"
    }
    set result {}
    set index 0
    foreach value $values {
        lappend result [number $value "$what\[$index\]"]
        incr index
    }
    return $result
}

# Check a sampled signal

proc ::hodmeas::timeline {times} {
    set times [numbers $times times]
    if {[llength $times] < 2} {
        error "hodmeas: a signal needs at least 2 samples"
    }
    set previous [lindex $times 0]
    foreach time [lrange $times 1 end] {
        if {$time < $previous} {
            error "hodmeas: time runs backwards at $time"
        }
        set previous $time
    }
    return $times
}

proc ::hodmeas::signal {times values {what values}} {
    set times [timeline $times]
    set values [numbers $values $what]
    if {[llength $times] != [llength $values]} {
        error "hodmeas: [llength $times] times against [llength $values] $what"
    }
    return [list $times $values]
}

# Read a whole file

# who and what name the reader and the file's kind in the error, as in
# "hodprobe: no readable netlist 'path'".
proc ::hodmeas::read_text {path what who} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$who: no readable $what '$path'"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Read a wrdata table

# The file must come from wrdata with wr_singlescale and wr_vecnames set: one
# header line of names, then rows of numbers. Without wr_singlescale the time
# column repeats, which is caught as a repeated name.
proc ::hodmeas::read_table {path} {
    variable number_pattern
    set text [read_text $path table hodmeas]

    set lines {}
    foreach line [split $text \n] {
        if {[string trim $line] ne ""} {
            lappend lines $line
        }
    }
    if {[llength $lines] == 0} {
        error "hodmeas: table '$path' is empty"
    }

    # Read the header
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    foreach name $names {
        if {[regexp $number_pattern $name]} {
            error "hodmeas: table '$path' has no header line (set wr_vecnames)"
        }
    }
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "hodmeas: table '$path' repeats a column name (set wr_singlescale)"
    }
    if {[llength $lines] < 2} {
        error "hodmeas: table '$path' has a header but no rows"
    }

    # Read the rows
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set width [llength $names]
    set row_number 1
    foreach line [lrange $lines 1 end] {
        incr row_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "hodmeas: table '$path' line $row_number has [llength $fields] fields, expected $width"
        }
        foreach name $names field $fields {
            dict lappend columns $name [number $field "table '$path' line $row_number column $name"]
        }
    }
    return $columns
}

# Interpolate level crossings

proc ::hodmeas::crossings {times values level edge} {
    lassign [signal $times $values] times values
    set level [number $level level]
    if {$edge ni {rise fall}} {
        error "hodmeas: edge must be rise or fall, not '$edge'"
    }

    set result {}
    set time_before [lindex $times 0]
    set value_before [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$edge eq "rise"} {
            set crossed [expr {$value_before < $level && $value >= $level}]
        } else {
            set crossed [expr {$value_before > $level && $value <= $level}]
        }
        if {$crossed} {
            lappend result [expr {$time_before + ($level - $value_before)
                * ($time - $time_before) / ($value - $value_before)}]
        }
        set time_before $time
        set value_before $value
    }
    return $result
}

# Check a window

proc ::hodmeas::window {times from to} {
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$from eq ""} {
        set from $first
    }
    if {$to eq ""} {
        set to $last
    }
    set from [number $from from]
    set to [number $to to]
    if {$from >= $to} {
        error "hodmeas: window from $from to $to is empty"
    }
    if {$from < $first || $to > $last} {
        error "hodmeas: window from $from to $to leaves the data ($first to $last)"
    }
    return [list $from $to]
}

# Measure periods

proc ::hodmeas::periods {times values level {from {}} {to {}}} {
    lassign [signal $times $values] times values
    lassign [window $times $from $to] from to

    set edges {}
    foreach time [crossings $times $values $level rise] {
        if {$time >= $from && $time <= $to} {
            lappend edges $time
        }
    }
    if {[llength $edges] < 2} {
        error "hodmeas: [llength $edges] rising crossings of $level from $from to $to, need 2"
    }

    set result {}
    foreach earlier [lrange $edges 0 end-1] later [lrange $edges 1 end] {
        lappend result [expr {$later - $earlier}]
    }
    return $result
}

proc ::hodmeas::mean_period {times values level {from {}} {to {}}} {
    set spans [periods $times $values $level $from $to]
    return [expr {[tcl::mathop::+ {*}$spans] / [llength $spans]}]
}

# Count rising edges

proc ::hodmeas::count_edges {times values level from to} {
    lassign [signal $times $values] times values
    lassign [window $times $from $to] from to
    set count 0
    foreach time [crossings $times $values $level rise] {
        if {$time >= $from && $time < $to} {
            incr count
        }
    }
    return $count
}

# Read a bus

# Each bit is compared with its logic swing (0 to swing volts). A bit between
# 10% and 90% of the swing has not settled, so the read fails. Only the two
# samples around at_time are parsed, which keeps a 14-bit read of a long
# transient fast.
proc ::hodmeas::read_bus {times bits at_time swing} {
    set swing [number $swing swing]
    if {$swing <= 0} {
        error "hodmeas: swing must be positive, not $swing"
    }
    set at_time [number $at_time at_time]
    if {[llength $bits] == 0} {
        error "hodmeas: bus has no bits"
    }
    set times [timeline $times]
    if {$at_time < [lindex $times 0] || $at_time > [lindex $times end]} {
        error "hodmeas: time $at_time is outside the data"
    }

    # Find the interval once
    set index [lsearch -sorted -real -bisect $times $at_time]
    if {$index == [llength $times] - 1} {
        incr index -1
    }
    set time_before [lindex $times $index]
    set time_after [lindex $times $index+1]

    set result 0
    set bit_number 0
    foreach bit $bits {
        if {[catch {llength $bit} length] || $length != [llength $times]} {
            error "hodmeas: [llength $times] times against $length samples of bit $bit_number"
        }
        set value_before [number [lindex $bit $index] "bit $bit_number\[$index\]"]
        set value_after [number [lindex $bit $index+1] "bit $bit_number\[[expr {$index + 1}]\]"]
        if {$time_after == $time_before} {
            set voltage $value_after
        } else {
            set voltage [expr {$value_before + ($value_after - $value_before)
                * ($at_time - $time_before) / ($time_after - $time_before)}]
        }
        if {$voltage <= 0.1 * $swing} {
            set level 0
        } elseif {$voltage >= 0.9 * $swing} {
            set level 1
        } else {
            error "hodmeas: bit $bit_number is unsettled at $at_time ($voltage V of $swing V)"
        }
        set result [expr {$result | ($level << $bit_number)}]
        incr bit_number
    }
    return $result
}

# Fit x at 35 degC

# Fit ln rho = a + x0 / T by least squares, then x = x0 / 308.15 K.
proc ::hodmeas::fit_x {temps_c rhos} {
    variable kelvin_offset
    variable x_reference_k
    set temps_c [numbers $temps_c temperatures]
    set rhos [numbers $rhos ratios]
    if {[llength $temps_c] != [llength $rhos]} {
        error "hodmeas: [llength $temps_c] temperatures against [llength $rhos] ratios"
    }
    if {[llength $temps_c] < 2} {
        error "hodmeas: fit_x needs at least 2 points"
    }
    if {[llength [lsort -unique -real $temps_c]] != [llength $temps_c]} {
        error "hodmeas: fit_x got equal temperatures: $temps_c"
    }

    set inverse {}
    set logs {}
    foreach temp $temps_c rho $rhos {
        if {$temp + $kelvin_offset <= 0} {
            error "hodmeas: temperature $temp degC is below absolute zero"
        }
        if {$rho <= 0} {
            error "hodmeas: ratio $rho is not positive"
        }
        lappend inverse [expr {1.0 / ($temp + $kelvin_offset)}]
        lappend logs [expr {log($rho)}]
    }

    # Regress ln rho on 1/T
    set count [llength $inverse]
    set mean_inverse [expr {[tcl::mathop::+ {*}$inverse] / $count}]
    set mean_log [expr {[tcl::mathop::+ {*}$logs] / $count}]
    set sum_xy 0.0
    set sum_xx 0.0
    foreach u $inverse y $logs {
        set sum_xy [expr {$sum_xy + ($u - $mean_inverse) * ($y - $mean_log)}]
        set sum_xx [expr {$sum_xx + ($u - $mean_inverse) ** 2}]
    }
    set x0 [expr {$sum_xy / $sum_xx}]
    return [expr {$x0 / $x_reference_k}]
}

# Pick worst values

proc ::hodmeas::worst_abs {values} {
    set values [numbers $values values]
    set worst [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}

proc ::hodmeas::worst_max {values} {
    return [tcl::mathfunc::max {*}[numbers $values values]]
}

proc ::hodmeas::worst_min {values} {
    return [tcl::mathfunc::min {*}[numbers $values values]]
}

# Compute the relative error

proc ::hodmeas::error_pct {measured final} {
    set measured [number $measured measured]
    set final [number $final final]
    if {$final == 0} {
        error "hodmeas: final value is 0, so no relative error"
    }
    return [expr {100.0 * abs($measured - $final) / abs($final)}]
}
