..
   ----------------------------------------------------------------------
   tail_mirror.rst   datasheet of the switched PMOS tail mirror cell
   ----------------------------------------------------------------------

======================
tail_mirror datasheet
======================

---------
1  Design
---------

tail_mirror feeds the centre tap of the tank. A diode-connected sg13_lv_pmos unit takes the 100 uA reference drawn out of IBIAS, and output legs of 18, 6 and 12 units mirror it into CT, 1.8, 2.4, 3.0 and 3.6 mA by the state of the legs. The legs were 12, 3 and 7 units (1.2 to 2.2 mA) before the tail current was raised for the start-up margin of the core (vco_core datasheet, Section 12.2). The fixed leg always conducts, and the legs of I1 and I2 conduct when their enable is at VDD. Every unit is 16 um in two fingers of 8 um at L = 1 um, with the drain shared in the middle and VDD sources outside. A small NMOS passes IBIAS to the gate of a switched leg when its enable is high, and a small PMOS pulls that gate to VDD when it is low, so no switch sits in the output path. The sizes are read from schematics/tail_mirror.spice, and the state of I1 and I2 for each bank code is the one set in benches/legs.spice.

The 37 units sit in a common-centroid grid of three rows by 13 slots. The generator takes the number of slots in a row from the schematic, as the units and spares over three rows, and refuses a count that does not fill whole rows. The diode holds the centre slot, and the slots of every group have their centroid on the array centre exactly, which chrtile.place.patterns.mirror_grid finds by an exhaustive search that keeps units of one group apart. The two spare slots hold dummy units, and every row ends in a dummy finger. Every dummy has all its terminals on VDD. The earlier grid of 23 units was three rows by nine slots with four spares. The grid is shown below, top row first.

::

    XM0    XM2    XM0    XM2    XM0    XM1    XM0    XM1    XM0    XM2    XM0    XM2    dummy
    XM2    XM0    XM2    XM0    XM1    XM0    XMD    XM0    XM1    XM0    XM2    XM0    XM2
    dummy  XM2    XM0    XM2    XM0    XM1    XM0    XM1    XM0    XM2    XM0    XM2    XM0

One NWell holds the array, with an ntap ring on VDD around it and a Metal1 VDD strap under each row. The two gate switches of each leg sit beside the array: the PMOS in the same well, and the NMOS in their own ptap ring on VSS. A Metal3 bus of 2.4 um along the top edge collects CT. The router joins every unit drain to the bus in the wide class (0.8 um) and every gate, switch and port in the signal class.

The ports of the cell are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Meaning
   * - CT
     - Metal3, top bus
     - output current, to the inductor's centre tap
   * - IBIAS
     - Metal3, left edge
     - reference current drawn out of the diode, 100 uA
   * - I1, I2
     - Metal3, left edge
     - enables of the two switched legs
   * - VDD
     - Metal1, ntap ring
     - sources, NWell and dummies
   * - VSS
     - Metal1, ptap ring
     - bulk of the NMOS gate switches

--------------------
2  Layout and checks
--------------------

The layout results below come from `make layout`, `signoff run signoff/vco_core.toml` with "rc" parasitics, and the check that `make centroid` runs on this cell (`python3 -m chrtile.checks.centroid build/gds/tail_mirror.gds --top tail_mirror` with the groups and dummies that the Makefile names).

.. list-table::
   :header-rows: 1

   * - Item
     - Result
   * - Cell outline
     - 45.77 um by 37.45 um, 1714.1 um2
   * - KLayout DRC, full deck without density
     - no violation
   * - Magic and Netgen LVS
     - 10 devices and 6 ports match (the shorted dummies are dropped)
   * - Wiring capacitance (Magic, every net)
     - 175.5 fF, 540 wiring resistors
   * - Centroid offset of XMD, XM0, XM1 and XM2
     - 0 nm in x and y, against 5 nm

The router's cost on the cell, as `make layout` (`python3 -m chrtile.build`) prints it, is given in the table below. It finished in two passes, the second after ripping up the nets that blocked the first pass.

