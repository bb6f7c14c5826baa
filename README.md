# Hodtherm

Hodtherm is a self-referenced temperature-to-digital hard macro for a SKY130
microcontroller. It runs from the 1.8 V domain (1.62 to 1.98 V), needs no
reference clock, and is specified to read die temperature within ±2.0 °C over
0 to 70 °C after a two-point trim, at under 10 µW.

Two subthreshold branches share one top node VR fed by a supply-independent
current. They differ only in their upper PMOS (pfet_01v8 against
pfet_01v8_lvt), and each stands on three diode-connected nfet_01v8, so that

    ln(I2/I1) = beta ln R + dVth / ((n_p + 3 n_n) V_T)

falls with temperature ("Design of CMOS based Temperature Sensor", chapter
II.I). I2 starves a two-stage differential ring and I1 an eight-stage ring of
the same cell. The control logic counts fast-ring edges during N slow-ring
periods, so the code is N f_fast / f_slow. A 5-bit word trims the ratio
from both sides: bit k adds 2^k lvt units beside the lvt PMOS and takes 2^k
svt units off the svt PMOS.

## Block diagram

    VDD ┬─ hod_gen: bias loop, start-up, stack charger ─I_T─> VR ┬─ pfet_01v8 ∥ hod_trim svt ──X1── 3 nfet diodes ─ VSS
        │                                                        └─ pfet_01v8_lvt ∥ hod_trim lvt ──X2── 3 nfet diodes ─ VSS
        │  trim[4:0] ─> hod_trim
        │  hod_mirror: replicas of X1 and X2 -> VB1 (3 I1), VB2 (4 I2)
        │  hod_ring2: 2 stages on VB2 ─> hod_restore ─> clk_fast ┐
        │  hod_ring8: 8 stages on VB1 ─> hod_restore ─> clk_slow ┤
        │  hod_ctrl (SystemVerilog): ring_en, counters, code, ready, ovf <┘
    VSS ┘

| block | file | ports |
|---|---|---|
| hod_gen | spice/hod_gen.spice | VDD VSS VR X1 X2 |
| hod_trim | spice/hod_trim.spice | VDD VSS VR X1 X2 T0..T4 |
| hod_mirror | spice/hod_mirror.spice | VDD VSS X1 X2 VB1 VB2 |
| hod_ring2 | spice/hod_ring2.spice | VDD VSS VB2 EN OP ON |
| hod_ring8 | spice/hod_ring8.spice | VDD VSS VB1 EN OP ON |
| hod_restore | spice/hod_restore.spice | VDD VSS INP INN OUT |
| hod_core | spice/hod_core.spice | VDD VSS T0..T4 EN CLK_FAST CLK_SLOW |
| hod_ctrl | rtl/hod_ctrl.sv | rst_n start nsel[2:0] clk_fast clk_slow ring_en code[13:0] ready ovf |
| hodtherm | spice/hodtherm.spice | VDD VSS rst_n start nsel0..2 trim0..4 code0..13 ready ovf |

## Results

hod_gen, hod_trim, hod_ring2 and hod_ring8 are drawn in Magic (layout/, built
by `make layout`, below) and every bench simulates their extracted layout;
hod_mirror, hod_restore and the wiring between blocks are still schematic, and
the logic runs in Icarus through ngspice's d_cosim (or on the kit's cell
transistors in the power bench). "Extracted" below means that netlist;
"schematic" means every block from its schematic. Each figure names its run,
`signoff sim signoff/hodtherm.toml BENCH --corner C`, at the row's own
temperatures unless one is named. The full table, every row at every corner,
is written by `signoff run` to build/signoff/hodtherm/report.json on each CI
run.

