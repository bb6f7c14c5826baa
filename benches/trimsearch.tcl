# Hodtherm trim search bench

set trimsearch_root [file normalize [file join [file dirname [info script]] ..]]
source [file join $trimsearch_root trim hod_trim.tcl]
source [file join $trimsearch_root lib hod_conversion.tcl]
source [file join $trimsearch_root lib hod_live.tcl]

namespace eval ::trimsearch {
    variable root $::trimsearch_root
    variable template [file join $root benches trimsearch_deck.sp]

    # Leaf cells come from the sign-off netlist, so that a drawn block is
    # simulated from its layout. Kit cells missing from it come from the kit.
    variable cells {hod_gen hod_trim hod_mirror hod_ring2 hod_ring8 hod_restore}
    variable kit_cells {sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__inv_1}
    variable kit_relative [file join sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]

    # N=8 conversion from the operating point: the logic's reset is released
    # at 1 us and start rises at 2 us, with the supply and the trim pins
    # steady from the operating point on. A word change comes no earlier than
    # the reset's release. Each run stops at the host's time-out after start
    # (::hodtrim::timeout_us).
    variable length 8
    variable release 1e-6
    variable start 2e-6
    variable table conversion.txt

    # The time limit only guards against a hung ngspice. The longest run
    # seen took 7 min (ff_1v98, 0 degC), so 1800 s leaves room for a loaded
    # machine without cutting a working conversion short.
    variable time_limit 1800
    variable simulator {ngspice}

    # The trim search's rounds are the longest chain of conversions in a
    # sign-off run (at ff_1v98 its word 31 alone takes about 6 minutes on a
    # free core, then a second round), and its bench starts among the first.
    # Its own ngspice runs therefore take a higher priority than the other
    # benches' runs that share the machine, so that the chain keeps a core.
    # nice needs root for that; elsewhere it says so in the run's log and
    # runs ngspice at the usual priority.
    variable priority {nice -n -10}

    # ngspice runs at once, one thread each: a search round holds at most
    # three words, and the first round two words and the settle case.
    variable parallel 3

    # Settle case: the word moves from 31 to 0 at this time on the running
    # macro, across every bit, from the highest ratio to the lowest. The run
    # starts from the settled operating point at word 31 and holds it 60 us,
    # over which that operating point must hold as a live state does
    # (::hodlive::check).
    variable settle_from 31
    variable settle_word 0
    variable settle_change 60e-6

    # Set from the environment by setup
    variable dir {}
    variable header {}
    variable netlist {}
    variable kit_file {}
    variable vdd {}

    # Probe expressions of I1 and I2 in the sign-off netlist, set by setup
    variable probes {}

    # Last judgement, last live-state figures, every code error of the
    # bench's conversions, and the settle case's conversion after the word
    # change once it has run
    variable judged {}
    variable live {}
    variable errors {}
    variable changed {}

    # Runs in flight: their outcomes by job number, and the event that wakes
    # the wait
    variable outcomes {}
    variable channels {}
    variable event {}
}

# Report progress

proc ::trimsearch::progress {message} {
    puts "trimsearch: $message"
    flush stdout
}

# Read a netlist's cells

proc ::trimsearch::defined_cells {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "trimsearch: no readable netlist '$path'"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set names {}
    foreach {line name} [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)} $text] {
        lappend names [string tolower $name]
    }
    return $names
}

proc ::trimsearch::missing_cells {path names} {
    set defined [defined_cells $path]
    set missing {}
    foreach name $names {
        if {[string tolower $name] ni $defined} {
            lappend missing $name
        }
    }
    return $missing
}

# Take cells from the kit

