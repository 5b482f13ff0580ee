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
     - two sg13_lv_nmos, 19.2 um in 8 fingers of 2.4 um, L = 0.13 um, and a dummy of 9.6 um, sized with the tail current for the start-up margin of the assembled core (Section 12)
   * - cap_bank
     - 1, 2, 4 and 8 differential unit cells for bits 0 to 3, each two 2.25 um by 3.35 um cap_cmim and a 33.5 um switch, scaled in step 8 to place the band (Section 13, doc/cap_bank.rst)
   * - varactor
     - one sg13_lv_nmos a node, W = 2.54 um in 2 fingers, L = 0.5 um, gate on the node, source and drain on VTUNE, bulk on VSS (3.7 um until step 8, Section 13)
   * - tail_mirror
     - sg13_lv_pmos units of W = 16 um in 2 fingers, L = 1 um: one diode, a fixed leg of 18 units, a leg of 6 units enabled by I1 and a leg of 12 units enabled by I2, two spare units and end dummies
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

The mirror copies the 100 uA reference into 18, 24, 30 or 36 units of current. Until the start-up repair it held 12, 15, 19 or 22 units, which left the assembled core without start-up margin at 125 C (Section 12). Its units are long (L = 1 um) and wide, so that the output moves by 2.5 % as CT goes from 0.6 to 0.8 V. The mean of CT in the oscillating extracted core lies between 0.55 and 0.76 V over the three corners (Section 9), where the mirror has more headroom than at 0.8 V. The output currents by leg state are given in the table below. They were made by `python3 -m pytest -s tests/test_tail_mirror.py` on the schematic, which requires each within 5 % of the unit ratio times 100 uA.

.. list-table::
   :header-rows: 1

   * - I1, I2
     - Ratio
     - typical, CT 0.6 / 0.7 / 0.8 V (mA)
     - slow (mA)
     - fast (mA)
   * - 0, 0
     - 18
     - 1.786 / 1.769 / 1.741
     - 1.782 / 1.765 / 1.737
     - 1.791 / 1.774 / 1.747
   * - 1, 0
     - 24
     - 2.381 / 2.358 / 2.321
     - 2.376 / 2.353 / 2.316
     - 2.388 / 2.365 / 2.329
   * - 0, 1
     - 30
     - 2.977 / 2.948 / 2.902
     - 2.970 / 2.941 / 2.895
     - 2.984 / 2.956 / 2.911
   * - 1, 1
     - 36
     - 3.572 / 3.537 / 3.482
     - 3.564 / 3.529 / 3.474
     - 3.581 / 3.547 / 3.493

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
     - 1.77 mA
   * - 3 to 6
     - 1
     - 0
     - 2.36 mA
   * - 7 to 10
     - 0
     - 1
     - 2.95 mA
   * - 11 to 15
     - 1
     - 1
     - 3.54 mA

The current rises with the code because the tank resistance falls as bank capacitors are switched in, and the amplitude at one current falls by about 3.7 % a code. The lowest codes, which have the highest tank resistance, run at the lowest current because of the device voltage limit (Section 5.3). A change of current shifts the frequency, by about 0.33 MHz per uA at code 0 in trial runs at the slow corner with one leg state at every code, because the amplitude moves the nonlinear capacitances. Each change therefore lies on a step in which only bit 0 turns on (codes 2 to 3, 6 to 7 and 10 to 11), where the overlap is largest. A first trial table, which changed the current at codes 4, 8 and 12, left 5 MHz of overlap between codes 7 and 8 at the slow corner. The trial tables were scratch copies and are not kept.

The mirror gate is charged by the 100 uA reference alone, and the gate of a switched leg waits at VDD while its enable is low. When a code change turns I1 or I2 on, that gate's charge is shared with the mirror gate, so every leg's current first falls below its value before the change. After power-up, and after such a change, the tail current, and with it the amplitude and the frequency, therefore settle slowly. This settling is not characterised here: every bench starts each code from its operating point and none changes the code within a run (design review, DR-21). A frequency read before the settling ends can lie outside the code's band.

The extracted tail_mirror cell (`signoff sim signoff/vco_core.toml mirror`, typical, CT = 0.7 V) delivers 0.5 to 1.1 % more than the schematic in every state, and each code gives the current of its state within 0.1 % (doc/tail_mirror.rst). The worst state's error from its ratio is at most 1.43 % over CT = 0.5 to 0.7 V at the three corners, which brackets every mean CT of the running core, 3.08 % at 0.8 V and 7.52 % at 0.9 V (slow). CT sits at 0.84 V at slow before the core starts in band 15, and the margin of Section 12 is measured with the mirror's own current at that level.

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

This section describes the bench as step 5 ran it on the schematic. The present sign-off form and its crossing reader are given in Section 8.2. benches/bands.sp ran one transient of 3.2 ns for each of the 16 codes, with a time step of at most 0.5 ps. VTUNE is 0 V for the first 1.6 ns and 1.2 V after it. Each run starts from the operating point with a current kick of 16 mA for 8 ps, which puts the tank near its steady amplitude. An .ic on the tank nodes was tried first and was dropped, because the inductor then starts with the whole DC current of the forced difference and rings down for nanoseconds. The post script chrtile.benches.bands reads the waveform of each code and takes the frequency from interpolated rising zero crossings of OUTP - OUTN between 0.75 ns after the start of each half and its end, which holds 25 to 33 whole cycles and must hold at least 20. It fails a run without figures for a missing or garbled log or waveform, a code missing or repeated, fewer than 20 cycles, I1 and I2 other than the table, and an IBIAS that differs between codes by more than 100 uV, which would mean that a mismatch sample was drawn again between codes. Under sign-off the post script deletes the 16 waveform files of a run (about 140 MB) once it has printed every figure, and keeps them when it fails.

The figures are defined as follows. The band of code k runs from f(k, 0 V) to f(k, 1.2 V). least_step_mhz is the least fall of frequency from code k to code k + 1 at either end of VTUNE. least_overlap_mhz is the least f(k + 1, 1.2 V) - f(k, 0 V). greatest_overlap_ratio is the greatest ratio of that overlap to the mean of the two falls between the same codes, and is printed as 1e+99 when that mean is not positive. max_power_mw is VDD times the mean supply current over whole cycles of either half, the reference current included. max_device_v is the largest voltage across any pair of terminals of any device under the core's instance in the netlist that the run simulated, over the measured cycles of both halves. The device list is read from that netlist, so the extracted core will be judged on its own devices.

benches/startup.sp holds VTUNE at 0 V, where the varactor's loss is largest, runs codes 0 and 15 from the operating point with a 20 uA kick of 5 ps, and prints the differential peak amplitude over the last 0.5 ns of the run. The run was 6 ns long until the CI-time repair and is 3.5 ns since (Section 8.4).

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

This section records how step 6 set the pair at 15.2 um from the cells' rule. The start-up repair after step 7 measured the margin on the assembled core instead, raised the tail current and widened the pair to 19.2 um (Section 12), and the cells' rule is still judged in CI.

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

This section gives the check of step 6, on the schematic, with the legs of 12, 3 and 7 units. The table of the start-up repair is checked on the extracted core in Section 12.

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

6.2  The wider pair
===================

