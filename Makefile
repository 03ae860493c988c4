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

JOBS     ?= $(shell nproc)

# the project's Python, built from requirements.txt
PYTHON   ?= python3.11
VENV     := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

GENERATED := detector agc_driver

.PHONY: all venv netlists schematics typical unit signoff test clean
all: netlists

netlists: $(NETLISTS) $(HEADERS) build/.spiceinit

# xschem leaves the top cell's .subckt commented out, so uncomment it
build/%.spice: xschem/%.sch | build
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build $< >build/$*.xschem.log 2>&1
	test -s $@
	sed -i -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $@

# detector and agc_driver are written from device lists in tools/schematics
schematics:
	for cell in $(GENERATED); do python3 tools/schematics/$$cell.py xschem/$$cell.sch || exit 1; done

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
typical: venv netlists
	for bench in sparam closedloop trim power startup stage2; do \
	    signoff sim signoff/tatgain.toml $$bench --corner tt || exit 1; done

unit: venv
	python3 -m pytest -q tests

signoff: venv netlists
	signoff run signoff/tatgain.toml -j $(JOBS)

# the project's test command: unit tests, sign-off, then what is still open
test: venv netlists unit
	signoff run signoff/tatgain.toml -j $(JOBS); status=$$?; \
	echo "Open items (signoff/pending):"; grep -vE '^\s*(#|$$)' signoff/pending; exit $$status

clean:
	rm -rf build spec
