# Hodtherm control synthesis
yosys -import

set liberty $::env(CTRL_LIBERTY)
set output $::env(CTRL_OUTPUT)
set sources {rtl/hod_clock_gate.sv rtl/hod_ripple_counter.sv rtl/hod_ctrl.sv}

# Read the design and the kit cells
read_liberty -lib $liberty
read_slang -DSYNTHESIS --top hod_ctrl {*}$sources

# Map onto sky130_fd_sc_hd
synth -top hod_ctrl -flatten
dfflibmap -liberty $liberty
# Keep to plain logic cells: the lpflow cells belong to power-gated domains
abc -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe_*
opt_clean -purge

# Tie constants and buffer aliases
# A SPICE netlist cannot join two named nets, so aliases get a buffer.
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean -purge
tee -o [file rootname $output].stat stat -liberty $liberty

# Write with buses for gate-level simulation, then bit by bit
write_verilog -noattr -noexpr -nohex -nodec [file rootname $output]_bus.v
splitnets -ports
write_verilog -noattr -noexpr -nohex -nodec $output
