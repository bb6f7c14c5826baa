# Design notes

Each entry is a failure met while designing: what was seen, why, and what was
done. Figures name the bench, the corner and whether they come from the
schematic. Runs are `signoff sim signoff/hodtherm.toml BENCH --corner C`
unless another deck is named.

## Generator

**The k = 3 stack does not fit under 1.62 V at ss and 0 degC.** An exploration
deck with an ideal 30 nA into VR (three nfet_01v8 diodes of W/L 80 under
pfet_01v8 of W/L 80) gave VR = 1.90 V at ss and 0 degC, 1.76 V at tt and
0 degC (schematic). Wider or shorter nfet_01v8 moved VR by under 0.1 V, because
the body effect makes each upper diode repeat the one below it times n, so the
stack needs about 4.75 times the bottom VGS. Cause: the headroom target of the
plan (VR at most VDD - 0.15 V at ss, 0 degC, 1.62 V) assumed about 0.25 V a
diode. Fix: I_T was halved to about 16 nA (half a loop copy) so that tt keeps
0.14 V at 0 degC and 1.8 V (gen bench, tt: headroom 0.137 to 0.168 V over 30
samples). At ss_1v62 the headroom is 0.013 V (gen bench), so I_T leaves its
current-source region there. The row gen_headroom stays open. k = 2 would fit,
but the same exploration deck gave x of about 3.5 at ff against the cap of 3.3,
which the two-point curvature needs, so k stays 3.

**x with k = 3.** gen bench, schematic, fitted over 0, 35 and 70 degC:
x = 2.60 (tt), 2.46 (ss_1v62), 2.94 (ff_1v98), all under 3.3.

**Corners before the trim array was sized.** gen bench at the three corners,
word 10, run temperature: I2/I1 = 10.0 (tt, 27 degC), 6.6 (ss_1v62, 0 degC
run temperature overridden to 27 by the row), 15.1 (ff_1v98). The spread of
about x/÷ 1.5 matches the plan's x/÷ 1.6 (R2).

**First trim step too large.** With six units in M2 the trim bench gave a first
step of 4.9% at tt and 10 degC (schematic). Cause: the measured beta of rho
against R is 0.31, not 0.2. Fix: nine units in M2, first step 3.26% (trim
bench, tt, 10 degC), largest step 3.41% at any corner and temperature.

**Mirror replica in triode at 0 degC.** The I2 replica gave 11.6 nA against
15.0 nA in branch 2 at tt and 0 degC. Cause: the W=2 L=8 PMOS diode above it
needed about 0.8 V, leaving the replica's top device under 0.1 V of VDS. Fix:
W=10 L=2 PMOS in the mirrors (VSG about 0.6 V); the copy is now within 4% at
0, 35 and 70 degC.

**Start-up leakage.** The start-up kick (W=0.42 L=2 nfet, gate on a node held
low by a loop copy) leaks 0.25% of I1 at ff_1v98 and 70 degC (startup bench),
against the plan's 0.1%. The start-up error rows are met, so this stays a note.

## Benches

**A supply ramp makes the operating point dead.** The start-up bench first
found I1 = 0 in its operating point. Cause: ngspice takes the PWL supply at
t = 0, which is 0 V. Fix: a parameter holds the supply at its final value for
the operating point, and the same circuit, with the same mismatch, is reset
for the ramp.

**A parameter named ln.** A deck parameter `ln` broke every MOS model line,
which use `ln()`. Parameters now have whole-word names.

**Results lost between analyses.** Vectors made with `let` belong to the plot
of their analysis, so a ratio computed after one `tran` was gone after the
next. Values that must survive are kept in `set` variables or printed at once.

**A stop condition that stays armed.** `stop when v(ready) > 1.2` paused the
convert bench again at every step after `resume`, so no data past ready was
written. Fix: `delete all` before the second stop.

