* cap_bank_unit.spice   differential unit cell of the switched bank

.subckt cap_bank_unit OUTP OUTN G NB VSS
XCP OUTP SP cap_cmim w=1.99u l=3.8u m=1
XCN OUTN SN cap_cmim w=1.99u l=3.8u m=1
XS  SP G SN VSS sg13_lv_nmos w=33.6u l=0.13u ng=7 m=1
XRP SP NB VSS rppd w=0.5u l=5.4u m=1
XRN SN NB VSS rppd w=0.5u l=5.4u m=1
.ends cap_bank_unit
.end
