..
   ----------------------------------------------------------------------
   varactor.rst   datasheet of the MOS varactor cell
   ----------------------------------------------------------------------

===================
varactor datasheet
===================

---------
1  Design
---------

varactor holds the fine-tuning capacitance of the VCO core. Each tank node carries one inversion-mode sg13_lv_nmos of 2.54 um in two fingers of 1.27 um at L = 0.5 um, with its gate on the node and its source and drain on VTUNE. Step 8 scaled it from 3.7 um with the bank unit to place the band (vco_core datasheet, Section 13); the figures below that name 3.7 um are those of the earlier size. A higher VTUNE depletes the channel and lowers the capacitance. The sizes are read from schematics/varactor.spice.

Step 6 resized it from 2.6 um to 3.7 um, so that its large-signal range in the band table at typical is about 2.3 bank steps (chrtile architecture, Section 2.2). Schematic band runs at the typical and fast corners, with the pair at the 14.4 um of an intermediate sizing, gave, at 2.6, 3.4, 3.6 and 3.8 um, a range of 1.62, 2.13, 2.25 and 2.38 steps at typical and a greatest overlap ratio at fast of 1.08, 1.72, 1.88 and 2.04 (`signoff sim signoff/vco_core.toml bands --schematic --corner typical` and `--corner fast`, on scratch copies of the project that are not kept). 3.7 um lies between 3.6 and 3.8 um; its own figures are in doc/vco_core.rst, Section 5. A trial with four fingers of 0.925 um at 3.7 um, extracted and not kept, raised Q at VTUNE = 0 V only from 17.3 to 18.2 at typical and added 0.9 fF at 1.2 V, so two fingers were kept.

XVP sits left of the cell's axis and XVN is its mirror image, so both tank nodes see the same device and wiring. Every diffusion column lands on a Metal2 bar through three Via1, and the poly strap across both fingers carries two rows of four contacts under a Metal2 gate pad. One closed ptap ring tied to VSS encloses both devices. The router joins the gate pads to the tank ports as a mirrored pair and the two VTUNE bars to the VTUNE port. VTUNE is routed in the wide class, because the channel current of both varactors flows between the two bars under differential swing.

The ports of the cell are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Meaning
   * - OUTP, OUTN
     - Metal3, left and right edges
     - gates of XVP and XVN, to the tank nodes
   * - VTUNE
     - Metal2, bottom edge on the axis
     - sources and drains of both devices
   * - VSS
     - Metal1, guard ring
     - substrate

--------------------
2  Layout and checks
--------------------

The layout results below come from `make layout` and `signoff run signoff/vco_core.toml` with "rc" parasitics.

.. list-table::
   :header-rows: 1

   * - Item
     - Result
   * - Cell outline
     - 8.66 um by 5.53 um, 47.8 um2
   * - KLayout DRC, full deck without density
     - no violation
   * - Magic and Netgen LVS
     - 2 devices and 4 ports match
   * - Wiring capacitance (Magic, every net)
     - 4.16 fF, 19 wiring resistors
   * - Routes (router, one pass)
     - OUTP and OUTN 0 um and one via each (the gate pad lies under the port), VTUNE 3.12 um on Metal2

The first drawing contacted the strap once on each finger and took two Via1 on each diffusion column. Its extraction put 11.5 Ohm between OUTP and the gate and up to 10.2 Ohm on a VTUNE column, and the bench gave Q = 14.2 at VTUNE = 0 V at typical. The second contact row and the third Via1 row brought the gate to 5.3 Ohm and Q to 20.3 at 2.6 um, in the same run of `signoff sim signoff/vco_core.toml varactor --samples 0`. At 3.7 um the same drawing gives Q = 17.3.

----------------------------------
3  Capacitance and Q at 30 GHz
----------------------------------

benches/varactor.sp holds both tank nodes at 0.65 V, the centre tap level of the running core, drives them in antiphase at 30 GHz and reads the node admittance. C is Im(Y)/omega and Q is Im(Y)/Re(Y) per node. The values below are for OUTP of the extracted cell from `signoff sim signoff/vco_core.toml varactor`. OUTN differs by at most 0.29 % (mismatch_pct).

.. list-table::
   :header-rows: 1

   * - Corner
     - C at VTUNE 0 / 0.6 / 1.2 V (fF)
     - Q at VTUNE 0 / 0.6 / 1.2 V
     - Range (fF)
   * - typical
     - 22.62 / 7.05 / 6.85
     - 17.3 / 65.4 / 67.5
     - 15.78
   * - slow
     - 21.70 / 6.95 / 6.76
     - 18.1 / 66.6 / 68.6
     - 14.94
   * - fast
     - 23.57 / 7.15 / 6.92
     - 16.6 / 64.3 / 66.6
     - 16.65

The schematic gives 22.23, 5.78 and 5.49 fF with Q of 33.9, 130.3 and 137.2 at typical (the same command with --schematic). Layout therefore adds 0.38 fF per node at VTUNE = 0 V and 1.35 fF at 1.2 V. The range of 15.78 fF is 2.6 steps of the unit-cell bank's schematic (6.15 fF) in the small-signal sense; the band table shows about 2.3 (doc/vco_core.rst, Section 4).

The largest capacitance was compared with the gate area times the oxide capacitance. The model's 2.2404 nm oxide gives 15.4 fF/um2 and 28.5 fF for 3.7 um by 0.5 um, and the schematic's 22.23 fF lies 22 % under it, within the 35 % that the test allows (`python3 -m pytest tests/test_varactor_bench.py`). A device of half or double the area falls outside that band.
