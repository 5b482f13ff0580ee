..
   ----------------------------------------------------------------------
   vco_core.rst   datasheet of the SG13G2 VCO core, schematic level
   ----------------------------------------------------------------------

====================
vco_core datasheet
====================

---------
1  Design
---------

vco_core is the active part of the 30 GHz switched-capacitor LC VCO on SG13G2 at 1.2 V. The cross-coupled sg13_lv_nmos pair (cross_pair) has its sources on VSS and drives the tank nodes OUTP and OUTN. A PMOS mirror (tail_mirror) feeds the centre tap CT from VDD, so the core is top-biased and the tank settles at the pair's gate-source voltage. The tank holds the four-bit switched MIM bank (cap_bank) for coarse tuning and two inversion-mode sg13_lv_nmos varactors (varactor) for fine tuning. CT is decoupled to VSS by a MIM capacitor. The inductor is not part of the cell. Every bench attaches the lumped model models/tank_inductor.spice between OUTP, OUTN and CT.

The four cells of the core are laid out and pass DRC, LVS and extraction as cells of signoff/vco_core.toml (doc/cross_pair.rst, doc/cap_bank.rst, doc/varactor.rst and doc/tail_mirror.rst). The core itself has no layout yet, so every figure below is at schematic level unless it is marked as extracted, and every specification row of the core stays on the pending list.

The ports are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - OUTP, OUTN
     - inout
     - tank nodes, to the inductor ends
   * - CT
     - inout
     - centre tap, fed by the mirror, to the inductor's centre
   * - VTUNE
     - input
     - fine tuning, 0 to 1.2 V, a higher voltage raises the frequency
   * - B0 to B3
     - input
     - bank bits, 1.2 V switches capacitance in
   * - I1, I2
     - input
     - enables of the switched mirror legs, set by code from the table of Section 3
   * - IBIAS
     - output
     - reference current drawn out of the mirror diode, 100 uA
   * - VDD, VSS
     - supply
     - 1.2 V and ground

The device sizes are given in the table below. They are read from the schematics in schematics/, which are the only source of sizes.

.. list-table::
   :header-rows: 1

   * - Block
     - Devices
   * - cross_pair
     - two sg13_lv_nmos, 15 um in 8 fingers, L = 0.13 um, and a dummy of 7.5 um
   * - cap_bank
     - 1, 2, 4 and 8 differential unit cells for bits 0 to 3, each two 2.25 um by 4.50 um cap_cmim and a 44.8 um switch (doc/cap_bank.rst)
   * - varactor
     - one sg13_lv_nmos a node, W = 2.6 um in 2 fingers, L = 0.5 um, gate on the node, source and drain on VTUNE, bulk on VSS
   * - tail_mirror
     - sg13_lv_pmos units of W = 16 um in 2 fingers, L = 1 um: one diode, a fixed leg of 12 units, a leg of 3 units enabled by I1 and a leg of 7 units enabled by I2, two end dummies
   * - leg switches
     - for each switched leg, an sg13_lv_nmos of 1 um that passes IBIAS to the leg's gate when enabled and an sg13_lv_pmos of 1 um that pulls the gate to VDD when not
   * - CT decoupling
     - cap_cmim, two 20 um by 20 um plates, 1.21 pF at typical

The switched legs are enabled by switching their gates, not their drains, because a switch in the drain would take headroom from the 0.4 to 0.6 V that the mirror has between VDD and CT.

-----------------------
2  Tank inductor model
-----------------------

The model is 99 pH and 0.622 Ohm in each arm from an end to CT, so the whole loop is 198 pH with Q = 30 at 30 GHz. Its shunt capacitance was estimated by hand from the CPW plan of chrtile architecture, Section 3.7. A 60 Ohm line of 240 um an arm has L' = 0.4125 pH/um and C' = L' / Z0^2 = 0.1146 fF/um, or 27.5 fF an arm. An arm shorted at its far end looks, to first order in (beta l)^2, like its inductance in parallel with one third of its capacitance. The model therefore holds 9.17 fF from each end to VSS and the other 36.7 fF at CT, so that the common mode sees the whole 55.0 fF of the line. R is constant, so Q = 30 holds at 30 GHz only, and no mutual inductance is modelled between the arms.

