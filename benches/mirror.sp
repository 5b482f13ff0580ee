mirror  tail_mirror output current by code at five CT levels
* ----------------------------------------------------------------------
* mirror.sp   tail_mirror output current and reference by code
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Mirror fed from a 100 uA reference, CT held by a source
* ----------------------------------------------------------------------
xdut   ct    ibias  i1  i2  vdd  0  tail_mirror
vdd    vdd   0      dc {vdd}
iref   ibias 0      dc 100u
vct    ct    0      dc 0.7

* ----------------------------------------------------------------------
* Legs of the code
* ----------------------------------------------------------------------
.param code = 0
vi1    i1    0      dc {vdd * leg_i1(code)}
vi2    i2    0      dc {vdd * leg_i2(code)}

* ----------------------------------------------------------------------
* Code loop, one line a code
* ----------------------------------------------------------------------
.control
* The lines carry no "=", so that sign-off reads no figure from them. The
* post script chrtile.benches.mirror picks one code for each I1 and I2
* state from benches/legs.spice and turns the lines into figures.
let index = 0
repeat 16
  alterparam code = $&index
  reset

  * A failed dc leaves the const plot current, where the count reads 0.
  setplot const
  let points = 0
  dc vct 0.5 0.9 0.1
  let points = length(v(ct))
  if points <> 5
    echo "Error: no dc sweep of tail_mirror over CT at code $&index"
    quit 1
  end

  * ngspice counts a source current from its + node through the source,
  * so the mirror's output into CT is i(vct) and the supply draw -i(vdd).
  * What the supply gives beyond the output is the reference leg.
  let out_ua  = 1e6 * i(vct)
  let ref_ua  = -1e6 * i(vdd) - out_ua
  let vdd_v   = v(vdd)[2]
  let i1_v    = v(i1)[2]
  let i2_v    = v(i2)[2]
  let ref7_ua = ref_ua[2]
  let ct5_ua  = out_ua[0]
  let ct6_ua  = out_ua[1]
  let ct7_ua  = out_ua[2]
  let ct8_ua  = out_ua[3]
  let ct9_ua  = out_ua[4]
  echo "mirror code $&index vdd_v $&vdd_v i1_v $&i1_v i2_v $&i2_v ref_ua $&ref7_ua ct0v5_ua $&ct5_ua ct0v6_ua $&ct6_ua ct0v7_ua $&ct7_ua ct0v8_ua $&ct8_ua ct0v9_ua $&ct9_ua"

  setplot const
  let index = index + 1
end

* output capacitance on CT at code 15, at the second harmonic that CT carries
alterparam code = 15
reset
alter @vct[acmag] = 1
ac lin 1 60g 60g
let c_ct_ff = 1e15 * imag(-i(vct)) / (2 * pi * 60e9)
print c_ct_ff
.endc

.end