**A restarted co-simulation.** A span deck that ran its second conversion
after `reset` and a new temperature lost the Icarus process ("mismatched
XSPICE/co-simulator input counts: 7/0"). Fix: the span bench runs each
temperature in its own ngspice process through the trim search's converter.

**Kit cells and listed cells of a command bench.** The trim-search bench first
stopped with "the sign-off netlist lacks hod_trim, hod_mirror, hod_ring2,
hod_ring8, hod_restore". Cause: a command bench's netlist holds only the cells
named in its `cell` key. Fix: both command benches name all six leaf cells, and
the bench copies the two kit cells it needs from the kit's library into its
run folder.

**A resume after a finished transient runs it again.** ngspice restarts an
analysis that has already reached its stop time, so the trim-search deck
resumes only when the transient ended before its stop time. The convert bench
still resumes unconditionally, which doubles the time of a conversion whose
ready never rises before the judge fails it.

**Code bits judged against 1.8 V.** The judge reads a bit as 1 only at 90% of
its swing, so a bit at 1.62 V would sit on the threshold. The trim-search and
span benches pass the corner's supply as the swing. The convert bench runs at
tt only.

**Two power figures at tt.** The power bench gave 2.37 uW during conversion
with the logic on the macro's supply, and 3.34 uW (logic 2.28 uW) once the
logic had a supply of its own, with the same circuit otherwise. The cause of
the difference has not been found yet. The larger figure stands in the
README, and both are under the 10 uW limit. The logic share is above the
plan's 1.5 uW budget.

## Rings and restorers

Runs of the ring bench (benches/ring.sp) in a scratch configuration, with
30 nA and 5 nA into W=2 L=4 reference units at every corner, schematic.

**The idle hold drew 13 uA.** With EN low, ring2 drew 13.3 uA at tt. Cause:
only the last stage held a node low, so the unheld first stage floated both
outputs high and turned on both NMOS of the last pair. Fix: every stage holds
one node low with that node's loads cut from VDD, in the pattern of a ring
whose last stage is about to switch. Idle is now 0.04 nA (ring2) and 0.15 nA
(ring8) at tt.

**The two-stage ring rang down with a cross pair 1.2 times the diodes.** At tt
ring2 settled within 2 us into a 40 to 50 mV cycle near 1.0 V with no output
edges, for cross-to-diode ratios from 1.2 to 4 at equal L. Cause: the latch
lets go after tens of millivolts, so with two stages the reversal arrives
before the falling node has settled. Fix: diode 0.42/2 and cross pair 0.84/0.5
(8 times the diode's W/L), full swing at every corner and crossing. Ring8 ran
at 1.2 times, and uses the same cell so that both rings share one cell kind.

**lvt loads failed at ss and ff.** lvt diodes swing from 0.21 V (ff) to
0.57 V (ss) at 30 nA, so the cell's regime changes across corners. The loads
stay pfet_01v8.

**The restorer missed edges at ss.** Its single-ended node swung only 0.6 to
1.6 V at ss_1v62 and 13 fast edges were lost. Cause: a VBR-biased first
inverter loaded it with about 14 fF against twice the ring's tail current.
Fix: a smaller sense PMOS and an L=0.5 first inverter without the VBR foot.
No edge is lost at any corner or crossing, and VBR is no longer used by the
restorer. The mirror still drives VBR into its reference diode, which costs
about 0.03 uW.

**One tail unit was too slow.** f_fast was 0.69 MHz and f_slow 35 kHz at tt.
Fix: two tail units in every stage of both rings. With the mirrors of the
core (VB1 = 4 I1, VB2 = 2 I2) the convert bench at tt gives f_fast 1.24 MHz and
f_slow 86.6 kHz.

## Measurement code

**Slow bus read.** Reading 14 bits of a 100,000-row table took 7.3 s. Cause:
the time column was checked again for every bit and each sample found by a
linear scan. Fix: the interval is found once by bisection and only the two
samples around the read time are parsed (0.30 s).

**Tcl numbers.** `expr {double("010")}` gives 8.0, and `string is double`
accepts 0x10, nan and inf. Every value is now matched against a decimal
pattern and converted with `scan %f`.

**Neighbour step of the trim search.** The search used to step from the
successive approximation's final bracket to nearer neighbours only, so it
stopped at a local minimum of |code - target| and could end farther off than
a word it had already read. On an array whose bit 2 is 30 % strong and bit 3
40 % weak (words 4 to 7 above word 8), a target of 182 ended on word 4, 4
counts off, after reading word 8 at 2 counts (tests/tcl/trim.test, carry-2).
The search now starts its neighbour step from the nearest of every word it
has read, reads both neighbours of that word, and repeats until no reading is
nearer. Of equal distances it keeps the lower word, in whatever order the
readings came. It returns the nearest word it read, not always the nearest of
all 32: on the same uneven curve a target of 226 ends on word 24, 1 count off,
and never reads word 20, which holds 226. The error stays well inside the
specification's 8 counts.

## Control logic

**Icarus misreads $isunknown of a concatenation.** The idle check
`!$isunknown({ring_en, code, ready, ovf})` failed in tests/rtl/hod_ctrl_tb.sv
although every bit printed 0. Icarus 13 returns 1 for $isunknown of a
concatenation of known signals. The testbench reduces with XOR instead.

**A ripple counter in one vector trips Verilator.** Each bit of one vector
written by its own clocked block gave MULTIDRIVEN and SYNCASYNCNET. Each stage
of rtl/hod_ripple_counter.sv now sits in its own generate block.

**`cell` is a keyword.** read_slang refused a kit clock-gate instance named
`cell`. It is named `kit_gate` now.

**The gate-level bench was too slow at a 5 ns step.** ngspice caps the step at
TSTEP, so `tran 5n 300u` forced 60,000 points on about 3,000 kit transistors,
and expanding the 155 kit cells alone takes about 50 s. A larger TSTEP
leaves the edges to the truncation-error control.

**Logic supply current depended on the integration method.** Over the same
2 us of clocking the average logic current read 205 to 361 nA between trap,
gear and tolerances, because the charge of each edge (40 to 130 fC) is not
resolved at the default tolerances. These runs also suffered from the
stepping fault below, so they are no reference.


### Kit flops on transistors

**Kit flops step over clock edges.** With coarse time steps ngspice stepped
over a clock edge, so kit flops captured on the wrong edge or the reset
synchroniser misbehaved (logic bench benches/ctrl_gates.sp, tt). Fix in that
bench: clock edges of 0.1 ns and `tran 10p STOP 0 100n`. There it reads code
229 at 2 MHz and 70 kHz, N=8, and 0.584 uW of logic power. The power bench
still runs `tran 10n 3m`, so its logic share of 2.28 uW may come from this
fault. A trial copy of the power bench with `tran 10p 3m 0 100n` (tt,
schematic) gave 7.27 uW in all and 5.62 uW of logic, against 3.34 and 2.28 uW
with the bench as committed. In the whole circuit the clocks come from the
restorers, so their edges are no breakpoints and the step does not restart at
them. The logic power on transistors is therefore not settled. Every figure
is under the 10 uW limit, but the power row is not trusted until the stepping
and the restorer's clock edge into the kit flops are resolved and the bench
checks the code that the gates count.

## Generator layout

layout/hod_gen.tcl, built by `make layout`. Figures are from
`signoff run signoff/hod_gen.toml` and from `signoff sim signoff/hodtherm.toml
BENCH --corner tt`, with `--schematic` for the schematic figures.

**Multi-finger devices came out eight times too wide.** The first draw had
hundreds of overlap and spacing errors around the loop devices. Cause: the
kit's generators take w per finger, and w = 16, nf = 8 drew eight 16 um
fingers. Fix: the script passes the finger width (w = 2, nf = 8).

**A gate wire on the middle strip.** Metal1 spacing errors at the gates of the
eight-finger and two-finger devices. Cause: the gate was tied at the device's
centre, which for an even finger count is a source/drain strip between two
fingers' gate contacts. Fix: the gate is tied at the middle finger
(gate_x in layout/draw.tcl), and a metal1 bar joins every finger's contact
(gate_bar).

**Tap straps and n-well ends.** A strap's metal2 pad stood 0.03 um from a
gate track (met2.2), and the tap strips ran to the n-well's edge (diff/tap.10).
Fix: the N-row tap moved 0.3 um up, and both wells reach 0.5 um past their
strips.

**LU.2 in sign-off, not in `make layout`.** The script's own DRC was clean, but
sign-off's Magic run of the full rules found 72 places where the 40 um stack
fingers lay more than 15 um from a substrate tap. Fix: upright tap strips at
both ends of the stack row and one in its middle, between the mirrored halves.

**LVS lost a net while the drawing was under way.** The schematic gained the
switch xmts between xmpt and VR (net tsw), and LVS reported tsw unmatched.
Fix: the switch is drawn beside xmpt.

**Benches could not find the branch currents.** The extracted netlist
numbers its devices afresh (X0, X1 and so on) and splits each diode into five
fingers, so @m.xgen.xn1c... no longer exists once the layout key is set. Fix:
benches name a device by its schematic instance (@ID(xgen.xn1c)@) and
benches/probed.tcl sums every device of the simulated netlist with the same
model, gate, body and drain-source pair (lib/hod_probe.tcl, tests in
tests/tcl/probe.test). Fingers drawn with drain and source swapped read
positive in ngspice, so every finger adds: gen_ratio gives I1 = 2.208 nA
extracted against 2.271 nA on the schematic.

**Start-up misses with the drawn generator.** startup bench at tt, 0 degC:
I1 is 6.90% over its final value at 100 us and I2 2.20% (extracted hod_gen),
against 0.95% and 0.16% on the schematic. The extracted VR net carries 0.196 pF
to VSS, most of it the n-well of the branch PMOS, which sits at VR. The fix is
open (rows startup_i1 and startup_i2 in signoff/pending).
