* Hodtherm control co-simulation

* The including deck defines model hod_ctrl_rtl, because only a deck can name
* the project root ($ROOT) where the compiled RTL lives:
*   .model hod_ctrl_rtl d_cosim simulation="ivlng"
*   + sim_args=["$ROOT/build/ctrl/hod_ctrl.vvp"] delay=300p
* d_cosim gives the first node of a vector its most significant bit, so the
* vectors below follow the bit order of rtl/hod_ctrl_cosim.sv.

.subckt hod_ctrl_cosim VDD VSS rst_n start nsel0 nsel1 nsel2 clk_fast clk_slow
+ ring_en code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10
+ code11 code12 code13 ready ovf

* Buffer inputs on kit transistors
xrst_n rst_n VSS VSS VDD VDD rst_n_buffered sky130_fd_sc_hd__buf_1
xstart start VSS VSS VDD VDD start_buffered sky130_fd_sc_hd__buf_1
xnsel0 nsel0 VSS VSS VDD VDD nsel0_buffered sky130_fd_sc_hd__buf_1
xnsel1 nsel1 VSS VSS VDD VDD nsel1_buffered sky130_fd_sc_hd__buf_1
xnsel2 nsel2 VSS VSS VDD VDD nsel2_buffered sky130_fd_sc_hd__buf_1
xclk_fast clk_fast VSS VSS VDD VDD clk_fast_buffered sky130_fd_sc_hd__buf_1
xclk_slow clk_slow VSS VSS VDD VDD clk_slow_buffered sky130_fd_sc_hd__buf_1

* Cross into the digital domain
* One threshold at mid-supply: a band between two thresholds would pass X,
* and Verilog takes 0 to X and X to 1 as two rising edges.
ainputs [rst_n_buffered start_buffered nsel2_buffered nsel1_buffered
+ nsel0_buffered clk_fast_buffered clk_slow_buffered]
+ [rst_n_digital start_digital nsel2_digital nsel1_digital nsel0_digital
+ clk_fast_digital clk_slow_digital] hod_ctrl_threshold
.model hod_ctrl_threshold adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=10p fall_delay=10p

* Run the RTL
actrl [rst_n_digital start_digital nsel2_digital nsel1_digital nsel0_digital
+ clk_fast_digital clk_slow_digital]
+ [ring_en_digital code13_digital code12_digital code11_digital code10_digital
+ code9_digital code8_digital code7_digital code6_digital code5_digital
+ code4_digital code3_digital code2_digital code1_digital code0_digital
+ ready_digital ovf_digital] hod_ctrl_rtl

* Return to voltages
aoutputs [ring_en_digital code13_digital code12_digital code11_digital
+ code10_digital code9_digital code8_digital code7_digital code6_digital
+ code5_digital code4_digital code3_digital code2_digital code1_digital
+ code0_digital ready_digital ovf_digital]
+ [ring_en_bridge code13 code12 code11 code10 code9 code8 code7 code6 code5
+ code4 code3 code2 code1 code0 ready ovf] hod_ctrl_level
.model hod_ctrl_level dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=100p t_fall=100p

* Drive the rings from a kit cell
xring_en ring_en_bridge VSS VSS VDD VDD ring_en sky130_fd_sc_hd__buf_1

.ends
