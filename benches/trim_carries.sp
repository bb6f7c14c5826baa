* Hodtherm trim carries bench
* I2/I1 on both sides of the trim array's three major carries (7 to 8,
* 15 to 16, 23 to 24), each word from its operating point with the supply
* and the trim pins steady, as the trim bench does: the currents over the
* last 20 us of a 70 us run, and over the first 20 us, which the post script
* holds to the last to tell the live state.

.param word=7
vdd vdd 0 {vdd}
xgen vdd 0 vr x1 x2 hod_gen
xmirror vdd 0 x1 x2 vb1 vb2 hod_mirror

* trim array: its one instance line
xtrim vdd 0 vr x1 x2 t0 t1 t2 t3 t4 hod_trim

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

.save @SAVE(xgen.xn1c)@ @SAVE(xgen.xn2c)@

.control
set num_threads=1

* sweep the words beside each carry
foreach w 7 8 15 16 23 24
  alterparam word = $w
  reset
  tran 1u 70u
  let i_xn1c = @ID(xgen.xn1c)@
  meas tran j1 avg i_xn1c from=50u to=70u
  meas tran e1 avg i_xn1c from=0 to=20u
  let i_xn2c = @ID(xgen.xn2c)@
  meas tran j2 avg i_xn2c from=50u to=70u
  meas tran e2 avg i_xn2c from=0 to=20u
  let rho = j2/j1
  echo "rho_word$w = $&rho"
  echo "i1_word$w = $&j1"
  echo "i1_early_word$w = $&e1"
  echo "i2_word$w = $&j2"
  echo "i2_early_word$w = $&e2"
end
.endc
.end
