bank  switched MIM bank impedance at 30 GHz over the sixteen codes
* ----------------------------------------------------------------------
* bank.sp   cap_bank Q and node capacitance by code
* ----------------------------------------------------------------------

* KLU, which the configuration sets for every bench, leaves the operating
* point of the resized bank unconverged at the slow corner (gmin and source
* stepping fail); Sparse 1.3 converges at once and gives the same figures at
* typical and fast.
.option sparse

* ----------------------------------------------------------------------
* Bank between the tank nodes, driven differentially
* ----------------------------------------------------------------------
xdut   outp  outn  b0  b1  b2  b3  vdd  0  cap_bank
vdd    vdd   0     dc {vdd}
vtank  tank  0     dc 0.7
vp     outp  tank  dc 0  ac 0.5
vn     outn  tank  dc 0  ac 0.5 180

* ----------------------------------------------------------------------
* Bits of the code
* ----------------------------------------------------------------------
.param code = 0
vb0    b0    0     dc {vdd * (code - 2 * floor(code / 2))}
vb1    b1    0     dc {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vb2    b2    0     dc {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vb3    b3    0     dc {vdd * floor(code / 8)}

* ----------------------------------------------------------------------
* Code loop, one line a code
* ----------------------------------------------------------------------
.control
* The lines carry no "=", so that sign-off reads no figure from them. The
* post script chrtile.benches.bank turns them into figures.
let index = 0
repeat 16
  alterparam code = $&index
  reset

  * A failed ac leaves the const plot current, and a failed let makes no
  * vector in the ac plot, so either count below then reads 0 from const.
  * Stop there, or the line would go out with stale or empty fields.
  setplot const
  let acpoints = 0
  let fields   = 0
  ac lin 1 30g 30g
  let acpoints = length(frequency)
  if acpoints < 1
    echo "Error: no ac solution of cap_bank at code $&index"
    quit 1
  end

  * currents into the cell
  let ip    = -i(vp)
  let in    = -i(vn)
  let omega = 2 * pi * real(frequency)
  let z     = (v(outp) - v(outn)) / ((ip - in) / 2)
  let re_z  = real(z)
  let im_z  = imag(z)
  let cp_ff = 1e15 * imag(ip / v(outp)) / omega
  let cn_ff = 1e15 * imag(in / v(outn)) / omega
  let fields = length(re_z) + length(im_z) + length(cp_ff) + length(cn_ff)
  if fields < 4
    echo "Error: cap_bank figures missing at code $&index"
    quit 1
  end
  echo "bank code $&index re_z $&re_z im_z $&im_z c_outp_ff $&cp_ff c_outn_ff $&cn_ff"

  setplot const
  let index = index + 1
end
.endc

.end
