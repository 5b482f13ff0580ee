currents  rms currents of the tank branches at code 15
* ----------------------------------------------------------------------
* currents.sp   tank branch currents for the current-density check
* ----------------------------------------------------------------------

* The extracted cells of the core hang on the tank nodes through their own
* zero-volt sources, so that each source carries the current of one
* branch on the P side: inductor arm, bank, varactor and pair. The core's
* own tank wiring carries these currents and adds no branch of its own.
* The run starts from the operating point with the kick of the bands
* bench and holds VTUNE at 0 V, where band 15 swings least and draws most
* capacitive current.

.param code = 15
vdd    vdd   0      dc {vdd}
iref   ibias 0      dc 100u
vi1    i1    0      dc {vdd * leg_i1(code)}
vi2    i2    0      dc {vdd * leg_i2(code)}
vbit   vbit  0      dc {vdd}
vtune  vtune 0      dc 0

xmir   ct    ibias  i1  i2  vdd  0  tail_mirror
cct    ct    0      2.4p
xind   li    ln     ct  0   tank_inductor
xbank  bp    bn     vbit  vbit  vbit  vbit  vdd  0  cap_bank
xvar   vp    vn     vtune 0  varactor
xpair  pp    pn     0   cross_pair

vlp    outp  li     dc 0
vbp    outp  bp     dc 0
vvp    outp  vp     dc 0
vpp    outp  pp     dc 0
vln    outn  ln     dc 0
vbn    outn  bn     dc 0
vvn    outn  vn     dc 0
vpn    outn  pn     dc 0

ikick  outn  outp  pulse(0 16m 1p 1p 1p 8p 1)

* A second core of the same cells whose pair is two bare devices of the pair's
* schematic size with a sense source in each drain, for the current in the
* pair's drain stripes, which the extracted cell gives no probe for.
xmir2  ct2   ibias2 i1  i2  vdd  0  tail_mirror
iref2  ibias2 0     dc 100u
cct2   ct2   0      2.4p
xind2  outp2 outn2  ct2 0   tank_inductor
xbank2 outp2 outn2  vbit  vbit  vbit  vbit  vdd  0  cap_bank
xvar2  outp2 outn2  vtune 0  varactor
xm1    d1    outn2  0   0   sg13_lv_nmos w=19.2u l=0.13u ng=8
xm2    d2    outp2  0   0   sg13_lv_nmos w=19.2u l=0.13u ng=8
vd1    outp2 d1     dc 0
vd2    outn2 d2     dc 0
ikick2 outn2 outp2  pulse(0 16m 1p 1p 1p 8p 1)

.control
tran 0.5p 1.6n 0 0.5p
* rms and peak over the settled 0.8 ns at the end of the run
meas tran i_inductor_rms_a rms i(vlp) from=0.8n to=1.6n
meas tran i_bank_rms_a     rms i(vbp) from=0.8n to=1.6n
meas tran i_varactor_rms_a rms i(vvp) from=0.8n to=1.6n
meas tran i_pair_rms_a     rms i(vpp) from=0.8n to=1.6n
meas tran i_pair_avg_a     avg i(vpp) from=0.8n to=1.6n
meas tran i_drain_rms_a    rms i(vd1) from=0.8n to=1.6n
meas tran i_drain_avg_a    avg i(vd1) from=0.8n to=1.6n
meas tran i_drain_max_a    max i(vd1) from=0.8n to=1.6n
let swing = abs(v(outp) - v(outn))
meas tran peak_v max swing from=0.8n to=1.6n
let i_inductor_rms_ma = 1e3 * i_inductor_rms_a
let i_bank_rms_ma     = 1e3 * i_bank_rms_a
let i_varactor_rms_ma = 1e3 * i_varactor_rms_a
let i_pair_rms_ma     = 1e3 * i_pair_rms_a
let i_pair_dc_ma      = 1e3 * i_pair_avg_a
let amp_mv            = 1e3 * peak_v
let i_drain_rms_ma    = 1e3 * i_drain_rms_a
let i_drain_dc_ma     = 1e3 * i_drain_avg_a
let i_drain_peak_ma   = 1e3 * i_drain_max_a
print i_inductor_rms_ma i_bank_rms_ma i_varactor_rms_ma i_pair_rms_ma i_pair_dc_ma amp_mv
print i_drain_rms_ma i_drain_dc_ma i_drain_peak_ma
.endc

.end
