# Ilorel build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/ilorel.toml
PYTHON ?= python3

.PHONY: all netlists test unit signoff

all: netlists
	signoff sim $(CONFIG) osc --corner typ

netlists: $(NETLISTS)

# netlist one leaf cell as a subcircuit
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath $(@D)) -N $(@F) $<
	@test -s $@

# measurement code tests
unit:
	$(PYTHON) -m pytest -q tests

# whole signoff run; the pending list is printed whatever the verdict
signoff: netlists
	signoff run $(CONFIG); status=$$?; \
	echo "== signoff/pending"; cat signoff/pending 2>/dev/null || echo "(none)"; \
	exit $$status

# what CI runs, in this order
test: netlists
	$(MAKE) --no-print-directory unit
	$(MAKE) --no-print-directory signoff
