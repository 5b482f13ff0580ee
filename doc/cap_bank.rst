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

cap_bank is the coarse tuning bank of the VCO core. Each bit b is a differential branch of 2^b unit cap_cmim capacitors from OUTP to node SPb, an sg13_lv_nmos switch from SPb to SNb with its gate on Bb, and 2^b units from SNb to OUTN. SPb and SNb are biased through one rppd resistor each to NBb, the inverse of the bit, which an inverter inside the bank makes. A switched-off branch therefore holds its nodes at 1.2 V with the junctions reverse biased, and an on branch holds them at 0 V. Forty dummy units, with both plates on VSS, ring the two grids. The sizes are read from schematics/cap_bank.spice, and the layout refuses a schematic whose bits are not binary weighted.

The device sizes are given in the table below.

.. list-table::
   :header-rows: 1

   * - Part
     - Size
   * - unit capacitor
     - cap_cmim, 2.90 um by 2.90 um, 13.08 fF at typical (12.62 fF area and 0.46 fF perimeter)
   * - unit switch
     - sg13_lv_nmos, 31.6 um in 4 fingers of 7.9 um, L = 0.13 um
   * - bit b
     - 2^b units a side and 2^b unit switches (bit 3: 8 units, 252.8 um)
   * - bias resistor
     - rppd, w = 0.5 um, l = 21.575 um, 11.10 kOhm at typical and 10.00 kOhm at fast
   * - bit inverter
     - sg13_lv_nmos 0.5 um and sg13_lv_pmos 1 um, L = 0.13 um

The unit switch is 14 % wider than the 27.7 um of the frequency plan. The plan sized the switch for Ron C = 295 fs with Ron from the device alone. A trial extraction with resistance of a lone 27.7 um switch in the same drawing style, made while the cell was drawn and not kept in the project, gave 14 to 20 % more resistance than its schematic, most of it in the diffusion contacts and stripes. At 31.6 um the schematic-level bank gives 109 fF per node with every bit off and a mean step of 5.79 fF, against the plan's 108 fF and 5.83 fF.

The ports are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Meaning
   * - OUTP, OUTN
     - TopMetal1, bars at the outer edges
     - tank nodes, top plates of the units
   * - B0 to B3
     - Metal5, below the guard ring
     - bits, 1.2 V switches the branch in
   * - VDD
     - Metal2, below the guard ring
     - supply of the bit inverters
   * - VSS
     - Metal1, guard ring
     - substrate, switch bodies, dummies

-------------
2  Floor plan
-------------

Each side holds a 3 by 5 grid of units at a pitch of 4.6 um across and 9 um along the axis, inside a ring of 20 dummies. The N grid is the mirror image of the P grid about the axis. The bits take the slots shown below, with column 0 nearest the switches. The LSB is in the centre slot and the other 14 slots form seven point-symmetric pairs.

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

A TopMetal1 plane joins the top plates of a side and leaves through four necks between the outer dummies to the port bar. Every unit has its own lane, a 2.3 um band of Metal2, Metal3 and Metal4 tied by Via2 and Via3 along its length. The unit's bottom plate reaches the lane through 50 Via4. The fifteen lanes of a side lie 3 um apart, three to a row of units, so each lane runs straight to the axis.

The fifteen unit switches sit on the axis, one at the end of each lane, inside a ptap guard ring tied to VSS. Each unit switch has its gates along x. Its SP stripes run left on Metal1 to the P lane and its SN stripes run right to the N lane, where 40 Via1 lift them onto Metal2. No metal runs over a switch on Metal2. The gate strap lies left of the fingers and is contacted above the row, and a Metal1 stub and a via stack take it to the Metal5 line of its bit. Below the switches, the same ring holds the eight bias resistors under their Metal5 bias lines and the four bit inverters under the gate lines, which leave the ring as the ports B0 to B3.

---------
3  Checks
---------

The figures below come from `make layout` followed by `signoff run signoff/vco_core.toml` (Magic extraction with "rc" parasitics) and from `make centroid`.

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

