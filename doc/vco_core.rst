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
     - two sg13_lv_nmos, 15.2 um in 8 fingers, L = 0.13 um, and a dummy of 7.6 um, the least width that holds the start-up rule of Section 5.5
   * - cap_bank
     - 1, 2, 4 and 8 differential unit cells for bits 0 to 3, each two 2.25 um by 4.50 um cap_cmim and a 44.8 um switch (doc/cap_bank.rst)
   * - varactor
     - one sg13_lv_nmos a node, W = 3.7 um in 2 fingers, L = 0.5 um, gate on the node, source and drain on VTUNE, bulk on VSS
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

The mirror copies the 100 uA reference into 12, 15, 19 or 22 units of current. Its units are long (L = 1 um) and wide, so that the output moves by 2.4 % as CT goes from 0.6 to 0.8 V. The mean of CT in the oscillating core lies between 0.51 and 0.69 V in the runs of Section 5, where the mirror has more headroom than at 0.8 V; Section 5.6 compares the extracted mirror with its ratio over those levels. The output currents by leg state are given in the table below. They were made by `python3 -m pytest -s tests/test_tail_mirror.py`, which requires each within 5 % of the unit ratio times 100 uA.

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

The varactor is sized for a large-signal range of about 2.3 bank steps at typical, as the band table of Section 5.2 shows it (chrtile architecture, Section 2.2), with the greatest overlap ratio at the fast corner at 2.5 or less. Step 6 resized it from 2.6 to 3.7 um after schematic band runs at 2.6, 3.4, 3.6 and 3.8 um (doc/varactor.rst, Section 1). The bands post script prints the range as vtune_range_steps: each frequency of the band table is turned into the node capacitance that resonates 99 pH, a step is the change from code 0 to code 15 at either VTUNE end over 15, and the range is the mean over the codes of the change from VTUNE = 0 V to 1.2 V. From the band table at typical VTUNE moves the node capacitance by 14.02 fF at code 0 and 14.65 fF at code 15, a mean of 14.39 fF or 2.28 steps of 6.30 fF. The same figure is 1.92 at slow and 2.79 at fast, where the greatest overlap ratio is 0.99 and 1.93.

The small-signal range is larger. `python3 -m pytest -s tests/test_varactor_range.py` gives 22.23 fF per node at VTUNE = 0 V and 5.49 fF at 1.2 V, with the tank nodes at 0.65 V, a range of 16.74 fF, or 2.72 steps of the unit-cell bank's schematic (6.15 fF, from 143.30 fF at code 0 to 235.58 fF at code 15). Q at 30 GHz is 33.9 at VTUNE = 0 V and 137.2 at 1.2 V. The same test compares the largest value with the oxide capacitance of the gate area (15.4 fF/um2 from the model's 2.24 nm oxide), which it must match within 35 %.

The extracted varactor cell gives 22.62 and 6.85 fF per node at typical, a range of 15.78 fF, and Q of 17.3 at VTUNE = 0 V (doc/varactor.rst). Its contacts, vias and wiring lower Q from 33.9 on the schematic to 17.3.

--------------------------
5  Bands at schematic level
--------------------------

5.1  Benches
============

benches/bands.sp runs one transient of 3.2 ns for each of the 16 codes, with a time step of at most 0.5 ps. VTUNE is 0 V for the first 1.6 ns and 1.2 V after it. Each run starts from the operating point with a current kick of 16 mA for 8 ps, which puts the tank near its steady amplitude. An .ic on the tank nodes was tried first and was dropped, because the inductor then starts with the whole DC current of the forced difference and rings down for nanoseconds. The post script chrtile.benches.bands reads the waveform of each code and takes the frequency from interpolated rising zero crossings of OUTP - OUTN between 0.75 ns after the start of each half and its end, which holds 25 to 33 whole cycles and must hold at least 20. It fails a run without figures for a missing or garbled log or waveform, a code missing or repeated, fewer than 20 cycles, I1 and I2 other than the table, and an IBIAS that differs between codes by more than 100 uV, which would mean that a mismatch sample was drawn again between codes. Under sign-off the post script deletes the 16 waveform files of a run (about 140 MB) once it has printed every figure, and keeps them when it fails.

