* Hodtherm trim search conversion at word @WORD@
* The trim pins hold word @FROM@ until @CHANGE@ s, then word @WORD@.
* benches/trimsearch.tcl fills each placeholder and runs one copy per trim word.
* The macro starts from its operating point with the supply and the trim pins
* steady, the rings stopped and the logic in reset, instead of a supply ramp
* and 80 us of settling: no row of a conversion judges the start-up (the
* startup bench does). The table holds the currents I1 and I2 as well, so
* that the bench can refuse a run whose operating point (the table's first
* row) was not the live state.

* corner, listed cells and kit cells
.include @HEADER@
.include @NETLIST@
.include @KIT_CELLS@

* levels above the leaf cells
.include @ROOT@/spice/hod_core.spice
.include @ROOT@/spice/hod_ctrl_cosim.spice
.include @ROOT@/spice/hodtherm.spice
.model hod_ctrl_rtl d_cosim simulation="ivlng"
+ sim_args=["@ROOT@/build/ctrl/hod_ctrl.vvp"] delay=300p

* solver settings
* ngspice lowers trtol to 1 wherever XSPICE devices stand, here the logic's
* bridges, although the analog rings set the step. KLU and trtol 7 took a tt
* conversion at word 8 from 3.5 to 2.4 min on one thread, and moved
* N T_slow/T_fast by 0.03 counts (design notes, "Conversion run time").
.option klu xtrtol=7

.param word=@WORD@ from=@FROM@ tchange=@CHANGE@ nsel=@NSEL@ tstart=@START@ trelease=@RELEASE@

* supply, steady from the operating point on
vdd vdd 0 {vdd}

* host pins through 1 kOhm with 5 ns edges; reset held until trelease
vrst rst_source 0 pwl(0 0 {trelease} 0 {trelease+5n} {vdd})
rrst rst_source rst_n 1k
vstart start_source 0 pwl(0 0 {tstart} 0 {tstart+5n} {vdd})
rstart start_source start 1k
vn0 n0 0 {vdd*(nsel%2)}
rn0 n0 nsel0 1k
vn1 n1 0 {vdd*(floor(nsel/2)%2)}
rn1 n1 nsel1 1k
vn2 n2 0 {vdd*(floor(nsel/4)%2)}
rn2 n2 nsel2 1k
vt0 w0 0 pwl(0 {vdd*(from%2)} {tchange} {vdd*(from%2)} {tchange+5n} {vdd*(word%2)})
rt0 w0 trim0 1k
vt1 w1 0 pwl(0 {vdd*(floor(from/2)%2)} {tchange} {vdd*(floor(from/2)%2)} {tchange+5n} {vdd*(floor(word/2)%2)})
rt1 w1 trim1 1k
vt2 w2 0 pwl(0 {vdd*(floor(from/4)%2)} {tchange} {vdd*(floor(from/4)%2)} {tchange+5n} {vdd*(floor(word/4)%2)})
rt2 w2 trim2 1k
vt3 w3 0 pwl(0 {vdd*(floor(from/8)%2)} {tchange} {vdd*(floor(from/8)%2)} {tchange+5n} {vdd*(floor(word/8)%2)})
rt3 w3 trim3 1k
vt4 w4 0 pwl(0 {vdd*(floor(from/16)%2)} {tchange} {vdd*(floor(from/16)%2)} {tchange+5n} {vdd*(floor(word/16)%2)})
rt4 w4 trim4 1k

* the macro
xdut vdd 0 rst_n start nsel0 nsel1 nsel2 trim0 trim1 trim2 trim3 trim4
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13
+ ready ovf hodtherm

* host inputs as load
xready_load ready 0 0 vdd vdd ready_host sky130_fd_sc_hd__inv_1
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
set temp = @TEMP@
set wr_singlescale
set wr_vecnames
save v(xdut.clk_fast) v(xdut.clk_slow) v(ready) v(ovf) v(code0) v(code1) v(code2) v(code3)
+ v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11)
+ v(code12) v(code13)
save @CURRENTS@

* run until 2 us past ready
* A resume after a finished transient starts it again from zero, so it is
* skipped when ready never rose and the judge reports the missing ready.
stop when v(ready) > 1.2
tran 10n @STOP@
let last = time[length(time)-1]
if last < @STOP@ - 1u
  delete all
  let until = last + 2u
  stop when time > $&until
  resume
end

* write what the judge reads
let clk_fast = v(xdut.clk_fast)
let clk_slow = v(xdut.clk_slow)
let ready = v(ready)
let ovf = v(ovf)
let i1 = @BRANCH_ONE@
let i2 = @BRANCH_TWO@
let bit = 0
while bit < 14
  let code$&bit = v(code$&bit)
  let bit = bit + 1
end
wrdata @TABLE@ clk_fast clk_slow ready code0 code1 code2 code3 code4 code5
+ code6 code7 code8 code9 code10 code11 code12 code13 ovf i1 i2

.endc
.end
