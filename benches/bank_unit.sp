bank_unit  differential bank unit impedance at 30 GHz, switch on and off
* ----------------------------------------------------------------------
* bank_unit.sp   cap_bank_unit Q and node capacitance in both states
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Unit between the tank nodes, driven differentially
* ----------------------------------------------------------------------
xdut   outp  outn  g  nb  0  cap_bank_unit
vtank  tank  0     dc 0.7
vp     outp  tank  dc 0  ac 0.5
vn     outn  tank  dc 0  ac 0.5 180

* ----------------------------------------------------------------------
* Gate and bias of the state
* ----------------------------------------------------------------------
.param switch_on = 1
vg     g     0     dc {vdd * switch_on}
vnb    nb    0     dc {vdd * (1 - switch_on)}

* ----------------------------------------------------------------------
* State loop, one line a state
* ----------------------------------------------------------------------
.control
* The state lines hold no "=", so sign-off takes no figure from them;
* chrtile.benches.bank_unit reads them after the run.
foreach state on off
  * strcmp sets a shell variable, not a vector, hence $differs below.
  strcmp differs $state on
  if $differs = 0
    alterparam switch_on = 1
  else
    alterparam switch_on = 0
  end
  reset

  * Start from the const plot with both counts at 0: a failed ac or let
  * then leaves them at 0, and the state stops before its line is echoed.
  setplot const
  let acpoints = 0
  let fields   = 0
  ac lin 1 30g 30g
  let acpoints = length(frequency)
  if acpoints < 1
    echo "Error: no ac solution of cap_bank_unit with the switch $state"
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
    echo "Error: cap_bank_unit figures missing with the switch $state"
    quit 1
  end
  echo "bank_unit state $state re_z $&re_z im_z $&im_z c_outp_ff $&cp_ff c_outn_ff $&cn_ff"

  setplot const
end
.endc

.end