The figures are defined as follows. The band of code k runs from f(k, 0 V) to f(k, 1.2 V). least_step_mhz is the least fall of frequency from code k to code k + 1 at either end of VTUNE. least_overlap_mhz is the least f(k + 1, 1.2 V) - f(k, 0 V). greatest_overlap_ratio is the greatest ratio of that overlap to the mean of the two falls between the same codes, and is printed as 1e+99 when that mean is not positive. max_power_mw is VDD times the mean supply current over whole cycles of either half, the reference current included. max_device_v is the largest voltage across any pair of terminals of any device under the core's instance in the netlist that the run simulated, over the measured cycles of both halves. The device list is read from that netlist, so the extracted core will be judged on its own devices.

benches/startup.sp holds VTUNE at 0 V, where the varactor's loss is largest, runs codes 0 and 15 from the operating point with a 20 uA kick of 5 ps, and prints the differential peak amplitude over the last 0.5 ns of 6 ns.

The bands post script also prints ct_low_v and ct_high_v, the least and greatest mean of CT over the measured cycles of any code and either half, and vtune_range_steps (Section 4). The band table gives the mean CT of each code.

5.2  Band table
===============

The band table at typical is given below. It was made by `signoff run signoff/vco_core.toml`, which runs the bands bench on the schematic at three corners and in 30 mismatch samples at typical while vco_core has no layout. The rows are those of its typical run, with the pair of 15.2 um and the varactor of 3.7 um.

.. list-table::
   :header-rows: 1

   * - Code
     - f at VTUNE 0 V (GHz)
     - f at VTUNE 1.2 V (GHz)
     - Amplitude (mV)
     - Power (mW)
     - Mean CT at VTUNE 0 / 1.2 V (V)
   * - 0
     - 34.432
     - 35.608
     - 844
     - 1.61
     - 0.555 / 0.549
   * - 1
     - 33.945
     - 35.083
     - 822
     - 1.60
     - 0.556 / 0.550
   * - 2
     - 33.477
     - 34.579
     - 802
     - 1.60
     - 0.558 / 0.551
   * - 3
     - 32.990
     - 34.031
     - 934
     - 1.97
     - 0.584 / 0.581
   * - 4
     - 32.566
     - 33.571
     - 918
     - 1.97
     - 0.584 / 0.580
   * - 5
     - 32.157
     - 33.129
     - 902
     - 1.96
     - 0.584 / 0.580
   * - 6
     - 31.762
     - 32.703
     - 888
     - 1.96
     - 0.584 / 0.580
   * - 7
     - 31.325
     - 32.227
     - 1040
     - 2.44
     - 0.622 / 0.622
   * - 8
     - 30.965
     - 31.836
     - 1030
     - 2.44
     - 0.622 / 0.621
   * - 9
     - 30.614
     - 31.457
     - 1018
     - 2.44
     - 0.621 / 0.620
   * - 10
     - 30.275
     - 31.091
     - 1008
     - 2.44
     - 0.621 / 0.619
   * - 11
     - 29.907
     - 30.699
     - 1104
     - 2.79
     - 0.649 / 0.650
   * - 12
     - 29.592
     - 30.359
     - 1094
     - 2.79
     - 0.649 / 0.649
   * - 13
     - 29.285
     - 30.029
     - 1085
     - 2.79
     - 0.648 / 0.648
   * - 14
     - 28.988
     - 29.710
     - 1077
     - 2.79
     - 0.648 / 0.647
   * - 15
     - 28.699
     - 29.401
     - 1069
     - 2.79
     - 0.647 / 0.647

5.3  Figures at three corners
=============================

The figures of the bands and startup benches are given in the table below, from the same `signoff run signoff/vco_core.toml` (its bands and startup runs on the schematic at typical, slow and fast). They belong to the schematic, which carries none of the layout's capacitance, so the band lies above the coverage rows at the top; bands_low already fails on the schematic, by 0.24 GHz. Section 6 predicts the band after layout. In the 30 fixed-seed mismatch samples at typical of the same run, the least step was 286.4 MHz (sample 1) and the least overlap 406.3 MHz (sample 17).

