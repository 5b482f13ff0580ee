# chrtile

chrtile is a Python library of layout primitives for LC oscillator cores on IHP SG13G2 and SKY130. It draws every device with its own code on klayout.db, places matched devices in common centroid, wires them, and writes a GDS layout for each cell from a hand-written SPICE schematic that holds the device sizes. Its first product is the switched-capacitor cross-coupled LC VCO core of the 60 GHz front-end paper (Section III), ported to SG13G2 1.2 V CMOS and tuned over 28.46 to 33.62 GHz.

The cells signed off so far are listed below.

| Cell | Kit | Contents |
|---|---|---|
| cross_pair | SG13G2 | two sg13_lv_nmos of 19.2 um (8 fingers of 2.4 um, L = 0.13 um) cross-coupled in a cross-quad, end dummies, a Metal2 strap along every drain stripe, closed ptap guard ring; sized with the tail current for the start-up margin of the assembled core (doc/cross_pair.rst) |
| cap_bank_unit | SG13G2 | differential unit cell of the bank: two 2.25 by 3.35 um cap_cmim, a point-symmetric sg13_lv_nmos switch slice of 33.5 um (5 fingers) between them with via spines to the plates, two rppd bias resistors, TopVia2 stubs (doc/cap_bank.rst) |
| cap_bank | SG13G2 | four-bit switched bank of 15 cap_bank_unit cells in a 3 by 5 common-centroid grid with a ring of dummy cells, bias lines in the bands between rows, bit inverters, TopMetal2 buses, in a ptap guard ring (doc/cap_bank.rst) |
| varactor | SG13G2 | two inversion-mode sg13_lv_nmos varactors of 2.54 um at L = 0.5 um, mirrored about the cell's axis in a ptap guard ring, routed by the router (doc/varactor.rst) |
| tail_mirror | SG13G2 | PMOS mirror of 1 + 18 + 6 + 12 units of 16 um at L = 1 um in a 3 by 13 common-centroid grid with dummies, switched legs, ntap ring, CT bus, routed by the router (doc/tail_mirror.rst) |
| vco_core | SG13G2 | the core assembled from the four cells above and two 20 by 20 um CT MIMs: the bank turned under the inductor feed points, varactor and pair below it on the axis, mirror at the bottom, mirrored TopMetal2 tank routes, seven guard rings, controls and supplies routed by the router; extracted with "rc" (doc/vco_core.rst, Section 7) |
| vco_core_c | SG13G2 | one instance of vco_core under its own top, extracted with "c" and merged by m (`make merged`), on which the rows of the bands bench are judged |

The varactor, the tail mirror and the core's control and supply nets are wired by chrtile's own grid router (chrtile/route, doc/router.rst). schematics/vco_core.spice joins cross_pair, cap_bank, the MOS varactor (schematics/varactor.spice) and the PMOS tail mirror with two switched legs (schematics/tail_mirror.spice), and every bench attaches the lumped tank inductor of models/tank_inductor.spice (doc/vco_core.rst). The whole VCO with its CPW inductor is not drawn yet.

Everything that is not built or not met yet is listed in signoff/pending, which CI prints.

## 1. Set-up and use

The machine needs the IHP SG13G2 kit under $PDK_ROOT, KLayout, Magic, Netgen, ngspice and the sign-off command `signoff`. The Python packages are klayout, numpy, scipy, spicelib and pytest. On a fresh machine, two commands build and sign off every layout, and run the tests:

    make setup signoff
    make test

`make signoff` writes build/gds/CELL.gds for every cell, writes the merged extraction of vco_core_c (`make merged`) and runs `signoff run` on every configuration in signoff/. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

