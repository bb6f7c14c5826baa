* Hodtherm power bench, the whole conversion in one deck
* benches/power.tcl fills each placeholder and runs this deck when the bench's
* parameter full is set (`make power-full`); its figures are those of the
* power bench before it was split into parts (doc/power-convergence.md).
*
* The core with the synthesised control on the kit's cell transistors, N=8 at
* the nominal word. Supply power is written for three windows: idle before
* start, the conversion from start to ready, and ready high with the rings
* stopped. The logic has a supply of its own, so that its share is known, and
* host pins and their loads run from a third. The clocks and the code are
* written too, so that the post script checks the code the gates counted.
*
* The clocks reach the gates through an ideal level restorer: an adc_bridge
* and a dac_bridge with 0.1 ns edges, then 1 kOhm and a kit clock buffer, as
* in benches/ctrl_gates.sp. The bridges' edges are breakpoints, so ngspice
* cannot step over a clock edge into the kit flops, which the restorers' own
* edges are not (design notes, "Power bench time step"). Each restorer
* output carries the clock buffer's input capacitance instead, so the core
* still pays for driving it. The largest step max_step sets how finely the
* rings and the flops' switching charge are resolved; `make
* power-convergence` halved it.

* corner, listed cells and kit cells
.include @HEADER@
.include @NETLIST@
.include @KIT_CELLS@

.include @ROOT@/spice/hod_core.spice
.include @ROOT@/build/ctrl/hod_ctrl_gates.spice
.option klu

.param word=14 tstart=120u
.param max_step=10n first_step=10p gear=0 trtol=7 reltol=1e-3
.csparam max_step_value={max_step}
.csparam first_step_value={first_step}
.csparam gear_value={gear}
.csparam trtol_value={trtol}
.csparam reltol_value={reltol}

* macro supplies and host supply
vdd vdd 0 pwl(0 0 10u {vdd})
vlogic vdd_logic 0 pwl(0 0 10u {vdd})
vhost host 0 pwl(0 0 10u {vdd})

* host pins through 1 kOhm with 5 ns edges
vrst rst_source 0 pwl(0 0 20u 0 20.005u {vdd})
rrst rst_source rst_n 1k
vstart start_source 0 pwl(0 0 {tstart} 0 {tstart+5n} {vdd})
rstart start_source start 1k
rn0 nsel0 0 1k
rn1 nsel1 0 1k
rn2 nsel2 0 1k
vt1 w1 0 pwl(0 0 10u {vdd})
rt0 trim0 0 1k
rt1 w1 trim1 1k
rt2 w1 trim2 1k
rt3 w1 trim3 1k
rt4 trim4 0 1k

* the macro: core and gates
xcore vdd 0 trim0 trim1 trim2 trim3 trim4 ring_en clk_fast clk_slow hod_core
xctrl vdd_logic 0 rst_n start nsel0 nsel1 nsel2 clk_fast_gates clk_slow_gates ring_en
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13
+ ready ovf hod_ctrl_gates

* clocks into the gates through the ideal level restorer
aclock_in [clk_fast clk_slow] [clk_fast_digital clk_slow_digital] power_clock_in
.model power_clock_in adc_bridge in_low={vdd/2} in_high={vdd/2}
aclock_out [clk_fast_digital clk_slow_digital] [clk_fast_ideal clk_slow_ideal] power_clock_out
.model power_clock_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=0.1n t_fall=0.1n
rclock_fast clk_fast_ideal clk_fast_pin 1k
xclock_fast clk_fast_pin 0 0 vdd_logic vdd_logic clk_fast_gates sky130_fd_sc_hd__clkbuf_4
rclock_slow clk_slow_ideal clk_slow_pin 1k
xclock_slow clk_slow_pin 0 0 vdd_logic vdd_logic clk_slow_gates sky130_fd_sc_hd__clkbuf_4

* the clock buffers' input, Liberty tt_025C_1v80: 0.0021 pF, on the restorers
cclock_fast clk_fast 0 2.1f
cclock_slow clk_slow 0 2.1f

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
save v(vdd) v(vdd_logic) i(vdd) i(vlogic) v(ready) v(clk_fast) v(clk_slow)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
+ v(code8) v(code9) v(code10) v(code11) v(code12) v(code13)

* choose the integration method and the truncation tolerances
if gear_value > 0
  option method=gear
end
* ngspice sets trtol to 1 where XSPICE devices stand unless xtrtol says
* otherwise; the bridges stand here, so both take trtol.
option trtol=$&trtol_value xtrtol=$&trtol_value reltol=$&reltol_value

* run until 40 us past ready
stop when v(ready) > 1.2
tran $&first_step_value 3m 0 $&max_step_value
delete all
let until = time[length(time)-1] + 40u
stop when time > $&until
resume

* write supply power, clocks and code
let power = -v(vdd)*i(vdd) - v(vdd_logic)*i(vlogic)
let logic = -v(vdd_logic)*i(vlogic)
let ready = v(ready)
let clk_fast = v(clk_fast)
let clk_slow = v(clk_slow)
let bit = 0
while bit < 14
  let code$&bit = v(code$&bit)
  let bit = bit + 1
end
let time_points = length(time)
let max_step_ns = max_step_value * 1e9
let first_step_ns = first_step_value * 1e9
echo "max_step_ns = $&max_step_ns"
echo "first_step_ns = $&first_step_ns"
echo "gear = $&gear_value"
echo "trtol = $&trtol_value"
echo "reltol = $&reltol_value"
echo "time_points = $&time_points"
wrdata power.txt power logic ready clk_fast clk_slow code0 code1 code2 code3
+ code4 code5 code6 code7 code8 code9 code10 code11 code12 code13
.endc
.end