.. list-table::
   :header-rows: 1

   * - Figure
     - Row limit
     - typical
     - slow
     - fast
   * - f_low_ghz
     - at most 28.46
     - 28.699
     - 27.802
     - 29.657
   * - f_high_ghz
     - at least 33.62
     - 35.608
     - 34.971
     - 36.295
   * - least_step_mhz
     - at least 10
     - 288.7
     - 303.4
     - 271.9
   * - least_overlap_mhz
     - at least 10
     - 413.1
     - 310.1
     - 547.6
   * - greatest_overlap_ratio
     - at most 3
     - 1.382
     - 0.992
     - 1.934
   * - max_power_mw
     - at most 10.92
     - 2.795
     - 2.804
     - 2.787
   * - max_device_v
     - at most 1.6
     - 1.416
     - 1.421
     - 1.404
   * - band0_amp_mv
     - at least 200
     - 768.9
     - 781.2
     - 748.0
   * - band15_amp_mv
     - at least 200
     - 1022.3
     - 991.5
     - 1023.5
   * - ct_low_v, ct_high_v (not rows)
     -
     - 0.549, 0.650
     - 0.586, 0.685
     - 0.514, 0.622
   * - vtune_range_steps (not a row)
     -
     - 2.28
     - 1.92
     - 2.79

max_device_v is set at every corner by the gate and source of a bit-2 unit switch (xdut.x2.xu2.xs) at code 11, where that bit is off. An off unit holds its nodes at 1.2 V through its bias resistors, the tank swing reaches them through the unit capacitors, and the gate sits at 0 V. In a trial run of step 3 with both legs on at every code (2.2 mA), the pair's drain and gate reached 1.587 V at code 0 at the slow corner, which is why codes 0 to 6 run at 1.2 and 1.5 mA.

5.4  Second method and time step
================================

The frequency was compared once with the resonance of the tank's .ac impedance. `python3 -m pytest -s tests/test_bands_second_method.py` runs code 15 at VTUNE = 0 V at typical. The transient, read by the post script's own crossing function, gives 28.699 GHz over 23 cycles, and the zero of the reactance of OUTP - OUTN, taken at the operating point with the pair's negative conductance in place, lies at 28.516 GHz. They agree within 0.64 % against a tolerance of 1 %. One counted edge too many would move the transient figure by 4 %, and a factor of 2 by 100 %.

The same test runs the transient at a step of 0.2 ps. It gives 28.715 GHz, so the bench's 0.5 ps step reads code 15 low by 16 MHz (0.06 %), against 19 MHz in design review finding DR-12.

5.5  Start-up rule and the pair's width
=======================================

chrtile architecture, Section 2.4, sets the pair at the least width whose negative conductance per node at 30 GHz is at least 1.5 times the tank loss per node in band 15 at the slow corner, at the current that the I1 and I2 table sets for code 15. benches/startup_ratio.sp holds both parts on one centre tap, which the extracted tail_mirror feeds with the legs of code 15 and a bench capacitor of 1 F holds at AC ground. The pair and the tank (the lumped inductor, the extracted cap_bank at code 15 and the extracted varactor at VTUNE = 0 V) are each driven from the tap through their own zero-volt sources, P at +1 and N at -1, from 20 to 40 GHz in 25 MHz steps. The post script chrtile.benches.startup_ratio takes the band 15 frequency where the summed susceptance of tank and pair rises through zero, the tank's conductance there and the pair's conductance at 30 GHz, each the mean of P and N, and prints their ratio as startup_ratio. It fails a run with a missing or garbled op line or sweep, legs other than those of code 15, bits not all on, VTUNE not at 0 V, no current in the pair, no 30 GHz point, or other than one resonance. `python3 -m chrtile.benches.startup_ratio --judge FOLDER` reads the ratio of each corner, names the least, and fails below 1.5; CI runs both (`make startup-ratio`).

The table below was made by `make startup-ratio` on the extracted cells.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - current a device (mA)
     - 1.082
     - 1.068
     - 1.093
   * - centre tap at DC (V)
     - 0.747
     - 0.801
     - 0.691
   * - band 15 resonance (GHz)
     - 26.84
     - 26.06
     - 27.68
   * - pair, negative conductance per node at 30 GHz (mS)
     - 6.00
     - 5.80
     - 6.14
   * - tank loss per node in band 15 (mS)
     - 3.56
     - 3.84
     - 3.31
   * - startup_ratio
     - 1.685
     - 1.509
     - 1.852

