* varactor with OUTP and OUTN swapped in the port list

.subckt varactor OUTN OUTP VTUNE VSS
* one varactor a tank node, gate on the node, channel on VTUNE
XVP VTUNE OUTP VTUNE VSS sg13_lv_nmos w=2.6u l=0.5u ng=2 m=1
XVN VTUNE OUTN VTUNE VSS sg13_lv_nmos w=2.6u l=0.5u ng=2 m=1
.ends varactor
.end
