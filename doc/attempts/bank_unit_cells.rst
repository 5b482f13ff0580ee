..
   ----------------------------------------------------------------------
   bank_unit_cells.rst   attempt 2 on the band coverage, the unit-cell bank
   ----------------------------------------------------------------------

=======================================
Band coverage attempt 2, unit-cell bank
=======================================

---------
1  Design
---------

Step 5 rebuilt cap_bank from fifteen differential unit cells, cap_bank_unit, of which bit b holds 2^b with their gates joined, so Ron times C is the same for every bit by construction. A unit cell holds a cap_cmim from OUTP to node SP, an sg13_lv_nmos switch slice from SP to SN with its gate on the bit, a cap_cmim from SN to OUTN, and one rppd resistor from each of SP and SN to NB, the inverse of the bit. The switch fingers run across the cell. Every SP stripe leaves to the left on Metal1 and every SN stripe to the right, each to a spine of four columns of Via1 to Via4 under the inner edge of its MIM's Metal5 plate, so no lane joins a switch to its MIM. Each top plate carries two TopVia2 and a TopMetal2 stub.

The cell is drawn as one half and placed again turned by 180 degrees about the cell centre. The finger count is odd, so the half turn maps the SP stripes on the SN stripes and both tank nodes see the same devices and wiring. Each stripe carries Metal1 of the contact width only, and the contacts stand 0.05 um further from the gate than Cnt.f requires, which leaves 0.45 um between facing stripes against 0.25 um in the lane bank.

The unit cells sit in a 3 by 5 common-centroid grid with the LSB in the centre slot, inside a ring of 20 dummy cells. A 3.8 um band between each pair of rows holds the bias resistors, a ptap strip, the NB lines on Metal3 and the bit lines on Metal4, and the bit inverters sit under the array. The OUTP-side stubs of each column form a TopMetal2 bus to a bar over the top dummy row, and the OUTN-side stubs a bus to a bar over the bottom dummy row. With the 40.6 um switch a first drawing with the bars beyond the ring gave bank_q of 28.3 at the slow corner, against 29.2 with the bars over the dummy rows.

The sizes of the kept drawing are given in the table below (cap_bank datasheet, Section 1).

.. list-table::
   :header-rows: 1

   * - Part
     - Size
   * - unit capacitor
     - cap_cmim, 2.25 um by 4.50 um, 15.73 fF at typical (17.25 fF slow, 14.21 fF fast)
   * - unit switch
     - sg13_lv_nmos, 44.8 um in 7 fingers of 6.4 um, L = 0.13 um
   * - bias resistor
     - rppd, w = 0.5 um, l = 6.4 um, 3.39 kOhm at typical
   * - grid pitch
     - 17.93 um across, 9.5 um along the columns
   * - bit inverter
     - sg13_lv_nmos 0.5 um and sg13_lv_pmos 1 um, L = 0.13 um

The bank schematic holds one cap_bank_unit instance a bit with m set to its unit count. Fifteen separate instances made one schematic bands run of 16 transients take 3.1 CPU minutes, and the single instance gives the same band table to every printed digit in 1.7 CPU minutes (the design review table, DR-18).

A first form of both cells was clean in the hierarchical mode of the kit's run_drc.py and failed TV2.c and the Metal2 to Metal5 space rules in the flat run that sign-off uses. The kept MIM is 2.25 um by 4.50 um, whose top plate encloses both TopVia2 by 0.5 um (TV2.c), where the 2.4 um by 4.2 um MIM of that form left 0.46 um. The kept drawing also has 0.21 um of Metal2 between the gate pad and the spine (M2.b).

The attempt was built and measured in the commits listed below.

.. list-table::
   :header-rows: 1

   * - Commit
     - Content
   * - 28b2b19
     - the unit cell with its point-symmetric slice, spines and TopVia2 stubs, signed off on its own as cap_bank_unit
   * - e68fba0
     - cap_bank rebuilt from 15 unit cells with dummy cells, bias lines between rows and TopMetal2 buses, the lane generator removed
   * - 4dc91bc
     - the unit bench benches/bank_unit.sp, the Cp split chrtile.benches.cp_split, c_ratio, one unit instance a bit, the budget with the unit-cell bank
   * - f85dfdd
     - budget from the unit-cell bank's schematic ends, unit split in CI
   * - 68130f3
     - hand ratio from a Cp split against the unit bench, within 2 %
   * - 47bf426
     - tests of the unit cell and the rebuilt bank (point symmetry, centroid, ring, refused schematics)
   * - 8880ebc
     - every slice drawing at three corners with its Cp split
   * - bdea379
     - the flat DRC fixes (MIM of 2.25 um by 4.5 um, Metal2 space at the spine), figures and budget from the final cells
   * - 174a6d0
     - the unit bench in CI
   * - 0c4f3d5
     - the varactor's large-signal range read from the new band table

----------
2  Figures
----------

The figures are those recorded at the time, each with the run that its record names. None was run again for this record.

2.1  Slice drawings
===================

Three slice drawings were extracted with a 36.4 um switch, and the third was then widened until the bank held bank_q with margin at the slow corner. The unit ratio and Q come from the unit bench (benches/bank_unit.sp, switch on and off, driven differentially at 30 GHz) at typical, slow and fast. The Cp split of node SP (device, wiring to AC ground and wiring to SN, in fF) comes from chrtile.benches.cp_split at typical, except for the first drawing, whose split was summed by hand from its extracted netlist. The results are given in the table below (cap_bank datasheet, Section 2).

