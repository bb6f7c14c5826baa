# Hodtherm crossings run

# Runs the gen, trim, startup and supply benches at the four crossings of
# runs/crossings.toml through `signoff sim`, one run for each crossing
# temperature, and writes doc/crossings.md: the command, date, time and exit
# status of each run, and signoff's own row lines, last line, table
# (spec/table.md) and values (spec/values.csv), copied as signoff wrote
# them. signoff judges every row; this script judges nothing. Options:
# -crossings NAMES, -benches NAMES (a subset, passed to signoff as --corner
# and bench names), -jobs N. Exits with signoff's status: non-zero when a
# run failed or a row missed.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

set config runs/crossings.toml
set work build/crossings
set output doc/crossings.md

# The crossings of runs/crossings.toml: name, temperature, words. The
# temperature replaces each row's own (--at temp), so that every bench runs
# at the crossing itself; runs/crossings.toml gives each corner the same.
set crossings {
    x_ss_0c_1v98         0  "ss devices, 0 degC, 1.98 V (res and cap high)"
    x_ff_70c_1v62        70 "ff devices, 70 degC, 1.62 V (res and cap low)"
    x_ss_lowrc_0c_1v62   0  "ss devices, res and cap low, 0 degC, 1.62 V"
    x_ff_highrc_70c_1v98 70 "ff devices, res and cap high, 70 degC, 1.98 V"
}

# Each leaf block's shortest bench
set all_benches {gen trim startup supply}

proc progress {message} {
    puts "crossings: $message"
    flush stdout
}

# Run a command, copying its output to stdout and to a log; returns its exit
# status. A command that cannot start fails.
proc run_logged {command log} {
    set channel [open |[concat $command [list 2>@1]] r]
    set out [open $log w]
    while {[gets $channel line] >= 0} {
        puts "  $line"
        flush stdout
        puts $out $line
    }
    close $out
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            return [lindex $code 2]
        }
        error "crossings: [lindex $command 0] failed: $message"
    }
    return 0
}

# Read a file whole; a missing or empty one fails
proc read_text {path what} {
    if {![file readable $path]} {
        error "crossings: signoff left no $what ($path)"
    }
    set channel [open $path r]
    set text [string trimright [read $channel]]
    close $channel
    if {$text eq ""} {
        error "crossings: $what $path is empty"
    }
    return $text
}

# signoff's row lines and last line from a run's log, as written; a log
# with no row line fails
proc signoff_lines {log} {
    set lines [split [read_text $log "run log"] \n]
    set kept [lmap line $lines {expr {[string match {row *} $line] ? $line : [continue]}}]
    if {[llength $kept] == 0} {
        error "crossings: signoff printed no row line in $log"
    }
    lappend kept [lindex $lines end]
    return $kept
}

# signoff's values (spec/values.csv), each crossing's figure of each row, as
# a Markdown table; a line whose fields do not match the header fails
proc values_table {path} {
    set lines [split [read_text $path values] \n]
    set header [split [lindex $lines 0] ,]
    set result [list "| [join $header { | }] |" "|[string repeat {---|} [llength $header]]"]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != [llength $header]} {
            error "crossings: $path line $number has [llength $fields] fields, not [llength $header]"
        }
        lappend result "| [join $fields { | }] |"
    }
    join $result \n
}

# The row lines that signoff did not mark met ("row NAME, met ...")
proc unmet_lines {lines} {
    lmap line $lines {
        expr {[string match {row *} $line] && ![regexp {^row [^,]+, met[ :]} $line] ? $line : [continue]}
    }
}

# Read options
set chosen_crossings {}
set chosen_benches {}
set jobs 2
if {[llength $argv] % 2 != 0} {
    error "crossings: options come in pairs: '$argv'"
}
foreach {option value} $argv {
    switch -- $option {
        -crossings {set chosen_crossings $value}
        -benches {set chosen_benches $value}
        -jobs {set jobs $value}
        default {error "crossings: unknown option '$option'"}
    }
}
if {![regexp {^[1-9][0-9]*$} $jobs]} {
    error "crossings: -jobs needs a whole number from 1, not '$jobs'"
}
set names [lmap {name temp about} $crossings {set name}]
foreach name $chosen_crossings {
    if {$name ni $names} {
        error "crossings: unknown crossing '$name' (known: $names)"
    }
}
if {$chosen_crossings eq ""} {
    set chosen_crossings $names
}
foreach bench $chosen_benches {
    if {$bench ni $all_benches} {
        error "crossings: unknown bench '$bench' (known: $all_benches)"
    }
}
if {$chosen_benches eq ""} {
    set chosen_benches $all_benches
}