`python3 -m pytest -s tests/test_tank_inductor.py` runs the model's .ac at 30 GHz with a differential drive and removes the admittance of the two end capacitors. It gives 198.000 pH and Q = 30.0017, which the hand value 2 pi f L / R = 30.0018 matches. With the end capacitors left in, the model reads 204.59 pH and Q = 29.03 at 30 GHz.

-----------------------------
3  Tail mirror and leg table
-----------------------------

The mirror copies the 100 uA reference into 12, 15, 19 or 22 units of current. Its units are long (L = 1 um) and wide, so that the output moves by 2.4 % as CT goes from 0.6 to 0.8 V. The mean of CT in the oscillating core lies between 0.53 and 0.69 V in the runs of Section 5, where the mirror has more headroom than at 0.8 V. The output currents by leg state are given in the table below. They were made by `python3 -m pytest -s tests/test_tail_mirror.py`, which requires each within 5 % of the unit ratio times 100 uA.

.. list-table::
   :header-rows: 1

   * - I1, I2
     - Ratio
     - typical, CT 0.6 / 0.7 / 0.8 V (mA)
     - slow (mA)
     - fast (mA)
   * - 0, 0
     - 12
     - 1.190 / 1.179 / 1.161
     - 1.187 / 1.176 / 1.158
     - 1.193 / 1.182 / 1.164
   * - 1, 0
     - 15
     - 1.487 / 1.474 / 1.451
     - 1.484 / 1.471 / 1.447
     - 1.491 / 1.478 / 1.455
   * - 0, 1
     - 19
     - 1.884 / 1.867 / 1.838
     - 1.879 / 1.863 / 1.833
     - 1.889 / 1.872 / 1.844
   * - 1, 1
     - 22
     - 2.181 / 2.162 / 2.128
     - 2.176 / 2.157 / 2.123
     - 2.187 / 2.168 / 2.135

The state of I1 and I2 for each code is set in one file, benches/legs.spice, which sign-off adds to every bench. It is the only permitted setting. Every bench sets I1 and I2 through leg_i1(code) and leg_i2(code), tests/test_legs.py refuses a bench that sets them in any other way, and the bands post script refuses a run whose applied I1 and I2 differ from the table. The table is given below.

.. list-table::
   :header-rows: 1

   * - Codes
     - I1
     - I2
     - Current into CT at CT = 0.7 V, typical
   * - 0 to 2
     - 0
     - 0
     - 1.18 mA
   * - 3 to 6
     - 1
     - 0
     - 1.47 mA
   * - 7 to 10
     - 0
     - 1
     - 1.87 mA
   * - 11 to 15
     - 1
     - 1
     - 2.16 mA

The current rises with the code because the tank resistance falls as bank capacitors are switched in, and the amplitude at one current falls by about 3.7 % a code. The lowest codes, which have the highest tank resistance, run at the lowest current because of the device voltage limit (Section 5.3). A change of current shifts the frequency, by about 0.33 MHz per uA at code 0 in trial runs at the slow corner with one leg state at every code, because the amplitude moves the nonlinear capacitances. Each change therefore lies on a step in which only bit 0 turns on (codes 2 to 3, 6 to 7 and 10 to 11), where the overlap is largest. A first trial table, which changed the current at codes 4, 8 and 12, left 5 MHz of overlap between codes 7 and 8 at the slow corner. The trial tables were scratch copies and are not kept.

The extracted tail_mirror cell delivers 0.4 to 0.7 % more than the schematic in every state, and each code gives the current of its state within 0.1 % (doc/tail_mirror.rst).

