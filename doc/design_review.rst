..
   ----------------------------------------------------------------------
   design_review.rst   design review findings of the VCO core
   ----------------------------------------------------------------------

======================
VCO core design review
======================

---------
1  Design
---------

The design is the 30 GHz switched-capacitor LC VCO core of chrtile on SG13G2 at 1.2 V. A cross-coupled sg13_lv_nmos pair with its sources on VSS drives the tank, and a PMOS current mirror feeds the centre tap from above, so the core is top-biased. The tank holds a MOS varactor for fine tuning and four binary-weighted switched banks of cap_cmim capacitors for coarse tuning. The inductor is a lumped model of 198 pH with Q of 30 at 30 GHz, which each bench attaches to the tank nodes.

The review worked concrete failing cases against the specification and against the first version of the plan. It did so by reading, by recomputing and by running short schematic-level ngspice decks, and the simulated figures in Table 1 come from those decks. The findings are listed in Design review of the chrtile plan, Section 2, and every fix is carried in chrtile architecture. The same review recomputed the frequency table, the switch resistance and junction capacitance, bank_q at every corner, the Leeson arithmetic and the power estimate (Section 3 of that document), and found them sound.

-----------
2  Findings
-----------

The findings, their fixes and the test or run that holds each fix are given in Table 1. Each item names the step that built it, and an item that is not built yet names the later step that will build it.

