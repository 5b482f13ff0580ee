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

tail_mirror feeds the centre tap of the tank. A diode-connected sg13_lv_pmos unit takes the 100 uA reference drawn out of IBIAS, and output legs of 12, 3 and 7 units mirror it into CT. The fixed leg always conducts, and the legs of I1 and I2 conduct when their enable is at VDD. Every unit is 16 um in two fingers of 8 um at L = 1 um, with the drain shared in the middle and VDD sources outside. A small NMOS passes IBIAS to the gate of a switched leg when its enable is high, and a small PMOS pulls that gate to VDD when it is low, so no switch sits in the output path. The sizes are read from schematics/tail_mirror.spice, and the state of I1 and I2 for each bank code is the one set in benches/legs.spice.

The 23 units sit in a common-centroid grid of three rows by nine slots. The diode holds the centre slot, and the slots of every group have their centroid on the array centre exactly, which chrtile.place.patterns.mirror_grid finds by an exhaustive search that keeps units of one group apart. The four spare slots hold dummy units, and every row ends in a dummy finger. Every dummy has all its terminals on VDD. The grid is shown below, top row first.

::

    XM0    XM2    XM0    XM1    XM0    XM2    XM0    XM2    dummy
    dummy  XM0    XM2    XM0    XMD    XM0    XM1    XM0    dummy
    dummy  XM2    XM0    XM1    XM0    XM2    XM0    XM2    XM0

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

The layout results below come from `make layout`, `signoff run signoff/vco_core.toml` with "rc" parasitics, and `make centroid`.

.. list-table::
   :header-rows: 1

   * - Item
     - Result
   * - Cell outline
     - 34.73 um by 37.45 um, 1300.6 um2
   * - KLayout DRC, full deck without density
     - no violation
   * - Magic and Netgen LVS
     - 10 devices and 6 ports match (the shorted dummies are dropped)
   * - Wiring capacitance (Magic, every net)
     - 115.6 fF, 411 wiring resistors
   * - Centroid offset of XMD, XM0, XM1 and XM2
     - 0 nm in x and y, against 5 nm

The router's cost on the cell, from `python3 -m chrtile.build tail_mirror`, is given in the table below. It finished in two passes, the second after ripping up the nets that blocked the first pass.

.. list-table::
   :header-rows: 1

   * - Net
     - Class
     - Length (um)
     - Vias
   * - CT
     - wide
     - 85.28
     - 3
   * - IBIAS
     - signal
     - 103.73
     - 8
   * - G1
     - signal
     - 54.12
     - 6
   * - G2
     - signal
     - 72.98
     - 5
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
     - 1202.4 / 1195.8 / 1183.9 / 1164.7 / 1113.6
     - 1199.7 / 1193.0 / 1181.2 / 1161.9 / 1110.2
     - 1205.7 / 1199.1 / 1187.3 / 1168.4 / 1118.8
   * - 1, 0
     - 3 to 6
     - 1505.2 / 1496.9 / 1482.0 / 1457.7 / 1392.9
     - 1501.8 / 1493.5 / 1478.6 / 1454.1 / 1388.7
     - 1509.4 / 1501.0 / 1486.2 / 1462.4 / 1399.5
   * - 0, 1
     - 7 to 10
     - 1908.5 / 1897.9 / 1878.9 / 1847.8 / 1764.4
     - 1904.2 / 1893.6 / 1874.6 / 1843.3 / 1759.1
     - 1913.8 / 1903.2 / 1884.3 / 1853.8 / 1772.8
   * - 1, 1
     - 11 to 15
     - 2211.7 / 2199.4 / 2177.2 / 2140.8 / 2043.1
     - 2206.6 / 2194.4 / 2172.2 / 2135.7 / 2036.9
     - 2217.8 / 2205.5 / 2183.5 / 2147.8 / 2052.8

Every code gives the current of its state within 0.1 %, which the post script requires. From 0.6 to 0.8 V the current falls by at most 2.68 % (slow), and at 0.7 V no state lies more than 1.57 % from its width ratio times the measured reference (slow). Over the three corners the worst state's error from that ratio is at most 0.81 % at 0.5 V, 0.58 % at 0.6 V, 3.18 % at 0.8 V and 7.48 % at 0.9 V, where the legs leave saturation; the running core's CT stays between 0.51 and 0.69 V (doc/vco_core.rst, Section 5.6). The schematic gives 1179.1, 1473.9, 1866.9 and 2161.7 uA at 0.7 V and typical, so the extracted cell delivers 0.4 to 0.7 % more.

The state currents were compared with the width ratio times the reference, (12 + 3 I1 + 7 I2) x 100 uA, on the schematic at typical (`python3 -m pytest tests/test_mirror_bench.py`). The largest error is 1.74 % against a tolerance of 5 %, and a leg of half or double its width misses by at least 5.4 %.

The same bench reads the output capacitance on CT at 60 GHz, the second harmonic that the centre tap carries, at code 15. It is 176.7, 179.2 and 173.9 fF at typical, slow and fast, against 175.2, 177.3 and 172.8 fF on the schematic. The figure moves between extractions of the same layout: three more runs at typical (two runs of `signoff sim signoff/vco_core.toml mirror --corner typical` and the CI run) gave 175.3, 175.4 and 176.7 fF. Magic ties the unit drains to different taps of the CT resistor network from run to run, and at 60 GHz that network's resistance shows in the capacitance. The output currents are the same in every run. The centre tap is a virtual ground for the differential tank, so this capacitance does not enter the band.
