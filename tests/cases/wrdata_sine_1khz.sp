wrdata sine at 1 kHz
V1 a 0 sin(0.9 0.9 1k)
R1 a b 1k
C1 b 0 100n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 25u 3m 0 25u
wrdata wrdata_sine_1khz.txt v(a) v(b)
.endc
.end
