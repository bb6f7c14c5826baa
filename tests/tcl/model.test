# Model fit, reader and bench tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass body error} {*}$argv

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root lib hod_model_runs.tcl]
source [file join $root lib hod_model_host.tcl]
source [file join $root benches agree.tcl]
source [file join $root benches model.tcl]
set cases [file join $root tests cases]
set scratch [file join /tmp hodtherm_model_[pid]]
file mkdir $scratch

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * max(abs($expected), 1e-300)}
}

# ---- least squares ----------------------------------------------------------

test fit-line "a straight line comes back exactly" -body {
    set rows {}
    set values {}
    foreach x {0 1 2 5} {
        lappend rows [list 1.0 $x]
        lappend values [expr {2.0 + 3.0 * $x}]
    }
    lassign [::hodfit::linear $rows $values] a b
    list [near $a 2.0 1e-12] [near $b 3.0 1e-12]
} -result {1 1}

test fit-order "the points' order does not move the fit" -body {
    set rows {}
    set values {}
    foreach x {0 1 2 3 7} y {1.0 2.1 2.9 4.2 7.9} {
        lappend rows [list 1.0 $x [expr {$x * $x}]]
        lappend values $y
    }
    set forward [::hodfit::linear $rows $values]
    set backward [::hodfit::linear [lreverse $rows] [lreverse $values]]
    set same 1
    foreach a $forward b $backward {
        set same [expr {$same && [near $a $b 1e-9]}]
    }
    set same
} -result 1

test fit-residuals "residuals are value minus fit, with their sign" -body {
    ::hodfit::residuals {{1 0} {1 1}} {1.0 5.0} {2.0 2.0}
} -result {-1.0 1.0}

