* vco_core_c.spice   vco_core as one instance, extracted without wire resistance

.subckt vco_core_c OUTP OUTN CT VTUNE B0 B1 B2 B3 I1 I2 IBIAS VDD VSS
X1  OUTP OUTN CT VTUNE B0 B1 B2 B3 I1 I2 IBIAS VDD VSS vco_core
.ends vco_core_c
.end