The plan expected about 10 um. The width was searched schematic first, with the schematic pair swapped into the extracted run at slow: 10, 12, 13, 14 and 15 um in 8 fingers gave 1.30, 1.45, 1.52, 1.58 and 1.64 with the 2.6 um varactor, so the schematic alone would allow 13 um. The extracted pair gives about 6 % less, because its wiring resistance and capacitance lower its conductance at 30 GHz and its 15.8 fF move band 15 down, where the inductor's Q is lower: at 14.0, 14.2, 14.4 and 15.0 um it gave 1.486, 1.495, 1.505 and 1.533 with the 2.6 um varactor. The 3.7 um varactor of Section 4 adds about 0.08 mS of loss at slow (Q of 18.1 at 21.7 fF), and then 14.4, 14.8, 15.0 and 15.2 um gave 1.472, 1.491, 1.4999 and 1.509. The pair is therefore 15.2 um, 0.2 um wider than before. These trials were made on scratch builds with `signoff sim signoff/vco_core.toml startup_ratio --corner slow` and are not kept. With four or two fingers the schematic pair gives about 0.03 and 0.05 more at 13 um, but the cross-quad of two-finger units needs a multiple of eight fingers.

The tank loses more than the 3.4 mS per node of chrtile architecture, Section 2.5, because the extracted cells hold about 40 fF per node more than their schematics in band 15 (bank 24.2, pair 15.8 and varactor 0.4 fF at typical), so band 15 lies near 26 to 27 GHz instead of the schematic's 28.7 GHz. There the lumped inductor's Q is about 26 (its resistance is constant), and the bank's Q falls to 31 at slow.

A second simulation checks the bench's conductance: tests/test_startup_ratio.py runs the deck on the schematic at typical and the pair alone at the bench's centre tap level, and requires the bench's negative conductance per node within 15 % of the device's gm from its operating point, and below it. The schematic at typical gives 6.32 mS per node against gm of 6.85 mS (gds is 0.34 mS); a differential figure would be half of it, and a doubled one twice.

5.6  The I1 and I2 table at three corners
========================================

A resized pair, varactor or bank reopens the table of Section 3 (chrtile architecture, Section 2.5). Step 6 checked it again with the pair of 15.2 um and the varactor of 3.7 um, and left benches/legs.spice unchanged. The device voltage and start-up figures come from the `signoff run signoff/vco_core.toml` of Sections 5.2 and 5.3, and the mirror's from `signoff sim signoff/vco_core.toml mirror` on the extracted tail_mirror, which CI runs.

.. list-table::
   :header-rows: 1

   * - Check
     - Bound
     - typical
     - slow
     - fast
   * - max_device_v (V)
     - at most 1.55, 50 mV inside the row
     - 1.416
     - 1.421
     - 1.404
   * - start-up amplitude, codes 0 and 15 (mV)
     - at least 200
     - 768.9, 1022.3
     - 781.2, 991.5
     - 748.0, 1023.5
   * - mean CT of the running core, least and greatest (V)
     -
     - 0.549, 0.650
     - 0.586, 0.685
     - 0.514, 0.622
   * - CT at DC before start-up, code 15 (V, Section 5.5)
     -
     - 0.747
     - 0.801
     - 0.691
   * - mirror, worst state's error from its ratio at CT 0.5 / 0.6 / 0.7 / 0.8 / 0.9 V (%)
     - at most 5 over the levels reached
     - 0.53 / 0.35 / 1.34 / 2.94 / 7.20
     - 0.30 / 0.58 / 1.57 / 3.18 / 7.48
     - 0.81 / 0.25 / 1.06 / 2.63 / 6.77

The mirror bench now steps CT from 0.5 to 0.9 V, and its post script prints the error of the worst leg state from the unit ratio times the reference at each level (ratio_error_ct0v5_pct to ratio_error_ct0v9_pct). Over 0.5 to 0.7 V, which brackets every mean level of the running core, the error is at most 1.57 % (slow), and 3.18 % at the 0.8 V that CT holds at slow before the core starts. The legs leave saturation above about 0.8 V: at 0.9 V the error is 7.5 % at slow. The review's 0.88 V at slow was for a pair of 10 um, which needs a larger gate-source voltage for the same current; at 15.2 um CT sits at 0.80 V at DC.

----------------------------------------
6  Capacitance budget from extracted shares
----------------------------------------

