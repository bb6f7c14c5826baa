Design review
=============

The plan was reviewed twice: before circuit work (R1 to R9, and P1 to P4 from
a second reading of the plan), and after the first cut (C1 to C9, "Hodtherm
design review of the architecture", Second round). Each case below was worked
through the plan and then checked with the shortest simulation that shows it.
The table keeps every case, its fix or the reason for none, and the test or
run that covers it with its result today. Severity is high where a limit of
the specification or the macro's function is lost, medium where a budget is
lost.

Runs are ``signoff sim signoff/hodtherm.toml BENCH --corner C`` unless
another command is named. "Extracted" means that hod_gen, hod_trim, hod_ring2
and hod_ring8 are simulated from their drawn layouts (the layout keys of
signoff/hodtherm.toml), with hod_mirror and hod_restore from their
schematics; "schematic" means every block from its schematic. Rows that are
not met are listed with their figures in signoff/pending, which CI prints.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by, and the result today
   * - R1
     - dVth between pfet_01v8 and pfet_01v8_lvt is 0.42 to 0.57 V, so one
       nfet_01v8 a branch gives x near 4.8 and a two-point curvature of
       about 2.8 degC.
     - high
     - Each branch stands on three diode-connected nfet_01v8.
     - gen bench, rows gen_x and gen_headroom. Extracted: x = 2.53 (tt),
       2.11 (ss_1v62), 2.99 (ff_1v98), met; headroom see C1.
   * - R2
     - The lvt PMOS moves about 90 mV at ss and ff, the svt PMOS about
       10 mV, so the ratio spreads by about x/÷ 1.5 and no 5-bit array with
       steps of 4% spans it plus 3 sigma.
     - high
     - k = 3 shrinks the spread; the reach rows stay open with three
       recorded attempts (C3).
     - trim and trimsearch benches at every corner; see C3.
   * - R3
     - A starved stage with only cross-coupled loads latches, so neither
       ring would oscillate.
     - high
     - Symmetric load (diode PMOS with a cross-coupled pair); every stage
       holds one node low with its loads cut from VDD while idle.
     - configurations signoff/hod_ring2.toml and signoff/hod_ring8.toml
       (drawn rings, extracted, from idle at three corners); convert and
       span benches start the rings from idle. Convert at tt, extracted:
       met (see C2).
   * - R4
     - 19 flops clocked at 7.5 MHz cost about 6.7 uW of logic.
     - medium
     - f_fast near 1 MHz, only the window synchroniser sees clk_fast
       outside the window, ripple counter behind a clock gate.
     - power bench; see C4.
   * - R5
     - Devices of 10 um2 give a ratio sigma near 6%, and trim units of
       0.6 um2 break monotonicity at the 15/16 carry.
     - high
     - Branch devices of 100 um2 (each nfet diode) and 55 um2 (M1), lvt
       units of 5.8 um2.
     - row ratio_sigma (30 seeds): 0.86% at each corner, extracted. Row
       trim_carries (30 seeds, 10 degC): smallest carry step 0.62% at tt,
       extracted; the 32-word sweep in 100 mismatch samples at tt, 10 degC
       (`make trim-mismatch`, signoff run, doc/trim-mismatch.md): largest
       step 5.11% in sample 71, 6 of 100 samples over the 4% of trim_step,
       missed and listed; smallest step above 0% in every sample.
   * - R6
     - rho follows R to the power beta, so the first trim step is the
       largest.
     - medium
     - The complementary arrays make both end steps the largest and hold
       them under 4% (C6).
     - row trim_step at 0 and 70 degC: largest step 3.54% (ff_1v98,
       0 degC), extracted.
   * - R7
     - A hot insertion taken first reads at whatever word the pins hold.
     - medium
     - Readings carry their word and a pair at different words is refused;
       a hot insertion taken first reads all 32 words and keeps the one the
       cold search picks (trim/hod_trim.tcl).
     - tests/tcl/trim.test and tests/tcl/calibration.test (both insertion
       orders, mismatched words, a saturated search, missing and garbled
       readings on a known curve): pass.
   * - R8
     - A dead ring leaves ready low for ever and the converter call blocks.
     - medium
     - A watchdog in each clock domain ends the conversion with ready and
       ovf; the converter callback times out.
     - row logic_bench (tests/rtl/hod_logic_tb.sv around the model, Icarus
       and Verilator): six watchdog cases with either ring stopped, 0
       failures; the procedure's time-out tests and the host time-out of
       2 (N + 15) 55 us in the datasheet: pass.
   * - R9
     - N for nsel 6 and 7 read as 512 and 1024.
     - low
     - N = 8 << min(nsel, 5).
     - row logic_bench: every nsel from 0 to 7 against N T_slow/T_fast in
       both simulators, 0 failures (model, tt parameters).
   * - P1
     - A stopped ring holds a node at VSS under a diode-connected PMOS, whose
       VSG is then 1.8 V, and draws microamps for as long as the macro idles.
     - high
     - The held node's loads are cut from VDD by a series switch. The power
       bench measures idle and ready-high power, each held to 10 uW.
     - rows power_idle and power_ready; see C4 for the run.
   * - P2
     - A two-stage ring whose cross-coupled pair is weaker than its diodes
       only rings down.
     - high
     - The cross-coupled pair is 8 times the diode's W/L in both rings.
     - signoff/hod_ring2.toml and signoff/hod_ring8.toml (extracted rings
       at three corners); convert bench.
   * - P3
     - The fallback to k = 2 gives x near 4 at ff, and the curvature alone
       then takes the error budget.
     - high
     - k = 2 is not used, and x is held to 3.3 at every corner. The cost is
       headroom at ss, 0 degC and 1.62 V (C1).
     - row gen_x: 2.99 at ff_1v98, extracted, met.
   * - P4
     - A generator that never starts passes a start-up test that compares
       I1 with the end of its own transient.
     - high
     - The final value comes from a separate operating point, which must
       carry at least 0.3 nA of I1.
     - row startup_live: at least 1.25 nA at every corner and both
       temperature ends, extracted, met.
   * - C1
     - VR stood 0.013 V under VDD at ss, 0 degC, 1.62 V, so I_T left its
       current-source region; a design note said that widening moved VR by
       under 0.1 V.
     - high
     - Stacks of W/L 400 (five fingers of 40/0.5). The note was wrong: a
       run with separate instances gives the kit's 0.83 V at ten times the
       W/L, and the old deck had changed W with alterparam, which keeps the
       model bin (doc/design-notes.md, "Widening does move VR"). Wider
       stacks reach further but break the start-up rows; six attempts are
       recorded ("Headroom against start-up").
     - row gen_headroom: 0.071 V at ss_1v62 (extracted), missed, listed in
       signoff/pending; 0.36 V at tt and 0.65 V at ff_1v98.
   * - C2
     - N=8 span 37 counts at ss_1v62, under the specification's 40.
     - high
     - The mirrors give VB1 = 3 I1 and VB2 = 4 I2 (was 4 I1 and 2 I2).
     - row code_span (span bench): at least 70 counts at every corner (113 at tt, 70 at ss_1v62, 191 at ff_1v98), extracted, met. 32 times the N=8 code at 0 degC at ff_1v98 is 12,448, an estimate; row code_fits (model bench, the N=256 code at 0 degC after trim): 7,559 (tt), 7,442 (ss_1v62), 9,754 (ff_1v98), model, met. Convert at tt, extracted: code 207 against 206.76 (0.24 counts), met.
   * - C3
     - The lvt-only trim spanned x1.54 in rho against the x2.82 that one
       10 degC target needs at ss and ff with 3 sigma.
     - high
     - Complementary arrays (10 lvt and 11 svt base units). They span x1.97
       at tt; two further attempts (smaller bases; stacks trimmed too) are
       recorded in doc/design-notes.md, "Trim reach (three attempts)", and
       not taken.
     - rows trim_reach_low and trim_reach_high at 10 degC, extracted:
       -16.5% (ff_1v98) and -17.9% (ss_1v62), missed and listed. Row
       trim_centre (trimsearch): 41 counts at ff_1v98, where the search saturates at word 0 (code 256 against 215), missed and listed; 1 count at ss_1v62 (word 29, with the generator's schematic).
   * - C4
     - The logic's power read 0.58, 2.28 and 5.62 uW with the bench and
       time step, so the power row rested on an unconverged figure.
     - medium
     - The power bench measures in parts whose sum it prints: the core's
       supply in a whole-circuit conversion with the control as RTL, and the
       logic's energy per conversion on the kit's cell transistors, driven
       with the restorers' own edges at twenty times the clock rate, with its
       static power apart (benches/power.tcl). Each part's run must count the
       code that its own clocks give (row power_code); make
       power-convergence runs the committed step and half of it; make
       power-full keeps the whole conversion in one deck.
     - power bench, tt, extracted core (make power-convergence on
       af38ced): 1.638 uW (core 1.285, logic 0.353) at the committed 20 ns
       step and 1.625 uW (1.278 and 0.346) at 10 ns, 0.82% apart, both runs
       counting within one code; idle 0.26 uW and ready-high 0.25 uW, met. The
       whole sign-off run of af38ced (clean clone, 26 minutes on 8 cores)
       gave 1.638 uW with both runs' codes within 0.17 counts of their
       clocks, the bench taking 12.2 minutes, met.
   * - C5
     - Wider stacks hold about 3 pC, which I_T alone needs about 180 us to
       deliver; a word change then settles slowly.
     - high
     - A stack charger in hod_gen, switched by the branch currents sensed
       on two fingers of each bottom diode, and a switch that keeps the
       kick's flood of I_T out of VR. The procedure waits settle_us = 250
       after a word change (trim/hod_trim.tcl).
     - rows startup_i1 and startup_i2: met at every corner on the schematic
       (worst 0.99% at ff_1v98, 70 degC), but missed with the drawn
       generator (up to 73% at ss_1v62, 0 degC; doc/design-notes.md, "Start-up
       misses with the drawn generator"), listed. Row trim_settle (word 31 to 0, 250 us, 10 degC, the trimsearch bench's settle case): 0 counts at every corner, extracted, met.
   * - C6
     - With 10 base units on each side, the svt end step reaches 4.0 to 4.1%.
     - medium
     - 10 lvt and 11 svt base units.
     - row trim_step at 0 and 70 degC: at most 3.54%, extracted, met.
   * - C7
     - An off unit with its gate on VR leaks; at ff and 70 degC the off
       units carried up to 21.8% of I2.
     - high
     - Off gates go to VDD through hvt pull-ups in a well at VDD, with
       transmission gates of L = 4 um. The bench counts the junctions' own
       leakage, not gmin for each extracted device.
     - row trim_off_share (trim bench, ff_1v98, 70 degC): 0.083%,
       extracted, met.
   * - C8
     - Raising the code scale on the fast side would take the logic past
       the power limit.
     - medium
     - The ratio was raised on the slow side (3 I1 into VB1), f_fast stays
       under 1.3 MHz at tt.
     - convert bench at tt: f_fast 1.123 MHz and f_slow 43.5 kHz at tt, extracted; the logic's power at that rate is 0.34 uW at a 10 ns largest step (C4).
   * - C9
     - The restorer no longer used VBR, but the port remained and the
       mirror still drove a leg into it.
     - low
     - The port and the leg are gone (spice/hod_restore.spice,
       spice/hod_mirror.spice).
     - the two netlists and every bench that uses them; the convert bench
       at tt runs with them (code 207 against 206.76, extracted).
   * - M1
     - Mirror and ring mismatch, outside the sigma of I2/I1, can put a
       typical part beyond the trim's reach.
     - low
     - None in the circuit; the search reports it saturated.
     - no bench runs them over seeds; datasheet, "Limits not met".
