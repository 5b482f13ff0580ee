* ----------------------------------------------------------------------
* tank_inductor.spice   lumped model of the CPW tank inductor
* ----------------------------------------------------------------------
*
* Elements, estimated by hand from the CPW plan of chrtile architecture,
* Section 3.7 (a U-shaped TopMetal2 line of about 240 um an arm, 99 pH an
* arm, line impedance near 60 ohm, Metal1 shield below):
*
*   LP, LN    99 pH an arm, 198 pH between P and N; no mutual term, because
*             the two arms are separated by their own return lines
*   RP, RN    0.622 ohm an arm, 1.244 ohm in all, for Q = 2 pi f L / R = 30
*             at 30 GHz; constant with frequency, so skin effect is ignored
*   CP, CN    9.17 fF at each end. The line capacitance is L' / Z0^2 =
*             (99 pH / 240 um) / (60 ohm)^2 = 0.1146 fF/um, or 27.5 fF an
*             arm. An arm shorted at the centre tap (its differential
*             virtual ground) looks, to first order in (beta l)^2, like its
*             inductance in parallel with one third of its capacitance.
*   CCT       36.7 fF at the centre tap, the other two thirds of both arms,
*             so the common mode sees the whole 55.0 fF of the line
*
* The shunt capacitors return to VSS, which stands for the return lines
* and the shield.

.subckt tank_inductor P N CT VSS
LP  P   P1  99p
RP  P1  CT  0.622
LN  N   N1  99p
RN  N1  CT  0.622

CP  P   VSS 9.17f
CN  N   VSS 9.17f
CCT CT  VSS 36.7f
.ends tank_inductor