.. list-table::
   :header-rows: 1

   * - Drawing
     - Unit ratio, typical / slow / fast
     - Q on, typical / slow / fast
     - Cp split (fF)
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

The first drawing lost 8 Ohm to its one TopVia2 (1.1 Ohm each side) and its via stacks (about 2.3 Ohm each side at 9 Ohm a cut). The wider stripe space cut the SP to SN coupling by 0.72 fF, or 1.44 fF of Cp counted twice, but added 1.32 fF of junction capacitance, and gained only 0.002 in ratio.

2.2  Kept unit cell
===================

The extracted unit of the kept drawing is given in the table below, from `signoff sim signoff/vco_core.toml bank_unit --samples 0`. The Cp split comes from `python3 -m chrtile.benches.cp_split build/extracted/cap_bank_unit.spice` on the netlist of `signoff extract signoff/vco_core.toml cap_bank_unit` (`make unit-split`).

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
   * - Cp of SP, device, wiring to AC ground, wiring to SN (fF)
     - 28.90, 4.11, 4.05
     - 29.46, 4.11, 4.05
     - 28.35, 4.11, 4.05

At typical the Cp of node SP is 41.1 fF. Of it, 28.9 fF is the switch and bias resistor, 4.1 fF is wiring to AC ground (2.3 fF to VSS, 1.0 fF to the gate, 0.6 fF to NB) and 4.05 fF is wiring to SN, which counts twice. 1 + C / Cp with the drawn MIM's 15.73 fF gives 1.383 for SP, against 1.366 from the bench. The unit's schematic gives 1.644 at typical and Q of 43.3 at slow (`signoff sim signoff/vco_core.toml bank_unit --schematic`, chrtile architecture, Section 2.3).

2.3  Bank
=========

The bank of these cells passed KLayout DRC (full deck without density, run flat) and Magic and Netgen LVS under `make layout` followed by `signoff run signoff/vco_core.toml`, and `make centroid` put every bit 0 nm from the array centre in x and y against 5 nm. Its bench figures are given in the table below, extracted from `signoff sim signoff/vco_core.toml bank --samples 0` and on the schematic from the same command with --schematic (cap_bank datasheet, Sections 4 and 5).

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

bank_q holds at every corner, with 3.5 % of margin at the slow corner. At typical the steps from one code to the next lie between 4.46 and 4.63 fF, and OUTP and OUTN differ by at most 0.020 fF in any code, against 3.22 to 5.40 fF and 5.28 fF in the lane bank.

2.4  Band budget of step 5
==========================

The core's schematic with the unit-cell bank gave 29.005 to 35.800 GHz at typical (`signoff sim signoff/vco_core.toml bands --schematic --samples 0`, vco_core datasheet of commit bdea379, Section 5.2). The budget of step 5 added the extracted shares of the pair (17.2 fF), the bank (48.54 fF at the top, 24.18 fF at the bottom), the varactor (1.55 and 0.89 fF) and 10.0 fF of tank wiring. The cases of that budget are given in the table below (same datasheet, Section 6, which names `python3 -m chrtile.sizing.budget` as the command that prints them).

.. list-table::
   :header-rows: 1

   * - Case
     - Band at typical (GHz)
     - Ratio
   * - unit-cell bank with the measured shares
     - 26.79 to 30.40
     - 1.287
   * - the same with the pair at 42 fF, varactor at 7 and 21.5 fF, 6 fF of tank wiring
     - 27.61 to 31.81
     - 1.328
   * - lane bank of step 2, as the same section states it
     - 28.01 to 31.70
     - 1.281
   * - design ends of a prediction from cell shares
     - 28.2 to 33.9
     - 1.445 needed

With the measured shares the top missed the 33.9 GHz end by 54.30 fF per node and the bottom lay 34.65 fF past the 28.2 GHz end. The unit-cell bank is larger than the lane bank but switches no better.

--------------------------------------
3  Why it fell short and what followed
--------------------------------------

The kept unit switches 1.366 times its off capacitance at typical, and the bank 1.354. Both lie below the unit ratio of 1.48 under which bands_low and bands_high cannot both be met at typical (chrtile architecture, Section 2.3). A change of the unit MIM scales the bank's off and on capacitance together, so the ratio of the whole tank can never exceed the bank's own c_ratio, and no unit MIM size or trim centres the band (vco_core datasheet of commit bdea379, Section 6).

The slice's coupling is no longer the limit. It is 3.40 fF a unit at 36.4 um and 4.05 fF at 44.8 um, not the 1 fF aimed at in DR-17, because the facing length is the whole switch width and a wider space adds as much junction capacitance as it saves. The limit is the switch's own capacitance, 28.9 of the 41.1 fF of Cp, at the width that bank_q needs once the TopVia2 and via stacks add about 3.6 Ohm to the switch's 14 Ohm at the slow corner. The 3.2 um drawing reached 1.453, but its TopVia2 and via stacks added about 8 Ohm and left Q at 24.1 at slow. Against the schematic unit's (r - 1) Q of 27.9, the extracted unit gives 12.6, so the layout keeps 45 % of the device's figure (chrtile architecture, Section 2.3).

Attempt 3 (step 6) kept this bank as drawn and rebalanced the parts around it. The start-up rule was written as a bench on the extracted cells to find the least pair width, the pair's OUTP and OUTN tracks were moved apart, and the varactor, which the step 5 band table put at 1.6 and 1.7 steps of large-signal range (vco_core datasheet of commit 0c4f3d5, Section 4), was resized for about 2.3 steps. Its record is Band coverage attempt 3, pair and varactor rebalance.
