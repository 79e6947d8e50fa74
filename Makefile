#------------------------------------------------------------------------------
# Makefile
# Trim run, tests and sign-off of the nanobias macro
#------------------------------------------------------------------------------

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all trim check test signoff gmid clean

all: trim

# whole circuit through the production trim at typical
trim:
	signoff sim signoff/nanobias.toml trim --corner tt --samples 0
	@cat build/signoff/nanobias.sim.trim/spec/trim/tt/command.log

check: test signoff

test:
	$(PYTHON) -m pytest -q tests

# every configuration, whole; SIGNOFF FAIL stops the build
signoff:
	@for config in $(CONFIGS); do \
	    start=$$(date +%s); \
	    signoff run $$config || exit 1; \
	    echo "wall time of signoff run $$config: $$(( $$(date +%s) - start )) s"; \
	done
	@echo "signoff/pending:"
	@cat signoff/pending

gmid:
	$(PYTHON) -m nanobias.gmid

clean:
	rm -rf build
