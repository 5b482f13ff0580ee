# ----------------------------------------------------------------------
# Makefile   build, sign off and test chrtile
# ----------------------------------------------------------------------

PYTHON   ?= python3
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup layout signoff pair-op test clean

setup:
	$(PYTHON) -m pip install --quiet -e .

layout:
	$(PYTHON) -m chrtile.build

signoff: layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "open items (signoff/pending):"; grep -v '^#' signoff/pending | grep -v '^ *$$' || true; \
	exit $$status

pair-op: layout
	signoff sim signoff/vco_core.toml pair_op

test:
	$(PYTHON) -m pytest -q

clean:
	rm -rf build spec