| figure | value | limit | netlist, run |
|---|---|---|---|
| N=8 code at 27 degC against N T_slow/T_fast | 207 against 206.87 (0.13 counts), ready 313.5 us after start | 1 count | extracted, convert, tt, whole sign-off run of af38ced |
| clock frequencies at 27 degC | f_fast 1.123 MHz, f_slow 43.5 kHz | f_fast under 1.3 MHz (plan) | extracted, convert, tt |
| N=8 span, 0 to 70 degC | 114 (tt), 70 (ss_1v62), 190 (ff_1v98) counts | 40 (plan: 60) | extracted, span, whole sign-off run of af38ced |
| N=8 code at 0 degC at ff_1v98, times 32 | 389, so about 12,448 (an estimate of the N=256 code, not the model's code_fits row) | 14,000 | extracted, span, ff_1v98 |
| trim search at 10 degC, N=8 code against the target 215 | 0 counts (tt), 1 count (ss_1v62); 41 counts at ff_1v98 (saturated at word 0, code 256), missed; 5 conversions in 2 rounds at tt and at ss_1v62, 3 at ff_1v98 | 8 counts | extracted, trimsearch, whole sign-off run of af38ced and `signoff sim ... trimsearch --corner ff_1v98` |
| N=8 code after a word change from 31 to 0 and the procedure's 250 us, against a fresh start, 10 degC | 0 counts at every corner | 1 count | extracted, trimsearch (its settle case), whole sign-off run of af38ced |
| conversion power, 27 degC, 1.8 V | 1.638 uW (core 1.285, logic 0.353), codes within 0.17 counts of their clocks (whole sign-off run of af38ced, the bench 12.2 minutes); at the committed 20 ns step 1.638 uW and at 10 ns 1.625 uW, 0.82% apart, both runs counting within one count (make power-convergence on af38ced, doc/power-convergence.md) | 10 uW | extracted core and logic on the kit's cell transistors in parts (benches/power.tcl), tt, whole sign-off run of af38ced and make power-convergence |
| idle and ready-high power | 0.26 uW and 0.25 uW | 10 uW | extracted, power, tt, the same runs |
| sigma of I2/I1, 30 seeds, 27 degC | 0.86% at each corner | 3% | extracted, gen |
| x at 35 degC | 2.53 (tt), 2.11 (ss_1v62), 2.99 (ff_1v98) | 3.3 | extracted, gen |
| headroom VDD - VR, least over 0 to 70 degC | 0.36 V (tt), 0.071 V (ss_1v62, missed), 0.65 V (ff_1v98) | 0.15 V | extracted, gen |
| I2/I1 at word 14, 10 degC | 8.01 (tt), 5.16 (ss_1v62), 12.36 (ff_1v98) | | extracted, trim |
| trim reach at 10 degC | tt 28.3% and 27.7%, ss_1v62 -17.9% (high, missed), ff_1v98 -16.5% (low, missed) | 0% | extracted, trim |
| largest trim step, 0 and 70 degC | 3.54% (ff_1v98, 0 degC) | 4% | extracted, trim |
| off trim units' leakage, word 0 or 31, ff_1v98, 70 degC | 0.083% of the branch | 0.5% | extracted, trim |
| smallest step across the carries 7/8, 15/16 and 23/24, 30 seeds, 10 degC | 0.62% (tt) | above 0% | extracted, trim_carries, tt |
| period ratio move, 1.62 to 1.98 V, 27 degC, each supply from its operating point | 0.94% (tt), 1.48% (ss_1v62, missed), 0.70% (ff_1v98) | 1.2% | extracted, supply, whole sign-off run of af38ced |
| start-up error at 100 us, 0 and 70 degC | up to 73% (I1, ss_1v62, 0 degC), missed; 0.99% or less on the schematic | 1% | extracted, startup |
| I1 of the live operating point | 1.25 nA or more | 0.3 nA | extracted, startup |
| error after the two-point trim, N=256, 0 to 70 degC | 1.16 degC (tt), 0.53 degC (ss_1v62), 1.52 degC (ff_1v98) | 2.0 degC (stretch 1.0) | model, model, whole sign-off run of af38ced |
| N=256 code at 0 degC after trim | 7,567 (tt), 7,441 (ss_1v62), 9,160 (ff_1v98) | 16,383 | model, model, whole sign-off run of af38ced |
| model's N=8 code against the transistors, 0/35/70 degC | 0.38% (tt), 0.90% (ss_1v62), 0.77% (ff_1v98) | 2% | model against extracted, agree, whole sign-off run of af38ced |
| logic bench around the model, Icarus and Verilator | 0 failures of 277 checks in each simulator, 18 more in the overflow case; 0 unknown outputs after reset (212 checks) | 0 | model (tt parameters), logic |
| control logic through the kit's OpenROAD flow | 0 violations; worst setup slack 7.63 ns (slow), worst hold slack 0.15 ns (fast), 5% derate | 0, at least 0 ns | routed layout with the flow's extracted parasitics, flow, whole sign-off run of af38ced |
| calibration's fixed point against the exact line | at most 0.0037 degC (bound 0.0042 degC) | | tests/tcl/calibration.test, a known curve |
| drawn blocks alone | hod_gen I2/I1 6.846 at word 14 (schematic 6.830); ring and array rows in their configurations | | extracted, signoff run signoff/hod_*.toml |

Rows that are not met yet, and parts not built yet, are listed with their
reasons in signoff/pending. The stretch row error_two_point_stretch is
printed and gates nothing, so it is not on that list. doc/datasheet.md is
the user guide: pins, conversion, trim and calibration, and the
characteristics with their sources.

![The drawn blocks: hod_ring2, hod_ring8, hod_trim and hod_gen](doc/layout.png)

doc/layout.png is made by `make layout-png` (scripts/layout_png.py) from the
GDS that `make layout` draws.

## Getting started

You need the tools of this machine kind (ngspice 45 with XSPICE and Icarus
co-simulation, Icarus Verilog, Yosys, Magic, Netgen, KLayout's Python module
as $PYTHON_EXE, Tcl 8.6) and the sky130A kit under $PDK_ROOT. The project
also needs `signoff`, the sign-off command installed on the machine: only its
last line SIGNOFF PASS means signed off. Today it ends SIGNOFF OPEN, because
the rows in signoff/pending are still open.

Draw the four blocks (GDS and Magic's own DRC into build/layout):

    make layout

Run one conversion at typical (N=8, 27 °C, nominal trim word):

    make convert

Run the tests (the project's own tests, then `signoff run` on every
configuration in signoff/, one for each drawn block and the macro's, each
with five bench runs at once). From a clean clone of 32c046a, `.ci/run`
took 22 minutes (1312 s) on 8 cores of this machine, with nothing else
running: tests, build and the drawn blocks' configurations 2.2 minutes, the
macro's rows 18.5 (1110 s) and its three planted faults 1.2 (73 s, all
caught; the fourth planted fault, in hod_trim's own configuration, was
caught too). It ended SIGNOFF OPEN on the seven rows of signoff/pending and
no other. No bench run at one corner took over 15 minutes; its five longest,
from their folders' file times (minutes):

| bench | corner | minutes | started at minute |
|---|---|---|---|
| power | tt | 10.3 | 2.2 |
| trimsearch | ff_1v98 | 9.9 | 2.2 |
| agree | tt | 8.8 | 2.2 |
| trimsearch | tt | 7.9 | 2.2 |
| trimsearch | ss_1v62 | 7.0 | 2.2 |

The table of results above quotes the clean-clone run of af38ced (26
minutes, the same seven rows missed); the run of 32c046a came after a
clean-up of repeated reading code.

    make test

Runs outside CI each end in signoff's own verdict. `make crossings` runs
`signoff run runs/crossings.toml`: the gen, trim, startup and supply benches
at four crossings of the specification's ranges, and copies signoff's output
and table into doc/crossings.md (441 s on 3 cores). `make trim-mismatch`
runs `signoff run runs/trim_mismatch.toml`: the 32-word trim bench in 100
fixed-seed mismatch samples at tt, 10 °C, into doc/trim-mismatch.md. Both
configurations share the cells and benches of signoff/hodtherm.benches.toml
with the sign-off configuration, and their rows repeat the limits of the
rows of the same names, each naming its source; `JOBS=` sets the cores.
`make power-convergence` runs the power bench at its committed step and at
half of it and writes doc/power-convergence.md. `make datasheet-plots` draws
the datasheet's plots with gnuplot (Debian's gnuplot-nox) from the model and
trim benches of one run (`PLOT_RUNS=`, by default the last `signoff run`).

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one subcircuit a block, with the reason for each size beside the device |
| layout/ | Magic Tcl scripts that draw hod_gen, hod_trim, hod_ring2 and hod_ring8 from the kit's device generators, and their shared drawing helpers |
| mk/ | make rules for the logic, its bench and flow, the model and the layouts |
| rtl/ | the control logic and its co-simulation top |
| model/ | the real-number model (hod_model.sv) and its one-conversion host, for Icarus and Verilator |
| flow/ | the OpenROAD flow's configuration and SDC for the control logic |
| benches/ | ngspice decks and their post scripts |
| lib/ | measurement procedures used by the benches and their post scripts |
| scripts/ | logic build scripts, the record of a run outside CI, the power convergence run and the plots |
| runs/ | configurations of the runs outside CI, each judged by `signoff run` |
| trim/ | the production trim and calibration procedure |
| tests/ | the project's own tests (`tclsh tests/run.tcl`) and their inputs |
| signoff/ | the configurations (the macro, and one for each drawn block), the macro's cells and benches, the locked limits and the pending list |
| doc/ | design notes, the review table, the crossings and trim-mismatch records, the layout picture |
