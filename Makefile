#------------------------------------------------------------------------------
# Makefile
# Trim run, tests and sign-off of the nanobias macro
#------------------------------------------------------------------------------

PYTHON  ?= python3
TIME    ?= /usr/bin/time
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

# every configuration, whole, with its wall and CPU time; SIGNOFF FAIL stops the build
signoff:
	@for config in $(CONFIGS); do \
	    $(TIME) -f "time of signoff run $$config: %e s wall, %U s user, %S s system" \
	        signoff run $$config || exit 1; \
	done
	@echo "signoff/pending:"
	@cat signoff/pending

gmid:
	$(PYTHON) -m nanobias.gmid

clean:
	rm -rf build
