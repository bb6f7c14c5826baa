# Hodtherm datasheet

Hodtherm is a temperature-to-digital hard macro for a SKY130 microcontroller.
It runs from the 1.8 V domain (1.62 to 1.98 V), needs no reference clock, and
reads the die temperature from 0 to 70 °C. Two subthreshold branches that
differ only in the threshold of their upper PMOS set a current ratio I2/I1
that falls with temperature ("Design of CMOS based Temperature Sensor",
chapter II). I2 starves a two-stage ring oscillator and I1 an eight-stage
ring, and the control logic counts fast-ring edges during N slow-ring
periods. The code is therefore

    code = N · f_fast / f_slow

and after a two-point calibration your firmware computes the temperature as

    T = gain · (N / code) + offset

A 5-bit trim word, set once on the tester, centres the code of each part
that its words can reach, and reports any other part as saturated.

Every figure below names its source: **model** (the real-number model with
parameters from block simulations at that corner), **schematic** (every block
from its schematic) or **extracted** (hod_gen, hod_trim, hod_ring2 and
hod_ring8 from their drawn layouts, with hod_mirror, hod_restore and the
wiring between blocks from their schematics), and the run that made it.
Runs are `signoff sim signoff/hodtherm.toml BENCH --corner C` unless another
command is named. The corners are tt (27 °C, 1.8 V), ss_1v62 (ss devices,
0 °C, 1.62 V, high resistors and capacitors) and ff_1v98 (ff devices, 70 °C,
1.98 V, low resistors and capacitors); a figure at another temperature says
so.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| rst_n | input | asynchronous reset, active low |
| start | input | raise to convert and hold high until you have read the code; low resets the conversion |
| nsel[2:0] | input | conversion length N = 8 · 2^min(nsel, 5): 8, 16, 32, 64, 128, 256, 256, 256 |
| trim[4:0] | input | trim word from the calibration, held for as long as the macro is used |
| code[13:0] | output | fast-ring edges in N slow periods; 16383 when the count saturates |
| ready | output | high when code is valid, until start falls |
| ovf | output | high with ready when the count saturated or a ring stopped |

Hold nsel and trim steady during a conversion. ready, ovf and code are
asynchronous to your clock: synchronise ready and read code once your
synchronised ready is high.

## Conversion

A conversion follows a four-phase handshake.

1. Raise start. The rings start and the control releases its reset in each
   clock domain through two flops.
2. The control discards one slow period after its reset synchroniser's two,
   while the rings settle, then opens the counting window for N slow periods.
3. When the window has closed in both domains, code is set, ready rises and
   the rings stop.
4. Read code and ovf, then lower start. ready falls and the macro is idle.

