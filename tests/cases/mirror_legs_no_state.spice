* ----------------------------------------------------------------------
* mirror_legs_no_state.spice   a leg table without the state I1 = 1, I2 = 1
* ----------------------------------------------------------------------

* The only permitted setting of the switched legs. Every bench sets I1 and
* I2 through leg_i1(code) and leg_i2(code), and the post scripts read the
* same rows.

*             code       I1                I2
.param leg_i1_code0  = 0   leg_i2_code0  = 0
.param leg_i1_code1  = 0   leg_i2_code1  = 0
.param leg_i1_code2  = 0   leg_i2_code2  = 0
.param leg_i1_code3  = 1   leg_i2_code3  = 0
.param leg_i1_code4  = 1   leg_i2_code4  = 0
.param leg_i1_code5  = 1   leg_i2_code5  = 0
.param leg_i1_code6  = 1   leg_i2_code6  = 0
.param leg_i1_code7  = 0   leg_i2_code7  = 1
.param leg_i1_code8  = 0   leg_i2_code8  = 1
.param leg_i1_code9  = 0   leg_i2_code9  = 1
.param leg_i1_code10 = 0   leg_i2_code10 = 1
.param leg_i1_code11 = 1   leg_i2_code11 = 0
.param leg_i1_code12 = 1   leg_i2_code12 = 0
.param leg_i1_code13 = 1   leg_i2_code13 = 0
.param leg_i1_code14 = 1   leg_i2_code14 = 0
.param leg_i1_code15 = 1   leg_i2_code15 = 0

.func leg_i1(code) {code == 0 ? leg_i1_code0 : code == 1 ? leg_i1_code1 : code == 2 ? leg_i1_code2 : code == 3 ? leg_i1_code3 : code == 4 ? leg_i1_code4 : code == 5 ? leg_i1_code5 : code == 6 ? leg_i1_code6 : code == 7 ? leg_i1_code7 : code == 8 ? leg_i1_code8 : code == 9 ? leg_i1_code9 : code == 10 ? leg_i1_code10 : code == 11 ? leg_i1_code11 : code == 12 ? leg_i1_code12 : code == 13 ? leg_i1_code13 : code == 14 ? leg_i1_code14 : code == 15 ? leg_i1_code15 : -1}
.func leg_i2(code) {code == 0 ? leg_i2_code0 : code == 1 ? leg_i2_code1 : code == 2 ? leg_i2_code2 : code == 3 ? leg_i2_code3 : code == 4 ? leg_i2_code4 : code == 5 ? leg_i2_code5 : code == 6 ? leg_i2_code6 : code == 7 ? leg_i2_code7 : code == 8 ? leg_i2_code8 : code == 9 ? leg_i2_code9 : code == 10 ? leg_i2_code10 : code == 11 ? leg_i2_code11 : code == 12 ? leg_i2_code12 : code == 13 ? leg_i2_code13 : code == 14 ? leg_i2_code14 : code == 15 ? leg_i2_code15 : -1}
