# Hodtherm sign-off run results

source [file join [file dirname [info script]] hod_meas.tcl]

namespace eval ::hodruns {
    namespace export spec_rows limits judge read_values pick stats \
        sample_dirs clock_check markdown_table run_command

    # A restored clock is full swing within 10% of each rail
    variable rail_share 0.1
}

# Read the rows of a configuration

# Takes [[spec]] tables from a configuration and every file it includes
# (paths relative to root). Only strings and numbers are read; other values
# are kept as written. Returns a dict from row name to its keys.
proc ::hodruns::spec_rows {root path} {
    set rows [dict create]
    set seen {}
    read_spec_file $root $path rows seen
    return $rows
}

proc ::hodruns::read_spec_file {root path rows_name seen_name} {
    upvar 1 $rows_name rows $seen_name seen
    set file [read_tables $root $path]
    if {[dict get $file full] in $seen} {
        error "hodruns: $path is included twice"
    }
    lappend seen [dict get $file full]
    foreach {name table} [dict get $file tables] {
        if {$name eq "spec"} {
            close_row rows $table $path
        }
    }
    foreach include [dict get $file includes] {
        read_spec_file $root $include rows seen
    }
}

# Read one configuration file, without its includes: its full path, the
# files it includes, and each [[NAME]] table as NAME and a dict of its keys,
# in the file's order. Only strings and numbers are read; other values are
# kept as written.
proc ::hodruns::read_tables {root path} {
    set full [file join $root $path]
    if {![file readable $full]} {
        error "hodruns: cannot read configuration $path"
    }
    set channel [open $full r]
    set text [read $channel]
    close $channel

    set section top
    set tables {}
    set includes {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[\s*([A-Za-z_.]+)\s*\]\]} $line -> name]} {
            set section $name
            lappend tables $name [dict create]
            continue
        }
        if {[regexp {^\[\s*([A-Za-z_.]+)\s*\]} $line -> name]} {
            set section $name
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*)$} $line -> key value]} {
            error "hodruns: $path line $number is not 'key = value': '$line'"
        }
        set value [toml_value $value]
        if {$section eq "top" && $key eq "include"} {
            lappend includes $value
        } elseif {[llength $tables] > 0 && $section eq [lindex $tables end-1]} {
            set table [lindex $tables end]
            if {[dict exists $table $key]} {
                error "hodruns: $path line $number sets $key twice in one table"
            }
            lset tables end [dict set table $key $value]
        }
    }
    return [dict create full $full includes $includes tables $tables]
}

proc ::hodruns::close_row {rows_name row path} {
    upvar 1 $rows_name rows
    if {$row eq ""} {
        return
    }
    foreach key {name figure} {
        if {![dict exists $row $key]} {
            error "hodruns: a row in $path has no $key"
        }
    }
    set name [dict get $row name]
    if {[dict exists $rows $name]} {
        error "hodruns: row $name stands twice"
    }
    dict set rows $name $row
}

# Blocks that a configuration simulates from their layouts: the names of its
# [[cell]] entries that carry a layout key, in their order
proc ::hodruns::drawn_blocks {root path} {
    set names {}
    foreach {name table} [dict get [read_tables $root $path] tables] {
        if {$name ne "cell"} {
            continue
        }
        if {![dict exists $table name]} {
            error "hodruns: a \[\[cell\]\] entry of $path has no name"
        }
        if {[dict exists $table layout]} {
            lappend names [dict get $table name]
        }
    }
    return $names
}

# The netlist that runs of a configuration simulate, in words
proc ::hodruns::netlist_words {root path} {
    set names [::hodruns::drawn_blocks $root $path]
    if {[llength $names] == 0} {
        return "every block's schematic"
    }
    return "[join $names {, }] extracted from their layouts, the other blocks from their schematics"
}

