..
   ----------------------------------------------------------------------
   bank_lanes.rst   attempt 1 on the band coverage, the lane bank
   ----------------------------------------------------------------------

==================================
Band coverage attempt 1, lane bank
==================================

---------
1  Design
---------

The first cap_bank was drawn in step 2 as two 3 by 5 grids of unit cap_cmim capacitors, one on each side of the cell's axis, the N grid being the mirror image of the P grid. Bit b was a differential branch of 2^b units from OUTP to node SPb, an sg13_lv_nmos switch from SPb to SNb with its gate on Bb, and 2^b units from SNb to OUTN. SPb and SNb were biased through one rppd resistor each to NBb, the inverse of the bit, which an inverter inside the bank made. The LSB sat in the centre slot of each grid and the other 14 slots formed seven point-symmetric pairs (DR-3), and a ring of 20 dummy units surrounded each grid.

Every unit had its own lane to the axis, a 2.3 um band of Metal2, Metal3 and Metal4 tied by Via2 and Via3 along its length, which took the unit's bottom plate through 50 Via4. The fifteen lanes of a side lay 3 um apart, three to a row of units. The fifteen unit switches sat on the axis at the lane ends, with the bias resistors and the bit inverters below them, all in one ptap guard ring. A TopMetal1 plane joined the top plates of each side and left through four necks to a port bar at the outer edge.

The sizes are given in the table below, as the cap_bank datasheet committed with the lane bank (commit 93765e2, Section 1) states them.

.. list-table::
   :header-rows: 1

   * - Part
     - Size
   * - unit capacitor
     - cap_cmim, 2.90 um by 2.90 um, 13.08 fF at typical
   * - unit switch
     - sg13_lv_nmos, 31.6 um in 4 fingers of 7.9 um, L = 0.13 um
   * - bias resistor
     - rppd, w = 0.5 um, l = 21.575 um, 11.10 kOhm at typical
   * - bit b
     - 2^b units a side and 2^b unit switches (bit 3: 252.8 um of switch)
   * - grid pitch
     - 4.6 um across, 9 um along the axis
   * - lane
     - 2.3 um wide on Metal2 to Metal4, lanes 3 um apart

The unit switch was drawn 14 % wider than the 27.7 um of the frequency plan, because a trial extraction of a lone switch in the same drawing style gave 14 to 20 % more resistance than its schematic. An earlier revision ran a Metal2 stripe over every diffusion stripe of the switches. It gave bank_q of 29.53 at the slow corner and 177 fF per node with every bit off, and the drawing that was kept runs no Metal2 over a switch.

The attempt was built and measured in the commits listed below.

.. list-table::
   :header-rows: 1

   * - Commit
     - Content
   * - b7c5914
     - cap_cmim, rppd and PMOS drawers, the bit inverter and the first cap_bank schematic
   * - 2d69d0a
     - the lane bank drawn, with the bank bench benches/bank.sp, its post script chrtile.benches.bank and the hand Q check
   * - 93765e2
     - cap_bank datasheet, design review cases DR-3 and DR-16, the centroid target in CI
   * - 1216972
     - core schematic and benches of step 3, budget rebuilt from extracted shares
   * - 6de383f
     - the bank ratio study with fifteen layout variants, in the budget and in DR-16

----------
2  Figures
----------

The figures are those recorded at the time, each with the run that its record names. None was run again for this record, and the lane generator no longer exists in the project (it was removed with commit e68fba0).

2.1  Layout and bank Q
======================

The lane bank passed the checks below under `make layout` followed by `signoff run signoff/vco_core.toml` with "rc" parasitics, and under `make centroid` (cap_bank datasheet of commit 93765e2, Section 3).

.. list-table::
   :header-rows: 1

   * - Item
     - Result
   * - Cell outline
     - 6581 um2
   * - KLayout DRC, full deck without density
     - no violation
   * - Magic and Netgen LVS
     - 29 devices and 8 ports match
   * - Wiring capacitance (Magic, every net)
     - 493.6 fF
   * - Centroid offset of bits 0 to 3, P grid and N grid
     - 0 nm in x and y for every bit, against 5 nm

benches/bank.sp holds OUTP and OUTN at 0.7 V and drives them differentially at 30 GHz. The Q of the bank is given in the table below, on the schematic from `signoff sim signoff/vco_core.toml bank --schematic` and extracted from `signoff run signoff/vco_core.toml` (same datasheet, Section 4). The hand Q is 1 / (2 pi f Ron C_series), with Ron from an ngspice DC run of the unit switch and C_series half the drawn unit's capacitance. Code 15 gave the least Q at every corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - Ron of the unit switch (Ohm)
     - 19.14
     - 19.81
     - 19.23
   * - hand Q
     - 42.39
     - 37.35
     - 46.70
   * - .ac Q of code 15, schematic
     - 42.31
     - 37.30
     - 46.60
   * - q_bankcap, extracted
     - 34.33
     - 30.51
     - 37.77

bank_q held at every corner, with 1.7 % to spare at the slow corner. Extraction took 19 % off the Q at typical, most of it in the switch's contacts and diffusion stripes and the rest in the Via1 spines, the lanes and the Via4 under the plates.

2.2  Capacitance per node
=========================

