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
# Layout
# --------------------------------------------------------------------------

# grosc_core with its rings and banks into build/layout/, with the
# reference netlist and a DRC and LVS configuration of its own under
# build/layout/core/; the PNG in doc/plots/ is made from that GDS.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LYP     := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

.PHONY: layout layout-check layout-png

layout: netlist
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core_cells.tcl </dev/null

layout-check: layout
	signoff run build/layout/core/core_check.toml --only drc,lvs

layout-png: layout
	klayout -zz -r layout/plot_layout.py -rd gds=build/layout/grosc_core.gds \
	    -rd png=doc/plots/grosc_core_layout.png -rd lyp=$(LYP)

# --------------------------------------------------------------------------
# Benches, tests and sign-off
# --------------------------------------------------------------------------

.PHONY: reading test sim signoff cells-benches clean review-r1

# One reading outside the sign-off. It runs on the stand-in cards, because the
# kit's cards stopped it at 4.78 ms even with trtol 1, and its figures say so.
# Its progress counts cycles from enable at the 19.3 us mean DCO period that
# the stand-in cards give at tt, so the count is an estimate.
reading: netlist
	tclsh tcl/standin.tcl run reading tt -deck benches/reading.sp -post "tclsh benches/reading_post.tcl" \
	    -cards standin -sample "" -at "" -command "" -cell "" -progress 19.3e-6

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
# Each copies the netlists at its start (REVIEW_NETLIST names an earlier
# copy to run instead), runs REVIEW_JOBS ngspice at a time (2 unless set)
# and builds the stand-in cards in STANDIN_CARDS, so two benches at once
# need two STANDIN_CARDS folders.
.PHONY: review-r2 review-r3 review-bias review-lines standin-bound review-tran

review-r1: netlist
	tclsh benches/r1_ring.tcl tt ss ff ss_high ff_low

review-r3: netlist
	tclsh benches/r3_coupling.tcl a b c

# The DCO's period against set b_out patterns (note on the pattern memory of
# the DCO); PATTERN_CORNERS names the corners, tt unless set.
PATTERN_CORNERS :=

.PHONY: review-pattern
review-pattern: netlist
	tclsh benches/pattern.tcl $(PATTERN_CORNERS)

# The ring ratio of mismatch samples at 0, 27 and 70 C; R2_SAMPLES lists
# the samples run (1 to 20 unless set).
R2_SAMPLES :=

review-r2: netlist
	tclsh benches/r2_ratio.tcl $(R2_SAMPLES)

review-bias: netlist
	tclsh benches/bias_lines.tcl

# Bias line kicks and settling after RUN, at tt and ff unless LINES_CORNERS
# names corners
LINES_CORNERS :=

review-lines: netlist
	tclsh benches/line_kicks.tcl $(LINES_CORNERS)

standin-bound: netlist
	tclsh benches/standin_bound.tcl

# Integration settings by the duty error they cause, on the kit's and the
# stand-in cards; TRAN_CARDS narrows the cards (kit standin unless set)
TRAN_CARDS := kit standin

review-tran: netlist standin-cards
	tclsh benches/review/tran_settings.tcl $(TRAN_CARDS)

# --------------------------------------------------------------------------
# Stand-in cards
# --------------------------------------------------------------------------

# A sign-off bench outside signoff, on a run-time copy of the kit's cards
# with the gate current off, e.g. make standin BENCH=loop CORNER=tt. The
# copy lies outside the repository and is never committed. DECK and POST,
# or COMMAND and CELL, run a bench that signoff/grosc.toml does not hold.
STANDIN_CARDS ?= $(CURDIR)/build/standin-cards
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
PROGRESS :=

.PHONY: standin standin-cards standin-rows tool-stop

standin: netlist
	tclsh tcl/standin.tcl run "$(BENCH)" "$(CORNER)" -sample "$(SAMPLE)" -at "$(AT)" \
	    -deck "$(DECK)" -post "$(POST)" -command "$(COMMAND)" -cell "$(CELL)" -progress "$(PROGRESS)"

# A bench on the stand-in cards, its figures set against the rows
standin-rows: netlist
	@mkdir -p build/standin
	tclsh tcl/standin.tcl run "$(BENCH)" "$(CORNER)" -sample "$(SAMPLE)" -at "$(AT)" \
	    -deck "" -post "" -command "" -cell "" | tee build/standin/$(BENCH)_rows.log
	tclsh tcl/standin_rows.tcl build/standin/$(BENCH)_rows.log "$(BENCH)" signoff/grosc.limits.toml

standin-cards:
	tclsh tcl/standin.tcl cards build/standin/cards

# The kit's flip-flop under slow edges, on the kit's and the stand-in cards
tool-stop:
	tclsh benches/tool/dfrbp_stop.tcl

# --------------------------------------------------------------------------
# Whole-macro corner runs
# --------------------------------------------------------------------------

# The loop at mid codes from enable, at tt, ss and ff and at 5.0 and 6.5 pF,
# six runs side by side, each to its own log in build/CARDS/. CARDS is
# standin or kit, and OPTIONS adds ngspice options to the sign-off's own,
# e.g. make loop-corners CARDS=kit OPTIONS=trtol=1. Each stand-in run builds
# its own copy of the cards, since a build replaces the folder. Too long for CI.
CARDS   := standin
OPTIONS :=

# The cell decks at the crossings of the corner ranges, two at once, on the
# kit's cards; CROSSINGS names cells or crossings to run (all unless set).
.PHONY: crossings

CROSSINGS :=

crossings: netlist
	tclsh benches/crossings.tcl $(CROSSINGS)

.PHONY: loop-corners
loop-corners: netlist
	@mkdir -p build/$(CARDS)
	@for corner in tt ss ff; do for load in 5.0e-12 6.5e-12; do \
	    ( STANDIN_CARDS=$(STANDIN_CARDS)-$${corner}-$$load tclsh tcl/standin.tcl run loop_load $$corner -deck benches/review/loop_load.sp \
	        -post "tclsh benches/review/loop_load_post.tcl" -at csens=$$load -cards $(CARDS) \
	        -options "$(OPTIONS)" -sample "" -command "" -cell "" \
	        > build/$(CARDS)/loop_$${corner}_$$load.log 2>&1; \
	      echo "exit $$?" >> build/$(CARDS)/loop_$${corner}_$$load.log ) & \
	done; done; wait
	@grep -h "cards: loop_load\|^exit\|^standin:" build/$(CARDS)/loop_*.log
