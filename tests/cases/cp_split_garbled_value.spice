* cap_bank_unit, hand-written extraction with a garbled capacitor
.subckt cap_bank_unit OUTP OUTN G NB VSS
XCP OUTP SP cap_cmim w=3.2u l=3.2u m=1
XCN OUTN SN cap_cmim w=3.2u l=3.2u m=1
XS  SP G SN VSS sg13_lv_nmos w=36u l=0.13u ng=5 m=1
XRP SP NB VSS rppd w=0.5u l=8u m=1
XRN SN NB VSS rppd w=0.5u l=8u m=1
C1 SP SN 1f
C2 SN SP 2.0.1f
C3 SP VSS 0.7f
C4 VSS SP 0.9f
C5 SN__n1 G 0.4f
C6 SN OUTP 0.3f
.ends cap_bank_unit
