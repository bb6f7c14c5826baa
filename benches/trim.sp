* Hodtherm trim bench
* I2/I1 at each of the 32 trim words, each from its operating point with the
* supply and the trim pins steady: the currents over the last 20 us of a
* 70 us run, and over the first 20 us, which the post script holds to the
* last to tell the live state. At word 0 every lvt unit is off, and at
* word 31 every svt unit: what the array then gives into X2 (or X1) through
* its port is their leakage, printed as a share of the branch.

* ngspice puts gmin (1e-12 S by default) across every device's junctions. On
* X1, about 1 V below the arrays' bulk VR, that is 1 pA for each device
* instance, whatever its size: the extracted array has one instance a unit
* against the schematic's one a group, so the default counted instances, not
* leakage. The junctions' own leakage stays in the models.
.option gmin=1e-15

.param word=0
vdd vdd 0 {vdd}
xgen vdd 0 vr x1 x2 hod_gen
xtrim vdd 0 vr x1t x2t t0 t1 t2 t3 t4 hod_trim
* the array's branch ports through ammeters: positive out of the array
vx1t x1t x1 0
vx2t x2t x2 0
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

.save @SAVE(xgen.xn1c)@ @SAVE(xgen.xn2c)@ i(vx1t) i(vx2t)

.control
set num_threads=1

* sweep the word
foreach w 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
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

  * off units' share of their branch
  * At word 0 every lvt unit is off, so all that the array gives into X2 is
  * leakage of its off units and their selectors; at word 31 the same for the
  * svt units and X1.
  if $w = 0
    meas tran leak avg i(vx2t) from=50u to=70u
    let share = 100*leak/j2
    echo "off_lvt_pct = $&share"
  end
  if $w = 31
    meas tran leak avg i(vx1t) from=50u to=70u
    let share = 100*leak/j1
    echo "off_svt_pct = $&share"
  end
end
.endc
.end