The start-up repair widened the pair from 15.2 to 19.2 um and strapped its drains (Section 12), which adds 15.34 fF per node in the pair_op bench at typical (78.24 against 62.90 fF). `python3 -m chrtile.sizing.budget` prints the case "wide pair", the case "core" with that much more pair at both ends: 25.880 to 29.260 GHz, a ratio of 1.278. The extracted core of Section 9 gives 25.797 to 29.202 GHz, 0.32 % lower at the bottom and 0.20 % lower at the top. The rest was not split. The larger swing of the higher current moves the nonlinear capacitances of the pair and varactor, and the pair's routes moved with its outline, so both can contribute.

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

The floor plan is shown below. `make floorplan` renders it from build/gds/vco_core.gds with KLayout (chrtile.views.floorplan, the kit's layer colours, the device and metal layers only), and the PNG carries a comment that names its generator. The picture is of the core of the start-up repair.

.. image:: vco_core_floorplan.png
   :width: 60 %

The bank is turned because its TopMetal2 bars lie over its top and bottom dummy rows (doc/cap_bank.rst). Turned, they lie at x = -30 to -27 um and 27 to 30 um, mirror images about the axis, so that each tank route runs straight onto its bar. The bank is point-symmetric, so its OUTP bar spans a range of y 13.88 um lower than its OUTN bar. After the start-up repair, with the wider mirror and pair, the core measures 105.9 um by 163.8 um (17353 um2 in `signoff run signoff/vco_core.toml`), against 98.1 um by 162.0 um at step 7.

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

vco_core is extracted with "rc" and carries the rows that read a loss or an amplitude against a limit (startup_band0 and startup_band15, and later tank_q_agreement and phase_noise). vco_core_c is a wrapper cell, one instance of vco_core with the same ports, its own schematic (schematics/vco_core_c.spice) and its own GDS top, extracted with "c", and the locked limits name it for every row read from the bands bench (chrtile architecture, Section 5.2). Its netlist is the project's own. `make merged` takes Magic's "c" extraction from `signoff extract signoff/vco_core.toml vco_core_c -D core_c_netlist=`, merges the parallel fingers of each device by m with chrtile.merge, and drops devices whose every terminal sits on one net. Fingers merge when they share model, gate, bulk, both channel nets (in either orientation of drain and source) and channel width and length. Where their junctions differ, as between the two end fingers of a bank switch slice and its inner fingers, the merged card carries the mean drain and source area and perimeter of each channel net, so that each net keeps the sum of its junctions. The kit's MOS model passes given AS, AD, PS and PD to PSP unchanged. Every capacitor and resistor is kept. Of 327 devices, 54 are dropped (dummy transistors and dummy MIMs) and 96 instances remain, 17 of them with summed junctions (the 15 switch slices and the two varactor halves). Until the CI-time repair only fingers of equal junctions were merged, which left 128 instances. Sign-off holds the merged netlist to the schematic and to Magic's capacitance. The kit's mismatch model draws a threshold shift and a mobility factor for each instance with a sigma divided by the square root of m W L, so a merged instance keeps the spread of its fingers' mean. It draws the width and length offsets (4 nm and 2 nm sigma) once an instance, not once a finger, so a merged instance carries the offsets of one finger.

8.1  Cost of one transient
==========================

`make timing` runs one bands transient of code 15 at typical on one thread in each form and prints its CPU time and frequencies. The table below gives its figures on the present core, from a run of the CI-time repair.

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
     - 399.8
     - 25.743 / 26.252
   * - rc_klu
     - the same, with KLU
     - 3.2 ns
     - 95.8
     - 25.743 / 26.252
   * - c
     - vco_core_c, Magic's "c"
     - 3.2 ns
     - 40.8
     - 25.794 / 26.274
   * - c_klu
     - the same, with KLU
     - 3.2 ns
     - 40.9
     - 25.794 / 26.274
   * - c_merged
     - vco_core_c merged by m with summed junctions, with KLU
     - 3.2 ns
     - 8.9
     - 25.794 / 26.274
   * - ci
     - the same, the sign-off form
     - 1.8 ns
     - 4.4
     - 25.795 / 26.273

The run was made while a two-core CI run and `make modes` held six of the machine's eight cores, so the times may lie some percent above those of an idle machine. At step 7, on the core of that step and the merge of equal fingers, the same command gave 382.5, 75.8, 36.6, 28.7, 9.5 and 6.9 s (1.6 ns form), and a first run on an earlier drawing of the tank routes gave 428.9, 81.0, 29.3 and 25.2 s for the first four forms.

KLU gives the same frequencies to every printed digit and cuts the "rc" transient by a factor of 4 to 5, so signoff/vco_core.toml sets it for every bench. Of the other benches, only the start-up rule moved in its fourth digit with KLU (startup_ratio 1.5091 and 1.5096 at slow in the two CI runs of step 7, against 1.5087 before), and bank_q kept every printed digit (31.037 at slow). The merge gives the same frequencies to the sixth digit and cuts the "c" transient by a factor of 4.6, because the devices, not the wiring capacitors, set the cost.

8.2  Shortened and merged form against the full form
=====================================================

The bands bench runs each code for 1.8 ns. VTUNE steps from 0 V to 1.2 V at 1.1 ns. Cycles are counted in two windows of 0.5 ns, from 0.6 ns to the step and from 0.2 ns after the step to the end, and each must hold at least 11 whole cycles. The post script reads tvtune, tsettle and tretune and the stop time of the deck's one transient, and refuses a deck without them or with windows that leave nothing. The full form runs 3.2 ns with the step at 1.6 ns, skips 0.75 ns at the start and after the step, and needs 20 cycles a window. Codes are never stepped inside one transient (DR-21). A rising zero crossing of OUTP - OUTN counts only after the wave has gone below half of the window's half swing under zero since the last counted one, so that a ring riding on the wave adds no crossing (DR-25). A window whose periods spread by more than 1 % of their mean is refused with the code and window named. The runs at typical, slow, fast and Monte Carlo sample 30 of the start-up repair spread by 0.05 to 0.07 %, and every trough before a counted crossing reaches at least 0.93 of the half swing. `make forms` (`signoff sim signoff/vco_core.toml forms --samples 0`) runs codes 0, 7, 8 and 15 at each corner in the full form, on Magic's "c" netlist without KLU, and in the sign-off form, on the merged netlist with KLU, and fails when any frequency differs by more than 0.05 %.

Until the CI-time repair the form ran 1.6 ns, with the step at 0.8 ns and 0.33 ns skipped in each half. On the repaired core it read code 0 at VTUNE 0 V 0.050 % under the full form at slow, at the limit of `make forms` (0.04999 % with the merge of equal fingers, 0.05005 % with summed junctions). The full form's waveforms show why. At code 0 the period falls by 0.17 % over the first 1.5 ns with a time constant of about 0.35 ns, while the centre tap settles from 0.68 to 0.62 V and the swing from 1.15 to 1.07 V (slow corner). After the step the period settles within 0.2 ns. The table below gives the error of a 0.47 ns window at VTUNE 0 V against the full form's window, by its start, from the full form's waveforms of `make forms` at code 0.

.. list-table::
   :header-rows: 1

   * - Window start (ns)
     - typical
     - slow
     - fast
   * - 0.3
     - -0.046 %
     - -0.057 %
     - -0.037 %
   * - 0.4
     - -0.033 %
     - -0.039 %
     - -0.025 %
   * - 0.5
     - -0.022 %
     - -0.026 %
     - -0.017 %
   * - 0.6
     - -0.014 %
     - -0.018 %
     - -0.010 %

The first window therefore starts at 0.6 ns. The settling after the step was cut to 0.2 ns, which moved the second window's frequency by at most 0.004 % against 0.33 ns in scratch runs of codes 0, 7, 8 and 15 at the three corners. Each window is 0.5 ns long, because a window must hold 12 periods to be sure of 11 whole cycles, and 0.47 ns held only 10 cycles at slow code 15 (25.15 GHz) in the first run of the new form. 0.5 ns holds 12 periods down to 24.0 GHz. The table below gives the worst difference of each corner in `make forms` for the form of step 7 and for the present form, both on the merged netlist with summed junctions.

.. list-table::
   :header-rows: 1

   * - Corner
     - 1.6 ns form of step 7
     - 1.8 ns form
     - Where (1.8 ns form)
   * - typical
     - 0.0424 %
     - 0.0128 %
     - code 0, VTUNE 1.2 V
   * - slow
     - 0.0500 %
     - 0.0166 %
     - code 0, VTUNE 0 V
   * - fast
     - 0.0326 %
     - 0.0096 %
     - code 0, VTUNE 0 V

8.3  Gap between the modes
==========================

`make modes` (`signoff sim signoff/vco_core.toml modes` at typical and slow) runs codes 0, 7, 8 and 15 in the sign-off form on vco_core ("rc") and vco_core_c ("c"). "c" reads every frequency higher, as the table below shows for the present core and form (run of the CI-time repair).

.. list-table::
   :header-rows: 1

   * - Code, VTUNE
     - typical "rc" / "c" (GHz)
     - gap
     - slow "rc" / "c" (GHz)
     - gap
   * - 0, 0 V
     - 28.506 / 28.599
     - 0.33 %
     - 28.037 / 28.150
     - 0.40 %
   * - 0, 1.2 V
     - 29.183 / 29.202
     - 0.07 %
     - 28.657 / 28.689
     - 0.11 %
   * - 7, 0 V
     - 27.078 / 27.125
     - 0.18 %
     - 26.507 / 26.571
     - 0.24 %
   * - 7, 1.2 V
     - 27.656 / 27.669
     - 0.05 %
     - 27.029 / 27.053
     - 0.09 %
   * - 8, 0 V
     - 26.906 / 26.956
     - 0.19 %
     - 26.319 / 26.387
     - 0.26 %
   * - 8, 1.2 V
     - 27.475 / 27.490
     - 0.05 %
     - 26.832 / 26.860
     - 0.10 %
   * - 15, 0 V
     - 25.743 / 25.795
     - 0.20 %
     - 25.077 / 25.148
     - 0.28 %
   * - 15, 1.2 V
     - 26.251 / 26.273
     - 0.08 %
     - 25.532 / 25.568
     - 0.14 %

The gap reaches 0.33 % at typical and 0.40 % at slow (code 0, VTUNE 0 V), more than the 0.23 % of the cells' trial under the schematic top (DR-23), because the core's own wiring adds resistance in series with the tank. The step 7 core gave up to 0.49 and 0.56 % in the 1.6 ns form. Each frequency row's margin exceeds the gap, as follows.

* bands_low: "c" reads the bottom 0.20 % (typical) high, so "rc" lies further under the row's 28.46 GHz. The margin is 9.4 % today, and the band is to be placed 0.3 % under the row (step 8), in the same safe direction.
* monotonic and monotonic_mc: the fall from code 7 to code 8 differs by 3.0 and 2.4 MHz between the modes at typical and by 4.1 and 2.8 MHz at slow, against 128.6 MHz of margin at fast (least step 138.58 MHz).
* overlap and overlap_mc: the gap is larger at VTUNE = 0 V than at 1.2 V, so "c" reads the overlap of codes 7 and 8 smaller than "rc" (365 against 397 MHz at typical, 289 against 326 MHz at slow), which is the safe direction, and the least overlap keeps 224 MHz of margin.
* overlap_ratio: for the same reason "c" reads each ratio higher than "rc". Its 2.91 at fast is the conservative figure.
* core_power and device_voltage: "c" swings larger (DR-23), which reads the device voltage high.

8.4  Cost of CI
===============

After the start-up repair a clean clone's CI took 72.5 minutes on two cores (`taskset -c 0,1`, 131 CPU minutes), over the 60 minutes that the specification gives CI. Nearly all of it was sign-off's spec check, 33 bands runs and 3 start-up runs in "rc". The CI-time repair applied the levers of chrtile architecture, Section 5.3, as listed in the table below, each checked before it entered CI.

.. list-table::
   :header-rows: 1

   * - Lever
     - Change
     - Check
     - Effect
   * - 3, merge
     - Fingers of unequal junctions merged as well, with each channel net's junction summed (Section 8); 128 instances become 96, and 67 transistors 35
     - Codes 0, 7, 8 and 15 at the three corners against the merge of equal fingers in the 1.6 ns form, at most 2 ppm apart (typical, code 0), and `make forms` against Magic's own netlist (Section 8.2)
     - A run of the four codes took 31 to 39 % less time (19.5 against 31.9 s at typical, 23.3 against 33.9 s at slow, 18.2 against 28.8 s at fast, six such runs at a time on separate cores)
   * - 1, form
     - The bands transient lengthened from 1.6 to 1.8 ns so that its first window starts settled (Section 8.2)
     - `make forms`, worst 0.0166 % (slow) against 0.0500 % before
     - 12.5 % more time a bands run
   * - 6, start-up
     - The start-up transient shortened from 6 to 3.5 ns, peak over its last 0.5 ns
     - Both bands above 580 mV at every corner at 27 C and at slow at -40 and 125 C (Section 12.4), where the 6 ns run gave the same decision
     - A transient 42 % shorter (not timed alone)
   * - 7, samples
     - Not applied. A shorter settling at the start was tried on samples 1 and 2 in the 1.6 ns form (0.15, 0.2 and 0.25 ns against 0.33 ns). The least step moved by 0.027 to 0.097 % and the least overlap by -0.114 to +0.006 %, so no form read both within 0.05 % of the sign-off form, and a sample cannot be compared across netlists, because the kit draws mismatch by instance
     - 
     - 
   * - 5, figures
     - Not applied. pair_op, mirror, varactor, bank_unit and the Cp split took about 30 s together on 8 cores, and the mirror's post script checks the mirror against the leg table
     - 
     - 

A clean clone of the CI-time repair (commit 97f4a2d) took 42.6 minutes under `taskset -c 0,1` with an empty HOME (2555 s, 77 CPU minutes at 180 % of one core, exit 0). pytest took 165 s, sign-off's spec check 2055 s (3548 s before) and the benches after sign-off about 300 s. The last start-up run ran alone for about 4 minutes at the end of the spec check, because sign-off runs the benches in the order of the rows. The time depends on the machine's load. On this machine a bands run of 16 codes in the 1.6 ns form on the former netlist took 108.5 s on one idle core on the day of this measurement, against about 176 s when the 72.5 minutes were measured, so part of the gain is the machine's. The CI run was not repeated at that speed, where its CPU time would stretch to about 68 minutes if everything slowed alike. The placed core of step 8 (commit b1ddcaa) took 48.1 minutes under `taskset -c 0,1` on a clean clone (2885 s, 86 CPU minutes, exit 0), with 2386 s in the spec check, while a start-up run on four of the other cores shared the machine for its first minutes.

--------------------------------------------
9  Extracted core at three corners
--------------------------------------------

The band table at typical is given below. It was made by `signoff run signoff/vco_core.toml` on the core of step 8, whose bank unit and varactor were scaled to place code 15 at VTUNE = 0 V on 28.37 GHz (Section 13), with the pair of 19.2 um and the legs of 18, 24, 30 and 36 units of the start-up repair. The bands bench ran the 1.8 ns sign-off form of Section 8.2 on the merged netlist of vco_core_c. Its amplitude column, the greatest differential peak over the two counting windows, is read on "c", which leaves out the wiring resistance and so reads the swing high. The start-up rows of the same run, read on "rc", give the swing of the laid-out core: at typical 804.2 mV in band 0 and 1171.4 mV in band 15, against 1098.2 and 1451.7 mV in the amplitude column. The run was stopped while the bank bench's operating point at slow did not converge with KLU (Section 13.3), after every bands and start-up run had ended, so the bank_q figures come from `signoff sim signoff/vco_core.toml bank --samples 0` with the corrected bench. Before step 8 the core gave 25.795 to 29.202 GHz in the same form.

.. list-table::
   :header-rows: 1

   * - Code
     - f at VTUNE 0 V (GHz)
     - f at VTUNE 1.2 V (GHz)
     - Amplitude (mV)
     - Power (mW)
     - Mean CT at VTUNE 0 / 1.2 V (V)
   * - 0
     - 31.1810
     - 31.7117
     - 1098.2
     - 2.333
     - 0.589 / 0.589
   * - 1
     - 30.9818
     - 31.5028
     - 1087.6
     - 2.333
     - 0.587 / 0.587
   * - 2
     - 30.7930
     - 31.3055
     - 1075.1
     - 2.333
     - 0.586 / 0.585
   * - 3
     - 30.5044
     - 31.0160
     - 1254.5
     - 3.029
     - 0.647 / 0.651
   * - 4
     - 30.3207
     - 30.8236
     - 1243.5
     - 3.029
     - 0.645 / 0.649
   * - 5
     - 30.1372
     - 30.6313
     - 1233.8
     - 3.030
     - 0.643 / 0.647
   * - 6
     - 29.9633
     - 30.4492
     - 1224.3
     - 3.030
     - 0.642 / 0.645
   * - 7
     - 29.7054
     - 30.1901
     - 1374.0
     - 3.715
     - 0.697 / 0.703
   * - 8
     - 29.5410
     - 30.0178
     - 1366.7
     - 3.717
     - 0.695 / 0.701
   * - 9
     - 29.3766
     - 29.8459
     - 1357.3
     - 3.718
     - 0.694 / 0.699
   * - 10
     - 29.2164
     - 29.6781
     - 1349.6
     - 3.719
     - 0.692 / 0.698
   * - 11
     - 28.9894
     - 29.4494
     - 1481.6
     - 4.388
     - 0.743 / 0.750
   * - 12
     - 28.8349
     - 29.2880
     - 1473.4
     - 4.390
     - 0.741 / 0.749
   * - 13
     - 28.6816
     - 29.1274
     - 1466.7
     - 4.392
     - 0.740 / 0.747
   * - 14
     - 28.5319
     - 28.9709
     - 1459.3
     - 4.394
     - 0.738 / 0.746
   * - 15
     - 28.3832
     - 28.8156
     - 1451.7
     - 4.396
     - 0.737 / 0.744

The figures of the same run are given in the table below, with the corner or sample that sets each. Every binding row holds on the extracted core except bands_high, which stays printed under its out-of-reach record (Section 14), and phase_noise and tank_q_agreement, whose benches are not written yet.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Range over the corners or samples
   * - bands_low
     - at most 28.46 GHz
     - 28.383 GHz
     - typical
     -
   * - bands_high (out of reach)
     - at least 33.62 GHz
     - 31.712 GHz
     - typical
     -
   * - monotonic
     - at least 10 MHz
     - 136.22 MHz
     - fast
     - 136.22 to 160.37
   * - overlap
     - at least 10 MHz
     - 162.68 MHz
     - slow
     - 162.68 to 294.01
   * - overlap_ratio
     - at most 3
     - 2.5885
     - fast
     - 1.3795 to 2.5885
   * - monotonic_mc
     - at least 10 MHz
     - 147.63 MHz
     - sample 17
     - 147.63 to 149.38
   * - overlap_mc
     - at least 10 MHz
     - 215.23 MHz
     - sample 16
     - 215.23 to 228.93
   * - startup_band0
     - at least 200 mV
     - 778.17 mV
     - fast
     - 778.17 to 820.23
   * - startup_band15
     - at least 200 mV
     - 1149.8 mV
     - fast
     - 1149.8 to 1174.9
   * - bank_q
     - at least 30
     - 32.477
     - slow
     - 32.477 to 40.679
   * - core_power
     - at most 10.92 mW
     - 4.396 mW
     - typical
     -
   * - core_power_stretch (every corner)
     - at most 10.92 mW
     - 4.417 mW
     - slow
     - 4.385 to 4.417
   * - device_voltage
     - at most 1.6 V
     - 1.540 V
     - slow
     - 1.456 to 1.540

The start-up rows read the peak over 3.0 to 3.5 ns since the CI-time repair (Section 8.4). Magic's "rc" extraction of vco_core differs slightly from run to run (Section 12.3), so these two rows move by a few percent between runs. The smaller tank capacitance of step 8 raised both (653.4 and 997.9 mV before it). The step 7 core gave 341.62 and 564.41 mV at slow in the two start-up rows after 6 ns and 2.807 mW at typical. The device voltage is now set at every corner by the MIM of a bit-3 unit at code 11, where that bit is on: its bottom plate sits near VSS through the closed switch and its top plate carries OUTN, so it sees the whole swing of the node above the centre tap.

The greatest overlap ratio is 2.59 at fast. Before step 8 it was 2.91, close to the row's 3, because the varactor had been sized on the schematic's bank step and the extracted step is smaller (DR-22). Step 8 scaled the varactor by 0.915 of the MIM's factor (Section 13).

--------------------------------------------
10  Feed inductance of the tank wiring
--------------------------------------------

Magic extracts no inductance, so the tank wiring of the core is in no netlist, while the 198 pH of the lumped model stands for the whole loop up to the bank and the pair (DR-13). chrtile.sizing.feed estimates the series inductance per side from the drawn centre lines of the tank routes, which the generator records and tests/test_vco_core_layout.py holds inside the drawn TopMetal2. The routes are cut into pieces wherever a load joins them: the bank's three buses on its bar, each taking a third of the bank's current, the varactor and the pair. Each piece gets the partial self-inductance of a rectangular bar of TopMetal2 3.0 um thick (SG13G2 Process Specification, Section 2.16), and every pair of parallel pieces its mutual partial inductance, signed by the directions of their currents. OUTN carries the opposite current, so half the loop is counted for each side. The via stacks and the cells' own wiring are not counted.

Two estimates are printed. The energy figure weights each piece by the square of the share of the arm's current that it carries (DR-24). The resonance figure solves the route network with each cell's capacitance where it joins and the inductor's end capacitance at the port, and gives the inductance that, lumped at the port, resonates at the same frequency on the shortened arm. It is exact for the linear network and is the estimate that the CPW arms must lose. The figure of step 7 weighted each path by its share of the node capacitance and gave 40.4 pH per side. `python3 -m chrtile.sizing.feed` prints the table below, on the extracted cells' capacitances at typical (pair 78.24 fF, bank 191.85 and 259.76 fF, varactor 22.62 and 6.85 fF, 9.17 fF at the port).

.. list-table::
   :header-rows: 1

   * - Code, VTUNE
     - Energy (pH)
     - Capacitance share, step 7 weighting (pH)
     - Resonance (pH)
     - Arm left of 99 pH (pH)
   * - 0, 0 V
     - 31.74
     - 45.05
     - 33.31
     - 65.69
   * - 0, 1.2 V (top of the band)
     - 30.44
     - 43.57
     - 31.87
     - 67.13
   * - 15, 0 V (bottom of the band)
     - 29.85
     - 41.99
     - 31.06
     - 67.94
   * - 15, 1.2 V
     - 28.83
     - 40.66
     - 29.93
     - 69.07

The pieces near the feed point carry nearly the whole arm current and dominate, while the 42 pH between the bank's bar and the varactor and pair carry about 27 % of it at code 15 and count for about 7 % of their inductance. The estimate moves by 1 to 2 pH between the ends of VTUNE and between codes, which the CPW must split (about 0.5 to 1 % of frequency at the band's ends).

