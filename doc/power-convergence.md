# Power bench step convergence

Written by scripts/power_convergence.tcl; do not edit. The power bench at
tt, 27 degC, 1.8 V, N=8, word 14, with the drawn blocks (hod_gen, hod_trim,
hod_ring2, hod_ring8) extracted and hod_mirror and hod_restore from their
schematics. The first section comes from `make power-convergence`, the
second from `make power-full`; each run of the script rewrites its own
section and keeps the other as it stands.

## The bench in parts

benches/power.tcl: the analog part is the core's supply from start to ready
in a whole conversion with the control as RTL; the logic part is the gate
netlist's energy per conversion on transistors at 20 times the clock rate,
brought back to the real conversion time. Total = analog + logic. Each row
is one run of the bench, made by the command under the table; both of its
conversions are judged against N x T_slow/T_fast of their own clocks.

| largest step (ns) | total (uW) | analog (uW) | logic (uW) | logic static (uW) | logic energy (pJ) | idle (uW) | ready high (uW) | code, analog run (error) | code, logic run (error) | f_fast (MHz) | f_slow (kHz) | fast edges, analog / logic | run times: analog, edges, logic (s) | bench time (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 20 | 1.6379 | 1.2848 | 0.3531 | 0.00451 | 108.285 | 0.2619 | 0.2544 | 208 (0.167) | 208 (0.096) | 1.1308 | 43.4574 | 351 / 351 | 88, 10, 463 | 537 |
| 10 | 1.6245 | 1.2780 | 0.3464 | 0.00460 | 106.217 | 0.2620 | 0.2545 | 207 (0.139) | 207 (0.207) | 1.1236 | 43.4528 | 349 / 349 | 165, 15, 607 | 730 |

Runs, in the table's order:

- `signoff sim signoff/hodtherm.toml power --corner tt --out build/power_convergence/committed`
- `signoff sim signoff/hodtherm.toml power --corner tt --out build/power_convergence/half --at max_step=1e-08`

Settled: halving the largest step from 20 to 10 ns moved total power by 0.82% and logic power by 1.93%, under the 5% limit, and both runs counted within one count.

## The whole conversion in one deck

benches/power_full.sp (the power bench's deck before the bench was split
into parts), run by benches/power.tcl with the parameter full set (`make
power-full`): the core and the gate netlist on transistors in one deck, the
clocks reaching the gates through ideal bridges. `make power-full` was not
run again for this record; the table below is the record that the previous
convergence script wrote, kept verbatim. Its 10 ns row is the run `signoff
sim signoff/hodtherm.toml power --corner tt` of that deck (extracted core,
36 minutes on one thread); its 5 ns row is a copy of that run's deck with
the largest step halved, which the previous script ran with ngspice outside
signoff's start-up file (`tclsh scripts/power_convergence.tcl 5e-9 5
doc/power-convergence.md`). That start-up file sets ngbehavior=hsa, without
which the kit's sizes in microns read as metres: the 5 ns row's clocks
(0.8069 MHz and 27.84 kHz) and idle power (0.221 uW) are those that the
analog part of the present bench gave when it was run by hand without that
file (0.807 MHz, 27.85 kHz, 0.217 uW), so the 5 ns row is no run of the
circuit and is void. The 10 ns row stands as the deck's one figure; its
conversion counted right.

| largest step (ns) | first step (ns) | total (uW) | logic (uW) | logic static (uW) | code | code error (counts) | f_fast (MHz) | f_slow (kHz) | time points | run time (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| 10 | 0.01 | 1.5970 | 0.3373 | 0.00391 | 207 | 0.161 | 1.1234 | 43.4514 | 65757 | 2166 |
| 5 | 0.01 | 1.1604 | 0.2418 | 0.00390 | 423 | 191.157 | 0.8069 | 27.8431 | 161978 | 5479 |

No pair of successive halvings moved total and logic power by under 5.0%.