# Returns each named subcircuit, from its .subckt line to its .ends, as the
# kit's library file writes it.
proc ::trimsearch::kit_subckts {path names} {
    if {![file isfile $path] || ![file readable $path]} {
        error "trimsearch: no readable kit library '$path'"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set found [dict create]
    set current {}
    foreach line $lines {
        if {$current eq ""} {
            if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]
                    && [string tolower $name] in [lmap wanted $names {string tolower $wanted}]} {
                set current [string tolower $name]
                if {[dict exists $found $current]} {
                    error "trimsearch: kit library '$path' defines $name twice"
                }
                set body [list $line]
            }
            continue
        }
        lappend body $line
        if {[regexp -nocase {^\s*\.subckt\s} $line]} {
            error "trimsearch: subcircuit $current in '$path' has no .ends"
        }
        if {[regexp -nocase {^\s*\.ends\M} $line]} {
            dict set found $current [join $body \n]
            set current {}
        }
    }
    if {$current ne ""} {
        error "trimsearch: subcircuit $current in '$path' has no .ends"
    }

    set text {}
    foreach name $names {
        if {![dict exists $found [string tolower $name]]} {
            error "trimsearch: kit library '$path' has no subcircuit $name"
        }
        append text [dict get $found [string tolower $name]] \n
    }
    return $text
}

# Fill the deck template

proc ::trimsearch::fill {template values} {
    set pairs {}
    dict for {key value} $values {
        if {![regexp {^[A-Z_]+$} $key]} {
            error "trimsearch: template key '$key' is not upper case"
        }
        if {[string first "@$key@" $template] < 0} {
            error "trimsearch: template has no @$key@"
        }
        lappend pairs "@$key@" $value
    }
    set deck [string map $pairs $template]
    if {[regexp {@[A-Z_]+@} $deck left]} {
        error "trimsearch: template key $left was not filled"
    }
    return $deck
}

# Find a failed simulation in a log

