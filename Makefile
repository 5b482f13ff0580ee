# ----------------------------------------------------------------------
# Makefile   build, sign off and test chrtile
# ----------------------------------------------------------------------

PYTHON   ?= python3
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# a bare make writes every layout, vco_core's among them
.DEFAULT_GOAL := layout

.PHONY: setup layout merged signoff centroid pair-op startup-ratio margin margin-codes startup-hot cell-benches unit-split timing forms modes currents feed floorplan band-map test clean

setup:
	$(PYTHON) -m pip install --quiet -e .

layout:
	$(PYTHON) -m chrtile.build

# Magic's "c" extraction of vco_core_c with identical devices merged by m, which
# signoff/vco_core.toml names as the cell's own netlist
merged: layout
	signoff extract signoff/vco_core.toml vco_core_c -D core_c_netlist=
	$(PYTHON) -m chrtile.merge build/extracted/vco_core_c.spice --cell vco_core_c -o build/merged/vco_core_c.spice

signoff: layout merged
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "open items (signoff/pending):"; grep -v '^#' signoff/pending | grep -v '^ *$$' || true; \
	exit $$status

centroid: layout
	$(PYTHON) -m chrtile.checks.centroid build/gds/cross_pair.gds --top cross_pair \
	    --group XM1=cross_pair_unit_m1 --group XM2=cross_pair_unit_m2 --dummy cross_pair_dummy
	$(PYTHON) -m chrtile.checks.centroid build/gds/tail_mirror.gds --top tail_mirror \
	    --group XMD=tail_mirror_unit_md --group XM0=tail_mirror_unit_m0 --group XM1=tail_mirror_unit_m1 \
	    --group XM2=tail_mirror_unit_m2 --dummy tail_mirror_dummy --dummy tail_mirror_spare
	$(PYTHON) -m chrtile.checks.centroid build/gds/cap_bank.gds --top cap_bank --recognition MIM \
	    --group bit0=cap_bank_bit0 --group bit1=cap_bank_bit1 --group bit2=cap_bank_bit2 \
	    --group bit3=cap_bank_bit3 --dummy cap_bank_dummy

pair-op: layout
	signoff sim signoff/vco_core.toml pair_op

startup-ratio: layout
	signoff sim signoff/vco_core.toml startup_ratio
	$(PYTHON) -m chrtile.benches.startup_ratio --judge build/signoff/vco_core.sim.startup_ratio/spec/startup_ratio

# start-up margin of the assembled core on its "rc" extraction, three corners at 27 C and
# slow at -40 and 125 C; fails under 1.5 at 27 C or 1.25 at slow and 125 C
margin: layout
	signoff sim signoff/vco_core.toml margin
	rm -rf build/margin && mkdir -p build/margin
	cp -r build/signoff/vco_core.sim.margin/spec/margin build/margin/nominal
	signoff sim signoff/vco_core.toml margin --corner slow --at temp=-40,125
	$(PYTHON) -m chrtile.benches.margin --judge build/margin/nominal build/signoff/vco_core.sim.margin/spec/margin

# the same margin at every code, slow at 125 C, for the datasheet
margin-codes: layout
	signoff sim signoff/vco_core.toml margin_codes --corner slow --at temp=125

# start-up transient of the extracted core at slow, -40 and 125 C; fails under 200 mV
startup-hot: layout
	signoff sim signoff/vco_core.toml startup --corner slow --at temp=-40,125
	$(PYTHON) -m chrtile.benches.startup --judge build/signoff/vco_core.sim.startup/spec/startup

unit-split: layout
	signoff extract signoff/vco_core.toml cap_bank_unit
	@for corner in typical slow fast; do \
	    echo "cp split of cap_bank_unit at $$corner"; \
	    $(PYTHON) -m chrtile.benches.cp_split build/extracted/cap_bank_unit.spice --corner $$corner || exit 1; \
	done

cell-benches: layout
	signoff sim signoff/vco_core.toml mirror
	signoff sim signoff/vco_core.toml varactor

# one bands transient of code 15 in each extraction mode and form, with its CPU time
timing: merged
	signoff sim signoff/vco_core.toml timing --corner typical --samples 0

# the sign-off form of the bands bench against the full form, codes 0, 7, 8 and 15 at
# three corners; fails beyond 0.05 %
forms: merged
	signoff sim signoff/vco_core.toml forms --samples 0

# "rc" against "c" at codes 0, 7, 8 and 15, typical and slow
modes: merged
	signoff sim signoff/vco_core.toml modes --corner typical --samples 0
	signoff sim signoff/vco_core.toml modes --corner slow --samples 0

# rms currents of the tank branches at code 15
currents: layout
	signoff sim signoff/vco_core.toml currents --samples 0

# the drawn tank routes as inductors on the core's schematic, the arms shortened by the
# feed estimate, against the full 198 pH at the ports; codes 0 and 15 at typical, fails
# beyond 0.5 %
feed:
	$(PYTHON) -m chrtile.benches.feed --folder build/feed

# picture of the core's floor plan for its datasheet
floorplan: layout
	$(PYTHON) -m chrtile.views.floorplan build/gds/vco_core.gds --cell vco_core -o doc/vco_core_floorplan.png

# band map picture and typical band table of the core from the last sign-off run
band-map:
	$(PYTHON) -m chrtile.views.band_map build/signoff/vco_core/spec --png doc/vco_core_band_map.png --csv views/vco_core_bands.csv

test:
	$(PYTHON) -m pytest -q -rx

clean:
	rm -rf build spec
