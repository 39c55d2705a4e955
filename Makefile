PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1'
PYTHON ?= python3
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc

CELLS := sample_switch top_switch cdac cdac_driver comparator por
NETLISTS := $(CELLS:%=build/cells/%.spice)

.PHONY: all cells rtl layout photodiode converge crossed crossed-por crossed-comparator crossed-startup ladder model-sweep logic-cells test check clean

all: cells rtl layout

cells: $(NETLISTS)

build/cells/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/cells $(HOME)/.xschem
	$(XSCHEM) -o build/cells -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }

include rtl/rtl.mk

# the drawn comparator and the merged extraction that the benches simulate;
# magic exits 0 after a script error, so each step checks its own output
layout: build/layout/comparator.gds build/layout/comparator.spice

build/layout/comparator.gds: layout/comparator.tcl
	@mkdir -p build/layout
	@rm -f $@
	$(MAGIC) layout/comparator.tcl < /dev/null > build/layout/comparator.log 2>&1
	@test -s $@ || { echo "layout script wrote no gds, see build/layout/comparator.log"; exit 1; }

build/layout/comparator.spice: build/layout/comparator.gds layout/extract.tcl layout/netlist.py build/cells/comparator.spice
	@rm -f build/layout/comparator_raw.spice
	$(MAGIC) layout/extract.tcl < /dev/null > build/layout/extract.log 2>&1
	@test -s build/layout/comparator_raw.spice || { echo "no extraction, see build/layout/extract.log"; exit 1; }
	$(PYTHON) layout/netlist.py build/layout/comparator_raw.spice build/cells/comparator.spice comparator > $@.tmp
	mv $@.tmp $@

photodiode: all
	signoff sim signoff/hublume.toml photodiode --corner tt

# the replay deck under the adopted options and under reltol 1e-6 with a quarter of the step
# ceiling, run side by side and compared decision by decision; not part of make check
CONVERGE_CORNER ?= fast

converge: all
	rm -rf build/converge && mkdir -p build/converge
	signoff sim signoff/hublume.toml replay --corner $(CONVERGE_CORNER) -j 1 \
	  --out build/converge/adopted > build/converge/adopted.txt 2>&1 & \
	signoff sim signoff/hublume.toml replay --corner $(CONVERGE_CORNER) -j 1 \
	  --out build/converge/tightened -D reltol=1e-6 --at tmax=25n > build/converge/tightened.txt 2>&1 & \
	wait
	$(PYTHON) benches/converge.py build/converge/adopted build/converge/tightened

# each block's shortest bench at the crossings of process, supply, temperature and passives that
# the locked corners leave out (sweeps/crossed.toml); not part of make check. make -k crossed runs
# every block even when one misses a row
CROSSED := sf_1v0_cold,sf_1v3_hot,fs_1v0_cold,fs_1v3_hot,ss_1v0_hot,ss_1v3_cold,ff_1v0_cold,ss_passives_fast,ff_passives_slow

crossed: crossed-por crossed-comparator crossed-startup

crossed-por: all
	signoff sim sweeps/crossed.toml por --corner $(CROSSED) --at ramp_us=10,100,1000 --out build/crossed/por

crossed-comparator: all
	signoff sim sweeps/crossed.toml trim resolve replay --corner $(CROSSED) --samples 0 --out build/crossed/comparator

crossed-startup: all
	signoff sim sweeps/crossed.toml startup --corner $(CROSSED) --at ramp_us=10 --out build/crossed/startup

# offset and trim benches at slow under the sign-off settings and with reltol 1e-6 and a quarter
# of the step ceiling, samples 14 and 19 at 0 C and 70 C, and the offset bench's nominal runs with
# their checks; outside CI
ladder: all
	$(PYTHON) benches/ladder.py offset --seeds $(LADDER_SEEDS),nominal
	$(PYTHON) benches/ladder.py trim --seeds $(LADDER_SEEDS)

LADDER_SEEDS ?= 14,19

# the linearity bench with 300 seeds at each corner, about 900 runs of about 5 s; outside CI
MODEL_SEEDS ?= 300
MODEL_CORNERS ?= tt,slow,fast

model-sweep: all
	signoff sim signoff/hublume.toml linearity --corner $(MODEL_CORNERS) --samples $(MODEL_SEEDS) -j 3 \
	  --out build/model-sweep > build/model-sweep.txt 2>&1; status=$$?; cat build/model-sweep.txt; exit $$status

# the controller's flip-flop and gate on transistors at ss below 1.08 V, the kit's lowest Liberty
# supply, beside the same cells at the slow Liberty's own 1.08 V; outside CI
logic-cells:
	signoff sim sweeps/logic_cells.toml logic_cells --corner slow --at vdd=1.0,1.08 --at temp=0,70,125 \
	  --out build/logic-cells

test:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py'

check: all test check-rtl
	signoff lock
	signoff run signoff/comparator.toml
	signoff run signoff/hublume.toml

clean:
	rm -rf build
