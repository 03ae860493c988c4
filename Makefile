# ============================================================================
# Makefile   Tatgain netlists, benches and checks
# ============================================================================

PDK_ROOT ?= /opt/pdk
KIT      := $(PDK_ROOT)/sky130A
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
MODELS   := $(KIT)/libs.tech/combined/sky130.lib.spice
CELLS    := lna_input gain_shunt trim_mirror stage2 detector agc_driver
CORNERS  := tt ss ff sf fs

NETLISTS := $(patsubst %,build/%.spice,$(CELLS))
HEADERS  := $(patsubst %,build/models_%.spice,$(CORNERS))

# One job a core. Twice as many let the model bench pass its 20-minute
# limit at every corner (Tatgain design failures, section 2).
JOBS     ?= $(shell nproc)

# the project's Python, built from requirements.txt
PYTHON   ?= python3.11
VENV     := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv netlists typical unit signoff test clean
all: netlists

netlists: $(NETLISTS) $(HEADERS) build/.spiceinit

# xschem leaves the top cell's .subckt commented out, so uncomment it
build/%.spice: xschem/%.sch | build
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build $< >build/$*.xschem.log 2>&1
	test -s $@
	sed -i -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $@

# process header for the plain block benches
build/models_%.spice: | build
	printf '.lib %s %s\n' $(MODELS) $* >$@

build/.spiceinit: | build
	printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' >$@

build:
	mkdir -p build $(HOME)/.xschem

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt | build
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
# the whole channel at the typical corner, as a table
typical: venv netlists extract
	for bench in sparam closedloop trim power startup stage2 driver filter; do \
	    signoff sim signoff/tatgain.toml $$bench --corner tt || exit 1; done

unit: venv
	python3 -m pytest -q tests

signoff: venv netlists extract
	signoff run signoff/lna_core.toml -j $(JOBS)
	signoff run signoff/tatgain.toml -j $(JOBS)

# the project's test command: unit tests, sign-off, then what is still open.
# The channel takes the core's extraction from make extract, not from the
# core's sign-off, so the unit tests and the two sign-offs run side by side,
# and the tests' and the core's logs are printed after the channel's.
test: venv netlists extract
	python3 -m pytest -q tests >build/unit.log 2>&1 & unit_run=$$!; \
	signoff run signoff/lna_core.toml -j $(JOBS) >build/lna_core.signoff.log 2>&1 & core_run=$$!; \
	signoff run signoff/tatgain.toml -j $(JOBS); channel=$$?; \
	wait $$core_run; core=$$?; wait $$unit_run; unit=$$?; \
	echo "Unit tests:"; cat build/unit.log; cat build/lna_core.signoff.log; \
	echo "Open items (signoff/pending):"; grep -vE '^\s*(#|$$)' signoff/pending || echo "none"; \
	[ $$unit -eq 0 ] && [ $$core -eq 0 ] && [ $$channel -eq 0 ]

clean:
	rm -rf build spec