test fit-few "fewer points than coefficients fail" -body {
    ::hodfit::linear {{1 0 0} {1 1 1}} {1 2}
} -returnCodes error -match glob -result {*can't fix 3 coefficients}

test fit-singular "two equal basis columns fail" -body {
    ::hodfit::linear {{1 1} {2 2} {3 3}} {1 2 3}
} -returnCodes error -match glob -result {*singular*}

test fit-garbled "a garbled value fails" -body {
    ::hodfit::linear {{1 0} {1 1}} {1 2x}
} -returnCodes error -match glob -result {*not a number*}

test fit-cubic "a cubic in temperature comes back about the reference" -body {
    set temps {0 10 20 30 40 50 60 70}
    set values [lmap t $temps {expr {0.05 - 1e-4 * ($t - 35) + 2e-7 * ($t - 35) ** 2 - 3e-9 * ($t - 35) ** 3}}]
    lassign [::hodmodel::fit_cubic $temps $values 35] fit
    lmap c $fit e {0.05 -1e-4 2e-7 -3e-9} {near $c $e 1e-6}
} -result {1 1 1 1}

# ---- generator and mirror fits ------------------------------------------------

# Points of a made-up generator: ln rho V_T = 0.05 - 2e-4 dT, I_T = 18 nA
# growing 1%/degC, mirrors 3.1 and 4.05 with no temperature term
proc nominal_points {temps} {
    set points {}
    foreach t $temps {
        set rho [expr {exp((0.05 - 2e-4 * ($t - 35)) / [::hodmodel::thermal_voltage $t])}]
        set it [expr {18.0 * exp(0.01 * ($t - 35))}]
        set i1 [expr {$it / (1 + $rho)}]
        set i2 [expr {$it - $i1}]
        lappend points [dict create temp $t word 14 i1_na $i1 i2_na $i2 \
            mirror1_na [expr {3.1 * $i1}] mirror2_na [expr {4.05 * $i2}]]
    }
    return $points
}

test nominal-known "the nominal fit returns the made-up generator" -body {
    set fit [::hodmodel::fit_nominal [nominal_points {0 10 20 30 40 50 60 70}] 35]
    set params [dict get $fit params]
    list [near [dict get $params gen_vx_v] 0.05 1e-6] \
        [near [dict get $params gen_vx_tc_v_per_c] -2e-4 1e-5] \
        [near [dict get $params gen_it_na] 18.0 1e-9] \
        [near [dict get $params gen_it_tc_per_c] 0.01 1e-6] \
        [near [dict get $params mirror_slow_ratio] 3.1 1e-9] \
        [near [dict get $params mirror_fast_ratio] 4.05 1e-9] \
        [expr {[dict get $fit misfits ratio] < 1e-6}]
} -result {1 1 1 1 1 1 1}

test nominal-order "the nominal fit is the same with the points reversed" -body {
    set points [nominal_points {0 10 20 30 40 50 60 70}]
    set forward [dict get [::hodmodel::fit_nominal $points 35] params]
    set backward [dict get [::hodmodel::fit_nominal [lreverse $points] 35] params]
    near [dict get $forward gen_vx_v] [dict get $backward gen_vx_v] 1e-12
} -result 1

test nominal-few "a nominal sweep of four temperatures fails" -body {
    ::hodmodel::fit_nominal [nominal_points {0 10 20 30}] 35
} -returnCodes error -match glob -result {*needs 5 temperatures*}

test nominal-zero "a zero current fails" -body {
    set points [nominal_points {0 10 20 30 40}]
    lset points 2 [dict replace [lindex $points 2] i1_na 0.0]
    ::hodmodel::fit_nominal $points 35
} -returnCodes error -match glob -result {*i1_na that is not positive*}

# Word points at one temperature: rho 5 (1.02)^(w - 14), I_T 18 nA, and
# mirrors 3 I1 + 0.2 and 4 I2 + 1
proc word_points {{skip {}}} {
    set points {}
    for {set word 0} {$word < 32} {incr word} {
        if {$word == $skip} {
            continue
        }
        set rho [expr {5.0 * 1.02 ** ($word - 14)}]
        set i1 [expr {18.0 / (1 + $rho)}]
        set i2 [expr {18.0 - $i1}]
        lappend points [dict create temp 35 word $word i1_na $i1 i2_na $i2 \
            mirror1_na [expr {3.0 * $i1 + 0.2}] mirror2_na [expr {4.0 * $i2 + 1.0}]]
    }
    return $points
}

test words-known "word terms and mirror slopes come back" -body {
    set terms [::hodmodel::word_terms [word_points] 14]
    list [near [dict get $terms lnrho_0] [expr {-14 * log(1.02)}] 1e-9] \
        [near [dict get $terms lnrho_31] [expr {17 * log(1.02)}] 1e-9] \
        [dict get $terms lnrho_14] \
        [near [dict get $terms lnit_5] 0.0 1e-9] \
        [near [dict get $terms slow_slope] 3.0 1e-9] \
        [near [dict get $terms fast_slope] 4.0 1e-9]
} -result {1 1 0.0 1 1 1}

test words-order "the word terms are the same with the points reversed" -body {
    set forward [::hodmodel::word_terms [word_points] 14]
    set backward [::hodmodel::word_terms [lreverse [word_points]] 14]
    list [near [dict get $forward lnrho_3] [dict get $backward lnrho_3] 1e-12] \
        [near [dict get $forward slow_slope] [dict get $backward slow_slope] 1e-9]
} -result {1 1}

test words-missing "a missing word fails" -body {
    ::hodmodel::word_terms [word_points 9] 14
} -returnCodes error -match glob -result {*word 9 is missing*}

test words-twice "a repeated word fails" -body {
    set points [word_points]
    ::hodmodel::word_terms [concat $points [list [lindex $points 4]]] 14
} -returnCodes error -match glob -result {*word 4 stands twice*}

# ---- the model's equations ------------------------------------------------------

# Parameters of a model with no word terms and plain mirrors
proc flat_params {} {
    set params [dict create temp_ref_c 35 word_nominal 14 \
        gen_vx_v 0.05 gen_vx_tc_v_per_c -2e-4 gen_vx_tc2_v_per_c2 0 gen_vx_tc3_v_per_c3 0 \
        gen_it_na 18 gen_it_tc_per_c 0.01 gen_it_tc2_per_c2 0 gen_it_tc3_per_c3 0 \
        word_temp_low_c 0 word_temp_mid_c 35 word_temp_high_c 70]
    foreach side {slow fast} ratio {3.1 4.05} {
        dict set params mirror_${side}_ratio $ratio
        foreach name {tc_per_c tc2_per_c2 tc3_per_c3} {
            dict set params mirror_${side}_$name 0
        }
        foreach place {low mid high} {
            dict set params mirror_${side}_slope_$place $ratio
        }
    }
    for {set word 0} {$word < 32} {incr word} {
        foreach kind {lnrho lnit} {
            foreach place {low mid high} {
                dict set params word_${kind}_${place}_$word 0.0
            }
        }
    }
    return $params
}

test equations-known "the model's currents repeat the made-up generator" -body {
    set model [::hodmodel::model_currents [flat_params] 10 14]
    set point [lindex [nominal_points 10] 0]
    list [near [dict get $model i1_na] [dict get $point i1_na] 1e-12] \
        [near [dict get $model mirror2_na] [dict get $point mirror2_na] 1e-12]
} -result {1 1}

test equations-word-term "a word term goes through its three temperatures" -body {
    set params [flat_params]
    dict set params word_lnrho_low_3 -0.3
    dict set params word_lnrho_mid_3 -0.25
    dict set params word_lnrho_high_3 -0.22
    set base [dict get [::hodmodel::model_currents $params 70 14] rho]
    set moved [dict get [::hodmodel::model_currents $params 70 3] rho]
    set middle [::hodmodel::word_term $params -0.3 -0.25 -0.22 35]
    list [near [expr {log($moved / $base)}] -0.22 1e-12] [near $middle -0.25 1e-12]
} -result {1 1}

test misfits-known "a point 1% off the model reads 1% of misfit" -body {
    set point [lindex [nominal_points 60] 0]
    dict set point mirror1_na [expr {[dict get $point mirror1_na] * 1.01}]
    set misfits [::hodmodel::point_misfits [flat_params] [list $point]]
    list [near [dict get $misfits mirror1_na] [expr {100 * (1 - 1 / 1.01)}] 1e-6] \
        [expr {[dict get $misfits rho] < 1e-9}]
} -result {1 1}

# ---- ring fit and timing ----------------------------------------------------------

# Points of a made-up ring: f = 0.05 MHz (I/7)^0.9 exp(-0.002 dT)
proc ring_points {} {
    set points {}
    foreach t {0 17.5 35 52.5 70} {
        foreach i {3 5 9 15} {
            lappend points [dict create temp $t current_na $i \
                f_mhz [expr {0.05 * ($i / 7.0) ** 0.9 * exp(-0.002 * ($t - 35))}]]
        }
    }
    return $points
}

test ring-fit-known "the ring fit returns the made-up law" -body {
    set fit [::hodmodel::fit_ring [ring_points] 7.0 35]
    list [near [dict get $fit f_mhz] 0.05 1e-9] [near [dict get $fit g] 0.9 1e-9] \
        [near [dict get $fit f_tc_per_c] -0.002 1e-9] [expr {abs([dict get $fit g2]) < 1e-9}]
} -result {1 1 1 1}

test ring-fit-order "the ring fit is the same with the points reversed" -body {
    set forward [::hodmodel::fit_ring [ring_points] 7.0 35]
    set backward [::hodmodel::fit_ring [lreverse [ring_points]] 7.0 35]
    near [dict get $forward g] [dict get $backward g] 1e-12
} -result 1

test ring-fit-zero "a ring point with no frequency fails" -body {
    set points [ring_points]
    lset points 0 [dict replace [lindex $points 0] f_mhz 0]
    ::hodmodel::fit_ring $points 7.0 35
} -returnCodes error -match glob -result {*not positive*}

test ring-currents-known "ring currents spread in equal ratios past both ends" -body {
    set currents [::hodmodel::ring_currents 4.0 9.0 3 1.5]
    lmap c $currents e {2.6666666666666665 6.0 13.5} {near $c $e 1e-12}
} -result {1 1 1}

test ring-currents-backwards "ring currents that run backwards fail" -body {
    ::hodmodel::ring_currents 9.0 4.0 3 1.1
} -returnCodes error -match glob -result {*run backwards*}

test ring-plan-known "a slow point keeps its step and stops after the floor's periods" -body {
    set plan [::hodmodel::ring_plan hod_ring8 3.19]
    # floor period 1 / (0.004 MHz/nA x 3.19 nA) = 78.37 us
    list [near [dict get $plan step_ns] 40 1e-12] [dict get $plan edges] \
        [near [dict get $plan settled_us] 155 1e-12] \
        [near [dict get $plan stop_us] [expr {155 + 11 * 78.3699}] 1e-5] \
        [near [dict get $plan first_us] [expr {155 + 10 * 78.3699 / 2.0}] 1e-5] \
        [near [dict get $plan look_us] [expr {78.3699 / 4.0}] 1e-5]
} -result {1 10 1 1 1 1}

test ring-plan-fast "a fast ring's point looks first where its edges would come at twice the floor" -body {
    set plan [::hodmodel::ring_plan hod_ring2 80.0]
    # floor period 1 / (0.0078 MHz/nA x 80 nA) = 1.6026 us
    list [near [dict get $plan step_ns] 5 1e-12] [dict get $plan edges] \
        [near [dict get $plan first_us] [expr {12 + 12 * 1.60256 / 2.0}] 1e-5] \
        [near [dict get $plan stop_us] [expr {12 + 13 * 1.60256}] 1e-5]
} -result {1 12 1 1}

test ring-plan-current "a tail reference of 0 nA fails" -body {
    ::hodmodel::ring_plan hod_ring8 0
} -returnCodes error -match glob -result {*not positive*}

test ring-plan-ring "a ring with no timing fails" -body {
    ::hodmodel::ring_plan hod_ring3 4.0
} -returnCodes error -match glob -result {*no ring timing*}

test deal-balanced-known "the costliest items spread over the hands, each in its own order" -body {
    ::hodmodel::deal_balanced {a b c d} {1 5 2 4} 2
} -result {{a b} {c d}}

test deal-balanced-reversed "the items reversed land in the same hands" -body {
    ::hodmodel::deal_balanced {d c b a} {4 2 5 1} 2
} -result {{b a} {d c}}

test deal-balanced-lengths "more costs than items fail" -body {
    ::hodmodel::deal_balanced {a b} {1 2 3} 2
} -returnCodes error -match glob -result {*2 items to deal but 3 costs*}

test deal-balanced-garbled "a garbled cost fails" -body {
    ::hodmodel::deal_balanced {a b} {1 x} 2
} -returnCodes error -match glob -result {*item cost 'x'*}

# Run a ring point's control lines on a made-up ring: op a 20 kHz sine, so
# its rising crossings of on (0 V) come at 50, 100, ... us. Returns the
# table's last time in us.
proc ring_deck {name op_source} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set saved $::hodmodel::look_share
    set ::hodmodel::look_share 0.05
    try {
        set lines [::hodmodel::ring_points $folder hod_ring8 \
            [list [dict create index 0 temp 27 current_na 3.19]]]
    } finally {
        set ::hodmodel::look_share $saved
    }
    set deck [file join $folder ring.sp]
    set channel [open $deck w]
    puts $channel "* made-up ring\n.param ibias=1n\nvop op 0 $op_source\nr1 op 0 1k\nvon on 0 0\nven en 0 pwl(0 0 5u 0 5.001u 1.8)\nvclk clk 0 0"
    puts $channel ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n$lines\n.endc\n.end"
    close $channel
    exec ngspice -b $deck >& [file join $folder ring.log]
    set table [::hodmeas::read_table [file join $folder ring_0.txt]]
    return [expr {[lindex [dict get $table time] end] * 1e6}]
}

