* vco_core.spice   switched-capacitor cross-coupled LC VCO core, no inductor

.subckt vco_core OUTP OUTN CT VTUNE B0 B1 B2 B3 I1 I2 IBIAS VDD VSS
X1  OUTP OUTN VSS cross_pair
X2  OUTP OUTN B0 B1 B2 B3 VDD VSS cap_bank
X3  OUTP OUTN VTUNE VSS varactor
X4  CT IBIAS I1 I2 VDD VSS tail_mirror

* centre tap decoupling, top plate on CT
XCT CT VSS cap_cmim w=20u l=20u m=2
.ends vco_core
.end
