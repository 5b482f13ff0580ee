mc_reset  cross_pair mismatch draw across a code loop
* ----------------------------------------------------------------------
* mc_reset.sp   one mismatch draw held over alterparam and reset
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Pair with both ports held at a fixed level
* ----------------------------------------------------------------------
xdut   outp  outn  0     cross_pair
vtap   tap   0     dc 0.77
vp     outp  tap   dc 0
vn     outn  tap   dc 0

* ----------------------------------------------------------------------
* Bank code on a node of its own
* ----------------------------------------------------------------------
* The code reaches nothing but rcode, so the pair's currents can move over
* the loop only if the models draw again.
.param code = 0
vcode  bank  0     dc {code}
rcode  bank  0     1k

* ----------------------------------------------------------------------
* Code loop and figures
* ----------------------------------------------------------------------
.control
* Every reset parses the netlist again and evaluates the kit's agauss()
* mismatch terms again. ngspice restarts its generator from .option seed
* at each parse, so without that option every code sees a new chip and
* reset_spread_na is far from zero.
let index  = 0
let id1_ua = vector(16)
let id2_ua = vector(16)
let code_v = vector(16)

* sixteen bank codes
repeat 16
  alterparam code = $&index
  reset
  op
  let id1_ua[index] = -1e6 * i(vp)
  let id2_ua[index] = -1e6 * i(vn)
  let code_v[index] = v(bank)
  let index = index + 1
end

* spread over the loop
let id1_first_ua    = id1_ua[0]
let id2_first_ua    = id2_ua[0]
let reset_spread_na = 1e3 * (maximum(id1_ua) - minimum(id1_ua))
let id2_spread_na   = 1e3 * (maximum(id2_ua) - minimum(id2_ua))
let code_span_v     = maximum(code_v) - minimum(code_v)
print id1_first_ua id2_first_ua reset_spread_na id2_spread_na code_span_v
.endc

.end
