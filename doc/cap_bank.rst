..
   ----------------------------------------------------------------------
   cap_bank.rst   datasheet of the four-bit switched MIM bank
   ----------------------------------------------------------------------

===================
cap_bank datasheet
===================

---------
1  Design
---------

cap_bank is the coarse tuning bank of the VCO core. It is built from fifteen differential unit cells, cap_bank_unit, of which bit b holds 2^b with their gates joined. A unit cell holds a cap_cmim from OUTP to node SP, an sg13_lv_nmos switch from SP to SN with its gate on the bit, a cap_cmim from SN to OUTN, and one rppd resistor from each of SP and SN to NBb, the inverse of the bit. A switched-off unit therefore holds SP and SN at 1.2 V with the junctions reverse biased, and an on unit holds them at 0 V. Ron times C is the same for every bit by construction. Twenty dummy cells, each two MIMs with both plates on VSS and no switch, ring the array. The unit sizes are read from schematics/cap_bank_unit.spice, and the bank's own schematic, schematics/cap_bank.spice, lists the unit cells, the four bit inverters and the dummy MIMs. The layout refuses a bank schematic that is not binary weighted, holds a unit other than a plain cap_bank_unit, or lacks a port, an inverter or the dummies.

The device sizes are given in the table below.

.. list-table::
   :header-rows: 1

   * - Part
     - Size
   * - unit capacitor
     - cap_cmim, 1.99 um by 3.80 um, 11.81 fF at typical (12.94 fF slow, 10.67 fF fast); 2.25 um by 4.50 um (15.73 fF) until step 8
   * - unit switch
     - sg13_lv_nmos, 33.6 um in 7 fingers of 4.8 um, L = 0.13 um; 44.8 um in 7 fingers of 6.4 um until step 8
   * - bias resistor
     - rppd, w = 0.5 um, l = 5.4 um, 2.88 kOhm at typical; l = 6.4 um (3.39 kOhm) until step 8
   * - bit b
     - 2^b unit cells
   * - bit inverter
     - sg13_lv_nmos 0.5 um and sg13_lv_pmos 1 um, L = 0.13 um

The ports are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Meaning
   * - OUTP
     - TopMetal2, bar over the top dummy row
     - tank node, top plates of the OUTP-side MIMs
   * - OUTN
     - TopMetal2, bar over the bottom dummy row
     - tank node, top plates of the OUTN-side MIMs
   * - B0 to B3
     - Metal5, below the guard ring
     - bits, 1.2 V switches the unit cells in
   * - VDD
     - Metal2, below the guard ring
     - supply of the bit inverters
   * - VSS
     - Metal1, guard ring
     - substrate, switch bodies, dummies

--------------
2  Unit cell
--------------

The unit cell holds the OUTP-side MIM on the left, the switch slice in the middle and the OUTN-side MIM on the right. The switch fingers run across the cell, so its diffusion stripes alternate between SP and SN from bottom to top. Every SP stripe leaves to the left on Metal1 and every SN stripe to the right, each to a spine of four columns of Via1 to Via4 under the inner edge of its MIM's Metal5 plate. No lane joins a switch to its MIM. Each top plate carries two TopVia2 and a TopMetal2 stub. The poly fingers are strapped at both ends and contacted above the row on the left and below it on the right, and the bias resistors lie in the bands above and below the MIMs.

The cell is drawn as one half, placed as drawn and turned by 180 degrees about the cell centre. Because the finger count is odd, the half turn maps the SP stripes on the SN stripes, so the OUTP side of the cell is the exact image of its OUTN side under that turn and both tank nodes see the same devices and wiring. A mirror image about the vertical axis cannot give this, because a stripe that leaves to the left would have to leave to the right as well.

The slice is drawn for low SP to SN coupling. Each stripe carries Metal1 of the contact width only (0.16 um, no side enclosure), and the contacts stand 0.05 um further from the gate than Cnt.f requires. That leaves 0.45 um between facing stripes against 0.25 um in the step 2 bank.

