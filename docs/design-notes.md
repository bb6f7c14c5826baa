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
