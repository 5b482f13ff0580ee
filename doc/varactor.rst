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

varactor holds the fine-tuning capacitance of the VCO core. Each tank node carries one inversion-mode sg13_lv_nmos of 2.6 um in two fingers of 1.3 um at L = 0.5 um, with its gate on the node and its source and drain on VTUNE. A higher VTUNE depletes the channel and lowers the capacitance. The sizes are read from schematics/varactor.spice.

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
     - 8.66 um by 4.98 um, 43.1 um2
   * - KLayout DRC, full deck without density
     - no violation
   * - Magic and Netgen LVS
     - 2 devices and 4 ports match
   * - Wiring capacitance (Magic, every net)
     - 4.15 fF, 21 wiring resistors
   * - Routes (router, one pass)
     - OUTP and OUTN 0 um and one via each (the gate pad lies under the port), VTUNE 5.20 um on Metal2

The first drawing contacted the strap once on each finger and took two Via1 on each diffusion column. Its extraction put 11.5 Ohm between OUTP and the gate and up to 10.2 Ohm on a VTUNE column, and the bench gave Q = 14.2 at VTUNE = 0 V at typical. The second contact row and the third Via1 row bring the gate to 5.3 Ohm and Q to 20.3, in the same run of `signoff sim signoff/vco_core.toml varactor --samples 0`.

----------------------------------
3  Capacitance and Q at 30 GHz
----------------------------------

benches/varactor.sp holds both tank nodes at 0.65 V, the centre tap level of the running core, drives them in antiphase at 30 GHz and reads the node admittance. C is Im(Y)/omega and Q is Im(Y)/Re(Y) per node. The values below are for OUTP of the extracted cell from `signoff sim signoff/vco_core.toml varactor --samples 0`. OUTN differs by at most 0.06 %.

.. list-table::
   :header-rows: 1

   * - Corner
     - C at VTUNE 0 / 0.6 / 1.2 V (fF)
     - Q at VTUNE 0 / 0.6 / 1.2 V
     - Range (fF)
   * - typical
     - 16.54 / 5.57 / 5.43
     - 20.3 / 80.2 / 82.9
     - 11.11
   * - slow
     - 15.88 / 5.50 / 5.37
     - 21.3 / 81.7 / 84.2
     - 10.51
   * - fast
     - 17.22 / 5.64 / 5.48
     - 19.4 / 78.8 / 81.8
     - 11.74

The schematic gives 15.66, 4.08 and 3.88 fF with Q of 33.8, 129.7 and 136.6 at typical (the same command with --schematic). Layout therefore adds 0.89 fF per node at VTUNE = 0 V and 1.55 fF at 1.2 V, and the range of 11.11 fF is 1.9 bank steps of 5.83 fF.

The largest capacitance was compared with the gate area times the oxide capacitance. The model's 2.2404 nm oxide gives 15.4 fF/um2 and 20.0 fF for 2.6 um by 0.5 um, and the schematic's 15.66 fF lies 22 % under it, within the 35 % that the test allows (`python3 -m pytest tests/test_varactor_bench.py`). A device of half or double the area falls outside that band.