.. list-table:: Table 1. Findings of the design review
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - A pair sized for 10 mS at 1.25 mA needs about 30 um and adds 90 fF per node against the 30 fF planned. Band 0 then tops out near 31 GHz, below the specification's bands_high limit of 33.62 GHz.
     - high
     - The pair devices are about 15 um wide (gm 7.5 mS, start-up margin about 2 at typical and slow). The budget is rebuilt from a simulated 3 fF per um, for a design range of 28.2 to 33.9 GHz and a varactor range of 2 steps.
     - benches/pair_op.sp reports gm and capacitance per node of the extracted cross_pair at three corners (step 1). With "rc" extraction, `signoff sim signoff/vco_core.toml pair_op` gave 63.7 fF per node and gm of 7.3 mS at typical, so the pair is 8.7 fF over its 55 fF share. In step 3 the core's schematic with every block gave 31.11 to 39.17 GHz at typical (`signoff sim signoff/vco_core.toml bands --schematic --samples 0`). The budget rebuilt from extracted shares (doc/vco_core.rst, Section 6) predicts 28.00 to 31.74 GHz after layout. The top misses the 33.9 GHz design end by 31.4 fF per node, most of it from the bank (DR-16), so the bands_high row stays pending.
   * - DR-2
     - The corner frequency fc in equation 1 was the pair device's drain-noise corner, assumed to be 0.5 MHz. Simulated, it is 20 to 35 MHz, which gives -94 to -97 dBc/Hz and fails the specification's phase_noise limit of -100 dBc/Hz.
     - high
     - fc is the 1/f^3 corner of the phase noise. It is derived from the device corner scaled by (Gamma_dc / Gamma_rms)^2 or from the pushing gain and the mirror's flicker noise, stated in the datasheet and checked once by hand.
     - The noise bench and a test of the fc derivation against a hand calculation. Not built yet (benches step).
   * - DR-3
     - In a 4 by 4 grid the centre falls on a slot corner, so a lone LSB unit lies half a pitch (about 2 um) off against the 5 nm tolerance. Every binary array fails the centroid check.
     - high
     - Each side of the bank uses a 3 by 5 grid with the LSB in the centre slot and seven point-symmetric pairs for bits 1 to 3, inside a ring of dummies.
     - The centroid check in tests/test_centroid.py, on cross_pair in step 1. On cap_bank (`make centroid` and tests/test_cap_bank.py) every bit of both grids lies 0 nm from its array centre, one bit-3 unit moved by 45 nm fails the check and one moved by 40 nm sits on the limit. The cap_array of the primitive set is not built yet.
   * - DR-4
     - Removing one MSB unit shrinks the step from code 7 to code 8 to about 0.2 step. That widens the overlap and leaves the least overlap unchanged, and monotonic (about 70 MHz) and bands_low also pass, so the fault is never caught.
     - high
     - A new binding row, overlap_ratio, bounds the greatest ratio of overlap to step at 3 (nominal 1), and the fault names spec:overlap_ratio.
     - The figure greatest_overlap_ratio is printed by chrtile.benches.bands from benches/bands.sp (step 3), with the step taken as the mean fall at the two VTUNE ends. tests/test_bands_post.py picks the greatest ratio in both input orders, and cases just under and over 3. At schematic level it is 0.947, 0.617 and 1.406 at typical, slow and fast. The msb_unit_removed fault is not built yet (step 9). On the extracted core at step 7 the figure is 2.8999 at fast.
   * - DR-5
     - With the centre tap on VDD the tank nodes sit at 1.2 V and peak at 1.69 V in band 15 and 1.87 V in band 0. The varactor oxide and the drain-to-bulk junctions see more than the 1.6 V that the kit's thin-oxide models allow, and sign-off did not judge device voltages.
     - high
     - The core is top-biased. A PMOS mirror feeds the centre tap, the pair's sources sit on VSS and the tank settles near 0.7 V. The new binding row device_voltage holds the largest terminal-pair voltage to the specification's limit of 1.6 V.
     - The top-biased topology, with the pair's sources on VSS in the cross_pair schematic (step 1). In step 3 the figure max_device_v covers every terminal pair of every device in the simulated netlist. At schematic level it is 1.459, 1.463 and 1.448 V at typical, slow and fast, set by the drain and gate of the bank's off bit-2 switch at code 11, whose nodes sit at 1.2 V plus the swing that the unit capacitors pass. A trial with 2.2 mA at every code put the pair's drain-gate voltage at 1.587 V, and the I1 and I2 table keeps codes 0 to 6 at 1.2 and 1.5 mA. The row stays pending until the core is extracted.
   * - DR-6
     - With the inductor inside vco_core, sign-off simulates the project's own extraction, which must match the schematic. Under msb_switch_open it cannot, so spec:monotonic errors instead of failing, and an error is no catch.
     - high
     - vco_core holds no inductor and is extracted by Magic. The benches attach the lumped inductor model, and the whole layout with the inductor is the separate cell vco with its own extraction.
     - vco_core without an inductor, extracted by Magic, laid out in step 7 (vco_core datasheet, Section 7). The faults msb_switch_open_bands and msb_unit_removed are not built yet (step 9).
   * - DR-7
     - A bare patch leaves the copy's GDS and netlists as they were built before the patch, so none of the layout faults changes what sign-off reads.
     - high
     - Every fault entry has a build step that reruns the generator.
     - Every fault entry, each with its build step. Not built yet (step 9).
   * - DR-8
     - 33 runs of 16 transients at the stated 8 s cap take 70 core minutes for bands alone and about 112 in all, or 56 minutes on 2 cores with perfect packing.
     - high
     - The budget assumes 3 s for one extracted transient with a 0.5 ps step and costs the five fault entries and the pytest sign-off calls, 79 core minutes in all. A benchmark script measures and records the times, and no test is timed.
     - The benchmark of one extracted bands transient and of the CI run. Not built yet (benches step). The CI time of step 1 is recorded in the closing note of step 1.
   * - DR-9
     - The check required a ring around each transistor group. Deleting only the outer ring leaves the inner rings in place, so guard_ring_deleted passes.
     - medium
     - A block declares every ring it plans, and the check requires each of them, the outer ring included.
     - The geometric check, which requires every declared guard ring, and the fault guard_ring_deleted. Not built yet (step 9). Each cell returns the rings it draws, and tests/test_rings.py requires each declared ring closed on Activ and Metal1 around its inner box, and sees a ring with one side cut as open. Step 4 adds the rings of two cells: varactor, one ptap ring on VSS around both varactors, and tail_mirror, an ntap ring on VDD around the PMOS array and a ptap ring on VSS around the two NMOS gate switches. Step 7 declares the core's seven rings, its outer ring among them (vco_core datasheet, Section 7.1), and tests/test_rings.py requires each closed. The geometric check of the GDS and the fault guard_ring_deleted are not built yet (step 9).
   * - DR-10
     - msb_switch_open must fail both LVS and the monotonic row, but one fault entry names one check.
     - low
     - Two entries carry the same patch, msb_switch_open_lvs and msb_switch_open_bands.
     - The two fault entries msb_switch_open_lvs and msb_switch_open_bands. Not built yet (step 9).
   * - DR-11
     - With the centre tap on the 1.8 V supply, the nfet_01v8 drains sit at their 1.8 V rating at rest, before any swing.
     - medium
     - The SKY130 port reuses the top-biased core of DR-5.
     - The top-biased core on SKY130. Not built yet (SKY130 step).
   * - DR-12
     - In a schematic-level transient, code 15 read 81 MHz low at a 1 ps step, 19 MHz low at 0.5 ps and 2 MHz low at 0.2 ps. A coarse step would eat the coverage margin.
     - medium
     - The transient step is at most 0.5 ps. The error nearly cancels in the step and overlap figures, and it is stated in the datasheet.
     - benches/bands.sp runs at a step of at most 0.5 ps (step 3). At schematic level with the unit-cell bank, code 15 at VTUNE = 0 V reads 29.005 GHz at 0.5 ps and 29.022 GHz at 0.2 ps, 17 MHz low (`python3 -m pytest -s tests/test_bands_second_method.py`). The same comparison on the extracted core is not made yet.

