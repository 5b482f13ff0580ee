* cap_bank.spice   four-bit switched bank of differential unit cells

.subckt cap_bank OUTP OUTN B0 B1 B2 B3 VDD VSS
* bit 0, one unit cell
XU0 OUTP OUTN B0 NB0 VSS cap_bank_unit m=1
XIN0 NB0 B0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XIP0 NB0 B0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1

* bit 1, two unit cells
XU1 OUTP OUTN B1 NB1 VSS cap_bank_unit m=2
XIN1 NB1 B1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XIP1 NB1 B1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1

* bit 2, four unit cells
XU2 OUTP OUTN B2 NB2 VSS cap_bank_unit m=4
XIN2 NB2 B2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XIP2 NB2 B2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1

* bit 3, eight unit cells
XU3 OUTP OUTN B3 NB3 VSS cap_bank_unit m=8
XIN3 NB3 B3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XIP3 NB3 B3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1

* dummy cells around the array, both MIMs with both plates on VSS
XCD  VSS VSS cap_cmim w=1.99u l=3.8u m=40
.ends cap_bank
.end