.. list-table::
   :header-rows: 1

   * - Net
     - Class
     - Length (um)
     - Vias
   * - CT
     - wide
     - 125.84
     - 3
   * - IBIAS
     - signal
     - 137.76
     - 8
   * - G1
     - signal
     - 77.90
     - 8
   * - G2
     - signal
     - 115.21
     - 13
   * - I1
     - signal
     - 9.84
     - 2
   * - I2
     - signal
     - 14.76
     - 4

---------------------
3  Output current
---------------------

benches/mirror.sp draws 100 uA out of IBIAS, holds CT at 0.5, 0.6, 0.7, 0.8 and 0.9 V and steps through the sixteen codes with I1 and I2 from the table. The post script reads each state at the first code that sets it (0, 3, 7 and 11). The currents into CT of the extracted cell, from `signoff sim signoff/vco_core.toml mirror`, are given below in uA.

.. list-table::
   :header-rows: 1

   * - I1, I2
     - Codes
     - Typical, CT 0.5 / 0.6 / 0.7 / 0.8 / 0.9 V
     - Slow
     - Fast
   * - 0, 0
     - 0 to 2
     - 1806.5 / 1796.4 / 1778.4 / 1748.8 / 1669.7
     - 1802.3 / 1792.3 / 1774.3 / 1744.6 / 1664.6
     - 1811.5 / 1801.4 / 1783.5 / 1754.5 / 1677.7
   * - 1, 0
     - 3 to 6
     - 2415.3 / 2401.8 / 2377.3 / 2337.1 / 2228.2
     - 2409.8 / 2396.3 / 2371.9 / 2331.4 / 2221.4
     - 2422.1 / 2408.5 / 2384.2 / 2344.7 / 2239.0
   * - 0, 1
     - 7 to 10
     - 3022.5 / 3005.5 / 2974.6 / 2923.4 / 2783.8
     - 3015.6 / 2998.7 / 2967.8 / 2916.3 / 2775.3
     - 3030.9 / 3013.9 / 2983.2 / 2933.0 / 2797.4
   * - 1, 1
     - 11 to 15
     - 3633.2 / 3612.7 / 3575.1 / 3512.3 / 3340.1
     - 3624.9 / 3604.4 / 3566.9 / 3503.8 / 3329.7
     - 3643.4 / 3622.8 / 3585.5 / 3523.9 / 3356.5

Every code gives the current of its state within 0.1 %, which the post script requires. From 0.6 to 0.8 V the current falls by at most 2.79 % (slow), and at 0.7 V no state lies more than 1.43 % from its width ratio times the measured reference (slow). Over the three corners the worst state's error from that ratio is at most 1.21 % at 0.5 V, 0.63 % at 0.6 V, 3.08 % at 0.8 V and 7.52 % at 0.9 V, where the legs leave saturation. In the bands bench of `signoff run signoff/vco_core.toml` on the extracted core, the mean of CT at any code lies between 0.55 and 0.76 V over the three corners. Before start-up CT sits at 0.73 to 0.84 V at code 15 in the startup_ratio bench (cross_pair datasheet, Section 3). Both benches are fed by this extracted cell, and its current at those levels is in their figures.

The same deck on the schematic at typical, as tests/test_mirror_bench.py assembles it, gives 1768.7, 2358.2, 2947.8 and 3537.3 uA at 0.7 V, and the extracted cell delivers 0.55 to 1.07 % more. The mirror bench was not run on the schematic through sign-off (`signoff sim signoff/vco_core.toml mirror --schematic`), and the schematic was not run at slow and fast.

The state currents were compared with the width ratio times the reference, (18 + 6 I1 + 12 I2) x 100 uA, on the schematic at typical (`python3 -m pytest tests/test_mirror_bench.py`). The largest error is 1.74 % against a tolerance of 5 %, and a leg of half or double its width misses by at least 7.2 %.

The same bench reads the output capacitance on CT at 60 GHz, the second harmonic that the centre tap carries, at code 15. It is 256.7, 259.6 and 253.6 fF at typical, slow and fast, against 285.3 fF on the schematic at typical. Only one extraction of this layout was run, and the spread of the figure between extractions is not known. On the earlier grid of three rows by nine slots it moved between 175.3 and 176.7 fF at typical from run to run, because Magic tied the unit drains to different taps of the CT resistor network and at 60 GHz that network's resistance shows in the capacitance. The centre tap is a virtual ground for the differential tank, so this capacitance does not enter the band.