-----------------------------
3  Cases from a second review
-----------------------------

A second reading of the plan found the three cases in Table 2. The frequencies of case 1 come from hand arithmetic on the frequency plan, and case 2 was simulated on cross_pair. Cases 1 and 3 are held open by the pending items named in their rows.

.. list-table:: Table 2. Cases from a second review
   :header-rows: 1
   :widths: 5 33 8 30 24

   * - No.
     - Case
     - Severity
     - Planned handling
     - State
   * - 1
     - Tank feed wiring inductance. The 198 pH model is attached at the OUTP and OUTN ports, but the tank current runs on through the vco_core wiring to the bank, varactor and pair, and Magic extracts no inductance. About 5 pH per side moves the 33.9 GHz design point to about 33.07 GHz, below the specification's bands_high limit of 33.62 GHz.
     - high
     - The 198 pH is defined as the whole loop up to the bank and pair. The feed inductance is estimated from the layout and the CPW arms are shortened by that amount, and both are stated in the datasheet.
     - The feed inductance of the laid-out core is estimated from its drawn tank routes by the resonance of the route network, 31.06 pH per side at the bottom of the band (code 15, VTUNE 0 V) and 31.87 pH at the top, checked within 0.5 % by `make feed` (vco_core datasheet, Section 10, A-1 in Table 6 and DR-24 in Table 7). Step 7's 40.4 pH weighted the paths by capacitance share. The arms are not drawn yet. Held by unbuilt:vco_core:cell/cpw_inductor and unbuilt:vco_core:cell/vco.
   * - 2
     - Monte Carlo reset. In the bands bench, a reset that re-evaluates the random functions would give each code its own mismatch draw, so a sample would not be one chip.
     - medium
     - The sign-off command writes the sample's seed as an option into the netlist, so every reset draws the same mismatch again. The bands bench will also check that the mismatch value of one device is identical at all sixteen codes.
     - Handled by the sign-off command, and checked by the bands bench from step 3: benches/bands.sp prints IBIAS at the operating point of each code, which depends on the mirror diode's mismatch and on no code, and chrtile.benches.bands fails a run in which it spreads by more than 100 uV (ngspice itself spreads it by up to 5 uV). benches/mc_reset.sp holds cross_pair at 0.77 V and steps a parameter through 16 alterparam and reset cycles. Under `signoff sim signoff/vco_core.toml mc_reset --samples 3`, the XM1 current was 1237.9, 1210.4 and 1229.5 uA in the three samples, and it moved by 0 nA over the 16 cycles of each. The generated deck of sample 1, run in plain ngspice with its seed option deleted, moved by 63 to 78 uA over the same cycles, so the case is real without the option.
   * - 3
     - Current-leg setting per code. I1 and I2 have no table per code, so the rows could pass at different settings of the switched legs.
     - medium
     - One table of I1 and I2 per code is used by every bench and by the Verilog-A band table, and the datasheet states it as the permitted setting.
     - The table is benches/legs.spice (step 3), which sign-off adds to every bench. tests/test_legs.py refuses a bench that sets I1 or I2 other than through the table, and chrtile.benches.bands refuses a run whose applied I1 and I2 differ from it. The Verilog-A band model and the core's full datasheet are not built yet. Held by unbuilt:vco_core:cell/tail_mirror, unbuilt:vco_core:view/veriloga and unbuilt:vco_core:doc/datasheet.

