* margin_core.spice   pair on a lossy load, for the margin bench
.subckt vco_core OUTP OUTN CT VTUNE B0 B1 B2 B3 I1 I2 IBIAS VDD VSS
XM1 OUTP OUTN VSS VSS sg13_lv_nmos w=15.2u l=0.13u ng=8 m=1
XM2 OUTN OUTP VSS VSS sg13_lv_nmos w=15.2u l=0.13u ng=8 m=1
C1  OUTP VSS 250f
C2  OUTN VSS 250f
R1  OUTP VSS 2k
R2  OUTN VSS 2k
IT  VDD  CT  dc 2m
VB  IBIAS VSS dc 0.6
.ends vco_core
