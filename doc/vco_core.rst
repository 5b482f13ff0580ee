..
   ----------------------------------------------------------------------
   vco_core.rst   datasheet of the SG13G2 VCO core
   ----------------------------------------------------------------------

====================
vco_core datasheet
====================

---------
1  Design
---------

vco_core is the active part of the 30 GHz switched-capacitor LC VCO on SG13G2 at 1.2 V. The cross-coupled sg13_lv_nmos pair (cross_pair) has its sources on VSS and drives the tank nodes OUTP and OUTN. A PMOS mirror (tail_mirror) feeds the centre tap CT from VDD, so the core is top-biased and the tank settles at the pair's gate-source voltage. The tank holds the four-bit switched MIM bank (cap_bank) for coarse tuning and two inversion-mode sg13_lv_nmos varactors (varactor) for fine tuning. CT is decoupled to VSS by a MIM capacitor. The inductor is not part of the cell. Every bench attaches the lumped model models/tank_inductor.spice between OUTP, OUTN and CT.

The four cells of the core are laid out and pass DRC, LVS and extraction as cells of signoff/vco_core.toml (doc/cross_pair.rst, doc/cap_bank.rst, doc/varactor.rst and doc/tail_mirror.rst). The core is assembled from them as one layout (Section 7), which passes DRC, LVS and extraction, and every specification row is judged on its extraction (Sections 8 and 9). Sections 3 to 5 hold the schematic-level design figures from which the sizes were set, and each figure there is marked as schematic or extracted.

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

---------------------------
5  Bands at schematic level
---------------------------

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
=========================================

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

-------------------------------------------
6  Capacitance budget from extracted shares
-------------------------------------------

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

6.1  The first extraction of the core
=====================================

The band of the extracted core at typical (Section 9) runs from 26.416 to 30.041 GHz, against the prediction of 26.62 to 30.37 GHz above. The bottom lies 206 MHz (0.77 %) and the top 325 MHz (1.07 %) lower, because the core holds 366.66 fF per node at the bottom and 283.51 fF at the top, 5.65 and 6.03 fF more than predicted. The 10 fF allowance for the tank wiring is replaced by what the core holds beyond the schematic ends and the cells' own shares, 15.66 fF per node at the bottom and 16.03 fF at the top. `python3 -m chrtile.sizing.budget` prints it as the case "core", which reproduces the measured ends (a ratio of 1.293). The cells' shares were taken from their "rc" extractions and the core's band from its "c" extraction, which reads code 15 0.45 % higher at typical (Section 8.3), so in "rc" terms the wiring is about 19 fF per node. Most of it is the TopMetal2 tank routes and their via stacks (Section 7.2) and the coupling of the cells to each other, which no cell's own extraction holds.

--------------------
7  Layout
--------------------

7.1  Floor plan
===============

chrtile.blocks.vco_core places the four signed-off cells as instances, reads the core's schematic for their connections and for the size and count of the centre-tap MIMs, and draws the tank routes, the centre tap, the block's rings and its ports. The router of chrtile.route joins the control nets and the supplies. `python3 -m chrtile.build vco_core` writes build/gds/vco_core.gds. The core is symmetric about a vertical axis at x = 0, and the inductor feed points lie at its top edge. The placement is given in the table below, from the top edge down.

.. list-table::
   :header-rows: 1

   * - Cell
     - Orientation
     - Place
   * - cap_bank
     - turned a quarter (R90)
     - under the feed points, its OUTP bar left and its OUTN bar right of the axis, each under its own feed point; the bias block and bit inputs face the right edge
   * - varactor
     - as drawn
     - on the axis below the bank, inside the bank's ring
   * - cross_pair
     - as drawn
     - on the axis below the varactor
   * - tail_mirror
     - mirrored (M90)
     - on the axis at the bottom, its enables facing the right edge
   * - XCT, two cap_cmim of 20 by 20 um
     - 
     - either side of the mirror, top plates on CT

