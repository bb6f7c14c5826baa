# Hodtherm power bench

# Conversion power at N=8 and word 14 on transistors, in parts whose sum is
# printed beside them:
#   analog: the core's supply from start to ready in a whole-circuit
#     conversion with the control as RTL (benches/power_analog.sp);
#   logic: the gate netlist's energy per conversion on the kit's cell
#     transistors, clocked at rate_factor times the rate with the
#     restorers' own edges (benches/power_edges.sp, then
#     benches/power_logic.sp), brought back to the real conversion time.
# Both conversions are judged against N x T_slow/T_fast of their own clocks.
# The analog run writes its clocks part way, after the warm-up, and goes on
# beside the edge and logic runs that replay them: two ngspice runs at a
# time, one thread each. The logic run is the longest part: 622 s of the
# bench's 727 s at tt (doc/power-convergence.md), some 29 time points for
# each of the conversion's 892 clock edges at about 24 ms a point for its
# 2013 kit transistors.
#
# With the parameter full set (`signoff sim ... power --at full=1`, as `make
# power-full` runs it) the bench runs instead the whole conversion with the
# logic on transistors in one deck (benches/power_full.sp), which takes
# about 36 minutes, and prints that deck's figures.

set power_root [file normalize [file join [file dirname [info script]] ..]]
source [file join $power_root benches trimsearch.tcl]
source [file join $power_root lib hod_power.tcl]
source [file join $power_root lib hod_conversion.tcl]

namespace eval ::powerbench {
    variable root $::power_root

    # Largest time step of the analog and logic runs; the parameter
    # max_step (SIGNOFF_MAX_STEP) sets another for the step convergence
    # (scripts/power_convergence.tcl). The edge run takes a tenth of it.
    # 20 ns is about a fortieth of the fast ring's period.
    variable max_step 20e-9
    variable first_step 10e-12

    # Conversion: N=8, start at 120 us in the analog run, after the drawn
    # generator's start-up kicks (about 50 us); the run goes on 40 us past
    # ready for the ready-high window. The clocks are timed from the fifth
    # slow edge after start: the control's window opens at the third (two
    # for its reset synchroniser and one warm-up period), so the fifth lies
    # inside it on settled rings.
    variable n 8
    variable warmup 4
    variable start_analog 120e-6
    variable after_ready 40e-6
    variable analog_stop 3e-3

    # The analog run writes the clocks and rings so far at partial_after
    # past start: the warm-up's end and the next slow edge come about 103
    # and 126 us after start at tt, and the edge run's window a quarter
    # period (6 us) past that.
    variable partial_after 140e-6

    # Windows of the analog run: idle before start, ready high after ready
    variable idle_window 40e-6
    variable ready_window {10e-6 35e-6}

    # The core's enable input is charged within this time of start
    variable enable_window 2e-6

    # Edge run: a quarter of a slow period before the warm-up's last slow
    # edge and after the next one; edges are timed after half that lead.
    # Tolerances tight enough that the restorers' edges take many steps.
    variable edge_lead_share 0.25
    variable edge_reltol 1e-4
    variable edge_chgtol 1e-18
    variable ring_tolerance 0.5e-3

    # Logic run: the rate factor, start after reset, the static window
    # before start, how many slow periods after start the clocks are
    # replayed for (ready comes 16.5 after start at N=8 and tt: two reset,
    # four warm-up and eight window cycles, the close and the rings' start;
    # a logic run whose ready comes later fails), the hold after the replay
    # and the ready-high window at its end
    variable rate_factor 20
    variable start_logic 5e-6
    variable static_window 2.5e-6
    variable replay_slow_periods 17.5

    # Longest piece of a replayed clock edge, as a share of the largest
    # step, so that the step convergence halves it too: at 20 ns, pieces of
    # 0.4 ns cut the fast clock's edges (about 0.6 ns from rail to rail) in
    # two and the slow clock's (about 2 ns) in six. Whole fast edges read
    # the logic's energy 7% high, pieces of 0.4, 0.2 and 0.1 ns within 1.5%
    # of each other (design notes, "Power bench in parts").
    variable ramp_share 0.02
    variable hold 4e-6
    variable ready_hold 3e-6