--------------
4  Varactor
--------------

The varactor was sized for a small-signal range of about two bank steps. `python3 -m pytest -s tests/test_varactor_range.py` gives 15.66 fF per node at VTUNE = 0 V and 3.88 fF at 1.2 V, with the tank nodes at 0.65 V, a range of 11.78 fF, or 2.02 steps of 5.83 fF. Q at 30 GHz is 33.8 at VTUNE = 0 V and 136.5 at 1.2 V. The same test compares the largest value with the oxide capacitance of the gate area (15.4 fF/um2 from the model's 2.24 nm oxide), which it must match within 35 %.

The large-signal range is smaller. From the band table at typical (Section 5), VTUNE moves the node capacitance by 9.84 fF at code 0 and 10.32 fF at code 15, or 1.6 and 1.7 steps of the unit-cell bank's schematic (6.15 fF, from 143.30 fF at code 0 to 235.58 fF at code 15).

The extracted varactor cell gives 16.54 and 5.43 fF per node at typical, a range of 11.11 fF, and Q of 20.3 at VTUNE = 0 V (doc/varactor.rst). Its contacts, vias and wiring add about 6 Ohm in series at the largest capacitance, which lowers Q from 33.8 on the schematic to 20.3.

--------------------------
5  Bands at schematic level
--------------------------

5.1  Benches
============

benches/bands.sp runs one transient of 3.2 ns for each of the 16 codes, with a time step of at most 0.5 ps. VTUNE is 0 V for the first 1.6 ns and 1.2 V after it. Each run starts from the operating point with a current kick of 16 mA for 8 ps, which puts the tank near its steady amplitude. An .ic on the tank nodes was tried first and was dropped, because the inductor then starts with the whole DC current of the forced difference and rings down for nanoseconds. The post script chrtile.benches.bands reads the waveform of each code and takes the frequency from interpolated rising zero crossings of OUTP - OUTN between 0.75 ns after the start of each half and its end, which holds 25 to 33 whole cycles and must hold at least 20. It fails a run without figures for a missing or garbled log or waveform, a code missing or repeated, fewer than 20 cycles, I1 and I2 other than the table, and an IBIAS that differs between codes by more than 100 uV, which would mean that a mismatch sample was drawn again between codes. Under sign-off the post script deletes the 16 waveform files of a run (about 140 MB) once it has printed every figure, and keeps them when it fails.

The figures are defined as follows. The band of code k runs from f(k, 0 V) to f(k, 1.2 V). least_step_mhz is the least fall of frequency from code k to code k + 1 at either end of VTUNE. least_overlap_mhz is the least f(k + 1, 1.2 V) - f(k, 0 V). greatest_overlap_ratio is the greatest ratio of that overlap to the mean of the two falls between the same codes, and is printed as 1e+99 when that mean is not positive. max_power_mw is VDD times the mean supply current over whole cycles of either half, the reference current included. max_device_v is the largest voltage across any pair of terminals of any device under the core's instance in the netlist that the run simulated, over the measured cycles of both halves. The device list is read from that netlist, so the extracted core will be judged on its own devices.

benches/startup.sp holds VTUNE at 0 V, where the varactor's loss is largest, runs codes 0 and 15 from the operating point with a 20 uA kick of 5 ps, and prints the differential peak amplitude over the last 0.5 ns of 6 ns.

5.2  Band table
===============

The band table at typical is given below. It was made by `signoff sim signoff/vco_core.toml bands --schematic --samples 0` with the unit-cell bank of step 5, which runs the three corners.

.. list-table::
   :header-rows: 1

   * - Code
     - f at VTUNE 0 V (GHz)
     - f at VTUNE 1.2 V (GHz)
     - Amplitude (mV)
     - Power (mW)
   * - 0
     - 34.949
     - 35.800
     - 848
     - 1.61
   * - 1
     - 34.444
     - 35.266
     - 827
     - 1.60
   * - 2
     - 33.960
     - 34.754
     - 805
     - 1.60
   * - 3
     - 33.445
     - 34.199
     - 938
     - 1.97
   * - 4
     - 33.005
     - 33.732
     - 921
     - 1.97
   * - 5
     - 32.581
     - 33.283
     - 904
     - 1.96
   * - 6
     - 32.173
     - 32.852
     - 890
     - 1.96
   * - 7
     - 31.718
     - 32.370
     - 1044
     - 2.44
   * - 8
     - 31.345
     - 31.974
     - 1032
     - 2.44
   * - 9
     - 30.982
     - 31.590
     - 1021
     - 2.44
   * - 10
     - 30.631
     - 31.220
     - 1010
     - 2.44
   * - 11
     - 30.252
     - 30.823
     - 1107
     - 2.79
   * - 12
     - 29.926
     - 30.479
     - 1097
     - 2.79
   * - 13
     - 29.610
     - 30.145
     - 1088
     - 2.79
   * - 14
     - 29.303
     - 29.823
     - 1080
     - 2.79
   * - 15
     - 29.005
     - 29.510
     - 1072
     - 2.79

5.3  Figures at three corners
=============================

The figures of the bands and startup benches are given in the table below, from the same command and from `signoff sim signoff/vco_core.toml startup --schematic --samples 0`. They belong to the schematic, which carries none of the layout's capacitance, so the band lies above the coverage rows. Section 6 predicts the band after layout. In the 30 fixed-seed mismatch samples at typical that `signoff run signoff/vco_core.toml` runs in CI, the least step was 295.3 MHz (sample 1) and the least overlap 186.7 MHz (sample 17).

.. list-table::
   :header-rows: 1

   * - Figure
     - Row limit
     - typical
     - slow
     - fast
   * - f_low_ghz
     - at most 28.46
     - 29.005
     - 28.072
     - 30.009
   * - f_high_ghz
     - at least 33.62
     - 35.800
     - 35.148
     - 36.502
   * - least_step_mhz
     - at least 10
     - 297.8
     - 311.7
     - 281.6
   * - least_overlap_mhz
     - at least 10
     - 191.9
     - 113.1
     - 296.7
   * - greatest_overlap_ratio
     - at most 3
     - 0.678
     - 0.401
     - 1.070
   * - max_power_mw
     - at most 10.92
     - 2.794
     - 2.803
     - 2.786
   * - max_device_v
     - at most 1.6
     - 1.416
     - 1.422
     - 1.405
   * - band0_amp_mv
     - at least 200
     - 791.8
     - 804.1
     - 769.7
   * - band15_amp_mv
     - at least 200
     - 1036.3
     - 1004.2
     - 1039.1

max_device_v is set at every corner by the drain and gate of a bit-2 unit switch (xdut.x2.xu2.xs) at code 11, where that bit is off. An off unit holds its nodes at 1.2 V through its bias resistors, the tank swing reaches them through the unit capacitors, and the gate sits at 0 V. In a trial run of step 3 with both legs on at every code (2.2 mA), the pair's drain and gate reached 1.587 V at code 0 at the slow corner, which is why codes 0 to 6 run at 1.2 and 1.5 mA.

5.4  Second method and time step
================================

The frequency was compared once with the resonance of the tank's .ac impedance. `python3 -m pytest -s tests/test_bands_second_method.py` runs code 15 at VTUNE = 0 V at typical. The transient, read by the post script's own crossing function, gives 29.005 GHz over 24 cycles, and the zero of the reactance of OUTP - OUTN, taken at the operating point with the pair's negative conductance in place, lies at 28.854 GHz. They agree within 0.53 % against a tolerance of 1 %. One counted edge too many would move the transient figure by 4 %, and a factor of 2 by 100 %.

The same test runs the transient at a step of 0.2 ps. It gives 29.022 GHz, so the bench's 0.5 ps step reads code 15 low by 17 MHz (0.06 %), against 19 MHz in design review finding DR-12.

----------------------------------------
6  Capacitance budget from extracted shares
----------------------------------------

The budget of chrtile architecture, Section 2.4, adds to the schematic-level band ends the shares that layout adds to them. chrtile.sizing.budget turns a frequency into capacitance per node on half of 198 pH and back, and `python3 -m chrtile.sizing.budget` prints every case below. The top of the band is code 0 at VTUNE = 1.2 V (35.800 GHz, 199.7 fF per node at schematic level) and the bottom is code 15 at VTUNE = 0 V (29.005 GHz, 304.1 fF), from the band table of Section 5.2. Both already hold the schematics of the pair, the unit-cell bank, the varactor and the mirror, and the inductor's 9.17 fF of shunt capacitance. The shares per node at typical are given in the table below.

.. list-table::
   :header-rows: 1

   * - Part
     - Top (fF)
     - Bottom (fF)
     - Source
   * - cross_pair
     - 17.2
     - 17.2
     - extracted 63.7 fF against 46.5 fF on the schematic, pair_op bench (doc/cross_pair.rst)
   * - cap_bank
     - 48.54
     - 24.18
     - bank bench at typical, extracted against schematic: 191.85 against 143.30 fF at code 0, and 259.76 against 235.58 fF at code 15 (doc/cap_bank.rst)
   * - varactor
     - 1.55
     - 0.89
     - extracted against schematic, varactor bench at typical (doc/varactor.rst)
   * - tail_mirror
     - 0
     - 0
     - on CT only, which the differential mode does not see (doc/tail_mirror.rst)
   * - tank wiring between the cells
     - 10.0
     - 10.0
     - allowance

With these shares the band after layout is predicted at 26.79 to 30.40 GHz at typical, a capacitance ratio of 1.287 between 356.39 fF at the bottom and 276.94 fF at the top. The design ends of a prediction from cell shares (28.2 to 33.9 GHz) need 1.445, and those of the extracted core (28.37 to 33.72 GHz) need 1.413. The top misses the 33.9 GHz end by 54.30 fF per node and the bottom lies 34.65 fF past the 28.2 GHz end. The lane bank of step 2 gave 28.01 to 31.70 GHz and a ratio of 1.281, so the unit-cell bank is larger but switches no better.

With the pair and varactor targets of the architecture (42 fF per node for the pair, 7 and 21.5 fF for the varactor) and 6 fF of tank wiring, the prediction becomes 27.61 to 31.81 GHz, a ratio of 1.328. The top then misses 33.9 GHz by 30.16 fF and the bottom lies 13.90 fF past 28.2 GHz.

A trim added equally to both ends moves both capacitances and keeps their difference, so the band can be centred only where the difference between the ends reaches that of the design ends (99.1 fF per node for 28.2 to 33.9 GHz, 92.9 fF for 28.37 to 33.72 GHz). The present shares give 79.5 fF and the targets 82.8 fF. A change of the unit MIM scales the bank's off and on capacitance together, and the ratio of the whole tank can then never exceed the bank's own c_ratio of 1.354, which lies below both 1.445 and 1.413. The unit ratio of 1.366 lies below the threshold of 1.48 in chrtile architecture, Section 2.3, under which bands_low and bands_high cannot both be met at typical. No unit MIM size and no trim centres the band, so the unit MIM stays at 15.73 fF, near the 15.8 fF of the plan. tests/test_budget.py::test_predicted_band_keeps_both_design_ends stays a listed miss with these figures.

--------------------
7  Open items
--------------------

The specification rows of vco_core stay on the pending list until the core is laid out and extracted, and each reason gives the schematic-level figure. The bank's ratio (Section 6) holds bands_high and the rows that follow it.