`make feed` checks the estimate with a second simulation. chrtile.benches.feed writes the core's schematic with every route piece as a series inductor, with its mutual couplings and its TopMetal2 resistance, and the arms of the lumped inductor shortened by the resonance figure computed on the schematic's capacitances. It runs codes 0 and 15 at each end of VTUNE at typical as transients of 1.2 ns at a 0.25 ps step, reads the frequency with the band reader of Section 8.2, and compares each with the same core on the full 198 pH at the ports. It fails beyond 0.5 %. The run of the start-up repair gave the table below (40.3 s of CPU). The energy figure, run with `--figure energy`, read -0.545, -0.567, -0.209 and -0.166 %, beyond the limit at code 0. The residual of the resonance figure was not split. The pair's capacitance at full swing, which the linear network takes at its small-signal value, and the bank's buses, which are not mirror images of each other, are the likely parts.

.. list-table::
   :header-rows: 1

   * - Code, VTUNE
     - Resonance figure (pH)
     - With routes (GHz)
     - Lumped 198 pH (GHz)
     - Difference
   * - 0, 0 V
     - 33.41
     - 33.6015
     - 33.4969
     - +0.312 %
   * - 0, 1.2 V
     - 31.36
     - 34.5780
     - 34.5154
     - +0.181 %
   * - 15, 0 V
     - 29.98
     - 28.1497
     - 28.0493
     - +0.358 %
   * - 15, 1.2 V
     - 28.63
     - 28.7951
     - 28.6995
     - +0.333 %