    # Kit cells that the decks use beside the gate netlist's
    variable deck_kit_cells {sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__inv_1}
    variable kit_relative [file join sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]

    # Each ngspice run's hang guard: the longest part took 14 minutes at half
    # the step
    variable time_limit 1800

    # The logic run is the longest single simulation of a sign-off run
    # (about 10 minutes of one core), and the power bench starts first. Its
    # runs therefore take a higher priority than every other bench's,
    # the trim search's (nice -n -10) included, so that the chain keeps a
    # core while the other benches share the rest. nice needs root for
    # that; elsewhere it says so in the run's log and runs ngspice at the
    # usual priority.
    variable priority {nice -n -15}

    # Set by setup
    variable dir {}
    variable header {}
    variable netlist {}
    variable kit_file {}
    variable vdd {}
    variable stage {}

    # Runs going in the background
    variable running {}
}

proc ::powerbench::progress {message} {
    puts "power: $message"
    flush stdout
}

# Read the environment and write the kit cells

proc ::powerbench::setup {} {
    variable root
    variable dir
    variable header
    variable netlist
    variable kit_file
    variable vdd
    variable max_step
    variable deck_kit_cells
    variable kit_relative
    variable stage

    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD PDK_ROOT} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "power: $name is not set"
        }
    }
    set dir [file normalize $::env(SIGNOFF_DIR)]
    set header [file normalize $::env(SIGNOFF_HEADER)]
    set netlist [file normalize $::env(SIGNOFF_NETLIST)]
    set vdd [::hodmeas::number $::env(SIGNOFF_VDD) SIGNOFF_VDD]
    if {[info exists ::env(SIGNOFF_MAX_STEP)] && $::env(SIGNOFF_MAX_STEP) ne ""} {
        set max_step [::hodmeas::number $::env(SIGNOFF_MAX_STEP) SIGNOFF_MAX_STEP]
        if {$max_step <= 0 || $max_step > 100e-9} {
            error "power: max_step $max_step s is not from 0 to 100 ns"
        }
    }
    foreach path [list $header $netlist] {
        if {![file readable $path]} {
            error "power: cannot read $path"
        }
    }
    foreach part {hod_ctrl.vvp hod_ctrl_gates.spice} {
        if {![file isfile [file join $root build ctrl $part]]} {
            error "power: build/ctrl/$part is missing (make all)"
        }
    }
    set missing [::trimsearch::missing_cells $netlist {hod_gen hod_trim hod_mirror hod_ring2 hod_ring8 hod_restore}]
    if {[llength $missing] > 0} {
        error "power: the sign-off netlist lacks [join $missing {, }]; list every leaf cell in the bench's cell key"
    }

    # Kit cells: the gate netlist's and the decks' own, less those that
    # the sign-off netlist defines
    set wanted $deck_kit_cells
    set channel [open [file join $root build ctrl hod_ctrl_gates.spice] r]
    set text [read $channel]
    close $channel
    foreach cell [lsort -unique [regexp -all -inline {sky130_fd_sc_hd__\w+} $text]] {
        if {$cell ni $wanted} {
            lappend wanted $cell
        }
    }
    set from_kit [::trimsearch::missing_cells $netlist $wanted]
    set kit_file [file join $dir kit_cells.spice]
    set channel [open $kit_file w]
    puts $channel "* Kit cells that the sign-off netlist lacks, from the kit's library"
    if {[llength $from_kit] > 0} {
        puts -nonewline $channel [::trimsearch::kit_subckts [file join $::env(PDK_ROOT) $kit_relative] $from_kit]
    }
    close $channel

    # The restorer's output stage, for its output resistance
    set stage [::hodpower::output_stage $netlist hod_restore OUT {VDD VSS} power_restore_stage]
}

# Write a deck

