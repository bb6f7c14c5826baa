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

Every figure below comes from the transistor schematic (no block is drawn
yet) through `signoff sim signoff/hodtherm.toml BENCH --corner C`; the bench
and corner are named. The full table, with every row and corner, is written by
`signoff run` to build/signoff/hodtherm/report.json on each CI run.

| figure | value | limit | run |
|---|---|---|---|
| N=8 code at 27 degC against N T_slow/T_fast | 114 against 114.34 (0.34 counts) | 1 count | convert, tt |
| clock frequencies at 27 degC | f_fast 1.24 MHz, f_slow 86.6 kHz | | convert, tt |
| N=8 code at 10 degC, nominal word 10 | 132 (the trim target) | | trimsearch converter, tt |
| conversion power, 27 degC, 1.8 V | not settled: every power-bench run at a step setting that fits CI ended its conversion early with a wrong code, so the earlier 3.34 uW (logic 2.28 uW) and 7.27 uW (logic 5.62 uW) belong to broken conversions (doc/design-notes.md, Power bench time step) | 10 uW | power, power_code, tt |
| idle power and ready-high power | 0.25 uW and 0.25 uW | 10 uW | power, tt |
| I2/I1 at word 10, run temperature | 10.0 (tt), 6.6 (ss_1v62), 15.1 (ff_1v98) | | gen |
| sigma of I2/I1, 30 seeds, 27 degC | 2.0% | 3% | gen, tt |
| x at 35 degC | 2.60 (tt), 2.46 (ss_1v62), 2.94 (ff_1v98) | 3.3 | gen |
| headroom VDD - VR, least over 0 to 70 degC | 0.14 V (tt), 0.013 V (ss_1v62), 0.43 V (ff_1v98) | 0.15 V | gen |
| largest trim step | 3.41% | 4% | trim, every corner at 0, 10 and 70 degC |
| trim reach at 10 degC, low and high | tt 14.7% and 12.3%, ss_1v62 67.8% and -26.5%, ff_1v98 -25.6% and 74.4% | 0% | trim |
| period ratio move, 1.62 to 1.98 V, 27 degC | 0.97% at tt | 1.2% | supply, tt |
| start-up error at 100 us, 0 and 70 degC | under 0.16% (I1 and I2) at every corner | 1% | startup |
| smallest step across the carries 7/8, 15/16 and 23/24, 30 seeds, 10 degC | 0.11% (seed 16); the 15/16 step has mean 1.00% and sigma 0.47% | above 0% | trim_carries, tt |

Rows that are not met yet, and parts not built yet, are listed with their
reasons in signoff/pending. The stretch row error_two_point_stretch is
printed unmeasured until the model exists; it gates nothing, so it is not on
that list.

## Getting started

You need the tools of this machine kind (ngspice 45 with XSPICE and Icarus
co-simulation, Icarus Verilog, Yosys, Tcl 8.6) and the sky130A kit under
$PDK_ROOT. The project also needs `signoff`, the sign-off command installed on
the machine: only its last line SIGNOFF PASS means signed off. Today it ends
SIGNOFF OPEN, because the rows in signoff/pending are still open.

Run one conversion at typical (N=8, 27 °C, nominal trim word):

    make convert

Run the tests (the project's own tests, then `signoff run` on the whole
configuration, which takes tens of minutes on 8 cores):

    make test

Two runs stand outside CI, each through a configuration that it writes into
build/ and that includes the project's. `make crossings` runs each leaf
block's shortest bench at four crossings of the specification's ranges and
writes doc/crossings.md (about 12 minutes on 2 cores; `CROSSINGS=` and
`BENCHES=` pick a subset). `make trim-mismatch` runs the 32-word trim bench
in fixed-seed mismatch samples and writes doc/trim-mismatch.md
(`SAMPLES=100` by default, about 8 minutes on 2 cores; `JOBS=` sets the cores).

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one subcircuit a block, with the reason for each size beside the device |
| rtl/ | the control logic and its co-simulation top |
| benches/ | ngspice decks and their post scripts |
| lib/ | measurement procedures used by the post scripts and the runs outside CI |
| scripts/ | logic build scripts, the crossings run and the trim mismatch run |
| trim/ | the production trim procedure |
| tests/ | the project's own tests (`tclsh tests/run.tcl`) and their inputs |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design notes and the review table |
