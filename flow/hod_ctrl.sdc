# Hodtherm control constraints
current_design hod_ctrl

# Ring clocks
# Both periods are budgets far shorter than the rings' own at every corner
# (f_fast is about 1.1 MHz at typical), so the logic is timed with margin.
create_clock -name clk_fast -period 20 [get_ports clk_fast]
create_clock -name clk_slow -period 200 [get_ports clk_slow]

# Clock gate output
# A combinational clock on the gate keeps OpenSTA from tracing the counter's
# latency through the enable's register.
set gate [get_cells -filter "ref_name == sky130_fd_sc_hd__dlclkp_1" *]
set gate_output [get_pins -of_objects $gate -filter "direction == output"]
create_generated_clock -name clk_count -combinational \
    -source [get_ports clk_fast] -master_clock clk_fast $gate_output

# Find the register clock pins on a net
proc clocked_loads {net} {
    set loads {}
    foreach pin [get_pins -of_objects $net -filter "direction == input"] {
        if {[get_property $pin is_register_clock]} {
            lappend loads $pin
        }
    }
    return $loads
}

# Walk a ripple chain
# Each stage clocks the next from its Q, so every stage's clock pin gets a
# clock divided by two from the one below. The clock sits on the next
# stage's clock pin, because one on a register's own output stops the tree
# builder. A stage toggles on its own active edge, which picks the edges.
proc ripple_clocks {prefix clock_pin master depth} {
    global ripple_clock_names ripple_clear_pins
    set stage [get_cells -of_objects $clock_pin]
    set edges [expr {[get_property $clock_pin lib_pin_name] eq "CLK_N" ? {2 4 6} : {1 3 5}}]
    set output [get_pins -of_objects $stage -filter "lib_pin_name == Q"]
    foreach load [clocked_loads [get_nets -of_objects $output]] {
        set name ${prefix}_[expr {$depth + 1}]
        create_generated_clock -name $name -source $clock_pin -master_clock $master \
            -edges $edges $load
        lappend ripple_clock_names $name
        lappend ripple_clear_pins {*}[get_pins -of_objects [get_cells -of_objects $load] \
            -filter "lib_pin_name == RESET_B"]
        ripple_clocks $prefix $load $name [expr {$depth + 1}]
    }
}

# Divided clocks of both ripple counters
set ripple_clock_names {}
set ripple_clear_pins {}
foreach count_input [clocked_loads [get_nets -of_objects $gate_output]] {
    ripple_clocks count $count_input clk_count 0
}
foreach fast_load [clocked_loads [get_nets clk_fast]] {
    set fast_output [get_pins -of_objects [get_cells -of_objects $fast_load] -filter "lib_pin_name == Q"]
    if {[llength [clocked_loads [get_nets -of_objects $fast_output]]] > 0} {
        ripple_clocks idle $fast_load clk_fast 0
    }
}

# Separate the ring domains
# Every signal between them passes a two-flop synchroniser or a reset
# synchroniser, or is a reset that only asserts across.
set_clock_groups -asynchronous \
    -group [get_clocks [concat clk_fast clk_count $ripple_clock_names]] \
    -group [get_clocks clk_slow]

# Quiet clears of the upper ripple stages
# A stage above the first is clocked by the stage below, which the same
# clear holds at zero, so its clock cannot move while the clear releases.
set_false_path -to $ripple_clear_pins

# Outputs of the counters
# The host reads code, ready and ovf through its own synchroniser on ready,
# so a path from a counter to these pins must settle within the slow budget
# (ten fast periods), not one fast period. In a normal conversion the count
# has stopped a slow period before ready rises.
set count_clocks [get_clocks [concat clk_count $ripple_clock_names]]
set_multicycle_path -setup 10 -from $count_clocks -to [all_outputs]
set_multicycle_path -hold 9 -from $count_clocks -to [all_outputs]

# Derate early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Host pins
# The host is clocked apart from the rings; its pins are budgeted at 20% of
# each ring period that samples or drives them. nsel is read only in the
# slow domain; rst_n and start clear both domains through synchronisers.
set host_inputs [get_ports {rst_n start nsel[*]}]
set clear_inputs [get_ports {rst_n start}]
set_input_delay 40 -clock clk_slow $host_inputs
set_input_delay 4 -clock clk_fast -add_delay $clear_inputs
set_output_delay 40 -clock clk_slow [all_outputs]
set_output_delay 4 -clock clk_fast -add_delay [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $host_inputs
set_load 0.02 [all_outputs]