# Fills the template into the run's own folder; returns the folder.
proc ::powerbench::write_deck {name template values} {
    variable root
    variable dir
    set folder [file join $dir $name]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $root benches $template] r]
    set text [read $channel]
    close $channel
    set channel [open [file join $folder $name.sp] w]
    puts -nonewline $channel [::trimsearch::fill $text $values]
    close $channel
    return $folder
}

# Start ngspice on a deck in the background

# ngspice's output comes back through a pipe, which the bench copies into
# the run's log, so that the pipe's end tells the run's end. Returns a dict:
# name, folder, channel, log (the log's channel), the process ids and the
# start time.
proc ::powerbench::start_run {name folder} {
    variable time_limit
    variable priority
    set here [pwd]
    cd $folder
    try {
        set channel [open |[list timeout --kill-after=30 $time_limit {*}$priority ngspice -b $name.sp 2>@1] r]
    } on error {message} {
        error "power: could not run ngspice on $name.sp: $message"
    } finally {
        cd $here
    }
    fconfigure $channel -blocking 0
    set log [open [file join $folder $name.log] w]
    set run [dict create name $name folder $folder channel $channel log $log \
        pids [pid $channel] began [clock milliseconds]]
    lappend ::powerbench::running $run
    return $run
}

# Copy the output of every run still going, until the given one ends

# A pipe that nobody reads fills and stops its run, so every run's output
# is copied while the bench waits for any of them.
proc ::powerbench::wait_end {run} {
    variable running
    while {1} {
        foreach other $running {
            drain $other
        }
        if {[eof [dict get $run channel]]} {
            set running [lsearch -all -inline -not -exact $running $run]
            return
        }
        after 500
    }
}

# Copy what a run has written so far into its log
proc ::powerbench::drain {run} {
    puts -nonewline [dict get $run log] [read [dict get $run channel]]
}

# Wait for a run to end and check it

# Returns the run's seconds and its time points.
proc ::powerbench::finish_run {run} {
    variable time_limit
    set channel [dict get $run channel]
    set name [dict get $run name]
    wait_end $run
    fconfigure $channel -blocking 1
    drain $run
    close [dict get $run log]
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "power: ngspice on $name.sp failed: $message"
        }
        set status [lindex $code 2]
    }
    set seconds [expr {([clock milliseconds] - [dict get $run began]) / 1000.0}]
    set log [file join [dict get $run folder] $name.log]
    if {$status == 124 || $status == 137} {
        error "power: ngspice timed out after $time_limit s on $name.sp"
    }
    if {$status != 0} {
        error "power: ngspice exited with status $status on $name.sp, see $log"
    }
    set points [check_log $log]
    progress [format "%s run done in %.0f s" $name $seconds]
    return [list $seconds $points]
}

# Stop a background run that is no longer wanted
proc ::powerbench::stop_run {run} {
    catch {exec kill {*}[dict get $run pids]}
    catch {close [dict get $run log]}
    catch {close [dict get $run channel]}
}

# Run one deck and wait for it
proc ::powerbench::run_deck {name template values} {
    set folder [write_deck $name $template $values]
    set run [start_run $name $folder]
    lassign [finish_run $run] seconds points
    return [list $folder $seconds $points]
}

# Check an ngspice log

# A failed run, and a run that did not read the kit's devices in its
# compatibility mode (without it, sizes in microns read as metres). Returns
# the run's time points.
proc ::powerbench::check_log {log} {
    set failure [::trimsearch::log_failure $log]
    if {$failure ne ""} {
        error "power: ngspice failed ($failure), see $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {![regexp {Compatibility modes selected: hs a} $text]} {
        error "power: $log does not show ngspice's compatibility mode hs a for the kit's models"
    }
    if {![regexp -line {^time_points = (\d+)} $text -> points]} {
        error "power: $log has no time_points line, so its run did not finish"
    }
    return $points
}

# A deck line of the wire load that spice/hod_core.spice hangs on a net

