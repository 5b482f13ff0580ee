* merge_fingers.spice   a small extraction with fingers to merge
.subckt fake_core A B G VDD VSS
X0 A G VSS VSS sg13_lv_nmos ad=0.2p pd=2u as=0.1p ps=1u w=1u l=0.13u pre_layout=0
X1 VSS G A VSS sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=1u l=0.13u pre_layout=0
X2 A G VSS VSS sg13_lv_nmos ad=0.2p pd=2u as=0.1p ps=1u w=1u l=0.13u pre_layout=0
X3 A G VSS VSS sg13_lv_nmos ad=0.3p pd=3u as=0.1p ps=1u w=1u l=0.13u pre_layout=0
X4 B G VSS VSS sg13_lv_nmos ad=0.2p pd=2u as=0.1p ps=1u w=1u l=0.13u pre_layout=0
X5 VDD VDD VDD VDD sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=1u pre_layout=0
X6 A B cap_cmim l=2.25u w=4.5u
X7 A B cap_cmim l=2.25u w=4.5u
X8 VSS VSS cap_cmim l=2.25u w=4.5u
X9 A VDD VSS rppd l=6.4u w=0.5u
X10 A G VSS VSS sg13_lv_nmos ad=0.2p pd=2u as=0.1p ps=1u w=2u l=0.13u pre_layout=0
X11 VSS G B VSS sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=1u l=0.13u pre_layout=0
X12 VDD B VDD VSS sg13_lv_nmos ad=0.3p pd=3u as=0 ps=0 w=1.85u l=0.5u pre_layout=0
X13 VDD B VDD VSS sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=1.85u l=0.5u pre_layout=0
Cw0 A VSS 1.5e-15
Cw1 A B 2e-16
Rfloat0 B 0 1e15
.ends fake_core