A conversion takes about (N + 5) slow periods from start to ready. The slow
period is 23.0 µs at tt and 27 °C (f_slow 43.5 kHz, extracted, convert, tt),
so N = 8 takes about 0.31 ms and N = 256 about 6.0 ms there. The slow ring is
slowest when cold at ff and at high trim words: 40.7 µs at ff_1v98, 0 °C, word
14 (extracted, span, ff_1v98) and 54.4 µs at word 31 (extracted, one
conversion through benches/trimsearch.tcl's converter at ff_1v98, 0 °C).

| N | conversion time at tt, 27 °C (typical) | host time-out |
|---|---|---|
| 8 | 0.31 ms | 2.20 ms |
| 16 | 0.48 ms | 3.08 ms |
| 32 | 0.85 ms | 4.84 ms |
| 64 | 1.59 ms | 8.36 ms |
| 128 | 3.06 ms | 15.40 ms |
| 256 | 6.00 ms | 29.48 ms |

### Dead rings and the host time-out

Each clock domain watches the other ring. If the fast ring stops, the control
ends the conversion after at most eight slow periods with ready and ovf high.
If the slow ring stops, it ends it after 1024 fast periods with the window
shut, again with ready and ovf high. A code read with ovf high is no
temperature.

If both rings stop, ready never rises. Stop waiting after the host time-out

    time-out = 2 · (N + 12) · 55 µs

(the table above), lower start, and treat the conversion as failed. The
55 µs is the slowest slow period measured (above), with a factor of 2 as
margin. The production procedure uses the same time-out.

### Changing the trim word

After the trim word changes on a powered macro, wait 250 µs before you start
the next conversion, so that the generator's stacks settle. A conversion
started 250 µs after a change from word 31 to word 0 read within 0 counts of
a fresh start at word 0 at every corner (10 °C, extracted, the trimsearch
bench's settle case, whole sign-off run of af38ced). The production procedure
waits the same time.

## Electrical characteristics

Over the three corners unless a temperature is given. Min, typical and max
are the least, the tt and the largest of the three corners' figures.

| parameter | min | typical | max | unit | source, run |
|---|---|---|---|---|---|
| supply voltage | 1.62 | 1.8 | 1.98 | V | specification |
| die temperature | 0 | | 70 | °C | specification |
| f_fast at 27 °C, word 14 | | 1.123 | | MHz | extracted, convert, tt |
| f_slow at 27 °C, word 14 | | 43.5 | | kHz | extracted, convert, tt |
| N=8 code at 0 °C, word 14 | 181 (ss_1v62) | 263 | 389 (ff_1v98) | counts | extracted, span |
| N=8 code at 70 °C, word 14 | 111 (ss_1v62) | 150 | 198 (ff_1v98) | counts | extracted, span |
| N=8 span, 0 to 70 °C | 70 (ss_1v62) | 113 | 191 (ff_1v98) | counts | extracted, span |
| N=8 code against N·T_slow/T_fast of its own clocks | | 0.19 | | counts | extracted, convert, tt |
| I2/I1 at word 14, 10 °C | 5.16 (ss_1v62) | 8.01 | 12.36 (ff_1v98) | | extracted, trim |
| sigma of I2/I1, 30 seeds, 27 °C | | 0.86 | | % | extracted, gen (each corner) |
| largest trim step, 0 and 70 °C | | | 3.54 (ff_1v98, 0 °C) | % | extracted, trim |
| period-ratio move, 1.62 to 1.98 V, 27 °C | 0.70 (ff_1v98) | 0.93 | 1.48 (ss_1v62, limit 1.2 missed) | % | extracted, supply |
| I1 and I2 within 1% of final after a 10 µs ramp | | | 73% left at 100 µs (ss_1v62, 0 °C, limit missed) | | extracted, startup |
| idle power, start low | | 0.26 | | µW | extracted core from its conversion run plus the logic's static power on kit cell transistors, power, tt |
| power with ready high, rings stopped | | 0.25 | | µW | extracted, power, tt |
| power during a conversion, N=8 | | 1.64 | | µW | extracted core (1.285 µW) plus the logic's energy per conversion on kit cell transistors (0.353 µW), power, tt, 20 ns largest step (whole sign-off run of af38ced); 1.638 µW at 20 ns and 1.625 µW at 10 ns, 0.82% apart (make power-convergence on af38ced, doc/power-convergence.md) |
| settle time after a trim-word change | | 250 | | µs | trim/hod_trim.tcl; extracted, trimsearch (settle case) |

Figures at ss_1v62 are at 0 °C and those at ff_1v98 at 70 °C unless the row
names a temperature. f_fast must stay under 1.3 MHz at tt to keep the logic's
share of the power budget.

## Trim and calibration

Each part is trimmed and calibrated in two insertions by the procedure in
trim/hod_trim.tcl. It talks to the part through a converter callback, so
the same procedure drives a tester, the real-number model and ngspice.

1. **Cold insertion, 10 °C.** The procedure searches the trim word for the
   N=8 code nearest the target 215, then takes an N=256 reading at that
   word. The search reads in rounds: words 0 and 31, which give saturation
   and the part's beta; the word that the power law through them predicts
   (R(w) = u(10+w)/(42−w), the lvt half weighted 1.57 against the svt half),
   with its two neighbours; then, since mismatch can break monotonicity, the
   neighbours of the nearest word read, until both neighbours of the nearest
   word have been read (the lower word on a tie).
2. **Hot insertion, 60 °C.** The procedure takes an N=256 reading at the same
   word.
3. **Calibration.** From the two readings it computes a fixed-point gain and
   offset and reports the trim status: in range, or saturated low or high
   (the target lay beyond word 0 or word 31).

Either insertion may come first. A hot insertion that comes first takes an
N=256 reading at each of the 32 words, and the calibration keeps the one at
the word that the cold search picks later. Every reading carries its word,
and a pair taken at different words is refused.

The procedure stops with an error, and writes nothing, on a missing,
garbled, overflowed or timed-out reading; on readings whose N/code is the
same at both temperatures; on insertions less than 20 °C apart; on two cold
or two hot insertions; on readings at different words; and on a gain or
offset outside the format below.

| procedure | returns |
|---|---|
| `::hodtrim::cold_insertion convert temp_c` | kind cold, temp_c, word, status, the search's own result, the N=256 reading |
| `::hodtrim::hot_insertion convert temp_c ?word?` | kind hot, temp_c, readings (one at word, or 32 without it) |
| `::hodtrim::calibrate first second` | word, status, cold_temp_c, hot_temp_c, gain_q, offset_q, gain, offset and the format's constants |
| `::hodtrim::temperature calibration n code` | °C, computed as your firmware does |
| `::hodtrim::timeout_us n` | the host time-out for a conversion of length N, in µs |
| `::hodtrim::search convert ?-target code? ?-n N? ?-batch batch?` | word, code, target, error_counts, status, readings, conversions, rounds and beta |

The converter is called as `{*}$convert word n` and returns a dict with word,
n, code, ovf and an optional status (ok or timeout). A batch converter is
called as `{*}$batch words n` and returns one reading per word, in the order
asked.

### Tester time of the trim search

A tester makes each round's conversions one after the other, each 250 µs
after its word change; a batch converter (`-batch`) may take a round at once.

| part | N=8 conversions | rounds |
|---|---|---|
| in range, predicted word nearest (typical) | 5 | 2 |
| in range, prediction one word off | 6 | 3 |
| saturated low or high | 3 | 2 |
| worst case, the procedure's bound | 12 | 11 |

Across every target between the codes of words 0 and 31 on the trim bench's
I2/I1 at 10 °C (codes taken as 26.85·I2/I1; the procedure alone,
tests/tcl/trim.test corners-1), the search took 5 conversions or fewer for 135
of 149 targets at tt, 89 of 96 at ss_1v62 and 220 of 231 at ff_1v98, never
more than 6; the successive approximation it replaces took 5 or 6. Past 12
conversions the search stops with an error. At tt a part takes about 5 ×
(0.25 ms + 0.31 ms) = 2.8 ms of conversions at N=8 (about 13 slow periods of
23 µs each, estimated from the conversion protocol), and at worst about 12 ×
(0.25 ms + 0.71 ms) = 11.5 ms, taking every conversion at the slowest slow
period measured, 54.4 µs (above).

### Fixed-point format

| field | type | unit | range |
|---|---|---|---|
| gain_q | signed 32-bit integer | 1/256 °C | not 0, magnitude under 2^22 |
| offset_q | signed 32-bit integer | 1/256 °C | magnitude under 2^23 |
| result | signed 32-bit integer | 1/256 °C | |

Your firmware computes

    result = round(gain_q · N / code) + offset_q

rounding to the nearest integer with halves away from zero. In C, with code
positive and p = gain_q · N, that is `(p >= 0 ? p + code / 2 : p - code / 2) / code`.
Every intermediate fits a signed 32-bit integer for N from 8 to 256 and code
from 1 to 16,383. gain_q is the two-point gain rounded to 1/256 °C, and
offset_q places the line midway between the two calibration points with that
rounded gain. Against the exact line through the two readings the result is
off by at most 0.0042 °C for N/code up to 0.128, that is for N=256 codes from
2,000 (tests/tcl/calibration.test measured 0.0037 °C at worst on a known
curve). The gain is positive on a working part, because N/code rises with
temperature.

## Accuracy after calibration

The error after the two-point trim comes from the real-number model
(model/hod_model.sv), whose parameters the model bench fits to block
simulations of the extracted core at each corner: the generator over
temperature and every trim word, each ring over tail current and
temperature, and the mirrors. The real procedure of trim/hod_trim.tcl drives
the model: the search and N=256 reading at 10 °C, the N=256 reading at 60 °C,
gain and offset; then N=256 conversions from 0 to 70 °C in 5 °C steps are
turned into temperature by the fixed-point formula above.

| corner | trim word | largest error, 0 to 70 °C | margin to ±2.0 °C | N=256 code at 0 °C |
|---|---|---|---|---|
| tt | 8 | 1.11 °C | 0.89 °C | 7,567 |
| ss_1v62 | 28 | 0.48 °C | 1.52 °C | 7,442 |
| ff_1v98 | 0 (saturated) | 1.59 °C | 0.41 °C | 9,156 |

(model, `signoff sim signoff/hodtherm.toml model --corner CORNER --out
build/sim/model_CORNER`, one run for each corner, with the rings' block runs
loaded as the macro loads them.) The error is zero at the two calibration
points and bows by up to 1.6 °C between and beyond them, the curvature of
1/rho against temperature. The stretch goal of ±1.0 °C is met at ss_1v62
only. Every N=256 code at 0 °C fits the 14-bit counter with room to spare.

The model's N=8 code lies within 0.8% of the transistors at every corner:
265, 194 and 149 against 263, 194 and 150 at 0, 35 and 70 °C at tt, word 14
(0.76%), 0.55% at ss_1v62 and 0.77% at ff_1v98 (`signoff sim
signoff/hodtherm.toml agree --corner CORNER`, extracted core).

![N=256 code after trim against temperature](datasheet-code.png)

![Error after the two-point trim against temperature](datasheet-error.png)

![I2/I1 at 10 °C against the trim word](datasheet-trim.png)

The plots are drawn by `make datasheet-plots` (scripts/datasheet_plots.tcl)
from the model bench's three runs above and the trim bench's run at 10 °C
(`signoff sim signoff/hodtherm.toml trim`, extracted), gathered in one
folder for PLOT_RUNS.

## Layout

The four analog blocks are drawn in Magic from the kit's device generators
(layout/, `make layout`). hod_mirror, hod_restore and the control logic are
not drawn yet; the control logic is placed and routed on its own by the
kit's OpenROAD flow (`make flow`).

| block | width × height | area |
|---|---|---|
| hod_gen | 173.3 × 88.3 µm | 15,302 µm² |
| hod_trim | 66.9 × 59.1 µm | 3,951 µm² |
| hod_ring8 | 67.0 × 16.6 µm | 1,115 µm² |
| hod_ring2 | 21.4 × 16.6 µm | 356 µm² |
| drawn analog blocks | | 20,724 µm² (0.021 mm²) |
| hod_ctrl, placed and routed on its own | | 2,542 µm² of cells in a 6,872 µm² die (flow) |

The NMOS stacks are common-centroid with dummies, M1 and M2 are interdigitated
with the trim units in the same rows and orientation, and both rings are built
from equal stage cells.

![The drawn blocks: hod_ring2, hod_ring8, hod_trim and hod_gen](layout.png)

## Limits not met

These limits of the specification are not met by this release. Each is
listed with its reason in signoff/pending, which CI prints, and in
doc/design-notes.md.

| limit | best figure (source, run) | reason |
|---|---|---|
| trim centre: N=8 code within 8 counts of the target after the search, 10 °C | 42 counts at ff_1v98, saturated at word 0 (extracted, trimsearch); 1 count at ss_1v62 | the trim span (×1.97 in I2/I1) is smaller than the corner spread, so no single target serves ss and ff; mismatch of the mirrors and rings, which the sigma of I2/I1 leaves out, also puts parts beyond the trim's reach at typical, where they fail the 8 counts |
| trim reach, low and high, 10 °C | −16.5% at ff_1v98, −17.9% at ss_1v62 (extracted, trim) | the same span; three arrangements recorded |
| generator headroom, at least 0.15 V | 0.071 V at ss_1v62, 0 °C (extracted, gen) | wider stacks broke the start-up rows in six attempts |
| start-up, I1 and I2 within 1% at 100 µs | 73% (I1) and 14.8% (I2) at ss_1v62, 0 °C (extracted, startup); 0.99% on the schematic | the drawn stack charger switches late |
| supply move, at most 1.2% | 1.48% at ss_1v62 (extracted, supply) | the rings: alone on ideal tail references their ratio moves 1.56% over 1.62 to 1.98 V at ss, the slow ring following the supply 1.5 times as strongly as the fast one |
| stretch: error within ±1.0 °C (a goal, not a limit) | 1.11 °C at tt, 1.59 °C at ff_1v98 (model) | the curvature of the ratio law |

