# Hodtherm conversions side by side

# Runs whole-circuit conversions through the trim search's converter, each in
# a tclsh of its own with a run folder of its own, one ngspice thread each,
# and collects their readings in the order asked. A conversion is given as a
# dict with word, and optionally temp (degC, default the run's), from and
# change (a word change on the running macro, as ::trimsearch::convert takes).
# A child that fails, or whose report is missing or garbled, fails the whole
# call with its folder named.

namespace eval ::hodpar {
    namespace export run_conversions start_conversions collect
    variable script [file normalize [info script]]
    variable bench [file normalize [file join [file dirname [info script]] .. benches trimsearch.tcl]]
}

# Name a conversion's folder

proc ::hodpar::folder_name {job} {
    set name word_[dict get $job word]
    if {[dict exists $job temp]} {
        set name temp_[dict get $job temp]_$name
    }
    if {[dict exists $job from]} {
        append name _from_[dict get $job from]
    }
    return $name
}

# Check a job

proc ::hodpar::check_job {job} {
    if {[catch {dict size $job}]} {
        error "hodpar: a conversion is no dict: '$job'"
    }
    if {![dict exists $job word]} {
        error "hodpar: a conversion has no word: '$job'"
    }
    dict for {key value} $job {
        if {$key ni {word temp from change}} {
            error "hodpar: unknown key '$key' in '$job'"
        }
    }
    if {[dict exists $job from] != [dict exists $job change]} {
        error "hodpar: a word change needs both from and change: '$job'"
    }
}

# Read a child's report

# The child prints one line 'hodpar_result DICT', with the job it ran and its
# reading, judgement and live-state figures; everything else it prints is
# progress.
proc ::hodpar::parse {output job} {
    set found {}
    foreach line [split $output \n] {
        if {![string match "hodpar_result *" $line]} {
            continue
        }
        if {$found ne ""} {
            error "hodpar: two reports for [folder_name $job]"
        }
        set found [string range $line [string length "hodpar_result "] end]
        if {[catch {dict size $found}] || ![dict exists $found job] || ![dict exists $found reading]
                || ![dict exists $found judged] || ![dict exists $found live]
                || [catch {dict size [dict get $found job]}]} {
            error "hodpar: garbled report for [folder_name $job]: '$line'"
        }
        set ran [dict get $found job]
        if {[lsort -stride 2 $ran] ne [lsort -stride 2 $job]} {
            error "hodpar: the report for [folder_name $job] came from another conversion: '$ran'"
        }
        if {[catch {dict get $found reading word} word] || $word != [dict get $job word]} {
            error "hodpar: the report for [folder_name $job] holds a reading of another word: '$line'"
        }
    }
    if {$found eq ""} {
        error "hodpar: no report for [folder_name $job]"
    }
    return $found
}

# Start conversions side by side

# dir is the parent's run folder; each child works in dir/NAME. Returns a
# handle for collect, so that the parent can work while they run.
proc ::hodpar::start_conversions {dir jobs} {
    variable script
    if {[llength $jobs] == 0} {
        error "hodpar: no conversions to run"
    }
    set names {}
    foreach job $jobs {
        check_job $job
        set name [folder_name $job]
        if {$name in $names} {
            error "hodpar: the conversion $name is asked twice"
        }
        lappend names $name
    }

    set saved $::env(SIGNOFF_DIR)
    set children {}
    try {
        foreach job $jobs name $names {
            set folder [file join $dir $name]
            file delete -force $folder
            file mkdir $folder
            set ::env(SIGNOFF_DIR) $folder
            lappend children [open |[list [info nameofexecutable] $script -child $job 2>@1] r]
        }
    } finally {
        set ::env(SIGNOFF_DIR) $saved
    }
    return [dict create dir $dir jobs $jobs names $names children $children]
}

# Collect conversions started side by side

# Returns a list of dicts (reading, judged, live) in the order of the jobs.
# The children's progress lines are passed on.
proc ::hodpar::collect {handle} {
    set results {}
    set failures {}
    foreach channel [dict get $handle children] job [dict get $handle jobs] name [dict get $handle names] {
        set output [read $channel]
        foreach line [split $output \n] {
            if {[string match "trimsearch: *" $line]} {
                puts "$name: $line"
            }
        }
        flush stdout
        if {[catch {close $channel} message]} {
            lappend failures "$name: [string trim $output]"
            continue
        }
        if {[catch {parse $output $job} result]} {
            lappend failures "$name: $result"
            continue
        }
        lappend results $result
    }
    if {[llength $failures] > 0} {
        error "hodpar: conversions failed in [dict get $handle dir]: [join $failures {; }]"
    }
    return $results
}

# Run conversions side by side and wait for them

proc ::hodpar::run_conversions {dir jobs} {
    collect [start_conversions $dir $jobs]
}

# One conversion in a child

proc ::hodpar::child {job} {
    variable bench
    uplevel #0 [list source $bench]
    check_job $job
    ::trimsearch::setup
    set temp [expr {[dict exists $job temp] ? [dict get $job temp] : {}}]
    if {[dict exists $job from]} {
        set reading [::trimsearch::convert [dict get $job word] 8 $temp \
            [dict get $job from] [dict get $job change]]
    } else {
        set reading [::trimsearch::convert [dict get $job word] 8 $temp]
    }
    set judged [expr {[dict get $reading status] eq "ok" ? $::trimsearch::judged : {}}]
    set live [expr {[dict get $reading status] eq "ok" ? $::trimsearch::live : {}}]
    puts "hodpar_result [list job $job reading $reading judged $judged live $live]"
}

if {[info exists argv0] && [file normalize $argv0] eq $::hodpar::script
        && [lindex $argv 0] eq "-child"} {
    if {[catch {::hodpar::child [lindex $argv 1]} message]} {
        puts stderr $message
        exit 1
    }
}
