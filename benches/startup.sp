startup  start-up of vco_core from a current kick, codes 0 and 15
* ----------------------------------------------------------------------
* startup.sp   differential amplitude 3.5 ns after a 20 uA kick
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Core with the lumped tank inductor, at rest
* ----------------------------------------------------------------------
xdut   outp  outn  ct  vtune  b0  b1  b2  b3  i1  i2  ibias  vdd  0  vco_core
xind   outp  outn  ct  0      tank_inductor
vdd    vdd   0     dc {vdd}
ibias  ibias 0     dc 100u
vtune  vtune 0     dc 0

* 20 uA for 5 ps from OUTN into OUTP, after the operating point. VTUNE at
* 0 V gives the most varactor loss and the lowest tank resistance.
ikick  outn  outp  pulse(0 20u 10p 1p 1p 5p 1)

* ----------------------------------------------------------------------
* Bits and legs of the code
* ----------------------------------------------------------------------
.param code = 0
vb0    b0    0     dc {vdd * (code - 2 * floor(code / 2))}
vb1    b1    0     dc {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vb2    b2    0     dc {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vb3    b3    0     dc {vdd * floor(code / 8)}
vi1    i1    0     dc {vdd * leg_i1(code)}
vi2    i2    0     dc {vdd * leg_i2(code)}

* ----------------------------------------------------------------------
* Codes 0 and 15
* ----------------------------------------------------------------------
.control
foreach band 0 15
  alterparam code = $band
  reset
  tran 0.5p 3.5n
  let vi1 = v(i1)[0]
  let vi2 = v(i2)[0]
  echo "startup code $band i1_v $&vi1 i2_v $&vi2"

  * differential peak over the last 0.5 ns
  let swing = abs(v(outp) - v(outn))
  meas tran peak max swing from=3n to=3.5n
  let amp_mv = 1e3 * peak
  if $band = 0
    echo "band0_amp_mv = $&amp_mv"
  else
    echo "band15_amp_mv = $&amp_mv"
  end
end
.endc

.end
