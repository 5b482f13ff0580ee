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

cross_pair is the negative-resistance pair of the VCO core. Two sg13_lv_nmos of 15.2 um at L = 0.13 um (8 fingers of 1.9 um each) are cross-coupled, with their sources on VSS. 15.2 um is the least width at which the extracted pair meets the start-up rule of chrtile architecture, Section 2.4, at the slow corner (doc/vco_core.rst, Section 5.5). Each device is split into four units of two fingers, and the units sit in two Activ rows in a cross-quad, XM1 XM2 XM2 XM1 over XM2 XM1 XM1 XM2. Each row ends in a dummy finger whose gate, source and outer diffusion are tied to VSS, and a closed ptap ring around the cell takes every source. The sizes are read from schematics/cross_pair.spice, so the schematic is the one source of sizes.

The gate straps of both rows face a middle channel that holds the two Metal2 gate tracks. The drains reach Metal2 tracks in the two outer channels, and a Metal3 strap on each side joins the three tracks of one tank net. The OUTP and OUTN tracks of one channel are 0.8 um apart (0.3 um before step 6), which cut their coupling from 4.32 to 3.40 fF and raised the wiring to VSS from 6.51 to 6.92 fF at 15 um, so the wiring that each node sees in differential mode (to VSS plus twice the coupling) fell from 15.15 to 13.72 fF. The upper channel has its track order swapped, so the drawing maps onto itself with OUTP and OUTN exchanged under a half turn, and both tank nets see the same wiring.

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

Every tank connection carries two cuts. Each unit has a contact on both of its gate pads, every gate stub and drain stripe lands on its Metal2 track through two Via1, and each track reaches its Metal3 strap through four Via2. The kit's Magic extraction gives 15 Ohm to a poly contact and 9 Ohm to a via. An earlier revision of the cell with single cuts gave -5.92 mS per node at 30 GHz in the same pair_op run, against -6.47 mS with two cuts at 15 um.

The figures below come from `make layout` followed by `signoff run signoff/vco_core.toml` (Magic extraction with "rc" parasitics) and the centroid check `python3 -m chrtile.checks.centroid build/gds/cross_pair.gds --top cross_pair --group XM1=cross_pair_unit_m1 --group XM2=cross_pair_unit_m2 --dummy cross_pair_dummy`.

.. list-table::
   :header-rows: 1

   * - Item
     - Result
   * - Cell outline
     - 11.04 um by 13.77 um, 152.0 um2
   * - KLayout DRC, full deck without density
     - no violation
   * - Magic and Netgen LVS
     - 3 devices and 3 ports match
   * - Wiring capacitance (Magic, every net)
     - 17.3 fF (OUTP to OUTN 3.41 fF, each net to VSS 6.96 fF), 123 wiring resistors
   * - Centroid offset of XM1 and XM2
     - 0 nm in x and y, against 5 nm

------------------
3  Operating point
------------------

The bench benches/pair_op.sp holds OUTP and OUTN at the level where the pair draws 2.5 mA, as the inductor does at DC in the core, and takes the admittance matrix through the ports at 1 MHz and 30 GHz. The per-node figures use the differential drive, Y = Y_PP - Y_PN, so the Miller part of the gate-drain capacitance is included. The table below was made by `signoff sim signoff/vco_core.toml pair_op` on the extracted netlist.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - drain level at 1.25 mA a device (V)
     - 0.770
     - 0.827
     - 0.712
   * - gm of XM1 and XM2 (mS)
     - 7.35, 7.36
     - 7.08, 7.09
     - 7.53, 7.55
   * - gds (mS)
     - 0.33
     - 0.29
     - 0.36
   * - capacitance per node at 30 GHz (fF)
     - 62.90
     - 62.28
     - 63.75
   * - conductance per node at 30 GHz (mS)
     - -6.52
     - -6.30
     - -6.65

The same bench on the schematic (`signoff sim signoff/vco_core.toml pair_op --schematic`) gives 47.10 fF and -6.88 mS per node at typical, so the layout adds 15.80 fF and 0.36 mS of loss per node, against 17.2 fF at 15 um with the tracks 0.3 um apart. The capacitance per node is 62.90 fF against 63.7 fF before step 6, and 20.9 fF over the 42 fF that chrtile architecture, Section 2.4, set as the target for a pair of about 10 um; the start-up rule does not allow that width (doc/vco_core.rst, Section 5.5). OUTP and OUTN differ by less than 0.01 fF.

At the current of code 15 (1.07 to 1.09 mA a device) the pair gives 6.00, 5.80 and 6.14 mS per node at 30 GHz at typical, slow and fast against a band 15 tank loss of 3.56, 3.84 and 3.31 mS, a startup_ratio of 1.685, 1.509 and 1.852 (`make startup-ratio`).
