# Hodtherm supply bench: period ratio against supply

source [file join [file dirname [info script]] .. lib hod_meas.tcl]

# Enable rises at 60 us; skip two slow periods of start
set enable 60e-6

# Measure one supply
proc period_ratio {path supply enable} {
    set table [::hodmeas::read_table $path]
    set times [dict get $table time]
    set level [expr {$supply / 2.0}]
    set slow_edges [lmap time [::hodmeas::crossings $times [dict get $table clk_slow] $level rise] \
        {expr {$time > $enable ? $time : [continue]}}]
    if {[llength $slow_edges] < 5} {
        error "supply: only [llength $slow_edges] slow edges at $supply V"
    }
    set from [lindex $slow_edges 2]
    set to [lindex $slow_edges end]
    set slow [::hodmeas::mean_period $times [dict get $table clk_slow] $level $from $to]
    set fast [::hodmeas::mean_period $times [dict get $table clk_fast] $level $from $to]
    return [expr {$slow / $fast}]
}

if {![info exists env(SIGNOFF_VDD)]} {
    error "supply: SIGNOFF_VDD is not set"
}
set ratios {}
foreach {end supply} [list low 1.62 corner $env(SIGNOFF_VDD) high 1.98] {
    set ratio [period_ratio [file join $env(SIGNOFF_DIR) supply_$end.txt] $supply $enable]
    puts "ratio_$end = [format %.5f $ratio]"
    lappend ratios $ratio
}
# Largest change over the range, against the ratio at 1.62 V
set low [lindex $ratios 0]
set spread [expr {[::hodmeas::worst_max $ratios] - [::hodmeas::worst_min $ratios]}]
puts "move_pct = [format %.4f [expr {100.0 * $spread / $low}]]"