proc ::powerbench::wire_load {core_net deck_net} {
    variable root
    set channel [open [file join $root spice hod_core.spice] r]
    set text [read $channel]
    close $channel
    set found [regexp -all -inline -line -nocase \
        "^\\s*(c\\S*)\\s+$core_net\\s+VSS\\s+(\\S+)\\s*\$" $text]
    if {[llength $found] != 3} {
        error "power: spice/hod_core.spice has [expr {[llength $found] / 3}] wire loads on $core_net, not one"
    }
    return "[lindex $found 1] $deck_net 0 [lindex $found 2]"
}

# Power from an integrated supply charge

# The charge column holds the integral of the supply source's current, which
# is negative while the source delivers; power is vdd times the charge
# delivered over [from, to], divided by its length.
proc ::powerbench::charge_power {times charge from to} {
    variable vdd
    set delivered [expr {[::hodpower::value_at $times $charge $from] - [::hodpower::value_at $times $charge $to]}]
    return [expr {$vdd * $delivered / ($to - $from)}]
}

# ---- the analog part ---------------------------------------------------------

# Start the analog run in the background
proc ::powerbench::start_analog {} {
    variable header
    variable netlist
    variable kit_file
    variable root
    variable vdd
    variable max_step
    variable start_analog
    variable after_ready
    variable analog_stop
    variable partial_after
    set folder [write_deck analog power_analog.sp [dict create HEADER $header NETLIST $netlist \
        KIT_CELLS $kit_file ROOT $root START $start_analog MAX_STEP $max_step \
        STOP $analog_stop AFTER $after_ready CONVERSION_TABLE conversion.txt \
        POWER_TABLE power.txt PARTIAL_TABLE partial.txt PARTIAL_DONE partial.done \
        PARTIAL_AT [expr {$start_analog + $partial_after}] \
        READY_LEVEL [expr {2.0 * $vdd / 3.0}]]]
    return [start_run analog $folder]
}

# Wait for the analog run's partial table
proc ::powerbench::wait_partial {run} {
    set done [file join [dict get $run folder] partial.done]
    while {![file exists $done]} {
        foreach other $::powerbench::running {
            drain $other
        }
        if {[eof [dict get $run channel]]} {
            finish_run $run
            error "power: the analog run ended without writing its partial table"
        }
        after 1000
    }
    progress [format "analog run's partial table after %.0f s" \
        [expr {([clock milliseconds] - [dict get $run began]) / 1000.0}]]
    return [file join [dict get $run folder] partial.txt]
}

# Measure the partial table

# The clocks' edges and periods so far, the level each restorer's output
# stands at before start, the enable input's load, and the rings' outputs
# over the edge run's window.
proc ::powerbench::partial_figures {path} {
    variable vdd
    variable start_analog
    variable warmup
    variable enable_window
    variable edge_lead_share
    set table [::hodmeas::read_table $path]
    foreach name {clk_fast clk_slow fast_p fast_n slow_p slow_n en_charge} {
        if {![dict exists $table $name]} {
            error "power: column $name is missing from $path"
        }
    }
    set times [dict get $table time]
    set level [expr {$vdd / 2.0}]
    set result [dict create start $start_analog until [lindex $times end]]

    # The slow ring's rising edges after start
    set slow_edges [::hodmeas::crossings $times [dict get $table clk_slow] $level rise]
    set slow_edges [lmap time $slow_edges {expr {$time > $start_analog ? $time : [continue]}}]
    if {[llength $slow_edges] < $warmup + 2} {
        error "power: only [llength $slow_edges] slow edges after start in the partial table, need [expr {$warmup + 2}]"
    }
    set counted [lindex $slow_edges $warmup]
    foreach clock {fast slow} {
        set values [dict get $table clk_$clock]
        dict set result period_$clock [::hodmeas::mean_period $times $values $level $counted [lindex $times end]]
        dict set result edges_$clock [::hodpower::edge_list $times $values $level $start_analog [lindex $times end]]
        dict set result stopped_$clock [::hodpower::value_at $times $values $start_analog]
    }

    # The enable input's load, from its charge at start
    set charge [expr {[::hodpower::value_at $times [dict get $table en_charge] [expr {$start_analog + $enable_window}]]
        - [::hodpower::value_at $times [dict get $table en_charge] [expr {$start_analog - 0.1 * $enable_window}]]}]
    if {$charge <= 0} {
        error "power: the core's enable input took a charge of $charge C at start"
    }
    dict set result en_load [expr {$charge / $vdd}]

    # The rings' outputs over the edge run's window
    set first $counted
    set second [lindex $slow_edges [expr {$warmup + 1}]]
    set lead [expr {$edge_lead_share * ($second - $first)}]
    set from [expr {$first - $lead}]
    set to [expr {$second + $lead}]
    if {$to > [lindex $times end]} {
        error "power: the edge run's window ends at $to s, after the partial table"
    }
    dict set result edge_window [list $from $to $lead]
    foreach node {fast_p fast_n slow_p slow_n} {
        dict set result ring_$node [window_points $times [dict get $table $node] $from $to]
    }
    return $result
}