`make layout` alone writes the layouts, and `python3 -m chrtile.build cross_pair` writes one cell. For a routed cell it also prints each net's wire length and via count and the router's pass count. `make pair-op` prints the operating point of the extracted pair at the three corners, `make startup-ratio` prints the pair's negative conductance against the band 15 tank loss of the extracted cells at the three corners and fails if the least startup_ratio is under 1.5, `make cell-benches` prints the mirror currents and the varactor's capacitance and Q of the extracted cells, and `make centroid` runs the centroid check on every matched array. `make unit-split` prints the Cp split of the extracted bank unit at the three corners, and `signoff sim signoff/vco_core.toml bank_unit` prints its on and off capacitance, unit ratio and Q. `signoff sim signoff/vco_core.toml bands --samples 0` prints the band table of the extracted core at the three corners (after `make merged`), the same with --schematic that of its schematic, and the same with startup its start-up amplitudes. `make timing` prints the CPU time of one bands transient of code 15 in each extraction mode and form. `make forms` compares the sign-off form of the bands bench with the full 3.2 ns form at codes 0, 7, 8 and 15 and fails beyond 0.05 %, `make modes` prints the gap between the "rc" and "c" extractions at those codes, and `make currents` prints the rms currents of the tank branches at code 15. `make margin` prints the start-up margin of the assembled core (its "rc" extraction, wiring included) at bands 0 and 15 at the three corners at 27 C and at slow at -40 and 125 C, and fails under 1.5 at 27 C or under 1.25 at slow and 125 C. `make margin-codes` prints the same margin for every code at slow and 125 C, and `make startup-hot` runs the start-up transient of the extracted core at slow at -40 and 125 C and fails under 200 mV. `python3 -m chrtile.sizing.feed` prints the feed inductance of the core's tank wiring, and `make feed` checks it with the core's schematic and its route pieces as inductors at codes 0 and 15 and fails beyond 0.5 % (not in CI).

`make band-map` reads the spec folder of the last sign-off run of vco_core (build/signoff/vco_core/spec) and writes the band map picture doc/vco_core_band_map.png and the band table at typical, views/vco_core_bands.csv. The picture shows the band of every code from VTUNE 0 V to 1.2 V at the three corners, and the spread of the least step and the least overlap over the 30 mismatch samples. The command refuses a run with a missing or unreadable band, fewer than 30 samples, or a printed least step or least overlap that its sixteen codes do not give to a relative 1e-6.

The state of the mirror's switched legs I1 and I2 for each bank code is set in benches/legs.spice, which sign-off adds to every bench. It is the only permitted setting.

## 2. Sign-off

Sign-off is the machine's `signoff` command, which the project needs and does not copy. It runs the kit's KLayout DRC, Magic extraction with Netgen LVS, parasitic extraction and the benches in benches/ on the extracted netlists at the typical, slow and fast corners. The project configures it in signoff/NAME.toml, each of which includes the locked specification signoff/NAME.limits.toml.

## 3. Own checks

The project's own checks read the drawn GDS. They are listed below.

| Check | Command |
|---|---|
| common centroid, every group within 5 nm of the array centre | `python3 -m chrtile.checks.centroid GDS --top CELL --group NAME=UNITCELL ...` (`make centroid` for cross_pair, tail_mirror and cap_bank, the last on MIM) |
| drawn sg13_lv_nmos against the kit's SG13_dev PCell | `python3 -m chrtile.checks.peer` |
| every declared guard ring closed on Activ and Metal1 | `python3 -m pytest tests/test_rings.py` |
| start-up rule of the pair, startup_ratio at least 1.5 at every corner | `python3 -m chrtile.benches.startup_ratio --judge FOLDER` after `signoff sim signoff/vco_core.toml startup_ratio` (`make startup-ratio`) |
| start-up margin of the assembled core, at least 1.5 at 27 C and 1.25 at slow and 125 C | `python3 -m chrtile.benches.margin --judge FOLDER ...` after `signoff sim signoff/vco_core.toml margin` (`make margin`) |
| start-up amplitude at slow at -40 and 125 C, at least 200 mV | `python3 -m chrtile.benches.startup --judge FOLDER` after `signoff sim signoff/vco_core.toml startup --corner slow --at temp=-40,125` (`make startup-hot`, not in CI) |
| spacing of every route to every other net, by the kit's space and wide-line rules | inside the router, on every routed cell |
| the sign-off form of the bands bench within 0.05 % of the full form at codes 0, 7, 8 and 15 | `make forms` (not in CI) |

## 4. Layout of the repository

| Folder | Contents |
|---|---|
| chrtile/ | kits, drawing, placement, router, cells, checks |
| schematics/ | SPICE schematics of every cell |
| benches/ | ngspice decks run by sign-off, and the I1 and I2 table; their post scripts are in chrtile/benches |
| models/ | the lumped tank inductor model |
| signoff/ | configurations, locked limits and the pending list |
| doc/ | design review table and method notes |
| views/ | tables written from sign-off runs by chrtile.views (`make band-map`) |
| tests/ | pytest tests, tests/cases for inputs written here, tests/fixtures for files from elsewhere |
