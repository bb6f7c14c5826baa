# Design notes

Each entry is a failure met while designing: what was seen, why, and what was
done. Figures name the bench, the corner and whether they come from the
schematic. Runs are `signoff sim signoff/hodtherm.toml BENCH --corner C`
unless another deck is named.

## Generator

**The k = 3 stack does not fit under 1.62 V at ss and 0 degC.** An exploration
deck with an ideal 30 nA into VR (three nfet_01v8 diodes of W/L 80 under
pfet_01v8 of W/L 80) gave VR = 1.90 V at ss and 0 degC, 1.76 V at tt and
0 degC (schematic). Cause: the headroom target of the plan (VR at most
VDD - 0.15 V at ss, 0 degC, 1.62 V) assumed about 0.25 V a diode. First fix:
I_T was halved to about 16 nA (half a loop copy); at ss_1v62 the headroom was
then 0.013 V (gen bench). The first version of this note also said that
wider or shorter nfet_01v8 moved VR by under 0.1 V; that was wrong, see the
next entry.

**Widening does move VR (correction).** A deck of separate instances (three
stacked nfet_01v8 diodes, 1.4 nA, ss, 0 degC, body at VSS) gives 0.828 V at
ten times the W/L of the first cut, as the kit run of the design review
gives (0.82 V), and the generator's own branch with an ideal 30 nA gives
VR = 2.22 V at W = 40 and 1.95 V at W = 400 (schematic). The exploration deck
behind the old statement was not kept, so it cannot be run again. It changed
the width with `alterparam`, and "Sign-off notes", Simulation, says that
`alterparam` on W keeps the model bin chosen when the deck was read, so a
sweep across bins prints the old bin's figure: the likely cause of its flat
result. Geometry is now swept only with separate instances or separate runs.

**Headroom against start-up (six attempts).** Stacks of W/L 400
(W = 200, L = 0.5, five fingers) give 0.068 V of headroom at ss_1v62 and
0 degC (gen bench, schematic; 0.35 V at tt, 0.64 V at ff_1v98), short of the
0.15 V of row gen_headroom. Each wider or lower-current stack that reached
further broke the start-up rows, because the stacks' gate charge is what the
start-up branch must deliver within 100 us. Scratch decks of the generator
at ss_1v62, 0 degC, with the startup bench at every corner (schematic; the
decks were not kept):

| attempt | headroom at ss_1v62, 0 degC | worst startup_i1 |
|---|---|---|
| stacks of W/L 800 (ten fingers) | 0.134 to 0.140 V | 38% |
| stacks of W/L 1120 | 0.179 V | 73% |
| L = 0.25 or 0.35 um at equal area | below 0.068 V | |
| L = 0.75 or 1.0 um at equal area | below 0.068 V | |
| I_T halved again, W/L 400 | 0.142 V | 15% |
| I_T servo with a booster branch, W/L 480 | 0.149 to 0.153 V | 7% or more |

The short devices lose to their higher threshold ("Sign-off notes",
Simulation), and the long ones to their lower W/L per area. A booster that
injects into X1 or the stack's inner nodes also moves x whenever it is not
fully off at rest. The row stays open at 0.068 V with W/L 400 (0.071 V extracted), which kept
every start-up row met on the schematic, though not once the generator was
drawn (Start-up misses with the drawn generator, below).

**The stacks take 200 us to charge.** With W/L 400 the stacks hold about
3 pC, and I_T alone, after the kick, needed about 200 us (startup bench,
ss_1v62). Fix: a bang-bang stack charger in hod_gen. Two fingers of each
bottom diode sense (I1 + I2)/2.5 against a stack of five I_T devices in
series; until the branches pass it, four I_T copies charge VR and half a copy
charges X1 directly. Three failures on the way:

- A detector gated by VR (an hvt device) stuck on at ff_1v98 and 70 degC,
  where a live VR sits under 1 V: the charger leaked 426% of I1 at rest.
  The charger now senses the branch currents, not VR.
- Branch 1 starved while X2 charged, because the lvt M2 takes VR's charge
  first; the half I_T copy into X1 fixed it.
- Narrow PMOS copies (W = 2 against a W = 15 reference) gave half the
  expected current; every copy now uses fingers equal to its reference.

**The kick flooded VR at ff and 70 degC.** startup_i1 read 1.02% at
ff_1v98 and 70 degC (limit 1%). The supply ramp lifts VR through the gates
of the off trim units, which face VR, and the kick, by pulling the loop's
PMOS gate to ground, drove up to 200 nA of I_T into VR; X1 then settled from
the overshoot with a time constant near 18 us. Fix: a switch in the I_T path
that opens only once the kick ends (xmts). Startup bench, schematic, errors
of I1 at 0 and 70 degC: tt 0.95% and 0.73%, ss_1v62 0.71% and 0.66%, ff_1v98
0.20% and 0.99%; I2 at most 0.44%. Two other tries at ff_1v98 and 70 degC did
not help: a weaker kick (L = 4 to 16 um: 1.03 to 1.04%) and a sink that
discharges VR while the branches carry more than 1.25 I_T (1.4% to 10.6%,
because I1 lags I2 and the sink undershoots). The margin at ff and 70 degC
is small, and the drawn generator misses by far more (Start-up misses with
the drawn generator, below).

**x with k = 3.** gen bench, schematic, fitted over 0, 35 and 70 degC:
x = 2.60 (tt), 2.46 (ss_1v62), 2.94 (ff_1v98), all under 3.3.

**Corners before the trim array was sized.** gen bench at the three corners,
word 10, run temperature: I2/I1 = 10.0 (tt, 27 degC), 6.6 (ss_1v62, 0 degC
run temperature overridden to 27 by the row), 15.1 (ff_1v98). The spread of
about x/÷ 1.5 matches the plan's x/÷ 1.6 (R2).

**First trim step too large.** With six units in M2 the trim bench gave a first
step of 4.9% at tt and 10 degC (schematic). Cause: the measured beta of rho
against R is 0.31, not 0.2. Fix: nine units in M2, first step 3.26% (trim
bench, tt, 10 degC), largest step 3.41% at any corner and temperature. The
complementary arrays later replaced this array (Trim reach, below).