# Samples of a node in [from, to], from time 0 at from, thinned

proc ::powerbench::window_points {times values from to} {
    variable ring_tolerance
    set points {}
    lappend points 0.0 [::hodpower::value_at $times $values $from]
    foreach time $times value $values {
        if {$time > $from && $time < $to} {
            lappend points [expr {$time - $from}] $value
        }
    }
    lappend points [expr {$to - $from}] [::hodpower::value_at $times $values $to]
    return [::hodpower::thin $points $ring_tolerance]
}

# Judge a run's conversion and read its table

# The conversion against its own clocks, and the run's table, which must hold
# the column charge (the supply's charge) and both clocks. Returns the result
# dict begun with the judgement, the ready time and the table.
proc ::powerbench::judged_table {conversion start path charge} {
    variable vdd
    variable n
    variable warmup
    set judged [::hodconv::judge $conversion $n $start $warmup $vdd]
    set table [::hodmeas::read_table $path]
    foreach name [list $charge clk_fast clk_slow] {
        if {![dict exists $table $name]} {
            error "power: column $name is missing from $path"
        }
    }
    return [list [dict create judged $judged] [dict get $judged ready_time] $table]
}

# Measure the analog run's tables

proc ::powerbench::analog_figures {conversion path partial} {
    variable vdd
    variable start_analog
    variable idle_window
    variable ready_window
    lassign [judged_table $conversion $start_analog $path core_charge] result ready table
    set times [dict get $table time]
    set charge [dict get $table core_charge]

    # Core power in the three windows
    lassign $ready_window ready_from ready_to
    dict set result idle [charge_power $times $charge [expr {$start_analog - $idle_window}] $start_analog]
    dict set result converting [charge_power $times $charge $start_analog $ready]
    dict set result ready_high [charge_power $times $charge [expr {$ready + $ready_from}] [expr {$ready + $ready_to}]]
    dict set result start $start_analog
    dict set result ready $ready

    # Edge counts, and the clocks' levels once stopped: the logic run stops
    # its clocks at the level they stood at before start
    foreach clock {fast slow} {
        set values [dict get $table clk_$clock]
        dict set result edge_count_$clock [::hodmeas::count_edges $times $values [expr {$vdd / 2.0}] $start_analog $ready]
        set before [dict get $partial stopped_$clock]
        set after [lindex $values end]
        if {abs($after - $before) > 0.1 * $vdd} {
            error "power: the $clock clock stops at $after V after ready, not at $before V as before start"
        }
    }
    return $result
}

# ---- the restorers' edges ----------------------------------------------------