The unit is signed off as the cell cap_bank_unit of signoff/vco_core.toml, with its own G and NB lines and a ptap ring, and passes drc, lvs and pex. Its bench, benches/bank_unit.sp with the post script chrtile.benches.bank_unit, drives the tank nodes differentially at 30 GHz with the switch on and off. The Cp split comes from `python3 -m chrtile.benches.cp_split build/extracted/cap_bank_unit.spice` on the netlist of `signoff extract signoff/vco_core.toml cap_bank_unit`. The device part is an ngspice run of the extracted devices with every parasitic capacitor and both MIMs removed, and the wiring parts are sums of the extracted capacitors. The extracted unit at the three corners is given in the table below (`signoff sim signoff/vco_core.toml bank_unit --samples 0`).

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - per-node C, switch on (fF)
     - 16.91
     - 18.41
     - 15.39
   * - per-node C, switch off (fF)
     - 12.38
     - 13.19
     - 11.54
   * - unit ratio
     - 1.366
     - 1.396
     - 1.334
   * - Q at 30 GHz, switch on
     - 38.78
     - 34.37
     - 42.92
   * - Cp of SP: device, wiring to AC ground, wiring to SN (fF)
     - 28.90, 4.11, 4.05
     - 29.46, 4.11, 4.05
     - 28.35, 4.11, 4.05

At typical the Cp of node SP is 41.1 fF, of which 28.9 fF is the switch and resistor themselves, 4.1 fF is wiring to AC ground (2.3 fF to VSS, 1.0 fF to the gate, 0.6 fF to NB) and 4.05 fF is wiring to SN, counted twice. SN has 3.7 fF to AC ground, because the NB lines of the stand-alone cell run on its left side. 1 + C / Cp with the drawn MIM's 15.73 fF gives 1.383 for SP and 1.387 for SN, against 1.366 from the bench, which also carries 0.44 fF of stub and spine beside each MIM and 0.71 fF from each tank node to VSS (`make unit-split`). tests/test_bank_unit_bench.py holds the split to the bench within 2 % on the schematic with known wiring added, where the SP to SN wiring counted once, or the on and off states swapped, falls outside it.

Three slice drawings were measured on the extracted unit with a 36.4 um switch, as listed in the table below. The kept drawing is the third, resized to 44.8 um so that the bank holds bank_q with margin at the slow corner. Its last form has a MIM of 2.25 um by 4.50 um, whose top plate encloses both TopVia2 by 0.5 um (TV2.c), and 0.21 um of Metal2 between the gate pad and the spine (M2.b). The 2.4 um by 4.2 um MIM of the rows above it left 0.46 um, which the flat run of the kit's deck under sign-off reported and the hierarchical run made while drawing did not. The ratio and Q come from the unit bench at typical, slow and fast, and the Cp split of node SP (device, wiring to AC ground and wiring to SN, in fF) from chrtile.benches.cp_split at typical. The split of the first drawing was summed by hand from its extracted netlist, before the split script existed.

.. list-table::
   :header-rows: 1

   * - Drawing
     - Unit ratio
     - Q on
     - Cp split
   * - 3.2 um square MIM, one TopVia2, two via columns, stripes 0.35 um apart
     - 1.453 / 1.493 / 1.413
     - 27.2 / 24.1 / 30.2
     - 22.4, 2.7, 4.04
   * - 2.4 um by 4.2 um MIM, two TopVia2, four via columns, stripes 0.35 um apart
     - 1.433 / 1.470 / 1.394
     - 32.8 / 29.0 / 36.4
     - 22.2, 4.0, 4.12
   * - the same with stripes 0.45 um apart
     - 1.435 / 1.471 / 1.398
     - 32.8 / 29.0 / 36.4
     - 23.6, 3.9, 3.40
   * - the same at 40.6 um
     - 1.398 / 1.431 / 1.363
     - 36.0 / 31.9 / 39.9
     - 26.2, 3.9, 3.71
   * - the same at 44.8 um
     - 1.365 / 1.396 / 1.334
     - 39.0 / 34.5 / 43.1
     - 28.9, 4.0, 4.05
   * - the same with a 2.25 um by 4.50 um MIM and 0.21 um from gate pad to spine (kept)
     - 1.366 / 1.396 / 1.334
     - 38.8 / 34.4 / 42.9
     - 28.9, 4.1, 4.05