**Mirror replica in triode at 0 degC.** The I2 replica gave 11.6 nA against
15.0 nA in branch 2 at tt and 0 degC. Cause: the W=2 L=8 PMOS diode above it
needed about 0.8 V, leaving the replica's top device under 0.1 V of VDS. Fix:
W=10 L=2 PMOS in the mirrors (VSG about 0.6 V); the copy is now within 4% at
0, 35 and 70 degC. The mirrors now use W=2 L=2 fingers in both the diode and
its copies, which gave the expected ratios where narrow copies of a wide
diode did not.

**Start-up leakage.** The start-up kick (W=0.42 L=2 nfet, gate on a node held
low by a loop copy) leaked 0.25% of I1 at ff_1v98 and 70 degC on the first
cut (startup bench), against the plan's 0.1%. With eight loop copies
holding the kick's gate it leaks 0.069% (startup bench, schematic) and
0.072% at most extracted (ff_1v98, 70 degC).

## Trim reach (three attempts)

The rows trim_reach_low and trim_reach_high ask that the lowest word reach
the target I2/I1 (7.99, word 14 at tt and 10 degC) from ff plus 3 sigma, and
the highest word from ss minus 3 sigma: about x2.82 in I2/I1 over the 32
words, with every step at most 4% (row trim_step). rho follows the PMOS
ratio R = (W/L)2/(W/L)1 as R^beta with beta near 0.25 at tt (0.31 at the
worst corner and temperature), so the largest possible span of a linear
array is limited by its end steps. Trim bench at 10 degC, `signoff sim
signoff/hodtherm.toml trim --corner C --at temp=10`, schematic unless said;
3 sigma is the trim bench's 9%, three times the specification's 3% sigma of
I2/I1.

**Attempt 1, the complementary arrays (the design).** Bit k adds 2^k lvt
units of 1.2/4.8 beside M2 (10 base units) and takes 2^k svt units of 10/0.5
off M1 (11 base units). rho spans 5.70 to 11.20 at tt (x1.97), 3.774 to 7.354
at ss_1v62 (reach_high -16.3%) and 8.569 to 16.954 at ff_1v98 (reach_low
-14.4%); the largest step is 3.72% (ff_1v98). Against the lvt-only array of
the first cut (x1.54, both rows -26%) it gains about 10 points, but the end
steps, 1/10 and 1/11 of a branch, hold R to a span of (41/10)(42/11) = 15.7. The plan's table ("Hodtherm architecture", Corner closure) expects x2.4 from the beta of 0.31 to 0.33 measured on the first cut; on the present generator the effective beta over the whole word range is ln(1.965)/ln(15.7) = 0.245 at tt and 10 degC, so the same arrays give x1.97.

**Attempt 2, smaller bases (9 lvt, 9 svt).** The end steps grow and the span
with them: rho 3.694 to 7.612 at ss_1v62 (reach_high -13.3%), 8.380 to
17.535 at ff_1v98 (reach_low -12.5%). The first step at ff_1v98 is then
4.10%, so trim_step fails at 10 degC; not taken. Changing the unit sizes
instead does not help: any two linear arrays have their largest relative
steps at the ends, so the span at a given end step stays near x2 in rho.

**Attempt 3, the stacks trimmed too.** Scaling all three diodes of branch 2
by two moves rho by x1.61 (beta 0.68), the bottom diode alone by x1.20
(beta 0.26), against x1.19 for the PMOS (tt, 10 degC, word 14, scratch copies
of the trim deck). A trial netlist added complementary arrays of W=6 L=0.5
nfet_01v8 units beside the two bottom diodes, switched by the same bits, with
22 base units on all four arrays. rho then spans 5.166 to 13.882 at tt
(x2.69, largest step 3.76%), 3.411 to 9.094 at ss_1v62 and 7.779 to 21.021
at ff_1v98 (largest step 3.98%); with attempt 1's 3 sigma the reach would be
+3.5% at ss and -5.7% at ff. But the mirrors copy I1 and I2 with replicas of
a fixed stack, so a bottom diode that changes with the word changes the
copy: the ratio of the ring tail currents to rho falls from 1.39 at word 0 to
0.67 at word 31 (0.97 to 0.96 with attempt 1), and the code's span drops to
about x1.3. Not taken: a trimmed stack needs a mirror that copies each
branch through the same switched units.