----------------------
4  Switch and bank Q
----------------------

The bench benches/bank.sp holds OUTP and OUTN at 0.7 V, drives them differentially at 30 GHz and sets the code by alterparam. The post script chrtile.benches.bank gives the Q of each code as -Im(Z)/Re(Z) of the differential impedance, and q_bankcap as the least Q over codes 1 to 15. The hand figure is Q_BankCap = 1 / (2 pi f Ron C_series), with Ron from an ngspice DC run of the unit switch and C_series the drawn unit's capacitance halved. Equation 2 of the reference paper prints 2 pi f Ron Cu, which is 1/Q, and that form is not used.

The table below sets the hand figure beside the bench on the schematic (`signoff sim signoff/vco_core.toml bank --schematic`) and on the extracted netlist (`signoff run signoff/vco_core.toml`). Code 15 gives the least Q at every corner.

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
   * - unit capacitance (fF)
     - 13.08
     - 14.34
     - 11.82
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

The bank_q row needs at least 30, so the extracted bank meets it at all three corners, with 1.7 % to spare at the slow corner. The extraction takes 19 % off the Q at typical. The trial of section 1 puts most of it in the switch's contacts and diffusion stripes, and the rest lies in the Via1 spines, the lanes and the Via4 under the plates.

An earlier revision ran a Metal2 stripe over every diffusion stripe of the switches. It gave 29.53 at the slow corner and 177 fF per node with every bit off, because the Metal2 stripes of SP and SN side by side added 4.8 fF of SP to SN coupling to each unit switch.

--------------------------
5  Capacitance per node
--------------------------

The table below gives the capacitance per node at 30 GHz at typical from the same runs. The step is the rise from the previous code.

.. list-table::
   :header-rows: 1

   * - Code
     - Schematic (fF)
     - Extracted (fF)
     - Extracted step (fF)
   * - 0
     - 108.96
     - 168.08
     -
   * - 1
     - 114.26
     - 173.48
     - 5.40
   * - 2
     - 120.21
     - 178.39
     - 4.90
   * - 3
     - 125.51
     - 183.10
     - 4.72
   * - 4
     - 132.16
     - 187.55
     - 4.45
   * - 5
     - 137.47
     - 192.10
     - 4.54
   * - 6
     - 143.41
     - 195.52
     - 3.42
   * - 7
     - 148.72
     - 199.55
     - 4.03
   * - 8
     - 156.10
     - 203.38
     - 3.83
   * - 9
     - 161.41
     - 207.67
     - 4.29
   * - 10
     - 167.35
     - 212.25
     - 4.58
   * - 11
     - 172.66
     - 216.00
     - 3.74
   * - 12
     - 179.30
     - 219.42
     - 3.43
   * - 13
     - 184.61
     - 223.06
     - 3.64
   * - 14
     - 190.55
     - 226.36
     - 3.30
   * - 15
     - 195.86
     - 229.58
     - 3.22

The step added by each bit alone, extracted at typical, is 5.40, 10.30, 19.47 and 35.30 fF for bits 0 to 3, or 5.40, 5.15, 4.87 and 4.41 fF a unit. The plan has 108 fF with every bit off and 5.83 fF a step. The extracted bank has 60 fF more per node with every bit off and a mean step of 4.10 fF, so it holds 61.5 fF of switched range against the plan's 87.5 fF. OUTP and OUTN differ by at most 5.3 fF in any code.

Summed by net pair in the extracted netlist, bit 3 carries 38.5 fF between SP3 and SN3 and 35.5 fF from SP3 to VSS, or about 4.8 fF and 4.4 fF a unit. The first lies mostly between the interleaved Metal1 stripes of the switch and counts twice in the differential mode. The second lies in the lane, the Via1 spine and the dummies above the lanes. Each tank node has another 16.9 fF to VSS in its port bar, its necks and the dummy top plates beside its plane. With this bank the core cannot reach the top of the band on the budget of the plan, so the budget must be rebuilt before the core is laid out. The case is recorded in the design review table as DR-16.
