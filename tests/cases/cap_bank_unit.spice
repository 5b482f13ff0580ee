* cap_bank_unit.spice   unit of fixed sizes for the Cp split cases

.subckt cap_bank_unit OUTP OUTN G NB VSS
* one MIM a side
XCP OUTP SP cap_cmim w=3.2u l=3.2u m=1
XCN OUTN SN cap_cmim w=3.2u l=3.2u m=1

* switch and bias resistors
XS  SP G SN VSS sg13_lv_nmos w=36u l=0.13u ng=5 m=1
XRP SP NB VSS rppd w=0.5u l=8u m=1
XRN SN NB VSS rppd w=0.5u l=8u m=1
.ends cap_bank_unit
.end