proc ::powerbench::edges {partial} {
    variable header
    variable netlist
    variable kit_file
    variable max_step
    variable edge_reltol
    variable edge_chgtol
    variable stage

    lassign [dict get $partial edge_window] from to lead
    set values [dict create HEADER $header NETLIST $netlist KIT_CELLS $kit_file \
        RELTOL $edge_reltol CHGTOL $edge_chgtol FIRST_STEP 1e-12 STOP [expr {$to - $from}] \
        EDGE_STEP [expr {$max_step / 10.0}] TABLE edges.txt STAGE_SUBCKT [dict get $stage subckt] \
        WIRE_FAST [wire_load CLK_FAST clk_fast] WIRE_SLOW [wire_load CLK_SLOW clk_slow]]
    foreach node {fast_p fast_n slow_p slow_n} {
        dict set values [string toupper $node] \
            [::hodpower::pwl_source v$node $node 0 [dict get $partial ring_$node]]
    }
    lassign [run_deck edges power_edges.sp $values] folder seconds points
    set log [file join $folder edges.log]
    set result [edge_figures [file join $folder edges.txt] $lead]
    dict set result r_out [::hodlog::figures $log {r_out_n r_out_p}]
    dict set result seconds $seconds
    dict set result time_points $points
    return $result
}

# Measure the edge run's table

# Edges are timed from half the lead on, once the restorers have settled.
proc ::powerbench::edge_figures {path lead} {
    variable vdd
    set table [::hodmeas::read_table $path]
    set times [dict get $table time]
    set result [dict create]
    set settled [expr {0.5 * $lead}]
    set end [lindex $times end]
    foreach clock {fast slow} {
        if {![dict exists $table clk_$clock]} {
            error "power: column clk_$clock is missing from $path"
        }
        set out [dict get $table clk_$clock]
        set levels [::hodpower::levels $times $out [expr {$vdd / 2.0}] $settled $end]
        dict set result levels_$clock $levels
        dict set result transitions_$clock [::hodpower::transitions $times $out {*}$levels $settled $end]
    }
    return $result
}

# ---- the logic part ----------------------------------------------------------

# Start the logic run in the background

# The partial table's edges, then edges at its measured periods after its
# last ones, each drawn as a ramp with the edge run's levels and 10-90%
# times, replayed from the logic run's start at rate_factor times the rate.
proc ::powerbench::start_logic {partial edges} {
    variable header
    variable netlist
    variable kit_file
    variable root
    variable max_step
    variable first_step
    variable rate_factor
    variable start_logic
    variable replay_slow_periods
    variable hold
    variable ramp_share

    set ramp_segment [expr {$ramp_share * $max_step}]
    set origin [dict get $partial start]
    set until [expr {$origin + $replay_slow_periods * [dict get $partial period_slow]}]
    set r_out [expr {0.5 * ([dict get $edges r_out r_out_n] + [dict get $edges r_out r_out_p])}]
    set values [dict create HEADER $header KIT_CELLS $kit_file ROOT $root \
        START $start_logic FIRST_STEP $first_step MAX_STEP $max_step \
        CONVERSION_TABLE conversion.txt POWER_TABLE power.txt \
        EN_LOAD [dict get $partial en_load] R_OUT [format %.6g $r_out] \
        WIRE_FAST [wire_load CLK_FAST clk_fast] WIRE_SLOW [wire_load CLK_SLOW clk_slow]]
    foreach clock {fast slow} {
        set timed [dict get $edges transitions_$clock]
        set shapes [::hodpower::ramps {*}[dict get $edges levels_$clock] \
            [dict get $timed rise] [dict get $timed fall] $ramp_segment]
        set edge_list [::hodpower::extend [dict get $partial edges_$clock] \
            [dict get $partial period_$clock] [dict get $partial until] $until]
        check_stopped $clock [dict get $partial stopped_$clock] $shapes $edge_list
        set points [::hodpower::replay $edge_list $shapes $origin $start_logic $rate_factor]
        dict set values [string toupper $clock]_SOURCE \
            [::hodpower::pwl_source vfree_$clock free_$clock 0 $points]
        dict set values STOPPED_[string toupper $clock] [format %.6g [dict get $partial stopped_$clock]]
    }
    set stop [expr {$start_logic + ($until - $origin) / $rate_factor + $hold}]
    dict set values STOP $stop
    set folder [write_deck logic power_logic.sp $values]
    return [start_run logic $folder]
}

# Measure the logic run's tables

