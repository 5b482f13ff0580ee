..
   ----------------------------------------------------------------------
   pair_varactor_rebalance.rst   attempt 3 on the band coverage, pair and varactor
   ----------------------------------------------------------------------

====================================================
Band coverage attempt 3, pair and varactor rebalance
====================================================

---------
1  Design
---------

Step 6 kept the unit-cell bank of attempt 2 as drawn (c_ratio 1.354, unit ratio 1.366 at typical) and rebalanced the other parts of the tank around it. The start-up rule of chrtile architecture, Section 2.4, was written as a bench so that the pair could be set from extracted cells instead of the plan's estimate. The pair was then set to the least width that meets the rule, its OUTP and OUTN tracks were moved apart, and the varactor was resized for a larger large-signal range.

The start-up bench, benches/startup_ratio.sp, holds the pair and the tank on one centre tap, which the extracted tail_mirror feeds with the legs of code 15. The pair and the tank (the lumped inductor, the extracted cap_bank at code 15 and the extracted varactor at VTUNE = 0 V) are each driven from the tap through their own zero-volt sources, from 20 to 40 GHz in 25 MHz steps. The post script chrtile.benches.startup_ratio takes the band 15 resonance where the summed susceptance of tank and pair rises through zero, the tank's conductance there and the pair's negative conductance at 30 GHz, and prints their ratio as startup_ratio. `python3 -m chrtile.benches.startup_ratio --judge FOLDER` fails a least ratio under 1.5 over the three corners, and CI runs both through `make startup-ratio`.

The sizes that step 6 set are given in the table below (vco_core datasheet, Section 1, cross_pair datasheet, Section 1, and varactor datasheet, Section 1).

.. list-table::
   :header-rows: 1

   * - Part
     - Before step 6
     - After step 6
   * - cross_pair devices
     - 15 um
     - 15.2 um in 8 fingers of 1.9 um, L = 0.13 um
   * - space between the pair's OUTP and OUTN tracks
     - 0.3 um
     - 0.8 um
   * - varactor, one sg13_lv_nmos a node
     - 2.6 um
     - 3.7 um in 2 fingers of 1.85 um, L = 0.5 um
   * - cap_bank
     - unit-cell bank of attempt 2
     - unchanged

The same step moved the mirror bench to CT levels of 0.5 to 0.9 V and checked the I1 and I2 table again at three corners with the new pair and varactor. benches/legs.spice was left unchanged (vco_core datasheet, Section 5.6).

The attempt was built in the commits listed below.

.. list-table::
   :header-rows: 1

   * - Commit
     - Content
   * - 4fb8d2f
     - step 6, the start-up rule bench and judge, the pair at 15.2 um with its tracks 0.8 um apart, the varactor at 3.7 um, the mirror bench over CT 0.5 to 0.9 V, budget attempt 3
   * - b486097
     - mirror post test, the nominal ratio error taken as the worst state's at CT 0.7 V
   * - 9d7760c
     - start-up rule documents, band 15 moved down by the extracted cells' 40 fF
   * - 7e8c908
     - start-up test, the pair's gm taken from the pair_op probe run

----------
2  Figures
----------

The figures are those recorded at the time, each with the run that its record names. None was run again for this record.

2.1  Start-up rule
==================

The start-up rule on the extracted cells with the pair of 15.2 um and the varactor of 3.7 um is given in the table below, from `make startup-ratio` (vco_core datasheet, Section 5.5).

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - current a device (mA)
     - 1.082
     - 1.068
     - 1.093
   * - band 15 resonance (GHz)
     - 26.84
     - 26.06
     - 27.68
   * - pair, negative conductance per node at 30 GHz (mS)
     - 6.00
     - 5.80
     - 6.14
   * - tank loss per node in band 15 (mS)
     - 3.56
     - 3.84
     - 3.31
   * - startup_ratio
     - 1.685
     - 1.509
     - 1.852

The width was searched on scratch builds with `signoff sim signoff/vco_core.toml startup_ratio --corner slow`, which were not kept. The schematic series swaps the schematic pair, in 8 fingers at every width, into the extracted run. The startup_ratio at slow is given in the table below (vco_core datasheet, Section 5.5).

.. list-table::
   :header-rows: 1

   * - Pair width (um)
     - Schematic pair, 2.6 um varactor
     - Extracted pair, 2.6 um varactor
     - Extracted pair, 3.7 um varactor
   * - 10
     - 1.30
     -
     -
   * - 12
     - 1.45
     -
     -
   * - 13
     - 1.52
     -
     -
   * - 14
     - 1.58
     - 1.486
     -
   * - 14.2
     -
     - 1.495
     -
   * - 14.4
     -
     - 1.505
     - 1.472
   * - 14.8
     -
     -
     - 1.491
   * - 15
     - 1.64
     - 1.533
     - 1.4999
   * - 15.2
     -
     -
     - 1.509

The schematic alone would allow 13 um, against the plan's expectation of about 10 um. The extracted pair gives about 6 % less, because its wiring lowers its conductance at 30 GHz and its 15.8 fF move band 15 down, where the inductor's Q is lower. The larger varactor adds about 0.08 mS of loss at slow, which moved the least width from 14.4 um to 15.2 um.

2.2  Pair wiring
================

With the OUTP and OUTN tracks 0.8 um apart instead of 0.3 um, the extracted pair at 15 um showed the wiring given in the table below (cross_pair datasheet, Section 1). The differential wiring is the wiring to VSS plus twice the coupling.

.. list-table::
   :header-rows: 1

   * - Wiring at 15 um (fF)
     - Tracks 0.3 um apart
     - Tracks 0.8 um apart
   * - OUTP to OUTN coupling
     - 4.32
     - 3.40
   * - to VSS
     - 6.51
     - 6.92
   * - seen in differential mode
     - 15.15
     - 13.72

