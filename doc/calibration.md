# Calibration

Each part is trimmed and calibrated on the tester in two insertions by the
procedure in trim/hod_trim.tcl. The cold insertion, at 10 °C, searches the
5-bit trim word for the N=8 code nearest the target 215 and then takes an
N=256 reading at that word. The hot insertion, at 60 °C, takes an N=256
reading at the same word. From the two readings the procedure computes a
fixed-point gain and offset, which the firmware applies to every later
conversion:

    T = gain · (N / code) + offset

Either insertion may come first. A hot insertion that comes first takes an
N=256 reading at each of the 32 words, and the calibration keeps the one at
the word that the cold search picks later. The converter is a callback
(`{*}$convert word n`, returning a dict with word, n, code, ovf and an
optional status of ok or timeout), so the same procedure drives a tester,
the real-number model and ngspice.

## Procedures

| procedure | returns |
|---|---|
| `::hodtrim::cold_insertion convert temp_c` | kind cold, temp_c, word, status (in_range, saturated_low or saturated_high), search (the search's own result), reading (the N=256 reading: word, n, code, ovf) |
| `::hodtrim::hot_insertion convert temp_c ?word?` | kind hot, temp_c, readings (one reading at word, or 32 readings without it) |
| `::hodtrim::calibrate first second` | word, status, cold_temp_c, hot_temp_c, gain_q, offset_q, gain, offset and the format's constants (below) |
| `::hodtrim::temperature calibration n code` | degC, computed as the firmware does |
| `::hodtrim::timeout_us n` | the host's time-out for a conversion of length N, in microseconds |

The following stop the procedure with a Tcl error that names the insertion
and the fault, and nothing is returned: a missing, garbled, overflowed or
timed-out reading, readings whose N/code is the same at both temperatures,
a hot insertion less than 20 °C above the cold one, two cold or two hot
insertions, readings at different trim words, a hot insertion that came
first without the cold word among its readings, a temperature that is not a
number, and a gain or offset outside the format's range.

## Fixed-point format

| field | type | unit | range |
|---|---|---|---|
| gain_q | signed 32-bit integer | 1/256 °C | not 0, magnitude under 2^22 (16,384 °C) |
| offset_q | signed 32-bit integer | 1/256 °C | magnitude under 2^23 (32,768 °C) |
| result | signed 32-bit integer | 1/256 °C | |

The firmware computes

    result = round(gain_q · N / code) + offset_q

and round() is to the nearest integer, halves away from zero. In C, with
code positive, it is `(p >= 0 ? p + code / 2 : p - code / 2) / code` for
p = gain_q · N. With the ranges above, p plus half a code and the result
fit in a signed 32-bit integer for every N from 8 to 256 and every code
from 1 to 16,383. The gain is positive on a working part, since N/code
rises with temperature.

gain_q is the two-point gain rounded to 1/256 °C. offset_q places the line
midway between the two calibration points with that rounded gain, rounded
to 1/256 °C. Against the exact line through the two readings the firmware's
result is then off by at most 0.0042 °C for N/code up to 0.128 (codes from
2,000 at N=256): 1/512 °C from offset_q, 1/512 °C from the division and
1/512 °C times N/code from gain_q.

## Host time-out

Both rings dead never raise ready, so the host stops waiting after
`::hodtrim::timeout_us N` microseconds:

    time-out = 2 · (N + 15) · 55 µs

that is 2,530 µs at N=8 and 29,810 µs at N=256. N + 15 slow periods cover
the window, the reset release, the warm-up, the close time-out of the
logic and the first edge. 55 µs is the slowest slow-ring period measured,
54.4 µs at ff_1v98, 0 °C and trim word 31 (extracted core), and the
factor 2 is the margin for high resistors and mismatch. The slow ring is
slowest at ff, where I1 is the smallest share of the generator's current,
and at 0 °C:

| corner, trim word | slow period at 0 °C | at 70 °C |
|---|---|---|
| ss_1v62, word 14 | 21.8 µs | 14.6 µs |
| tt, word 14 | 29.1 µs | 17.1 µs |
| ff_1v98, word 14 | 40.7 µs | 19.6 µs |
| ff_1v98, word 31 | 54.4 µs | |

The trim search's ngspice converter stops each simulation at this
time-out after start and returns a conversion without ready as timed out.
