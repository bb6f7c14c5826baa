* Hodtherm supply bench
* The core from generator to restorers at the corner's supply, at 1.62 V and
* at 1.98 V, rings enabled through a kit buffer, clocks loaded by kit
* inverters. The post script takes the period ratio of the two clocks at each
* supply and the largest change over the range.
* Each supply starts from its own operating point, with the rings stopped,
* instead of a supply ramp: the row judges the settled circuit, and the
* startup bench judges the start-up. The branch currents I1 and I2 of that
* operating point (each table's first row) and of the run's end are written
* with the clocks, so that the post script can refuse a run whose operating
* point was not the live state.
* benches/probed.tcl fills the probes, since the drawn generator's devices
* are renumbered by extraction.

* solver
* KLU: 6 min 41 s for the three runs at tt against 7 min 45 s, move 0.912%
* against 0.917% (design notes, "Conversion run time").
.option klu

.param vsup={vdd} word=14 tenable=2u tstop=250u
.csparam tstop_value={tstop}

* supply and enable
vdd vdd 0 {vsup}
ven en_source 0 pwl(0 0 {tenable} 0 {tenable+5n} {vsup})
ren en_source en_in 1k
xen en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_1

* nominal trim word through 1 kOhm
vt0 w0 0 {vsup*(word%2)}
rt0 w0 trim0 1k
vt1 w1 0 {vsup*(floor(word/2)%2)}
rt1 w1 trim1 1k
vt2 w2 0 {vsup*(floor(word/4)%2)}
rt2 w2 trim2 1k
vt3 w3 0 {vsup*(floor(word/8)%2)}
rt3 w3 trim3 1k
vt4 w4 0 {vsup*(floor(word/16)%2)}
rt4 w4 trim4 1k

* the core and its logic load
xcore vdd 0 trim0 trim1 trim2 trim3 trim4 en clk_fast clk_slow hod_core
xfast_load clk_fast 0 0 vdd vdd fast_logic sky130_fd_sc_hd__inv_1
xslow_load clk_slow 0 0 vdd vdd slow_logic sky130_fd_sc_hd__inv_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk_fast) v(clk_slow) v(vdd) @SAVE(xcore.xgen.xn1c)@ @SAVE(xcore.xgen.xn2c)@

* the corner's own supply
tran 10n $&tstop_value
let clk_fast = v(clk_fast)
let clk_slow = v(clk_slow)
let i1 = @ID(xcore.xgen.xn1c)@
let i2 = @ID(xcore.xgen.xn2c)@
wrdata supply_corner.txt clk_fast clk_slow i1 i2

let vcorner = v(vdd)[length(v(vdd)) - 1]
let same_low = abs(vcorner - 1.62) lt 1m
let same_high = abs(vcorner - 1.98) lt 1m

* low end of the supply range
* At a corner whose own supply is 1.62 V the run above is this run, so its
* tables are written again rather than simulated twice.
if same_low
  wrdata supply_low.txt clk_fast clk_slow i1 i2
else
  alterparam vsup = 1.62
  reset
  tran 10n $&tstop_value
  let clk_fast = v(clk_fast)
  let clk_slow = v(clk_slow)
  let i1 = @ID(xcore.xgen.xn1c)@
  let i2 = @ID(xcore.xgen.xn2c)@
  wrdata supply_low.txt clk_fast clk_slow i1 i2
end

* high end, likewise at a corner whose own supply is 1.98 V
if tran1.same_high
  setplot tran1
  wrdata supply_high.txt clk_fast clk_slow i1 i2
else
  alterparam vsup = 1.98
  reset
  tran 10n $&tstop_value
  let clk_fast = v(clk_fast)
  let clk_slow = v(clk_slow)
  let i1 = @ID(xcore.xgen.xn1c)@
  let i2 = @ID(xcore.xgen.xn2c)@
  wrdata supply_high.txt clk_fast clk_slow i1 i2
end
.endc
.end
