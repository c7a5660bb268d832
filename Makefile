# algflip build and test

SIGNOFF ?= signoff
PYTHON_EXE ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all typ test tests signoff layout plots clean

all: typ

include rtl/build.mk
include flow/flow.mk
include model/records.mk

# Draw the CSA core with the kit's PCells
layout: build/gds/csa_core.gds

build/gds/csa_core.gds: layout/csa_core.py circuits/csa_core.spice
	@mkdir -p $(@D)
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(PYTHON_EXE) layout/csa_core.py $@

# Run the main benches at typ
# The table is written and printed whatever its rows say; make then exits
# with the status of signoff sim (1 if it left no table).
typ: build/sequencer.vvp build/gds/csa_core.gds
	rm -f build/typ/spec/table.md build/results_typ.md
	status=0; \
	$(SIGNOFF) sim signoff/algflip.toml pulse chain --corner typ --out build/typ || status=$$?; \
	if [ -f build/typ/spec/table.md ]; then \
	  cp build/typ/spec/table.md build/results_typ.md && cat build/results_typ.md; \
	else \
	  echo "typ: signoff sim wrote no table (exit status $$status)"; \
	  [ $$status -ne 0 ] || status=1; \
	fi; \
	exit $$status

# Run the project's tests, then sign-off on every configuration
test: tests signoff

tests: build/sequencer.vvp
	tests/run

signoff: build/sequencer.vvp build/gds/csa_core.gds
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

# Draw the datasheet plots from the last signoff run
plots: build/plot-venv/bin/python
	build/plot-venv/bin/python doc/plots.py

build/plot-venv/bin/python:
	python3 -m venv build/plot-venv
	build/plot-venv/bin/pip install --quiet matplotlib numpy

clean:
	rm -rf build
