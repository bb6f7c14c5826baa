# Sign-off run result tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass body error} {*}$argv

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root lib hod_runs.tcl]
set cases [file join $root tests cases]

# Read rows of a configuration

test rows-include "rows come from the file and the file it includes" -body {
    set rows [::hodruns::spec_rows $root tests/cases/runs_config.toml]
    list [lsort [dict keys $rows]] [dict get $rows step figure] [dict get $rows live min] \
        [dict get $rows headroom max] [dict get $rows step about]
} -result {{headroom live sigma step} trim.step_max_pct 0.3 1.5 {largest step, with a # inside the text}}

test rows-other-tables "keys of other tables are no row's" -body {
    set rows [::hodruns::spec_rows $root tests/cases/runs_config.toml]
    list [dict exists $rows step process] [dict exists $rows headroom deck]
} -result {0 0}

test rows-twice "a row standing in two files fails" -body {
    ::hodruns::spec_rows $root tests/cases/runs_twice.toml
} -returnCodes error -result {hodruns: row step stands twice}

test rows-no-figure "a row without its figure fails" -body {
    ::hodruns::spec_rows $root tests/cases/runs_no_figure.toml
} -returnCodes error -match glob -result {*has no figure}

test rows-garbled "a line that is no key and value fails" -body {
    ::hodruns::spec_rows $root tests/cases/runs_garbled.toml
} -returnCodes error -match glob -result {*line 5 is not 'key = value'*}

test rows-missing "a missing configuration fails" -body {
    ::hodruns::spec_rows $root tests/cases/no_such.toml
} -returnCodes error -match glob -result {*cannot read configuration*}

# Take limits

test limits-each "a row gives its min, its max or both" -body {
    set rows [::hodruns::spec_rows $root tests/cases/runs_config.toml]
    list [::hodruns::limits $rows step] [::hodruns::limits $rows live] [::hodruns::limits $rows headroom]
} -result {{max 4.0} {min 0.3} {min 0.15 max 1.5}}

test limits-none "a row without bounds fails" -body {
    ::hodruns::limits [::hodruns::spec_rows $root tests/cases/runs_config.toml] sigma
} -returnCodes error -result {hodruns: row sigma has no min or max}

test limits-unknown "an unknown row fails" -body {
    ::hodruns::limits [::hodruns::spec_rows $root tests/cases/runs_config.toml] power
} -returnCodes error -result {hodruns: no row power in the configuration}

# Judge figures

test judge-max "a max passes at and below the bound only" -body {
    lmap value {3.9 4 4.1 -5} {::hodruns::judge $value {max 4.0}}
} -result {pass pass miss pass}

test judge-min "a min passes at and above the bound only" -body {
    lmap value {0.31 0.3 0.29 -0.3} {::hodruns::judge $value {min 0.3}}
} -result {pass pass miss miss}

test judge-both "both bounds hold at once" -body {
    lmap value {0.1 0.5 2} {::hodruns::judge $value {min 0.15 max 1.5}}
} -result {miss pass miss}

test judge-garbled "a garbled figure fails" -body {
    ::hodruns::judge nan {max 4.0}
} -returnCodes error -match glob -result {*not a number*}

# Read values tables

test values-known "entries keep their place and value" -body {
    set entries [::hodruns::read_values [file join $cases runs_values.csv]]
    list [llength $entries] [dict get [lindex $entries 3] where] [dict get [lindex $entries 3] value]
} -result {4 {x_ff_70c_1v62 temp=70.0} -0.015}

test values-pick "entries of one row at one place" -body {
    set entries [::hodruns::read_values [file join $cases runs_values.csv]]
    list [lmap entry [::hodruns::pick $entries startup_live] {dict get $entry value}] \
        [lmap entry [::hodruns::pick $entries startup_live x_ff_70c_1v62*] {dict get $entry value}] \
        [::hodruns::pick $entries startup_i2]
} -result {{1.16632 2.4412} 2.4412 {}}

test values-short "a short line fails" -body {
    ::hodruns::read_values [file join $cases runs_values_short.csv]
} -returnCodes error -match glob -result {*line 2 has 4 fields, not 5}

test values-garbled "a value that is no number fails" -body {
    ::hodruns::read_values [file join $cases runs_values_garbled.csv]
} -returnCodes error -match glob -result {*not a number: 'nan'}

test values-header "columns in another order fail" -body {
    ::hodruns::read_values [file join $cases runs_values_header.csv]
} -returnCodes error -match glob -result {*does not begin with*}

test values-missing "a missing table fails" -body {
    ::hodruns::read_values [file join $cases no_such.csv]
} -returnCodes error -match glob -result {*cannot read*}

# Summarise samples

test stats-known "mean, sigma over n - 1, least and greatest" -body {
    set stats [::hodruns::stats {2 4 4 4 5 5 7 9}]
    list [dict get $stats count] [dict get $stats mean] [format %.4f [dict get $stats sigma]] \
        [dict get $stats min] [dict get $stats max]
} -result {8 5.0 2.1381 2.0 9.0}

test stats-either-order "least and greatest wherever they stand" -body {
    list [dict get [::hodruns::stats {-1 3 0.5}] min] [dict get [::hodruns::stats {0.5 3 -1}] min] \
        [dict get [::hodruns::stats {3 -1 0.5}] max] [dict get [::hodruns::stats {0.5 -1 3}] max]
} -result {-1.0 -1.0 3.0 3.0}

test stats-one "one value has no sigma" -body {
    ::hodruns::stats {1.0}
} -returnCodes error -match glob -result {*at least 2 values}

test stats-garbled "a garbled value fails" -body {
    ::hodruns::stats {1.0 x2}
} -returnCodes error -match glob -result {*not a number*}

# Find sample folders

# Keep scratch folders out of the project
set temporary [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] runs_test_[pid]]
file mkdir $temporary
configure -tmpdir $temporary

proc sample_tree {name indices {extra {}}} {
    set dir [makeDirectory $name]
    foreach index $indices {
        file mkdir [file join $dir tt_temp_10.0_sample_$index]
    }
    foreach other $extra {
        file mkdir [file join $dir $other]
    }
    return $dir
}

test samples-order "folders come in sample order, 10 after 9" -body {
    set dir [sample_tree order {10 2 1 3 4 5 6 7 8 9} tt_temp_0_sample_1]
    lmap path [::hodruns::sample_dirs $dir tt_temp_10.0 10] {file tail $path}
} -result [lmap index {1 2 3 4 5 6 7 8 9 10} {set _ tt_temp_10.0_sample_$index}]

test samples-lost "a lost sample fails" -body {
    ::hodruns::sample_dirs [sample_tree lost {1 2 4}] tt_temp_10.0 3
} -returnCodes error -result "hodruns: sample 3 is missing from [file join $temporary lost]"

test samples-count "more folders than samples fail" -body {
    ::hodruns::sample_dirs [sample_tree more {1 2 3}] tt_temp_10.0 2
} -returnCodes error -match glob -result {*3 sample folders*not 2}

test samples-none "no folders fail" -body {
    ::hodruns::sample_dirs [sample_tree none {}] tt_temp_10.0 30
} -returnCodes error -match glob -result {*0 sample folders*not 30}

test samples-garbled "a folder with a garbled index fails" -body {
    ::hodruns::sample_dirs [sample_tree garbled {1} tt_temp_10.0_sample_x] tt_temp_10.0 2
} -returnCodes error -match glob -result {*unexpected sample folder tt_temp_10.0_sample_x}

test samples-bad-count "a count that is no whole number fails" -body {
    ::hodruns::sample_dirs [sample_tree bad {1}] tt_temp_10.0 two
} -returnCodes error -match glob -result {*whole number*}

# Check restored clocks

# Square clock of period 1 us from low to high with 10 ns edges, 20 us
# long, held low from stop_at
proc clock_table {low high {stop_at 20e-6}} {
    set times {}
    set values {}
    for {set k 0} {$k < 20} {incr k} {
        set start [expr {$k * 1e-6}]
        set level_high [expr {$start < $stop_at ? $high : $low}]
        lappend times $start [expr {$start + 10e-9}] [expr {$start + 0.5e-6}] [expr {$start + 0.51e-6}]
        lappend values $low $level_high $level_high $low
    }
    dict create time $times clk $values
}

test clock-full "a rail to rail clock has every edge and full swing" -body {
    set check [::hodruns::clock_check [clock_table 0.0 1.8] clk 1.8 5e-6]
    list [dict get $check edges] [dict get $check low] [dict get $check high] [dict get $check full_swing]
} -result {15 0.0 1.8 1}

test clock-low-high "a clock short of either rail is not full swing" -body {
    list [dict get [::hodruns::clock_check [clock_table 0.3 1.8] clk 1.8 0] full_swing] \
        [dict get [::hodruns::clock_check [clock_table 0.0 1.5] clk 1.8 0] full_swing] \
        [dict get [::hodruns::clock_check [clock_table 0.17 1.63] clk 1.8 0] full_swing]
} -result {0 0 1}

test clock-stopped "a clock that stops has only its early edges" -body {
    dict get [::hodruns::clock_check [clock_table 0.0 1.8 3e-6] clk 1.8 0] edges
} -result 3

test clock-no-column "a table without the clock fails" -body {
    ::hodruns::clock_check [dict create time {0 1} other {0 1}] clk 1.8 0
} -returnCodes error -match glob -result {*has no time or no clk}

test clock-too-late "a window past the data fails" -body {
    ::hodruns::clock_check [clock_table 0.0 1.8] clk 1.8 1e-3
} -returnCodes error -match glob -result {*no samples after*}

# Write tables

test table-known "a header, a rule and one line a row" -body {
    ::hodruns::markdown_table {block figure} {{hod_gen 0.2} {hod_trim 3.3}}
} -result "| block | figure |\n|---|---|\n| hod_gen | 0.2 |\n| hod_trim | 3.3 |"

test table-short-row "a row short of a cell fails" -body {
    ::hodruns::markdown_table {block figure} {{hod_gen}}
} -returnCodes error -match glob -result {*1 cells, not 2}

# Run commands

set script [makeFile {
    puts "first line"
    after 300
    puts "second line"
    exit [lindex $argv 0]
} run_script.tcl]

test run-status "the exit status comes back and the lines pass through" -body {
    set ticks 0
    list [::hodruns::run_command [list [info nameofexecutable] $script 0] {incr ::ticks} 100] \
        [::hodruns::run_command [list [info nameofexecutable] $script 3]] [expr {$ticks >= 1}]
} -result {0 3 1} -output "  first line\n  second line\n  first line\n  second line\n"

test run-missing "a command that cannot start fails" -body {
    ::hodruns::run_command [list no_such_command_here]
} -returnCodes error -match glob -result {*no_such_command_here*}

# Drawn blocks of a configuration

test drawn-known "the blocks with a layout key, in their order" -body {
    list [::hodruns::drawn_blocks $root tests/cases/runs_cells.toml] \
        [::hodruns::netlist_words $root tests/cases/runs_cells.toml]
} -result {{hod_ring8 hod_gen} {hod_ring8, hod_gen extracted from their layouts, the other blocks from their schematics}}

test drawn-none "a configuration with no drawn block runs every schematic" -body {
    list [::hodruns::drawn_blocks $root tests/cases/runs_config.toml] \
        [::hodruns::netlist_words $root tests/cases/runs_config.toml]
} -result {{} {every block's schematic}}

test drawn-no-name "a cell entry without its name fails" -body {
    ::hodruns::drawn_blocks $root tests/cases/runs_cells_noname.toml
} -returnCodes error -match glob -result {*entry of * has no name*}

test drawn-missing "a missing configuration fails" -body {
    ::hodruns::drawn_blocks $root tests/cases/no_such_config.toml
} -returnCodes error -match glob -result {*cannot read*}

cleanupTests
file delete -force $temporary
