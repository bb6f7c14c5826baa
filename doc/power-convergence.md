# Power bench step convergence

(The first section is written by `make power-convergence`.)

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
