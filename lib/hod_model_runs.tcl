# Hodtherm model parameter runs

source [file join [file dirname [info script]] .. benches trimsearch.tcl]
source [file join [file dirname [info script]] hod_probe.tcl]
source [file join [file dirname [info script]] hod_ring.tcl]
source [file join [file dirname [info script]] hod_fit.tcl]

namespace eval ::hodmodel {
    variable root $::trimsearch_root
    variable kelvin_offset 273.15
    variable boltzmann_over_q 8.617333262e-5

    # Reference point of every fit
    variable temp_ref_c 35.0
    variable word_nominal 14

    # Generator points: a temperature sweep at the nominal word, and every
    # word at both ends of the range, with a check sweep in the middle
    variable gen_temps {0 10 20 30 40 50 60 70}
    variable word_temp_low_c 0
    variable word_temp_high_c 70
    variable word_temp_check_c 35

    # Settling: the generator runs 400 us from the supply ramp, and each
    # current is averaged over its last 20 us and over 20 us ending 50 us
    # earlier. The two must agree within settle_pct.
    variable gen_stop_us 400
    variable settle_pct 0.2

    # Ring points: five temperatures and four tail currents spanning the
    # reference currents that the generator runs give, widened by
    # ring_margin at each end
    variable ring_temps {0 17.5 35 52.5 70}
    variable ring_current_count 4
    variable ring_margin 1.15

    # Ring timing: start-up periods skipped and periods timed (the ring
    # benches' own), and the lowest frequency for each nA of tail reference
    # that a run is made long enough for. The floors are half the ring
    # benches' lower limits (ring8 0.02 MHz at 4 nA, ring2 0.5 MHz at 32 nA),
    # so a run holds about twice the periods it needs.
    variable ring_setup {
        hod_ring8 {skip 2 cycles 8 floor_mhz_per_na 0.0025 on_us 5 step_ns 100}
        hod_ring2 {skip 5 cycles 10 floor_mhz_per_na 0.0078 on_us 2 step_ns 10}
    }

    # ngspice runs at a time, and the hang guard of each (a simulation that
    # works takes under two minutes)
    variable jobs 3
    variable time_limit 1800

    # Set by setup
    variable dir {}
    variable vdd {}
}

# Report progress

proc ::hodmodel::progress {message} {
    puts "model runs: $message"
    flush stdout
}

# Read the environment

proc ::hodmodel::setup {} {
    variable dir
    variable vdd
    ::trimsearch::setup
    set dir $::trimsearch::dir
    set vdd $::trimsearch::vdd
}

# Name the source of each cell in a netlist

# signoff writes '* NAME, extracted by Magic' above a drawn cell's
# subcircuit; any other cell comes from its schematic.
proc ::hodmodel::netlist_sources {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "hodmodel: no readable netlist '$path'"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set sources [dict create]
    set previous {}
    foreach line $lines {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            set name [string tolower $name]
            if {[dict exists $sources $name]} {
                error "hodmodel: '$path' defines $name twice"
            }
            if {[regexp -nocase "^\\*\\s*$name, extracted by magic\\s*$" $previous]} {
                dict set sources $name extracted
            } else {
                dict set sources $name schematic
            }
        }
        if {[string trim $line] ne ""} {
            set previous [string trim $line]
        }
    }
    if {[dict size $sources] == 0} {
        error "hodmodel: '$path' defines no subcircuit"
    }
    return $sources
}

# Write a deck from a template