The bank is turned because its TopMetal2 bars lie over its top and bottom dummy rows (doc/cap_bank.rst). Turned, they lie at x = -30 to -27 um and 27 to 30 um, mirror images about the axis, so that each tank route runs straight onto its bar. The bank is point-symmetric, so its OUTP bar spans a lower range of y than its OUTN bar (86.62 to 124.48 um against 100.50 to 138.36 um). The core measures 98.1 um by 162.0 um (15893 um2 with its ports).

The block declares seven guard rings, which tests/test_rings.py requires closed on Activ and Metal1 around their inner boxes. They are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Ring
     - Net
     - Encloses
   * - vco_core_pair_ring (cross_pair's own)
     - VSS
     - the pair
   * - cap_bank_ring (cap_bank's own)
     - VSS
     - the bank's units, switches and bias block
   * - varactor_ring (varactor's own)
     - VSS
     - both varactors
   * - vco_core_bank_varactor_ring
     - VSS
     - the bank and the varactor together
   * - tail_mirror_ring (tail_mirror's own)
     - VDD
     - the PMOS array, an ntap ring
   * - tail_mirror_switch_ring (tail_mirror's own)
     - VSS
     - the two NMOS leg switches
   * - vco_core_outer_ring
     - VSS
     - the whole core

The ports are labelled on metal in the top cell, as listed in the table below. The control ports lie 1.5 um outside the outer ring on the right edge, and no two ports share a place in plan.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - OUTP, OUTN
     - TopMetal2, 3 um wide
     - top edge at x = -28.5 and 28.5 um, the feed points
   * - CT
     - TopMetal2, 4 um wide
     - bottom edge on the axis
   * - B0 to B3, IBIAS, I1, I2, VTUNE
     - Metal3
     - right edge
   * - VDD
     - Metal2
     - right edge, below B3
   * - VSS
     - Metal1
     - the outer ring's bottom band, left of the CT stub

7.2  Tank routes and centre tap
===============================

Each tank net runs as one TopMetal2 line, 3 um wide as the bank's bars, from its feed point straight down over its bar. Below the bank's lowest OUTP strip each line turns towards the axis and continues as a close pair, the two lines 6 um apart, down over the varactor and the pair. There a via stack of 2.2 um rises from the cell's Metal3 terminal to TopMetal2 on each side: at the pair it spans the height that the two Metal3 tracks share, with 40 Via3, 80 Via4, 18 TopVia1 and 4 TopVia2, and at the varactor it holds 4 Via3, 20 Via4, 4 TopVia1 and one TopVia2. The OUTN routes are the mirror images of the OUTP routes, which tests/test_vco_core_layout.py checks box by box. The close pair keeps the loop of the varactor and the pair from spanning the 57 um between the bars (Section 10). The lines are drawn on TopMetal2 alone, with TopMetal1 only in the via stacks, because the plates of the bank's dummy MIMs hold TopMetal1 under the bars.

The mirror's CT bus is lifted to TopMetal2 by a via stack along its length. A TopMetal2 bar joins it to both MIM top plates, each reached through an array of TopVia2, and a strip of 4 um runs from the bar down to the bottom edge as the CT port. Each MIM's bottom plate is on VSS through a Metal5 tab and a via stack down to Metal2, where the router takes it.

7.3  Routing and checks
=======================

The router joins ten nets in one pass. The table below gives what `python3 -m chrtile.build vco_core` prints. B0 to B3 leave the bank as Metal5 stubs on a 0.55 um pitch, closer than a signal track, so each stub is drawn on by a staggered length and dropped to Metal3, where the router takes it.

.. list-table::
   :header-rows: 1

   * - Net
     - Class
     - Length (um)
     - Vias
   * - B0, B1, B2, B3
     - signal
     - 9.02, 5.74, 4.92, 6.56
     - 2, 2, 2, 2
   * - I1, I2, IBIAS
     - signal
     - 31.57 each
     - 2 each
   * - VTUNE
     - wide
     - 50.96
     - 1
   * - VDD
     - supply, 1 um
     - 125.24
     - 4
   * - VSS
     - supply, 1 um
     - 194.68
     - 10

`signoff run signoff/vco_core.toml` gives no violation in the kit's KLayout DRC deck for vco_core and vco_core_c, 100 devices and 13 ports matched in LVS for each, and 1243.4 fF of wiring capacitance. The "rc" extraction of vco_core holds 2350 wiring resistors.

--------------------------------------------
8  Extraction modes and the sign-off form
--------------------------------------------

vco_core is extracted with "rc" and carries the rows that read a loss or an amplitude against a limit (startup_band0 and startup_band15, and later tank_q_agreement and phase_noise). vco_core_c is a wrapper cell, one instance of vco_core with the same ports, its own schematic (schematics/vco_core_c.spice) and its own GDS top, extracted with "c", and the locked limits name it for every row read from the bands bench (chrtile architecture, Section 5.2). Its netlist is the project's own: `make merged` takes Magic's "c" extraction from `signoff extract signoff/vco_core.toml vco_core_c -D core_c_netlist=` and chrtile.merge merges devices of the same model, nets and geometry by m, in either orientation of drain and source, and drops devices whose every terminal sits on one net. It keeps every capacitor and resistor. Of 303 devices, 58 are dropped (dummy transistors and dummy MIMs) and 128 instances remain. Sign-off holds the merged netlist to the schematic and to Magic's capacitance. chrtile architecture, Section 5.3, holds that the kit scales mismatch by the device's area, so that merging by m keeps the statistics of the mismatch samples. That was not checked here on the merged netlist.

8.1  Cost of one transient
==========================

`make timing` runs one bands transient of code 15 at typical on one thread in each form and prints its CPU time and frequencies. The table below gives its figures.

.. list-table::
   :header-rows: 1

   * - Form
     - Netlist
     - Transient
     - CPU time (s)
     - f at VTUNE 0 / 1.2 V (GHz)
   * - rc
     - vco_core, Magic's "rc"
     - 3.2 ns
     - 382.5
     - 26.286 / 26.874
   * - rc_klu
     - the same, with KLU
     - 3.2 ns
     - 75.8
     - 26.286 / 26.874
   * - c
     - vco_core_c, Magic's "c"
     - 3.2 ns
     - 36.6
     - 26.418 / 26.941
   * - c_klu
     - the same, with KLU
     - 3.2 ns
     - 28.7
     - 26.418 / 26.941
   * - c_merged
     - vco_core_c merged by m, with KLU
     - 3.2 ns
     - 9.5
     - 26.418 / 26.941
   * - ci
     - the same, the sign-off form
     - 1.6 ns
     - 6.9
     - 26.416 / 26.939

The run was made while other simulations held the machine's other cores, so the times may lie some percent above those of an idle machine. A first run on an earlier drawing of the tank routes, with fewer other simulations on the machine, gave 428.9, 81.0, 29.3 and 25.2 s for the first four forms.

KLU gives the same frequencies to every printed digit and cuts the "rc" transient by a factor of 5, so signoff/vco_core.toml sets it for every bench. Of the other benches, only the start-up rule moved in its fourth digit with KLU (startup_ratio 1.5091 and 1.5096 at slow in the two CI runs of step 7, against 1.5087 before), and bank_q kept every printed digit (31.037 at slow). The merge gives the same frequencies to every printed digit and cuts the "c" transient by a factor of 3, because the devices, not the wiring capacitors, set the cost. With the shortened transient, a run of the bands bench over 16 codes costs about 114 CPU seconds a corner or sample.

8.2  Shortened and merged form against the full form
=====================================================

The bands bench runs each code for 1.6 ns with VTUNE stepped at 0.8 ns, skips 0.33 ns of each half and needs at least 11 whole cycles in the rest; the post script reads thalf and tsettle from the deck and refuses a deck without them. The full form runs 3.2 ns, skips 0.75 ns and needs 20 cycles. Codes are never stepped inside one transient (DR-21). `make forms` (`signoff sim signoff/vco_core.toml forms --samples 0`) runs codes 0, 7, 8 and 15 at each corner in the full form, on Magic's "c" netlist without KLU, and in the sign-off form, on the merged netlist with KLU, and fails when any frequency differs by more than 0.05 %. The table below gives the worst difference of each corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst difference
     - Where
   * - typical
     - 0.0144 %
     - code 0, VTUNE 1.2 V (30.045 against 30.041 GHz)
   * - slow
     - 0.0429 %
     - code 0, VTUNE 0 V (28.844 against 28.857 GHz)
   * - fast
     - 0.0167 %
     - code 0, VTUNE 0 V (29.909 against 29.904 GHz)

At the lowest band of the slow corner (25.69 GHz), 0.47 ns of settled half holds 12 periods, so the form keeps at least 11 cycles there. A band more than about 4 % lower would fall under 11 cycles, and the post script then fails the run.

8.3  Gap between the modes
==========================

`make modes` (`signoff sim signoff/vco_core.toml modes` at typical and slow) runs codes 0, 7, 8 and 15 in the sign-off form on vco_core ("rc") and vco_core_c ("c"). "c" reads every frequency higher, as the table below shows.

.. list-table::
   :header-rows: 1

   * - Code, VTUNE
     - typical "rc" / "c" (GHz)
     - gap
     - slow "rc" / "c" (GHz)
     - gap
   * - 0, 0 V
     - 29.219 / 29.363
     - 0.49 %
     - 28.696 / 28.857
     - 0.56 %
   * - 0, 1.2 V
     - 29.958 / 30.041
     - 0.28 %
     - 29.363 / 29.462
     - 0.34 %
   * - 7, 0 V
     - 27.715 / 27.832
     - 0.42 %
     - 27.065 / 27.205
     - 0.52 %
   * - 7, 1.2 V
     - 28.375 / 28.430
     - 0.19 %
     - 27.662 / 27.737
     - 0.27 %
   * - 8, 0 V
     - 27.527 / 27.647
     - 0.44 %
     - 26.862 / 27.004
     - 0.53 %
   * - 8, 1.2 V
     - 28.176 / 28.234
     - 0.21 %
     - 27.447 / 27.527
     - 0.29 %
   * - 15, 0 V
     - 26.298 / 26.416
     - 0.45 %
     - 25.548 / 25.687
     - 0.55 %
   * - 15, 1.2 V
     - 26.874 / 26.939
     - 0.24 %
     - 26.064 / 26.151
     - 0.34 %

The gap is larger than the 0.23 % of the cells' trial under the schematic top (DR-23), because the core's own wiring adds resistance in series with the tank. Each frequency row's margin exceeds it, as follows.

* bands_low: "c" reads the bottom 0.45 % (typical) high, so "rc" lies further under the row's 28.46 GHz. The margin is 7.2 % today, and the band is to be placed 0.3 % under the row (step 8), in the same safe direction.
* monotonic and monotonic_mc: the fall from code 7 to code 8 differs by 2.9 and 3.4 MHz between the modes at typical and by 1.2 and 4.3 MHz at slow, against 141 MHz of margin at fast (least step 151.3 MHz).
* overlap and overlap_mc: the gap is larger at VTUNE = 0 V than at 1.2 V, so "c" reads the overlap of codes 7 and 8 smaller than "rc" (402 against 461 MHz at typical, 322 against 382 MHz at slow), which is the safe direction, and the least overlap keeps 279 MHz of margin.
* overlap_ratio: for the same reason "c" reads each ratio higher than "rc"; its 2.90 at fast is the conservative figure.
* core_power and device_voltage: "c" swings larger (DR-23), which reads the device voltage high.

--------------------------------------------
9  Extracted core at three corners
--------------------------------------------

The band table at typical is given below. It was made by `signoff run signoff/vco_core.toml` at step 7, whose bands bench ran the sign-off form of Section 8 on vco_core_c, and the clean-clone CI run of step 7 on two cores gave the same figures to every printed digit. The first extracted band, `signoff sim signoff/vco_core.toml bands --corner typical --samples 0`, gave the same figures.

.. list-table::
   :header-rows: 1

   * - Code
     - f at VTUNE 0 V (GHz)
     - f at VTUNE 1.2 V (GHz)
     - Amplitude (mV)
     - Power (mW)
     - Mean CT at VTUNE 0 / 1.2 V (V)
   * - 0
     - 29.3630
     - 30.0410
     - 934.1
     - 1.632
     - 0.561 / 0.551
   * - 1
     - 29.1356
     - 29.8009
     - 917.7
     - 1.627
     - 0.561 / 0.553
   * - 2
     - 28.9195
     - 29.5726
     - 902.1
     - 1.623
     - 0.561 / 0.554
   * - 3
     - 28.6743
     - 29.3161
     - 981.8
     - 1.982
     - 0.590 / 0.582
   * - 4
     - 28.4657
     - 29.0957
     - 967.6
     - 1.982
     - 0.590 / 0.582
   * - 5
     - 28.2586
     - 28.8770
     - 953.5
     - 1.977
     - 0.589 / 0.582
   * - 6
     - 28.0617
     - 28.6693
     - 940.0
     - 1.975
     - 0.589 / 0.582
   * - 7
     - 27.8322
     - 28.4299
     - 1041.1
     - 2.450
     - 0.626 / 0.621
   * - 8
     - 27.6471
     - 28.2344
     - 1029.7
     - 2.459
     - 0.625 / 0.620
   * - 9
     - 27.4634
     - 28.0405
     - 1018.2
     - 2.455
     - 0.625 / 0.620
   * - 10
     - 27.2839
     - 27.8516
     - 1006.5
     - 2.453
     - 0.625 / 0.619
   * - 11
     - 27.0868
     - 27.6456
     - 1073.3
     - 2.805
     - 0.651 / 0.648
   * - 12
     - 26.9149
     - 27.4645
     - 1065.8
     - 2.807
     - 0.651 / 0.647
   * - 13
     - 26.7453
     - 27.2857
     - 1055.5
     - 2.803
     - 0.650 / 0.646
   * - 14
     - 26.5797
     - 27.1114
     - 1045.3
     - 2.802
     - 0.650 / 0.645
   * - 15
     - 26.4161
     - 26.9391
     - 1035.0
     - 2.798
     - 0.649 / 0.645

The figures of the same run are given in the table below, with the corner or sample that sets each. Every binding row holds on the extracted core except bands_high, which stays printed under its out-of-reach record (Section 12), and phase_noise and tank_q_agreement, whose benches are not written yet.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Range over the corners or samples
   * - bands_low
     - at most 28.46 GHz
     - 26.416 GHz
     - typical
     -
   * - bands_high (out of reach)
     - at least 33.62 GHz
     - 30.041 GHz
     - typical
     -
   * - monotonic
     - at least 10 MHz
     - 151.3 MHz
     - fast
     - 151.3 to 175.27
   * - overlap
     - at least 10 MHz
     - 288.93 MHz
     - slow
     - 288.93 to 449.43
   * - overlap_ratio
     - at most 3
     - 2.8999
     - fast
     - 1.6182 to 2.8999
   * - monotonic_mc
     - at least 10 MHz
     - 162.26 MHz
     - sample 7
     - 162.26 to 164.23
   * - overlap_mc
     - at least 10 MHz
     - 355.08 MHz
     - sample 5
     - 355.08 to 362.46
   * - startup_band0
     - at least 200 mV
     - 341.62 mV
     - slow
     - 341.62 to 404.56
   * - startup_band15
     - at least 200 mV
     - 564.41 mV
     - slow
     - 564.41 to 674.65
   * - bank_q
     - at least 30
     - 31.037
     - slow
     - 31.037 to 38.651
   * - core_power
     - at most 10.92 mW
     - 2.807 mW
     - typical
     -
   * - core_power_stretch (every corner)
     - at most 10.92 mW
     - 2.817 mW
     - slow
     - 2.797 to 2.817
   * - device_voltage
     - at most 1.6 V
     - 1.349 V
     - slow
     - 1.338 to 1.349

The clean-clone CI runs of step 7 gave every figure of the table the same to every printed digit, except the two start-up rows at slow, which lay between 340.77 and 341.74 mV and between 564.33 and 564.52 mV. Two of those runs were made at the same commit and differ there, so the spread comes from the "rc" extraction, which differs slightly from run to run, and not from the layout.

The greatest overlap ratio, 2.90 at fast, lies close to the row's 3, as DR-22 foresaw, because the varactor was sized on the schematic's bank step and the extracted step is smaller. The device voltage is set at every corner by the gate and source of a bit-0 unit switch at code 12, where that bit is off, as on the schematic. The start-up amplitudes are lower than on the schematic (781.2 and 991.5 mV at slow), because the "rc" extraction adds the loss of every via and strap to the tank.

--------------------------------------------
10  Feed inductance of the tank wiring
--------------------------------------------

Magic extracts no inductance, so the tank wiring of the core is in no netlist, while the 198 pH of the lumped model stands for the whole loop up to the bank and the pair (DR-13). chrtile.sizing.feed estimates the series inductance per side from the drawn centre lines of the tank routes, which the generator records and tests/test_vco_core_layout.py holds inside the drawn TopMetal2. Each straight piece gets the partial self-inductance of a rectangular bar of TopMetal2 3.0 um thick (SG13G2 Process Specification, Section 2.16), and every pair of parallel pieces its mutual partial inductance as filaments, signed by the directions of their currents. OUTN carries the opposite current, so half the loop is counted for each side. The path to each capacitor is weighted by its share of the node capacitance at code 15 (bank 259.76 fF, pair 62.90 fF, varactor 22.62 fF), which to first order gives the series inductance that moves the resonance. The via stacks and the cells' own wiring are not counted. `python3 -m chrtile.sizing.feed` prints the table below.

.. list-table::
   :header-rows: 1

   * - Path from the feed point
     - Length OUTP / OUTN (um)
     - Per side (pH)
   * - bank bar, near end
     - 37.09 / 23.21
     - 15.90
   * - bank bar, middle
     - 56.02 / 42.14
     - 28.81
   * - bank bar, far end
     - 74.95 / 61.07
     - 42.30
   * - varactor
     - 121.87 / 121.87
     - 71.14
   * - pair
     - 136.74 / 136.74
     - 76.99

With the bank's current taken at the middle of its bar, the tank wiring adds 40.4 pH per side, and 30.6 to 50.5 pH with the near or the far end of the bar. The bank sets most of it, because the middles of its bars lie 42 to 56 um below the top edge, and both feed points must sit on one edge for the U of the inductor. The CPW arms of the later vco cell must be shortened by this inductance, to about 59 pH each, so that the whole loop stays 198 pH. Without that, the bottom of the band would move from 28.37 to about 23.9 GHz. The estimate is first order: the varactor and the pair sit at the end of a line of about 70 pH, whose own resonance with their 86 fF lies near 65 GHz, well above the band.

--------------------------------------------
11  Current density
--------------------------------------------

`signoff sim signoff/vco_core.toml currents --samples 0` runs code 15 at VTUNE = 0 V with the extracted cells of the core on the lumped inductor, each tank branch fed through its own zero-volt source, and a second copy whose pair is two bare devices of the pair's size with a source in each drain. The rms currents over the settled 0.8 ns are given in the table below. The bank current agrees within 1.3 % with the hand figure of 2 pi f C V at the run's amplitude (tests/test_current.py).

.. list-table::
   :header-rows: 1

   * - Branch (one side)
     - typical
     - slow
     - fast
   * - inductor arm (mA rms)
     - 16.93
     - 16.22
     - 16.82
   * - bank (mA rms)
     - 12.84
     - 12.59
     - 12.41
   * - varactor (mA rms)
     - 1.08
     - 0.96
     - 1.18
   * - pair node (mA rms, of it DC)
     - 3.36 (1.18)
     - 3.05 (1.09)
     - 3.54 (1.08)
   * - drain of one pair device (mA rms, of it DC)
     - 1.92 (1.12)
     - 1.87 (1.13)
     - 1.95 (1.12)
   * - differential peak amplitude (mV)
     - 853
     - 808
     - 862

The SG13G2 Process Specification, Section 2.15 (Maximum Current Densities), gives limits for 11 years at 105 C and does not say whether they hold for DC or rms, so the rms current of each conductor is held against them, as for the bank (doc/cap_bank.rst, Section 6). The table below gives each conductor at the greatest current of the three corners. chrtile.sizing.current holds the limits.

.. list-table::
   :header-rows: 1

   * - Conductor
     - Current
     - Limit
     - Use
   * - TopMetal2 tank line, 3 um, inductor arm current
     - 5.64 mA/um
     - 16 mA/um
     - 35 %
   * - TopMetal2 bank bar, 3 um (the bank's own)
     - 4.28 mA/um
     - 16 mA/um
     - 27 %
   * - TopMetal2 close pair, 3 um, pair and varactor
     - 1.57 mA/um
     - 16 mA/um
     - 10 %
   * - pair stack, 4 TopVia2, 18 TopVia1, 80 Via4, 40 Via3
     - 0.88, 0.20, 0.044, 0.088 mA a cut
     - 10, 1.4, 0.4, 0.4 mA
     - 9, 14, 11, 22 %
   * - varactor stack, 1 TopVia2, 4 TopVia1, 20 Via4, 4 Via3
     - 1.18, 0.29, 0.059, 0.29 mA a cut
     - 10, 1.4, 0.4, 0.4 mA
     - 12, 21, 15, 74 %
   * - pair drain stripe, Metal1 of 0.21 um, four a device
     - 0.49 mA rms (0.28 mA DC)
     - 0.36 mA a line
     - 135 % (78 % for the DC part)
   * - pair drain Via1, two a stripe
     - 0.24 mA a cut
     - 0.4 mA
     - 61 %
   * - pair Metal2 drain track, 0.62 um, two stripes
     - 1.57 mA/um
     - 2 mA/um
     - 78 %

The pair's drain stripes exceed the limit of a narrow Metal1 line when their rms current is held against it. The DC part alone is within it. This is held open in Section 12 and as a listed miss (tests/test_current.py::test_pair_drain_stripes_within_their_limit). The tank routes and the via stacks stay well inside the limits. The figures of the pair's drain assume that its four drain stripes share the device current evenly and that each Metal2 drain track collects two of them.

--------------------
12  Open items
--------------------

bands_high stays on the pending list, measured and printed: the extracted core reaches 30.04 GHz at typical, 3.58 GHz under the row, because the extracted bank switches 1.354 times its off capacitance against the 1.48 that both coverage rows need. Its three attempts are recorded in doc/attempts/ and named by the locked limits as out of reach. The band is to be placed on bands_low in step 8, with code 15 at VTUNE = 0 V at 28.37 GHz. phase_noise and tank_q_agreement have no bench yet. The pair's drain stripes carry more rms current than a narrow Metal1 line may (Section 11), which a wider stripe or a Metal2 strap along each stripe would mend at the cost of capacitance that the start-up rule must absorb. The feed inductance of Section 10 must be taken out of the CPW arms when the inductor is drawn. CI on a clean clone took 38.8 minutes on two cores (`taskset -c 0,1`, 71.5 CPU minutes) at the last commit of step 7, and 40.0 minutes at its first layout, within the 60 minutes of the plan, so the pending row ci:time:two_cores was removed.