------------------------------
4  Cases from the bank layout
------------------------------

The extraction of cap_bank found the case in Table 3. Its figures come from `signoff run signoff/vco_core.toml` on the "rc" extraction at typical, and the band edge from hand arithmetic on the budget of chrtile architecture, Section 2.4.

.. list-table:: Table 3. Cases from the bank layout
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Planned handling
     - State
   * - DR-16
     - The extracted bank holds 168.1 fF per node with every bit off, against 108 fF in the budget, and switches 61.5 fF against 87.5 fF. With the other shares of the budget (varactor 6 fF, extracted pair 63.7 fF, mirror 10 fF, inductor 10 fF, wiring 20 fF) the top of the band holds 277.8 fF per node, which puts the highest frequency near 30.4 GHz, below the specification's bands_high limit of 33.62 GHz. The excess lies in the SP to SN coupling of the switch stripes (4.8 fF a unit, counted twice), in the lanes from the grids to the switches (about 4.4 fF a unit to VSS) and in 16.9 fF from each tank node to VSS.
     - high
     - None in this step, because every change found so far trades the 1.7 % margin of bank_q at the slow corner. The budget must be rebuilt before the core is laid out. The candidates are shorter lanes with the switches nearer their units, fewer metals on the lanes, and more space between the switch stripes.
     - Open. Step 3 rebuilt the budget from extracted shares (doc/vco_core.rst, Section 6). The predicted band after layout is 28.00 to 31.74 GHz at typical, with a capacitance ratio of 1.284 against the 1.445 that the design ends need. The extracted bank switches 1.37 times its off capacitance, against 1.80 on the schematic, and it must reach about 1.64 (at most 135.8 fF off and at least 223.2 fF on per node). Even with no fixed capacitance, 1.37 and a varactor of two steps give only 1.41, so no trim and no inductance recovers the ratio. Fifteen layout variants of the bank, tried on a scratch copy and not kept, reached at most 1.434, and 1.417 while bank_q still held at the slow corner, and the extracted netlist with every wiring capacitance deleted stops at 1.659. The bank's schematic must change (doc/vco_core.rst, Section 6), which moves the frequency plan. Attempt 1 is that lane bank with its fifteen variants (best 1.417 with bank_q met). Attempt 2 (step 5) rebuilt the bank from differential unit cells with no lanes, each signed off on its own as cap_bank_unit (doc/cap_bank.rst, Section 2). Three slice drawings were extracted with a 36.4 um switch. A 3.2 um MIM with one TopVia2 gave a unit ratio of 1.453 but Q of 24.1 at the slow corner, because the TopVia2 and the via stacks added about 8 Ohm. A 2.4 um by 4.2 um MIM with two TopVia2 and four columns of cuts on each spine gave 1.433 with Q of 29.0 at slow, and moving the contacts 0.05 um further from the gate cut the SP to SN coupling from 4.12 to 3.40 fF but gave only 1.435. The last drawing holds bank_q with 3.5 % of margin at the slow corner at a switch of 44.8 um, where the unit ratio is 1.366 at typical (`signoff sim signoff/vco_core.toml bank_unit --samples 0`). Of its Cp of 41.1 fF, 28.9 fF is the switch and resistor, 4.1 fF is wiring to AC ground and 4.05 fF is wiring to SN, counted twice. The bank of these cells gives 191.85 fF off and 259.76 fF at code 15 per node at typical (c_ratio 1.354), with bank_q of 34.92, 31.04 and 38.65 at typical, slow and fast. The ratio lies below 1.48, so bands_low and bands_high cannot both be met at typical, and no unit MIM size or trim changes that. The slice's coupling is no longer the limit. The switch's own capacitance is, with the width that bank_q needs once the TopVia2 and via stacks add about 3.6 Ohm to the switch's 14 Ohm at slow. Attempt 3 (step 6) rebalanced the pair and the varactor. The start-up rule of chrtile architecture, Section 2.4, was written as a bench (benches/startup_ratio.sp): the extracted pair's negative conductance per node at 30 GHz at the code 15 current against the band 15 tank loss of the lumped inductor, the extracted bank and the extracted varactor. Schematic first it would allow 13 um, but the extracted pair at slow needed 14.4 um with the 2.6 um varactor and 15.2 um once the varactor was resized to 3.7 um for 2.3 steps of large-signal range (startup_ratio 1.509 at slow; 1.4999 at 15.0 um), because the extracted cells put band 15 near 26 GHz, where the tank loses 3.84 mS per node at slow against the plan's 3.4 mS. Wider space between the pair's OUTP and OUTN tracks cut its wiring per node from 15.15 to 13.72 fF, and the pair holds 62.90 fF per node after extraction at typical, against the 42 fF target. The best prediction is 26.62 to 30.37 GHz, a ratio of 1.301 (`python3 -m chrtile.sizing.budget`, case present), with the top 54.84 fF per node short of 33.9 GHz; a pair of 42 fF would give 1.331, and the bank and varactor alone with no fixed capacitance 1.421. What limits it is the bank's switched ratio (c_ratio 1.354, unit ratio 1.366), which the pair and varactor cannot make up. After three attempts the band cannot be centred, so bands_low and bands_high stay pending with their best figures (doc/vco_core.rst, Section 6). Held by vco_core:spec:bands_high and the band rows.