# ngspice exits 0 after a transient that stopped on a too-small time step,
# so the log is read as well. 'simulation interrupted' alone comes from the
# deck's own stop points.
proc ::trimsearch::log_failure {path} {
    if {![file isfile $path] || ![file readable $path]} {
        return "no readable log '$path'"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set patterns {
        {^\s*error\M}
        {fatal}
        {timestep too small}
        {simulation\(s\) aborted}
        {interrupted due to error}
        {no such vector}
        {unknown subckt}
    }
    foreach line $lines {
        foreach pattern $patterns {
            if {[regexp -nocase $pattern $line]} {
                return [string trim $line]
            }
        }
    }
    return {}
}

# Read one conversion

# The code is read by ::hodconv::judge, at logic levels of the supply in use.
# ovf is read at the same moment as the code.
proc ::trimsearch::reading {path word n vdd {start {}}} {
    variable judged
    if {$start eq ""} {
        set start $::trimsearch::start
    }
    set result [::hodconv::judge $path $n $start 2 $vdd]
    set table [::hodmeas::read_table $path]
    if {![dict exists $table ovf]} {
        error "trimsearch: column ovf is missing from $path"
    }
    set ovf [::hodmeas::read_bus [dict get $table time] [list [dict get $table ovf]] \
        [expr {[dict get $result ready_time] + 0.5e-6}] $vdd]
    set judged $result
    return [dict create word $word n $n code [dict get $result code] ovf $ovf status ok]
}

# Tell a run that never raised ready

# True when the table runs to the time-out and ready stays low after start.
# A table that cannot be read, or that ends early, is no time-out.
proc ::trimsearch::ready_missing {path start stop vdd} {
    if {[catch {::hodmeas::read_table $path} table]
            || ![dict exists $table time] || ![dict exists $table ready]} {
        return 0
    }
    set times [dict get $table time]
    if {[lindex $times end] < $stop - 1e-6} {
        return 0
    }
    foreach time [::hodmeas::crossings $times [dict get $table ready] [expr {$vdd / 2.0}] rise] {
        if {$time > $start} {
            return 0
        }
    }
    return 1
}

# Write one conversion's deck

# Returns the job: word, n, folder, begin and stop. With a word in from, the
# pins hold that word until change (s), and the conversion starts the
# procedure's settle time later.
proc ::trimsearch::prepare {word n {temp {}} {from {}} {change {}}} {
    variable template
    variable root
    variable dir
    variable header
    variable netlist
    variable kit_file
    variable start
    variable table
    variable release
    variable probes

    if {$n != $::trimsearch::length} {
        error "trimsearch: the deck converts at N=$::trimsearch::length only, not N=$n"
    }
    if {![string is integer -strict $word] || $word < 0 || $word > 31} {
        error "trimsearch: trim word '$word' is not 0 to 31"
    }

    set folder [file join $dir word_$word]
    if {$temp eq ""} {
        set temp [::hodmeas::number $::env(SIGNOFF_TEMP) SIGNOFF_TEMP]
    } else {
        set folder [file join $dir temp_${temp}_word_$word]
    }
    set begin $start
    if {$from eq ""} {
        set from $word
        set change $release
    } else {
        if {![string is integer -strict $from] || $from < 0 || $from > 31} {
            error "trimsearch: trim word '$from' is not 0 to 31"
        }
        if {![string is double -strict $change] || $change < $release} {
            error "trimsearch: word change time '$change' is not a time after the reset's release at $release s"
        }
        set begin [expr {$change + $::hodtrim::settle_us * 1e-6}]
        append folder _from_$from
    }
    set stop [expr {$begin + [::hodtrim::timeout_us $n] * 1e-6}]
    file delete -force $folder
    file mkdir $folder
    set channel [open $template r]
    set text [read $channel]
    close $channel
    foreach key {i1 i2 save} {
        if {![dict exists $probes $key]} {
            error "trimsearch: no probe for $key (setup finds them in the netlist)"
        }
    }
    set deck [fill $text [dict create HEADER $header NETLIST $netlist KIT_CELLS $kit_file \
        ROOT $root WORD $word FROM $from CHANGE $change NSEL 0 START $begin STOP $stop \
        RELEASE $release TABLE $table TEMP $temp \
        BRANCH_ONE [dict get $probes i1] BRANCH_TWO [dict get $probes i2] CURRENTS [dict get $probes save]]]
    set channel [open [file join $folder conversion.sp] w]
    puts -nonewline $channel $deck
    close $channel
    return [dict create word $word n $n from $from change $change folder $folder begin $begin stop $stop]
}

# Name a job in messages

proc ::trimsearch::job_name {job} {
    if {[dict get $job from] != [dict get $job word]} {
        return "word [dict get $job word] from [dict get $job from]"
    }
    return "word [dict get $job word]"
}

# Start one job's ngspice

# The run's output goes to conversion.log in its folder, through the pipe,
# so that the end of the pipe tells that the run has ended.
proc ::trimsearch::launch {index job} {
    variable time_limit
    variable simulator
    variable channels
    set folder [dict get $job folder]
    set here [pwd]
    cd $folder
    try {
        set channel [open [list | timeout --kill-after=30 $time_limit {*}$simulator -b conversion.sp 2>@1] r]
    } on error {message} {
        error "trimsearch: could not run ngspice at [job_name $job]: $message"
    } finally {
        cd $here
    }
    set log [open [file join $folder conversion.log] w]
    fconfigure $channel -blocking 0 -translation binary
    fconfigure $log -translation binary
    dict set channels $index $channel
    fileevent $channel readable [list ::trimsearch::collect $index $channel $log [clock milliseconds]]
}

# Take a run's output, and its exit status at its end

# A failure here ends the run's wait with that failure as its status, so
# that the wait never hangs on a run whose end was lost.
proc ::trimsearch::collect {index channel log began} {
    variable outcomes
    variable channels
    set status {}
    try {
        puts -nonewline $log [read $channel]
        if {![eof $channel]} {
            return
        }
        fconfigure $channel -blocking 1
        set status 0
        if {[catch {close $channel} message options]} {
            set code [dict get $options -errorcode]
            switch -- [lindex $code 0] {
                CHILDSTATUS {set status [lindex $code 2]}
                CHILDKILLED {set status "killed by [lindex $code 2]"}
                default {set status "failed: $message"}
            }
        }
    } on error {message} {
        catch {close $channel}
        set status "failed: $message"
    }
    catch {close $log}
    dict unset channels $index
    dict set outcomes $index [dict create status $status \
        seconds [expr {([clock milliseconds] - $began) / 1000.0}]]
    set ::trimsearch::event $index
}

# Run jobs side by side

# At most parallel runs at once; returns each job's exit status and seconds,
# in the jobs' order. Should a run fail to start, the runs already started
# are stopped before the error goes on.
proc ::trimsearch::run_jobs {jobs} {
    variable parallel
    variable outcomes
    variable channels
    set outcomes [dict create]
    set channels [dict create]
    set next 0
    try {
        while {[dict size $outcomes] < [llength $jobs]} {
            while {$next < [llength $jobs] && $next - [dict size $outcomes] < $parallel} {
                launch $next [lindex $jobs $next]
                incr next
            }
            vwait ::trimsearch::event
        }
    } on error {message options} {
        dict for {index channel} $channels {
            catch {exec kill {*}[pid $channel]}
            catch {close $channel}
        }
        set channels [dict create]
        return -options $options $message
    }
    set list {}
    for {set index 0} {$index < [llength $jobs]} {incr index} {
        lappend list [dict get $outcomes $index]
    }
    return $list
}

# Judge one finished run

# A run that hung, or a conversion that raised no ready within the host's
# time-out, returns a reading with status timeout, which the search refuses.
# Any other failure is an error, with the run's folder in the message.
proc ::trimsearch::judge_job {job outcome} {
    variable table
    variable vdd
    variable judged
    variable live
    variable time_limit
    dict with job {}
    set status [dict get $outcome status]
    set log [file join $folder conversion.log]
    set name [job_name $job]

    # Check the run
    if {$status eq "124" || $status eq "137"} {
        progress "$name timed out after $time_limit s, in $folder"
        return [dict create word $word n $n status timeout]
    }
    if {$status ne "0"} {
        error "trimsearch: ngspice exited with status $status at $name, see $log"
    }
    set failure [log_failure $log]
    if {$failure ne ""} {
        error "trimsearch: ngspice failed at $name ($failure), see $log"
    }

    # Judge the table
    # A judged table is deleted, since a dozen of them would fill the run
    # folder. A table that fails to read stays for inspection.
    set path [file join $folder $table]
    if {[catch {reading $path $word $n $vdd $begin} result]} {
        if {[ready_missing $path $begin $stop $vdd]} {
            progress "$name raised no ready within [::hodtrim::timeout_us $n] us, in $folder"
            return [dict create word $word n $n status timeout]
        }
        error "trimsearch: no reading at $name: $result"
    }
    # Refuse a run that did not start from the live state: a run whose word
    # changes holds its operating point's word until the change
    set until [expr {$from != $word ? $change : {}}]
    if {[catch {::hodlive::check [::hodmeas::read_table $path] $log $until} live]} {
        set message $live
        set live {}
        error "trimsearch: no reading at $name: $message, in $folder"
    }
    file delete $path
    progress [format "%s gives code %d (expected %.2f, ready at %.1f us, %.0f s; I1 %.4g nA moved %+.3f%%, I2 %.4g nA moved %+.3f%%)" \
        $name [dict get $result code] [dict get $judged expected] \
        [expr {[dict get $judged ready_time] * 1e6}] [dict get $outcome seconds] \
        [dict get $live i1_op_na] [dict get $live i1_move_pct] \
        [dict get $live i2_op_na] [dict get $live i2_move_pct]]
    lappend ::trimsearch::errors [dict get $judged error]
    return $result
}

# Convert at one trim word

# The one-word converter: benches/span.tcl, benches/agree.tcl and the
# model's runs call it, and ::hodtrim::search can. With a word in from, the
# pins hold that word until change (s), and the conversion starts the
# procedure's settle time later.
proc ::trimsearch::convert {word n {temp {}} {from {}} {change {}}} {
    set job [prepare $word $n $temp $from $change]
    return [judge_job $job [lindex [run_jobs [list $job]] 0]]
}

# Convert a list of words side by side

# The batch converter of ::hodtrim::search: one reading a word, in the order
# asked, each a fresh start at its word. Jobs lists further jobs (from
# prepare) that run beside them; their readings follow the words'.
proc ::trimsearch::convert_batch {words n {jobs {}}} {
    set mine {}
    foreach word $words {
        lappend mine [prepare $word $n]
    }
    set all [concat $mine $jobs]
    set readings {}
    foreach job $all outcome [run_jobs $all] {
        lappend readings [judge_job $job $outcome]
    }
    return $readings
}

# Convert a search round

# The search's batch converter in this bench. The round that reads word 0
# fresh also runs the settle case beside it: word 0 after the word moves
# from 31 on the running macro.
proc ::trimsearch::search_round {words n} {
    variable changed
    variable settle_from
    variable settle_word
    variable settle_change
    if {$settle_word ni $words || $changed ne ""} {
        return [convert_batch $words $n]
    }
    set readings [convert_batch $words $n \
        [list [prepare $settle_word $n {} $settle_from $settle_change]]]
    set changed [lindex $readings end]
    progress "settle case: word $settle_from to $settle_word at [expr {$settle_change * 1e6}] us, beside the search's round [join $words {, }]"
    return [lrange $readings 0 end-1]
}

# Give the settle figures

# The conversion after the word change against the fresh one at the same
# word. Whichever of the two the search's rounds did not run (a search that
# read no word 0) runs here, side by side.
proc ::trimsearch::settle_figures {result} {
    variable changed
    variable settle_from
    variable settle_word
    variable settle_change
    set fresh {}
    foreach reading [dict get $result readings] {
        if {[catch {dict get $reading word} word] || ![string is integer -strict $word]} {
            error "trimsearch: the search gave a garbled reading: '$reading'"
        }
        if {$word == $settle_word} {
            set fresh $reading
        }
    }
    set jobs {}
    if {$fresh eq ""} {
        lappend jobs [prepare $settle_word $::trimsearch::length]
    }
    if {$changed eq ""} {
        lappend jobs [prepare $settle_word $::trimsearch::length {} $settle_from $settle_change]
    }
    if {[llength $jobs] > 0} {
        progress "settle case after the search: [join [lmap job $jobs {job_name $job}] {, }]"
        foreach job $jobs outcome [run_jobs $jobs] {
            set reading [judge_job $job $outcome]
            if {[dict get $job from] == [dict get $job word]} {
                set fresh $reading
            } else {
                set changed $reading
            }
        }
    }
    foreach {name reading} [list changed $changed fresh $fresh] {
        if {[catch {dict size $reading}]} {
            error "trimsearch: the settle case's $name conversion gave a garbled reading: '$reading'"
        }
        if {[dict exists $reading status] && [dict get $reading status] ne "ok"} {
            error "trimsearch: the settle case's $name conversion has status [dict get $reading status]"
        }
        foreach key {code ovf} {
            if {![dict exists $reading $key] || ![string is integer -strict [dict get $reading $key]]} {
                error "trimsearch: the settle case's $name conversion gave a garbled reading: '$reading'"
            }
        }
        if {[dict get $reading ovf] != 0} {
            error "trimsearch: the settle case's $name conversion overflowed"
        }
    }
    set code_changed [dict get $changed code]
    set code_fresh [dict get $fresh code]
    return [dict create code_changed $code_changed code_fresh $code_fresh \
        settle_us $::hodtrim::settle_us \
        settle_error_counts [expr {abs($code_changed - $code_fresh)}]]
}

# Number the search status

proc ::trimsearch::status_number {status} {
    switch -- $status {
        in_range {return 0}
        saturated_high {return 1}
        saturated_low {return -1}
        default {error "trimsearch: unknown search status '$status'"}
    }
}

# Read the environment

proc ::trimsearch::setup {} {
    variable dir
    variable header
    variable netlist
    variable kit_file
    variable vdd
    variable cells
    variable kit_cells
    variable kit_relative
    variable root
    variable probes

    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER PDK_ROOT} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "trimsearch: $name is not set"
        }
    }
    set dir [file normalize $::env(SIGNOFF_DIR)]
    set header [file normalize $::env(SIGNOFF_HEADER)]
    set netlist [file normalize $::env(SIGNOFF_NETLIST)]
    set vdd [::hodmeas::number $::env(SIGNOFF_VDD) SIGNOFF_VDD]
    if {![file isdirectory $dir]} {
        error "trimsearch: SIGNOFF_DIR '$dir' is no folder"
    }
    if {![file readable $header]} {
        error "trimsearch: no readable header '$header'"
    }
    set program [file join $root build ctrl hod_ctrl.vvp]
    if {![file isfile $program]} {
        error "trimsearch: $program is missing (make ctrl)"
    }

    # Check the listed cells
    set missing [missing_cells $netlist $cells]
    if {[llength $missing] > 0} {
        error "trimsearch: the sign-off netlist lacks [join $missing {, }]; list every leaf cell in the bench's cell key"
    }

    # Find I1 and I2 in the netlist: the drawn generator's devices are
    # renumbered by extraction
    set probes [::hodlive::probes [file join $root spice hod_gen.spice] $netlist xdut.xcore.xgen]

    # Take missing kit cells from the kit
    set from_kit [missing_cells $netlist $kit_cells]
    set kit_file [file join $dir kit_cells.spice]
    set channel [open $kit_file w]
    puts $channel "* Kit cells that the sign-off netlist lacks"
    if {[llength $from_kit] > 0} {
        puts -nonewline $channel [kit_subckts [file join $::env(PDK_ROOT) $kit_relative] $from_kit]
    }
    close $channel
    return $from_kit
}