At 15.2 um the extracted pair holds 62.90 fF per node at typical, against 47.10 fF on its schematic, and gives -6.52 mS per node at 30 GHz (`signoff sim signoff/vco_core.toml pair_op` and the same with --schematic, cross_pair datasheet, Section 3). Before step 6 it held 63.7 fF. The target of chrtile architecture, Section 2.4, was 42 fF per node, for a pair of about 10 um.

2.3  Varactor
=============

The varactor was sized on schematic band runs at typical and fast, with the pair at the 14.4 um of an intermediate sizing, using `signoff sim signoff/vco_core.toml bands --schematic --corner typical` and `--corner fast` on scratch copies that were not kept. The large-signal range at typical and the greatest overlap ratio at fast are given in the table below (varactor datasheet, Section 1). Before the resize, the step 5 band table put the 2.6 um varactor at 1.6 and 1.7 steps (vco_core datasheet of commit 0c4f3d5, Section 4).

.. list-table::
   :header-rows: 1

   * - Varactor width (um)
     - Range at typical (steps)
     - Greatest overlap ratio at fast
   * - 2.6
     - 1.62
     - 1.08
   * - 3.4
     - 2.13
     - 1.72
   * - 3.6
     - 2.25
     - 1.88
   * - 3.8
     - 2.38
     - 2.04

3.7 um lies between 3.6 and 3.8 um. The extracted cell at 3.7 um gives 22.62 fF per node at VTUNE = 0 V and 6.85 fF at 1.2 V at typical, with Q of 17.3 and 67.5 (`signoff sim signoff/vco_core.toml varactor`, varactor datasheet, Section 3). In the band table of the core's schematic the range is 2.28, 1.92 and 2.79 steps at typical, slow and fast, and the greatest overlap ratio 1.382, 0.992 and 1.934 (vco_core datasheet, Sections 4 and 5.3).

2.4  Band and budget
====================

The core's schematic with the pair of 15.2 um and the varactor of 3.7 um gives 28.699 to 35.608 GHz at typical (`signoff run signoff/vco_core.toml`, vco_core datasheet, Sections 5.2 and 5.3). The schematic carries none of the layout's capacitance, and it already fails bands_low, by 0.24 GHz.

The budget adds to those ends the extracted share of each cell at typical: the pair 15.80 fF, the bank 48.54 fF at the top and 24.18 fF at the bottom, the varactor 1.35 and 0.38 fF, and an allowance of 10.0 fF for the tank wiring between the cells. The cases of the budget and the ratios that the design ends need are given in the table below (vco_core datasheet, Section 6, which names `python3 -m chrtile.sizing.budget` as the command that prints every case).

.. list-table::
   :header-rows: 1

   * - Case
     - Band at typical (GHz)
     - Capacitance ratio
   * - step 5, pair of 15 um, varactor of 2.6 um
     - 26.79 to 30.40
     - 1.287
   * - step 6, pair of 15.2 um, varactor of 3.7 um
     - 26.62 to 30.37
     - 1.301
   * - step 6 with the pair at 42 fF per node and 6 fF of tank wiring
     - 27.59 to 31.83
     - 1.331
   * - bank and varactor alone, no fixed capacitance (hand arithmetic)
     -
     - 1.421
   * - design ends of a prediction from cell shares
     - 28.2 to 33.9
     - 1.445 needed
   * - design ends of the extracted core
     - 28.37 to 33.72
     - 1.413 needed

The prediction of step 6 runs from 361.01 fF per node at the bottom to 277.48 fF at the top. The top misses the 33.9 GHz end by 54.84 fF per node and the bottom lies 39.26 fF past the 28.2 GHz end. The rebalance gained 0.014 in ratio over step 5. The difference between the ends is 83.5 fF per node, against the 99.1 fF that 28.2 to 33.9 GHz need and the 92.9 fF of 28.37 to 33.72 GHz, and a trim added to both ends keeps that difference. The specified ends themselves need 1.3955 with no margin (chrtile architecture, Section 2.2).

-----------------------------------------------------
3  Why it fell short and where the band is placed
-----------------------------------------------------

The rebalance could not make up for the bank. The start-up rule, measured on extracted cells, holds the pair at 15.2 um and 62.90 fF per node, and even the planned 42 fF pair would give only 1.331. With no fixed capacitance at all, the bank and the varactor give (259.76 + 22.62) / (191.85 + 6.84) = 1.421 at typical, under the 1.445 of the design ends. The larger varactor adds range, but the overlap_ratio row limits its size (chrtile architecture, Section 2.2). What limits the band is the bank's switched ratio (c_ratio 1.354, unit ratio 1.366), as the design review table, DR-16, concludes after three attempts.

Both coverage rows need a unit ratio of at least 1.48 at typical after extraction (chrtile architecture, Section 2.3), and the kept unit gives 1.366. The band therefore cannot be centred on the specified ends. It is placed to hold bands_low (at most 28.46 GHz at typical), and bands_high (at least 33.62 GHz) stands in the locked limits as out of reach, measured and printed by every run, with this record and the records of attempts 1 and 2 (chrtile architecture, Section 2.2). No limit changes.

A fourth attempt, if one is made after the core is signed off, starts from the unit's Cp split and series resistance (chrtile architecture, Section 2.3). The extracted unit keeps 45 % of the switch's own (r - 1) Q, and a unit ratio of 1.48 needs about 53 %. The direction named there is buses and TopVia2 arrays that carry each unit's current with under 1 Ohm, and node wiring to AC ground under 2 fF. If a later bank reaches a unit ratio of 1.48 or more, the out-of-reach record is taken back and the band is centred again.
