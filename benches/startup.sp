* Hodtherm start-up bench
* Both branch currents 100 us after a 10 us supply ramp, against the final
* values of a separate operating point. The operating point must be the live
* state: a loop that never started would match itself at a few pA.

* ramp = 0 holds the supply for the operating point
.param ramp=1
vdd vdd 0 pwl(0 {vdd*(1-ramp)} 10u {vdd})
xgen vdd 0 vr x1 x2 hod_gen
xtrim vdd 0 vr x1 x2 t0 t1 t2 t3 t4 hod_trim
xmirror vdd 0 x1 x2 vb1 vb2 hod_mirror

* nominal word 14 through a pin resistance
rt0 t0 0 1k
rt1 t1 b1 1k
rt2 t2 b1 1k
rt3 t3 b1 1k
rt4 t4 0 1k
vb1b b1 0 pwl(0 {vdd*(1-ramp)} 10u {vdd})

.save @SAVE(xgen.xn1c)@ @SAVE(xgen.xn2c)@ @SAVE(xgen.xmsu)@

.control
set num_threads=1

* final values from the live operating point
alterparam ramp = 0
reset
op
let f1 = @ID(xgen.xn1c)@
let f2 = @ID(xgen.xn2c)@
let leak = abs(@ID(xgen.xmsu)@)
let i1_final_na = f1*1e9
let i2_final_na = f2*1e9
let startup_leak_pct = 100*leak/f1
echo "i1_final_na = $&i1_final_na"
echo "i2_final_na = $&i2_final_na"
echo "startup_leak_pct = $&startup_leak_pct"
set final1 = $&f1
set final2 = $&f2

* ramp from zero
alterparam ramp = 1
reset
tran 0.2u 120u uic
let i_xn1c = @ID(xgen.xn1c)@
meas tran a1 find i_xn1c at=100u
let i_xn2c = @ID(xgen.xn2c)@
meas tran a2 find i_xn2c at=100u
let i1_err_pct = 100*abs(a1 - $final1)/$final1
let i2_err_pct = 100*abs(a2 - $final2)/$final2
echo "i1_err_pct = $&i1_err_pct"
echo "i2_err_pct = $&i2_err_pct"
.endc
.end