test ring-deck-rising "a point stops within one look after the tenth rising edge past 155 us" -body {
    # rising edges at 200 ... 650 us; a falling-edge count would end past 675 us
    set last [ring_deck rising "sin(0 0.5 20k)"]
    expr {$last >= 650 && $last <= 650 + 0.05 * 78.37 + 0.5}
} -result 1

test ring-deck-dead "a ring that never runs goes on to the longest run" -body {
    set last [ring_deck dead "dc 0.3"]
    near $last [expr {155 + 11 * 78.3699}] 1e-4
} -result 1

# Write a ring table: op - on a sine of the given period after enable
# (the second half of the run at period * stretch), clk high over the first
# half of each period
proc ring_table {name enable period stop {stretch 1.0} {drop {}}} {
    set columns [lmap column {time en op on clk} {expr {$column eq $drop ? [continue] : $column}}]
    set path [file join $::scratch $name.txt]
    set channel [open $path w]
    puts $channel [join $columns " "]
    set pi [expr {acos(-1)}]
    set step [expr {$period / 100.0}]
    set phase 0.0
    set change [expr {$enable + ($stop - $enable) / 2.0}]
    for {set index 0} {$index * $step <= $stop} {incr index} {
        set time [expr {$index * $step}]
        if {$time < $enable} {
            lassign {0.0 0.5 1.3 0.0} en op on clk
        } else {
            set now [expr {$time < $change ? $period : $period * $stretch}]
            set phase [expr {$phase + $step / $now}]
            set wave [expr {sin(2 * $pi * $phase)}]
            set en 1.8
            set op [expr {0.9 + 0.4 * $wave}]
            set on [expr {0.9 - 0.4 * $wave}]
            set clk [expr {fmod($phase, 1.0) >= 0.25 && fmod($phase, 1.0) < 0.75 ? 1.8 : 0.0}]
        }
        set row {}
        foreach column $columns {
            lappend row [set $column]
        }
        puts $channel [join $row " "]
    }
    close $channel
    return $path
}