# Read one TOML value: a basic string, a number, or the text as written
proc ::hodruns::toml_value {text} {
    if {[regexp {^"((?:[^"\\]|\\.)*)"\s*(#.*)?$} $text -> string]} {
        return [subst -nocommands -novariables $string]
    }
    if {[regexp {^([-+]?[0-9][0-9_.eE+-]*)\s*(#.*)?$} $text -> number]} {
        return [::hodmeas::number [string map {_ {}} $number] "TOML number"]
    }
    return [string trim $text]
}

# Take a row's limits

# Returns a dict with min, max or both; a row with neither fails.
proc ::hodruns::limits {rows name} {
    if {![dict exists $rows $name]} {
        error "hodruns: no row $name in the configuration"
    }
    set row [dict get $rows $name]
    set result [dict create]
    foreach bound {min max} {
        if {[dict exists $row $bound]} {
            dict set result $bound [::hodmeas::number [dict get $row $bound] "$name $bound"]
        }
    }
    if {[dict size $result] == 0} {
        error "hodruns: row $name has no min or max"
    }
    return $result
}

# Judge a figure against limits: pass or miss
proc ::hodruns::judge {value limits} {
    set value [::hodmeas::number $value figure]
    if {[dict exists $limits min] && $value < [dict get $limits min]} {
        return miss
    }
    if {[dict exists $limits max] && $value > [dict get $limits max]} {
        return miss
    }
    return pass
}

# Read a values table

# The table a sign-off run leaves: row,where,value,unit,netlist. Returns one
# dict a line. A short line or a value that is no number fails.
proc ::hodruns::read_values {path} {
    if {![file readable $path]} {
        error "hodruns: cannot read $path"
    }
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set columns {row where value unit netlist}
    if {[llength $lines] == 0 || [split [string trim [lindex $lines 0]] ,] ne $columns} {
        error "hodruns: $path does not begin with '[join $columns ,]'"
    }
    set result {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split [string trimright $line \r] ,]
        if {[llength $fields] != [llength $columns]} {
            error "hodruns: $path line $number has [llength $fields] fields, not [llength $columns]"
        }
        set entry [dict create]
        foreach column $columns field $fields {
            dict set entry $column $field
        }
        dict set entry value [::hodmeas::number [dict get $entry value] "$path line $number value"]
        lappend result $entry
    }
    return $result
}

# Pick the entries of one row, optionally at one place
proc ::hodruns::pick {entries row {where_pattern *}} {
    set result {}
    foreach entry $entries {
        if {[dict get $entry row] eq $row && [string match $where_pattern [dict get $entry where]]} {
            lappend result $entry
        }
    }
    return $result
}

# Summarise samples: count, mean, sigma (n - 1), least and greatest
proc ::hodruns::stats {values} {
    set values [::hodmeas::numbers $values values]
    set count [llength $values]
    if {$count < 2} {
        error "hodruns: statistics need at least 2 values"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    dict create count $count mean $mean sigma [expr {sqrt($squares / ($count - 1))}] \
        min [::hodmeas::worst_min $values] max [::hodmeas::worst_max $values]
}

# Find the run folders of samples

# Folders PREFIX_sample_K under dir, in order of K. They must be exactly
# samples 1 to count, so that a lost or extra sample fails.
proc ::hodruns::sample_dirs {dir prefix count} {
    if {![regexp {^[0-9]+$} $count] || $count < 1} {
        error "hodruns: sample count must be a whole number from 1, not '$count'"
    }
    set found [dict create]
    foreach path [glob -nocomplain -types d -directory $dir ${prefix}_sample_*] {
        if {![regexp "^[string map {. \\.} $prefix]_sample_(\[0-9\]+)\$" [file tail $path] -> index]} {
            error "hodruns: unexpected sample folder [file tail $path]"
        }
        dict set found [scan $index %d] $path
    }
    if {[dict size $found] != $count} {
        error "hodruns: [dict size $found] sample folders ${prefix}_sample_* in $dir, not $count"
    }
    set result {}
    for {set index 1} {$index <= $count} {incr index} {
        if {![dict exists $found $index]} {
            error "hodruns: sample $index is missing from $dir"
        }
        lappend result [dict get $found $index]
    }
    return $result
}

# Check a restored clock

# From a table with a time column and the clock, after time from: rising
# edges through half the supply, and the lowest and highest level. Full swing
# reaches within rail_share of the supply of each rail.
proc ::hodruns::clock_check {table name supply from} {
    variable rail_share
    if {![dict exists $table time] || ![dict exists $table $name]} {
        error "hodruns: the table has no time or no $name"
    }
    set supply [::hodmeas::number $supply supply]
    set from [::hodmeas::number $from from]
    lassign [::hodmeas::signal [dict get $table time] [dict get $table $name] $name] times values
    set kept {}
    foreach time $times value $values {
        if {$time >= $from} {
            lappend kept $value
        }
    }
    if {[llength $kept] < 2} {
        error "hodruns: $name has no samples after $from s"
    }
    set edges [llength [lmap time [::hodmeas::crossings $times $values [expr {$supply / 2.0}] rise] \
        {expr {$time >= $from ? $time : [continue]}}]]
    set low [::hodmeas::worst_min $kept]
    set high [::hodmeas::worst_max $kept]
    set full [expr {$low <= $rail_share * $supply && $high >= (1 - $rail_share) * $supply}]
    dict create edges $edges low $low high $high full_swing $full
}

# Write a Markdown table
proc ::hodruns::markdown_table {header rows} {
    set lines [list "| [join $header { | }] |" "|[string repeat {---|} [llength $header]]"]
    foreach row $rows {
        if {[llength $row] != [llength $header]} {
            error "hodruns: table row '$row' has [llength $row] cells, not [llength $header]"
        }
        lappend lines "| [join $row { | }] |"
    }
    join $lines \n
}

# Run a command and report as it goes

# Prints each output line indented, and every interval evaluates watch (a
# script that prints a progress line). Returns the exit status; a command
# that cannot start fails.
proc ::hodruns::run_command {command {watch {}} {interval_ms 30000}} {
    variable run_done
    variable run_timer
    set channel [open |[concat $command [list 2>@1]] r]
    fconfigure $channel -blocking 0 -buffering line
    set run_done 0
    fileevent $channel readable [list ::hodruns::forward_line $channel]
    if {$watch ne ""} {
        set run_timer [after $interval_ms [list ::hodruns::watch_tick $watch $interval_ms]]
    }
    vwait ::hodruns::run_done
    if {$watch ne ""} {
        after cancel $run_timer
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            return [lindex $code 2]
        }
        error "hodruns: [lindex $command 0] failed: $message"
    }
    return 0
}

proc ::hodruns::forward_line {channel} {
    variable run_done
    if {[gets $channel line] >= 0} {
        puts "  $line"
        flush stdout
    } elseif {[eof $channel]} {
        fileevent $channel readable {}
        set run_done 1
    }
}

proc ::hodruns::watch_tick {watch interval_ms} {
    variable run_timer
    uplevel #0 $watch
    flush stdout
    set run_timer [after $interval_ms [list ::hodruns::watch_tick $watch $interval_ms]]
}