--------------------------------------------
5  Cases from the review of the rebuilt bank
--------------------------------------------

Design review of the chrtile plan, Section 5, lists three findings on the plan of the unit-cell bank, DR-17 to DR-19. Table 4 gives the state of each in the project. The figures of DR-17 come from `signoff sim signoff/vco_core.toml bank_unit --samples 0` and `make unit-split` at typical.

.. list-table:: Table 4. Cases from the review of the rebuilt bank
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Planned handling
     - State
   * - DR-17
     - A unit cell that keeps the first slice's SP to SN coupling of 4.8 fF a unit reaches a unit ratio of at most 1.44, under the 1.48 that both coverage rows need with a 42 fF pair.
     - high
     - The slice is drawn for about 1 fF of SP to SN coupling a unit, the unit is extracted on its own with its Cp split, and the budget is rebuilt from it.
     - Open. The kept slice has contact-wide Metal1 stripes 0.45 um apart, and its coupling is 3.40 fF a unit at 36.4 um (4.05 fF at 44.8 um), not 1 fF, because the facing length is the whole switch width and a wider space adds as much junction capacitance as it saves. The unit ratio is 1.366 at typical, set by the switch's own 28.9 fF of the 41.1 fF of Cp. The cell, its bench and the Cp split run in CI (signoff/vco_core.toml, cell cap_bank_unit and bench bank_unit, and `make unit-split`). The record is DR-16, attempt 2.
   * - DR-18
     - CI was planned against the wrong time limit, and an extracted transient costs far more than a schematic one.
     - high
     - A budget of 96 CPU minutes, the bands transient timed with "rc" and "c" parasitics in the assembly step, and the levers named in order.
     - Open, with the benchmark of one extracted transient (unbuilt:vco_core:bench/timing). The unit-cell bank put 15 unit cells in the core's schematic, which made one schematic bands run of 16 transients take 3.1 CPU minutes against about 1.3 before. The bank schematic therefore holds one cap_bank_unit instance a bit with m set to its unit count, which netgen matches to the drawn units and which gives the same band table to every printed digit in 1.7 CPU minutes a run.
   * - DR-19
     - The narrow_pair fault crashes in its build, because the generator refuses unequal pair devices.
     - medium
     - The patch changes the pair's generator in the copy, with the schematic unchanged.
     - Not built yet (unbuilt:vco_core:fault/narrow_pair).