test ring-time-known "a 50 kHz ring reads 50 kHz after its settling time" -body {
    set result [::hodmodel::time_ring [ring_table steady 5e-6 20e-6 600e-6] 1.8 50 8 0.1]
    list [near [dict get $result f_mhz] 0.05 1e-4] [dict get $result skipped]
} -result {1 3}

test ring-time-drift "a ring that changes speed midway fails" -body {
    ::hodmodel::time_ring [ring_table drifting 5e-6 20e-6 300e-6 1.01] 1.8 10 12 0.1
} -returnCodes error -match glob -result {*has not settled*}

test ring-time-odd "an odd number of timed cycles fails" -body {
    ::hodmodel::time_ring [ring_table odd 5e-6 20e-6 300e-6] 1.8 10 7 0.1
} -returnCodes error -match glob -result {*must be even*}

test ring-time-column "a table without op fails" -body {
    ::hodmodel::time_ring [ring_table noop 5e-6 20e-6 300e-6 1.0 op] 1.8 10 8 0.1
} -returnCodes error -match glob -result {*no column op*}

test ring-time-short "a table too short for the timed cycles fails" -body {
    ::hodmodel::time_ring [ring_table short 5e-6 20e-6 150e-6] 1.8 10 8 0.1
} -returnCodes error -match glob -result {*needed*}

