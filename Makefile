SIGNOFF_CONFIG := signoff/kowhai_radix.toml
CROSSINGS := benches/crossings.toml
CORNER ?= tt_1v80_27C
EDGE_CORNERS := tt_1v80_27C ss_1v62_m40C ff_1v98_85C
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CROSSING_CORNERS := ss_1v62_85C ff_1v62_85C ff_1v98_m40C ss_1v62_m40C_rclow ff_1v98_85C_rchigh
CROSSING_BENCHES := offset startup loop edges

include flow/logic.mk

.PHONY: all rtl netlists gates decks layout layout-png test convert signoff sim crossings edges flow clean

all: rtl netlists gates decks layout

rtl: build/rtl/cosim.vvp

build/rtl/cosim.vvp: rtl/seq.sv benches/cosim.sv
	mkdir -p build/rtl
	verilator --lint-only -Wall rtl/seq.sv
	iverilog -g2012 -o $@ benches/cosim.sv rtl/seq.sv

netlists: spice/capbank.spice

spice/capbank.spice: spice/capbank.py
	$(PYTHON) spice/capbank.py

# the logic as kit cells for the supply bench: seq, correct and recon on the switched rail, isolate always on
gates: build/netlist/logic.spice

build/netlist/logic.v: $(LOGIC_SOURCES) flow/logic.mk flow/netlist.tcl
	mkdir -p build/netlist
	TMPDIR=/tmp NETLIST_TOP=$(LOGIC_TOP) NETLIST_ALWAYS_ON="$(ALWAYS_ON)" NETLIST_SOURCES="$(LOGIC_SOURCES)" NETLIST_OUT=$@ \
	    yosys -q -l build/netlist/logic.log -c flow/netlist.tcl

build/netlist/logic.spice: build/netlist/logic.v flow/spice.py
	$(PYTHON) flow/spice.py $< $@ --top $(LOGIC_TOP) --always-on $(ALWAYS_ON)

decks: benches/gain.sp benches/settle.sp

benches/gain.sp benches/settle.sp: benches/schedule.py
	$(PYTHON) benches/schedule.py

# magic exits zero after a script error, so the gds is removed first and must be there afterwards
layout: build/gds/mdac.gds

build/gds/mdac.gds: layout/mdac.tcl layout/draw.tcl layout/capbank.tcl layout/ota.tcl layout/switches.tcl layout/cmfb.tcl spice/capbank.spice
	mkdir -p build/gds
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/mdac.tcl > build/gds/layout.log 2>&1 < /dev/null
	@if grep -q "^Error\|invalid command\|can't read" build/gds/layout.log || [ ! -s $@ ]; then \
	    tail -20 build/gds/layout.log; echo "layout: magic failed, see build/gds/layout.log"; rm -f $@; exit 1; fi

# picture of the drawn stage for the datasheet
layout-png: layout
	$(KLAYOUT_PYTHON) doc/layout_png.py

test:
	$(PYTHON) -m pytest -q tests

# signoff sim exits non-zero while a row of the bench has no figure (model_diff_lsb until the model exists)
convert: rtl
	signoff sim $(SIGNOFF_CONFIG) convert --corner $(CORNER) --schematic --samples 0; status=$$?; \
	sed -n '/^level (V)/,/^code_error_lsb/p' build/signoff/kowhai_radix.sim.convert/spec/convert/$(CORNER)/command.log; \
	exit $$status

sim: rtl
	signoff sim $(SIGNOFF_CONFIG) $(BENCH) --corner $(CORNER) --schematic --samples 0

# the shortest bench of each block at the corners that signoff leaves out; figures go to doc/verification.rst
crossings: rtl
	mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do \
	    signoff sim $(CROSSINGS) $$bench --corner $$corner --schematic --samples 0 \
	        --out build/crossings/$$bench.$$corner > build/crossings/$$bench.$$corner.log 2>&1; \
	    echo "$$bench $$corner exit $$?"; grep -h "^row\|^$$bench " build/crossings/$$bench.$$corner.log; \
	done; done

# break-before-make margins of clkgen's switch edges, which no row of the specification holds
edges:
	for corner in $(EDGE_CORNERS); do \
	    signoff sim benches/edges.toml edges --corner $$corner --schematic --samples 0 || exit 1; \
	done

# the stock OpenROAD flow on the logic, timed at the slow and fast libraries; work folder build/flow
flow:
	$(PYTHON) flow/run.py

signoff: all
	signoff run $(SIGNOFF_CONFIG)

clean:
	rm -rf build