The budget of chrtile architecture, Section 2.4, adds to the schematic-level band ends the shares that layout adds to them. chrtile.sizing.budget turns a frequency into capacitance per node on half of 198 pH and back, and `python3 -m chrtile.sizing.budget` prints every case below. The top of the band is code 0 at VTUNE = 1.2 V (35.608 GHz, 201.79 fF per node at schematic level) and the bottom is code 15 at VTUNE = 0 V (28.699 GHz, 310.65 fF), from the band table of Section 5.2. Both already hold the schematics of the pair of 15.2 um, the unit-cell bank, the varactor of 3.7 um and the mirror, and the inductor's 9.17 fF of shunt capacitance. Every share is now a cell's extraction against its own schematic at typical, except the tank wiring between the cells, which stays an allowance until the core is laid out. The shares per node are given in the table below.

.. list-table::
   :header-rows: 1

   * - Part
     - Top (fF)
     - Bottom (fF)
     - Source
   * - cross_pair
     - 15.80
     - 15.80
     - extracted 62.90 fF against 47.10 fF on the schematic, pair_op bench, `signoff sim signoff/vco_core.toml pair_op` and the same with --schematic (doc/cross_pair.rst)
   * - cap_bank
     - 48.54
     - 24.18
     - bank bench at typical, extracted against schematic: 191.85 against 143.30 fF at code 0, and 259.76 against 235.58 fF at code 15 (doc/cap_bank.rst)
   * - varactor
     - 1.35
     - 0.38
     - extracted against schematic, varactor bench at typical, VTUNE = 1.2 V at the top and 0 V at the bottom (doc/varactor.rst)
   * - tail_mirror
     - 0
     - 0
     - on CT only, which the differential mode does not see (doc/tail_mirror.rst)
   * - tank wiring between the cells
     - 10.0
     - 10.0
     - allowance

With these shares the band after layout is predicted at 26.62 to 30.37 GHz at typical, a capacitance ratio of 1.301 between 361.01 fF at the bottom and 277.48 fF at the top. The design ends of a prediction from cell shares (28.2 to 33.9 GHz) need 1.445, and those of the extracted core (28.37 to 33.72 GHz) need 1.413. The top misses the 33.9 GHz end by 54.84 fF per node and the bottom lies 39.26 fF past the 28.2 GHz end; against the ends of the extracted core the margins are -52.46 and +43.11 fF. Step 5 gave 26.79 to 30.40 GHz and a ratio of 1.287 with the pair of 15 um and the varactor of 2.6 um, so the rebalance gains 0.014 in ratio: the larger varactor adds range, and the wider track space cut 1.4 fF per node of the pair's wiring while the pair grew by 0.2 um (doc/cross_pair.rst).

With the pair at the architecture's 42 fF per node, which the start-up rule does not allow (Section 5.5), and 6 fF of tank wiring, the prediction would be 27.59 to 31.83 GHz, a ratio of 1.331, with margins of -29.94 and +14.37 fF against 28.2 to 33.9 GHz.

A trim added equally to both ends moves both capacitances and keeps their difference, so the band can be centred only where the difference between the ends reaches that of the design ends (99.1 fF per node for 28.2 to 33.9 GHz, 92.9 fF for 28.37 to 33.72 GHz). The present shares give 83.5 fF, and a pair of 42 fF would give the same. A change of the unit MIM scales the bank's off and on capacitance together. The bank and the varactor alone, with no fixed capacitance at all, would give (259.76 + 22.62) / (191.85 + 6.84) = 1.421 at typical, under 1.445, so no pair width, trim or unit MIM centres the band on the prediction ends; the unit ratio of 1.366 lies below the 1.48 of chrtile architecture, Section 2.3. No trim is set and the unit MIM stays at 15.73 fF. This step is attempt 3 under DR-16 (doc/design_review.rst, Table 3), and tests/test_budget.py::test_predicted_band_keeps_both_design_ends stays a listed miss with these figures.

--------------------
7  Open items
--------------------

The specification rows of vco_core stay on the pending list until the core is laid out and extracted, and each reason gives the schematic-level figure. The bank's ratio (Section 6) holds bands_high and the rows that follow it, and bands_low already fails on the schematic at typical (28.70 GHz against at most 28.46 GHz).
