Design review
=============

The plan was reviewed twice before circuit work, by reviewers who had only the
requirements and the plan. Each case below was worked through the plan and then
checked with the shortest simulation that shows it. The table keeps the cases
that held, their fix and the run that covers them. Severity is high where a
limit of the specification or the macro's function is lost, medium where a
budget is lost.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R1
     - dVth between pfet_01v8 and pfet_01v8_lvt is 0.42 to 0.57 V, so one
       nfet_01v8 a branch gives x near 4.8 and a two-point curvature of
       about 2.8 degC.
     - high
     - Each branch stands on three diode-connected nfet_01v8. x is 2.46 to
       2.94 over the corners.
     - gen bench (figures x and headroom), rows gen_x and gen_headroom
   * - R2
     - The lvt PMOS moves about 90 mV at ss and ff, the svt PMOS about
       10 mV, so the ratio spreads by about x/÷ 1.5 and no 5-bit array with
       steps of 4% spans it plus 3 sigma.
     - high
     - Spread reduced by k = 3. The reach and centring rows at ss and ff
       stay on the pending list with their figures.
     - trim and trimsearch benches at every corner
   * - R3
     - A starved stage with only cross-coupled loads latches, so neither
       ring would oscillate.
     - high
     - Symmetric load (diode PMOS with a cross-coupled pair); every stage
       holds one node low with its loads cut from VDD while idle.
     - ring bench from idle at every corner, both temperature ends and both
       crossings; convert and span benches
   * - R4
     - 19 flops clocked at 7.5 MHz cost about 6.7 uW of logic.
     - medium
     - f_fast near 1 MHz, only the window synchroniser sees clk_fast
       outside the window, ripple counter behind a clock gate.
     - power bench (power row)
   * - R5
     - Devices of 10 um2 give a ratio sigma near 6%, and trim units of
       0.6 um2 break monotonicity at the 15/16 carry.
     - high
     - Branch devices of 20 um2 (nfet, svt PMOS), lvt units of 5.8 um2.
     - ratio_sigma row (30 seeds); trim bench figure step_min_pct
   * - R6
     - rho follows R to the power beta, so the first trim step is the
       largest.
     - medium
     - Nine units in M2 give a first step of 3.3% for the measured beta of
       0.31.
     - trim bench (step_max_pct)
   * - R7
     - A hot insertion taken first reads at whatever word the pins hold.
     - medium
     - Readings carry their word, and the 10 degC search refuses a reading
       whose word differs. The two-insertion procedure that pairs readings is
       not built yet.
     - trim procedure tests (search part)
   * - R8
     - A dead ring leaves ready low for ever and the converter call blocks.
     - medium
     - A watchdog in each clock domain ends the conversion with ready and
       ovf; the converter callback times out.
     - logic smoke test with a stopped clock; trim procedure time-out test
   * - R9
     - N for nsel 6 and 7 read as 512 and 1024.
     - low
     - N = 8 << min(nsel, 5).
     - logic smoke test over nsel 0 to 7
   * - P1
     - A stopped ring holds a node at VSS under a diode-connected PMOS, whose
       VSG is then 1.8 V, and draws microamps for as long as the macro idles.
       No row measured idle power.
     - high
     - The held node's loads are cut from VDD by a series switch. The power
       bench also measures idle and ready-high power, each held to 10 uW.
     - ring bench (idle currents); rows power_idle and power_ready
   * - P2
     - A two-stage ring whose cross-coupled pair is weaker than its diodes
       only rings down.
     - high
     - The cross-coupled pair is stronger than the diodes in both rings
       (8 times the diode's W/L was needed for full swing at every corner).
     - ring bench from idle at every corner and crossing, with restorer load
   * - P3
     - The fallback to k = 2 gives x near 4 at ff, and the curvature alone
       then takes the error budget.
     - high
     - k = 2 is not used, and x is held to 3.3 at every corner. The cost is
       headroom at ss, 0 degC and 1.62 V, which k = 3 cannot meet with
       nfet_01v8 diodes.
     - rows gen_x (met) and gen_headroom (open at ss)
   * - P4
     - A generator that never starts passes a start-up test that compares
       I1 with the end of its own transient.
     - high
     - The final value comes from a separate operating point, which must
       carry at least 0.3 nA of I1.
     - startup bench, row startup_live