# Group the chosen crossings by temperature, so that crossings of one
# temperature share a run and their long supply benches run side by side
set groups [dict create]
foreach {name temp about} $crossings {
    if {$name in $chosen_crossings} {
        dict lappend groups $temp $name
    }
}

# Run each group; its folder is emptied first, so no old table is read
file mkdir $work
set runs {}
set status_all 0
dict for {temp group} $groups {
    set out $work/temp_$temp
    file delete -force $out
    set command [list signoff sim $config {*}$chosen_benches --corner [join $group ,] \
        --at temp=$temp --samples 0 -j $jobs --out $out]
    progress "run: [join $command { }]"
    set start [clock seconds]
    set status [run_logged $command $work/temp_$temp.log]
    set seconds [expr {[clock seconds] - $start}]
    progress "[join $group {, }] took $seconds s, signoff exit status $status"
    if {$status != 0} {
        set status_all 1
    }
    lappend runs [dict create group $group command $command seconds $seconds status $status \
        date [clock format $start -format {%Y-%m-%d %H:%M UTC} -gmt 1] \
        lines [signoff_lines $work/temp_$temp.log] table [read_text $out/spec/table.md table] \
        values [values_table $out/spec/values.csv]]
}

# Write the record
set channel [open $output w]
puts $channel "# Crossings of the specification's ranges"
puts $channel ""
puts $channel "Generated by scripts/crossings.tcl (make crossings) from signoff's own output;"
puts $channel "do not edit it by hand. The benches [join $chosen_benches {, }] ran once at each"
puts $channel "crossing below, corners of runs/crossings.toml, which includes the project's"
puts $channel "configuration and so the specification's locked limits. The crossing's"
puts $channel "temperature replaces each row's own (--at temp); the gen bench still spans"
puts $channel "0, 35 and 70 degC at the crossing's devices and supply. signoff judges"
puts $channel "every row: below are its row lines, its last line (which names the blocks"
puts $channel "simulated from their schematics; the drawn blocks are extracted), its"
puts $channel "table and its values, copied as it wrote them. signoff sim ends 'Not a"
puts $channel "sign-off': this is a record outside CI, not the sign-off run."
puts $channel ""

# Copy the rows that signoff did not mark met, so that no miss is hidden
set rows 0
set unmet {}
foreach run $runs {
    incr rows [llength [lrange [dict get $run lines] 0 end-1]]
    lappend unmet {*}[unmet_lines [dict get $run lines]]
}
puts $channel "signoff marked [llength $unmet] of $rows row results not met (signoff exits 1"
puts $channel "when a row misses; signoff/pending lists the open items):"
puts $channel ""
if {[llength $unmet] == 0} {
    puts $channel "- none"
}
foreach line $unmet {
    puts $channel "- $line"
}
puts $channel ""
puts $channel "Why not \`signoff run\`: it has no option that picks rows or corners (--only"
puts $channel "takes checks only, such as spec), and a configuration that includes the"
puts $channel "locked limits carries every locked row and the three locked corners, to which"
puts $channel "the crossings add up. \`signoff run runs/crossings.toml --only spec\` therefore"
puts $channel "judges every row of the project at all seven corners: it started the power"
puts $channel "and trimsearch benches first. The item is open in signoff/pending as a"
puts $channel "'tool:' row."
puts $channel ""
puts $channel "| Crossing | Devices, temperature, supply |"
puts $channel "|---|---|"
foreach {name temp about} $crossings {
    if {$name in $chosen_crossings} {
        puts $channel "| $name | $about |"
    }
}
foreach run $runs {
    puts $channel ""
    puts $channel "## [join [dict get $run group] {, }]"
    puts $channel ""
    puts $channel "Run on [dict get $run date]: `[join [dict get $run command] { }]`,\
        [dict get $run seconds] s on $jobs cores, exit status [dict get $run status]."
    puts $channel ""
    puts $channel "signoff's row lines and last line:"
    puts $channel ""
    puts $channel "```"
    puts $channel [join [dict get $run lines] \n]
    puts $channel "```"
    puts $channel ""
    puts $channel "signoff's table (spec/table.md), each row's worst over these crossings:"
    puts $channel ""
    puts $channel [dict get $run table]
    puts $channel ""
    puts $channel "signoff's values (spec/values.csv), each crossing's figure:"
    puts $channel ""
    puts $channel [dict get $run values]
}
close $channel
progress "wrote $output"
exit $status_all
