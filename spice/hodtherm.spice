* Hodtherm macro
* The analog core with the control logic run through d_cosim. The including
* deck defines the model hod_ctrl_rtl (see hod_ctrl_cosim.spice).

.subckt hodtherm VDD VSS rst_n start nsel0 nsel1 nsel2 trim0 trim1 trim2 trim3 trim4
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13
+ ready ovf

xcore VDD VSS trim0 trim1 trim2 trim3 trim4 ring_en clk_fast clk_slow hod_core
xctrl VDD VSS rst_n start nsel0 nsel1 nsel2 clk_fast clk_slow ring_en
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13
+ ready ovf hod_ctrl_cosim

.ends hodtherm
