bands_fake  sine tank nodes in place of vco_core, one waveform file a code
* ----------------------------------------------------------------------
* bands_fake_run.sp   known frequencies, power and device voltages
* ----------------------------------------------------------------------

* Code k runs at 38 GHz - k 0.45 GHz with VTUNE at 0 V and 0.9 GHz more at
* 1.2 V, so every step and every overlap is 450 MHz. The supply feeds
* 600 ohm, 2.4 mW. OUTP peaks 1.2 V above VSS and OUTN 1.1 V, so the worst
* pair of XD1 is its pin1 and pin3. CT sits at 0.7 V + 10 mV a code.

.include cells.spice
.include legs.spice
.subckt fake_three a b c
ra a c 1meg
rb b c 1meg
.ends fake_three
.subckt fake_two a b
r a b 1meg
.ends fake_two

.param vdd = 1.2
.param tvtune = 1.6n
.param tsettle = 0.75n
.param tretune = 0.75n
.param code = 0
.param flow = {38g - code * 0.45g}
.param fhigh = {flow + 0.9g}

xdut  outp outn ct vtune b0 b1 b2 b3 i1 i2 ibias vdd 0 vco_core
bp    outp 0  v = 0.7 + 0.5 * sin(2 * pi * (flow * min(time, tvtune) + fhigh * max(time - tvtune, 0)))
bn    outn 0  v = 0.6 - 0.5 * sin(2 * pi * (flow * min(time, tvtune) + fhigh * max(time - tvtune, 0)))
vct   ct   0  dc {0.7 + 0.01 * code}
vtune vtune 0 dc 0
vdd   vdd  0  dc {vdd}
rload vdd  0  600
vibias ibias 0 dc 0.45
vb0   b0   0  dc 0
vb1   b1   0  dc 0
vb2   b2   0  dc 0
vb3   b3   0  dc 0
vi1   i1   0  dc {vdd * leg_i1(code)}
vi2   i2   0  dc {vdd * leg_i2(code)}

.control
let index = 0
repeat 16
  alterparam code = $&index
  reset
  tran 0.5p 3.2n 0 0.5p
  let points = length(time)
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
