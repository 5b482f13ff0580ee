* cap_bank.spice   four-bit switched MIM bank of the VCO core

.subckt cap_bank OUTP OUTN B0 B1 B2 B3 VDD VSS
* bit 0, one unit a side
XCP0 OUTP SP0 cap_cmim w=2.9u l=2.9u m=1
XCN0 OUTN SN0 cap_cmim w=2.9u l=2.9u m=1
XS0  SP0 B0 SN0 VSS sg13_lv_nmos w=31.6u l=0.13u ng=4 m=1
XRP0 SP0 NB0 VSS rppd w=0.5u l=21.575u m=1
XRN0 SN0 NB0 VSS rppd w=0.5u l=21.575u m=1
XIN0 NB0 B0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XIP0 NB0 B0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1

* bit 1, two units a side
XCP1 OUTP SP1 cap_cmim w=2.9u l=2.9u m=2
XCN1 OUTN SN1 cap_cmim w=2.9u l=2.9u m=2
XS1  SP1 B1 SN1 VSS sg13_lv_nmos w=63.2u l=0.13u ng=8 m=1
XRP1 SP1 NB1 VSS rppd w=0.5u l=21.575u m=1
XRN1 SN1 NB1 VSS rppd w=0.5u l=21.575u m=1
XIN1 NB1 B1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XIP1 NB1 B1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1

* bit 2, four units a side
XCP2 OUTP SP2 cap_cmim w=2.9u l=2.9u m=4
XCN2 OUTN SN2 cap_cmim w=2.9u l=2.9u m=4
XS2  SP2 B2 SN2 VSS sg13_lv_nmos w=126.4u l=0.13u ng=16 m=1
XRP2 SP2 NB2 VSS rppd w=0.5u l=21.575u m=1
XRN2 SN2 NB2 VSS rppd w=0.5u l=21.575u m=1
XIN2 NB2 B2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XIP2 NB2 B2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1

* bit 3, eight units a side
XCP3 OUTP SP3 cap_cmim w=2.9u l=2.9u m=8
XCN3 OUTN SN3 cap_cmim w=2.9u l=2.9u m=8
XS3  SP3 B3 SN3 VSS sg13_lv_nmos w=252.8u l=0.13u ng=32 m=1
XRP3 SP3 NB3 VSS rppd w=0.5u l=21.575u m=1
XRN3 SN3 NB3 VSS rppd w=0.5u l=21.575u m=1
XIN3 NB3 B3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XIP3 NB3 B3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1

* dummy units of both grids, plates on VSS
XCD  VSS VSS cap_cmim w=2.9u l=2.9u m=40
.ends cap_bank
.end
