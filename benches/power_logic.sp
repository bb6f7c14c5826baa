* Hodtherm power bench, logic part
* benches/power.tcl fills each placeholder and runs this deck after the analog part
* (benches/power_analog.sp) and the restorers' edge run
* (benches/power_edges.sp).
*
* The synthesised control (build/ctrl/hod_ctrl_gates.spice, made by `make
* all`) on the kit's cell transistors, on a supply of its own, vlogic, with
* its clock buffers sky130_fd_sc_hd__clkbuf_4, as benches/ctrl_gates.sp runs
* it. Each clock replays the whole-circuit run's clock edges, each at its
* time after start divided by the rate factor, as a ramp between the levels
* and with the 10-90% rise or fall time that the edge run measured on the
* restorer's output, through the output resistance of the restorer's output
* stage, with the core's wire load on the clock net: the conversion's edges
* come in the same number and order at a raised rate. Every corner of the
* replay is a breakpoint, so ngspice cannot step over a clock edge into the
* kit flops. As in the macro, the clocks run only while ring_en is high; when
* it falls they stand at the level the restorers stop at. ring_en carries
* the charge that the core's enable input took in the whole-circuit run, as
* a capacitor.
*
* Before start the clocks stand still, so the logic's static power is taken
* there; after ready they stand still again for the ready-high window. The
* logic's supply charge is integrated by fcharge into ccharge (1 F), with
* the integration that the circuit's own charges take, so that the energy
* does not depend on how finely a supply current spike was sampled.

* corner and kit cells
.include @HEADER@
.include @KIT_CELLS@
.include @ROOT@/build/ctrl/hod_ctrl_gates.spice

.option klu method=gear bypass=1

.param tstart=@START@

* supplies: logic and host
vlogic vdd_logic 0 pwl(0 0 1u {vdd})
vhost host 0 pwl(0 0 1u {vdd})

* host pins through 1 kOhm with 5 ns edges, N=8 (nsel = 0)
vrst rst_source 0 pwl(0 0 2u 0 2.005u {vdd})
rrst rst_source rst_n 1k
vstart start_source 0 pwl(0 0 {tstart} 0 {tstart+5n} {vdd})
rstart start_source start 1k
rn0 nsel0 0 1k
rn1 nsel1 0 1k
rn2 nsel2 0 1k

* the clocks at the raised rate, running while ring_en is high
@FAST_SOURCE@
@SLOW_SOURCE@
bclock_fast clock_fast 0 v = v(ring_en) > {vdd/2} ? v(free_fast) : @STOPPED_FAST@
bclock_slow clock_slow 0 v = v(ring_en) > {vdd/2} ? v(free_slow) : @STOPPED_SLOW@

* the restorers' output resistance, the core's wire loads and the clock
* buffers
rclock_fast clock_fast clk_fast @R_OUT@
rclock_slow clock_slow clk_slow @R_OUT@
@WIRE_FAST@
@WIRE_SLOW@
xclock_fast clk_fast 0 0 vdd_logic vdd_logic clk_fast_gates sky130_fd_sc_hd__clkbuf_4
xclock_slow clk_slow 0 0 vdd_logic vdd_logic clk_slow_gates sky130_fd_sc_hd__clkbuf_4

* the logic's supply charge
fcharge 0 charge vlogic 1
ccharge charge 0 1
rcharge charge 0 1e15

* the control on transistors
xctrl vdd_logic 0 rst_n start nsel0 nsel1 nsel2 clk_fast_gates clk_slow_gates ring_en
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13
+ ready ovf hod_ctrl_gates

* the core's enable input, from the whole-circuit run's charge
cring_en ring_en 0 @EN_LOAD@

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
save v(vdd_logic) i(vlogic) v(charge) v(ready) v(clk_fast) v(clk_slow)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
+ v(code8) v(code9) v(code10) v(code11) v(code12) v(code13)
tran @FIRST_STEP@ @STOP@ 0 @MAX_STEP@
let logic = -v(vdd_logic)*i(vlogic)
let charge = v(charge)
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
wrdata @POWER_TABLE@ logic charge clk_fast clk_slow
.endc
.end
