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

# --------------------------------------------------------------------------
# Benches, tests and sign-off
# --------------------------------------------------------------------------

.PHONY: reading test sim signoff cells-benches clean review-r1

reading: netlist
	tclsh benches/reading.tcl 50

test: netlist
	tclsh tests/run.tcl

sim: netlist
	signoff sim signoff/grosc.toml loop --corner tt

signoff: netlist
	signoff run signoff/grosc.toml

cells-benches: netlist
	for deck in benches/cells/*_tb.sp; do ngspice -b $$deck || exit 1; done

clean:
	rm -rf build

# Review benches, too long for CI; their results are recorded in doc/
review-r1: netlist
	for corner in tt ss ff; do tclsh benches/r1_ring.tcl $$corner || exit 1; done