proc ::powerbench::logic_figures {conversion path} {
    variable vdd
    variable start_logic
    variable static_window
    variable ready_hold
    lassign [judged_table $conversion $start_logic $path charge] result ready table
    set times [dict get $table time]
    set charge [dict get $table charge]

    # Static power before start, energy from start to ready, and the
    # ready-high window at the run's end
    set end [lindex $times end]
    set ready_from [expr {$end - $ready_hold}]
    if {$ready_from <= $ready} {
        error "power: the logic run's ready-high window at $ready_from s does not follow ready at $ready s"
    }
    dict set result static [charge_power $times $charge [expr {$start_logic - $static_window}] $start_logic]
    dict set result energy [expr {[charge_power $times $charge $start_logic $ready] * ($ready - $start_logic)}]
    dict set result ready_high [charge_power $times $charge $ready_from $end]
    dict set result start $start_logic
    dict set result ready $ready
    foreach clock {fast slow} {
        set out [dict get $table clk_$clock]
        dict set result edge_count_$clock [::hodmeas::count_edges $times $out [expr {$vdd / 2.0}] $start_logic $ready]
        set levels [::hodpower::levels $times $out [expr {$vdd / 2.0}] $start_logic $ready]
        dict set result transitions_$clock [::hodpower::transitions $times $out {*}$levels $start_logic $ready]
    }
    return $result
}

# A stopped clock must stand near the rail that its first edge leaves

proc ::powerbench::check_stopped {clock stopped shapes edge_list} {
    variable vdd
    set rail [lindex [dict get $shapes [lindex $edge_list 0 1]] 1]
    if {abs($stopped - $rail) > 0.1 * $vdd} {
        error "power: the $clock clock stands at $stopped V before start, not near $rail V where its first edge begins"
    }
}

# ---- figures -----------------------------------------------------------------

# Returns {name value ...}: the parts and their sum, both codes and the worse
# of them, the clocks and each run's size and time.
proc ::powerbench::figures {analog partial edges logic} {
    variable rate_factor
    variable max_step

    set real_time [expr {[dict get $analog ready] - [dict get $analog start]}]
    set scaled_time [expr {[dict get $logic ready] - [dict get $logic start]}]
    set static [dict get $logic static]
    set logic_power [::hodpower::real_rate [dict get $logic energy] $static $scaled_time $real_time]
    set analog_power [dict get $analog converting]

    set a [dict get $analog judged]
    set l [dict get $logic judged]
    set worse [expr {[::hodpower::worst_error [dict get $a error] [dict get $l error]] ? $l : $a}]

    set figures {}
    lappend figures power_uw [format %.4f [expr {($analog_power + $logic_power) * 1e6}]]
    lappend figures analog_uw [format %.4f [expr {$analog_power * 1e6}]]
    lappend figures logic_uw [format %.4f [expr {$logic_power * 1e6}]]
    lappend figures logic_static_uw [format %.5f [expr {$static * 1e6}]]
    lappend figures logic_energy_pj [format %.3f [expr {[dict get $logic energy] * 1e12}]]
    lappend figures idle_uw [format %.4f [expr {([dict get $analog idle] + $static) * 1e6}]]
    lappend figures ready_uw [format %.4f [expr {([dict get $analog ready_high] + [dict get $logic ready_high]) * 1e6}]]
    lappend figures analog_idle_uw [format %.4f [expr {[dict get $analog idle] * 1e6}]]
    lappend figures analog_ready_uw [format %.4f [expr {[dict get $analog ready_high] * 1e6}]]
    lappend figures logic_ready_uw [format %.5f [expr {[dict get $logic ready_high] * 1e6}]]
    lappend figures code [dict get $worse code]
    lappend figures expected_code [format %.3f [dict get $worse expected]]
    lappend figures code_error_counts [format %.3f [dict get $worse error]]
    foreach {part judged} [list analog $a logic $l] {
        lappend figures code_$part [dict get $judged code]
        lappend figures expected_code_$part [format %.3f [dict get $judged expected]]
        lappend figures code_error_counts_$part [format %.3f [dict get $judged error]]
    }
    lappend figures f_fast_mhz [format %.4f [expr {1e-6 / [dict get $a fast_period]}]]
    lappend figures f_slow_khz [format %.4f [expr {1e-3 / [dict get $a slow_period]}]]
    lappend figures conversion_us [format %.3f [expr {$real_time * 1e6}]]
    lappend figures scaled_conversion_us [format %.3f [expr {$scaled_time * 1e6}]]
    lappend figures rate_factor $rate_factor
    lappend figures max_step_ns [format %g [expr {$max_step * 1e9}]]
    lappend figures en_load_ff [format %.2f [expr {[dict get $partial en_load] * 1e15}]]
    lappend figures r_out_n_ohm [format %.0f [dict get $edges r_out r_out_n]]
    lappend figures r_out_p_ohm [format %.0f [dict get $edges r_out r_out_p]]
    foreach clock {fast slow} {
        lappend figures ${clock}_edges_analog [dict get $analog edge_count_$clock]
        lappend figures ${clock}_edges_logic [dict get $logic edge_count_$clock]
        lassign [dict get $edges levels_$clock] low high
        lappend figures clk_${clock}_low_v [format %.4f $low]
        lappend figures clk_${clock}_high_v [format %.4f $high]
        set timed [dict get $edges transitions_$clock]
        lappend figures clk_${clock}_rise_ns [format %.4f [expr {[dict get $timed rise] * 1e9}]]
        lappend figures clk_${clock}_fall_ns [format %.4f [expr {[dict get $timed fall] * 1e9}]]
        set timed [dict get $logic transitions_$clock]
        lappend figures logic_clk_${clock}_rise_ns [format %.4f [expr {[dict get $timed rise] * 1e9}]]
        lappend figures logic_clk_${clock}_fall_ns [format %.4f [expr {[dict get $timed fall] * 1e9}]]
    }
    foreach {part run} [list analog $analog edges $edges logic $logic] {
        lappend figures time_points_$part [dict get $run time_points]
        lappend figures seconds_$part [format %.0f [dict get $run seconds]]
    }
    return $figures
}