# Run the search

proc ::trimsearch::main {} {
    variable errors
    variable vdd
    variable changed
    variable simulator
    variable priority
    set simulator [concat $priority $simulator]
    set errors {}
    set changed {}
    set began [clock seconds]
    if {[catch {
        set from_kit [setup]
        set temp [expr {[info exists ::env(SIGNOFF_TEMP)] ? $::env(SIGNOFF_TEMP) : "?"}]
        progress "corner $::env(SIGNOFF_CORNER) at $temp degC and $vdd V"
        if {[llength $from_kit] > 0} {
            progress "took [join $from_kit {, }] from the kit library"
        }
        set result [::hodtrim::search {} -batch ::trimsearch::search_round]
        progress "rounds: [join [lmap round [dict get $result rounds] {join $round {, }}] {; }]"
        set figures [dict create \
            error_counts [dict get $result error_counts] \
            word [dict get $result word] \
            code [dict get $result code] \
            target [dict get $result target] \
            saturated [status_number [dict get $result status]] \
            conversions [dict get $result conversions] \
            rounds [llength [dict get $result rounds]] \
            beta [dict get $result beta]]
        set figures [dict merge $figures [settle_figures $result]]
        dict set figures conversion_error_max [format %.3f [tcl::mathfunc::max {*}$errors]]
    } message]} {
        puts stderr $message
        exit 1
    }

    # Print the figures
    dict for {name value} $figures {
        puts "$name = $value"
    }
    progress "done in [expr {[clock seconds] - $began}] s"
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    ::trimsearch::main
}
