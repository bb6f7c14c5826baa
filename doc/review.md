# Review table

One row for each finding of the design review of the architecture, with the
test or run that covers it and its result today. The second review of the
plan, and the cases it added, is kept in doc/design_review.rst. Runs are
`signoff sim signoff/hodtherm.toml BENCH --corner C` on the transistor
schematic unless another command is named.

| finding | covered by | result today |
|---|---|---|
| R1: x and headroom | gen bench at every corner: x from ln(I2/I1) at 0, 35 and 70 degC, and the least VDD - VR; rows gen_x and gen_headroom | x = 2.60 (tt), 2.46 (ss_1v62), 2.94 (ff_1v98), met. Headroom 0.14 V at tt, 0.013 V at ss_1v62 (open, listed), 0.43 V at ff_1v98. k = 3 is chosen in spice/hod_gen.spice for these numbers |
| R2: corner spread against trim span | gen and trim benches at ss_1v62 and ff_1v98, run before the trim array was sized; trim and trimsearch rows at every corner | I2/I1 at word 10: 6.6 (ss_1v62), 10.0 (tt), 15.1 (ff_1v98). reach_high at ss_1v62 is -26.5% and reach_low at ff_1v98 is -25.6% (10 degC), open and listed as the plan foresaw |
| R3: rings start from idle | ring bench (benches/ring.sp) from idle at tt, ss_1v62, ff_1v98, tt at 0 and 70 degC and both crossings; convert, span and supply benches start the rings from idle | both rings start and run at full swing in every ring bench run, no lost edges; convert met at tt |
| R4: logic power | power bench, synthesised logic on the kit's cell transistors, on a supply of its own | not settled. The bench now checks the code its gates counted (row power_code) and prints the logic's static power (3.9 nW). Every run at a setting that fits CI ended its conversion early with a wrong code, so 3.34 uW (logic 2.28 uW) and 7.27 uW (logic 5.62 uW) are figures of broken conversions; see the design notes, Power bench time step. Idle 0.25 uW |
| R5: area from mismatch | netlist comments in spice/hod_gen.spice and spice/hod_trim.spice; ratio_sigma row with 30 seeds | sigma of I2/I1 over 30 seeds: 2.0% (tt), within the 3% limit |
| R6: trim step from the power law | trim bench, step_max_pct and step_min_pct at 0, 10 and 70 degC at every corner | largest step 3.41%, every step positive (least 0.42%) |
| R7: insertion order | trim procedure tests for the 10 degC search (tests/tcl/trim.test): readings carry their word, a wrong word is refused | search part passes. The two-insertion part is not built yet |
| R8: dead ring | watchdogs in rtl/hod_ctrl.sv; Icarus smoke test with a stopped clk_fast and a stopped clk_slow (make ctrl-test); trim procedure time-out test | smoke test and time-out test pass. The logic bench proper is not built yet (listed) |
| R9: N for nsel 6 and 7 | Icarus smoke test over nsel 0 to 7 | passes |
