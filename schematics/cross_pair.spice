* cross_pair.spice   cross-coupled sg13_lv_nmos pair of the VCO core

.subckt cross_pair OUTP OUTN VSS
* pair
XM1 OUTP OUTN VSS VSS sg13_lv_nmos w=19.2u l=0.13u ng=8 m=1
XM2 OUTN OUTP VSS VSS sg13_lv_nmos w=19.2u l=0.13u ng=8 m=1

* end dummies, gate tied to source
XD1 VSS VSS VSS VSS sg13_lv_nmos w=9.6u l=0.13u ng=4 m=1
.ends cross_pair
.end