--------------------------------------------------------
6  Cases from the review of the band placement and CI
--------------------------------------------------------

Design review of the chrtile plan, Section 6, lists four findings on the band placement, the assembly and the CI budget, DR-20 to DR-23. Table 5 gives the state of each in the project after step 7, which laid the core out. Its figures come from the runs named in the vco_core datasheet, Sections 8 and 9.

.. list-table:: Table 5. Cases from the review of the band placement and CI
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Planned handling
     - State
   * - DR-20
     - With the extracted core, CI would take about three hours on 2 cores and could not land.
     - high
     - The costs are measured, the levers taken in order, and the 2-core time measured under `taskset -c 0,1` before a CI form is chosen.
     - Step 7. `make timing` times one bands transient of code 15 of the laid-out core on one thread: 428.9 s with "rc", 81.0 s with "rc" and KLU, 29.3 s with "c", 25.2 s with "c" and KLU. KLU changed no printed digit, so it is set for every bench. The bands bench runs 1.6 ns a code on the merged "c" netlist of vco_core_c (about 7 s a code), and a whole `signoff run signoff/vco_core.toml` took 71 CPU minutes. CI on a clean clone took 38.8 minutes under `taskset -c 0,1` (71.5 CPU minutes). Open again after the start-up repair: on the machine of that step a clean clone took 72.5 minutes under `taskset -c 0,1` (131 CPU minutes, exit 0), because one bands run of 16 transients costs about 3.1 CPU minutes there, the same for the step 7 and the repaired core on one idle core (21.8 and 22.5 s for two codes), and the margin judge adds about 4 minutes. ci:time:two_cores is back on the pending list with levers 6 and 7 to apply. The start-up runs, lever 6, settle by 2.5 ns at the three corners (a 4 ns scratch run of each, not kept: 0.68 to 0.75 V in band 0 and 1.01 to 1.03 V in band 15 at 2.5, 3.0, 3.5 and 4.0 ns). Closed again at the CI-time repair (vco_core datasheet, Section 8.4). Lever 3 now merges fingers of unequal junctions with each channel net's junction summed (128 instances become 96). It moved no frequency at codes 0, 7, 8 and 15 at the three corners by more than 2 ppm against the merge of equal fingers, so the 2 % shift that chrtile architecture, Section 5.3, records for a first summed merge did not recur. The bands form grew to 1.8 ns with its first window from 0.6 ns, because the 1.6 ns form read code 0 0.050 % under the full form at slow on the repaired core, at the limit of `make forms`. The new form reads at most 0.0166 % off. Lever 6 shortened the start-up run to 3.5 ns. Lever 7 was tried (shorter settling for the samples) and not applied, because no form tried read the least step and the least overlap of samples 1 and 2 within 0.05 %. A clean clone then took 42.6 minutes under `taskset -c 0,1` (77 CPU minutes, exit 0). On that day this machine ran a bands run of the former form 1.6 times faster than at the 72.5-minute run, so part of the gain is the machine's. After step 8 a clean clone took 48.1 minutes under `taskset -c 0,1` (86 CPU minutes, exit 0).
   * - DR-21
     - A code-stepped bands transient does not settle in envelope time constants.
     - high
     - Every code runs as its own transient from its operating point.
     - Step 7. benches/bands.sp keeps one transient a code, from its operating point.
   * - DR-22
     - The greatest overlap ratio is already close to 3 at fast on the extracted cells.
     - medium
     - The varactor is sized on the extracted step, at about 0.92 of the MIM's factor, and held at 2.7 or less at every corner.
     - Closed in step 8. Before it the extracted core gave 2.8999 at fast (`signoff run signoff/vco_core.toml`). Step 8 scaled the unit MIM by 0.751 and the varactor by 0.686, 0.915 of the MIM's factor, and the placed core gives 2.5885 at fast, 1.890 at typical and 1.380 at slow (vco_core datasheet, Section 13).
   * - DR-23
     - "c" extraction flatters the loss rows.
     - medium
     - Loss and amplitude rows on "rc", frequency rows on "c" with the gap recorded.
     - Step 7. startup_band0 and startup_band15 run on vco_core ("rc"), the band rows on vco_core_c ("c"). The gap, measured by `signoff sim signoff/vco_core.toml modes` at typical and slow at codes 0, 7, 8 and 15, is 0.19 to 0.49 % at typical and 0.27 to 0.56 % at slow, with "c" higher everywhere; each frequency row's margin exceeds it (vco_core datasheet, Section 8.3).

