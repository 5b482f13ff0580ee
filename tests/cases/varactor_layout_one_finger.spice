* varactor with one finger a device

.subckt varactor OUTP OUTN VTUNE VSS
* one varactor a tank node, gate on the node, channel on VTUNE
XVP VTUNE OUTP VTUNE VSS sg13_lv_nmos w=1.3u l=0.5u ng=1 m=1
XVN VTUNE OUTN VTUNE VSS sg13_lv_nmos w=1.3u l=0.5u ng=1 m=1
.ends varactor
.end
