* cap_bank_unit, extracted by Magic, capacitors left out
.subckt cap_bank_unit OUTP OUTN G NB VSS
X0 OUTP__label0xt0 sp__a_n400_200t0 cap_cmim l=20u w=20u
X1 OUTN__label1xt0 sn__a_400_200t0 cap_cmim l=20u w=20u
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
Rw7 sn sn__a_400_200t0 0.35
Rw8 sn sn__a_400_200t1 0.8
Rw9 VSS VSS__label4xt0 3.3
Rw10 VSS VSS__label4xt1 6.1
.ends cap_bank_unit
