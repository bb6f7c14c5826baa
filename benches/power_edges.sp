* Hodtherm power bench, the restorers' clock edges
* benches/power.tcl fills each placeholder and runs this deck after the analog part
* (benches/power_analog.sp).
*
* The whole-circuit run takes each restorer's output edge inside one time
* step, so it cannot give the edge's shape. Here the two restorers
* (hod_restore as the sign-off netlist has it) run alone, each driven from
* ideal sources that replay its ring's two outputs as the whole-circuit run
* gave them, over about one and a half slow periods after the warm-up. Each
* output carries the core's wire load on its clock net and the input of a
* kit clock buffer sky130_fd_sc_hd__clkbuf_4, as in the macro; the buffers
* sit on a supply of their own, with their outputs open. The tolerances are
* tight and the step short, so that every edge is taken in many steps.
*
* A copy of the restorer's output stage (its transistors that drive OUT, as
* the sign-off netlist has them) is held with its input at each rail and its
* output at half the supply: half the supply over each current is the
* stage's output resistance while it switches, which the logic part puts
* between its clock edges and the clock buffers.

* corner, listed cells and kit cells
.include @HEADER@
.include @NETLIST@
.include @KIT_CELLS@

.option reltol=@RELTOL@ chgtol=@CHGTOL@ method=gear

* supplies: restorers and clock buffers
vrestore vdd_restore 0 {vdd}
vbuffer vdd_buffer 0 {vdd}

* the rings' outputs as the whole-circuit run gave them
@FAST_P@
@FAST_N@
@SLOW_P@
@SLOW_N@

* the restorer's output stage, for its output resistance
@STAGE_SUBCKT@
xresistance_n vdd_restore 0 vdd_restore held_n power_restore_stage
vheld_n held_n 0 {vdd/2}
xresistance_p vdd_restore 0 0 held_p power_restore_stage
vheld_p held_p 0 {vdd/2}

* the restorers and their loads
xrestore_fast vdd_restore 0 fast_p fast_n clk_fast hod_restore
xrestore_slow vdd_restore 0 slow_p slow_n clk_slow hod_restore
@WIRE_FAST@
@WIRE_SLOW@
xclock_fast clk_fast 0 0 vdd_buffer vdd_buffer clk_fast_gates sky130_fd_sc_hd__clkbuf_4
xclock_slow clk_slow 0 0 vdd_buffer vdd_buffer clk_slow_gates sky130_fd_sc_hd__clkbuf_4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let r_out_n = v(held_n) / abs(i(vheld_n))
let r_out_p = (v(vdd_restore) - v(held_p)) / abs(i(vheld_p))
echo "r_out_n = $&r_out_n"
echo "r_out_p = $&r_out_p"
save v(clk_fast) v(clk_slow)
tran @FIRST_STEP@ @STOP@ 0 @EDGE_STEP@
let clk_fast = v(clk_fast)
let clk_slow = v(clk_slow)
let time_points = length(time)
echo "time_points = $&time_points"
wrdata @TABLE@ clk_fast clk_slow
.endc
.end
