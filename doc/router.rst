..
   ----------------------------------------------------------------------
   router.rst   the grid router of chrtile
   ----------------------------------------------------------------------

================
chrtile router
================

---------
1  Design
---------

chrtile.route wires a placed cell. A generator draws its devices, rings and device-level metal, and hands the router a Placement: the terminals of each net (pieces of drawn metal that must be joined), a net class for each net, the routing area, and for a cell with a mirror axis the pairs of nets that must be mirror images. Every other piece of metal in the flattened cell is an obstacle, and a piece that touches a terminal belongs to that terminal's net. The router draws into the cell only when every net is routed.

A net class sets the wire width, the spacing and the metals a net may use. Each class is checked against the kit's rules by name when the router is built, so a width under M1.a or Mn.a, a spacing under M1.b or Mn.b, or a wide line with less than M1.e or Mn.e beside it is refused with the class and the rule named. The classes of the SG13G2 cells are given in the table below.

.. list-table::
   :header-rows: 1

   * - Class
     - Width (um)
     - Space (um)
     - Metals
     - Track pitch (um)
     - Nets
   * - signal
     - 0.20
     - 0.21
     - Metal1 to Metal3
     - 0.41
     - gates, enables, IBIAS
   * - wide
     - 0.80
     - 0.24
     - Metal2 to Metal4
     - 1.04
     - tank nodes, VTUNE, the mirror output CT

Each class has its own grid of tracks at its pitch, width plus spacing, with the cell's axis on a track. Metal1, Metal3 and Metal5 run vertically and Metal2 and Metal4 horizontally. A via joins two metals at a grid node, with square pads sized for the cut enclosure and the area rules (M1.d, Mn.d) and as many cuts as the width takes, at most three by three. A node, a pad or a segment is free for a net when no metal of another net comes closer than the class spacing, or the wide spacing beside a line wider than 0.3 um on Metal1 or 0.39 um above it. Because blocking is worked out from the real shapes, classes of different width route side by side.

Nets are routed one at a time, pairs first and then by their extent, shortest first. Each net grows a tree from its first terminal. A* search joins the nearest terminal not yet reached, with a step of one pitch along a metal's direction, three pitches against it, and four pitches for a via. A terminal is reached at a grid node inside it, or at a node within one pitch through a short patch of the terminal's own metal. When a pass leaves nets open, each open net is routed again with other nets' wires allowed at a high cost, the nets whose wires that route crosses are ripped up, and the open nets go first in the next pass. After at most 20 passes the router stops. A net that cannot be routed even with every other route removed stops it at once.

The second net of a pair is never searched. Its partner is routed with every node checked for both nets, its own and its mirror image, and left of the axis, and the second net is drawn as the mirror image. Length and via count are therefore equal by construction, and the tests compare the drawn shapes.

After the last pass, gaps and notches narrower than the space rule between shapes of one net are filled with a closing of square corners, which keeps every edge on the 5 nm grid. A final check then measures every route against every other net with the kit's space and wide-line rules and stops on any fault. The cell's own sign-off DRC and LVS remain the proof that its routes are correct.

------------
2  Failures
------------

A failure raises RouteError with the net named, and the cell is not written. The messages are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Case
     - Message
   * - terminal with no free node within one pitch
     - net N: terminal on LAYER at (box) has no free grid node within one pitch (target blocked)
   * - no path even with every other route removed
     - no legal path for net N, even with every other route removed
   * - open after the last pass
     - could not route N, M in 20 passes
   * - class grid with no track in the area
     - net N: the grid of class C holds no track in the routing area
   * - terminal outside the area
     - net N: terminal on LAYER at (box) lies outside the routing area
   * - one piece of metal on two nets' terminals
     - terminals of A and B touch one piece of LAYER at (x, y)
   * - pair terminals that are not mirror images
     - pair P/N: the terminals are not mirror images about the axis

tests/test_router.py holds each of these cases, the class refusals, a pair checked shape by shape after mirroring, a rip-up case that needs two passes, the same case refused with one pass, and a failure that leaves the cell untouched.

-------------------------
3  Cost on the SG13G2 cells
-------------------------

`python3 -m chrtile.build` prints what the router spent on each routed cell. The varactor routed in one pass. Its pair OUTP and OUTN takes 0 um and one via on each side, because each gate pad lies under its port, and VTUNE takes 5.20 um with no via. The tail mirror needed two passes, and its six nets, listed in its datasheet, take 340.7 um and 28 vias in all.
