legs_tail_mirror_ok.sp  a tail mirror with its own leg node names
* ----------------------------------------------------------------------
* legs_tail_mirror_ok.sp   a tail mirror with its own leg node names
* ----------------------------------------------------------------------
* Bench case for tests/test_legs.py; check_deck must pass it. The mirror's
* I1 and I2 are en1 and en2, found from the port order of tail_mirror;
* the nodes named i1 and i2 here are not legs of any instance.

xmir   ct  ibias  en1  en2  vdd  0  tail_mirror
rload  ct  0      1k
vdd    vdd   0     dc {vdd}
ibias  ibias 0     dc 100u

.param code = 0
ven1   en1   0     dc { vdd*leg_i1( code ) }
ven2   en2   0     {vdd * leg_i2(code)}
vi1    i1    0     dc 0
vi2    i2    0     dc 1.2

.control
let index = 0
repeat 16
  alterparam code = $&index
  reset
  op
  let i_ct = -i(vdd)
  echo "legs code $&index en1_v $&v(en1) en2_v $&v(en2)"
  let index = index + 1
end
.endc

.end