# ----------------------------------------------------------------------------
# Block benches and crossings
# ----------------------------------------------------------------------------
# Every block bench runs in its own folder, build/blocks/CORNER/BENCH, beside
# a copy of build/.spiceinit, so that ngspice starts in hsa mode, and the
# corner's header.spice (models, .temp, vdd and the leaf cells) goes in after
# the deck's title line. signoff supplies the same itself, so the decks carry
# no include of their own. A deck started anywhere else stops.
BLOCK_DECKS   := $(wildcard benches/blocks/*.sp)
BLOCK_BENCHES := $(basename $(notdir $(BLOCK_DECKS)))
CROSSINGS     := ss_cold_nom ff_hot_nom ss_hot_rclow ff_cold_rchigh
CORNER        ?= tt
block_logs     = $(foreach corner,$(1),$(foreach bench,$(BLOCK_BENCHES),build/blocks/$(corner)/$(bench)/ngspice.log))

.PHONY: blocks crossings $(addprefix block-,$(BLOCK_BENCHES))

# every block bench at one corner (make blocks CORNER=ss_cold_nom)
blocks: $(call block_logs,$(CORNER))

# one block bench, printing its figures (make block-detector CORNER=tt)
$(addprefix block-,$(BLOCK_BENCHES)): block-%: build/blocks/$(CORNER)/%/ngspice.log
	python3 tools/crossings.py check $<

# a log is kept only from a run that ended cleanly in hsa mode
build/blocks/%/ngspice.log: $(BLOCK_DECKS) tools/crossings.py $(NETLISTS) build/.spiceinit
	rm -rf $(@D) && mkdir -p $(@D)
	cp build/.spiceinit $(@D)/
	python3 tools/crossings.py header $(patsubst %/,%,$(dir $*)) >$(@D)/header.spice
	sed '1a .include header.spice' benches/blocks/$(notdir $*).sp >$(@D)/$(notdir $*).sp
	cd $(@D) && ngspice -b $(notdir $*).sp >run.log 2>&1 || { tail -n 20 run.log; exit 1; }
	python3 tools/crossings.py check $(@D)/run.log
	mv $(@D)/run.log $@

# the block benches at tt and the four crossings, two runs at a time, then
# the table in doc/crossings.rst
crossings: venv netlists
	$(MAKE) -j2 $(call block_logs,tt $(CROSSINGS))
	python3 tools/crossings.py table build/blocks --run "make crossings" --date $$(date -u +%Y-%m-%d) \
	    --output doc/crossings.rst

# ----------------------------------------------------------------------------
# Two-tone IIP3
# ----------------------------------------------------------------------------
# The sign-off runs the same bench at every corner. This target runs it at tt
# in build/iip3, with the held -20 dBm state in three more forms (about six
# more minutes of CPU), and writes doc/iip3.rst from its figures.
.PHONY: iip3

iip3: venv netlists extract
	rm -rf build/iip3 && mkdir -p build/iip3
	SIGNOFF_DIR=build/iip3 PYTHONPATH=. python3 benches/twotone.py --run "make iip3" --document doc/iip3.rst

# ----------------------------------------------------------------------------
# Core extractions compared
# ----------------------------------------------------------------------------
# Not part of make test or CI. The trim, sparam and closedloop benches run
# once at tt on the capacitance-only core and on the resistance extraction,
# prepared by tools/extraction.py, and doc/extraction.rst gets both. Each
# run of signoff sim empties its own folder; the closed loop on the
# resistance extraction takes about half an hour.
.PHONY: extraction

EXTRACTION := build/extraction
COMPARED   := trim sparam closedloop --corner tt --samples 0 --at iref_scale=1.0 -j 2

extraction: venv netlists extract
	mkdir -p $(EXTRACTION)
	signoff extract signoff/lna_core.toml lna_core --out $(EXTRACTION)/extract --to $(EXTRACTION) \
	    >$(EXTRACTION)/extract.log 2>&1 || { cat $(EXTRACTION)/extract.log; exit 1; }
	python3 tools/extraction.py core $(EXTRACTION)/lna_core.spice $(EXTRACTION)/lna_core_rc.spice
	signoff sim signoff/tatgain.toml $(COMPARED) --out $(EXTRACTION)/c
	# a row missed on the resistance extraction is what the table compares, so
	# the table runs after it; a figure that no run printed still stops it
	-signoff sim signoff/tatgain.toml $(COMPARED) -D core_extraction=$(EXTRACTION)/lna_core_rc.spice \
	    --out $(EXTRACTION)/rc
	python3 tools/extraction.py table $(EXTRACTION)/c $(EXTRACTION)/rc --reduced $(EXTRACTION)/lna_core_rc.spice \
	    --full $(EXTRACTION)/lna_core.spice \
	    --run "make extraction at $$(git rev-parse --short HEAD), $$(date -u +%Y-%m-%d)" --output doc/extraction.rst

# ----------------------------------------------------------------------------
# Datasheet
# ----------------------------------------------------------------------------
# Not part of make test. Both targets read the run folders of a finished
# sign-off, and RUN names that run in every table and plot that they write
# (make datasheet RUN="signoff run signoff/tatgain.toml in .ci/run, DATE").
# make datasheet also rewrites the README's results, so that both name the
# same run.
RUNS          ?= build/signoff/tatgain/spec
RUN           ?=
CURVE_CORNERS ?= tt ss_hot ss_cold ff_cold

.PHONY: curves datasheet

curves: venv
	@test -n "$(RUN)" || { echo "make $@: RUN must name the run that made $(RUNS)" >&2; exit 1; }
	python3 tools/curves.py $(RUNS) --run "$(RUN)" --corners "$(CURVE_CORNERS)" --output doc

datasheet: curves
	python3 tools/results.py $(RUNS)/values.csv --runs $(RUNS) --run "$(RUN)" --datasheet doc/datasheet.rst

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
MAGICRC := $(KIT)/libs.tech/magic/sky130A.magicrc

.PHONY: layout extract layout-png

# the drawn core; a script error leaves no GDS, so the test fails
layout: build/layout/lna_core.gds

build/layout/lna_core.gds: layout/lna_core.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/lna_core.tcl </dev/null >build/layout/magic.log 2>&1
	test -s $@

# the core's capacitance-only extraction with its parallel fingers merged,
# which the channel benches simulate; the core's own sign-off extracts with
# resistance
extract: build/extracted/lna_core_fingers.spice

build/extracted/lna_core_fingers.spice: build/layout/lna_core.gds $(NETLISTS) tools/fingers.py signoff/lna_core.toml
	signoff extract signoff/lna_core.toml lna_core -D parasitics=c --out build/layout/extract \
	    >build/layout/extract.log 2>&1 || { cat build/layout/extract.log; exit 1; }
	python3 tools/fingers.py build/extracted/lna_core.spice $@

# the datasheet's picture of the core
layout-png: build/layout/lna_core.gds
	$(PYTHON_EXE) layout/png.py $< doc/lna_core_layout.png

# ----------------------------------------------------------------------------
# Logic blocks
# ----------------------------------------------------------------------------
# trim_reg unless DESIGN names another (make flow DESIGN=gain_seq)
FLOW_HOME ?= /opt/orfs/flow
DESIGN    ?= trim_reg

.PHONY: logic flow

# the testbench and the reset test in Icarus, in build/logic
logic:
	PYTHONPATH=. python3 benches/logic.py $(DESIGN)

# the design through the ORFS sky130hd flow and its own timing run, in
# build/flow/DESIGN, which every run empties first
flow:
	FLOW_HOME=$(FLOW_HOME) PYTHONPATH=. python3 benches/flow.py $(DESIGN)
