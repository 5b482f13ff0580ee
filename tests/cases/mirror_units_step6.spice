* mirror_units_step6.spice   tail_mirror legs of 12, 3 and 7 units, for the synthetic mirror logs

.subckt tail_mirror CT IBIAS I1 I2 VDD VSS
* reference diode, drained by IBIAS
XMD IBIAS IBIAS VDD VDD sg13_lv_pmos w=16u l=1u ng=2 m=1

* fixed leg and the legs enabled by I1 and I2
XM0 CT IBIAS VDD VDD sg13_lv_pmos w=16u l=1u ng=2 m=12
XM1 CT G1 VDD VDD sg13_lv_pmos w=16u l=1u ng=2 m=3
XM2 CT G2 VDD VDD sg13_lv_pmos w=16u l=1u ng=2 m=7

* gate switches, pass to IBIAS when enabled, pulled to VDD when not
XP1 IBIAS I1 G1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XU1 G1 I1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XP2 IBIAS I2 G2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XU2 G2 I2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1

* dummies, every terminal on VDD: a finger at both ends of the three rows, and the spare units
XDM VDD VDD VDD VDD sg13_lv_pmos w=8u l=1u ng=1 m=6
XDS VDD VDD VDD VDD sg13_lv_pmos w=16u l=1u ng=2 m=4
.ends tail_mirror
.end
