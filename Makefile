#------------------------------------------------------------------------------
# Makefile
# Trim run, tests and sign-off of the nanobias macro
#------------------------------------------------------------------------------

PYTHON  ?= python3
TIME    ?= /usr/bin/time
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
GDS     := build/gds/nanobias_core.gds
MAGIC   := build/extracted/nanobias_core.spice
MERGED  := build/extracted/nanobias_core.merged.spice

.PHONY: all trim check test layout extracted signoff gmid plots logic flow clean

all: trim

# whole circuit through the production trim at typical
trim:
	signoff sim signoff/nanobias.toml trim --corner tt --samples 0
	@cat build/signoff/nanobias.sim.trim/spec/trim/tt/command.log

check: test layout signoff

# the device-type test reads the extracted core
test: $(MAGIC)
	$(PYTHON) -m pytest -q tests

# drawn core and trim DAC; the GDS is never committed
layout: $(GDS)

$(GDS): layout/nanobias_core.py
	$(PYTHON) layout/nanobias_core.py $@

# Magic's netlist of the drawn core, and the copy with its parallel units
# merged and its shorted dummies left out that the crossed corners simulate
extracted: $(MERGED)

$(MAGIC): $(GDS) ip/nanobias_core.spice
	signoff extract signoff/nanobias_core.toml nanobias_core

$(MERGED): $(MAGIC) nanobias/netlist.py
	$(PYTHON) -m nanobias.netlist $(MAGIC) $@

# every configuration, whole, with its wall and CPU time; SIGNOFF FAIL stops the build
signoff: $(GDS) $(MERGED)
	@for config in $(CONFIGS); do \
	    $(TIME) -f "time of signoff run $$config: %e s wall, %U s user, %S s system" \
	        signoff run $$config || exit 1; \
	done
	@echo "signoff/pending:"
	@cat signoff/pending

gmid:
	$(PYTHON) -m nanobias.gmid

# code register in Icarus, testbench and reset test
logic:
	$(PYTHON) -m nanobias.logic --bench

# stock OpenROAD flow of the code register, figures from its final reports
flow:
	$(TIME) -f "time of flow: %e s wall, %U s user, %S s system" $(PYTHON) flow/run.py

# datasheet plots from the last sign-off run and the built layout
plots: $(GDS)
	$(PYTHON) -m nanobias.plots
	$(PYTHON) layout/plot.py $(GDS) doc/layout_core.png

clean:
	rm -rf build