The CPW arms of the later vco cell must be shortened by the resonance figure, to about 68 pH each at the bottom of the band, so that the whole loop stays 198 pH. The vco cell's own extraction holds no inductance and cannot check this.

--------------------------------------------
11  Current density
--------------------------------------------

`signoff sim signoff/vco_core.toml currents --samples 0` runs code 15 at VTUNE = 0 V with the extracted cells of the core on the lumped inductor, each tank branch fed through its own zero-volt source, and a second copy whose pair is two bare devices of the pair's schematic size with a source in each drain. The rms currents over the settled 0.8 ns are given in the table below, from that run after the start-up repair. The bank current agrees within 1.6 % with the hand figure of 2 pi f C V at the run's amplitude (tests/test_current.py).

.. list-table::
   :header-rows: 1

   * - Branch (one side)
     - typical
     - slow
     - fast
   * - inductor arm (mA rms)
     - 24.91
     - 25.69
     - 23.86
   * - bank (mA rms)
     - 18.04
     - 19.13
     - 16.66
   * - varactor (mA rms)
     - 1.49
     - 1.40
     - 1.57
   * - pair node (mA rms, of it DC)
     - 5.87 (1.83)
     - 5.70 (1.94)
     - 6.07 (1.89)
   * - drain of one pair device (mA rms, of it DC)
     - 3.25 (1.85)
     - 3.16 (1.84)
     - 3.28 (1.79)
   * - differential peak amplitude (mV)
     - 1193
     - 1198
     - 1170

