varactor  varactor node admittance at 30 GHz over VTUNE
* ----------------------------------------------------------------------
* varactor.sp   varactor node admittance at three VTUNE levels
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Varactor between the tank nodes, driven differentially
* ----------------------------------------------------------------------
xdut   outp   outn  vtune  0  varactor
vtank  tank   0     dc 0.65
vp     outp   tank  dc 0  ac 0.5
vn     outn   tank  dc 0  ac 0.5 180

.param vtune = 0
vt     vtune  0     dc {vtune}

* ----------------------------------------------------------------------
* VTUNE loop, one line a level
* ----------------------------------------------------------------------
.control
* The lines carry no "=", so that sign-off reads no figure from them. The
* post script chrtile.benches.varactor turns them into figures.
foreach level 0 0.6 1.2
  alterparam vtune = $level
  reset

  * A failed op or ac leaves the const plot current, where the counts
  * read 0, and the line would go out with stale or empty fields.
  setplot const
  let oppoints = 0
  let acpoints = 0
  op
  let oppoints = length(v(vtune))
  if oppoints < 1
    echo "Error: no operating point of varactor at VTUNE $level V"
    quit 1
  end
  let vtune_v = v(vtune)
  set applied = "$&vtune_v"

  setplot const
  ac lin 1 30g 30g
  let acpoints = length(frequency)
  if acpoints < 1
    echo "Error: no ac solution of varactor at VTUNE $level V"
    quit 1
  end

  * currents into the cell, over the voltage of their own node
  let freq_hz = real(frequency)
  let yp      = -i(vp) / v(outp)
  let yn      = -i(vn) / v(outn)
  let re_yp   = real(yp)
  let im_yp   = imag(yp)
  let re_yn   = real(yn)
  let im_yn   = imag(yn)
  echo "varactor vtune $applied freq_hz $&freq_hz re_yp_s $&re_yp im_yp_s $&im_yp re_yn_s $&re_yn im_yn_s $&im_yn"

  setplot const
end
.endc

.end
