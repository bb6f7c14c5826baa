# Power bench step convergence

Written by scripts/power_convergence.tcl (`make power-convergence`); do not
edit. The power bench (benches/power.sp) at tt, 27 degC, 1.8 V, N=8, word
14, with the drawn blocks extracted: first as committed, then copies of its
deck with the largest step halved from one run to the next.
Power is the average over the conversion, from start to ready. Only two
successive runs that both counted the code within one count are compared.

| largest step (ns) | first step (ns) | total (uW) | logic (uW) | logic static (uW) | code | code error (counts) | f_fast (MHz) | f_slow (kHz) | time points | run time (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| 10 | 0.01 | 1.5970 | 0.3373 | 0.00391 | 207 | 0.161 | 1.1234 | 43.4514 | 65757 | 2166 |
| 5 | 0.01 | 1.1604 | 0.2418 | 0.00390 | 423 | 191.157 | 0.8069 | 27.8431 | 161978 | 5479 |

No pair of successive halvings moved total and logic power by under 5.0%.