# ---- the whole conversion in one deck ------------------------------------------

proc ::powerbench::full {} {
    variable header
    variable netlist
    variable kit_file
    variable root
    variable dir
    lassign [run_deck full power_full.sp [dict create HEADER $header NETLIST $netlist \
        KIT_CELLS $kit_file ROOT $root]] folder seconds points
    set ::env(SIGNOFF_DIR) $folder
    set output [exec tclsh [file join $root benches power_full_post.tcl] 2>@1]
    puts $output
    puts "seconds_full = [format %.0f $seconds]"
}

proc ::powerbench::main {} {
    set analog_run {}
    set logic_run {}
    if {[catch {
        setup
        if {[info exists ::env(SIGNOFF_FULL)] && $::env(SIGNOFF_FULL) ni {"" 0}} {
            full
        } else {
            # The analog run goes on while the edge and logic runs use its
            # partial table
            set analog_run [start_analog]
            set partial [partial_figures [wait_partial $analog_run]]
            set edges [edges $partial]
            set logic_run [start_logic $partial $edges]
            lassign [finish_run $analog_run] seconds points
            set folder [dict get $analog_run folder]
            set analog_run {}
            set analog [analog_figures [file join $folder conversion.txt] [file join $folder power.txt] $partial]
            dict set analog seconds $seconds
            dict set analog time_points $points
            lassign [finish_run $logic_run] seconds points
            set folder [dict get $logic_run folder]
            set logic_run {}
            set logic [logic_figures [file join $folder conversion.txt] [file join $folder power.txt]]
            dict set logic seconds $seconds
            dict set logic time_points $points
            foreach {name value} [figures $analog $partial $edges $logic] {
                puts "$name = $value"
            }
        }
    } message]} {
        foreach run [list $analog_run $logic_run] {
            if {$run ne ""} {
                stop_run $run
            }
        }
        puts stderr $message
        exit 1
    }
}

# Run when started as a script; a test may source the procedures alone
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ::powerbench::main
}
