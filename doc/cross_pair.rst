..
   ----------------------------------------------------------------------
   cross_pair.rst   datasheet of the cross-coupled pair cell
   ----------------------------------------------------------------------

=====================
cross_pair datasheet
=====================

---------
1  Design
---------

cross_pair is the negative-resistance pair of the VCO core. Two sg13_lv_nmos of 19.2 um at L = 0.13 um (8 fingers of 2.4 um each) are cross-coupled, with their sources on VSS. The width is set by the start-up margin of the assembled core, taken on the core's own "rc" extraction with its wiring (vco_core datasheet, Section 12). The tail current was raised first, as far as the device voltage allows, and the pair was widened after that (vco_core datasheet, Section 12.2). The earlier pair was 15.2 um in 8 fingers of 1.9 um, the least width that met the start-up rule of chrtile architecture, Section 2.4, with the earlier tail current.

Each device is split into four units of two fingers, and the units sit in two Activ rows in a cross-quad, XM1 XM2 XM2 XM1 over XM2 XM1 XM1 XM2. Both ends of each row hold a dummy finger whose gate, source and outer diffusion are tied to VSS, four fingers of 2.4 um (9.6 um) in all, and a closed ptap ring around the cell takes every source. The sizes are read from schematics/cross_pair.spice, which is the one source of sizes.

The gate straps of both rows face a middle channel that holds the two Metal2 gate tracks, 0.62 um wide. The drains reach Metal2 tracks of 0.90 um in the two outer channels, and the near drain track has its centre 1.00 um from the Activ edge. A Metal3 strap of 1.12 um on each side joins the three tracks of one tank net. The OUTP and OUTN tracks of one channel are 0.8 um apart (0.3 um before step 6). The upper channel has its track order swapped, so the drawing maps onto itself with OUTP and OUTN exchanged under a half turn, and both tank nets see the same wiring.

Every drain stripe is 0.21 um of Metal1 on seven contacts. A Metal2 strap of 0.45 um lies along it and is joined to it by six Via1 along its length. A drain on the near track runs its strap straight into the track. A drain on the far track rises on six Via2 to a Metal3 jumper of 0.45 um, which crosses the near track and lands on the far track with two by two Via2. Each drain track reaches its Metal3 strap through three columns of two Via2. The source stripes are 0.21 um of Metal1 that runs out to the ring. The drain path is sized for the current of Section 4.

The ports of the cell are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Meaning
   * - OUTP
     - Metal3, left strap
     - drain of XM1, gate of XM2
   * - OUTN
     - Metal3, right strap
     - drain of XM2, gate of XM1
   * - VSS
     - Metal1, guard ring
     - sources, dummies and substrate

--------------------
2  Layout and checks
--------------------

Every tank connection carries at least two cuts. Each unit has a contact on both of its gate pads, every gate stub lands on its Metal2 track through two Via1, and each gate track reaches its Metal3 strap through four Via2. The cuts of the drain path are given in Section 1. The kit's Magic extraction gives 15 Ohm to a poly contact and 9 Ohm to a via. An earlier revision of the cell with single cuts gave -5.92 mS per node at 30 GHz in the same pair_op run, against -6.47 mS with two cuts at 15 um.

The figures below come from `make layout` followed by `signoff run signoff/vco_core.toml` (Magic extraction with "rc" parasitics) and the centroid check `python3 -m chrtile.checks.centroid build/gds/cross_pair.gds --top cross_pair --group XM1=cross_pair_unit_m1 --group XM2=cross_pair_unit_m2 --dummy cross_pair_dummy`. The split of the wiring capacitance by net was summed from the extracted netlist of the same run.

.. list-table::
   :header-rows: 1

   * - Item
     - Result
   * - Cell outline
     - 11.36 um by 15.61 um, 177.3 um2
   * - KLayout DRC, full deck without density
     - no violation
   * - Magic and Netgen LVS
     - 3 devices and 3 ports match
   * - Wiring capacitance (Magic, every net)
     - 18.7 fF (OUTP to OUTN 5.04 fF, each net to VSS 6.83 fF), 123 wiring resistors
   * - Centroid offset of XM1 and XM2
     - 0 nm in x and y, against 5 nm

The wiring that each node sees in differential mode (to VSS plus twice the coupling) is 16.90 fF. The earlier cell of 15.2 um with bare Metal1 drain stripes had 13.78 fF (OUTP to OUTN 3.41 fF, each net to VSS 6.96 fF).

------------------
3  Operating point
------------------

The bench benches/pair_op.sp holds OUTP and OUTN at the level where the pair draws 2.5 mA, inside the 1.8 to 3.6 mA that the tail mirror feeds the core (tail_mirror datasheet, Section 1), and takes the admittance matrix through the ports at 1 MHz and 30 GHz. The per-node figures use the differential drive, Y = Y_PP - Y_PN, so the Miller part of the gate-drain capacitance is included. The table below was made by `signoff sim signoff/vco_core.toml pair_op` on the extracted netlist.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - drain level at 1.25 mA a device (V)
     - 0.729
     - 0.784
     - 0.672
   * - gm of XM1 and XM2 (mS)
     - 8.21, 8.23
     - 8.00, 8.02
     - 8.38, 8.40
   * - gds (mS)
     - 0.36
     - 0.32
     - 0.39
   * - capacitance per node at 30 GHz, OUTP / OUTN (fF)
     - 78.25 / 78.23
     - 77.48 / 77.46
     - 79.31 / 79.29
   * - conductance per node at 30 GHz, OUTP / OUTN (mS)
     - -7.23 / -7.24
     - -7.08 / -7.09
     - -7.34 / -7.35

