# Ilorel build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/ilorel.toml
PYTHON ?= python3
# KLayout's Python for the layout scripts: $PYTHON_EXE where it is set, else python3 with the
# klayout module
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),$(PYTHON))
# drawn cells, each with its own configuration of kind analog
DRAWN := ilorel_tcap ilorel_schmitt
# the macro with the drawn cells from their extracted layouts (range_low_mc on them)
DRAWN_MACRO := signoff/ilorel_drawn.toml

.PHONY: all netlists layout pictures stimuli test unit signoff review crossings shares rules

all: netlists
	signoff sim $(CONFIG) osc --corner typ

netlists: $(NETLISTS)

# netlist one leaf cell as a subcircuit
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath $(@D)) -N $(@F) $<
	@test -s $@

# draw the core cells, both from one script, with the kit's PCells (about a second); build/gds
# is not committed
layout:
	PDK_ROOT=$(PDK_ROOT) PYTHONPYCACHEPREFIX=$(abspath build/pycache) $(KLAYOUT_PYTHON) scripts/draw_core.py build/gds
	@for c in $(DRAWN); do test -s build/gds/$$c.gds || { echo "no build/gds/$$c.gds" >&2; exit 1; }; done

# pictures of the drawn cells for the documentation
pictures: layout
	@mkdir -p doc/img
	for c in $(DRAWN); do PDK_ROOT=$(PDK_ROOT) $(KLAYOUT_PYTHON) scripts/layout_png.py build/gds/$$c.gds $$c doc/img/$$c.png 640 || exit 1; done

# measurement code tests
unit:
	$(PYTHON) -m pytest -q tests

# whole signoff run: each drawn cell's own configuration, the macro with the drawn cells, then
# the macro's; the pending list is printed whatever the verdict
signoff: netlists layout
	status=0; for c in $(DRAWN); do signoff run signoff/$$c.toml || status=1; done; \
	signoff run $(DRAWN_MACRO) || status=1; \
	signoff run $(CONFIG) || status=1; \
	echo "== signoff/pending"; cat signoff/pending 2>/dev/null || echo "(none)"; \
	exit $$status

# what CI runs, in this order
test: netlists layout
	$(MAKE) --no-print-directory unit
	for c in $(DRAWN); do $(MAKE) --no-print-directory rules GDS=build/gds/$$c.gds CELL=$$c || exit 1; done
	$(MAKE) --no-print-directory signoff

# trim-code stimuli of the range benches
STEPS := $(PYTHON) scripts/code_steps.py
stimuli:
	$(STEPS) 0,1,2,3,4,7,8,15,16,31,32,63,64,126,127 0,2.0,2.8,3.6,4.4,5.2,6.0,6.8,7.6,8.4,9.2,10.0,10.8,11.6,12.8 "codes bench trim bits" > benches/codes_bits.spice

# design review runs and crossings, recorded in doc/review_runs.rst whether they pass or fail
review: netlists
	$(PYTHON) scripts/review_runs.py

crossings: review

# drift shares of each block at the three corners, recorded in doc/drift_shares.rst
shares: netlists
	$(PYTHON) scripts/review_runs.py --set shares

# the project's own measure of LU.b and the wide-metal spacings on one drawn cell:
# make rules GDS=file.gds CELL=name (exit 1 on a violation, 2 on a bad input, 3 without the kit's layers)
RULES_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),$(PYTHON))
rules:
	@test -n "$(GDS)" && test -n "$(CELL)" || { echo "usage: make rules GDS=file.gds CELL=name" >&2; exit 2; }
	PDK_ROOT=$(PDK_ROOT) $(RULES_PYTHON) scripts/layout_rules.py "$(GDS)" "$(CELL)"