Five cases were found while the core was laid out and after it. They are given in Table 6.

.. list-table:: Table 6. Cases from the assembly of the core
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Planned handling
     - State
   * - A-1
     - The tank wiring of the laid-out core adds to the 99 pH of each arm, because the bank's TopMetal2 bars lie 23 to 75 um below the feed edge and the varactor and pair about 120 to 140 um. Step 7 gave 40.4 pH per side by capacitance share. After DR-24 the resonance of the route network gives 31.06 pH per side at the bottom of the band (`python3 -m chrtile.sizing.feed`). A CPW of the full 198 pH would put the bottom of the band about 13 % low.
     - high
     - The CPW arms of the vco cell are shortened by the estimated feed inductance (DR-13), and the estimate is checked by a second simulation of the core's schematic with the routes as inductors (`make feed`, within 0.5 %).
     - Open. The estimate and its bench stand (DR-24). Held by unbuilt:vco_core:cell/cpw_inductor and unbuilt:vco_core:cell/vco, whose arms are not drawn yet.
   * - A-2
     - Each 0.21 um Metal1 drain stripe of a pair device carries 0.49 mA rms at code 15 (fast, `signoff sim signoff/vco_core.toml currents`), over the 0.36 mA of the SG13G2 Process Specification, Section 2.15, for a line of 0.16 to 0.36 um. Its DC part, 0.28 mA, is within it.
     - medium
     - Wider drain stripes, or a Metal2 strap along each stripe, with the start-up rule measured again for the added capacitance.
     - Closed in the start-up repair. Each drain stripe has a Metal2 strap of 0.45 um joined by six Via1, far drains reach their track on a Metal3 jumper, and the drain tracks are 0.90 um. It adds 2.06 fF per node against 5.6 fF for Metal1 stripes of 0.90 um (pair_op bench). At 3.28 mA rms a device (fast, the same currents run) every conductor of the drain path is within its limit, the worst at 91 % (tests/test_current.py::test_pair_drain_path_within_its_limits).
   * - A-3
     - The step 7 core barely starts when hot. At slow and 125 C the 20 uA kick grew only to 2.29 mV in band 0 and 2.97 mV in band 15 in 6 ns (`signoff sim signoff/vco_core.toml startup --corner slow --at temp=125`), a margin near 1.05, while the start-up rule on the separate cells read 1.21, because the rule leaves out the core's own route and via loss.
     - high
     - A start-up margin measured on the core's own "rc" extraction and judged in CI, at least 1.5 at 27 C and 1.25 at slow and 125 C; the tail current raised within device_voltage, then the pair widened.
     - Closed in the start-up repair. The legs are 18, 24, 30 and 36 units and the pair 19.2 um. `make margin` gives 1.601 and 1.765 (bands 0 and 15) at slow and 27 C and 1.378 and 1.432 at slow and 125 C, and CI runs its judge. The device voltage is 1.480 V at slow. `make startup-hot` gives 603.2 and 864.4 mV at slow and 125 C after 6 ns (vco_core datasheet, Section 12).
   * - A-4
     - The pair's source stripes are bare 0.21 um Metal1 to the ring. The stripe between two units of one device carries two of that device's fingers, about 0.82 mA rms at code 15 (fast), 2.3 times the limit of a narrow Metal1 line.
     - medium
     - A new drawing of the source path, since a Metal2 strap cannot pass the drain tracks and jumpers to reach the ring.
     - Open. A listed miss, tests/test_current.py::test_pair_source_stripes_within_their_limit.
   * - A-5
     - The band table's amplitude column, read on "c", did not say so, and the tail current's slow settling after power-up or a leg change was not stated.
     - low
     - Datasheet wording.
     - Closed: vco_core datasheet, Sections 3 and 9.