The SG13G2 Process Specification, Section 2.15 (Maximum Current Densities), gives limits for 11 years at 105 C and does not say whether they hold for DC or rms, so the rms current of each conductor is held against them, as for the bank (doc/cap_bank.rst, Section 6). The table below gives each conductor at the greatest current of the three corners. chrtile.sizing.current holds the limits, and tests/test_current.py holds the same sums.

.. list-table::
   :header-rows: 1

   * - Conductor
     - Current
     - Limit
     - Use
   * - TopMetal2 tank line, 3 um, inductor arm current
     - 8.56 mA/um
     - 16 mA/um
     - 54 %
   * - TopMetal2 bank bar, 3 um (the bank's own)
     - 6.38 mA/um
     - 16 mA/um
     - 40 %
   * - TopMetal2 close pair, 3 um, pair and varactor
     - 2.55 mA/um
     - 16 mA/um
     - 16 %
   * - pair stack, 4 TopVia2, 18 TopVia1, 80 Via4, 40 Via3
     - 1.52, 0.34, 0.076, 0.15 mA a cut
     - 10, 1.4, 0.4, 0.4 mA
     - 15, 24, 19, 38 %
   * - varactor stack, 1 TopVia2, 4 TopVia1, 20 Via4, 4 Via3
     - 1.57, 0.39, 0.079, 0.39 mA a cut
     - 10, 1.4, 0.4, 0.4 mA
     - 16, 28, 20, 98 %
   * - pair drain stripe, Metal1 of 0.21 um between two Via1 of its strap
     - at most 0.23 mA (two of its seven contacts)
     - 0.36 mA a line
     - 65 %
   * - pair drain Via1, six along each stripe
     - 0.14 mA a cut
     - 0.4 mA
     - 34 %
   * - pair drain strap, Metal2 of 0.45 um, one stripe
     - 0.82 mA
     - 0.90 mA
     - 91 %
   * - far drain jumper, Metal3 of 0.45 um, one stripe
     - 0.82 mA
     - 0.90 mA
     - 91 %
   * - pair Metal2 drain track, 0.90 um, two stripes
     - 1.64 mA
     - 1.80 mA
     - 91 %
   * - Via2 from a drain track to its Metal3 strap, six
     - 0.27 mA a cut
     - 0.4 mA
     - 68 %
   * - Metal3 strap of a tank net, 1.12 um, fed between its drain tracks
     - 1.64 mA
     - 2.24 mA
     - 73 %
   * - pair source stripe, Metal1 of 0.21 um, between two units of one device
     - about 0.82 mA rms
     - 0.36 mA a line
     - 228 %

Step 7 held the drain current in bare 0.21 um Metal1 stripes, which carried 0.49 mA rms at code 15 (135 % of the limit). Each drain stripe now keeps its Metal1 and has a Metal2 strap of 0.45 um along it, joined by six Via1. A drain on the track near the row runs its strap into the track, and a drain on the far track rises on six Via2 to a Metal3 jumper that lands on the far track. A variant with Metal1 drain stripes widened to 0.90 um was also drawn and checked clean. It added 5.6 fF per node in the pair_op bench against 2.06 fF for the straps (76.19, 81.78 and 78.25 fF per node at typical for the bare stripes, the wide Metal1 and the straps), so the straps were kept (doc/cross_pair.rst). The figures assume that the four drain stripes of a device share its current evenly, and the Metal1 row assumes that the strap carries whatever passes a Via1, because it is the lower resistance path.

Two conductors are close to or over their limit. The four Via3 of the varactor's stack carry 98 % of theirs, because the swing rose with the current. The source stripes of the pair are still bare 0.21 um Metal1 to the ring, and the stripe between two units of one device carries two of that device's fingers, so it exceeds the line limit about 2.3 times. A Metal2 strap cannot reach the ring past the drain tracks and jumpers, so this needs a new drawing of the source path. It is held open in Section 13 and as a listed miss (tests/test_current.py::test_pair_source_stripes_within_their_limit).

--------------------------------------------
12  Start-up margin of the assembled core
--------------------------------------------

12.1  Margin bench
==================

The start-up rule of Section 5.5 is judged on the separate cells, so it leaves out the loss of the core's own tank routes and via stacks. Runs of the step 7 core at the slow corner at 125 C (`signoff sim signoff/vco_core.toml startup --corner slow --at temp=125`) grew the 20 uA kick only to 2.29 mV in band 0 and 2.97 mV in band 15 in 6 ns, while the cells' rule still read 1.21. The margin is therefore measured on vco_core's own "rc" extraction, wiring included.

chrtile.benches.margin runs under `signoff sim signoff/vco_core.toml margin` on the extracted netlist of vco_core. It writes a copy of the netlist with a zero-volt source in the drain of every pair finger, which it finds as the sg13_lv_nmos whose gate and one channel terminal lie on opposite tank nets, and refuses a netlist where the two sides differ in count or hold none. The core with the lumped inductor is biased as in the start-up bench (VTUNE at 0 V, the bits and legs of the code) and driven from CT through a zero-volt source at each tank port, OUTP at +1 and OUTN at -1, from 16 to 40 GHz in 25 MHz steps. At the band's small-signal resonance, where the total susceptance per node rises through zero, the margin is the pair's negative conductance per node (its drain current over the drive) over the conductance of everything else at the node: the inductor, bank, varactor, mirror, the pair's own gate and output losses and the core's wiring. It runs at bands 0 and 15, and the core starts when the margin exceeds 1. `python3 -m chrtile.benches.margin --judge FOLDER ...` reads every run and fails under 1.5 at the typical, slow and fast corners at 27 C and under 1.25 at slow and 125 C, where a margin of 1.25 grows the kick about four thousand times in 6 ns. The slow corner at -40 C is printed. `make margin` runs both sims and the judge, and CI runs it. One run of two bands costs about a minute of CPU.

tests/test_margin.py compares the figure once with a hand calculation. A core made of the pair of 15.2 um on a 250 fF capacitor and a 2 kOhm resistor per node, fed 2 mA at CT, runs through the same bench at typical: the pair's negative conductance per node agrees within 10 % with gm - gds of one device at its operating point, and the rest of the node's conductance within 10 % with 1/2 kOhm plus the real part of the inductor arm's admittance at the resonance. A differential figure (gm / 2) or an arm counted twice falls outside.

12.2  Current and pair
======================

Current was raised first, because the core drew 2.8 mW of the 10.92 mW of core_power, and the pair was widened only after the device voltage stopped the current. The table below states the trade at the slow corner. The first four rows were scratch runs: the margin bench with the benches' 100 uA reference scaled (which scales every leg), and the bands bench on vco_core_c with the same reference, on builds that were not kept. The last row is the kept design, from `make margin` and `signoff run signoff/vco_core.toml`.

.. list-table::
   :header-rows: 1

   * - Design
     - Current, codes 0 to 2 / 11 to 15 (mA)
     - Margin, slow 27 C, band 0 / 15
     - Margin, slow 125 C, band 0 / 15
     - max_device_v at slow (V)
     - Power (mW)
   * - step 7: pair 15.2 um, legs 12, 15, 19, 22 units
     - 1.2 / 2.2
     - 1.199 / 1.277
     - 1.034 / 1.043
     - 1.349
     - 2.81 (typical)
   * - pair 15.2 um, reference 200 uA
     - 2.4 / 4.4
     - 1.667 / 1.571
     - 1.408 / 1.256
     - 1.641 (over the row)
     - 5.15 (typical)
   * - pair 19.2 um, reference 100 uA
     - 1.2 / 2.2
     - 1.246 / 1.393
     - 1.075 / 1.146
     - not run
     - not run
   * - pair 19.2 um, reference 160 to 170 uA
     - 1.9 to 2.0 / 3.5 to 3.7
     - 1.625 / 1.693 (160 uA)
     - 1.391 / 1.370 (160 uA)
     - 1.495 (170 uA)
     - 4.64 (170 uA, slow)
   * - kept: pair 19.2 um with drain straps, legs 18, 24, 30, 36 units
     - 1.8 / 3.6
     - 1.601 / 1.765
     - 1.378 / 1.432
     - 1.480
     - 4.43 (typical)

With the pair of 15.2 um, doubling every current was the least that brought band 15 to 1.25 at 125 C, and it put the node 1.64 V above VSS, over the device_voltage row. The node's peak is about the mean CT plus half the differential amplitude, and both rise with current. The wider pair gives more gm at the same current, because at the doubled current the pair of 15.2 um ran at about 104 uA/um in band 15, where its gm grows little with current. The kept legs hold device_voltage with 7.5 % to spare at slow, against the 3 % that the step requires, and draw 4.43 mW at typical (4.41 to 4.46 mW at the three corners). Each change of current still lies on a step where bit 0 alone turns on (codes 2 to 3, 6 to 7 and 10 to 11).

12.3  Figures
=============

The margins of the kept design are given in the table below, from `make margin` on the extracted core.

.. list-table::
   :header-rows: 1

   * - Corner
     - Band 0: f (GHz), gneg / grest (mS), margin
     - Band 15: f (GHz), gneg / grest (mS), margin
     - Rule
   * - typical, 27 C
     - 28.29, 6.15 / 3.75, 1.640
     - 25.55, 9.18 / 4.66, 1.969
     - 1.5
   * - slow, 27 C
     - 27.82, 6.08 / 3.80, 1.601
     - 24.89, 8.69 / 4.92, 1.765
     - 1.5
   * - fast, 27 C
     - 28.78, 6.24 / 3.71, 1.684
     - 26.26, 9.49 / 4.45, 2.134
     - 1.5
   * - slow, 125 C
     - 27.88, 5.18 / 3.76, 1.378
     - 24.96, 7.27 / 5.08, 1.432
     - 1.25
   * - slow, -40 C
     - 27.77, 6.56 / 3.83, 1.712
     - 24.84, 9.54 / 4.87, 1.960
     - printed

Band 0 sets the least margin at every corner, because codes 0 to 2 run at the lowest current to keep their larger tank resistance inside device_voltage. The cells' rule of Section 5.5 (`make startup-ratio`) gives 2.449, 2.160 and 2.705 at typical, slow and fast for the kept design, against 1.765 for band 15 of the assembled core at slow and 27 C. The cells' rule reads 22 % high there. The core's node loses 4.92 mS against the cells' 3.89 mS, because the tank routes, their via stacks and the coupling between the cells add loss that no cell's own extraction holds, and because the core's band 15 lies 0.6 GHz lower, where the inductor's loss is larger. The pair gives 8.69 mS in the core at 24.9 GHz against 8.40 mS at 30 GHz in the cells' bench.

The judge holds bands 0 and 15 only. `make margin-codes` runs the same bench for every code at slow and 125 C, and the table below gives its margins. Within each leg state the margin falls with the code, because the bank adds loss and the band moves down, where the inductor's loss rises. The least is code 2, the last code of the lowest current, at 1.288, above the 1.25 of the hot corner.

.. list-table::
   :header-rows: 1

   * - Codes
     - Current a device (mA)
     - Margin at slow and 125 C, first to last code
   * - 0 to 2
     - 0.88
     - 1.352, 1.318, 1.288
   * - 3 to 6
     - 1.16
     - 1.461, 1.430, 1.401, 1.374
   * - 7 to 10
     - 1.41
     - 1.491, 1.465, 1.441, 1.418
   * - 11 to 15
     - 1.65
     - 1.498, 1.476, 1.455, 1.435, 1.415

Band 0 reads 1.352 in this run against 1.378 in `make margin`, and band 15 1.415 against 1.432, at the same commit. The two runs extract the core separately, and Magic's "rc" extraction of vco_core splits the nets into different pieces from run to run (its netlists differ in resistor and piece names), so the margin varies by about 2 % between runs. Over this run, `make margin` and the clean-clone CI run, the least judged margins lie 4.8 to 6.7 % above the rule at slow and 27 C (band 0, 1.572 to 1.601) and 8.2 to 10.2 % above it at slow and 125 C (band 0, 1.352 to 1.378).

12.4  Start-up transient when hot and cold
==========================================

`make startup-hot` runs the start-up bench of Section 5.1 on the extracted core ("rc") at the slow corner at -40 and 125 C, and `python3 -m chrtile.benches.startup --judge` fails it under the 200 mV of the start-up rows. It is not a row and does not run in CI, where the margin judge of Section 12.1 holds the hot corner. The table below gives the differential peak amplitude over the last 0.5 ns of the run. The 3.5 ns figures come from `make startup-hot` with the present bench and, at 27 C, from `signoff run signoff/vco_core.toml` of the CI-time repair. The 6 ns figures come from the same targets before the bench was shortened, and the step 7 core is given beside them. A 6 ns run of the hot and cold netlists that also printed the peak of every 0.5 ns from 2 ns gave the 3.5 ns figures to the last digit in its 3.0 to 3.5 ns window, and reached 200 mV in band 0 at 125 C between 2.0 and 2.5 ns (144 mV) and 2.5 and 3.0 ns (364 mV).

.. list-table::
   :header-rows: 1

   * - Slow corner
     - After 3.5 ns, band 0 / 15 (mV)
     - After 6 ns, band 0 / 15 (mV)
     - Step 7 core after 6 ns, band 0 / 15 (mV)
   * - -40 C
     - 699.2 / 1064.9
     - 690.9 / 1055.1
     - 408.7 / 626.3
   * - 27 C
     - 669.1 / 997.9
     - 674.9 / 1005.7
     - 341.6 / 564.4
   * - 125 C
     - 588.9 / 869.1
     - 603.2 / 864.4
     - 2.29 / 2.97

The table is that of the core before step 8. On the placed core of step 8 (Section 13), `make startup-hot` gives 845.1 / 1224.3 mV at -40 C and 765.1 / 1060.2 mV at 125 C after 3.5 ns, and the sign-off run of Section 9 gives 820.2 / 1174.9 mV at 27 C.

--------------------------------
13  Band placement on bands_low
--------------------------------

The band is placed to hold bands_low (chrtile architecture, Section 2.2). Code 15 at VTUNE = 0 V must land at 28.37 GHz at typical on the extracted core, 0.3 % under the row's 28.46 GHz, within 0.1 %. The knob is the bank unit. Its MIM is scaled with its switch slice, so that Ron times C and with it bank_q stay as they were, and the varactor is scaled with them so that the greatest overlap ratio stays at 2.7 or less at every corner (DR-22). The I1 and I2 table is unchanged.

13.1  Sizes
===========

The table below gives the sizes before and after step 8. The factor is that of the typical capacitance for the MIM, of the width for the switch and the varactor.

.. list-table::
   :header-rows: 1

   * - Device
     - Before
     - After
     - Factor
   * - unit MIM (cap_cmim, XCP and XCN, and the 40 dummies)
     - 2.25 um by 4.50 um, 15.73 fF
     - 1.99 um by 3.80 um, 11.81 fF
     - 0.751
   * - unit switch XS
     - 44.8 um, 7 fingers of 6.4 um
     - 33.6 um, 7 fingers of 4.8 um
     - 0.750
   * - bias resistors XRP and XRN
     - rppd 0.5 by 6.4 um, 3.39 kOhm
     - rppd 0.5 by 5.4 um, 2.88 kOhm
     -
   * - TopVia2 on each MIM's top plate
     - 2
     - 1
     -
   * - varactor XVP and XVN
     - 3.7 um, 2 fingers
     - 2.54 um, 2 fingers
     - 0.686 (0.915 of the MIM's)

The drawing set three of these. The shorter MIM's top plate holds one TopVia2 with the 0.5 um of TV2.c, so the unit generator now places two where they fit and one otherwise. The unit carries about 1.08 mA rms at code 15 (a hand figure: 2 pi 28.38 GHz, 5.90 fF of the two MIMs in series and 1.452 V of differential peak amplitude), 11 % of one TopVia2's 10 mA. The switch keeps 7 fingers, because with 5 an inner Metal1 stripe would carry 2/5 of that current, 0.43 mA, over the 0.36 mA of a line of 0.16 to 0.36 um (doc/cap_bank.rst, Section 6); with 7 it carries 0.31 mA. A 7-finger slice is taller than a MIM of 3.40 um long (trial 4 below), whose plate then put the bias resistor on the slice's Activ (pSD.d, Sal.d and Sal.e in the kit's deck), so the MIM was made 1.99 um wide and 3.80 um long. At fingers of 4.8 um the generator refuses resistors of 5.52 to 6.72 um, whose NB head would land within one riser pitch of the gate contact, and the resistor was shortened to 5.4 um. The generator now also refuses switch fingers that are not an even number of grid steps, because it draws them centred on the slice axis (33.475 um in 5 fingers was drawn 33.5 um wide).

13.2  Placement
===============

chrtile.sizing.budget.placement_scale gives the factor on the scaled part of a node that moves a band end to its target, the rest of the node taken as fixed. From 25.795 GHz at typical before step 8, with 282.38 fF scaled (the bank's 259.76 fF at code 15 and the varactor's 22.62 fF at 0 V), it gives 0.764 for 28.37 GHz. With the varactor at 0.92 of the MIM's factor the same sum gives 0.769, the first trial. secant_scale puts the factor between two trials. The trials are listed in the table below, each a `make layout`, `make merged` and `signoff sim signoff/vco_core.toml bands --samples 0` (the first at typical only), with the kit's DRC and LVS run on the layout by `signoff run signoff/vco_core.toml --only drc,lvs`.

.. list-table::
   :header-rows: 1

   * - Trial
     - MIM, switch, resistor, varactor
     - Code 15 at 0 V, typical (GHz)
     - Greatest overlap ratio (fast)
     - Result
   * - 1
     - 2.25 x 3.45 um, 34.475 um in 5, 6.4 um, 2.62 um
     - 28.124
     - not run
     - DRC not run (two TopVia2, as trial 2)
   * - 2
     - 2.25 x 3.35 um, 33.475 um in 5, 6.4 um, 2.54 um
     - 28.373
     - 2.599
     - two TopVia2 outside TV2.c
   * - 3
     - as 2 with one TopVia2
     - 28.505
     - 2.674
     - DRC clean, but 5 fingers over the stripe limit
   * - 4
     - 2.25 x 3.40 um, 33.95 um in 7, 6.8 um, 2.54 um
     - 28.427
     - 2.603
     - resistor on the slice's Activ
   * - 5
     - 2.00 x 3.85 um, 34.23 um in 7, 5.4 um, 2.54 um
     - 28.240
     - 2.527
     - clean
   * - 6
     - 2.00 x 3.80 um, 33.81 um in 7, 5.4 um, 2.54 um
     - 28.345
     - 2.571
     - clean, 0.09 % low
   * - 7 (kept)
     - 1.99 x 3.80 um, 33.6 um in 7, 5.4 um, 2.54 um
     - 28.383
     - 2.588
     - clean, 0.046 % high

The secant of trials 5 and 6 put the factor at 0.7519. The nearest MIM whose width is an even number of grid steps at a length of 3.80 um is 1.99 um, 0.7507, and trial 7 lands 0.046 % above 28.37 GHz. Trial 3 ran under `signoff run`, which was stopped after its three corners and 21 of its samples, once the stripe current ruled it out.

13.3  Rows and margins
======================

Every binding row of the extracted core holds at every corner and in the 30 samples (Section 9): bands_low 28.383 GHz, least step 136.22 MHz (fast), least overlap 162.68 MHz (slow), greatest overlap ratio 2.5885 (fast), 147.63 and 215.23 MHz in the samples, start-up 778.2 and 1149.8 mV, bank_q 32.48 at slow (8.3 % over 30) and device voltage 1.540 V at slow (3.75 % under 1.6 V, with 3 % required). The varactor's 0.915 of the MIM's factor holds the overlap ratio at 2.59, 0.11 under 2.7.

KLU, which signoff/vco_core.toml sets for every bench, left the operating point of the resized cap_bank unconverged at the slow corner: gmin and source stepping failed and the transient operating point ran for over 10 minutes at code 0. Sparse 1.3 converges at once, so benches/bank.sp sets .option sparse. It gives every printed digit of q_bankcap at typical and fast that KLU gave (36.6558539945 and 40.679062417). The bank bench gives 148.57 fF off and 199.20 fF at code 15 per node at typical, a ratio of 1.341 (1.354 before).

The start-up margin of the assembled core at the new bands 0 and 15 (`make margin`) is given in the table below. It rose because the tank capacitance fell and its resistance rose, at the same current.

.. list-table::
   :header-rows: 1

   * - Corner
     - Band 0 / 15
     - Rule
     - Before step 8
   * - typical, 27 C
     - 1.940 / 2.383
     - 1.5
     - 1.639 / 1.968
   * - slow, 27 C
     - 1.897 / 2.135
     - 1.5
     - 1.601 / 1.765
   * - fast, 27 C
     - 1.986 / 2.582
     - 1.5
     - 1.684 / 2.134
   * - slow, 125 C
     - 1.634 / 1.726
     - 1.25
     - 1.352 / 1.415
   * - slow, -40 C
     - 2.029 / 2.376
     - printed
     - 1.681 / 1.936

`make startup-hot` gives at least 765.1 mV after 3.5 ns (band 0 at slow and 125 C, Section 12.4). The I1 and I2 table stays as the start-up repair set it. The current could now be lowered for power, which the rows do not ask. `make forms` gives 0.0159, 0.0210 and 0.0112 % at typical, slow and fast (code 0, VTUNE 0 V at each), so the 1.8 ns form still reads within 0.05 % of the full form.

13.4  bands_high and the LO chain
=================================

bands_high stays pending under its out-of-reach record. The placed core reaches 31.712 GHz at typical, 1.91 GHz under 33.62 GHz, because the extracted bank switches 1.341 times its off capacitance. A doubled LO then spans 56.77 to 63.42 GHz at typical. Of the four 2.16 GHz channels of the 57 to 66 GHz band (centres 58.32, 60.48, 62.64 and 64.80 GHz, IEEE 802.11ad), it reaches the centres of channels 1 to 3 and leaves out channel 4. At the slow corner the top is 31.236 GHz, 62.47 GHz doubled, which misses channel 3's centre as well.

13.5  Band map and band table
=============================

The picture below is drawn by `make band-map` (chrtile.views.band_map) from the figures of the sign-off run of Section 9. It gives the band of every code from VTUNE = 0 V to 1.2 V at the three corners, and the spread of the least step and the least overlap over the 30 samples. The same command writes the band table at typical to views/vco_core_bands.csv, which the Verilog-A model of a later step reads.

.. image:: vco_core_band_map.png

--------------
14  Open items
--------------

bands_high stays on the pending list, measured and printed: the placed core reaches 31.71 GHz at typical, 1.91 GHz under the row (Section 13.4). Its three attempts are recorded in doc/attempts/ and named by the locked limits as out of reach. phase_noise and tank_q_agreement have no bench yet. The pair's source stripes carry about 2.3 times the rms current of a narrow Metal1 line (Section 11), a listed miss, and the varactor's Via3 carry 98 % of theirs. The feed inductance of Section 10 must be taken out of the CPW arms when the inductor is drawn. With the resized bank and varactor, `python3 -m chrtile.sizing.feed` gives 27.99 pH per side by the resonance of the route network at code 15 and VTUNE = 0 V; its model gives each of the bank's two buses an equal share of the bank, while one of them serves two of the three columns (tests/test_feed.py::test_bank_load_follows_the_columns_each_bus_serves, a listed miss), and `make feed` was not run on the resized core. CI on a clean clone took 42.6 minutes on two cores after the CI-time repair and 48.1 minutes after step 8 (Section 8.4), against 72.5 minutes at the start-up repair, and the machine has run 1.6 times slower than on the day of these measurements. The CI run of the start-up repair gave the margins 1.608 / 1.942 (typical), 1.572 / 1.743 (slow), 1.649 / 2.102 (fast) at 27 C and 1.352 / 1.415 at slow and 125 C, and that of the CI-time repair 1.639 / 1.968, 1.601 / 1.765, 1.684 / 2.134 and 1.352 / 1.415, within the run-to-run spread of Section 12.3.
