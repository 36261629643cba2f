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

# The kit's cards stop the whole macro (README section 4), so the reading
# runs on the stand-in cards and says so in every figure it prints.
reading: netlist
	tclsh tcl/standin.tcl run reading tt -deck benches/reading.sp -post "tclsh benches/reading_post.tcl" \
	    -sample "" -at "" -command "" -cell ""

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

# Review benches, too long for CI; their results are recorded in doc/.
# Each runs two ngspice at a time and falls back to the stand-in cards in
# STANDIN_CARDS for a run that stops on the kit's cards.
.PHONY: review-r3 review-bias standin-bound review-tran

review-r1: netlist
	tclsh benches/r1_ring.tcl tt ss ff ss_high ff_low

review-r3: netlist
	tclsh benches/r3_coupling.tcl a b

review-bias: netlist
	tclsh benches/bias_lines.tcl

standin-bound: netlist
	tclsh benches/standin_bound.tcl

# Integration settings by the duty error they cause, on the stand-in cards
review-tran: netlist standin-cards
	tclsh benches/review/tran_settings.tcl

# --------------------------------------------------------------------------
# Stand-in cards
# --------------------------------------------------------------------------

# A sign-off bench outside signoff, on a run-time copy of the kit's cards
# with the gate current off, e.g. make standin BENCH=loop CORNER=tt. The
# copy lies outside the repository and is never committed. DECK and POST,
# or COMMAND and CELL, run a bench that signoff/grosc.toml does not hold.
STANDIN_CARDS ?= /tmp/grosc-standin-cards
export STANDIN_CARDS

# Set on the command line only, so that the environment cannot leak in.
BENCH   :=
CORNER  := tt
SAMPLE  :=
AT      :=
DECK    :=
POST    :=
COMMAND :=
CELL    :=

.PHONY: standin standin-cards tool-stop

standin: netlist
	tclsh tcl/standin.tcl run "$(BENCH)" "$(CORNER)" -sample "$(SAMPLE)" -at "$(AT)" \
	    -deck "$(DECK)" -post "$(POST)" -command "$(COMMAND)" -cell "$(CELL)"

standin-cards:
	tclsh tcl/standin.tcl cards build/standin/cards

# The kit's flip-flop under slow edges, on the kit's and the stand-in cards
tool-stop:
	tclsh benches/tool/dfrbp_stop.tcl