# ---- generator log reader -----------------------------------------------------------

test gen-read-known "generator points read in nA, in the order asked" -body {
    set points [::hodmodel::read_gen_points [file join $cases model_gen_points.txt] {70 31 0 14}]
    list [llength $points] [dict get [lindex $points 0] word] \
        [near [dict get [lindex $points 1] i2_na] 14.368 1e-9] \
        [near [dict get [lindex $points 1] mirror1_na] 4.9935 1e-9]
} -result {2 31 1 1}

test gen-read-missing "a point not in the log fails" -body {
    ::hodmodel::read_gen_points [file join $cases model_gen_points.txt] {10 14}
} -returnCodes error -match glob -result {*10 degC, word 14 is missing*}

test gen-read-garbled "a short point line fails" -body {
    ::hodmodel::read_gen_points [file join $cases model_gen_points_garbled.txt] {35 14}
} -returnCodes error -match glob -result {*garbled generator point*}

test gen-read-failed "a failed measure fails" -body {
    ::hodmodel::read_gen_points [file join $cases model_gen_points_failed.txt] {0 14}
} -returnCodes error -match glob -result {*no current i2*}

test gen-read-drift "a current still moving fails" -body {
    ::hodmodel::read_gen_points [file join $cases model_gen_points_drift.txt] {0 14}
} -returnCodes error -match glob -result {*has not settled: i1*}

test gen-read-twice "a point logged twice fails" -body {
    ::hodmodel::read_gen_points [file join $cases model_gen_points_twice.txt] {0 14}
} -returnCodes error -match glob -result {*stands twice*}

test gen-read-fallback "a log whose operating point fell back to a transient one fails" -body {
    ::hodmodel::read_gen_points [file join $cases model_gen_points_fallback.txt] {70 31 0 14}
} -returnCodes error -match glob -result {*fell back to a transient one*}

