# Hodtherm supply bench: period ratio against supply

source [file join [file dirname [info script]] .. lib hod_meas.tcl]
source [file join [file dirname [info script]] .. lib hod_live.tcl]

namespace eval ::supplypost {
    # The rings are enabled at 2 us, as benches/supply.sp sets it
    variable enable 2e-6

    # Slow periods left out after the enable
    # From the settled operating point only the first slow period after the
    # enable differs, by 0.4% at ss_1v62; from the second on each period's
    # ratio stays within 0.06% of the mean (supply bench, extracted, ss_1v62,
    # design notes "Conversions from the operating point"). Two are left out.
    variable skipped_periods 2

    # Least slow periods measured, and least after the first periods that
    # first_periods_pct sets them against
    variable periods_min 5
    variable reference_min 4
}

# Measure one supply

# The mean ratio of the slow to the fast period, from the slow edge that ends
# the skipped periods to the last slow edge of the table.
proc ::supplypost::period_ratio {path supply {table {}}} {
    variable enable
    variable skipped_periods
    variable periods_min
    if {$table eq ""} {
        set table [::hodmeas::read_table $path]
    }
    foreach name {time clk_fast clk_slow} {
        if {![dict exists $table $name]} {
            error "supply: column $name is missing from $path"
        }
    }
    set times [dict get $table time]
    set level [expr {$supply / 2.0}]
    set slow_edges [lmap time [::hodmeas::crossings $times [dict get $table clk_slow] $level rise] \
        {expr {$time > $enable ? $time : [continue]}}]
    set slow_edges [lrange $slow_edges $skipped_periods end]
    if {[llength $slow_edges] < $periods_min + 1} {
        error "supply: only [llength $slow_edges] slow edges after the $skipped_periods skipped periods at $supply V in $path"
    }
    set from [lindex $slow_edges 0]
    set to [lindex $slow_edges end]
    set slow [::hodmeas::mean_period $times [dict get $table clk_slow] $level $from $to]
    set fast [::hodmeas::mean_period $times [dict get $table clk_fast] $level $from $to]
    return [expr {$slow / $fast}]
}

# The first periods against the settled ratio

# Each of the first 'count' slow periods after the enable, as the change in %
# of its slow-to-fast period ratio against the mean ratio from the period
# after them to the table's last slow edge. A conversion discards the periods
# before its window: the reset synchroniser's two and rtl/hod_ctrl.sv's
# warm-up period, so these show whether the window opens on settled rings.
proc ::supplypost::first_periods_pct {path supply table {count 3}} {
    variable enable
    variable reference_min
    set times [dict get $table time]
    set level [expr {$supply / 2.0}]
    set slow [dict get $table clk_slow]
    set fast [dict get $table clk_fast]
    set edges [lmap time [::hodmeas::crossings $times $slow $level rise] \
        {expr {$time > $enable ? $time : [continue]}}]
    if {[llength $edges] < $count + $reference_min + 1} {
        error "supply: only [llength $edges] slow edges after the enable at $supply V in $path"
    }
    set from [lindex $edges $count]
    set to [lindex $edges end]
    set settled [expr {[::hodmeas::mean_period $times $slow $level $from $to]
        / [::hodmeas::mean_period $times $fast $level $from $to]}]
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        set a [lindex $edges $index]
        set b [lindex $edges [expr {$index + 1}]]
        set ratio [expr {($b - $a) / [::hodmeas::mean_period $times $fast $level $a $b]}]
        lappend result [expr {100.0 * ($ratio - $settled) / $settled}]
    }
    return $result
}

# Largest move over the range

# The spread of the ratios at the three supplies, against the ratio at 1.62 V.
proc ::supplypost::move_pct {low others} {
    set ratios [list $low {*}$others]
    set spread [expr {[::hodmeas::worst_max $ratios] - [::hodmeas::worst_min $ratios]}]
    return [expr {100.0 * $spread / $low}]
}

# Usage: supply_post.tcl LOG, the log of benches/probed.tcl's ngspice run
proc ::supplypost::main {argv} {
    global env
    variable enable
    foreach name {SIGNOFF_VDD SIGNOFF_DIR} {
        if {![info exists env($name)]} {
            error "supply: $name is not set"
        }
    }
    if {[llength $argv] != 1} {
        error "supply: usage: supply_post.tcl LOG"
    }
    set log [lindex $argv 0]
    set ratios {}
    foreach {end supply} [list low 1.62 corner $env(SIGNOFF_VDD) high 1.98] {
        set path [file join $env(SIGNOFF_DIR) supply_$end.txt]
        set table [::hodmeas::read_table $path]
        set ratio [period_ratio $path $supply $table]
        # Refuse a run that did not start from the live state
        if {[catch {::hodlive::check $table $log} live]} {
            error "supply: the run at $supply V ($path): $live"
        }
        puts "ratio_$end = [format %.5f $ratio]"
        set index 1
        foreach change [first_periods_pct $path $supply $table] {
            puts "period${index}_change_pct_$end = [format %.4f $change]"
            incr index
        }
        puts "i1_move_pct_$end = [format %.4f [dict get $live i1_move_pct]]"
        puts "i2_move_pct_$end = [format %.4f [dict get $live i2_move_pct]]"
        lappend ratios $ratio
    }
    puts "move_pct = [format %.4f [move_pct [lindex $ratios 0] [lrange $ratios 1 end]]]"
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {::supplypost::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