--------------------------------------------------------
7  Cases from the review after the assembly
--------------------------------------------------------

Design review of the chrtile plan, Section 7, lists two findings on the tank wiring and the band reader, DR-24 and DR-25. Table 7 gives the state of each.

.. list-table:: Table 7. Cases from the review after the assembly of the core
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Planned handling
     - State
   * - DR-24
     - chrtile.sizing.feed weighted each capacitor's path inductance by its share of the node capacitance and gave 40.4 pH per side, where the energy stored in the route segments gives about 30 pH. CPW arms shortened by 40.4 pH would put code 15 about 5.5 % high in the vco cell and fail bands_low.
     - high
     - The feed inductance stores the same energy as the drawn segments, each weighted by the square of its share of the tank current, and a bench runs the core's schematic with the segments as series inductors at codes 0 and 15 and checks it within 0.5 %.
     - Closed in the repair after step 7. chrtile.sizing.feed prints the energy figure and the resonance of the route network, 29.85 and 31.06 pH per side at code 15 and VTUNE 0 V, against 41.99 pH by capacitance share on the same layout. `make feed` runs the core's schematic with the route pieces as inductors at codes 0 and 15 at both ends of VTUNE, with the arms shortened by the resonance figure, and gives +0.18 to +0.36 % against the lumped 198 pH at the ports, within 0.5 %. The energy figure alone gave -0.55 and -0.57 % at code 0, beyond it. tests/test_feed.py holds the two-capacitor ladder (energy within 0.1 %, capacitance share 3.4 % off) and a heavy far capacitor, where the resonance figure is exact and the energy figure 2.6 % off.
   * - DR-25
     - chrtile.benches.bands counted every rising zero crossing, so a ring near 334 GHz at 15 % of the swing read 40.1 GHz for a 34.6 GHz oscillation, and a run with four extra crossings a period passed with nonsense figures.
     - medium
     - A rising crossing counts only after the wave has been below a negative threshold set from the window's swing, and a window whose periods spread beyond a stated fraction is refused with the code and window named.
     - Closed in the repair after step 7. The reader arms at half the window's half swing below zero and refuses a spread of periods over 1 % of their mean (tests/test_band_reader.py: the 15 % ring at 334 GHz, which the plain count reads as 40.12 GHz, is refused at every phase tried, the two-tone of 30 and 36 GHz is refused, and a spread of 0.999 and 1.001 times the limit passes and is refused). The same reader serves the timing and forms commands. The clean-clone CI run of the start-up repair (new reader) and the `signoff run signoff/vco_core.toml` made before the reader changed (old reader), on layouts that XOR equal on every layer, printed the same band rows, stress line and figures in all 33 bands runs (three corners and 30 samples) to the last digit.