test gen-read-no-log "a missing log fails" -body {
    ::hodmodel::read_gen_points [file join $cases no_such_log.txt] {0 14}
} -returnCodes error -match glob -result {*no readable log*}

# ---- the generator's part alone ---------------------------------------------------

proc with_generator_only {value script} {
    set had [info exists ::env(SIGNOFF_GENERATOR_ONLY)]
    if {$had} {
        set saved $::env(SIGNOFF_GENERATOR_ONLY)
    }
    if {$value eq "unset"} {
        unset -nocomplain ::env(SIGNOFF_GENERATOR_ONLY)
    } else {
        set ::env(SIGNOFF_GENERATOR_ONLY) $value
    }
    try {
        uplevel 1 $script
    } finally {
        if {$had} {
            set ::env(SIGNOFF_GENERATOR_ONLY) $saved
        } else {
            unset -nocomplain ::env(SIGNOFF_GENERATOR_ONLY)
        }
    }
}

test part-known "generator_only 1 asks for the generator alone, 0 or unset for the whole bench" -body {
    list [with_generator_only 1 {::modelbench::generator_only}] \
        [with_generator_only 1.0 {::modelbench::generator_only}] \
        [with_generator_only 0 {::modelbench::generator_only}] \
        [with_generator_only 0.0 {::modelbench::generator_only}] \
        [with_generator_only unset {::modelbench::generator_only}]
} -result {1 1 0 0 0}

test part-other-number "a generator_only of 2 fails" -body {
    with_generator_only 2 {::modelbench::generator_only}
} -returnCodes error -match glob -result {*generator_only must be 0 or 1, not '2'*}

test part-garbled "a garbled generator_only fails" -body {
    with_generator_only yes {::modelbench::generator_only}
} -returnCodes error -match glob -result {*generator_only must be 0 or 1, not 'yes'*}

test part-unknown "block runs of an unknown part fail before any run" -body {
    ::hodmodel::parameter_runs rings
} -returnCodes error -match glob -result {*no block runs for the part 'rings'*}

# ---- netlist sources ------------------------------------------------------------------

test netlist-known "a drawn cell reads extracted and a plain one schematic" -body {
    ::hodmodel::netlist_sources [file join $cases model_netlist.spice]
} -result {hod_gen extracted hod_mirror schematic}

test netlist-twice "a cell defined twice fails" -body {
    ::hodmodel::netlist_sources [file join $cases model_netlist_twice.spice]
} -returnCodes error -match glob -result {*defines hod_gen twice}

test netlist-empty "a netlist with no subcircuit fails" -body {
    ::hodmodel::netlist_sources [file join $cases model_gen_points.txt]
} -returnCodes error -match glob -result {*defines no subcircuit}

# ---- ring wire loads --------------------------------------------------------