The capacitance per node is 78.25 fF at typical, against 62.90 fF for the earlier pair of 15.2 um, and 36.2 fF over the 42 fF that chrtile architecture, Section 2.4, set as the target for a pair of about 10 um. OUTP and OUTN differ by 0.02 fF. The bench was not run on the schematic of 19.2 um (`signoff sim signoff/vco_core.toml pair_op --schematic`), and the share that the layout adds is not given here. At 15.2 um the layout added 15.80 fF and 0.36 mS of loss per node.

The drain path was chosen from three drawings of the pair of 19.2 um, each of which was built, passed its checks and was run on the same bench. They are the earlier path, in which bare 0.21 um Metal1 stripes reach 0.62 um tracks through two Via1, Metal1 drain stripes of 0.90 um with the source diffusion widened to keep the wide-metal space, and the Metal2 strap along each stripe that the cell holds. gm was the same within 0.1 % in all three. The capacitance per node at 30 GHz (OUTP / OUTN, fF) and the cell area of each are given in the table below.

.. list-table::
   :header-rows: 1

   * - Drain path
     - typical
     - slow
     - fast
     - Cell area (um2)
   * - bare Metal1 stripes (earlier)
     - 76.193 / 76.175
     - 75.419 / 75.401
     - 77.264 / 77.246
     - 163.06
   * - Metal1 stripes of 0.90 um
     - 81.780 / 81.748
     - 81.015 / 80.983
     - 82.845 / 82.812
     - 218.7
   * - Metal2 strap along each stripe (the cell)
     - 78.248 / 78.225
     - 77.483 / 77.460
     - 79.313 / 79.289
     - 177.33

At typical the Metal2 strap adds 2.06 fF per node to the earlier path and the wide stripes add 5.6 fF, and the strap was kept.

The startup_ratio bench (`make startup-ratio`) holds the extracted pair at the current of code 15 against the band 15 tank loss of the extracted cells, by the start-up rule of chrtile architecture, Section 2.4. Its figures are given in the table below.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - pair current at code 15 (mA a device)
     - 1.763
     - 1.731
     - 1.787
   * - negative conductance of the pair per node at 30 GHz (mS)
     - 8.83
     - 8.40
     - 9.10
   * - band 15 tank loss per node (mS)
     - 3.61
     - 3.89
     - 3.37
   * - startup_ratio
     - 2.449
     - 2.160
     - 2.705

The start-up margin of the assembled core, which sets the width, is given with its rule in the vco_core datasheet, Section 12.3. `make margin` gives its least figures at band 0, 1.601 at slow and 27 C and 1.378 at slow and 125 C. The earlier pair of 15.2 um gave a startup_ratio of 1.685, 1.509 and 1.852 at typical, slow and fast with the earlier tail current.

-------------------------------------
4  Current density of the drain path
-------------------------------------

The drain path is designed for 3.4 mA rms a device (2.0 mA DC). Each device has four drain stripes of 0.85 mA, and each drain track collects two of them, 1.7 mA. Every conductor is held to at most 95 % of its limit in the SG13G2 Process Specification, Section 2.15, with the rms current against the limit, as for the rest of the core (vco_core datasheet, Section 11). chrtile.sizing.current holds the limits. `make currents` gives 3.25, 3.16 and 3.28 mA rms a device at typical, slow and fast, with 1.85, 1.84 and 1.79 mA DC, at code 15 and VTUNE = 0 V. It measures bare devices of the pair's size in a core of the extracted cells, since the extracted pair has no probe in its drains.

The use of each conductor at 0.85 mA a stripe is given in the table below. It was computed with chrtile.sizing.current. For a group of cuts the current and limit are those of one cut, with the current shared evenly.

.. list-table::
   :header-rows: 1

   * - Conductor
     - Current (mA)
     - Limit (mA)
     - Use
   * - contacts, seven on each drain stripe
     - 0.121
     - 0.3
     - 0.405
   * - Metal1 drain stripe, 0.21 um
     - 0.121
     - 0.36
     - 0.337
   * - Via1, six along each stripe
     - 0.142
     - 0.4
     - 0.354
   * - Metal2 strap, 0.45 um
     - 0.85
     - 0.90
     - 0.944
   * - Via2, six from a far drain's strap up to its jumper
     - 0.142
     - 0.4
     - 0.354
   * - Metal3 jumper, 0.45 um
     - 0.85
     - 0.90
     - 0.944
   * - Via2, two by two where a jumper lands on its track
     - 0.213
     - 0.4
     - 0.531
   * - Metal2 drain track, 0.90 um
     - 1.7
     - 1.80
     - 0.944
   * - Via2, three columns of two from a drain track to its strap
     - 0.283
     - 0.4
     - 0.708
   * - Metal3 strap, 1.12 um
     - 1.7
     - 2.24
     - 0.759

The current of the Metal1 stripe is a resistor-ladder estimate at its most loaded point, as the Via1 along the stripe take the current off it where the contacts bring it in. The ladder used the sheet and cut resistances of the kit's Magic extraction rules and was a scratch script that is not kept. The bound that tests/test_current.py takes, the current of two contacts between neighbouring Via1, gives 0.243 mA and a use of 0.675. The Metal3 strap is fed by the core's via stack between the two drain tracks, and each half carries one track's current. Fed from one end it would carry both, a use of 1.52. The earlier path gave 2.361 on the Metal1 stripe, 1.062 on its two Via1 and 1.371 on the Metal2 track of 0.62 um at the same current.

The source stripes are still 0.21 um of Metal1 to the ring and carry about as much as a drain stripe, which exceeds the 0.36 mA of a narrow Metal1 line. This is an open item, held as a listed miss (tests/test_current.py::test_pair_source_stripes_within_their_limit).
