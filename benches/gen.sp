* Hodtherm gen bench
* The generator with its trim array at the nominal word and the mirrors as
* load, from its operating point with the supply and the trim pins steady,
* at the run's temperature, then at 0, 35 and 70 degC for x: the currents
* over the last 20 us of a 70 us run, and over the first 20 us, which the
* post script holds to the last to tell the live state.

.param word=14
vdd vdd 0 {vdd}
xgen vdd 0 vr x1 x2 hod_gen
xtrim vdd 0 vr x1 x2 t0 t1 t2 t3 t4 hod_trim
xmirror vdd 0 x1 x2 vb1 vb2 hod_mirror

* trim pins through a pin resistance
rt0 t0 b0 1k
rt1 t1 b1 1k
rt2 t2 b2 1k
rt3 t3 b3 1k
rt4 t4 b4 1k
vb0 b0 0 {vdd*(word%2)}
vb1b b1 0 {vdd*(floor(word/2)%2)}
vb2b b2 0 {vdd*(floor(word/4)%2)}
vb3 b3 0 {vdd*(floor(word/8)%2)}
vb4 b4 0 {vdd*(floor(word/16)%2)}

.save v(vdd) v(vr) v(x1) v(x2) @SAVE(xgen.xn1c)@ @SAVE(xgen.xn2c)@

.control
set num_threads=1

* settle at the run's temperature
tran 1u 70u
let i_xn1c = @ID(xgen.xn1c)@
meas tran i1 avg i_xn1c from=50u to=70u
meas tran i1_first avg i_xn1c from=0 to=20u
let i_xn2c = @ID(xgen.xn2c)@
meas tran i2 avg i_xn2c from=50u to=70u
meas tran i2_first avg i_xn2c from=0 to=20u
meas tran vr_end avg v(vr) from=50u to=70u
meas tran vdd_end avg v(vdd) from=50u to=70u
echo "i1_run = $&i1"
echo "i1_early_run = $&i1_first"
echo "i2_run = $&i2"
echo "i2_early_run = $&i2_first"
if i1 > 0
  let ratio = i2/i1
  let i1_na = i1*1e9
  let i2_na = i2*1e9
  let headroom_run = vdd_end - vr_end
  echo "ratio = $&ratio"
  echo "i1_na = $&i1_na"
  echo "i2_na = $&i2_na"
  echo "headroom_run = $&headroom_run"
else
  echo "gen: no current in branch 1 after settling"
end

* ratio at 0, 35 and 70 degC for x
foreach t 0 35 70
  set temp = $t
  tran 1u 70u
  let i_xn1c = @ID(xgen.xn1c)@
  meas tran j1 avg i_xn1c from=50u to=70u
  meas tran e1 avg i_xn1c from=0 to=20u
  let i_xn2c = @ID(xgen.xn2c)@
  meas tran j2 avg i_xn2c from=50u to=70u
  meas tran e2 avg i_xn2c from=0 to=20u
  meas tran vrt avg v(vr) from=50u to=70u
  meas tran vdt avg v(vdd) from=50u to=70u
  echo "i1_t$t = $&j1"
  echo "i1_early_t$t = $&e1"
  echo "i2_t$t = $&j2"
  echo "i2_early_t$t = $&e2"
  let rho = j2/j1
  let room = vdt - vrt
  echo "rho_$t = $&rho"
  echo "headroom_$t = $&room"
end
.endc
.end