The first drawing lost 8 Ohm to its one TopVia2 (1.1 Ohm each side) and its via stacks (about 2.3 Ohm each side at 9 Ohm a cut), so its Q was far below the bank_q row. The wider stripe space cut the SP to SN coupling by 0.72 fF, or 1.44 fF of Cp counted twice, but added 1.32 fF of junction capacitance, so it gained only 0.002 in ratio.

-------------
3  Floor plan
-------------

The unit cells sit in a 3 by 5 grid at a pitch of 17.93 um across and 9.5 um along the columns, inside a ring of dummy cells. The bits take the slots given below, with the LSB in the centre slot and the other 14 slots in seven point-symmetric pairs. The middle column is mirrored about its own axis, so that the OUTN-side MIMs of the first two columns face each other, and so do the OUTP-side MIMs of the last two. The array is then point-symmetric with OUTP and OUTN exchanged.

.. list-table::
   :header-rows: 1

   * - Row
     - Column 0
     - Column 1
     - Column 2
   * - 4
     - 3
     - 2
     - 3
   * - 3
     - 1
     - 3
     - 2
   * - 2
     - 3
     - 0
     - 3
   * - 1
     - 2
     - 3
     - 1
   * - 0
     - 3
     - 2
     - 3

A 3.8 um band lies between each pair of rows. It holds the bias resistors of the two rows, a ptap strip along its middle, four NB lines on Metal3 and four bit lines on Metal4. Each unit reaches its bit line from the gate contact above its switch, and its NB line from each resistor, on Metal2 risers. The lines join eight Metal5 risers in the left dummy column, which run down to the four bit inverters under the array, and the bit risers go on to the ports B0 to B3. The OUTP-side stubs of each column form a TopMetal2 bus up to the OUTP bar over the top dummy row, and the OUTN-side stubs form a bus down to the OUTN bar over the bottom dummy row. Neighbouring buses of one net are merged, because the buses and bars carry the current of every unit and with the 40.6 um switch a first drawing with the bars beyond the ring and the bias block gave bank_q of 28.3 at the slow corner, against 29.2 with the bars over the dummy rows.

---------
4  Checks
---------

The figures below come from `make layout` followed by `signoff run signoff/vco_core.toml` and from `make centroid`, in CI on a clean clone. Sign-off runs the kit's deck flat. A first form of both cells was clean in the hierarchical mode of the kit's run_drc.py and failed TV2.c and the Metal2 to Metal5 space rules in the flat run, which the final cells pass.

.. list-table::
   :header-rows: 1

   * - Item
     - cap_bank_unit
     - cap_bank
   * - KLayout DRC, full deck without density
     - no violation
     - no violation
   * - Magic and Netgen LVS
     - match
     - match
   * - Centroid offset of bits 0 to 3 on MIM
     -
     - 0 nm in x and y for every bit, against 5 nm

----------------------
5  Bank Q and capacitance
----------------------

The bench benches/bank.sp holds OUTP and OUTN at 0.7 V, drives them differentially at 30 GHz and sets the code by alterparam. The post script chrtile.benches.bank gives the Q of each code as -Im(Z)/Re(Z) of the differential impedance, q_bankcap as the least Q over codes 1 to 15, c_off_ff as the per-node capacitance at code 0 and c_ratio as code 15 over code 0. The extracted bank (`signoff sim signoff/vco_core.toml bank --samples 0`) is given in the table below, with the schematic beside it (`--schematic`).

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - q_bankcap, extracted (worst code)
     - 34.92 (15)
     - 31.04 (15)
     - 38.65 (15)
   * - c_off_ff, extracted
     - 191.85
     - 204.03
     - 179.21
   * - code 15 per node, extracted (fF)
     - 259.76
     - 282.35
     - 237.10
   * - c_ratio, extracted
     - 1.354
     - 1.384
     - 1.323
   * - c_off_ff and c_ratio, schematic
     - 143.30, 1.644
     - 152.22, 1.697
     - 133.94, 1.589

