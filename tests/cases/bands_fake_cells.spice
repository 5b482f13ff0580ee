* bands_fake_cells.spice   stand-in core for the bands post script tests
.subckt vco_core OUTP OUTN CT VTUNE B0 B1 B2 B3 I1 I2 IBIAS VDD VSS
XD1 OUTP OUTN VSS fake_three
XD2 CT VSS fake_two
.ends vco_core