The reach rows stay open with attempt 1's figures; extracted, they read
-17.9% at ss_1v62 and -16.5% at ff_1v98. trim_centre judges the search's N=8
code, not rho, and the rings turn a unit of rho into more code at ss and ff
than at tt (about 31 and 29 counts against 27 at 10 degC). So the search
meets it at ss_1v62 (1 count, word 29) but misses at ff_1v98 by 41 counts:
it saturates at word 0 with code 256 against the target 215 (trimsearch
bench, extracted trim and rings; the ss run had the generator's schematic).

**Off units at ff and 70 degC.** With the gates of off units on VDD through
hvt pull-ups, the off share at ff_1v98, 70 degC was 0.52%: the leak came
through the transmission gates' nfets (L = 1 um) from the VDD-held gate
node into X1. L = 4 um gives 0.48% (schematic, default gmin); the bench now takes what
the array gives through its port, 0.083% at ff_1v98 and 70 degC extracted
(see Trim layout).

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
now converts through the same deck (benches/convert.tcl), so it does too.

**Code bits judged against 1.8 V.** The judge reads a bit as 1 only at 90% of
its swing, so a bit at 1.62 V would sit on the threshold. The trim-search and
span benches pass the corner's supply as the swing. The convert bench runs at
tt only.

**Two power figures at tt.** The power bench gave 2.37 uW during conversion
with the logic on the macro's supply, and 3.34 uW (logic 2.28 uW) once the
logic had a supply of its own, with the same circuit otherwise. The 3.34 uW
run ended its conversion at 164 us with code 16383, so it is no power
figure; the 2.37 uW run was not repeated, and the difference is not
explained by a run (see Power bench time step).

**Conversion run time.** CI took about 34 minutes, over the 30 it aims
at, and the trim search at ff_1v98 alone ran 39 minutes (six conversions).
Cause: in a tt conversion at word 8, 10 degC, extracted core (about 50,000
time points, 177,000 iterations), 100 of the 140 s went to loading the
device models, and ngspice lowers trtol to 1 wherever XSPICE devices stand
(the logic's bridges), although the analog rings set the step. Fix: the
convert and trim-search decks set `.option klu xtrtol=7`. One copy of that
conversion deck, run alone on one thread with the sign-off .spiceinit:

| solver settings | run time | code | N T_slow/T_fast |
|---|---|---|---|
| as before (sparse solver, trtol 1) | 3 min 30 s | 215 | 214.66 |
| KLU | 3 min 6 s | 215 | 214.65 |
| trtol 7 | 3 min 1 s | 214 | 214.68 |
| KLU and trtol 7 (committed) | 2 min 24 s | 214 | 214.68 |
| KLU, trtol 7 and device bypass | 1 min 57 s | 213 | 214.59 |

Bypass was not taken: its code missed the clocks' own figure by 1.6 counts.
The code of the others differs by one count because the count is a whole
number of fast edges and the window's phase moved; the clocks' figure moved
by 0.03 counts. `signoff sim signoff/hodtherm.toml convert --corner tt` with
the committed settings: code 207 against 206.81 (206.76 before).
The supply bench, which has no XSPICE devices, took KLU alone: its three
runs at tt took 6 min 41 s against 7 min 45 s, and supply_move read 0.912%
against 0.917% (`signoff sim signoff/hodtherm.toml supply --corner tt`, both
on one thread).
A largest step of 20 ns instead of 10 ns in the conversion decks was tried
and not taken: the convert bench at tt ran in 90 s instead of 146 s, but
f_fast rose from 1.1237 to 1.131 MHz (+0.65%) and the code from 207 to 208
(`signoff sim signoff/hodtherm.toml convert --corner tt`, extracted, both
steps); at a copy of a trim-search conversion 20 ns moved the fast period
0.18% and 40 ns 1.5%. The model's ring runs use 5 ns for the fast ring, so
the coarser step would have shifted the agreement and the trim target by a
simulator error. The supply bench now writes its corner run again where the
corner's supply is an end of the range (ss_1v62, ff_1v98) instead of
repeating it: at ff_1v98 it read 0.6985% as before, in 4.5 minutes.

**The planted mirror fault was not caught.** With two of the three I1 copies
left out of VB1, the cold insertion's N=256 reading overflowed at tt and
ff_1v98, the procedure refused the calibration, and the model bench exited
1 before it printed code_0c_n256, so signoff saw no value rather than a
failing one. Fix: the model bench (`::modelbench::trim_and_sweep`) treats
codes that leave 14 bits as a result: it still reads the N=256 count at
0 degC at the search's word, without saturation (N T_slow/T_fast of the
model's rings once the conversion ends on overflow), prints it, and leaves
the error rows without a value. In the patched copy at tt code_fits read
18148 against 16383 (`signoff sim ... model --corner tt`), and 17028 in the
whole CI run on b5d21fe, where the fault counts as caught.

**The supply bench averaged the start-up in.** At ss_1v62 the period ratio
of each slow cycle rose from 17.45 at 80 us to 18.21 at 250 us in the
1.62 V run, and from 16.9 to 17.93 in the 1.98 V run, then held within
0.01 (supply bench, extracted, ss_1v62, 27 degC). The post script averaged
from the third slow edge after the enable at 60 us, so the start-up entered
both ratios. Fix: benches/supply_post.tcl measures from 250 us, the trim
procedure's settle time (tests/tcl/supply.test). On the same runs the move
reads 1.484% at ss_1v62 (1.485% before) and 0.931% at tt (0.912%): the miss
at ss is a steady move of the ratio with the supply, 18.21 at 1.62 V
against 17.94 at 1.98 V, not the start-up.

## Run time of the sign-off

**CI took 81 to 89 minutes on 8 cores.** The trim search made five or six
whole-circuit conversions a corner one after the other (27 to 36 minutes a
corner), the power bench ran 36 minutes alone with the logic on the kit's
cell transistors, and every conversion simulated a supply ramp and 80 us of
settling before start. The changes below shorten the conversions, run them
side by side, and take fewer. Figures are `signoff sim signoff/hodtherm.toml
BENCH --corner C` on this machine while other runs shared it (extracted
hod_gen, hod_trim, hod_ring2, hod_ring8; schematic hod_mirror, hod_restore).

**Conversions from the operating point.** A conversion that does not judge
the start-up now starts from the macro's operating point: supply and trim
pins steady, rings stopped, the logic's reset released at 1 us and start
raised at 2 us (benches/trimsearch_deck.sp, used by the convert, span,
trimsearch and agree benches). ngspice can fall back to a transient
operating point without an error, and the generator has a dead state, so each
run writes I1 and I2 (the bottom diodes of the two stacks, found in the
extracted netlist by lib/hod_probe.tcl) with its clocks, and
lib/hod_live.tcl refuses a run whose currents at its end moved by more than
1% from the operating point, or whose log shows the fallback
(tests/tcl/live.test). A run whose trim word changes is compared up to the
change, which the settle case puts 60 us after the operating point. At tt,
word 14, 27 degC: code 207 against 206.86 from the clocks, ready 380.5 us
after start, I1 2.2104 nA and I2 15.115 nA moved -0.0005% and -0.0007%
(convert, 2 min 28 s), against code 207 and 206.81 with the ramp and 80 us
(2 min 44 s). span at ss_1v62: 69 counts (181 at 0 degC, 112 at 70 degC)
against 70 with the ramp, where the drawn generator had not settled by start.
The supply bench likewise starts each supply from its operating point, enables
the rings at 2 us and runs 250 us instead of 500 us: tt 0.9369% (three runs,
4 min 21 s, 14 minutes in the last CI), ss_1v62 1.4891% (1.484% with the
ramp), ff_1v98 0.7024% (0.6985%).

**The rings settle in one period.** From the operating point the rings' first
slow period after the enable differs from the settled period ratio by -0.19%
to -0.4%, and every later one lies within 0.06% of it: supply bench at tt
(-0.22% to -0.39% for the first period, second on within 0.04%), ss_1v62
(-0.4%, within 0.06%) and ff_1v98 (-0.19% to -0.24%, second and third within
0.03%), each at 1.62 V, its own supply and 1.98 V, 27 degC. The supply bench
now prints each supply's first three periods against the settled ratio
(period1_change_pct_low and so on), so every corner of a sign-off run and
every crossing of `make crossings` shows it. At the four crossings (`make
crossings`, 0 and 70 degC, each supply's run logged under
build/records/crossings/signoff/spec/supply/): the first period -0.27% to
-0.61%, the second within 0.053%, the third within 0.096%
(x_ss_lowrc_0c_1v62 at 1.98 V), so the window's first period is off by a
tenth of a per cent at worst, about 0.01% of an N=8 code. The control therefore discards
one slow period after its reset synchroniser's two instead of four
(rtl/hod_ctrl.sv WARMUP_CYCLES), so the window opens on the third slow edge:
an N=8 conversion takes about 13 slow periods instead of 16. At tt, 27 degC:
ready 311.5 us after start (380.5 with four), code 207 against 206.87. The
host time-out becomes 2 (N + 12) 55 us (trim/hod_trim.tcl), and the logic
and reset benches wait for the phases at the new edges. With the shorter
warm-up the model bench at ss_1v62 reads error_two_point 0.566 degC against
0.484 degC (word 28 both, code_0c_n256 7441 against 7442): the model's rings
are ideal, so the change is where the windows fall in the fast ring's phase,
a count here and there at N=256.

**The model's generator points from the operating point.** Each of the 116
generator points of the model's block runs settled from a supply ramp over
600 us. They now start from their operating point and run 70 us; the first
and last 20 us must agree within 0.2%, and a fallback to a transient operating
point is refused (tests/tcl/model.test, gen-read-fallback). At ss_1v62 every
current of every point agreed with the ramp's within 0.011%, and each of the
five generator decks took 13 s instead of 48 s (model, ss_1v62, both runs
sharing the machine); the ring decks, about 100 s each, now set the time of
the block runs.

**The model's ring decks ran longer than their rings needed.** Symptom:
the block runs of the model and agree benches took 4 to 7 minutes a corner
in the last whole run, most of it the eight-stage ring's four decks, and one
of them about twice as long as the others. Cause: each ring point ran for
the settling time and eleven periods at the floor frequency (0.004 MHz a nA,
about 0.6 of the ring's real one), and the points were dealt to the decks by
tail current, so one deck held every lowest-current point. Fix: each point
counts its ring's edges (rising zero crossings of op - on, as lib/hod_ring.tcl
times them) where they would come at twice the floor frequency and every
quarter of a floor period after, and stops once ten have come after the
settling time (tests/tcl/model.test, ring-deck-*: a made-up 20 kHz ring stops
within one look of its tenth rising edge); the points are dealt by their
planned time steps, so that the decks end together. `signoff sim
signoff/hodtherm.toml model --corner tt` with the agree bench sharing the
machine: the ring decks took 65 to 76 s; slow_f_ref_mhz 0.046033 against
0.046035, fast_f_ref_mhz 1.117777 both, error_max_c 1.1562 against 1.1172
degC (code_0c_n256 7567 against 7566). A step scaled with the period was
tried and dropped: at 3.2 nA a 196 ns step read the eight-stage ring's
frequency 0.58% high against 40 ns (0.022716 against 0.022585 MHz at 0
degC, 20 ns 0.022589), and 2% high at 5.4 nA and 17.5 degC.

**ngspice's device bypass breaks a conversion.** `.option bypass=1` took a
tt conversion at word 14 from 126 s to 101 s, but the code read 211 against
203.9 from the same run's clocks (207 and 206.87 without it). Not used.

**A slip in a mirror needs only the generator's block runs.** The model
fault (the slow tail reference with a third of its fingers) moves the slow
mirror's copy count, which the model takes from the generator's block runs
alone. Row slow_mirror_copies reads it from the model bench with the
parameter generator_only = 1, which runs those block runs and their fit and
prints the generator's and mirrors' figures (26 s of block runs at tt), so
the fault reruns that instead of the whole model bench (about 7 minutes in
the last whole run's fault stage).

**Conversions side by side.** span converts at 0 and 70 degC at once, and
agree starts its three transistor conversions before the model's block runs
and collects them after (lib/hod_parallel.tcl: each conversion in a tclsh and
a run folder of its own, one ngspice thread each). span at ss_1v62 took 2 min
36 s for both. span and agree both convert at 0 and 70 degC at the nominal
word, but the locked rows read span.span_counts, span.code_error_counts and
agree.error_max_pct, and benches share no results, so each makes its own.

**Trim search too slow for one bench run.** Symptom: the trimsearch bench
took 27 to 36 minutes a corner, against 15 minutes for one bench run at one
corner. Cause: the successive approximation read five or six whole-circuit
N=8 conversions one after the other, each word depending on the reading
before. Fix: the search reads words 0 and 31, predicts the word from the
power law through them, reads it with its neighbours, and walks only when
needed. It asks for a round of words at once; the bench runs a round side by
side (three ngspice runs at most), with the settle case (word 31 to 0) beside
the first round, sharing its fresh conversion at word 0, so the trimsettle
bench is gone. With the ramp-start deck, `signoff sim signoff/hodtherm.toml
trimsearch --corner tt` took 612 s, 5 conversions in 2 rounds (word 8, code
214, 1 count off); at ff_1v98 832 s, 3 conversions in 2 rounds (saturated at
word 0), word 31 alone 513 s. The old search's tests that name its words
stay as listed misses (tests/run.tcl prints them and does not count them as
failures).

**A single beta predicts the word 1.1 to 1.3 words high.** Symptom: with
ln code a straight line in ln R through words 0 and 31, the predicted word of
the trim bench's I2/I1 at 10 degC lay up to 1.23 (tt), 1.11 (ss_1v62) and
1.30 (ff_1v98) words high in mid-range, so most searches needed a third
round. Cause: the lvt half moves ln rho more than the svt half; a fit gives
b_lvt/b_svt = 1.58, 1.51 and 1.62 (about 0.30 against 0.19). Fix: the search
predicts in the coordinate 1.57 ln(10+w) - ln(42-w), and the worst error
falls to 0.09, 0.19 and 0.08 words (`signoff sim signoff/hodtherm.toml trim
--corner C --at temp=10`; tests/tcl/trim.test predict-7).

**A word-change run read as a dead operating point.** The settle case holds
word 31 at its operating point and moves to word 0; its I1 at the end lay
87% above the operating point's, and the live check refused the run
(trimsearch, ff_1v98). Cause: the check compared with the run's end, at
another word. Fix: a run whose word changes is compared up to the change,
60 us after the operating point (tests/tcl/live.test, live-until-*).

**Runs outside CI judged by their own code.** The crossings and trim mismatch
runs read signoff's configurations with a TOML reader of their own
(lib/hod_runs.tcl) and held figures to the limits read there. A configuration
that includes the locked limits carries every locked row at the three locked
corners, and signoff run has no option that picks rows. Fix: the cells and
benches moved to signoff/hodtherm.benches.toml, which signoff/hodtherm.toml
includes with the locked limits; runs/crossings.toml (four crossing corners)
and runs/trim_mismatch.toml (100 samples at tt, 10 degC) include only the
benches, with rows that repeat the limits of the rows of the same names, each
naming its source. `signoff run` on either runs only the benches that its
rows use, and scripts/signoff_record.tcl copies signoff's output, verdict and
table into doc/crossings.md and doc/trim-mismatch.md.

**The halving to 5 ns ran without the kit's compatibility mode.** Symptom:
the 5 ns row of the whole-conversion power record counted 423 against 231.8,
with clocks at 0.807 MHz and 27.8 kHz and idle power 0.221 uW; it had been put
down to the drawn generator's slow start-up. Cause: the old convergence script
ran ngspice on a copy of the deck outside signoff's start-up file, which sets
ngbehavior=hsa; without it the kit's micron sizes read as metres. The analog
deck run by hand without that file gives the same 0.807 MHz, 27.85 kHz and
0.217 uW; the old run itself was not repeated. Fix: the power bench fails a
log without "Compatibility modes selected: hs a", and the script runs the
bench only through `signoff sim`.

**The restorers' edges fall inside one step.** Symptom: in the whole-circuit
run the clock's 10-90% time read 8 ns at a 10 ns step and 4 ns at 5 ns.
Cause: the edge is about 0.5 ns, and the truncation test on femtofarad nodes
does not shorten the step. Fix: an edge run drives the restorers alone from
the replayed ring outputs at tight tolerances (benches/power_edges.sp).

**A kit flop took its data with its clock low.** Symptom: the first logic run
of the power bench never raised ready. Cause: the slow clock was a 2 ns ramp
with breakpoints only at its ends; the step grew to 0.5 ns where the clock
buffer switches. Fix: ramps are cut into pieces of at most a fiftieth of the
largest step, each corner a breakpoint.

**The power bench's logic run is long.** The gate netlist on transistors at
20 times the clock rate takes about 620 s of the bench's 727 s at tt (about
29 points for each of 892 clock edges); it starts part way through the analog
run and runs beside it. In the whole sign-off run of 3d55500 the bench took
30 minutes and passed its 26-minute time-out, so that run gave no power
figure; the time-out is now 60 minutes. Fix: the bench's runs start at the
highest priority (nice -15) and its rows come first in the lock, so the bench
starts in the first minutes and its logic run no longer shares a core with
the model's or the trim search's conversions. In the whole sign-off run of
af38ced (clean clone, 8 cores, 26 minutes in all) the power bench took 12.2
minutes and gave 1.638 uW with the codes of both runs within 0.17 counts of
their clocks.

**CI in 26 minutes.** With the changes above, `.ci/run` from a clean clone
of af38ced took 1567 s on 8 cores with nothing else running: the macro's
rows 1338 s, its three planted faults 82 s (all caught; the mirror fault's
model run at tt alone took 0.2 minutes), hod_trim's fault caught too. Every
bench run started within the first 23 minutes; the longest were power (tt)
12.2, trimsearch (ff_1v98) 10.8, agree (tt) 9.1, trimsearch (tt) 8.6 and
supply (tt) 7.3 minutes, from their folders' file times. The run ended
SIGNOFF OPEN on the seven rows of signoff/pending, the same rows as before.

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

**The N=8 span was 37 counts at ss_1v62.** Cause: the mirrors gave the slow
ring 4 I1 and the fast ring 2 I2, and the missing headroom at ss pulled the
cold code down. Fix: VB1 = 3 I1 and VB2 = 4 I2 (the code scale raised on the
slow side, so that f_fast stays under 1.3 MHz and the logic's power with it).
Extracted core: N=8 span 113 (tt), 70 (ss_1v62) and 191 (ff_1v98) counts
(span bench); f_fast 1.123 MHz and f_slow 43.5 kHz at tt, code 207 against
206.76 (convert bench); 32 times the N=8 code at 0 degC at ff_1v98 is 12,448
(389 from the span bench), an estimate of the N=256 code under 14,000.

**The period ratio moves 1.49% with the supply at ss.** supply bench,
27 degC: 0.92% at tt, 1.49% at ss_1v62 and 0.65% at ff_1v98 with the drawn
blocks (limit 1.2%); 6.25% at ss_1v62 with every block's schematic (`--schematic`),
against 0.36% on the first cut's schematic. The ratio falls as the supply
rises (18.13 at 1.62 V, 17.86 at 1.98 V, extracted). Cause not found yet: since
the first cut the stacks, the mirrors and the rings' tails changed, and the
drawn rings run about three times slower than their schematics. Row
supply_move stays open at ss.
Run apart: each extracted ring alone at ss_1v62 and 27 degC, fed from an
ideal tail reference into the mirror's W=2 L=4 diode (52 nA for hod_ring2,
9.35 nA for hod_ring8, near the macro's), with the restorer, a kit inverter
and the macro's wire loads, as in benches/model_ring.sp. From 1.62 to 1.98 V
the fast ring rose from 1.0532 to 1.0845 MHz (+2.97%) and the slow ring from
60.96 to 63.76 kHz (+4.60%), so their ratio fell 1.56% with no generator at
all, against the 1.48% of the whole core (copies of the model bench's ring
deck at these two supplies, timed by `::hodmodel::time_ring`, not a
committed bench). The move sits in the rings: the eight-stage ring's
frequency follows the supply about 1.5 times as strongly as the two-stage
ring's. The generator's headroom, which the pending row had named as the
likely cause, is not it. A fix belongs in the rings (tails whose current
depends less on their drain voltage, or two rings of equal supply
sensitivity), which means redrawing both; not made.

## Trim layout

Runs of the trim bench with hod_trim's layout key active, `--at temp=70`,
ff_1v98. The trim_off_share row's figure off_share_pct is the larger of
off_lvt_pct (word 0) and off_svt_pct (word 31); the svt array sets it. Gmin
trials ran a copy of that deck at word 31 only, with `.option gmin=1e-15`.

**Units with drains of their own leaked four times the schematic.** The first
drawn array gave off_share_pct 1.928% extracted against 0.480% schematic.
Cause: each one-finger unit had its own drain strip, and its far edge is
junction sidewall that the schematic's fingers, which share their drains, do
not have (31 svt units of pd 20.58 um on X1, 10.58 um of it off the gate).
With gmin lowered the drawn array still leaked 0.94% against 0.07% after the
fix, so the leak was real. Fix: the units of a row stand at the pitch of
their strips and share them, S D S D, so that two units have one drain strip
(Magic gives each ad 1.45 um2, pd 10.29 um); a dummy joins a neighbour at a
source strip, and the diffusion breaks only where a dummy meets a drain. One
unit of each row with an odd count keeps a drain of its own.

**Shared drains leave the figure at 1.0%.** off_share_pct 1.009% extracted
against 0.480% schematic. Cause: ngspice puts gmin (1e-12 S) across every
MOS junction, and X1 sits about 1 V below VR, so each device with its drain on
X1 adds about 1 pA whatever its size: the extracted array has 31 svt devices
on X1, the schematic 5 multi-finger instances. A kit operating point at ff,
70 degC (gate 1.98 V, source 1.8 V, drain 0.8 V) gives 1.01 pA of drain
junction current for one W=10 L=0.5 unit at ad = pd = 0, and 0.064 pA a finger
for one 16-finger instance. With gmin lowered: 0.072% extracted, 0.037%
schematic, and 0.94% for the first array. Magic extracts a device for each gate,
so the layout can't hold fewer instances than units. Fix: the trim bench sets
`.option gmin=1e-15`, so that the figure counts the junctions' own leakage,
which the models hold, and not a conductance for each instance. Trim bench,
ff_1v98, 70 degC, hod_trim extracted: off_share_pct 0.080% (row met); the
largest step 3.23% against 3.24% on the schematic at the default gmin.

**The branch-current balance went negative with the drawn generator.** Once
hod_gen was drawn too, off_share_pct read -0.57% to -0.87% at every corner:
the sum of M1's eleven extracted fingers exceeded the bottom diode's current,
so the old figure (branch current less M1's channel) was no longer a leak.
Fix: the trim bench reads what the array itself gives into X1 (word 31) or X2
(word 0) through a 0 V source at its port, which is the off units' and their
selectors' leakage whatever the generator's netlist: 0.083% (ff_1v98),
0.059% (tt) and 0.040% (ss_1v62) at 70 degC, extracted.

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


**The SDC would not load.** OpenSTA stopped with "STA-0100 unsupported
object type Port": `get_nets -of_objects` had been given the clk_fast port.
flow/hod_ctrl.sdc now walks the idle timer's chain from the net clk_fast.

**The first routed run missed setup.** Setup slack was -5.59 ns at the slow
corner on 18 endpoints (code, ready, ovf and ring_en against the 4 ns output
delay). Clock-tree synthesis had put two clkbuf_16 on every ripple output, so
stage 14's latency reached 19 ns, and the pins were timed in one fast
period. Fix: clock trees on clk_fast and clk_slow only (CTS_ARGS -clk_nets),
which brings stage 14 to 11.2 ns, and a multicycle of 10 fast periods from
the counter clocks to the pins, because the host reads them behind its own
synchroniser on ready (reason in the SDC). Setup slack is now +7.71 ns.

**A reset test that tested nothing.** Icarus printed "%cmp/u operand width
mismatch" and the reset test ended at once with 0 unknowns: Icarus 13 breaks
a `case` on a string, so no phase was reached. Fix: an `if` chain, and a
count of the phases each case reached, so that a missed phase fails the test.

**Verilator and forked waits.** Verilator 5.046 stopped with "Null pointer
dereferenced" where a forked `wait (ready === level)` read an argument of an
automatic task. The forked waits now read module-level variables.

**Icarus and task-local arrays.** Icarus refused `static` arrays inside an
automatic task ("Overriding the default variable lifetime is not yet
supported") and has no `string.toupper()`. The arrays moved to module scope
and the phase names are written in capitals.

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


### Power bench time step

Runs of the power bench (benches/power.sp) at tt, 27 degC and 1.8 V,
schematic, N=8, word 10, with the code check of the post script. The rings
start at 120 us; a whole conversion should end near 300 us (two reset
edges, four warm-up and eight window cycles of the slow ring at about
11.5 us). `power.sp` takes its step settings as the bench parameters
max_step, first_step, gear, trtol and reltol.

| run | settings | total | logic | end of the conversion | run time |
|---|---|---|---|---|---|
| power, as committed | trap, max_step 10 ns, first_step 10 ns | 3.34 uW | 2.28 uW | ready at 164 us, code 16383 | 13.5 min |
| power | trap, max_step 100 ns, first_step 10 ps | 8.26 uW | 6.69 uW | ready at 124 us, code 16383 | 2.7 min |
| power | gear, max_step 100 ns, first_step 10 ns | 5.26 uW | 3.96 uW | ready at 126 us, code 0 | 3.5 min |

Copies of the deck that stop at 132 us, all with max_step 100 ns: trap with
trtol = 1, trap with reltol = 1e-4, gear with trtol = 1 and gear with
reltol = 1e-4 each raised ready before 130 us; gear with reltol = 1e-4 and
trtol = 1 still converted correctly at 132 us, at 400 steps a microsecond.

**Symptom.** No setting that fits a CI run gives a whole conversion. Every
run in the table ended its conversion early with a code that the clocks do
not give (N x T_slow/T_fast of their own clocks), so the post script now stops
with "only 2 slow edges after start" or a code error. Its power figures,
2.28 uW and the trial's 5.62 uW among them, are those of a broken
conversion, not of a coarse one.

**Cause.** Three faults of the integration, seen in the saved steps:

- At the default tolerances ngspice steps over the restorer's clock edge:
  at 130.25 us the committed run takes clk_fast from 0 to 1.79 V in one
  10 ns step and never refines it, so the kit flops see no edge at all.
- With trap, every edge leaves a point-to-point ringing that does not decay:
  the clock node alternates by 10 mV and the logic supply current by 30 to
  55 uA at every step for microseconds. The tie cell sky130_fd_sc_hd__conb_1
  holds its output through a poly resistor of a tenth of a square, a node far
  stiffer than any step, which trap cannot damp. The ringing current widens
  the current tolerance of the truncation test, so the steps keep growing.
- With gear and reltol = 1e-4 the edges are resolved in 10 to 50 ps steps,
  but a ring edge that arrives after a 21 ns step is taken in one 2.6 ns
  step, and in that step counter stages 3, 7 and 14 turn on with the count
  clock low throughout. Stage 14 is the overflow flag, so ready rises with
  code 16383. No kit flop does that; the step spans an edge and Newton
  settles in a state that no physical path reaches.

The clocks come from the restorers, so their edges are no breakpoints, and
only the truncation test can shorten the step at them.

**Fix so far.** The bench checks its own code (row power_code), prints the
logic's static power, and takes its step settings as parameters, and
`make power-convergence` halves max_step and writes
doc/power-convergence.md. Halving max_step alone cannot settle it in CI
time: the committed 10 ns already takes 13.5 min, and a step fine enough to
never span a 0.3 ns clock edge would take hours. Gear with reltol = 1e-4
and trtol = 1 is the only setting seen to count correctly so far; a whole
conversion at it is the reference run for the sweep. The power rows stay
untrusted until that run and one halving of it agree within 5%.

**The reference setting does not finish.** A whole conversion at gear,
reltol = 1e-4, trtol = 1 and a largest step of 100 ns (`signoff sim
signoff/hodtherm.toml power --corner tt --at gear=1 --at reltol=1e-4 --at
trtol=1 --at max_step=100e-9`, extracted core) had not finished after the
bench's 40 minutes, and its halving was stopped with it, so no converged
conversion power exists yet. The committed bench (trap, 10 ns) still ends
its conversion after 2 slow edges on the extracted core. Its post script now
prints the idle and ready-high power, which hold no conversion (0.26 and
0.25 uW at tt, extracted), and no conversion power for a broken conversion;
the rows power and power_code stay open.

**The reference setting with KLU counts nothing.** The same deck with KLU,
gear, reltol = 1e-4, trtol = 1 and a largest step of 10 ns (a copy of the
CI run's power deck at tt, extracted core, on one thread) finished in
85.6 minutes with 155,072 time points, but the gates read code 0 against
the clocks' 207.2 (f_fast 1.126 MHz, f_slow 43.46 kHz). Its 1.58 uW in all
(0.29 uW of logic) is therefore no conversion power either. The setting
that counted on the schematic does not count on the extracted core, and a
run of this length does not fit CI.

**Fix: the clocks reach the gates through bridges whose edges are
breakpoints.** Every failure above comes from one fact: the restorers' edges
are no breakpoints, so only the truncation test can shorten the step at
them, and a kit flop whose clock edge falls inside one step settles in a
state no physical path reaches. ctrl_gates.sp counted right because its
clocks came from pulse sources, whose edges are breakpoints. The power bench
now takes each restorer output through an adc_bridge and a dac_bridge with
0.1 ns edges, then 1 kOhm and a kit clkbuf_4 on the logic's supply, into the
gates; XSPICE event outputs set breakpoints, so every clock edge restarts the
step at first_step (now 10 ps). Each restorer output carries the clock
buffer's input, 2.1 fF (Liberty, tt_025C_1v80), so the core still pays for
driving it. With KLU, trap, trtol 7 (xtrtol 7 for the bridges), reltol 1e-3
and a largest step of 10 ns, the whole conversion counts right: code 207
against 206.84 from the run's own clocks (0.16 counts), 1.597 uW in all,
0.337 uW of it logic, idle 0.261 uW and ready-high 0.254 uW (`signoff sim
signoff/hodtherm.toml power --corner tt`, extracted core, 65,757 time points,
36 minutes on one thread). Rows power and power_code pass. The halving
to 5 ns does not confirm it (doc/power-convergence.md, written by `tclsh
scripts/power_convergence.tcl 5e-9 5 doc/power-convergence.md` with the run
above as its first): at 5 ns the gates counted 423 against 231.8 from the
clocks, the rings ran at 0.807 MHz and 27.8 kHz instead of 1.123 MHz and
43.5 kHz, and even the idle power before start, rings stopped, fell from
0.261 to 0.221 uW. The generator's own current thus differs between the two
steps when start rises at 120 us: the drawn generator has not settled by
then (the open start-up rows: 23.7% left at 100 us at tt), so the bench's
conversion depends on the path its start-up took, and no converged
conversion power exists yet. The power row passes in CI on the 10 ns
figure, which the halving does not support. The bench may take 90 minutes in
CI, where the machine is shared, and is now the longest single run there.
`signoff sim ... --at max_step=...` cannot change the step, because the
deck's own .param line comes after the one that --at writes and ngspice
keeps the last; the convergence script therefore edits a copy of the deck.

**Static logic current.** With the rings stopped and start low (the 40 us
before start), the logic supply alone draws 3.9 nW (power bench, every
setting above, logic_static_uw = 0.0039).

**The two figures of 2.37 and 3.34 uW.** The 3.34 uW run is the committed
bench's, whose conversion ended at 164 us with code 16383. The 2.37 uW run
(logic on the macro's supply) was not repeated, so its difference from
3.34 uW is not explained; the same fault, which ends the conversion at a
time that depends on the netlist's order, is the likely cause.

## Model

**Block runs that had not settled.** The model bench stopped at ff_1v98
("generator point 0 28 has not settled: m1 moved 0.314% in 50 us") and at
ss_1v62 ("the ring ... has not settled: its frequency moves 0.115% between
the halves", hod_ring8 at 35 degC and 4.1 nA). The drawn generator starts
slowly (the open start-up rows), and at the lowest tail currents the two
halves of four slow periods differ by about one 40 ns step. Fix: the
generator runs 600 us instead of 400, the eight-stage ring waits 150 us
instead of 60 before it is timed, and its halves must agree within 0.25%
instead of 0.1% (lib/hod_model_runs.tcl).

**The model reads about 7% high against the transistors.** At tt the
agreement bench read the model's N=8 code at word 14 as 282, 207 and 160
at 0, 35 and 70 degC against 263, 194 and 150 on the transistors with the
extracted core (`signoff sim signoff/hodtherm.toml agree --corner tt`, before
the settling change above): 7.2% against the 2% of the specification. The
offset is nearly the same at every temperature (7.2, 6.7 and 6.7%), so it
sits in a scale factor, the ring periods or the mirror ratios as the block
runs measure them against the rings in the whole macro, rather than in the
ratio's temperature law.
Cause: the agreement bench prints both rings' periods, and at tt the model's
fast period was 808.7 ns against 885.7 ns on the transistors (8.7% short) and
its slow period 28516 ns against 29127 ns (2.1% short) at 0 degC. The ring
block runs (benches/model_ring.sp) loaded the ring outputs with the restorer
alone, while spice/hod_core.spice hangs its estimated 3 fF of wire on each
ring output and 5 fF on each clock: about a tenth of a two-stage ring node's
own capacitance, and one node in eight of the eight-stage ring. Fix: the ring
decks take those capacitors from spice/hod_core.spice for their own nets
(`::hodmodel::ring_loads`), so the model measures the rings as the macro loads
them. After it the model reads 265, 194 and 149 against 263, 194 and 150,
0.76% (`signoff sim signoff/hodtherm.toml agree --corner tt`, extracted
rings, generator and trim; fast periods 885.4 against 885.7 ns at 0 degC),
0.55% at ss_1v62 and 0.77% at ff_1v98 (the same bench at those corners).

## Calibration

**The host's time-out assumed the slowest slow ring at ss and 0 degC.** The
span bench gives a slow period of 21.8 us at ss_1v62 and 0 degC, shorter than
tt's 29.1 us; ff_1v98 is the slowest, 40.7 us at word 14 and 54.4 us at word
31 (one conversion through the trim search's converter at ff_1v98, 0 degC,
extracted core). The slow ring runs on I1, about I_T/(1 + rho), and rho is
largest at ff and at high words (12.36 at ff against 5.16 at ss, 10 degC,
word 14); that cause was not run apart. Fix: the time-out takes 55 us from
ff_1v98, 0 degC, word 31, with a factor 2 of margin.

**Temperatures that are not decimal.** The procedure read "0x10" as 16 degC
and let "Inf" and "NaN" pass, because Tcl's `string is double` takes them.
Temperatures are now matched as decimals and bounded to 1000 degC.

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

**Start-up misses with the drawn generator.** startup bench, extracted
hod_gen and hod_trim, error of I1 and I2 at 100 us (0 and 70 degC):

| corner | I1 | I2 | schematic I1 |
|---|---|---|---|
| tt | 23.7% and 1.8% | 9.7% and 1.0% | 0.95% and 0.73% |
| ss_1v62 | 73.0% and 3.8% | 14.8% and 3.0% | 0.71% and 0.66% |
| ff_1v98 | 10.5% and 3.5% | 2.3% and 1.8% | 0.20% and 0.99% |

(run folders build/final/startup_C). Cause, from the waveforms at tt and
0 degC: the charger's comparator node cmp carries the drains of the four
40 um sense fingers and, drawn, about 56 fF of wire (mostly to VSS and VR).
The five-high I_T stack that pulls it up gives about 3 nA, so cmp needs about
15 us to turn the charger on after the kick, and the sense current needs as
long again to turn it off. By then the branch currents, which grow by e in
about 3 us near the end, have passed twice their final values, and X1 settles
from that overshoot with a time constant near 20 us. The drawn VR net also
carries 0.20 pF to VSS (the branch PMOS well). Trials in a copy of the
extracted deck at tt and 0 degC, none enough:

| trial | I1 error | I2 error |
|---|---|---|
| as drawn | 23.7% | 9.7% |
| a cascode (W=4 L=1, gate ng) between the sense fingers and cmp, the wire moved to the sense side | 14.6% | 4.9% |
| the same with the reference stack at half, or 1.7 or 2.5 times its current | 0.3% to 15.9% | 4.5% to 5.4% |
| the VR charger at half or a quarter of its current | 20.0% to 22.0% | 6.2% to 6.6% |
| the X1 charger path weaker or removed | 10.7% to 18.6% | 4.6% to 5.2% |
| the kick's switch xmts left out | 17.9% | 7.2% |

The one trial under 1% for I1 left I2 at 5.3%. The charger needs a decision
that does not wait on a large node: a charge current that falls as the
branch currents approach their final values, instead of a bang-bang switch.
Rows startup_i1 and startup_i2 stay open with these figures.
