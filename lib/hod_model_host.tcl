# Hodtherm model conversions

source [file join [file dirname [info script]] .. trim hod_trim.tcl]

namespace eval ::hodhost {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # The model's host, built by make model in each simulator
    variable programs [dict create \
        icarus [list vvp -n [file join $root build model hod_model_host.vvp]] \
        verilator [list [file join $root build model verilator hod_model_host]]]
    variable sources {rtl/hod_clock_gate.sv rtl/hod_ripple_counter.sv rtl/hod_ctrl.sv
        model/hod_model.sv model/hod_model_host.sv}

    # A model conversion takes well under a second of CPU; this only guards
    # against a hung simulator.
    variable time_limit 120

    # Set by setup; every conversion made, in order
    variable params {}
    variable conversions {}
}

# Check the built model

# Each simulator's host must exist and be newer than every source, so that
# a stale build is never what is judged.
proc ::hodhost::setup {params} {
    variable programs
    variable sources
    variable root
    variable conversions
    if {![file isfile $params] || ![file readable $params]} {
        error "hodhost: no readable parameter file '$params'"
    }
    set newest 0
    foreach source $sources {
        set newest [expr {max($newest, [file mtime [file join $root $source]])}]
    }
    dict for {simulator command} $programs {
        set program [lindex $command end]
        if {![file isfile $program]} {
            error "hodhost: $program is missing (make model)"
        }
        if {[file mtime $program] < $newest} {
            error "hodhost: $program is older than the model's sources (make model)"
        }
    }
    set ::hodhost::params [file normalize $params]
    set conversions {}
}

# Read a host's report

# The host prints one line 'hod_model_host: word W n N code C ovf O status S
# wide X time_ns T period_fast_ns F period_slow_ns P'; it must stand exactly
# once.
proc ::hodhost::parse {output} {
    set found {}
    foreach line [split $output \n] {
        if {![string match "hod_model_host:*" [string trim $line]]} {
            continue
        }
        if {![regexp {^\s*hod_model_host: word ([0-9]+) n ([0-9]+) code ([0-9]+) ovf ([01]) status (ok|timeout) wide ([0-9]+) time_ns ([0-9.]+) period_fast_ns ([0-9.]+) period_slow_ns ([0-9.]+)\s*$} \
                $line -> word n code ovf status wide time fast slow]} {
            error "hodhost: garbled host report: '[string trim $line]'"
        }
        if {$found ne ""} {
            error "hodhost: the host reported twice"
        }
        set found [dict create word [scan $word %d] n [scan $n %d] code [scan $code %d] \
            ovf $ovf status $status wide [scan $wide %d] time_ns [scan $time %f] \
            period_fast_ns [scan $fast %f] period_slow_ns [scan $slow %f]]
    }
    if {$found eq ""} {
        error "hodhost: no host report in the simulator's output"
    }
    return $found
}

# Run one conversion in one simulator

proc ::hodhost::run {simulator temp_c word n timeout_us settle_us} {
    variable programs
    variable time_limit
    variable params
    if {![dict exists $programs $simulator]} {
        error "hodhost: unknown simulator '$simulator'"
    }
    set arguments [list +hod_params=$params +temp_c=$temp_c +word=$word +n=$n \
        +timeout_ns=[expr {$timeout_us * 1000.0}] +settle_ns=[expr {$settle_us * 1000.0}]]
    if {[catch {exec timeout $time_limit {*}[dict get $programs $simulator] {*}$arguments 2>@1} output]} {
        error "hodhost: $simulator failed at $temp_c degC, word $word, N=$n: $output"
    }
    set report [parse $output]
    if {[dict get $report word] != $word || [dict get $report n] != $n} {
        error "hodhost: $simulator converted word [dict get $report word] at N=[dict get $report n], not word $word at N=$n"
    }
    return $report
}

# Convert in both simulators

# The converter of ::hodtrim: the temperature comes first, from the
# insertion. The host waits the procedure's settle time and its time-out for
# length N, in simulated time. Icarus and Verilator must report the same
# conversion; any difference is an error.
proc ::hodhost::convert {temp_c word n} {
    variable conversions
    set timeout_us [::hodtrim::timeout_us $n]
    set reports [dict create]
    foreach simulator {icarus verilator} {
        dict set reports $simulator [run $simulator $temp_c $word $n $timeout_us $::hodtrim::settle_us]
    }
    set first [dict get $reports icarus]
    set second [dict get $reports verilator]
    foreach key {code ovf status wide} {
        if {[dict get $first $key] ne [dict get $second $key]} {
            error "hodhost: Icarus and Verilator differ at $temp_c degC, word $word, N=$n: $key [dict get $first $key] against [dict get $second $key]"
        }
    }
    lappend conversions [dict merge $first [dict create temp_c $temp_c]]
    if {[dict get $first status] eq "timeout"} {
        return [dict create word $word n $n status timeout]
    }
    return [dict create word $word n $n code [dict get $first code] ovf [dict get $first ovf] status ok]
}

# The last conversion made, with its wide count and periods
proc ::hodhost::last {} {
    variable conversions
    if {[llength $conversions] == 0} {
        error "hodhost: no conversion made yet"
    }
    return [lindex $conversions end]
}
