bands  oscillation frequency, power and device voltage of vco_core by code
* ----------------------------------------------------------------------
* bands.sp   one transient a code, VTUNE at 0 V then at 1.2 V
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Core with the lumped tank inductor
* ----------------------------------------------------------------------
xdut   outp  outn  ct  vtune  b0  b1  b2  b3  i1  i2  ibias  vdd  0  vco_core_c
xind   outp  outn  ct  0      tank_inductor
vdd    vdd   0     dc {vdd}
ibias  ibias 0     dc 100u

* VTUNE steps from 0 V to 1.2 V at tvtune. The post script counts cycles from
* tsettle to the step and from tretune after the step to the end of the run.
* The first window starts late because the centre tap and the swing settle for
* about a nanosecond after the kick (code 0 moves most); after the step the
* frequency settles within 0.2 ns.
.param tvtune  = 1.1n
.param tsettle = 0.6n
.param tretune = 0.2n
vtune  vtune 0     pwl(0 0 {tvtune} 0 {tvtune + 20p} 1.2)

* Start near steady state from the operating point: 16 mA for 8 ps puts
* about 0.14 pC on the tank, near its steady amplitude. An .ic across the
* tank nodes would instead start the inductor with the whole DC current of
* the forced difference, which then rings down for nanoseconds.
ikick  outn  outp  pulse(0 16m 1p 1p 1p 8p 1)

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
* Code loop, one transient and one waveform file a code
* ----------------------------------------------------------------------
.control
* chrtile.benches.bands reads the waveform files and prints the figures.
* The echo lines carry no "=", so that sign-off reads no figure from them.
* IBIAS at the operating point depends on the mirror diode's mismatch and on
* no code, so the post script requires it equal at every code of a sample.
let index = 0
repeat 16
  alterparam code = $&index
  reset
  setplot const
  let points = 0
  tran 0.5p 1.8n 0 0.5p
  let points = length(time)
  if points < 2
    echo "Error: no transient of vco_core at code $&index"
    quit 1
  end
  let vi1 = v(i1)[0]
  let vi2 = v(i2)[0]
  let vref = v(ibias)[0]
  echo "bands code $&index i1_v $&vi1 i2_v $&vi2 ibias_v $&vref points $&points"
  write bands_code$&index
  setplot const
  let index = index + 1
end
.endc

.end
