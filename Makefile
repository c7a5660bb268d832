# algflip build and test

SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all typ test tests signoff clean

all: typ

include rtl/build.mk

# Run the main benches at typ
typ: build/sequencer.vvp
	$(SIGNOFF) sim signoff/algflip.toml pulse chain --corner typ --out build/typ
	cp build/typ/spec/table.md build/results_typ.md
	cat build/results_typ.md

# Run the project's tests, then sign-off on every configuration
test: tests signoff

tests: build/sequencer.vvp
	tests/run

signoff: build/sequencer.vvp
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

clean:
	rm -rf build