# Fills the @KEY@ placeholders, then the device probes @ID(path)@ and
# @SAVE(path)@ against the netlist in use.
proc ::hodmodel::write_deck {template path values} {
    variable root
    set channel [open [file join $root benches $template] r]
    set text [read $channel]
    close $channel
    set text [::trimsearch::fill $text $values]
    set cells [dict create]
    foreach {instance cell} {xgen hod_gen xtrim hod_trim xmirror hod_mirror} {
        dict set cells $instance [list $cell [file join $root spice $cell.spice]]
    }
    # Fill each distinct probe once, since a sweep repeats them at every point
    set probes {}
    foreach probe [lsort -unique [regexp -all -inline {@(?:ID|SAVE)\([A-Za-z0-9_.]+\)@} $text]] {
        lappend probes $probe [::hodprobe::fill_deck $probe $::trimsearch::netlist $cells]
    }
    set text [string map $probes $text]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Run decks, a few at a time

# Each deck runs in its own folder, one ngspice thread each, and writes its
# log beside it. A deck that exits non-zero, times out or logs an error
# fails the bench.
proc ::hodmodel::run_decks {decks} {
    variable jobs
    variable time_limit
    set queue $decks
    while {[llength $queue] > 0} {
        set group [lrange $queue 0 [expr {$jobs - 1}]]
        set queue [lrange $queue $jobs end]
        set running {}
        foreach deck $group {
            set log [file rootname $deck].log
            set began($deck) [clock milliseconds]
            # Opened for writing, since a pipe read from can't have its
            # output sent to a file; ngspice in batch mode reads no input.
            set channel [open |[list timeout --kill-after=30 $time_limit \
                ngspice -b $deck >& $log] w]
            lappend running $deck $channel
        }
        foreach {deck channel} $running {
            set log [file rootname $deck].log
            set status 0
            if {[catch {close $channel} message options]} {
                set code [dict get $options -errorcode]
                if {[lindex $code 0] ne "CHILDSTATUS"} {
                    error "hodmodel: could not run ngspice on $deck: $message"
                }
                set status [lindex $code 2]
            }
            if {$status == 124 || $status == 137} {
                error "hodmodel: ngspice timed out after $time_limit s on $deck"
            }
            if {$status != 0} {
                error "hodmodel: ngspice exited with status $status on $deck, see $log"
            }
            set failure [::trimsearch::log_failure $log]
            if {$failure ne ""} {
                error "hodmodel: ngspice failed on $deck ($failure), see $log"
            }
            progress [format "%s done in %.0f s" [file tail [file dirname $deck]] \
                [expr {([clock milliseconds] - $began($deck)) / 1000.0}]]
        }
    }
}

# ---- generator runs ---------------------------------------------------------

# Control lines for the generator points

# The temperature is set after reset, because reset brings back the
# header's .temp.
proc ::hodmodel::gen_points {pairs} {
    variable gen_stop_us
    set stop $gen_stop_us
    set late [expr {$stop - 20}]
    set early_end [expr {$stop - 50}]
    set early [expr {$early_end - 20}]
    set text {}
    foreach {temp word} $pairs {
        append text [string map [list @T@ $temp @W@ $word @STOP@ $stop @LATE@ $late \
            @EARLY@ $early @EARLY_END@ $early_end] {
* point at @T@ degC, word @W@
alterparam word = @W@
reset
set temp = @T@
tran 1u @STOP@u uic
let i_branch1 = @ID(xgen.xn1c)@
let i_branch2 = @ID(xgen.xn2c)@
let i_mirror1 = @ID(xmirror.xd1)@
let i_mirror2 = @ID(xmirror.xd2)@
let i1 = -1
let i2 = -1
let m1 = -1
let m2 = -1
let e1 = -1
let e2 = -1
let f1 = -1
let f2 = -1
meas tran i1 avg i_branch1 from=@LATE@u to=@STOP@u
meas tran i2 avg i_branch2 from=@LATE@u to=@STOP@u
meas tran m1 avg i_mirror1 from=@LATE@u to=@STOP@u
meas tran m2 avg i_mirror2 from=@LATE@u to=@STOP@u
meas tran e1 avg i_branch1 from=@EARLY@u to=@EARLY_END@u
meas tran e2 avg i_branch2 from=@EARLY@u to=@EARLY_END@u
meas tran f1 avg i_mirror1 from=@EARLY@u to=@EARLY_END@u
meas tran f2 avg i_mirror2 from=@EARLY@u to=@EARLY_END@u
echo "model_gen_point @T@ @W@ $&i1 $&i2 $&m1 $&m2 $&e1 $&e2 $&f1 $&f2"
}]
    }
    return $text
}

# Read the generator points of a log

# Each line 'model_gen_point T W i1 i2 m1 m2 e1 e2 f1 f2' in A, late and
# early. Every pair asked for must stand once, every current must be
# positive (a failed measure keeps -1), and each late current must agree
# with its early one within settle_pct. Returns a list of dicts with temp,
# word, i1_na, i2_na, mirror1_na, mirror2_na.
proc ::hodmodel::read_gen_points {path pairs {settle_pct {}}} {
    if {$settle_pct eq ""} {
        set settle_pct $::hodmodel::settle_pct
    }
    if {![file isfile $path] || ![file readable $path]} {
        error "hodmodel: no readable log '$path'"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set found [dict create]
    foreach line $lines {
        if {![regexp {^\s*model_gen_point\M(.*)$} $line -> rest]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $rest]
        if {[llength $fields] != 10} {
            error "hodmodel: garbled generator point in $path: '[string trim $line]'"
        }
        set fields [::hodmeas::numbers $fields "generator point"]
        set key [format "%g %d" [lindex $fields 0] [expr {int([lindex $fields 1])}]]
        if {[dict exists $found $key]} {
            error "hodmodel: generator point $key stands twice in $path"
        }
        dict set found $key $fields
    }
    set points {}
    foreach {temp word} $pairs {
        set key [format "%g %d" $temp $word]
        if {![dict exists $found $key]} {
            error "hodmodel: generator point at $temp degC, word $word is missing from $path"
        }
        lassign [dict get $found $key] - - i1 i2 m1 m2 e1 e2 f1 f2
        foreach name {i1 i2 m1 m2 e1 e2 f1 f2} {
            if {[set $name] <= 0} {
                error "hodmodel: generator point $key has no current $name in $path"
            }
        }
        foreach {late early} {i1 e1 i2 e2 m1 f1 m2 f2} {
            set change [expr {100.0 * abs([set $late] - [set $early]) / [set $late]}]
            if {$change > $settle_pct} {
                error [format "hodmodel: generator point %s has not settled: %s moved %.3g%% in 50 us" \
                    $key $late $change]
            }
        }
        lappend points [dict create temp $temp word $word i1_na [expr {$i1 * 1e9}] \
            i2_na [expr {$i2 * 1e9}] mirror1_na [expr {$m1 * 1e9}] mirror2_na [expr {$m2 * 1e9}]]
    }
    return $points
}

# ---- ring runs --------------------------------------------------------------

# Control lines for the ring points

# Each point runs long enough for skip + cycles + 2 periods at the floor
# frequency, and writes its table as ring_<index>.txt in the deck's folder.
proc ::hodmodel::ring_points {folder ring points} {
    variable ring_setup
    set setup [dict get $ring_setup $ring]
    set periods [expr {[dict get $setup skip] + [dict get $setup cycles] + 2}]
    set on_us [dict get $setup on_us]
    set text {}
    foreach point $points {
        dict with point {}
        set floor_mhz [expr {[dict get $setup floor_mhz_per_na] * $current_na}]
        set stop_us [expr {$on_us + $periods / $floor_mhz}]
        set step_ns [dict get $setup step_ns]
        append text [string map [list @INDEX@ $index @T@ $temp \
            @I@ [format %.6g [expr {$current_na * 1e-9}]] \
            @STOP@ [format %.6g $stop_us] @STEP@ $step_ns \
            @TABLE@ [file join $folder ring_$index.txt]] {
* point @INDEX@ at @T@ degC
alterparam ibias = @I@
reset
set temp = @T@
tran @STEP@n @STOP@u 0 @STEP@n
let en = v(en)
let op = v(op)
let on = v(on)
let clk = v(clk)
wrdata @TABLE@ en op on clk
}]
    }
    return $text
}

# Time the ring points

# Returns the points with f_mhz added, each from its table.
proc ::hodmodel::read_ring_points {folder ring points vdd} {
    variable ring_setup
    set setup [dict get $ring_setup $ring]
    set result {}
    foreach point $points {
        set path [file join $folder ring_[dict get $point index].txt]
        if {[catch {::hodring::measure $path $vdd [dict get $setup skip] [dict get $setup cycles]} timed]} {
            error "hodmodel: $ring at [dict get $point temp] degC and [format %.4g [dict get $point current_na]] nA: $timed"
        }
        dict set point f_mhz [dict get $timed f_mhz]
        lappend result $point
    }
    return $result
}

# Spread the ring currents

# count currents in equal ratios from low/margin to high*margin
proc ::hodmodel::ring_currents {low high count margin} {
    foreach {name value} [list low $low high $high margin $margin] {
        if {![string is double -strict $value] || $value <= 0} {
            error "hodmodel: ring current $name '$value' is not positive"
        }
    }
    if {$high < $low} {
        error "hodmodel: ring currents from $low to $high run backwards"
    }
    if {![string is integer -strict $count] || $count < 2} {
        error "hodmodel: ring current count '$count' is under 2"
    }
    set first [expr {$low / $margin}]
    set step [expr {pow($high * $margin / $first, 1.0 / ($count - 1))}]
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        lappend result [expr {$first * pow($step, $index)}]
    }
    return $result
}

# ---- fits -------------------------------------------------------------------

proc ::hodmodel::thermal_voltage {temp_c} {
    variable kelvin_offset
    variable boltzmann_over_q
    return [expr {$boltzmann_over_q * ($temp_c + $kelvin_offset)}]
}

# Fit the generator at the nominal word

# ln rho V_T = vx0 + vx1 dT + vx2 dT^2, and ln I_T = ln it + it1 dT + it2 dT^2,
# with dT from the reference temperature. points are dicts with temp, i1_na
# and i2_na. Returns the coefficients and the largest misfit of rho and of
# I_T in %.
proc ::hodmodel::fit_generator {points temp_ref} {
    set rows {}
    set ratio_values {}
    set current_values {}
    foreach point $points {
        set delta [expr {[dict get $point temp] - $temp_ref}]
        set i1 [dict get $point i1_na]
        set i2 [dict get $point i2_na]
        if {$i1 <= 0 || $i2 <= 0} {
            error "hodmodel: generator point at [dict get $point temp] degC has a current that is not positive"
        }
        lappend rows [list 1.0 $delta [expr {$delta * $delta}]]
        lappend ratio_values [expr {log($i2 / $i1) * [thermal_voltage [dict get $point temp]]}]
        lappend current_values [expr {log($i1 + $i2)}]
    }
    set vx [::hodfit::linear $rows $ratio_values]
    set it [::hodfit::linear $rows $current_values]

    # Misfit, as ratios
    set ratio_misfit 0.0
    foreach residual [::hodfit::residuals $rows $ratio_values $vx] point $points {
        set misfit [expr {100.0 * abs(exp($residual / [thermal_voltage [dict get $point temp]]) - 1.0)}]
        set ratio_misfit [expr {max($ratio_misfit, $misfit)}]
    }
    set current_misfit 0.0
    foreach residual [::hodfit::residuals $rows $current_values $it] {
        set current_misfit [expr {max($current_misfit, 100.0 * abs(exp($residual) - 1.0))}]
    }
    lassign $vx vx0 vx1 vx2
    lassign $it it0 it1 it2
    return [dict create gen_vx_v $vx0 gen_vx_tc_v_per_c $vx1 gen_vx_tc2_v_per_c2 $vx2 \
        gen_it_na [expr {exp($it0)}] gen_it_tc_per_c $it1 gen_it_tc2_per_c2 $it2 \
        ratio_misfit_pct $ratio_misfit current_misfit_pct $current_misfit]
}

# Per-word terms at one temperature

# ln(rho_w / rho_nominal) and ln(I_T,w / I_T,nominal) for every word, from
# points at one temperature that hold all 32 words.
proc ::hodmodel::word_terms {points nominal} {
    set ratios [dict create]
    set currents [dict create]
    foreach point $points {
        set word [dict get $point word]
        if {[dict exists $ratios $word]} {
            error "hodmodel: word $word stands twice among the word points"
        }
        dict set ratios $word [expr {[dict get $point i2_na] / [dict get $point i1_na]}]
        dict set currents $word [expr {[dict get $point i2_na] + [dict get $point i1_na]}]
    }
    for {set word 0} {$word < 32} {incr word} {
        if {![dict exists $ratios $word]} {
            error "hodmodel: word $word is missing from the word points"
        }
    }
    set result [dict create]
    for {set word 0} {$word < 32} {incr word} {
        dict set result lnrho_$word [expr {log([dict get $ratios $word] / [dict get $ratios $nominal])}]
        dict set result lnit_$word [expr {log([dict get $currents $word] / [dict get $currents $nominal])}]
    }
    return $result
}

# Fit one mirror

# ln(I_ref / I_branch) = ln ratio + tc dT + g ln(I_branch / reference), from
# dicts with temp, a branch current and a reference-diode current. Returns
# ratio, tc, g and the largest misfit in %.
proc ::hodmodel::fit_mirror {points branch_key mirror_key reference temp_ref} {
    set rows {}
    set values {}
    foreach point $points {
        set branch [dict get $point $branch_key]
        set mirror [dict get $point $mirror_key]
        if {$branch <= 0 || $mirror <= 0} {
            error "hodmodel: mirror point at [dict get $point temp] degC has a current that is not positive"
        }
        lappend rows [list 1.0 [expr {[dict get $point temp] - $temp_ref}] [expr {log($branch / $reference)}]]
        lappend values [expr {log($mirror / $branch)}]
    }
    set fit [::hodfit::linear $rows $values]
    set misfit 0.0
    foreach residual [::hodfit::residuals $rows $values $fit] {
        set misfit [expr {max($misfit, 100.0 * abs(exp($residual) - 1.0))}]
    }
    lassign $fit c0 c1 c2
    return [dict create ratio [expr {exp($c0)}] tc_per_c $c1 g $c2 misfit_pct $misfit]
}

# Fit one ring

# ln f = ln f_ref + a1 dT + a2 dT^2 + (g + g_tc dT) u + g2 u^2, with
# u = ln(I / reference), from dicts with temp, current_na and f_mhz. Returns
# the coefficients and the largest misfit of f in %.
proc ::hodmodel::fit_ring {points reference temp_ref} {
    set rows {}
    set values {}
    foreach point $points {
        set delta [expr {[dict get $point temp] - $temp_ref}]
        set current [dict get $point current_na]
        set f [dict get $point f_mhz]
        if {$current <= 0 || $f <= 0} {
            error "hodmodel: ring point at [dict get $point temp] degC has a current or frequency that is not positive"
        }
        set u [expr {log($current / $reference)}]
        lappend rows [list 1.0 $delta [expr {$delta * $delta}] $u [expr {$delta * $u}] [expr {$u * $u}]]
        lappend values [expr {log($f)}]
    }
    set fit [::hodfit::linear $rows $values]
    set misfit 0.0
    foreach residual [::hodfit::residuals $rows $values $fit] {
        set misfit [expr {max($misfit, 100.0 * abs(exp($residual) - 1.0))}]
    }
    lassign $fit c0 c1 c2 c3 c4 c5
    return [dict create f_mhz [expr {exp($c0)}] f_tc_per_c $c1 f_tc2_per_c2 $c2 \
        g $c3 g_tc_per_c $c4 g2 $c5 misfit_pct $misfit]
}

# ---- the model's equations, for checks ----------------------------------------

# ln rho and I_T at a temperature and word, as model/hod_model.sv has them
proc ::hodmodel::model_ratio {parameters temp word} {
    set delta [expr {$temp - [dict get $parameters temp_ref_c]}]
    set low [dict get $parameters word_temp_low_c]
    set high [dict get $parameters word_temp_high_c]
    set share [expr {double($temp - $low) / ($high - $low)}]
    set vx [expr {[dict get $parameters gen_vx_v] + [dict get $parameters gen_vx_tc_v_per_c] * $delta
        + [dict get $parameters gen_vx_tc2_v_per_c2] * $delta * $delta}]
    set term_low [dict get $parameters word_lnrho_low_$word]
    set term_high [dict get $parameters word_lnrho_high_$word]
    return [expr {exp($vx / [thermal_voltage $temp] + $term_low + ($term_high - $term_low) * $share)}]
}

# ---- the whole parameter run ------------------------------------------------

# Run the block simulations at this corner and fit the model. Returns a dict
# with the parameters (params, in the model's names and order) and the
# fitted figures (figures).
proc ::hodmodel::parameter_runs {} {
    variable dir
    variable vdd
    variable temp_ref_c
    variable word_nominal
    variable gen_temps
    variable word_temp_low_c
    variable word_temp_high_c
    variable word_temp_check_c
    variable ring_temps
    variable ring_current_count
    variable ring_margin
    variable ring_setup

    set began [clock milliseconds]
    set header [file normalize $::trimsearch::header]
    set netlist [file normalize $::trimsearch::netlist]

    # Write the generator decks
    set all_words {}
    for {set word 0} {$word < 32} {incr word} {
        lappend all_words $word
    }
    set sweeps [dict create]
    set pairs {}
    foreach temp $gen_temps {
        lappend pairs $temp $word_nominal
    }
    foreach word $all_words {
        lappend pairs $word_temp_check_c $word
    }
    dict set sweeps gen_middle $pairs
    foreach {name temp} [list gen_low $word_temp_low_c gen_high $word_temp_high_c] {
        set pairs {}
        foreach word $all_words {
            lappend pairs $temp $word
        }
        dict set sweeps $name $pairs
    }
    set decks {}
    dict for {name pairs} $sweeps {
        set folder [file join $dir $name]
        file delete -force $folder
        file mkdir $folder
        lappend decks [write_deck model_gen.sp [file join $folder $name.sp] \
            [dict create HEADER $header NETLIST $netlist POINTS [gen_points $pairs]]]
    }
    progress "generator: [llength $gen_temps] temperatures at word $word_nominal, 32 words at $word_temp_low_c, $word_temp_check_c and $word_temp_high_c degC"
    run_decks $decks

    # Read the generator points
    set points [dict create]
    dict for {name pairs} $sweeps {
        dict set points $name [read_gen_points [file join $dir $name $name.log] $pairs]
    }
    set middle [dict get $points gen_middle]
    set sweep_points [lrange $middle 0 [expr {[llength $gen_temps] - 1}]]
    set check_points [lrange $middle [llength $gen_temps] end]

    # Fit the generator and the word terms
    set generator [fit_generator $sweep_points $temp_ref_c]
    set low_terms [word_terms [dict get $points gen_low] $word_nominal]
    set high_terms [word_terms [dict get $points gen_high] $word_nominal]

    # Fit the mirrors about the branch currents at the reference point
    set rho_ref [expr {exp([dict get $generator gen_vx_v] / [thermal_voltage $temp_ref_c])}]
    set i1_ref [expr {[dict get $generator gen_it_na] / (1.0 + $rho_ref)}]
    set i2_ref [expr {$rho_ref * $i1_ref}]
    set every_point [concat $middle [dict get $points gen_low] [dict get $points gen_high]]
    set slow_mirror [fit_mirror $every_point i1_na mirror1_na $i1_ref $temp_ref_c]
    set fast_mirror [fit_mirror $every_point i2_na mirror2_na $i2_ref $temp_ref_c]

    # Assemble the parameters
    set params [dict create temp_ref_c $temp_ref_c]
    foreach name {gen_vx_v gen_vx_tc_v_per_c gen_vx_tc2_v_per_c2 gen_it_na gen_it_tc_per_c gen_it_tc2_per_c2} {
        dict set params $name [dict get $generator $name]
    }
    dict set params word_temp_low_c $word_temp_low_c
    dict set params word_temp_high_c $word_temp_high_c
    foreach {side fit reference} [list slow $slow_mirror $i1_ref fast $fast_mirror $i2_ref] {
        dict set params mirror_${side}_ratio [dict get $fit ratio]
        dict set params mirror_${side}_tc_per_c [dict get $fit tc_per_c]
        dict set params mirror_${side}_g [dict get $fit g]
        dict set params mirror_${side}_ref_na $reference
    }
    foreach word $all_words {
        dict set params word_lnrho_low_$word [dict get $low_terms lnrho_$word]
        dict set params word_lnrho_high_$word [dict get $high_terms lnrho_$word]
        dict set params word_lnit_low_$word [dict get $low_terms lnit_$word]
        dict set params word_lnit_high_$word [dict get $high_terms lnit_$word]
    }

    # Check the word terms in the middle of the range
    set word_misfit 0.0
    foreach point $check_points {
        set measured [expr {[dict get $point i2_na] / [dict get $point i1_na]}]
        set modelled [model_ratio $params $word_temp_check_c [dict get $point word]]
        set word_misfit [expr {max($word_misfit, 100.0 * abs($modelled / $measured - 1.0))}]
    }

    # Spread the ring points over the tail references that occur
    set ring_points [dict create]
    foreach {ring key side} {hod_ring8 mirror1_na slow hod_ring2 mirror2_na fast} {
        set currents [lmap point $every_point {dict get $point $key}]
        set spread [ring_currents [tcl::mathfunc::min {*}$currents] [tcl::mathfunc::max {*}$currents] \
            $ring_current_count $ring_margin]
        set list {}
        set index 0
        foreach temp $ring_temps {
            foreach current $spread {
                lappend list [dict create index $index temp $temp current_na $current]
                incr index
            }
        }
        dict set ring_points $ring $list
        dict set ring_range $side [list [tcl::mathfunc::min {*}$currents] [tcl::mathfunc::max {*}$currents]]
    }

    # Write the ring decks
    # The eight-stage ring takes most of the time, so its points are split
    # in two decks beside the two-stage ring's one.
    set ring_decks {}
    set slow_list [dict get $ring_points hod_ring8]
    set half [expr {[llength $slow_list] / 2}]
    set groups [list ring8_a hod_ring8 [lrange $slow_list 0 [expr {$half - 1}]] \
        ring8_b hod_ring8 [lrange $slow_list $half end] \
        ring2 hod_ring2 [dict get $ring_points hod_ring2]]
    foreach {name ring list} $groups {
        set folder [file join $dir $name]
        file delete -force $folder
        file mkdir $folder
        set on_us [dict get $ring_setup $ring on_us]
        lappend ring_decks [write_deck model_ring.sp [file join $folder $name.sp] \
            [dict create HEADER $header NETLIST $netlist KIT_CELLS $::trimsearch::kit_file \
                TON ${on_us}u RING $ring POINTS [ring_points $folder $ring $list]]]
    }
    progress "rings: [llength $ring_temps] temperatures and $ring_current_count tail currents each"
    run_decks $ring_decks

    # Fit the rings about the tail references at the reference point
    set measured [dict create hod_ring8 {} hod_ring2 {}]
    foreach {name ring list} $groups {
        dict lappend measured $ring {*}[read_ring_points [file join $dir $name] $ring $list $vdd]
    }
    set ring_fits [dict create]
    foreach {ring side mirror reference} [list hod_ring8 slow $slow_mirror $i1_ref hod_ring2 fast $fast_mirror $i2_ref] {
        set tail_ref [expr {[dict get $mirror ratio] * $reference}]
        set fit [fit_ring [dict get $measured $ring] $tail_ref $temp_ref_c]
        dict set ring_fits $side $fit
        dict set params ${side}_ref_na $tail_ref
        foreach name {f_mhz f_tc_per_c f_tc2_per_c2 g g_tc_per_c g2} {
            dict set params ${side}_$name [dict get $fit $name]
        }
    }

    # Collect the fitted figures
    set figures [dict create \
        gen_rho_ref [format %.5f $rho_ref] \
        gen_i1_ref_na [format %.4f $i1_ref] \
        gen_i2_ref_na [format %.4f $i2_ref] \
        gen_ratio_misfit_pct [format %.4f [dict get $generator ratio_misfit_pct]] \
        gen_current_misfit_pct [format %.4f [dict get $generator current_misfit_pct]] \
        word_misfit_pct [format %.4f $word_misfit] \
        mirror_slow_ratio [format %.5f [dict get $slow_mirror ratio]] \
        mirror_fast_ratio [format %.5f [dict get $fast_mirror ratio]] \
        mirror_slow_misfit_pct [format %.4f [dict get $slow_mirror misfit_pct]] \
        mirror_fast_misfit_pct [format %.4f [dict get $fast_mirror misfit_pct]] \
        slow_f_ref_mhz [format %.6f [dict get $ring_fits slow f_mhz]] \
        fast_f_ref_mhz [format %.6f [dict get $ring_fits fast f_mhz]] \
        slow_g [format %.4f [dict get $ring_fits slow g]] \
        fast_g [format %.4f [dict get $ring_fits fast g]] \
        slow_misfit_pct [format %.4f [dict get $ring_fits slow misfit_pct]] \
        fast_misfit_pct [format %.4f [dict get $ring_fits fast misfit_pct]] \
        slow_tail_min_na [format %.4f [lindex [dict get $ring_range slow] 0]] \
        slow_tail_max_na [format %.4f [lindex [dict get $ring_range slow] 1]] \
        fast_tail_min_na [format %.4f [lindex [dict get $ring_range fast] 0]] \
        fast_tail_max_na [format %.4f [lindex [dict get $ring_range fast] 1]] \
        parameter_runs_s [format %.0f [expr {([clock milliseconds] - $began) / 1000.0}]]]
    return [dict create params $params figures $figures]
}

# Write the parameter file

# One 'name value' line for each parameter, after comment lines that name
# the run that made it.
proc ::hodmodel::write_params {path params comments} {
    set channel [open $path w]
    foreach comment $comments {
        puts $channel "# $comment"
    }
    dict for {name value} $params {
        puts $channel [format "%s %.12g" $name $value]
    }
    close $channel
    return $path
}
