..
   ----------------------------------------------------------------------
   peer_sg13_dev.rst   drawn NMOS against the SG13_dev PCell
   ----------------------------------------------------------------------

==========================================
sg13_lv_nmos against the SG13_dev PCell
==========================================

---------
1  Design
---------

chrtile draws its own sg13_lv_nmos as one Activ row of fingers with shared diffusion, sources on the outer columns. The end diffusion is 0.34 um (Cnt.c + Cnt.a + Cnt.f) and the diffusion between two gates is 0.38 um (Cnt.a + 2 Cnt.f). A GatPoly strap above the row contacts every gate, a Metal1 bus below the row joins the sources, and a Metal2 bus over the row joins the drains through Via1. Optional dummy fingers at both ends are tied to the source.

The peer is the nmos PCell of the kit's SG13_dev library, drawn by KLayout with the same total width, length and finger count. The comparison measures both cells in the same way and is the project's own measurement. It is separate from sign-off LVS.

---------
2  Method
---------

Both cells are read from GDS and flattened, and the transistors are found with the MOS3 device extractor of klayout.db. The gate is Activ AND GatPoly outside NWell, and the source and drain are Activ NOT GatPoly outside pSD and NWell. Nets are traced through Cont, the metals and the vias. A transistor whose source and drain are on one net is counted as a dummy and left out of W, L, ng and the diffusion figures, though its Activ still counts in the outline. Source and drain are told apart by net, with the net of the leftmost diffusion taken as source and the roles alternating across the fingers. The extractor splits a diffusion shared by several gates evenly among them, so the source and drain figures are the sums over the fingers of each terminal's share.

The figures are defined in Table 1. A figure passes when max(ours/PCell, PCell/ours) - 1 is within its limit, so a factor of 2 fails in either direction. The widest limits go to the diffusion figures, because they depend on drawing conventions that may differ between the two cells.

.. list-table:: Table 1. Figures and limits
   :header-rows: 1
   :widths: 16 60 12

   * - Figure
     - Definition
     - Limit
   * - W
     - Sum of the extracted finger widths (um)
     - 1 %
   * - L
     - Mean extracted finger length (um); unequal lengths are an error
     - 1 %
   * - ng
     - Number of fingers
     - exact
   * - AS, AD
     - Source and drain area (um\ :sup:`2`)
     - 25 %
   * - PS, PD
     - Source and drain perimeter, including the edges along the gates (um)
     - 25 %
   * - Outline
     - Bounding box of Activ (um\ :sup:`2`)
     - 25 %
   * - Footprint
     - Bounding box of Activ, GatPoly, Cont, Metal1, Via1 and Metal2 (um\ :sup:`2`)
     - not judged

----------
3  Results
----------

Table 2 gives the comparison made by ``python3 -m chrtile.checks.peer``, run from the repository root with the KLayout 0.30.8 executable drawing the PCells, the klayout 0.30.12 Python module measuring, and the ihp-sg13g2 PDK. The run takes about 5 s and all four sets pass. For both cells, the extracted W, L and ng equal the requested values (ratio 1.000). Each entry reads ours / PCell, then the ratio.

.. list-table:: Table 2. Drawn sg13_lv_nmos against the SG13_dev nmos PCell
   :header-rows: 1
   :widths: 7 7 5 14 14 14 14 14 14

   * - W (um)
     - L (um)
     - ng
     - AS (um\ :sup:`2`)
     - AD (um\ :sup:`2`)
     - PS (um)
     - PD (um)
     - Outline (um\ :sup:`2`)
     - Footprint (um\ :sup:`2`)
   * - 3.75
     - 0.13
     - 2
     - 1.2750 / 1.2750, 1.000
     - 0.7125 / 0.7125, 1.000
     - 8.860 / 8.860, 1.000
     - 4.510 / 4.510, 1.000
     - 2.475 / 2.475, 1.000
     - 4.118 / 2.950, 1.396
   * - 15
     - 0.13
     - 8
     - 3.4125 / 3.4125, 1.000
     - 2.8500 / 2.8500, 1.000
     - 22.39 / 22.39, 1.000
     - 18.04 / 18.04, 1.000
     - 8.213 / 8.213, 1.000
     - 13.67 / 9.789, 1.396
   * - 10
     - 0.5
     - 4
     - 2.6500 / 2.6500, 1.000
     - 1.9000 / 1.9000, 1.000
     - 17.12 / 17.12, 1.000
     - 11.52 / 11.52, 1.000
     - 9.550 / 9.550, 1.000
     - 14.33 / 10.93, 1.311
   * - 1.5
     - 1.0
     - 3
     - 0.3600 / 0.3600, 1.000
     - 0.3600 / 0.3600, 1.000
     - 3.440 / 3.440, 1.000
     - 3.440 / 3.440, 1.000
     - 2.220 / 2.220, 1.000
     - 7.637 / 3.818, 2.000

For the first set, the PCell figures agree with a hand calculation: AS is 2 x 0.34 um x 1.875 um = 1.275 um\ :sup:`2`, AD is 0.38 um x 1.875 um = 0.7125 um\ :sup:`2` and the outline is 1.32 um x 1.875 um = 2.475 um\ :sup:`2`.

--------------------------
4  Differing conventions
--------------------------

The Activ and GatPoly of the fingers are the same in both cells, which is why every judged figure has a ratio of exactly 1. The cells differ above the diffusion:

* Our Metal1 stripes are 0.21 um wide, to land Via1 (V1.a + 2 V1.c). The drain stripes end 0.05 um past the outer contacts and the source stripes run down to the bus. The PCell's stripes are 0.16 um wide, as wide as the contact, and run the full finger width.
* Our contact columns are centred on a 5 nm step, so the outer contacts sit 0.075 to 0.08 um from the Activ edge against 0.07 um in the PCell. The number of contacts per column is the same in all four sets.
* Our cell contacts the gates through a GatPoly strap and joins the sources and drains on Metal1 and Metal2. The PCell leaves the gate and all terminals unconnected. These buses make up the footprint ratio of 1.3 to 2.0, which is largest for narrow fingers.
* The PCell marks each gate on HeatTrans (51/0) and draws Metal1 and GatPoly pin shapes. Our cell draws neither.
* With dummies, the source column beyond each outer finger is shared with a dummy gate, so half of it goes to the dummy and is left out of AS and PS, as are the outermost columns that touch only dummies. The PCell has no dummies, so the comparison is made without them.
