legs_second_source.sp  a second source on the I2 node
* ----------------------------------------------------------------------
* legs_second_source.sp   a second source on the I2 node
* ----------------------------------------------------------------------
* Bench case for tests/test_legs.py, after benches/bands.sp; check_deck must refuse it.

xdut   outp  outn  ct  vtune  b0  b1  b2  b3  i1  i2  ibias  vdd  0  vco_core
xind   outp  outn  ct  0      tank_inductor
vdd    vdd   0     dc {vdd}
ibias  ibias 0     dc 100u
vtune  vtune 0     dc 0.6

.param code = 0
vb0    b0    0     dc {vdd * (code - 2 * floor(code / 2))}
vb1    b1    0     dc {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vb2    b2    0     dc {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vb3    b3    0     dc {vdd * floor(code / 8)}
vi1    i1    0     dc {vdd * leg_i1(code)}
vi2    i2    0     dc {vdd * leg_i2(code)}
ileak  i2    0     dc 1u

.control
let index = 0
repeat 16
  alterparam code = $&index
  reset
  tran 0.5p 3.2n 0 0.5p
  let vi1 = v(i1)[0]
  let vi2 = v(i2)[0]
  echo "legs code $&index i1_v $&vi1 i2_v $&vi2"
  let index = index + 1
end
.endc

.end
