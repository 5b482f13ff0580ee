startup_ratio  pair negative conductance against the band 15 tank loss
* ----------------------------------------------------------------------
* startup_ratio.sp   start-up rule of the VCO core, per node
* ----------------------------------------------------------------------

* The pair and the tank hang on one centre tap, which the mirror feeds at
* the legs of code 15 and a bench capacitor holds at AC ground. Each is
* driven from the tap through its own zero-volt sources, P at +1 and N at
* -1, so the current of each source is that part's node admittance under
* differential drive. The tap settles at the pair's gate-source voltage
* for the mirror's current, as in the core; the tank's sources carry no
* DC current, because its inductor arms are in parallel with them.
*
* chrtile.benches.startup_ratio reads startup_ac.txt and the op line and
* prints the figures.

* ----------------------------------------------------------------------
* Mirror at the legs of code 15, and the centre tap
* ----------------------------------------------------------------------
.param code = 15
xmir   ct    ibias  i1  i2  vdd  0  tail_mirror
vdd    vdd   0      dc {vdd}
iref   ibias 0      dc 100u
vi1    i1    0      dc {vdd * leg_i1(code)}
vi2    i2    0      dc {vdd * leg_i2(code)}
ctap   ct    0      1

* ----------------------------------------------------------------------
* Pair
* ----------------------------------------------------------------------
xpair  pp    pn     0   cross_pair
vpp    pp    ct     dc 0  ac 1
vpn    pn    ct     dc 0  ac 1 180

* ----------------------------------------------------------------------
* Tank of band 15: inductor, bank at code 15, varactor at VTUNE 0 V
* ----------------------------------------------------------------------
xind   tp    tn     ct     0   tank_inductor
xbank  tp    tn     vbit   vbit  vbit  vbit  vdd  0  cap_bank
xvar   tp    tn     vtune  0   varactor
vbit   vbit  0      dc {vdd}
vtune  vtune 0      dc 0
vtp    tp    ct     dc 0  ac 1
vtn    tn    ct     dc 0  ac 1 180

.control
* ngspice counts a source current from its + node through the source, so
* the current into a part at its P node is -i(v..p).
op
let id1_ma = -1e3 * i(vpp)
let id2_ma = -1e3 * i(vpn)
let ct_v   = v(ct)
let i1_v   = v(i1)
let i2_v   = v(i2)
let vbit_v = v(vbit)
let vtune_v = v(vtune)
let vdd_v  = v(vdd)
echo "startup op id1_ma $&id1_ma id2_ma $&id2_ma ct_v $&ct_v i1_v $&i1_v i2_v $&i2_v vdd_v $&vdd_v vbit_v $&vbit_v vtune_v $&vtune_v"

* 25 MHz steps; point 400 is 30 GHz
setplot const
let points = 0
ac lin 801 20g 40g
let points = length(frequency)
if points <> 801
  echo "Error: no ac sweep of the pair and tank"
  quit 1
end
let gt_p = real(-i(vtp))
let bt_p = imag(-i(vtp))
let gt_n = real(-i(vtn)) * -1
let bt_n = imag(-i(vtn)) * -1
let gp_p = real(-i(vpp))
let bp_p = imag(-i(vpp))
let gp_n = real(-i(vpn)) * -1
let bp_n = imag(-i(vpn)) * -1
set wr_singlescale
set wr_vecnames
wrdata startup_ac.txt gt_p bt_p gt_n bt_n gp_p bp_p gp_n bp_n
.endc

.end
