# Himtrim build and test

override PDK := ihp-sg13g2
PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

export PDK PDK_ROOT

.PHONY: all netlists test test-measure signoff clean

all: netlists

netlists: $(NETLISTS)

# Netlist one leaf cell as a subcircuit
# The project's own symbols come first, because xschem ships a delay_line of its own.
# xschem exits 0 on some failures, so the netlist is checked for its .subckt line
# and for devices and symbols it could not find.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	@echo "netlist $*"
	@cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory; set XSCHEM_LIBRARY_PATH $(abspath xschem):$$XSCHEM_LIBRARY_PATH' \
	  -o $(abspath build/xschem) $*.sch >/dev/null
	@grep -q '^\.subckt $* ' $@ || { echo "error: no subcircuit $* in $@"; rm -f $@; exit 1; }
	@! grep -n 'IS MISSING' $@ || { echo "error: unresolved symbol in $@"; rm -f $@; exit 1; }
	@grep -q '^X' $@ || { echo "error: no devices in $@"; rm -f $@; exit 1; }

test: netlists test-measure signoff

test-measure:
	$(PYTHON) -m pytest -q tests

# Judge every configuration, and fail if any of them fails
signoff: netlists
	@status=0; \
	  signoff run signoff/himtrim.toml || status=1; \
	  signoff run signoff/clockpath.toml || status=1; \
	  exit $$status

clean:
	rm -rf build

# Clock path layout
include layout/layout.mk
