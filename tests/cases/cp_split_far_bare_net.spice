* cap_bank_unit, extracted by Magic, with the bare SN net 300 Ohm away from its MIM plate
.subckt cap_bank_unit OUTP OUTN G NB VSS
X0 OUTP__label0xt0 sp__a_n400_200t0 cap_cmim l=3.2u w=3.2u
X1 OUTN__label1xt0 sn__a_400_200t0 cap_cmim l=3.2u w=3.2u
X2 sp__a_n400_200t1 G__label2xt0 sn__a_400_200t1 VSS__label4xt0 sg13_lv_nmos ad=2.448p pd=15.08u as=1.368p ps=7.58u w=7.2u l=0.13u pre_layout=0
X3 sn__a_400_200t1 G__label2xt0 sp__a_n400_200t1 VSS__label4xt0 sg13_lv_nmos ad=1.368p pd=7.58u as=1.368p ps=7.58u w=7.2u l=0.13u pre_layout=0
X4 sp__a_n400_200t1 G__label2xt1 sn__a_400_200t1 VSS__label4xt0 sg13_lv_nmos ad=1.368p pd=7.58u as=1.368p ps=7.58u w=7.2u l=0.13u pre_layout=0
X5 sn__a_400_200t1 G__label2xt1 sp__a_n400_200t1 VSS__label4xt0 sg13_lv_nmos ad=1.368p pd=7.58u as=1.368p ps=7.58u w=7.2u l=0.13u pre_layout=0
X6 sp__a_n400_200t1 G__label2xt1 sn__a_400_200t1 VSS__label4xt0 sg13_lv_nmos ad=1.368p pd=7.58u as=2.448p ps=15.08u w=7.2u l=0.13u pre_layout=0
X7 sp nb__a_0_n900t0 VSS__label4xt1 rppd l=8u w=0.5u postsim=1
X8 sn nb__a_0_n900t0 VSS__label4xt1 rppd l=8u w=0.5u postsim=1
Rw0 OUTP OUTP__label0xt0 4.2
Rw1 OUTN OUTN__label1xt0 4.2
Rw2 G G__label2xt0 12.5
Rw3 G__label2xt0 G__label2xt1 31.0
Rw4 NB nb__a_0_n900t0 2.1
Rw5 sp sp__a_n400_200t0 0.35
Rw6 sp sp__a_n400_200t1 0.8
Rw7 sn__a_400_200t0 sn__a_400_200t1 0.8
Rw8 sn sn__a_400_200t1 300
Rw9 VSS VSS__label4xt0 3.3
Rw10 VSS VSS__label4xt1 6.1
Cw0 sp__a_n400_200t0 VSS 2.0e-15
Cw1 sp__a_n400_200t1 VSS__label4xt0 1.5e-15
Cw2 G__label2xt0 sp__a_n400_200t1 4e-16
Cw3 sp nb__a_0_n900t0 2.5e-16
Cw4 OUTP__label0xt0 sp__a_n400_200t0 3.0e-15
Cw5 sp__a_n400_200t0 sn__a_400_200t0 3e-16
Cw6 sn__a_400_200t1 sp 2e-16
Cw7 sp sp__a_n400_200t0 5e-15
Cw8 sn VSS 1.0e-15
Cw9 VSS__label4xt1 sn__a_400_200t0 6e-16
Cw10 sn__a_400_200t1 G__label2xt1 4.5e-16
Cw11 OUTN__label1xt0 sn__a_400_200t0 2.8e-15
Cw12 OUTP__label0xt0 VSS 1.2e-15
Cw13 G VSS 7e-16
Cw14 OUTP OUTN__label1xt0 5e-17
.ends cap_bank_unit
