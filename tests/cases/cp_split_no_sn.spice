* cap_bank_unit, hand-written extraction with no SN
.subckt cap_bank_unit OUTP OUTN G NB VSS
XCP OUTP SP cap_cmim w=3.2u l=3.2u m=1
XCN OUTN SX cap_cmim w=3.2u l=3.2u m=1
XS  SP G SX VSS sg13_lv_nmos w=36u l=0.13u ng=5 m=1
XRP SP NB VSS rppd w=0.5u l=8u m=1
XRN SX NB VSS rppd w=0.5u l=8u m=1
C1 SP SX 1f
C2 SX SP 2f
C3 SP VSS 0.7f
C4 VSS SP 0.9f
C5 SX__n1 G 0.4f
C6 SX OUTP 0.3f
.ends cap_bank_unit
