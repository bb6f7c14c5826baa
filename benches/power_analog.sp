* Hodtherm power bench, analog part
* benches/power.tcl fills each placeholder and runs this deck; the edge and
* logic runs (benches/power_edges.sp, benches/power_logic.sp) start from the
* table that it writes part way, while it goes on.
*
* The core (hod_core, drawn blocks extracted) on a supply of its own, vcore,
* converts at N=8 and word 14 with the control run as its RTL through
* d_cosim, as benches/convert.sp runs it. The core's clock outputs drive the
* kit clock buffers sky130_fd_sc_hd__clkbuf_4 on transistors, as they drive
* the gate-level control, so the core pays for their input charge; the
* buffers, the co-simulation's kit cells and their outputs sit on vlogic,
* which the analog part does not count. The control's ring_en reaches the
* core through the meter vring_en_meter, whose charge at the enable edge
* gives the logic part its ring_en load.
*
* Written for the post-processing: at a time after the warm-up, the clocks,
* the rings' outputs and the enable charge so far, which the edge and logic
* runs replay; at the end the clocks, ready and the code, which the
* conversion is judged on, and the core's and the enable input's integrated
* supply charge.

* corner, listed cells and kit cells
.include @HEADER@
.include @NETLIST@
.include @KIT_CELLS@

* levels above the leaf cells
.include @ROOT@/spice/hod_core.spice
.include @ROOT@/spice/hod_ctrl_cosim.spice
.model hod_ctrl_rtl d_cosim simulation="ivlng"
+ sim_args=["@ROOT@/build/ctrl/hod_ctrl.vvp"] delay=300p

* solver settings as benches/convert.sp (design notes, "Conversion run time")
.option klu xtrtol=7

.param word=14 tstart=@START@

* supplies: core, logic and host
vcore vdd_core 0 pwl(0 0 10u {vdd})
vlogic vdd_logic 0 pwl(0 0 10u {vdd})
vhost host 0 pwl(0 0 10u {vdd})

* host pins through 1 kOhm with 5 ns edges, N=8 (nsel = 0)
vrst rst_source 0 pwl(0 0 20u 0 20.005u {vdd})
rrst rst_source rst_n 1k
vstart start_source 0 pwl(0 0 {tstart} 0 {tstart+5n} {vdd})
rstart start_source start 1k
rn0 nsel0 0 1k
rn1 nsel1 0 1k
rn2 nsel2 0 1k
vt0 w0 0 pwl(0 0 10u {vdd*(word%2)})
rt0 w0 trim0 1k
vt1 w1 0 pwl(0 0 10u {vdd*(floor(word/2)%2)})
rt1 w1 trim1 1k
vt2 w2 0 pwl(0 0 10u {vdd*(floor(word/4)%2)})
rt2 w2 trim2 1k
vt3 w3 0 pwl(0 0 10u {vdd*(floor(word/8)%2)})
rt3 w3 trim3 1k
vt4 w4 0 pwl(0 0 10u {vdd*(floor(word/16)%2)})
rt4 w4 trim4 1k

* the core on its own supply
xcore vdd_core 0 trim0 trim1 trim2 trim3 trim4 ring_en clk_fast clk_slow hod_core
vring_en_meter ring_en_logic ring_en 0

* the core's supply charge and the enable input's charge, each integrated
* into 1 F with the integration that the circuit's own charges take
fcore 0 core_charge vcore 1
ccore core_charge 0 1
rcore core_charge 0 1e15
fen 0 en_charge vring_en_meter 1
cen en_charge 0 1
ren en_charge 0 1e15

* the gate-level control's clock buffers, as the core's clock load
xclock_fast clk_fast 0 0 vdd_logic vdd_logic clk_fast_gates sky130_fd_sc_hd__clkbuf_4
xclock_slow clk_slow 0 0 vdd_logic vdd_logic clk_slow_gates sky130_fd_sc_hd__clkbuf_4

* the control as RTL, on the logic supply
xctrl vdd_logic 0 rst_n start nsel0 nsel1 nsel2 clk_fast_gates clk_slow_gates ring_en_logic
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13
+ ready ovf hod_ctrl_cosim

* host inputs as load
xready_load ready 0 0 host host ready_host sky130_fd_sc_hd__inv_1
cc0 code0 0 5f
cc1 code1 0 5f
cc2 code2 0 5f
cc3 code3 0 5f
cc4 code4 0 5f
cc5 code5 0 5f
cc6 code6 0 5f
cc7 code7 0 5f
cc8 code8 0 5f
cc9 code9 0 5f
cc10 code10 0 5f
cc11 code11 0 5f
cc12 code12 0 5f
cc13 code13 0 5f
covf ovf 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(core_charge) v(en_charge) v(ready) v(clk_fast) v(clk_slow)
+ v(xcore.fast_p) v(xcore.fast_n) v(xcore.slow_p) v(xcore.slow_n)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
+ v(code8) v(code9) v(code10) v(code11) v(code12) v(code13)

* run to @PARTIAL_AT@ s, with the largest step @MAX_STEP@ s, and write the
* clocks, the rings' outputs and the enable charge so far, for the edge and
* logic runs, which start while this run goes on
stop when time > @PARTIAL_AT@
tran @MAX_STEP@ @STOP@ 0 @MAX_STEP@
let clk_fast = v(clk_fast)
let clk_slow = v(clk_slow)
let fast_p = v(xcore.fast_p)
let fast_n = v(xcore.fast_n)
let slow_p = v(xcore.slow_p)
let slow_n = v(xcore.slow_n)
let en_charge = v(en_charge)
wrdata @PARTIAL_TABLE@ clk_fast clk_slow fast_p fast_n slow_p slow_n en_charge
shell touch @PARTIAL_DONE@

* run on until ready, then @AFTER@ s past it
delete all
stop when v(ready) > @READY_LEVEL@
resume
delete all
let until = time[length(time)-1] + @AFTER@
stop when time > $&until
resume

* write what the post-processing reads
let core_charge = v(core_charge)
let en_charge = v(en_charge)
let ready = v(ready)
let clk_fast = v(clk_fast)
let clk_slow = v(clk_slow)
let bit = 0
while bit < 14
  let code$&bit = v(code$&bit)
  let bit = bit + 1
end
let time_points = length(time)
echo "time_points = $&time_points"
wrdata @CONVERSION_TABLE@ clk_fast clk_slow ready code0 code1 code2 code3 code4 code5
+ code6 code7 code8 code9 code10 code11 code12 code13
wrdata @POWER_TABLE@ core_charge en_charge clk_fast clk_slow
.endc
.end