bank_q holds at every corner, with 3.5 % of margin at the slow corner. At typical the extracted steps from one code to the next lie between 4.46 and 4.63 fF, and bits 0 to 3 add 4.63, 9.12, 18.34 and 36.55 fF. OUTP and OUTN differ by at most 0.020 fF in any code. The step 2 bank gave 168.08 fF off, 229.58 fF at code 15 (a ratio of 1.37), steps from 3.22 to 5.40 fF and 5.28 fF between OUTP and OUTN, with bank_q of 30.51 at the slow corner.

5.1  Resized unit of step 8
==========================

Step 8 scaled the unit MIM and its switch slice by 0.75 to place the core's band on bands_low (vco_core datasheet, Section 13). The table above is that of the unit before it. The resized bank (`signoff sim signoff/vco_core.toml bank --samples 0`) is given in the table below. The bench sets .option sparse since step 8, because KLU left its operating point unconverged at the slow corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - q_bankcap, extracted
     - 36.66
     - 32.48
     - 40.68
   * - c_off_ff, extracted
     - 148.57
     - 157.74
     - 139.07
   * - code 15 per node, extracted (fF)
     - 199.20
     - 216.07
     - 182.28
   * - c_ratio, extracted
     - 1.341
     - 1.370
     - 1.311

bank_q holds at every corner with 8.3 % of margin at the slow corner. The schematic gives 107.82 fF off and 176.84 fF at code 15 at typical.

--------------------
6  Current density
--------------------

At code 15 the tank carries about 1.04 V of differential peak amplitude at about 31 GHz (start-up bench on the schematic). One unit then carries 1.13 mA rms, with its two MIMs of 15.73 fF in series across the tank. The SG13G2 Process Specification, Section 2.15 (Maximum Current Densities), gives limits for 11 years at 105 C and does not say whether they are DC or rms, so the rms current is held against them as DC limits. The table below gives each conductor of one unit against its limit.

.. list-table::
   :header-rows: 1

   * - Conductor
     - Current
     - Limit
     - Use
   * - Metal1 stripe, 0.16 um, inner stripe (2/7 of the unit)
     - 0.32 mA
     - 0.36 mA a line
     - 90 %
   * - diffusion contacts, 18 a stripe and 4 stripes a node
     - 0.016 mA a contact
     - 0.3 mA
     - 6 %
   * - Via1 to Via4, 48 cuts a level
     - 0.024 mA a cut
     - 0.4 mA
     - 6 %
   * - TopVia2, two a MIM
     - 0.57 mA a cut
     - 10 mA
     - 6 %
   * - TopMetal2 bus of 2 um, five units
     - 2.8 mA/um
     - 16 mA/um
     - 18 %

The inner Metal1 stripes are closest to their limit. The finger count is odd and at least 7 for that reason, because with 5 fingers an inner stripe carries 2/5 of the unit current, 0.45 mA, over the 0.36 mA that a line of 0.16 to 0.36 um may carry. The table is that of the unit before step 8. The resized unit carries about 1.08 mA rms at code 15 by hand (2 pi 28.38 GHz, 5.90 fF of the two MIMs in series, 1.452 V of differential peak amplitude in the core's band table), so an inner stripe of its 7 fingers carries 0.31 mA (86 %), and its one TopVia2 a MIM 1.08 mA (11 %).

--------------
7  Open items
--------------

The unit ratio of 1.366 lies below 1.48, under which the specification's bands_low and bands_high cannot both be met at typical (chrtile architecture, Section 2.3). The ratio is set by the switch's own capacitance, 28.9 of the 41.1 fF of Cp at typical, and by the width that bank_q needs once the via stacks and TopVia2 add about 3.6 Ohm to the switch's 14 Ohm at the slow corner. The record of the attempts is DR-16 in the design review table, and the band rows stay on the pending list.
