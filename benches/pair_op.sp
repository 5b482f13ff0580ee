pair_op  operating point of the cross-coupled pair
* ----------------------------------------------------------------------
* pair_op.sp   cross_pair bias, gm and 30 GHz node admittance
* ----------------------------------------------------------------------

* Every figure is taken through the ports, because devices are renumbered
* in the extracted netlist and @ probes do not reach them there.

* ----------------------------------------------------------------------
* Pair with both ports held at the centre tap level
* ----------------------------------------------------------------------
xdut  outp  outn  0     cross_pair
vtap  tap   0     dc 0.7
vp    outp  tap   dc 0  ac 0
vn    outn  tap   dc 0  ac 0

* ----------------------------------------------------------------------
* Bias search and admittance columns
* ----------------------------------------------------------------------
.control
* bias for 2.5 mA through the pair
* ngspice counts a source current from its + node through the source, so
* the current into the cell at outp is -i(vp).
dc vtap 0.2 1.2 1m
let itail = -i(vp) - i(vn)
let vop_v = -1
meas dc vop_v find v(tap) when itail = 2.5m

* Stop here when the sweep misses 2.5 mA, or every figure below would be
* taken at the starting level of vtap.
if vop_v < 0
  echo "Error: the pair does not carry 2.5 mA between 0.2 V and 1.2 V"
  quit 1
end
alter vtap dc = vop_v

op
let id1_ma = -1e3 * i(vp)
let id2_ma = -1e3 * i(vn)
print id1_ma id2_ma

* admittance columns, one port driven at a time
* Points 0 and 2 are 1 MHz and 30 GHz. ngspice returns one point for lin 2.
alter @vp[acmag] = 1
alter @vn[acmag] = 0
ac lin 3 1meg 30g
let ypp = -i(vp)
let ynp = -i(vn)

alter @vp[acmag] = 0
alter @vn[acmag] = 1
ac lin 3 1meg 30g
let ypn = -i(vp)
let ynn = -i(vn)

* transconductance and output conductance at 1 MHz
let gm1_ms  = 1e3 * real(ypn[0])
let gm2_ms  = 1e3 * real(ac1.ynp[0])
let gds1_ms = 1e3 * real(ac1.ypp[0])
let gds2_ms = 1e3 * real(ynn[0])
print gm1_ms gm2_ms gds1_ms gds2_ms

* node admittance under differential drive at 30 GHz
let ynode_p   = ac1.ypp[2] - ypn[2]
let ynode_n   = ynn[2] - ac1.ynp[2]
let omega     = 2 * pi * real(frequency[2])
let c_outp_ff = 1e15 * imag(ynode_p) / omega
let c_outn_ff = 1e15 * imag(ynode_n) / omega
let g_outp_ms = 1e3 * real(ynode_p)
let g_outn_ms = 1e3 * real(ynode_n)
print c_outp_ff c_outn_ff g_outp_ms g_outn_ms
.endc

.end
