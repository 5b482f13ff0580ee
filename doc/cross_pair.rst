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

cross_pair is the negative-resistance pair of the VCO core. Two sg13_lv_nmos of 15 um at L = 0.13 um (8 fingers of 1.875 um each) are cross-coupled, with their sources on VSS. Each device is split into four units of two fingers, and the units sit in two Activ rows in a cross-quad, XM1 XM2 XM2 XM1 over XM2 XM1 XM1 XM2. Each row ends in a dummy finger whose gate, source and outer diffusion are tied to VSS, and a closed ptap ring around the cell takes every source. The sizes are read from schematics/cross_pair.spice, so the schematic is the one source of sizes.

The gate straps of both rows face a middle channel that holds the two Metal2 gate tracks. The drains reach Metal2 tracks in the two outer channels, and a Metal3 strap on each side joins the three tracks of one tank net. The upper channel has its track order swapped, so the drawing maps onto itself with OUTP and OUTN exchanged under a half turn, and both tank nets see the same wiring.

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

The figures below come from `make layout` followed by `signoff run signoff/vco_core.toml` (Magic extraction with "rc" parasitics) and the centroid check `python3 -m chrtile.checks.centroid build/gds/cross_pair.gds --top cross_pair --group XM1=cross_pair_unit_m1 --group XM2=cross_pair_unit_m2 --dummy cross_pair_dummy`.

.. list-table::
   :header-rows: 1

   * - Item
     - Result
   * - Cell outline
     - 10.24 um by 10.89 um, 111.5 um2
   * - KLayout DRC, full deck without density
     - no violation
   * - Magic and Netgen LVS
     - 3 devices and 3 ports match
   * - Wiring capacitance (Magic)
     - 14.4 fF, 128 wiring resistors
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
     - 0.773
     - 0.829
     - 0.714
   * - gm of XM1 and XM2 (mS)
     - 7.29, 7.31
     - 7.02, 7.03
     - 7.48, 7.49
   * - gds (mS)
     - 0.33
     - 0.29
     - 0.36
   * - capacitance per node at 30 GHz (fF)
     - 63.1
     - 62.4
     - 64.1
   * - conductance per node at 30 GHz (mS)
     - -5.92
     - -5.71
     - -6.03

The capacitance per node is 8 fF over the 55 fF that the core's budget gives the pair, so the margin of that budget falls from 13 fF to about 5 fF. About 46.5 fF of it is the devices' own (the same bench on the schematic), about 12 fF is wiring, of which 6.3 fF is the OUTP to OUTN coupling counted twice under differential drive, and the rest comes from the gate and source resistance, which delays the transconductance at 30 GHz.

The tank loses 3.4 mS per node in band 15. Against it, the pair gives a start-up margin of 2.1 at typical and slow from gm alone, and 1.74 at typical and 1.68 at slow from the negative conductance per node at 30 GHz, which includes gds and the resistive delay.
