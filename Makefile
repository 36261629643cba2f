# ==========================================================================
# Makefile: netlists, benches, tests and sign-off for grosc
# ==========================================================================

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

CELLS    := stage stage_load bias cobank cmbank tapbuf dff lshift
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlist
all: netlist

# --------------------------------------------------------------------------
# Netlists from the schematics
# --------------------------------------------------------------------------

netlist: $(NETLISTS)

$(HOME)/.xschem:
	mkdir -p $@

build/netlist/%.spice: cells/%.sch cells/%.sym xschemrc $(wildcard symbols/*.sym) | $(HOME)/.xschem
	@mkdir -p build/netlist
	xschem -n -s -q -x --rcfile xschemrc -o build/netlist -N $*.spice $< </dev/null
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt"; rm -f $@; exit 1; }
	@! grep -q -e 'IS MISSING' -e '^?' $@ || { echo "netlist of $* is incomplete"; rm -f $@; exit 1; }