proc core_file {name text} {
    set path [file join $::scratch $name.spice]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

test loads-known "each ring net's load comes to the deck net in its place" -body {
    ::hodmodel::ring_loads [core_file loads_known {
cw_fast_p fast_p VSS 3f
cw_fast_n fast_n VSS 7f
cw_slow_p slow_p VSS 1f
CW_CLK_FAST CLK_FAST VSS 5f}] hod_ring2
} -result "cw_fast_p_op op 0 3f\ncw_fast_n_on on 0 7f\nCW_CLK_FAST_clk clk 0 5f"

test loads-missing "a ring net with no load fails" -body {
    ::hodmodel::ring_loads [core_file loads_missing {
cw_fast_p fast_p VSS 3f
cw_clk_fast CLK_FAST VSS 5f}] hod_ring2
} -returnCodes error -match glob -result {*0 wire loads on fast_n*}

test loads-twice "a ring net with two loads fails" -body {
    ::hodmodel::ring_loads [core_file loads_twice {
cw_slow_p slow_p VSS 3f
cw_slow_n slow_n VSS 3f
cw_slow_n2 slow_n VSS 2f
cw_clk_slow CLK_SLOW VSS 5f}] hod_ring8
} -returnCodes error -match glob -result {*2 wire loads on slow_n*}

test loads-no-file "a missing core netlist fails" -body {
    ::hodmodel::ring_loads [file join $scratch no_core.spice] hod_ring8
} -returnCodes error -match glob -result {*cannot read*}

# ---- model bench's trim and sweep -------------------------------------------

# A made-up converter whose N/code is linear in temperature, so a two-point
# calibration is exact but for the codes' rounding: N/code =
# (0.0341 + 0.00031 T) (1 - 0.01 (word - 14)) / scale. At scale 1 the search
# lands on word 14 (N=8 code 215 at 10 degC); a larger scale raises every code.
namespace eval stub {
    variable scale 1.0
    variable wide 0
}
proc stub::count {temp word n {scale {}}} {
    if {$scale eq ""} {
        set scale $stub::scale
    }
    expr {int(round($n * $scale / ((0.0341 + 0.00031 * $temp) * (1 - 0.01 * ($word - 14)))))}
}
proc stub::convert {temp word n} {
    variable wide
    set wide [count $temp $word $n]
    dict create word $word n $n code [expr {min($wide, 16383)}] ovf [expr {$wide > 16383}] status ok
}
proc stub::wide {} {
    return $stub::wide
}
proc stub::timeout {temp word n} {
    dict create word $word n $n status timeout
}
proc stub::sweep {scale} {
    set stub::scale $scale
    ::modelbench::trim_and_sweep stub::convert stub::wide
}

test bench-count-overflowed "an overflowed conversion counts N T_slow / T_fast in whole edges" -body {
    set ::hodhost::conversions [list [dict create n 256 ovf 1 wide 16384 period_slow_ns 30000.0 period_fast_ns 401.0]]
    ::modelbench::last_count
} -result 19152

test bench-count-plain "a conversion within 14 bits keeps its counted edges" -body {
    set ::hodhost::conversions [list [dict create n 256 ovf 0 wide 7000 period_slow_ns 30000.0 period_fast_ns 1100.0]]
    ::modelbench::last_count
} -result 7000

test bench-count-none "no conversion yet fails" -body {
    set ::hodhost::conversions {}
    ::modelbench::last_count
} -returnCodes error -match glob -result {*no conversion made yet*}

test bench-known "a linear N/code calibrates to within rounding at word 14" -body {
    lassign [stub::sweep 1.0] figures refused
    list $refused [dict get $figures word] [dict get $figures code_0c_n256] \
        [expr {[dict get $figures error_max_c] < 0.05}] \
        [expr {abs([dict get $figures error_c_t35]) < 0.05}]
} -result [list {} 14 [stub::count 0 14 256 1.0] 1 1]

test bench-sweep-saturates "a code that saturates in the sweep gives its count and no error figure" -body {
    lassign [stub::sweep 2.5] figures refused
    list [string match {*N=256 code at 0 degC overflows*} $refused] [stub::count 0 0 256] \
        [dict get $figures word] [dict get $figures code_0c_n256] [dict exists $figures error_max_c]
} -result {1 16463 0 16463 0}

test bench-cold-overflows "a cold reading that overflows gives the 0 degC count and no calibration" -body {
    lassign [stub::sweep 3.0] figures refused
    list [string match {*reading at 10 degC overflows at word 0*refuses*} $refused] \
        [dict get $figures wide_n256_cold] [dict get $figures code_0c_n256] \
        [dict exists $figures gain_q] [dict exists $figures error_max_c]
} -result [list 1 [stub::count 10 0 256 3.0] [stub::count 0 0 256 3.0] 0 0]

test bench-timeout "a converter that times out is an error, not a result" -body {
    ::modelbench::trim_and_sweep stub::timeout stub::wide
} -returnCodes error -match glob -result {*timed out*}

test bench-garbled "a garbled reading is an error, not a result" -body {
    ::modelbench::trim_and_sweep {apply {{temp word n} {return "code 12 ovf"}}} stub::wide
} -returnCodes error -match glob -result {*garbled*}

# ---- host and agreement reports -----------------------------------------------------------

set report "hod_model_host: word 5 n 256 code 7562 ovf 0 status ok wide 7562 time_ns 7000000.123 period_fast_ns 900.211475 period_slow_ns 29635.305454"

test host-parse-known "a host report reads its fields" -body {
    set parsed [::hodhost::parse "noise\n$report\n"]
    list [dict get $parsed word] [dict get $parsed code] [dict get $parsed status] [dict get $parsed period_slow_ns]
} -result {5 7562 ok 29635.305454}

test host-parse-garbled "a garbled host report fails" -body {
    ::hodhost::parse [string map {"code 7562" "code 75x2"} $report]
} -returnCodes error -match glob -result {*garbled host report*}

test host-parse-missing "output with no host report fails" -body {
    ::hodhost::parse "FATAL: hod_model: cannot open parameter file"
} -returnCodes error -match glob -result {*no host report*}

test host-parse-twice "a host report given twice fails" -body {
    ::hodhost::parse "$report\n$report"
} -returnCodes error -match glob -result {*reported twice*}

test agree-error-known "the error is taken against the transistor code, either side" -body {
    list [::agree::error_pct 204 200] [::agree::error_pct 196 200] [::agree::error_pct 200 100]
} -result {2.0 2.0 100.0}

test agree-error-zero "a transistor code of 0 fails" -body {
    ::agree::error_pct 5 0
} -returnCodes error -match glob -result {*is 0*}

test agree-error-garbled "a garbled code fails" -body {
    ::agree::error_pct 5x 200
} -returnCodes error -match glob -result {*not a count*}

# ---- the model in both simulators ----------------------------------------------------------

set params [file join $cases model_params_tt.txt]

# Write a changed copy of the committed parameter file
proc params_copy {name map} {
    set channel [open $::params r]
    set text [read $channel]
    close $channel
    set path [file join $::scratch $name.txt]
    set channel [open $path w]
    puts -nonewline $channel [string map $map $text]
    close $channel
    return $path
}

# Run one conversion in one simulator, with the parameter file given
proc host_run {simulator path temp word n {timeout_us 30000}} {
    set ::hodhost::params $path
    ::hodhost::run $simulator $temp $word $n $timeout_us 0
}

::hodhost::setup $params

test host-code-periods "the code is N T_slow / T_fast within a count, in both simulators" -body {
    set result {}
    foreach simulator {icarus verilator} {
        set run [host_run $simulator $params 27 14 8]
        set expected [expr {8 * [dict get $run period_slow_ns] / [dict get $run period_fast_ns]}]
        lappend result [expr {abs([dict get $run code] - $expected) <= 1.0}]
    }
    set result
} -result {1 1}

test host-same-codes "Icarus and Verilator give the same codes" -body {
    set same 1
    foreach temp {0 35 70} word {0 14 31} n {256 8 64} {
        set first [host_run icarus $params $temp $word $n]
        set second [host_run verilator $params $temp $word $n]
        foreach key {code ovf wide time_ns} {
            set same [expr {$same && [dict get $first $key] == [dict get $second $key]}]
        }
    }
    set same
} -result 1

test host-word-sense "a higher word raises the code, a higher temperature lowers it" -body {
    set low [dict get [host_run verilator $params 10 0 8] code]
    set high [dict get [host_run verilator $params 10 31 8] code]
    set hot [dict get [host_run verilator $params 60 0 8] code]
    list [expr {$high > $low}] [expr {$hot < $low}]
} -result {1 1}

test host-timeout "a time-out shorter than the conversion reports timeout" -body {
    dict get [host_run verilator $params 27 14 256 100] status
} -result timeout

foreach {name map message} {
    unknown {"fast_g2 " "fast_g3 "} {*unknown name fast_g3*}
    garbled {"\nfast_g2 " "\nfast_g2 1.2.3 #"} {*is not a number*}
    extra {"\nfast_g2 " "\nfast_g2 1 2 #"} {*is not 'name value'*}
    missing {"\nfast_g2 " "\n# fast_g2 "} {*has 232 of the 233 parameters*}
    repeated {"\nfast_g " "\nfast_g2 0\nfast_g "} {*repeats fast_g2*}
} {
    foreach simulator {icarus verilator} {
        test host-params-$name-$simulator "a parameter file with a $name name or value stops $simulator" -body {
            host_run $simulator [params_copy $name $map] 27 14 8
        } -returnCodes error -match glob -result $message
    }
}

foreach simulator {icarus verilator} {
    test host-params-none-$simulator "a missing parameter file stops $simulator" -body {
        host_run $simulator [file join $scratch no_such_params.txt] 27 14 8
    } -returnCodes error -match glob -result {*cannot open parameter file*}
}

file delete -force $scratch
cleanupTests
