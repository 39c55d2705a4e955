PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1'
PYTHON ?= python3

CELLS := sample_switch top_switch cdac cdac_driver comparator por
NETLISTS := $(CELLS:%=build/cells/%.spice)

.PHONY: all cells rtl check clean

all: cells rtl

cells: $(NETLISTS)

build/cells/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/cells $(HOME)/.xschem
	$(XSCHEM) -o build/cells -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }

include rtl/rtl.mk

clean:
	rm -rf build