The per-node capacitance at 30 GHz and typical from the same runs is given in the table below (same datasheet, Section 5). The ratios are those of the design review table, DR-16.

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic
     - Extracted
   * - code 0, every bit off (fF)
     - 108.96
     - 168.08
   * - code 15, every bit on (fF)
     - 195.86
     - 229.58
   * - switched ratio, code 15 over code 0
     - 1.80
     - 1.37
   * - step from one code to the next (fF)
     -
     - 3.22 to 5.40
   * - step of bits 0 to 3 alone (fF)
     -
     - 5.40, 10.30, 19.47, 35.30

OUTP and OUTN differed by 5.28 fF (cap_bank datasheet, Section 5). Summed by net pair in the extracted netlist, bit 3 carried 38.5 fF between SP3 and SN3 and 35.5 fF from SP3 to VSS, about 4.8 fF and 4.4 fF a unit. The first lies mostly between the interleaved Metal1 stripes of the switch and counts twice in the differential mode. The second lies in the lane, the Via1 spine and the dummies above the lanes. Each tank node had another 16.9 fF to VSS in its port bar, its necks and the dummy top plates beside its plane.

2.3  Band budget of step 3
==========================

The core's schematic with the lane bank gave 31.11 to 39.17 GHz at typical (`signoff sim signoff/vco_core.toml bands --schematic --samples 0`, design review table, DR-1). Step 3 added to those ends the share that each cell's layout adds, computed by chrtile.sizing.budget. The shares per node at typical are given in the table below, as the vco_core datasheet of commit 6de383f, Section 6, records them.

.. list-table::
   :header-rows: 1

   * - Part
     - Top (fF)
     - Bottom (fF)
     - Source
   * - cross_pair
     - 17.2
     - 17.2
     - extracted 63.7 fF against 46.5 fF on the schematic, pair_op bench
   * - cap_bank
     - 59.1
     - 33.7
     - bank bench at typical, 168.08 against 108.96 fF at code 0 and 229.58 against 195.86 fF at code 15
   * - varactor
     - 1.0
     - 1.0
     - allowance, not drawn yet
   * - tank wiring between the cells
     - 10.0
     - 10.0
     - allowance

The predicted band after layout was 28.00 to 31.74 GHz at typical, a capacitance ratio of 1.284 against the 1.445 that the design ends of 28.2 to 33.9 GHz need. The top missed the 33.9 GHz end by 31.4 fF per node. With 83 fF per node that does not tune, a varactor of two steps and 198 pH, the extracted bank would have had to switch about 1.64, with at most 135.8 fF off and at least 223.2 fF on per node. Even with no fixed capacitance at all, the bank's 1.37 and a varactor of two steps give only 1.41. The hand arithmetic of DR-16 on the budget shares of the plan puts the top of the band at 277.8 fF per node, near 30.4 GHz.

2.4  Layout variants
====================

How far layout alone moves the ratio was measured with 15 variants of the cap_bank generator on a scratch copy of the project: lanes on fewer metals, narrower switch stripes with a Metal2 strap, no TopMetal1 port bar, and their combinations. Every variant passed DRC, LVS and extraction under `signoff run signoff/vco_core.toml --only drc,lvs,pex` and was measured with the bank bench at typical and slow. The variants were not kept. The results are given in the table below, from the vco_core datasheet of commit 6de383f, Section 6, and the design review table, DR-16.

.. list-table::
   :header-rows: 1

   * - Case
     - Ratio at typical
     - Off / code 15 per node (fF)
     - bank_q at slow
   * - lane bank as drawn
     - 1.366
     - 168.08 / 229.58
     - 30.51
   * - best variant
     - 1.434
     -
     -
   * - best variant that still holds bank_q at slow
     - 1.417
     - 154.0 / 218.3
     - 30.54
   * - extracted netlist with every wiring capacitance deleted
     - 1.659
     -
     -

With every wiring resistance removed from the extracted netlist, bank_q is 42.2 at typical. The record does not name the runs of the two deletions.

--------------------------------------
3  Why it fell short and what followed
--------------------------------------

The extracted lane bank switched 1.37 times its off capacitance, against 1.80 on its schematic, while the band needed about 1.64 from it. Each switch node between a unit and its channel carried the lane capacitance to VSS, the coupling of the switch's own source and drain stripes (counted twice, because SP and SN move in antiphase) and the coupling to the lanes of other bits. The lanes' resistance also cost Q, so the switches had to be wider than the schematic needed (chrtile architecture, Section 2.3).

The variants showed that drawing alone could not recover the ratio. The best one that still held bank_q reached 1.417, and the same devices with no wiring capacitance at all stop at 1.659, so the 1.64 that the band needs lies just under a bound that no drawn wiring can approach. Every change also traded the 1.7 % margin of bank_q at the slow corner. The bank's schematic therefore had to change, which moves the frequency plan of chrtile architecture, Section 2.3.

Attempt 2 (step 5) rebuilt the bank from differential unit cells. Each unit holds its two MIMs and a slice of the switch between them, with via spines from the diffusion stripes to the MIM plates, so no lane joins a switch to its capacitor. The unit is signed off and extracted on its own as cap_bank_unit, with a split of its Cp into device, wiring to AC ground and wiring between SP and SN, so that the budget is rebuilt from a measured unit ratio. The slice was drawn for about 1 fF of SP to SN coupling a unit (DR-17), and the aim was a unit ratio of at least 1.48 at typical, under which bands_low and bands_high cannot both be met. Its record is Band coverage attempt 2, unit-cell bank.
