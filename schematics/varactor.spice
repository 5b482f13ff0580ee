* varactor.spice   inversion-mode sg13_lv_nmos varactors of the VCO core

.subckt varactor OUTP OUTN VTUNE VSS
* one varactor a tank node, gate on the node, channel on VTUNE
XVP VTUNE OUTP VTUNE VSS sg13_lv_nmos w=2.54u l=0.5u ng=2 m=1
XVN VTUNE OUTN VTUNE VSS sg13_lv_nmos w=2.54u l=0.5u ng=2 m=1
.ends varactor
.end
